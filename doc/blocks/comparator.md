# comparator: second cut

`.subckt comparator vfb VREF IBIAS en_h pump_on VIN VSS`, in `spice/comparator.spice`.
Bench: `benches/blocks/comparator_tran.sp`. This is a design bench and is not signed off. The
netlist keeps the reason for each size beside its device; this note holds its ports, topology,
budget and figures. Every figure below is from the **schematic** of this block (kit models,
junction areas, estimated wire loads).

## Ports

| port | direction | level | role |
|---|---|---|---|
| vfb | in | VOUT/5, 1.2 V in regulation | the divider's tap, stiff (8-10 pF of MIM on it); gate of M1 |
| VREF | in | 1.2 V | the reference; gate of M2 (through 10 kohm at the bench) |
| IBIAS | in | 0.8 / 1.0 / 1.2 uA into the pin (slow / tt / fast) | bias current, through the switch MNIB into the diode MNB0 while en_h is high; high-impedance while en_h is low (leakage only: the pin rises to the bias source's compliance) |
| en_h | in | 0/VIN | enable from pwrdown, high = on; low: no current from VIN, pump_on low |
| pump_on | out | 0/VIN | high = pump; into clkdrv's clock gate + 10 fF (the bench models that input as an inverter, n 1/0.5 + p 2/0.5) |
| VIN | supply | 3.0-3.6 V | |
| VSS | ground | 0 | ground and substrate |

## Job and budget

pump_on high (VIN level) asks the clock to pump: vfb below the lower threshold sets it, vfb
above the upper threshold clears it; the window is centred on VREF (1.2 V). Budget (the plan,
design review R5): hysteresis 5-8 mV at vfb; offset sigma <= 3 mV; delay <= 80 ns at slow with
5 mV overdrive; <= 15 uA from VIN enabled; <= 10 nA disabled (fast), the IBIAS pin's leakage
apart; pump_on held low after en_h rises until the bias is up (design review R1): at least
0.3 us and at most 3 us. The IBIAS path is cut in sleep, so the bias starts from 0 V at every
wake and the ready time reads 0.86-1.59 us with 1 pF on the pin after a long sleep: the plan's
start sequence of <= 1 us (its wake budget) is missed at most corners, and the 3 us is missed at
slow after EN toggles (3.3 us with 1 pF, 6.0 us with 5 pF), while the wake row (one EN rise
after a long sleep, as the specification runs it) keeps its margin
(section "The IBIAS cut").

## Topology

A PMOS-input pair with a cross-coupled NMOS load, as the specification names it, but with the
two jobs of the first cut's load split: the cross-coupled devices only raise the gain (ratio
below the latch point), and the hysteresis is a current steered by the output state.

- **Enable:** a local inverter makes en_hb = not en_h for the park devices.
- **Bias:** IBIAS goes through the pin's switch MNIB (1/1, gate en_h) into MNB0, six NMOS bias
  units (4/16) in parallel, node nbias. MNB1 (six units) copies it 1:1 into MPB0, one PMOS bias
  unit (4/8, node pbias). pbias feeds the tail (seven units: 7 x IBIAS) and the ready timer MPR (one unit).
  Every current ratio is a count of equal units: the kit's corner shift of Vt scales with 1/W
  and 1/L, so a ratio drawn from unequal sizes moves between ss and ff; the units' area sets the
  window's mismatch spread (section "The quasi-static window"). When en_h is low, MNIB is
  open (the pin draws leakage only), MNIBR holds nbias at 0 V, so MNB1 and MNSK are off, and
  MPE0 pulls pbias to VIN, so every PMOS mirror is off and no current flows from VIN.
- **Bias hold:** for t_d (0.3-0.76 us) after en_h rises MPE1 keeps pbias at VIN, so the mirrors and
  the ready timer stay off while nbias takes the pin's charge (the pin sits at the source's
  compliance asleep; 1 pF of it lifts nbias past its operating point, and MNB0 takes the excess
  back). t_d comes from xd, en_h inverted and slowed (MPX up at once, MNX 0.42/20 down into the
  gate capacitor MCX 20/20), through the inverter MNH/MPH. With little pin capacitance nbias
  rises from 0 V at IBIAS for longer than t_d and the hold costs nothing.
- **Stage 1:** PMOS pair M1 (vfb) and M2 (VREF), 52/2 each (nf = 4), bodies on the tail. The
  load on each side is a diode of four NMOS units (0.5/4) and a cross-coupled device of three:
  alpha = 3/4, so there is no latch, and the diode-current difference is 1/(1 - alpha) = 4 times
  the pair's.
- **Hysteresis:** MNSK, one more NMOS bias unit (dI = IBIAS/6, 1/42 of the tail), sinks from the
  side that holds the present state: from b while c is high (MSB, gate cc), from a while c is
  low (MSA, gate cb). One switch is always on, so h never floats. The decision then needs
  vfb - VREF = +/- dI/gm of the pair (about; the bench reads 1.1-1.3x that), so the window is
  a count ratio times the pair's I/gm. At 3.5 x IBIAS in a 52/2 device (moderate inversion), I/gm
  moves 1.44x over the corners and crossings, against 1.9x in weak inversion (n kT/q, with n
  rising when hot) and 1.55-1.65x for 24/4 and 96/1 (mobility and IBIAS in strong inversion): a
  quasi-static window of 5.25-7.55 mV without mismatch, 5.03-7.78 mV with it (section "The
  quasi-static window"). When INV1 flips, the
  steering adds 2 dI, which finishes the decision.
- **Stage 2:** M7 (one load unit) copies a quarter of the a-side diode current into the PMOS
  diode M9; M10 (four PMOS units 1/2) returns four times that to c, against M8 (four load units,
  the full b-side copy). c compares x with y at full scale while the M9 branch carries x/4, which
  keeps the enabled current under 15 uA at fast and doubles the drive into c of a 2:2 copy.
- **Logic:** c -> INV1 -> INV2 -> NAND(., rdy) -> INV3 -> pump_on, as in the first cut. INV1
  (n 0.84/1, p 1/0.5) trips near the middle of c's two rest levels. The NAND's stack node ns13
  keeps the PMOS gate capacitor MCN (design failures, item 15).
- **Ready:** MPR charges the MIM CR (9 x 9 um) from 0 V once the bias hold has ended and the
  mirror is up; INVR1 is near-symmetric (n 1/1, p 2/1) and trips near VIN/2, so
  t_ready ~ max(t_d, t_bias) + CR VIN/(2 IBIAS): the fast corner's higher VIN offsets part of its
  higher IBIAS, and t_d alone keeps t_ready above 0.3 us. Until rdy the NAND holds pump_on
  low. MRA, MRB, MRC and MRR (gate en_hb) park a, b, c and CR at 0 V when disabled.
- **Sleep:** every NMOS that sits off across VIN while disabled (MNEI, MNIB, INV1's and INVR1's
  NMOS; MNX at L = 20) is at L = 1: at sf, 3.6 V, 125 C an L = 0.5 NMOS leaks ~2.5 nA/um, an L = 1 one 0.13 nA/um.

## The IBIAS cut

While en_h is low the IBIAS pin is open (MNIB off) and the bias is down: nbias at 0 V (MNIBR),
pbias at VIN (MPE0). At en_h's rise the bias starts from 0 V: the pin's charge (the source sits
at its compliance, VIN, asleep) and then IBIAS charge nbias, while the bias hold keeps pbias at
VIN for t_d; the ready timer counts after both. Figures of this netlist (command, from the
project's root, schematic of this block, 2026-12-26:
`/root/.cache/mapump/venv/bin/python3 benches/blocks/run.py benches/blocks/comparator_tran.sp --corner C`;
IBIAS from a 1:1 pfet_g5v0d10v5 4/8 mirror on its own supply at VIN with 1 pF on the pin,
`benches/ibias.inc`; i_off is VIN's current with en_h low, i_pin_off the pin's):

| corner | hyst_mv (3 mV/us) | centre_mv | t_dly_fall_ns | t_dly_rise_ns | i_on_ua | i_off_na | i_pin_off_na | t_ready_us |
|---|---|---|---|---|---|---|---|---|
| tt | 7.24 | +0.28 | 51.0 | 55.1 | 9.21 | 0.083 | 0.0036 | 1.136 |
| slow | 6.32 | +0.13 | 50.5 | 53.6 | 7.26 | 0.071 | 0.0030 | 1.393 |
| fast | 8.57 | +0.58 | 53.5 | 60.1 | 11.15 | 0.884 | 0.0811 | 1.020 |
| ss_3v6_m40 | 6.39 | +0.25 | 53.5 | 56.0 | 7.46 | 0.088 | 0.0036 | 1.287 |
| ff_3v0_125 | 8.46 | +0.38 | 50.5 | 56.6 | 10.97 | 0.797 | 0.0782 | 1.133 |
| ff_3v6_m40_rchigh | 6.50 | +0.31 | 39.5 | 42.6 | 11.13 | 0.088 | 0.0036 | 0.865 |
| ss_3v0_125_rclow | 8.31 | +0.29 | 69.2 | 75.5 | 7.33 | 0.400 | 0.0314 | 1.590 |
| sf_3v0_m40 | 6.43 | +0.14 | 44.1 | 45.1 | 9.05 | 0.071 | 0.0030 | 1.113 |
| sf_3v6_125 | 8.59 | +0.50 | 63.1 | 67.1 | 9.31 | 1.148 | 0.1407 | 1.236 |
| fs_3v0_m40 | 6.27 | +0.14 | 41.5 | 46.6 | 9.12 | 0.072 | 0.0018 | 1.082 |
| fs_3v6_125 | 8.38 | +0.51 | 60.1 | 69.5 | 9.33 | 0.705 | 0.0224 | 1.213 |
| ff_ibias0u8 | 8.43 | +0.59 | 67.5 | 76.1 | 7.51 | 0.884 | 0.0811 | 1.195 |
| ss_ibias1u2 | 6.48 | +0.12 | 40.5 | 42.6 | 10.84 | 0.071 | 0.0030 | 1.122 |

Every figure is inside its budget: delay <= 76.1 ns (ff_ibias0u8, rise; 53.6 ns at slow against
80), on-current <= 11.15 uA, VIN's off-current <= 1.15 nA and the pin's <= 0.14 nA (sf 3.6 V
125 C), bias ready 0.865-1.590 us (0.3-3 us). At the five points run before the cut (tt, slow,
fast, ss_3v6_m40, ff_3v0_125) the 3 mV/us window and the delays are as before within 0.02 mV and
1 ns; on-current is ~1.6 % higher, as the mirror delivers ~1.6 % more than its reference. The quasi-static window (`comparator_window_static.sp`,
same command) reads 5.295 mV at slow and 7.573 mV at fast (5.286 / 7.542 before the cut).

The ready time depends on the pin's capacitance, which charges nbias at en_h's rise (same
command with `--param cpin=C`):

| pin capacitance | tt | slow | fast |
|---|---|---|---|
| 0 | 1.965 | 2.618 | 1.487 |
| 1 pF | 1.136 | 1.393 | 1.020 |
| 5 pF | 0.542 | 0.544 | 0.581 |

With no capacitance IBIAS alone charges nbias's ~2 pF of gates from 0 V; with more, the pin's
charge lifts nbias at once, to its level or above, and the hold's t_d plus the timer set the
floor: 0.54-0.58 us at 5 pF at tt, slow and fast; 0.317 us at ff 3.6 V -40 C with high res and
cap (`--corner ff_3v6_m40_rchigh --param cpin=5p`), where t_d is shortest, and 0.952 us at
ss 3.0 V 125 C with low res and cap, where it is longest (t_d 0.756 us). In the scratch deck
below, at 1 pF nbias at rdy is at its level (0.779 / 0.969 / 0.777 V against 0.776 / 0.969 / 0.773 V
settled, ss 3.0 V 125 C / slow / fast); at 5 pF it is 23-31 % above it, which only speeds the
pair, and the pins table bounds the pin at 5 pF (at 20 pF MPE1 fights MNB1 through the hold:
35-49 uA from VIN at fast).

**The start depends on EN's history.** Each short enable hands the pin's charge to nbias and
the next low throws nbias's ~2 pF of charge to VSS (MNIBR), while the pin regains only
IBIAS x t_low. After EN toggles 0.2/0.2 us fifteen times the pin sits at 0.40-0.65 V, and the
last start charges nbias and the pin from there with IBIAS alone: t_ready 3.256 us at slow with
1 pF, 6.037 us with 5 pF; 2.598 us at ss 3.0 V 125 C (1 pF); 1.597 / 2.535 us at fast
(1 / 5 pF); one 300 ns sleep gives 2.27 us at slow, 1 pF (a scratch deck of seven comparators,
each with its own IBIAS mirror, pin capacitance and en_h, schematic, 2026-12-26; it reproduces
the table above within 1 ns). The 3 us budget is missed there. The whole circuit at slow,
20 uA, with EN toggled so and then held high (a scratch copy of the reg deck, pump core
extracted, 25 us, its step held at 0.1 ns after the first EN edge only) first pumps 3.280 us
after the last rise with 1 pF and 6.059 us with 5 pF; VOUT passes 5.7 V 7.869 / 10.618 us after
it. The wake row's own measure (settled within 5 % for good) reads 7.867 us at 1 pF; at 5 pF
the run ends before a 10 us window of regulation, so it was not read (limit 20 us). A start
current into nbias during the hold would take the history out; it is not built (design
failures, item 44).

Glitch bench (`run.py
benches/blocks/comparator_glitch.sp --corner C --param tw=W`, schematic, 2026-12-26): pump_on
high before the pulse, at most 11 uV after it and rdy_min_v about -0.011 V at slow (tw = 1.5
and 3 ns) and tt (1.5 ns): the ready timer restarts.

Whole circuit (`make layout`, then `signoff sim signoff/mapump.toml BENCH --corner C --at
iload=L --samples 0`, pump core drawn and extracted, the other blocks schematic, 2026-12-26):
sleep at fast 0.019993 uA, VIN 0.019906 uA and the pin 0.000088 uA (1.2425 uA, 1.2228 of it the
pin's, before the cut); reg slow 20 uA wake 6.018 us, ripple 108.1 mV; reg tt 20 uA wake
4.367 us, efficiency 27.12 %; reg fast 0 uA wake 2.915 us; off fast discharge 0.775 us; rewake
at slow, 20 uA, every figure met. The wake is 0.65-0.75 us later than before the cut (5.27 /
3.716 / 2.268 us at slow 20 uA / tt 20 uA / fast 0 uA, CI of 1db556b), the bias start; the row's
limit is 20 us. Every corner's figures from CI are in the README's results.

## Figures before the IBIAS cut

The tables from here on are from netlists before the IBIAS cut (MNE1 in the copy, MNB0 never
switched, IBIAS from an ideal source); this netlist's figures are in the section above.

Command (from the project's root, schematic, 2026-12-25):
`/root/.cache/mapump/venv/bin/python3 benches/blocks/run.py benches/blocks/comparator_tran.sp --corner C`
(add `--seed N` for mismatch). vfb ramps 1.17 -> 1.23 -> 1.17 V at 3 mV/us. The delay is
measured for a step from the window centre to 5 mV beyond each measured threshold.

| figure | tt | slow | fast | budget | first cut (tt / slow / fast) |
|---|---|---|---|---|---|
| vth_up_mv | +3.48 | +3.03 | +4.06 | | +1.70 / +2.10 / +1.24 |
| vth_dn_mv | -3.05 | -2.40 | -2.99 | | -1.72 / -2.14 / -1.17 |
| hyst_mv | 6.53 | 5.44 | 7.04 | 5-8 | 3.42 / 4.25 / 2.41 |
| centre_mv | +0.22 | +0.32 | +0.54 | | |
| t_dly_fall_ns | 47.0 | 45.5 | 50.5 | <= 80 at slow | 80.6 / 108.4 / 31.5 |
| t_dly_rise_ns | 49.6 | 51.3 | 56.0 | <= 80 at slow | 76.5 / 105.6 / 32.0 |
| i_on_ua | 10.27 | 8.11 | 12.46 | <= 15 | 9.08 / 6.68 / 11.70 |
| i_off_na | 0.073 | 0.058 | 0.86 | <= 10 at fast | 0.060 / 0.036 / 5.60 |
| t_ready_us | 0.462 | 0.598 | 0.369 | 0.3-0.8 | 0.374 / 0.567 / 0.223 |

i_on is the larger of the two states (pump_on high, where the M9 branch carries x/4 of a
fully steered pair; pump_on low: 9.05 / 7.13 / 11.04 uA). The ramp thresholds include
rate x delay, up to 0.17 mV at slow.

Mismatch, `--seed 1..10` (centre = (vth_up + vth_dn)/2, mV):

| seed | 1 | 2 | 3 | 4 | 5 | 6 | 7 | 8 | 9 | 10 |
|---|---|---|---|---|---|---|---|---|---|---|
| centre_mv, tt | -0.67 | -1.91 | -1.83 | +0.58 | -0.05 | +0.10 | -3.14 | +1.82 | -0.06 | +1.87 |
| hyst_mv, tt | 5.95 | 6.10 | 6.18 | 6.20 | 6.19 | 6.67 | 6.64 | 6.79 | 6.12 | 6.13 |
| centre_mv, slow | -0.75 | -1.91 | -1.94 | +0.26 | -0.17 | +0.11 | -3.10 | +1.82 | -0.27 | +1.93 |
| hyst_mv, slow | 5.21 | 5.18 | 5.09 | 5.91 | 5.49 | 5.88 | 5.71 | 5.94 | 5.42 | 5.09 |

Centre: sigma 1.61 mV at tt (mean -0.33), 1.61 mV at slow (mean -0.40), against <= 3 mV; the
first cut had 3.95 mV at tt. Hysteresis with mismatch: tt 5.95-6.79 mV (sigma 0.29), slow
5.09-5.94 mV (sigma 0.35). Delays with mismatch: 43.6-56.1 ns at both corners. Ten seeds give
the sigma to about +/-25%.

## At the crossings of the ranges

Command, for each crossing C of `CROSSINGS` in `benches/blocks/run.py` (design review R11):
`/root/.cache/mapump/venv/bin/python3 benches/blocks/run.py benches/blocks/comparator_tran.sp --corner C`,
2026-12-25, schematic of this block.

| crossing | hyst_mv | centre_mv | t_dly_fall_ns | t_dly_rise_ns | i_on_ua | i_off_na | t_ready_us |
|---|---|---|---|---|---|---|---|
| ss_3v6_m40 | 5.46 | +0.41 | 48.5 | 53.5 | 8.26 | 0.074 | 0.683 |
| ff_3v0_125 | 7.45 | +0.31 | 47.0 | 51.1 | 12.27 | 0.78 | 0.323 |
| ff_3v6_m40_rchigh | 5.82 | +0.27 | 37.0 | 39.0 | 12.36 | 0.076 | 0.455 |
| ss_3v0_125_rclow | 7.23 | +0.45 | 62.3 | 71.3 | 8.18 | 0.31 | 0.485 |
| sf_3v0_m40 | 6.08 | +0.09 | 40.5 | 40.1 | 10.11 | 0.057 | 0.424 |
| sf_3v6_125 | 7.10 | +0.46 | 59.6 | 62.5 | 10.38 | 1.21 | 0.480 |
| fs_3v0_m40 | 5.27 | +0.30 | 37.6 | 45.1 | 10.16 | 0.060 | 0.446 |
| fs_3v6_125 | 7.16 | +0.54 | 55.6 | 64.5 | 10.39 | 0.60 | 0.508 |
| ff_ibias0u8 | 6.98 | +0.55 | 63.6 | 70.6 | 8.34 | 0.86 | 0.539 |
| ss_ibias1u2 | 5.83 | +0.15 | 37.0 | 39.6 | 12.11 | 0.058 | 0.408 |

Over the three corners and the ten crossings: hysteresis 5.27-7.45 mV (fs 3.0 V -40 C to ff
3.0 V 125 C), delay <= 71.3 ns (ss 3.0 V 125 C), on-current <= 12.46 uA (fast), off-current
<= 1.21 nA (sf 3.6 V 125 C; the first cut 11.1 nA), bias ready 0.323-0.683 us. Every figure
is inside its budget. The closest are the window's lower end (5.27 mV, 5% margin) and, under
mismatch at slow, seeds 3 and 10 (5.09 mV).

## Review of the second cut (findings K1-K6)

A review of this cut (design review table, K1-K6) found one mode-change case: a 1.5-3 ns low
pulse of en_h with pump_on high collapsed the bias but left d7 at its pump-on level and rc above
INVR1's trip, so M10 charged c and pump_on came back 4 ns later with no bias behind it (slow;
a false 20 ns pulse at tt). Mended: MPD7 parks d7 at VIN while en_h is low, and MRR at 4/0.5
(was 0.42/0.5) empties CR within such a pulse, so the ready timer restarts. The block bench
`benches/blocks/comparator_glitch.sp` (the reviewer's case: vfb steps 12 mV above VREF 50 ns
after the pulse; `run.py benches/blocks/comparator_glitch.sp --corner C --param tw=W`,
schematic, 2026-12-25) reads pon_after_v 3.02 V and rdy_min_v 3.00 V at slow, 3 ns, with the
netlist before the mend, and after it pon_after_v below 10 uV with rdy_min_v -0.03 V at tt and
slow, 1.5 and 3 ns (the ready timer restarts). The block bench after the mend
(`benches/blocks/comparator_tran.sp`, schematic, 2026-12-25): hysteresis 6.47 / 5.45 / 7.08 mV,
delay fall/rise 47.0/50.1, 45.5/51.1, 50.7/55.6 ns, bias ready 0.470 / 0.608 / 0.376 us, on
10.27 / 8.11 / 12.46 uA, off 0.061 / 0.051 / 0.82 nA at tt / slow / fast. The tables above are
from before the mend (MPD7 and MRR moved the window by at most 0.06 mV and the ready time by
+0.01 us); the crossings were not rerun after it.

Open from the review: K2, the window under mismatch at fs 3.0 V -40 C with IBIAS 1.2 uA (next
section; read quasi-statically, met at the corners and seeds run after the changes of section
"The quasi-static window"); K3, the bias-ready time at ff 3.0 V 125 C with mismatch is
0.312-0.344 us with CR 11 x 11 and the 2/4 units, 0.358-0.368 us with this netlist (seeds 1..10,
next section); K5, the delay at ss 3.6 V 125 C reads 74.6 ns and
at fs 3.6 V 125 C with IBIAS 0.8 uA 73.9 ns (inside 80 ns; not in the crossing table above).

## The window under mismatch at fs 3.0 V -40 C, IBIAS 1.2 uA (review K2)

**Reading.** The bench now reads each threshold on the ramp's source vfbs (and VREF on vrefs)
when pump_on crosses VIN/2, not on the pin vfb behind 10 kohm. The pin stays within 10 uV of
vfbs until ~5 ns before pump_on's edge; then the output's own edges couple back through the
pair's gate capacitance and ring the pin by up to +/-1.5 mV for ~10 ns (seed 7 below), after the
decision: c has been slewing for ~300 ns by then. The pin reading samples that ringing at
pump_on's crossing and moved the window by -0.30 to +0.69 mV between seeds, with either sign. On
the chip vfb sits on ~12 pF of the divider's MIMs (200 kohm): the same bench with vfbs -> vfb as
200 kohm parallel with 12 pF reads the pin window 5.175 / 5.265 mV at seeds 1 / 3, against
5.197 / 5.285 mV read on vfbs with 10 kohm (scratch variant of the run below, schematic). The pin
reading is still printed (hyst_pin_mv).

Command (from the project's root, schematic, 2026-12-25), N = 1..10 and without --seed:
`/root/.cache/mapump/venv/bin/python3 benches/blocks/run.py benches/blocks/comparator_tran.sp --corner fs_3v0_m40 --ibias 1.2e-6 --seed N`

| seed | nominal | 1 | 2 | 3 | 4 | 5 | 6 | 7 | 8 | 9 | 10 |
|---|---|---|---|---|---|---|---|---|---|---|---|
| hyst_mv (vfbs) | 5.53 | 5.20 | 5.35 | 5.29 | 5.56 | 5.55 | 5.95 | 5.74 | 5.92 | 5.46 | 5.26 |
| hyst_pin_mv (pin) | 5.39 | 5.57 | 5.23 | 4.98 | 5.30 | 5.48 | 5.70 | 6.43 | 5.80 | 5.29 | 5.08 |
| centre_mv | +0.13 | -0.85 | -2.09 | -1.89 | +0.29 | -0.26 | -0.12 | -3.23 | +1.65 | -0.29 | +1.68 |

Window 5.197-5.952 mV over the ten seeds (seeds 1 and 6), 5.53 mV nominal, against 5-8 mV: every
seed meets the plan on this bench (pin reading: 4.98-6.43 mV). The same run at tt / slow / fast
reads 6.29 / 5.52 / 7.41 mV (pin 6.47 / 5.45 / 7.08), delay fall/rise 47.3/50.6, 47.0/49.1,
49.5/55.1 ns, and the upper side at the four hottest crossings 7.34 (ff_3v0_125), 7.44
(sf_3v6_125), 7.26 (fs_3v6_125), 7.26 mV (ss_3v0_125_rclow), no mismatch. The netlist is
unchanged; the tables above keep the pin reading.

**Ramp rate (open).** The 3 mV/us ramp reads the window above its quasi-static value: near the
window's edge the pair's small overdrive slews c for ~300 ns, so pump_on crosses after the input
has passed the static threshold. On slower ramps (scratch variants of the same deck, schematic,
no mismatch): slow 5.52 / 4.67 / 4.57 mV and fs_3v0_m40 (IBIAS 1.2 uA) 5.53 / 4.87 / 4.81 mV at
3 / 0.3 / 0.1 mV/us; tt 5.46 mV and ff_3v0_125 6.59 mV at 0.3 mV/us. The bench
`benches/blocks/comparator_window_static.sp` (0.1 mV/us) reads 4.57 mV at slow and
4.48 mV at fs_3v0_m40, IBIAS 1.2 uA, seed 1 (`run.py benches/blocks/comparator_window_static.sp
--corner C`, schematic, 2026-12-25). Whether the plan's 5-8 mV is the window on the 3 mV/us ramp
(as every figure of this note) or the quasi-static one is not settled; read quasi-statically the
window was under 5 mV at slow without mismatch; the slow-ramp window is the plan's, and the
netlist was changed for it (section "The quasi-static window").

## The quasi-static window (bias units 4/16 and 4/8, pair 52/2)

The plan's 5-8 mV is the window on a slow ramp: in the loop at 0 uA VOUT falls only by the
divider's current into the output capacitor, so vfb slews at ~1.5 mV/us, and the 0.1 mV/us bench
reads the hysteresis itself. With the tail at eight units and the pair at 64/2 it read 4.57 mV at
slow (section above). The tail is now seven units (dI/I = 1/42), every NMOS bias unit is 4/16 and
every PMOS bias unit 4/8 (the same W/L and counts as 2/8 and 2/4, four times the area), the pair
52/2, and the timer capacitor 9 x 9 um (design failures, items 22 and 23). The other tables of
this note, above this section, are from the netlist before these changes.

Why the areas: the pair's offset cancels in the window, dI/I does not. With the 2/8 and 2/4 units
(tail 7, pair 58/2), the window at slow read 4.770-5.781 mV over seeds 1..10 (nominal 5.19) and
4.722-5.714 mV at ss_3v6_m40: -8%/+11% about the nominal, which times the corners' 1.44x (the
pair's I/gm) is ~1.74x against the band's 8/5 = 1.6x. Rerun at slow, seed 2, with the mismatch
of all devices but one group cut (design failures, item 23): MNSK alone took the window to
4.948 mV, the tail mirror (MPB0 against MPTa-g) alone to 5.020 mV, the other groups by at most
0.01 mV. Four times the area halves the Vt sigma of both, and 52/2 raises I/gm ~2% to centre.

Slow ramp, 0.1 mV/us over +/-12 mV (command, from the project's root, schematic, 2026-12-25):
`/root/.cache/mapump/venv/bin/python3 benches/blocks/run.py benches/blocks/comparator_window_static.sp --corner C`
(with `--seed N` or `--ibias 1.2e-6` where named).

| corner | tt | slow | fast | ss_3v6_m40 | ff_3v0_125 | ff_3v6_m40_rchigh | ss_3v0_125_rclow | sf_3v0_m40 | sf_3v6_125 | fs_3v0_m40 | fs_3v6_125 | ff_ibias0u8 | ss_ibias1u2 |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| hyst_mv | 6.22 | 5.29 | 7.55 | 5.25 | 7.54 | 5.57 | 7.13 | 5.52 | 7.46 | 5.39 | 7.26 | 7.35 | 5.68 |

Without mismatch: 5.25-7.55 mV over the three corners and the ten crossings (fs_3v0_m40 with
IBIAS 1.2 uA, review K2: 5.57 mV); with the 2/8 and 2/4 units, pair 58/2: 5.14-7.39 mV.

| seed | nominal | 1 | 2 | 3 | 4 | 5 | 6 | 7 | 8 | 9 | 10 |
|---|---|---|---|---|---|---|---|---|---|---|---|
| hyst_mv, slow | 5.286 | 5.273 | 5.067 | 5.184 | 5.305 | 5.291 | 5.576 | 5.128 | 5.173 | 5.231 | 5.182 |
| hyst_mv, ss_3v6_m40 | 5.250 | 5.238 | 5.034 | 5.149 | 5.270 | 5.256 | 5.535 | 5.095 | 5.138 | 5.197 | 5.148 |
| hyst_mv, ff_3v0_125 | 7.542 | 7.513 | 7.353 | 7.449 | 7.557 | 7.544 | 7.782 | 7.419 | 7.452 | 7.493 | 7.455 |

With mismatch, seeds 1..10 at the two low ends (slow, ss 3.6 V -40 C) and the high end (ff 3.0 V
125 C): 5.034-7.782 mV, inside 5-8 mV at every corner and seed run, margins 0.7% and 2.7%; the
spread about the nominal is now -4%/+5.5% (1.10x). The seeds draw the same values as with the
2/8 and 2/4 units (same devices, same order; the kit scales each draw by 1/sqrt(area)), so seed
by seed the tables compare: seed 2 at slow 4.770 -> 5.067 mV. Review K2's own case, fs 3.0 V
-40 C with IBIAS 1.2 uA, seeds 1..10 (`python3 benches/blocks/run.py
benches/blocks/comparator_window_static.sp --corner fs_3v0_m40 --ibias 1.2e-6 --seed N`,
schematic, this netlist): 5.371-5.826 mV, every seed inside 5-8 mV. Review K3's case, the
bias-ready time at ff 3.0 V 125 C, seeds 1..10 (`... comparator_tran.sp --corner ff_3v0_125
--seed N`, schematic, this netlist): 0.358-0.368 us (floor 0.3 us, 19 % above it).

Fast ramp, 3 mV/us, delay, current and timer (command
`/root/.cache/mapump/venv/bin/python3 benches/blocks/run.py benches/blocks/comparator_tran.sp --corner C`,
schematic, 2026-12-25), this netlist:

| corner | hyst_mv (3 mV/us) | t_dly_fall_ns | t_dly_rise_ns | i_on_ua | i_off_na | t_ready_us |
|---|---|---|---|---|---|---|
| tt | 7.23 | 51.5 | 55.6 | 9.06 | 0.060 | 0.489 |
| slow | 6.32 | 51.0 | 54.0 | 7.18 | 0.050 | 0.652 |
| fast | 8.56 | 54.1 | 60.7 | 10.94 | 0.82 | 0.387 |
| ss_3v6_m40 | 6.38 | 54.0 | 57.0 | 7.28 | 0.062 | 0.702 |
| ff_3v0_125 | 8.45 | 50.7 | 57.1 | 10.85 | 0.74 | 0.361 |

Delay at slow (5 mV overdrive) 51.0/54.0 ns against 80; on-current at most 10.94 uA (fast),
off-current at most 0.82 nA, bias ready 0.361-0.702 us (0.3-0.8): inside the budget. With CR at
11 x 11 the four-fold gate area on pbias had put the ready time at 0.806 us at slow, 0.884 us at
ss_3v6_m40 and 0.440 us at ff_3v0_125 (same command); 9 x 9 centres it. The 3 mV/us window reads
6.32-8.56 mV: that ramp adds ~1 mV of slew to the window (section above) and is not the plan's
figure. Glitch bench at slow (`run.py benches/blocks/comparator_glitch.sp --corner slow --param
tw=W`, schematic): pon_after_v 12 uV and rdy_min_v -0.011 V at tw = 1.5 and 3 ns (the ready timer
restarts). Not rerun on this netlist: the other crossings on this bench, the review's K5 points,
the glitch bench at tt.

With the 2/8 and 2/4 units, pair 58/2 and CR 11 x 11 (same command and date):

| corner | hyst_mv (3 mV/us) | t_dly_fall_ns | t_dly_rise_ns | i_on_ua | i_off_na | t_ready_us |
|---|---|---|---|---|---|---|
| tt | 7.09 | 51.6 | 55.6 | 9.11 | 0.060 | 0.457 |
| slow | 6.22 | 51.1 | 54.1 | 7.20 | 0.050 | 0.592 |
| fast | 8.36 | 54.1 | 60.6 | 11.05 | 0.82 | 0.365 |
| ss_3v6_m40 | 6.27 | 54.5 | 57.0 | 7.33 | 0.062 | 0.678 |
| ff_3v0_125 | 8.29 | 51.1 | 57.1 | 10.89 | 0.74 | 0.319 |
| ff_3v6_m40_rchigh | 6.34 | 40.0 | 43.1 | 10.97 | 0.063 | 0.451 |
| ss_3v0_125_rclow | 8.20 | 70.5 | 76.6 | 7.26 | 0.28 | 0.480 |
| sf_3v0_m40 | 6.32 | 45.0 | 45.6 | 8.97 | 0.050 | 0.416 |
| sf_3v6_125 | 8.40 | 64.0 | 67.6 | 9.22 | 1.16 | 0.476 |
| fs_3v0_m40 | 6.16 | 42.0 | 47.1 | 9.02 | 0.051 | 0.441 |
| fs_3v6_125 | 8.20 | 61.1 | 70.1 | 9.22 | 0.56 | 0.506 |
| ff_ibias0u8 | 8.27 | 68.5 | 77.1 | 7.40 | 0.82 | 0.535 |
| ss_ibias1u2 | 6.37 | 41.0 | 43.1 | 10.75 | 0.050 | 0.403 |

Delay at slow 51.1/54.1 ns, at most 77.1 ns over the crossings (ff_ibias0u8, rise); on-current
at most 11.05 uA, off-current at most 1.16 nA, bias ready 0.319-0.678 us. The review's K5
points, not in the crossings: ss 3.6 V 125 C (`--corner slow --vdd 3.6 --temp 125`) 74.3/80.6 ns
and fs 3.6 V 125 C with IBIAS 0.8 uA (`--corner fs_3v6_125 --ibias 0.8e-6`) 69.6/80.1 ns, just
over 80 ns (the plan's budget is at slow; was 74.6 ns).
Glitch bench (`run.py benches/blocks/comparator_glitch.sp --corner C --param tw=W`, schematic):
pon_after_v below 9 uV and rdy_min_v -0.027 / -0.029 V at slow / tt, tw = 1.5 and 3 ns (the
ready timer restarts), as before.

In the whole circuit, this netlist (`make layout`, then `signoff sim signoff/mapump.toml reg
--corner C --at iload=L --samples 0`, pump core drawn and extracted, the other blocks schematic,
2026-12-25): slow, 0 uA: vout_mean 6.012 V, ripple 62.64 mV, wake 4.267 us, 1.500 us between
bursts; tt, 20 uA: vout_mean 6.014 V, ripple 109.62 mV, wake 3.716 us, 0.550 us between bursts,
comparator's own vjn 0.170 V (XM8a). Inside the limits (5.76-6.24 V, 250 mV, 20 us, 0.3 V);
jn_run stays the core's (0.535 / 0.635 V, pending). The comparator's vjn at slow was not kept.

In the whole circuit with the 2/8 and 2/4 units, pair 58/2 and CR 11 x 11 (`make layout`, then
`signoff sim signoff/mapump.toml reg --corner C --at iload=L --samples 0`, pump core drawn and
extracted, the other blocks schematic, 2026-12-25):
slow, 0 uA: vout_mean 6.012 V, ripple 70.97 mV, wake 4.168 us, 1.567 us between bursts,
comparator's own vjn 0.199 V (XM8a drain); tt, 20 uA: vout_mean 6.015 V, ripple 109.57 mV, wake
3.715 us, 0.549 us between bursts, comparator's vjn 0.171 V (XM8a drain). Inside the limits
(5.76-6.24 V, 250 mV, 20 us, 0.3 V); jn_run stays the core's (0.528 / 0.664 V, pending).

## Whole circuit

Commands (from the project's root, 2026-12-25): `make layout`, then
`signoff sim signoff/mapump.toml reg --corner C --at iload=L --samples 0` and
`signoff sim signoff/mapump.toml off --corner fast --at iload=0 --samples 0`: the pump core
drawn and **extracted**, the other blocks **schematic**, no mismatch. "first cut" is the same
run with the first cut's netlist in place of this one.

| run | vout_mean_v | ripple_mv | wake_us | burst interval us | vjn_max_v, comparator's own | first cut: vout_mean_v / ripple_mv / wake_us / comparator vjn |
|---|---|---|---|---|---|---|
| reg tt 20 uA | 6.009 | 109.6 | 3.669 | 0.454 | 0.129 (MP15 drain) | 6.007 / 111.5 / 3.569 / 0.143 |
| reg slow 20 uA | 6.002 | 78.1 | 5.216 | 0.450 | 0.203 (MP13 drain) | 6.007 / 113.8 / 5.117 / 0.137 |
| reg fast 20 uA | 6.018 | 120.7 | 2.568 | 0.530 | 0.172 (MP13 drain) | 6.018 / 138.0 / 2.418 / 0.171 |
| reg tt 0 uA | 6.019 | 83.5 | 3.116 | 1.798 | 0.114 (MP13 drain) | 6.024 / 98.0 / 3.017 / 0.114 |
| off fast 0 uA | discharge 0.778 us | | | | 0.044 (M8a drain) | discharge 0.775 us / 0.089 |

Limits: VOUT mean 5.76-6.24 V, ripple 250 mV, wake 20 us, junctions 0.3 V. The ripple falls at
every corner (the loop delay is ~50 ns shorter, which outweighs the wider window); the wake is
0.1-0.15 us later (bias ready 0.46 us at tt against 0.37). The whole-circuit vjn_max_v
(0.54-0.67 V) stays the pump core's (row jn_run, pending, unchanged by this block).
The comparator's own junction figure comes from its output edges meeting the clock's (nd above
VIN, pump_on below VSS for a nanosecond) and moves with their timing: the same slow deck run by
hand with ngspice and read by `meas.post reg` gave 0.168 V (MN15, pump_on below VSS) against
signoff's 0.203 V; the first cut gave 0.11-0.17 V in the same runs. The re-enable bench
(`signoff sim signoff/mapump.toml rewake --corner tt --samples 0`) gives 0.223 V (MN13, ns13
below VSS at an EN fall; first cut 0.158-0.184 V); it has no junction row, and MCN still holds
ns13 inside the 0.3 V rule.

## Design failures met
- First cut (design failures, items 2-5): a cross-coupled load with alpha = 1.025 set both the
  window and the regeneration; every 0.5% of alpha gave 0.5 mV of window and 15-20 ns at slow,
  and the window shrank 1.6x from slow to fast. Replaced by the steered current (item 17).
- Tail and window under mismatch, tail/bias sizes and the stage-2 ratio: items 18-20.
- The window read on the pin, read quasi-statically, and its mismatch spread from the bias
  units (tail 7 units, pair 52/2, bias units 4/16 and 4/8): items 21-23.
- ngspice `alterparam` + `reset` before a second `tran`: run 2's i(Vvin) is not trustworthy, so
  the supply current is taken from run 1 only. `{vdd}` cannot be used in `.control`: the bench
  measures v(vin) and derives VIN/2 from it.
