# comparator: first cut (transistors; does not yet meet its budget)

`.subckt comparator vfb VREF IBIAS en_h pump_on VIN VSS`, in `spice/comparator.spice`.
Bench: `benches/blocks/comparator_tran.sp`. This is a design bench and is not signed off. The
netlist keeps the reason for each size beside its device; this note holds its ports, topology
and budget.

## Ports

| port | direction | level | role |
|---|---|---|---|
| vfb | in | VOUT/5, 1.2 V in regulation | the divider's tap, stiff (8-10 pF of MIM on it); gate of M1 |
| VREF | in | 1.2 V | the reference; gate of M2 (through 10 kohm at the bench) |
| IBIAS | in | 0.8 / 1.0 / 1.2 uA into the pin (slow / tt / fast) | bias current; it always finds its way to VSS through MNB0, enabled or not |
| en_h | in | 0/VIN | enable from pwrdown, high = on; low: no current from VIN, pump_on low |
| pump_on | out | 0/VIN | high = pump; into clkdrv's clock gate + 10 fF (the bench models that input as an inverter, n 1/0.5 + p 2/0.5) |
| VIN | supply | 3.0-3.6 V | |
| VSS | ground | 0 | ground and substrate |

## Job and budget

pump_on high (VIN level) asks the clock to pump: vfb below the lower threshold sets it, vfb
above the upper threshold clears it; the window is centred on VREF (1.2 V). Budget (the plan,
design review R5): hysteresis 5-8 mV at vfb; offset sigma <= 3 mV; delay <= 80 ns at slow with
5 mV overdrive; <= 15 uA from VIN enabled; <= 10 nA disabled (fast); pump_on allowed 0.3-0.8 us
after en_h rises, so that the bias is up first (design review R1).

## Topology
- Enable: a local inverter makes en_hb = not en_h for the park devices (below).
- Bias: IBIAS goes into MNB0, an NMOS diode (4/4) that is never switched off. MNB1 copies it 1:1
  through the enable switch MNE1 into MPB0, a PMOS diode (4/2, node pbias). pbias feeds the tail MPT
  (32/2, 8 x IBIAS = 6.4 / 8 / 9.6 uA) and the ready timer MPR (4/2, 1 x). When en_h is low, MNE1
  is open and MPE0 pulls pbias to VIN, so every PMOS mirror is off and no current flows from VIN.
- Stage 1: PMOS pair M1 (vfb) and M2 (VREF), each 20/4, with their bodies on the tail (no body
  effect: headroom at 3.0 V, -40 C). The load is the NMOS diodes M3 and M4 (0.8/3) and the
  cross-coupled M5 and M6 (0.82/3). The ratio alpha = W5/W3 = 1.025 sets the hysteresis: the pair
  trips when its current ratio reaches alpha. All four load devices sit in the same model bin.
- Stage 2: M7 and M8 (0.42/4) copy the two load currents, and the PMOS mirror M9/M10 (2/1) turns
  them into node c, which swings rail to rail (c high = vfb low = pump).
- Logic: c -> INV -> INV -> NAND(., rdy) -> INV -> pump_on. The NAND's stack node ns13 carries a
  PMOS gate capacitor (MCN, 2/3, ~18 fF while the node is low; source, drain and body on VIN):
  at EN's fall rdy drops with cc low, both NAND devices turn off, and MN14's channel charge took
  ns13 0.34 V below VSS (whole circuit, off bench, tt); with MCN, 0.15 V (R13; design failures,
  item 15). rdy is high whenever the comparator works, so no decision waits on ns13.
- Ready: MPR charges the MIM CR (12 x 12 um) from 0 V after en_h rises. INVR1 is skewed low, and
  rdy rises when CR passes its threshold: the bias is up and stage 1 has settled. Until then the
  NAND holds pump_on low. MRA, MRB, MRC and MRR (gate en_hb) park a, b, c and CR at 0 V when
  disabled.

## Figures
Command (from the project's root; schematic of this block, with MCN, re-run on 2026-12-25): `python3 benches/blocks/run.py benches/blocks/comparator_tran.sp --corner C`
(add `--seed N` for mismatch). vfb ramps 1.17 -> 1.23 -> 1.17 V at 3 mV/us. The delay is
measured for a step from the window centre to 5 mV beyond each measured threshold.

| figure | tt | slow | fast | budget |
|---|---|---|---|---|
| vth_up_mv | +1.70 | +2.10 | +1.24 | |
| vth_dn_mv | -1.72 | -2.14 | -1.17 | |
| hyst_mv | 3.42 | 4.25 | 2.41 | 5-8 (FAIL) |
| t_dly_fall_ns | 80.6 | 108.4 | 31.5 | <= 80 at slow (FAIL) |
| t_dly_rise_ns | 76.5 | 105.6 | 32.0 | <= 80 at slow (FAIL) |
| i_on_ua | 9.08 | 6.68 | 11.70 | <= 15 |
| i_off_na | 0.060 | 0.036 | 5.60 | <= 10 at fast |
| t_ready_us | 0.374 | 0.567 | 0.223 | 0.3-0.8 (fast FAIL) |

The ramp thresholds include rate x delay, which is up to 0.3 mV at slow. That error made an
earlier 5 mV/us ramp read about 1 mV more hysteresis.

Mismatch at tt, `--seed 1..10` (centre = (vth_up + vth_dn)/2, mV):

| seed | 1 | 2 | 3 | 4 | 5 | 6 | 7 | 8 | 9 | 10 |
|---|---|---|---|---|---|---|---|---|---|---|
| centre_mv | -2.44 | 4.22 | 5.13 | 0.52 | -5.03 | 1.99 | -2.50 | -6.15 | -2.30 | 3.48 |
| hyst_mv | 5.41 | 4.99 | 2.37 | 6.19 | 1.40 | 3.41 | 3.06 | 3.13 | 4.00 | 4.71 |

Centroid: mean -0.31 mV, sigma 3.95 mV, against a budget of <= 3 mV (FAIL). Hysteresis: mean
3.9 mV, sigma 1.5 mV, range 1.4 to 6.2 mV. The rise-delay measurement failed at seeds 3 and 5.
Their windows are so small or off-centre that the bench's step from the "centre" already crosses
a threshold.

## At the crossings of the ranges

Command, for each crossing C of the table "Crossings of the ranges" (design review R11): `python3 benches/blocks/run.py benches/blocks/comparator_tran.sp --corner C`, run by `python3 sweeps/crossings.py -j 3` (`make crossings`) on 2026-12-25, schematic of this block. Range over the ten crossings (each figure by crossing in that table):

- hysteresis 2.44-4.22 mV (budget 5-8 mV: missed everywhere, as at the three corners);
- delay at 5 mV overdrive up to 109.5 ns (ss, 3.6 V, -40 C; budget 80 ns), missed also at ss 3.0 V
  125 C and fs 3.0 V -40 C; on-current 7.0-11.2 uA (budget 15);
- off-current up to 11.1 nA (sf, 3.6 V, 125 C; budget 10 nA);
- bias ready 0.23-0.57 us: 0.23 us at ff, 3.0 V, 125 C (budget 0.3-0.8 us).

The misses join the comparator's open budget (pending: comparator_budget); the locked rows are
met at every crossing regardless.

## Why it falls short, and what to try next
- Delay and hysteresis pull against each other. Once vfb passes a threshold, the low load node
  (b ~ 0.65 V) must climb to the trip point with only the overdrive current,
  gm_pair x (overdrive beyond the fold). Near the fold this takes hundreds of ns unless the
  overdrive is large compared with the half-window. Each 0.5% of alpha added about 0.5 mV of
  window and about 15-20 ns at slow.
- The window shrinks from slow to fast by about 1.6x, so both ends of 5-8 mV cannot be met.
  Likely cause: at hot and fast the loads have a larger Vov, and the cross device is still in
  triode at the fold, which lowers the effective alpha. The change in the pair's I/gm is
  smaller and in the other direction.
- Offset: the loads are small (2.4 um^2, sigma Vt 5.3 mV each) to keep node capacitance low, and
  they add about as much as the pair. Larger loads (5-10 um^2) bring sigma under 3 mV but slow
  the slow corner down again.
- Next steps: (1) clamp the low load node to about 0.2 V below its trip level (source follower
  from a replica), which cuts the swing about 3x; (2) make alpha from whole unit devices, or
  strengthen the pair's PTAT, to flatten the window over corners; then (3) enlarge the loads
  for offset. t_ready at fast (0.22 us): make CR about 1.5x larger, which gives about
  0.33 / 0.56 / 0.85 us (slow then needs a check).

## Design failures met
- Tail PMOS at L = 1 lost half its current at slow (Vsd ~ 0.5 V; CLM/DIBL against the diode at
  Vsd ~ 1.3 V). Fix: the mirror at L = 2.
- The alpha ratio was drawn across a model-bin edge (W 1.0 vs 1.027). The hysteresis then came
  out corner-dependent in an unphysical way. Fix: keep diode and cross device in one bin.
- ngspice `alterparam` + `reset` before a second `tran`: run 2's i(Vvin) read 10 uA where a fresh
  run reads 4.6 uA, while node voltages and delays agree. Fix: supply current is taken from run 1
  only.
- `{vdd}` cannot be used in `.control`. Fix: measure v(vin) and derive VIN/2 from it.
