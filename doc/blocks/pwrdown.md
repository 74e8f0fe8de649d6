# pwrdown: EN level shifter and VOUT discharge (first cut)

`spice/pwrdown.spice`, `.subckt pwrdown EN VIN VOUT en_h en_hb VSS`. Schematic figures
(ngspice, kit models, estimated wire loads); design benches, not signed off. The netlist keeps
the reason for each size beside its device; this note holds its ports, topology and budget.

## Ports

| port | direction | level | role |
|---|---|---|---|
| EN | in | 0/1.62-1.98 V (1.8 V domain) | enable, high = on; gate of MN1 and of the MPI/MNI inverter; there is no 1.8 V supply pin |
| VIN | supply | 3.0-3.6 V | |
| VOUT | in/out | up to ~6.3 V | the pump output; discharged to VSS while EN is low |
| en_h | out | 0/VIN | VIN-level copy of EN; drives ~50 fF (the clkdrv, comparator and divider enables) |
| en_hb | out | 0/VIN | its complement; drives ~250 fF (pump_core's head-switch gate) and MNB, the bottom device of the discharge stack here |
| VSS | ground | 0 | ground and substrate |

## Job and budget

EN comes from the 1.8 V domain (high 1.62 / 1.8 / 1.98 V at slow / tt / fast) and there is no
1.8 V supply pin. The block makes en_h (VIN level, = EN) and en_hb (its complement), and
pulls VOUT to VSS while EN is low. Budget: shifter delay < 50 ns at slow, both edges; sleep
current <= 10 nA at fast; works at EN 1.62 V, VIN 3.6 V, -40 C; VOUT 6.24 V -> 0.5 V in
<= 3 us on 100 pF + 20 pF; off leakage at VOUT 6.24 V <= 50 nA at fast; no |Vgs|, |Vgd|,
|Vgb| above 5.5 V.

## Topology

```
 VIN ──┬───────────────┬────────────┬──────────────┬───────────┐
     MPI 0.42/8       MP1 0.42/1 ╳ MP2 0.42/1     MPHB 4/0.5  MPH 2/0.5
 EN ─┤(gate)           │   (cross-coupled)│          │           │
     enb ─────┐        x ──────────────── y ───────┤ en_hb ────┤ en_h
     MNI 1/1  │       MN1 8/1 (gate EN)  MN2 4/0.5 MNHB 3/1    MNH 1/0.5
 VSS ─┴───────┴────────┴──────────────────┴────────┴───────────┘
                       (gate enb on MN2)

 VOUT ── MNT 4/0.5 (gate VIN) ── mid ── MNB 4/0.5 (gate en_hb) ── VSS
```

- **Complement in the VIN domain.** EN drives MN1 directly. Its complement enb comes from a
  VIN-powered ratioed inverter MPI/MNI fed from EN. With EN low, MNI is off and MPI holds enb
  at VIN: no static current (sleep). With EN high, MPI still sees Vsg = VIN - EN = 1.4-2.0 V
  and conducts; a 0.42/8 device keeps that to 0.11-0.85 uA (i_en_ua), while it still lifts
  enb above MN2's threshold in a few ns when EN falls. The latch state alone cannot gate
  MPI off (at EN falling, the latch state is the same as in the enabled state, so a
  feedback-gated pull-up would never turn on): a small static current in the enabled state is
  the price of having no 1.8 V supply.
- **Latch.** MN1 (gate only 1.62 V at slow) is 8/1 against a weak 0.42/1 PMOS latch; MN2 (gate
  enb, full swing) is 4/0.5. The weak-NMOS/strong-PMOS case (ss, -40 C, EN 1.62 V, VIN 3.6 V)
  flips in 4.5 ns; the same case still flips with EN at 1.2 V (11 ns) and fails at 1.1 V,
  so the margin on EN's high level is ~0.45 V. Node y (MN2's drain) is high when EN is high.
- **Outputs.** en_hb = not y (4/0.5 PMOS, 3/1 NMOS into 250 fF + MNB's gate). en_h = not en_hb
  (2/0.5, 1/0.5 into 50 fF), rather than not x: at wake en_h rises 0.6-0.8 ns after en_hb has
  fallen, so the head switch turns on before the clock driver and comparator are enabled
  (R1, t_wake_order_ns > 0); at sleep entry the head switch opens and the discharge starts
  ~0.5 ns before the clock is gated (the review found this overlap harmless).
- **Discharge.** MNT (gate VIN) cascodes MNB (gate en_hb). MNT's source (mid) cannot rise above
  VIN - Vt, so MNB sees at most VIN; MNT sees Vgd = VOUT - VIN (3.3 V at VIN 3.0 V, VOUT 6.3 V)
  and Vgb = VIN. 4/0.5 um each discharges 120 pF from 6.24 V to 0.5 V in ~0.9 us at every
  corner (budget 3 us); off, the stacked pair leaks ~1.8 nA at 6.24 V, fast (budget 50 nA).
- **Capacitors on x and enb (R13; design failures, item 15).** At EN's fall MN1 turns off with
  its channel charge (8/1) on x, and MPI's channel forms while MNI's empties on enb; x floats
  until enb has risen and y fallen, enb is held only by the weak MPI. Both went below VSS and
  forward-biased an NMOS drain junction: x 0.50 V, enb 0.32 V at slow (block bench). PMOS gate
  capacitors (source, drain and body on VIN; inverted while the node is low) add ~35 fF on x
  (MCX 4/3) and ~12 fF on enb (MCE 2/2): 0.21-0.22 V at most. They slow sleep entry
  (t_ls_fall_ns 6.9 -> 11.1 ns at slow) and leave wake and sleep current unchanged.
- **Leakage rule.** An nfet_g5v0d10v5 at L = 0.5 leaks ~1.2 nA/um at ff, 125 C, 3.6 V; at
  L = 1, ~0.08 nA/um (pfet at L = 0.5: ~0.06 nA/um). Every NMOS that sits off across VIN in
  sleep (MN1, MNI, MNHB) is L = 1: sleep current 0.63 nA at fast (4.6 nA with L = 0.5).

Wire loads (besides MCX and MCE): Cw_enb 3 fF, Cw_x 3 fF, Cw_y 3 fF, Cw_mid 2 fF (local nets). The output nets' wire
is in the bench loads (en_h 50 fF, en_hb 250 fF).

## Benches

- `benches/blocks/pwrdown_ls.sp`: EN 0 -> ven at 2 us and back at 4 us through 1 kohm, 2 ns
  edges; loads en_h 50 fF, en_hb 250 fF, VOUT 120 pF. Delays from EN at ven/2 to en_h/en_hb at
  VIN/2 (t_ls_rise_ns / t_ls_fall_ns: the slower of en_h and en_hb); sleep current = mean VIN
  current over 1.0-1.9 us (EN low), enabled current over 3.0-3.9 us; jn_max_v, the largest
  forward bias of a drain or source junction of the block (jn_node names the node).
- `benches/blocks/pwrdown_dis.sp`: VOUT held at vpre (6.24 V) through a bench switch with EN
  high; i_leak_na = mean source current over 3.0-4.9 us; the switch opens at 5.0 us, EN falls
  at 5.1 us; t_dis_us = EN falling (ven/2) -> VOUT 0.5 V. vox_max_v = the largest |Vgs|,
  |Vgd|, |Vgb| over every device of the block and the whole run (node pairs of each device).

## Figures

Commands, from the project's root (run of 2026-12-25, schematic, with MCX and MCE):

```
python3 benches/blocks/run.py benches/blocks/pwrdown_ls.sp  --corner tt|slow|fast
python3 benches/blocks/run.py benches/blocks/pwrdown_ls.sp  --corner slow --param vdd=3.6
python3 benches/blocks/run.py benches/blocks/pwrdown_dis.sp --corner tt|slow|fast
python3 benches/blocks/run.py benches/blocks/pwrdown_dis.sp --corner slow|fast --param vpre=6.3
```

| figure | budget | tt | slow | fast | slow, VIN 3.6 V (EN 1.62 V, -40 C) |
|---|---|---|---|---|---|
| t_ls_rise_ns (EN rising -> slower of en_h, en_hb) | < 50 | 4.92 | 5.38 | 4.89 | 5.11 |
| t_ls_fall_ns | < 50 | 9.26 | 11.14 | 8.10 | 7.37 |
| t_wake_order_ns (en_h after en_hb) | > 0 | 0.70 | 0.78 | 0.68 | 0.59 |
| i_sleep_na (EN low, from VIN) | <= 10 at fast | 0.018 | 0.015 | 0.63 | 0.018 |
| i_en_ua (EN high, static) | a few uA | 0.29 | 0.11 | 0.58 | 0.85 |
| jn_max_v (worst node enb) | <= 0.3 | 0.224 | 0.222 | 0.210 | 0.216 |
| jn_max_v without MCX and MCE (worst node x) | | 0.445 | 0.495 | 0.354 | |
| t_dis_us (6.24 V -> 0.5 V, 120 pF) | <= 3 | 0.83 | 0.88 | 0.88 | |
| i_leak_na (VOUT 6.24 V, EN high) | <= 50 at fast | 0.017 | 0.011 | 1.77 | |
| vox_max_v (all devices, whole run) | <= 5.5 | 3.54 | 3.24 | 3.78 | |

With vpre = 6.3 V: vox_max_v 3.30 V (slow), 3.78 V (fast); MNT's Vgd 3.30 V at slow
(VIN 3.0 V). The largest oxide figures come from the VIN-wide gates. The mismatch figures
(`--corner slow --param vdd=3.6 --seed 1|2|3`: t_ls_rise_ns 4.53-4.55, t_ls_fall_ns 4.66-4.70,
t_wake_order_ns 0.58-0.59) are from before MCX and MCE and were not rerun.

## At the crossings of the ranges

Command, for each crossing C of the table "Crossings of the ranges" (design review R11): `python3 benches/blocks/run.py benches/blocks/pwrdown_ls.sp --corner C`, run by `python3 sweeps/crossings.py -j 3` (`make crossings`) on 2026-12-25, schematic of this block. Range over the ten crossings (each figure by crossing in that table):

- level-shifter delays 3.5-7.3 ns rising and 5.9-14.7 ns falling (budget < 50 ns; with MCX and
  MCE, which lengthen the fall by 2-6 ns);
- wake order (en_hb before en_h) 0.51-1.00 ns, positive everywhere;
- sleep current at most 0.96 nA (sf, 3.6 V, 125 C; budget 10 nA); enabled 0.10-0.58 uA.

Every budget holds at every crossing.

## Open points

- The enabled state draws 0.1-0.9 uA through MPI (the brief allows a few uA).
- Sleep entry relies on the pump being stopped by en_h ~0.5 ns after the head switch opens;
  the off bench of the whole circuit checks the sequence.
