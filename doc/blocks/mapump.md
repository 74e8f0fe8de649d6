# mapump: top level

`spice/mapump.spice`, `.subckt mapump EN CLK VIN VREF IBIAS VOUT VSS`: the five blocks wired
together, with an estimated wire load on each net between them (the estimate beside each in the
netlist). The block diagram is the one in [the README, "mapump", opening section](../../README.md),
and the whole circuit's figures are in its section "Results"; neither is repeated here.

## Pins

| pin | direction | level | role |
|---|---|---|---|
| EN | in | 0/1.62-1.98 V (1.8 V domain) | enable, high = on; into pwrdown's level shifter (there is no 1.8 V supply pin) |
| CLK | in | 0/VIN, 10 MHz | the pump clock; into clkdrv, which gates it (it may keep running in sleep) |
| VIN | supply | 3.0-3.6 V | supply of pwrdown, clkdrv, the comparator and pump_core; through the head switch, the ladders' input; keep it in range until VOUT has discharged (Enable sequence) |
| VREF | in | 1.2 V | the regulation reference; into the comparator (VOUT/5 is held at VREF) |
| IBIAS | in | 0.8 / 1.0 / 1.2 uA into the pin (slow / tt / fast) | the comparator's bias current, sunk to VSS while EN is high; high-impedance while EN is low (leakage only, at most 0.14 nA in the comparator's block runs), so the pin rises to the bias source's compliance, which must stay at or below 5.5 V (oxide); at most 5 pF on the pin, whose charge shortens the bias start at wake, while EN toggling faster than the pin recharges lengthens it (comparator block note, section "The IBIAS cut") |
| VOUT | out | 6.0 V in regulation | gate drive of the on-chip high-side NMOS load switch (100 pF + ILOAD); discharged to VSS by pwrdown while EN is low |
| VSS | ground | 0 | ground and substrate |

## Block connections

| instance | block | block note |
|---|---|---|
| XPD | pwrdown | "pwrdown: EN level shifter and VOUT discharge" |
| XCK | clkdrv | "clkdrv: clock gating and non-overlap phases" |
| XCORE | pump_core | "pump_core: head switch, precharge diode and two antiphase Dickson ladders" |
| XDIV | divider | "divider: first cut" |
| XCMP | comparator | "comparator: second cut" |

| net | driven by | goes to |
|---|---|---|
| EN | pin | pwrdown |
| en_hb | pwrdown | pump_core (head-switch gate); inside pwrdown, the discharge stack's bottom device |
| en_h | pwrdown | clkdrv (clock gate), divider (foot switch), comparator (enable) |
| CLK | pin | clkdrv |
| VREF, IBIAS | pins | comparator |
| vfb | divider | comparator |
| pump_on | comparator | clkdrv (clock gate) |
| pa, pb | clkdrv | pump_core (three final drivers each) |
| VOUT | pump_core | pin; divider (top of the string); pwrdown (discharge stack) |

## Enable sequence

- **Wake (EN rising).** pwrdown makes en_hb fall and then en_h rise. en_hb low closes the head
  switch and releases the discharge stack; en_h enables the divider, the comparator and the
  clock gate. The comparator's bias starts from 0 V (the IBIAS path is cut in sleep) and it
  holds pump_on low until the bias is up, 0.9-1.6 us with 1 pF on IBIAS after a long sleep
  (2.6 us at slow with nothing on the pin; after EN toggles 0.2/0.2 us, 3.3 us at slow with 1 pF
  and 6.0 us with 5 pF, and longer for faster toggling); only then does clkdrv pass CLK to pa
  and pb, after DB has precharged VOUT to VIN - VD (design review R1).
- **Sleep (EN low).** The clock gate parks both phases low, the head switch opens, the divider
  and the comparator's bias (the IBIAS pin with it) are cut and pwrdown discharges VOUT (the plan,
  hard limit 3).
- **Power-down.** EN must fall, and VOUT discharge (the discharge row's time), before VIN leaves
  3.0-3.6 V. If VIN is removed while EN is high, or together with EN, nothing discharges VOUT,
  and the discharge device's gate oxide sees more than 5.5 V while VOUT holds its charge.

## The whole-circuit decks' transient (the proof's grid)

The reg, off and rewake benches and the model bench's whole-circuit wake run write **every point
that ngspice computes**, with no output grid, and print ngspice's account (`rusage all`). Since
the clock driver's fourth cut the step is capped at **1 ns** (`tran 0.5n 31u 0 1n`), held to
**0.1 ns over the first 20 ns after each edge of EN** (1 mV pulses with corners every 0.1 ns on
nodes of their own: `benches/pins.inc`, and `benches/rewake.sp` for its five edges), and
ngspice's charge tolerance **chgtol is tightened from 1e-14 to 1e-15 C**. The post-scripts take
peaks on the computed points, means weighted by time, the wake's trend fit and any count of
samples on a uniform 0.5 ns grid resampled from them, and refuse a run whose last point is not
the deck's stop time (design review P2, P5).

**Why** (`make grid`, i.e. `python3 sweeps/grid.py`; its generated table "The proof's grid";
pump core drawn and extracted, other blocks schematic). At each point a reference writes every
computed point with the step capped at 0.1 ns over the whole run: reg at tt, slow and fast
(20 uA), at the mismatch seed that the landed decks read worst for jn_run (tt, 20 uA, of
`--samples 10`), at each of the ten crossings (40 uA); off at ff, 3.6 V, -40 C with high res and
cap; rewake at tt, slow and fast. A candidate is taken only if each stress figure reads no more
than a tenth of its row's smallest margin (over the references) better than the reference, and
the loop's figures lie within that of it.

- The decks as the first study left them (every computed point, 0.5 ns cap) read the junctions
  high by numerical error on the fourth cut: jn_run 0.3097 V at ff, 3.6 V, -40 C, high res and
  cap, 0.3053 V at ss, 3.6 V, -40 C and 0.3009 V at sf, 3.6 V, 125 C (40 uA), 0.2898 V at fast,
  where the references read 0.19-0.25 V; and efficiency at tt 26.72 % against 26.95 %. ngspice
  judges its truncation error on each capacitor's charge, and at chgtol 1e-14 C a node of
  1-2 fF may move by most of a volt in one step unseen (design failures, item 38).
- chgtol 1e-15 C at 0.5 ns holds the logic's nodes (the clock driver 0.167 V at tt against
  0.172 V), but every cap of 0.5 ns or more reads pwrdown's input inverter, which moves at EN's
  rise, 12 mV under the reference (0.210-0.213 V against 0.224 V): a miss at a 5.4 mV tolerance.
  Holding the step to 0.1 ns over 20 ns after EN's edges reads it at 0.225 V.
- Candidates judged (table "The proof's grid"): 1 ns and 2 ns caps alone miss 5 points each (the
  deep n-well's dip at wake, efficiency, jn_off); 0.5 ns and 1 ns with chgtol 1e-15 miss 7 and 2
  (junctions; both stopped after 9 of 18 points when the windowed candidates were added); **1 ns
  with chgtol 1e-15 and the EN windows misses one point**: the ripple at fast, 159.0 mV against
  the reference's 150.8 mV (1.22 tolerances: a burst of the bang-bang loop moved by a cycle; the
  row's limit is 250 mV). 2 ns with both misses one point too (a burst at ff, 3.6 V, -40 C), but
  reads jn_run 0.3196 V and oxide 5.31 V there against the references' 0.2104 V and 4.618 V, and
  was stopped after 10 points. The decks take the 1 ns setting with its one listed miss.
- The first study (on the third cut, its table at commit 8fdb740) had found no cap coarser than
  0.5 ns that held, the clock driver's floating stack nodes going past the rails at 1-5 ns.

**Cost.** At tt, 20 uA the reg bench computes 62,543 points with this setting against 73,200 at
the 0.5 ns cap (the same netlist) and 75,201 at 9fe37da; side by side with 9fe37da, one
thread each, at once (generated table "The reg bench's cost, side by side", `python3
sweeps/timing.py`, 2026-12-26, beside the crossings' runs): 136.0 s against 164.6 s, **1.21 times
cheaper**.
The issue's 2.5 times is not reached: the references show that the junction and efficiency
figures need the finer charge tolerance and the EN windows, which spend points where the 1 ns cap
saves them, and the fourth cut's 26 fewer transistors (of ~295) save about a tenth of each
point's cost.
