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
| VIN | supply | 3.0-3.6 V | supply of pwrdown, clkdrv, the comparator and pump_core; through the head switch, the ladders' input |
| VREF | in | 1.2 V | the regulation reference; into the comparator (VOUT/5 is held at VREF) |
| IBIAS | in | 0.8 / 1.0 / 1.2 uA into the pin (slow / tt / fast) | the comparator's bias current; sunk to VSS enabled or not |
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
  clock gate. The comparator holds pump_on low until its bias is up; only then does clkdrv pass
  CLK to pa and pb, after DB has precharged VOUT to VIN - VD (design review R1).
- **Sleep (EN low).** The clock gate parks both phases low, the head switch opens, the divider
  is cut and pwrdown discharges VOUT (the plan, hard limit 3).

## The whole-circuit decks' transient (the proof's grid)

The reg, off and rewake benches and the model bench's whole-circuit wake run write **every point
that ngspice computes**, with the step capped at 0.5 ns as its own argument (`tran 0.5n 31u 0
0.5n`), and print ngspice's account (`rusage all`). Before this they wrote a 0.5 ns grid
(`.options interp`), which keeps only its own instants and drops the computed points at the
edges, where the stress figures' peaks are (design review R26). The post-scripts take peaks on the
computed points, means weighted by time, the wake's trend fit and any count of samples on a
uniform 0.5 ns grid resampled from them, and refuse a run whose last point is not the deck's
stop time (design review P2, P5).

**How the cap was chosen** (`make grid`, i.e. `python3 sweeps/grid.py`; the generated table "The
proof's grid"; every run has the pump core drawn and extracted and the other blocks as schematics,
on the landed netlist). A reference at each point writes every computed point with the step
capped at 0.1 ns over the whole run: reg at tt, slow and fast (20 uA), at the mismatch seed that
the signed-off grid read worst for jn_run (tt, 20 uA, seed 5 of `--samples 10`: 0.2863 V), at
each of the ten crossings of the crossing table (40 uA); off at ff, 3.6 V, -40 C with high res
and cap; rewake at tt, slow and fast (20 uA). A candidate cap is taken only if each stress figure
reads no more than a tenth of its row's smallest margin better than the reference (one-sided),
and the loop's figures (VOUT mean, ripple, wake, VIN current; efficiency and input current where
their rows stand, tt at 20 uA) lie within a tenth of their row's smallest margin of it.

What the runs showed:
- The references read the signed-off grid's stress figures worse on oxide (up to 4.658 V against
  4.529 V, D2 of ladder B at ss, 3.6 V, -40 C, 40 uA) and on the deep n-well (down to -0.0168 V
  against -0.0045 V, the pocket of ladder A's D0, 5 ns after EN rises, sf, 3.6 V, 125 C, 40 uA),
  and the junctions better (0.19-0.25 V against 0.16-0.29 V); no reference misses a limit.
- Caps of 1, 2 and 5 ns compute 0.63, 0.45 and 0.35 of the 0.5 ns cap's points at tt, 20 uA
  (0.73, 0.64 and 0.55 of its transient analysis time, runs sharing the cores) but send the clock
  driver's floating stack nodes past the rails by numerical error: oxide 5.53 V (1 ns), 7.78 V
  (2 ns) and 11.85 V (5 ns) on XMNA2 at ff, 3.6 V, -40 C, high res and cap, 40 uA (the reference
  reads 4.635 V there), junctions up to 0.07-0.2 V over the reference; and each misses the deep
  n-well's dip at wake by 9-11 mV (the tolerance is 3.3 mV). At 2 and 5 ns a burst moves by a
  whole clock cycle at two crossings (ripple 145.6 mV against the reference's 108.2 mV at ff,
  3.0 V, 125 C, 40 uA). None is taken.
- The 0.5 ns cap with every computed point holds every figure at every point but one: the deep
  n-well's dip at sf, 3.6 V, 125 C, 40 uA reads -0.0134 V against the reference's -0.0168 V, 1.02
  tolerances better. It reads the junctions high, as the coarser caps do (fast, 20 uA: 0.2997 V
  against the reference's 0.2104 V; ss, 3.6 V, -40 C, 40 uA: 0.3058 V against 0.2233 V).
- A 0.2 ns cap (where the points run) misses too: jn_off at the off crossing reads 0.200 V against
  the reference's 0.2517 V, and jn_run at ss, 3.0 V, 125 C, low res and cap, 40 uA, 1.6 mV under
  it. The junction figures move with the step by up to 0.09 V (fast, 20 uA: 0.2104 V at 0.1 ns,
  0.2705 V at 0.2 ns, 0.2997 V at 0.5 ns) against tolerances of 0.8-1.5 mV: only the reference
  reads them to that.

So **no new cap is taken**: the decks keep the 0.5 ns cap at which the rows were signed off, made
explicit and set apart from the print step, and drop only the output grid that hid the peaks. The
rows then read at least the old grid's peaks everywhere but at the deep n-well point above, and the
junction rows read high: jn_run 0.2997 V at fast, 20 uA (limit 0.3 V; 0.2104 V at the reference).

**Cost.** The reg bench at tt, 20 uA costs what it did (the generated table "The reg bench's
cost, side by side": `python3 sweeps/timing.py`, the bench at 9fe37da against this one, both at
once, one thread each). The plan's 2.5 times needs the lean clock driver: its floating stack
nodes are what a coarser step cannot follow, and the grid is judged again on it.
