# pump_core: head switch, precharge diode and two antiphase Dickson ladders

The drawn core of mapump. The schematic (`spice/pump_core.spice`) holds the sizes, with the
reason for each beside its device; this note holds the ports, the topology and the layout.

## Ports

| port | direction | meaning |
|---|---|---|
| VIN | supply | 3.0-3.6 V input; the head switch's source, the drivers' supply and the n-wells |
| en_hb | in | head-switch gate, low = on (from pwrdown) |
| pa | in | phase a, active high (from clkdrv; low when the clock is gated) |
| pb | in | phase b, active high, antiphase to pa (low when gated) |
| VOUT | out | the pumped output, regulated to 6.0 V by the loop |
| VSS | ground | ground and the only substrate tap |

## Topology

The head switch, a 100/0.5 pfet gated by en_hb, connects VIN to the ladders' input vin_sw while
EN is high and opens it in sleep. The precharge diode DB (20/0.5) carries vin_sw straight to
VOUT before the first clock edge (design review, R1). Two identical three-stage Dickson ladders
run in antiphase. In each, the transfer devices D0 (vin_sw to n1), D1, D2 and D3 (n3 to VOUT)
are nfet_g5v0d10v5 at 20/0.5, each in its own p-well on its own deep n-well, with gate, drain,
body and deep n-well all on its anode node. The body-source junction then conducts only in the
pump direction and clamps the stage drop VD, and the forward body bias lowers Vt. The p-well to
deep n-well junction is shorted. The deep n-well to substrate junction sits on the anode node,
which must stay at or above VSS. In the drawn cell it is the extraction's capacitance, not a
schematic instance (design review, R15). CD, a 1 pF MIM from vin_sw to VSS, holds vin_sw (and
with it the pockets of DB and both D0) when the head switch's gate edge at EN kicks it: at the
crossing sf, 3.6 V, 125 C its dip went from -0.092 V to -0.014 V with 1 pF (an ideal capacitor
in a copy of the reg run, extracted core, 0 uA; review table, X3).

Ladder A has C1 and C3 on pa and C2 on pb; ladder B has C1 and C3 on pb and C2 on pa. Each
phase drives three capacitors, so pa and pb see equal loads, and VOUT takes a packet every half
period (half the charge of one 5 pF ladder; design review, R3). Each pump capacitor has its own
final driver, a pre-driver inverter and then an output inverter, which puts the phase onto the
capacitor's bottom plate; the three drivers of a ladder are sized apart (section Drivers).

## Capacitors

- **C1 (2.5 pF).** One cap_mim_m3_1.
- **C2 and C3 (2.5 pF each).** Each is a stacked series pair of 5 pF, cap_mim_m3_2 over
  cap_mim_m3_1, so that no MIM holds more than 5 V (see the design review of the plan, second
  round).
- **CD (~1 pF).** One cap_mim_m3_1, 16 x 32 um, bottom plate (M3) on vin_sw, top plate (M4) on
  VSS, on the core's axis between the two pocket columns.
- **Area.** The six pump capacitors take 2 x (1250 + 2 x 2500) = 12,500 um^2 of footprint; CD
  512 um^2 more, in space that was free.
- **Stacks.** The upper MIM of a stack (cap_mim_m3_2, M4 to M5) lies over the lower one
  (cap_mim_m3_1, M3 to M4). The shared M4 plate is the lower MIM's top contact and the upper one's
  bottom plate. That node, m2 or m3, has no DC path except through the two dielectrics, so over
  seconds its level is set by their leakage, not by the capacitive split; the design review
  (R14) bounds the leakage ratio at which one MIM would pass 5 V (9.9:1) and keeps the stacks.

## Drivers

Each NMOS of a final driver holds its bottom plate at VSS while the plate of the next stage
falls. While the pump starts far from rest, D3 empties C3 into VOUT at each rise of k3, so when
p falls k3 takes n3 below n2 and D2 refills C3 from C2 with q still low: the whole of F3's fall
current runs C3-D2-C2 into F2's NMOS (on, gate at VIN). In the same way k2's fall runs C2-D1-C1
into F1's NMOS. A hold carries that current only at a drop across it, and that drop forward-biases
the NMOS drain junction (row jn_run). So each stage's fall current is sized against the hold
below it: F3 falls weakly, F2 holds hard and falls with a slowed gate edge, and F1 holds hardest.
The reasons for the widths are beside the devices; the attempts that missed are in the design
failures, section "Clean edges: the core's drivers".

| driver | MN1 | MP1 | MN2 (fingers) | MP2 (fingers) |
|---|---|---|---|---|
| F1 (C1, p) | 4 | 4 | 40 (4 x 10) | 8 (4 x 2) |
| F2 (C2, q) | 2 | 1 | 24 (4 x 6) | 16 (4 x 4) |
| F3 (C3, p) | 2 | 4 | 4 (2 x 2) | 12 (2 x 6) |

All lengths are 0.5 um; widths in um. In the first cut all three drivers were 4/2 then 16/8.

Start-up bench (schematic): `python3 benches/blocks/run.py benches/blocks/core_start.sp --corner
C [--param gap=G] [--param iload=0]`. It runs the core alone, with ideal phases (1 ns edges, a 4 ns
gap unless set) and 100 pF + 20 uA, over the first 6 us. k_below_v is the deepest dip of any
bottom plate below VSS, and k_over_v the highest rise above VIN.

| corner | k_below_v, first cut | k_below_v, gap 2 / 4 / 5 ns | at 0 uA | k_over_v |
|---|---|---|---|---|
| tt | 0.721 V | 0.145 / 0.142 / 0.142 V | 0.141 V | 0.082 V |
| slow | 0.581 V | 0.140 / 0.107 / 0.107 V | 0.107 V | 0.086 V |
| fast | 0.683 V | 0.175 / 0.175 / 0.175 V | 0.176 V | 0.062 V |

With a 6 ns gap the same bench gives 0.20 V at slow (core_start.sp --corner slow --param gap=6n).

In the whole circuit, the core's part of vjn_max_v in the reg run's post.log (`signoff sim
signoff/mapump.toml reg --corner C --at iload=I --samples 0`, drawn and extracted core, no
mismatch) was as follows.

| corner | core, 20 uA | core, 0 uA | first cut, 20 uA | efficiency (20 uA), first cut -> now |
|---|---|---|---|---|
| tt | 0.126 V | 0.126 V | 0.665 V | 27.79 -> 26.60 % |
| slow | 0.100 V | 0.088 V | 0.536 V | 31.44 -> 30.16 % |
| fast | 0.147 V | 0.148 V | 0.655 V | 26.50 -> 25.64 % |

The worst device of the whole row is now the clock driver's (0.40 V at tt, 20 uA). Cost: the
larger holds and F2's slower gate edge, with its longer overlap with MP2, add 4-6 uA at VIN in
regulation. The efficiency row (at least 25%) keeps 0.64 points at fast.

## Block bench

Command: `python3 benches/blocks/run.py benches/blocks/core_vout.sp --corner C --param iload=I`.
The phases are ideal non-overlapping pulses through 1 kohm. The figures are taken over 35-40 us
into 100 pF. The table was taken on the schematic that still held the estimated wire loads and the
ps2dn diodes of the deep n-wells.

| corner | Vout_oc (0 uA) | VOUT at 40 uA | R_out = dV / 40 uA | VD of D0, 0 / 40 uA | VIN current, 0 / 40 uA |
|---|---|---|---|---|---|
| tt | 10.84 V | 8.45 V | 59.9 kohm | 0.51 / 0.85 V | 82 / 234 uA |
| slow | 9.30 V | 7.14 V | 54.0 kohm | 0.60 / 0.94 V | 72 / 225 uA |
| fast | 12.66 V | 10.01 V | 66.4 kohm | 0.35 / 0.71 V | 94 / 246 uA |

- **VD of D0.** Measured as vin_sw minus the lowest n1 over the window: the drop at the end of
  each refill, at that stage's peak current.
- **VIN current at 0 uA.** It is the full-speed switching cost of the drivers and the
  parasitics. In regulation the clock is gated most of the time (0.131 mA at tt, 20 uA, from VIN in all:
  `signoff run signoff/mapump.toml` of 2026-12-25 with the comparator's second cut, core extracted).
- **Against the sizing.** The first-cut sizing predicted a Vout_oc of 10.5 / 8.9 / 12.3 V and an
  R_out of about 55 kohm. The bench is within 5% of the Vout_oc prediction and within 20% of the
  R_out prediction.

## At the crossings of the ranges

Command, for each crossing C of the table "Crossings of the ranges" (design review R11): `python3 benches/blocks/run.py benches/blocks/core_vout.sp --corner C`, run by `python3 sweeps/crossings.py -j 3` (`make crossings`) on 2026-12-25, schematic of this block. Range over the ten crossings (each figure by crossing in that table):

- open-loop VOUT 9.36 V (fs, 3.0 V, -40 C) to 13.02 V (sf, 3.6 V, 125 C);
- D0's drop 0.38-0.72 V; input current 20.5-44.8 uA.

The whole circuit with this core drawn and extracted regulated at every crossing at 0, 20 and
40 uA (same table).

## Layout

`make layout` runs `layout/pump_core.py` (gdstk), which writes build/layout/pump_core.gds;
`make layout-png` draws the picture below from it.

![pump_core layout](../pump_core_layout.png)

- **Floorplan.** The core is 175.6 x 193.8 um (34,022 um^2). Ladder A lies left of the axis and
  ladder B is its mirror image, so the two antiphase packets see the same wiring. From the axis
  outward, each half holds its pocket column (D0 at the bottom, D3 at the top), its capacitor
  column (C1, C2, C3 from the bottom), and its driver column with one driver beside each
  capacitor. DB sits on the axis at D3's height; the head switch sits on the axis under the
  pockets, and CD on the axis between D0 and D1's height, its bottom plate reached by via2 from
  DB's anode line that runs under it.
- **Pockets.** Each transfer device sits in its own pocket. The nfet (one 20 um finger) is
  ringed by a p-tap ring in the isolated p-well. Around that is the n-well ring of the deep
  n-well, with its n-tap ring. Both rings are tied on metal to the anode: the p-tap ring through
  the drain strip, the n-tap ring through the anode's met2 line. The deep n-well is 6.3 x 25.92
  um. The circuit fault that moves D2's body (tests/faults) patches the script so that D2's
  p-well ring is strapped to its source.
- **Drivers.** Each of F1, F2 and F3 is its own cell (pump_driver1..3, sizes in section
  Drivers): the nfets in a row above the VSS tap row, the pfets in a row below the VIN tap row in
  their n-well, and a 1.5 um gap between, where the gates cross on poly, the input pad sits on
  met1 and the output stage's drain strips are joined on met2 and leave on met3 to the bottom
  plate. The output stage's nfet and pfet have the same finger count, so that their drain
  strips line up across the gap.
- **Stacks.** The lower MIM's top contact is one via3 column along its inner edge. The upper MIM
  is shifted 0.8 um outward to stay clear of that column (Magic's rule cap2m.8).
- **Phases.** Each driver column has two phase tracks: the outer one carries the ladder's own
  phase (to F1 and F3) and the inner one the other phase (to F2). Ladder B mirrors ladder A, so
  pa reaches F1a, F3a and F2b through the mirror images of the routes by which pb reaches F1b, F3b
  and F2a. Along the bottom edge the pa and pb rows each run between two neighbours (VSS and pb,
  pa and a VSS row). In the extraction pa and pb have the same capacitance to VSS (25.7 fF) and
  to VIN (11.5 fF) to within 0.1%.
- **Pins.** VIN, VSS, pa and pb are labelled on their met3 buses along the bottom edge, en_hb on
  met2 at the bottom edge, and VOUT on its met2 bus along the top edge. Only VSS taps the
  substrate (the drivers' tap rows).
- **Sign-off** (`signoff run signoff/pump_core.toml -j 2`, 2026-12-25, with the drivers sized
  apart: SIGNOFF PASS, the F2 fault caught by LVS). DRC: zero errors in the kit's KLayout deck and
  in Magic's full rules. LVS: match. The extraction holds 2731 fF of wiring capacitance
  (pump_core.wiring_fF; 2672 fF before CD). The core's own row, open-loop VOUT at 40 uA on the
  extracted core: 7.22 V at slow (worst) to 10.03 V (limit: at least 6.24 V). Magic also extracts the metal-to-metal overlap over
  each MIM's area as a plain capacitor across that MIM: 214 fF (M3-M4) across each 5 pF lower
  MIM, 175 fF (M4-M5) across each upper one, and 107 fF across C1. That is about 4% more than the
  kit's MIM value alone.
