# pump_core: first cut (schematic)

The head switch is a 100/0.5 pfet, gated by en_hb. The precharge diode DB is 20/0.5, with an
isolated body on vin_sw. Two identical three-stage ladders (D0..D3 at 20/0.5, isolated body and
deep n-well on each anode) run in antiphase. Each capacitor has its own final driver: a 2/4
then 8/16 buffer. Sizes and their reasons are beside the devices in `spice/pump_core.spice`.

## Capacitors

- **C1 (2.5 pF).** One cap_mim_m3_1.
- **C2 and C3 (2.5 pF each).** Each is a stacked series pair of 5 pF, cap_mim_m3_2 over
  cap_mim_m3_1, so that no MIM holds more than 5 V (see the design review of the plan, second
  round).
- **Area.** The six pump capacitors take 2 x (1250 + 2 x 2500) = 12,500 um^2 of footprint.

## Block bench

Command: `python3 benches/blocks/run.py benches/blocks/core_vout.sp --corner C --param iload=I`.
The phases are ideal non-overlapping pulses through 1 kohm. The figures are taken over 35-40 us
into 100 pF.

| corner | Vout_oc (0 uA) | VOUT at 40 uA | R_out = dV / 40 uA | VD of D0, 0 / 40 uA | VIN current, 0 / 40 uA |
|---|---|---|---|---|---|
| tt | 10.84 V | 8.45 V | 59.9 kohm | 0.51 / 0.85 V | 82 / 234 uA |
| slow | 9.30 V | 7.14 V | 54.0 kohm | 0.60 / 0.94 V | 72 / 225 uA |
| fast | 12.66 V | 10.01 V | 66.4 kohm | 0.35 / 0.71 V | 94 / 246 uA |

- **VD of D0.** Measured as vin_sw minus the lowest n1 over the window: the drop at the end of
  each refill, at that stage's peak current.
- **VIN current at 0 uA.** It is the full-speed switching cost of the drivers and the
  parasitics. In regulation the clock is gated most of the time (README: 0.13 mA at tt, 20 uA).
- **Against the sizing.** The first-cut sizing predicted a Vout_oc of 10.5 / 8.9 / 12.3 V and an
  R_out of about 55 kohm. The bench is within 5% of the Vout_oc prediction and within 20% of the
  R_out prediction.
