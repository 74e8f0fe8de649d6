# clkdrv: clock gating and non-overlap phases (first cut)

`spice/clkdrv.spice`, `.subckt clkdrv CLK pump_on en_h pa pb VIN VSS`. Schematic figures
(ngspice, kit models, estimated wire loads); design benches, not signed off.

## Job and budget

CLK (0/VIN, 10 MHz, keeps running in sleep) is gated by pump_on (comparator) and en_h
(pwrdown) and split into two active-high phases: pa ~ CLK high, pb ~ CLK low, never both
high, gap 2-5 ns at every corner; both park LOW whenever gated, so the first edge after
enabling is a rising one (design review R2). pump_on falling -> active phase falling
<= 15 ns at slow; pa/pb edges <= 2 ns at slow into three final-driver inputs (nfet 2/0.5 +
pfet 4/0.5 each) plus 20 fF; sleep current with CLK running <= 10 nA at fast.

## Topology

```
 CLK ─────┐
 en_h ────┤NAND3 (CLK at the VSS end)── ng ──INV── g ──┐
 pump_on ─┘                              │             NAND2 ── na ──INV── pa ──┬──► load
                                         │    pbn ─────┘                        │
                                         └─────────────┐                        │
 pump_on, en_h (direct) ───────────────────────────── NAND4 ── nb ──INV── pb ──┤──► load
                                              pan ─────┘                        │
 pan = not pa (slow-rising), pbn = not pb (slow-rising) ◄───────────────────────┘
```

- **First gate.** ng = NAND3(pump_on, en_h, CLK), NMOS stack pump_on (top), en_h, CLK
  (bottom, at VSS). With en_h low, CLK toggles only the bottom stack node s0b and the gate of a
  PMOS whose drain already sits at VIN. A clamp MNCL (gate enl = not en_h) holds s0b at VSS in
  sleep: without it CLK's falling edge couples s0b ~0.3 V below VSS, and the node is refilled
  partly through the en_h device from VIN (1.8 nA at fast with pump_on high, against 0.9 nA with
  the clamp).
- **Enable in both branches (R2).** pa = not NAND2(g, pbn) with g = not ng, so pa is low when
  gated; pb = not NAND4(ng, pump_on, en_h, pan), with pump_on and en_h entering branch b
  directly, so pb is low when gated too, and there is no race between ng rising and the enable
  falling. Both phases park low; whichever CLK level the enable meets, the first edge is a
  rising one (pa if CLK is high, pb if low). Gating may cut the active phase short; a pump_on
  edge centred on a CLK edge gives a runt pulse of ~1 ns on one phase at most, never an
  overlap.
- **Gap.** Each phase may rise only once the other has fallen below the threshold of its
  feedback inverter (taken at the output nodes themselves), and that inverter's pull-up is a
  weak 0.42/4 PMOS charging ~8 fF (the NAND input plus 5 fF of wire): ~3 ns. Its current,
  (VIN - |Vtp|)^2 times mobility, moves little between slow (3.0 V, -40 C) and fast (3.6 V,
  125 C), as cold mobility offsets the lower overdrive: the 50% gap is 3.3-3.6 ns at all three
  corners. Falling edges are direct (pump_on or CLK -> phase falling in ~1.1 ns).
- **Pre-drivers.** One inverter per phase, 1.5/3 um (L 0.5) into ~60 fF: 0.4-0.75 ns edges.
- **Leakage rule.** An nfet_g5v0d10v5 at L = 0.5 leaks ~1.2 nA/um at ff, 125 C, 3.6 V (L = 1:
  ~0.08 nA/um). Every NMOS that can sit off alone across VIN in sleep is L = 1 (en_h device of
  the NAND3, g device of the NAND2, pump_on and en_h devices of the NAND4, the feedback and enl
  NMOS). The first cut's three-inverter buffers (L 0.5) and plain gates drew 7.7-16 nA at fast.

Wire loads: stack nodes 1 fF, Cw_ng 4 fF, Cw_g/na/nb 3 fF, Cw_enl 2 fF, Cw_pan/pbn 5 fF (they
cross between the branches). The output nets' 20 fF is in the bench load.

## Benches

- `benches/blocks/clkdrv_nov.sp` (5 us): CLK 0/vdd through 1 kohm, 2 ns edges, running all
  the time; pump_on and en_h through 1 kohm, 2 ns edges; per phase three load inverters (from
  their own VIN copy) + 20 fF. Sequence: gated by en_h (with pump_on low then high), enable
  with CLK high, run, pump_on off in pa, on with CLK low, off in pb, on with CLK high, en_h off
  in pa, on with CLK low, off in pb, on with CLK low; then pump_on edges on CLK edges and 20 ns
  pump_on edges centred on a CLK fall and a CLK rise. Figures: park_en_v / park_pon_v (highest
  pa, pb while gated), first_phase_k / first_rising_k for the five enables and
  first_edges_rising (of 5), t_stop_ns (pump_on falling at VIN/2 -> active phase at VIN/2, the
  worse of pa and pb), t_enoff_*_ns (same from en_h), t_gap_ns (the smaller 50%-50% gap;
  10%-10% gaps also printed), t_edge_ns (10-90%, worst of four edges), ovl_max_v (the largest
  min(pa, pb) over the whole run).
- `benches/blocks/clkdrv_sleep.sp` (5 us): en_h low from the operating point, CLK running;
  pump_on = pon * vdd (pon 1: worst case; pon 0: the macro's real sleep, whose comparator
  holds pump_on low). i_sleep_na = the block's mean VIN current over 2-5 us (30 clock
  periods); max step 50 ps (see failures).

## Figures

Commands, from /work/main:

```
python3 benches/blocks/run.py benches/blocks/clkdrv_nov.sp   --corner tt|slow|fast
python3 benches/blocks/run.py benches/blocks/clkdrv_sleep.sp --corner tt|slow|fast [--param pon=0]
```

| figure | budget | tt | slow | fast |
|---|---|---|---|---|
| park_en_v (pa, pb max while en_h low) | ~0 | 92 uV | 75 uV | 117 uV |
| park_pon_v (pa, pb max while pump_on low) | ~0 | 7.5 uV | 6.6 uV | 8.4 uV |
| first_edges_rising (of 5 enables; phases 1,2,1,2,2 as expected) | 5 | 5 | 5 | 5 |
| t_stop_ns (pump_on falling -> phase falling) | <= 15 at slow | 1.12 | 1.22 | 1.09 |
| t_enoff (en_h falling -> phase falling), ns | | 1.18 | 1.31 | 1.13 |
| t_gap_ns (50%, min of both) | 2-5 | 3.29 | 3.56 | 3.28 |
| gaps ab / ba, 50%, ns | | 3.62 / 3.29 | 3.90 / 3.56 | 3.63 / 3.28 |
| gaps ab / ba, 10%, ns | | 3.05 / 2.75 | 3.35 / 3.04 | 2.97 / 2.65 |
| t_edge_ns (10-90%, worst) | <= 2 at slow | 0.66 | 0.63 | 0.75 |
| ovl_max_v (max of min(pa, pb)) | ~0 | 0.010 | 0.008 | 0.026 |
| i_sleep_na, pump_on high | <= 10 at fast | 0.079 | 0.063 | 0.90 |
| i_sleep_na, pump_on low (pon=0) | <= 10 at fast | 0.070 | 0.055 | 0.77 |
| park_sleep_v (pa, pb max in sleep) | ~0 | 3.3 uV | 3.2 uV | 4.9 uV |

Mismatch (`clkdrv_nov.sp --seed 1|2`): t_gap_ns 3.51-3.57 (slow), 3.24-3.28 (fast);
first_edges_rising 5; ovl_max_v <= 0.026 V.

## Open points

- An asynchronous pump_on edge that lands on a CLK edge can leave a ~1 ns runt pulse on one
  phase (allowed by the brief: no overlap, no glitch of both). The final drivers of the core
  see it as a short kick.
- The block does not itself wait for the head switch or the comparator bias at enable (R1):
  pwrdown makes en_h rise after en_hb has fallen, and the comparator holds pump_on low until
  its bias is up.
