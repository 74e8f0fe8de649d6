# Review table

The findings R1-R10 of the plan's design review, each with the test or run that answers it
and its status now. Unless a line says otherwise, figures come from the **schematic**, from
`signoff run signoff/mapump.toml` at tt, slow and fast, as `.ci/run` ran it on a clean clone
(README's results table). The
`# ...` lines of each run's post.log under `build/signoff/mapump/spec/` give the worst device
and the limit-cycle period.

| id | finding | answered by | status now |
|---|---|---|---|
| R1 | every wake: n3 driven below VSS before VOUT is precharged | **Circuit:** precharge diode DB (isolated body, vin_sw -> VOUT) in pump_core. The comparator holds pump_on low until its bias-ready timer fires (0.22-0.57 us). en_h follows en_hb, so the head switch closes before the clock is enabled (pwrdown). **Rows:** dnw_run, dnw_off at every corner | **Met.** dnw_run worst -0.023 V (tt, 20 uA), limit -0.05 V; dnw_off worst +0.010 V. The worst node is a deep n-well at the EN edge (t = 1.004 us): DB's at fast, n3's at tt and slow. It comes from the head-switch gate's edge coupling into vin_sw and the ladder, not from pumping. The margin is 27 mV: noted for the layout |
| R2 | the first move at enable is a falling phase (NOR generator parks pb high) | **Circuit:** clkdrv has the enable (en_h, pump_on) in both branches, and both phases park low. **Block bench:** `benches/blocks/clkdrv_nov.sp` (park state, 5 of 5 first edges rising, at every corner). **Rows:** vdnw_min_v | **Met** (clkdrv block note, figures) |
| R3 | ripple at fast with one 10 pF ladder: 0.4-0.5 V | **Circuit:** two antiphase half-ladders of 2.5 pF per capacitor. **Budget:** four-term ripple budget per corner in mapump first-cut sizing (its per-corner table) (189 / 150 / 236 mV at tt / slow / fast, at full swing with t_d = 100 ns: equations with tabled VD, `make sizing`, not a simulation of the loop). **Row:** ripple | **Met.** Measured 134 / 108 / 136 mV at tt / slow / fast, 20 uA. The loop is faster than the budget's 100 ns at fast. No VOUT MIM and no swing limit were needed |
| R4 | 0 uA: a limit cycle of 25-40 us, so no burst in the window | **Circuit:** the divider draws 4.3-5.0 uA, the loop's minimum load (`benches/blocks/divider_step.sp`). **Rows:** reg at iload = 0 (regulated, vout_mean_v) | **Met.** The 0 uA limit cycle is 1.5-2.8 us at every corner and seed (the reg runs' post.log), under the 4 us budget, so the last 10 us hold 3-6 bursts |
| R5 | comparator: sigma <= 2 mV, <= 60 ns and <= 6 uA cannot all hold | **Block bench:** `benches/blocks/comparator_tran.sp` (thresholds, delay, current, 10 seeds). **Row:** vout_mean_mismatch | **Row met:** mean +/- 3 sigma stays in 5.958-6.092 V. **Block budget open:** hysteresis 2.4-4.3 mV (budget 5-8), delay 108 ns at slow (budget 80), offset sigma 3.95 mV (budget 3), 6.7-11.7 uA (budget 15). On pending as comparator_budget |
| R6 | model wake-up error at fast and slow | the model bench: t_en, VD at two currents, Vout_oc and R_out at 0 and 40 uA; start from VIN - VD | **Not built yet** (pending: model, mapump:spec:model_wake) |
| R7 | fast, end of wake: VOUT first regulated ~5% high | **Circuit:** compensated divider. The series top pair is tapped at 3/5 VOUT and each segment is compensated on its own: Ca = Cb = 4 pF, C_bot = 2 Cb - C_vfb (spice/divider.spice). **Block bench:** `benches/blocks/divider_step.sp` (5.8 -> 6.2 V step) | **Met.** vfb is within 0.17 / 0.42 / 0.66 mV (fast / tt / slow) of the DC ratio 50 ns after the step, against a 1 mV budget. The DC ratio is 0.20005-0.20008 |
| R8 | CI time: ~75 whole-circuit runs of 31 us | **Runs:** saved nodes sampled on a 0.5 ns grid (`.options interp`), one ngspice thread a run | **Met.** A reg run (31 us) takes 73 / 75 / 65 s wall at tt / slow / fast (`signoff sim signoff/mapump.toml reg --at iload=20u --samples 0`, three at once, post-script included), under the 2 min budget. The whole `.ci/run` on a clean clone took 10 min 39 s, pytest and the fault included |
| R9 | efficiency at tt with 0.15 mA: 24.2% | **Rows:** input_current, efficiency (stretch) | **Met.** 0.134 mA at tt, 20 uA, within the 0.14 mA budget; efficiency 27.2% |
| R10 | D2 at every burst start, 2 dV - VD ~ 5.7 V unloaded at tt | **Rows:** oxide_run, oxide_off, with the worst device printed | **Met** without the swing limit: the worst \|Vgs\|, \|Vgd\|, \|Vgb\| of any device is 4.45 V (fast, 0 uA). In regulation the bursts load every stage, so the unloaded 2 dV - VD (6.35 V at fast, sizing) never occurs. D2 is the worst device at slow (3.78 V). At tt and fast the worst device is in clkdrv (4.45 V, see below) |

## Found while answering them

- **MIM voltage (design review of the plan, second round, case 1).** A new project row checks
  every MIM against the kit's 5 V (mim_run, mim_off). It found C2 and C3 of the ladders at up
  to 5.9 V. They are now stacked series pairs, and every MIM holds at most 3.6 V
  (Design failures, first circuit).
- **Clock driver's inner nodes leave the rails.** The weak feedback inverters' outputs (pan,
  pbn) swing from -0.2 to 4.45 V at fast (VIN 3.6 V). This is edge coupling into a node held
  only by a 0.42/4 PMOS. It is the worst oxide figure at tt and fast (4.45 V, within 5.5 V),
  and it forward-biases drain junctions by up to ~0.85 V for a nanosecond. It is open for the
  clock driver's next round.
- **Operating point.** The stacked MIMs' shared plates have no DC path, so ngspice's operating
  point fell back to a transient one. The benches now set `.options rshunt=1e12`, which stands
  for the dielectric's leakage and adds well under 1 nA at VIN.

## Where the design departs from the plan

- **Divider.** The top capacitor is a series pair tapped at 3/5 VOUT, not a single 1:4 MIM
  pair. Each MIM holds 2/5 VOUT and the middle node has a DC path. The compensation is the same
  in total: C_top is 2 pF and C_bot + C_vfb is 8 pF.
- **Pump capacitors C2 and C3.** Each is a stacked series pair of 5 pF, so that no MIM holds
  more than 5 V.
- **No VOUT MIM and no clock-swing limit.** Ripple and oxide are met at every corner without
  them (R3, R10). The swing limit stays a lever, and an added VOUT MIM would go to VIN.
- **Transfer devices.** They are w = 20 um, not a smaller width: this is the first-cut sizing's
  choice for VOUT at 45 uA at slow. The final drivers are 8/16 um (the delay tables).
