# clkdrv: clock gating and non-overlap phases (second cut)

`spice/clkdrv.spice`, `.subckt clkdrv CLK pump_on en_h pa pb VIN VSS`. Schematic figures
(ngspice, kit models, estimated wire loads); design benches, not signed off. The netlist keeps
the reason for each size beside its device; this note holds its ports, topology and budget.

## Ports

| port | direction | level | role |
|---|---|---|---|
| CLK | in | 0/VIN | 10 MHz square; keeps running in sleep |
| pump_on | in | 0/VIN | comparator output; high = pump |
| en_h | in | 0/VIN | enable from pwrdown |
| pa | out | 0/VIN | phase a, active high (~ CLK high); into three final-driver inputs of pump_core |
| pb | out | 0/VIN | phase b, active high (~ CLK low); likewise |
| VIN | supply | 3.0-3.6 V | |
| VSS | ground | 0 | ground and substrate |

Each phase drives three final-driver inputs of the core (an nfet 2/0.5 + pfet 4/0.5 inverter
each, ~35 fF in all) plus ~20 fF of wire.

## Job and budget

CLK (0/VIN, 10 MHz, keeps running in sleep) is gated by pump_on (comparator) and en_h
(pwrdown) and split into two active-high phases: pa ~ CLK high, pb ~ CLK low, never both
high, gap 2-5 ns at every corner; both park LOW whenever gated, so the first edge after
enabling is a rising one (design review R2). pump_on falling -> active phase falling
<= 15 ns at slow; pa/pb edges <= 2 ns at slow into three final-driver inputs (nfet 2/0.5 +
pfet 4/0.5 each) plus 20 fF; sleep current with CLK running <= 10 nA at fast. No drain or
source junction forward-biased by more than 0.3 V at any corner (design review of the first
circuit, R13): every device of the block has its body on VIN or VSS.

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

 feedback a (b likewise):
 pa ──► switch 0.42/0.5 ─ pa_x ─ delay PMOS 0.42/2, gate on VSS ─► pa_d ──INV 4/2 (L 1)── pa_db ──INV 3/1.5── pan
        pull-down 0.42/1 (gate pa) ─────────────────────────────────┘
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
- **Gap.** Each phase may rise only once the other has fallen and a delay has run out: pa
  falling closes the pull-down of the delay node pa_d and opens a minimum switch, and a weak
  0.42/2 PMOS whose gate sits on VSS charges pa_d (~25 fF: the gate of the first buffer inverter,
  4/1 + 2/1) to that inverter's threshold. Two inverters then give pan, which the NAND4 reads.
  The delay device's current, (VIN - |Vtp|)^2 times mobility, moves little between slow (3.0 V,
  -40 C) and fast (3.6 V, 125 C), as cold mobility offsets the lower overdrive: the 50% gap is
  3.6-4.0 ns at the three corners. Falling edges are direct (pump_on or CLK -> phase falling in
  ~1.1 ns).
- **Why the feedback is buffered (R13).** The first cut fed the NAND inputs straight from a
  feedback inverter with a 0.42/4 PMOS. Held at VIN by that weak device, pan took nb's rising
  edge (CLK rising) through the channel of XMNB1, whose source follows nb while ng's device
  turns off, and went to VIN + 0.87 V at fast (0.68 V at slow; pbn likewise through XMNA1 when na
  rises); held low by the 0.42/1 NMOS, pbn went to VSS - 0.22 V as the long PMOS's channel
  formed under pa's edge. Both forward-biased drain junctions for ~1 ns. Now only the delay node
  is weak, and it sees no moving gate while it rests: the delay PMOS's gate is on VSS, the switch
  is minimum size, and pa_d's large load (the buffer's gate) takes the pull-down's channel charge
  at pa's fall with < 0.1 V. The NAND inputs pan and pbn are driven by a 3/1.5 inverter and stay
  within 0.1 V of the rails. The NAND stacks are as before (reordering them was tried: see Design
  failures).
- **Stack-node capacitors (R13, review C2, C3; design failures, items 13 and 15).** A NAND
  stack node between two devices that are both off floats, and the device that turns off last
  leaves half its channel charge on it: en_h falling with pump_on low took s0a to 0.61 V below
  VSS (slow), a runt of g took sa to 0.51 V below (whole circuit), both forward-biasing a drain
  junction. XMN0E, the en_h device above s0b, is 1/0.5 (the W/L of the former 2/1 with a quarter
  of its channel charge), and PMOS gate capacitors (source, drain and body on VIN, gate on the
  node, inverted while the node is low) add ~12 fF on s0a (2/2), ~35 fF on sa (4/3) and ~47 fF on
  sb3 (4/4, for the NAND4's 3/1 en_h device): at most 0.17-0.19 V on the block bench. s0a and sa
  are recharged each cycle, so ng and na fall ~0.25 ns later (t_stop 1.32-1.48 ns, from
  1.08-1.21); sb3 sits at VSS while enabled. XMN0E at L = 0.5 sits off alone across VIN only
  with pump_on high in sleep, which the macro never has (its comparator holds pump_on low): 0.9
  nA more at fast on the block bench's pon = 1 case. Capacitors on sb1 and sb2 slowed nb enough
  to give a 0.77-0.97 V overlap at tt and slow and were dropped. The review case of a 5 ns low
  pulse of en_h in mid-pa (rv_glitch) is a race of ng's fall against the NAND4's direct enable:
  its overlap moved between 0.03 and 0.86 V over six variants of these capacitors (0.03 V with
  none, 0.55 V at tt and 0.32 V at fast as built), so it stays with review C1 (pending:
  clkdrv_async_enable).
- **Pre-drivers.** One inverter per phase, 1.5/3 um (L 0.5) into ~60 fF: 0.4-0.75 ns edges.
- **Leakage rule.** An nfet_g5v0d10v5 at L = 0.5 leaks ~1.2 nA/um at ff, 125 C, 3.6 V (L = 1:
  ~0.08 nA/um; pfet at L = 0.5: ~0.06 nA/um). Every NMOS that can sit off alone across VIN in
  sleep is L = 1 (g device of the NAND2, pump_on and en_h devices of
  the NAND4, enl's NMOS, the delay nodes' pull-downs, and the NMOS of the inverters that drive pan
  and pbn), except the NAND3's en_h device, off alone only with pump_on high in sleep (see the
  stack-node capacitors). The first cut's three-inverter buffers (L 0.5) and plain gates drew 7.7-16 nA at fast.

Wire loads (besides the stack-node capacitors): stack nodes 1 fF, Cw_ng 4 fF, Cw_g/na/nb 3 fF, Cw_enl 2 fF, Cw_pa_d/pb_d and
Cw_pa_db/pb_db 1 fF, Cw_pan/pbn 5 fF (they cross between the branches). The output nets' 20 fF is
in the bench load.

## Benches

- `benches/blocks/clkdrv_nov.sp` (5 us): CLK 0/vdd through 1 kohm, 2 ns edges, running all
  the time; pump_on and en_h through 1 kohm, 2 ns edges; per phase three load inverters (from
  their own VIN copy) + 20 fF. Sequence: gated by en_h (with pump_on low then high), enable
  with CLK high, run, pump_on off in pa, on with CLK low, off in pb, on with CLK high, en_h off
  in pa, on with CLK low, off in pb, on with CLK low; then pump_on edges on CLK edges and 20 ns
  pump_on edges centred on a CLK fall and a CLK rise; runts: pump_on (5.113 us) and en_h
  (5.413 us) falling 3 ns after CLK's rise starts, pb active; then pump_on low from 5.68 us and
  en_h falling with pump_on low, at CLK low (5.80 us) and CLK high (6.03 us) (review C2); 6.25 us
  in all. Figures: park_en_v / park_pon_v (highest
  pa, pb while gated), first_phase_k / first_rising_k for the five enables and
  first_edges_rising (of 5), t_stop_ns (pump_on falling at VIN/2 -> active phase at VIN/2, the
  worse of pa and pb), t_enoff_*_ns (same from en_h), t_gap_ns (the smaller 50%-50% gap;
  10%-10% gaps also printed), t_edge_ns (10-90%, worst of four edges), ovl_max_v (the largest
  min(pa, pb) over the whole run), jn_max_v (the largest forward bias of any drain or source
  junction of the block over the whole run: V(node) - V(VIN) on every node a PMOS touches,
  V(VSS) - V(node) on every node an NMOS touches; jn_p_node and jn_n_node name the worst nodes),
  jn_c2_max_v (the same over the last two cases only, 5.66-6.25 us).
- `benches/blocks/clkdrv_sleep.sp` (5 us): en_h low from the operating point, CLK running;
  pump_on = pon * vdd (pon 1: worst case; pon 0: the macro's real sleep, whose comparator
  holds pump_on low). i_sleep_na = the block's mean VIN current over 2-5 us (30 clock
  periods); max step 50 ps (see failures).

## Figures

Schematic (ngspice, kit models, estimated wire loads), second cut. Commands, from the project's
root, with the project's venv:

```
python3 benches/blocks/run.py benches/blocks/clkdrv_nov.sp   --corner tt|slow|fast
python3 benches/blocks/run.py benches/blocks/clkdrv_sleep.sp --corner tt|slow|fast [--param pon=0]
```

| figure | budget | tt | slow | fast |
|---|---|---|---|---|
| park_en_v (pa, pb max while en_h low) | ~0 | 1.04 mV | 0.87 mV | 1.29 mV |
| park_pon_v (pa, pb max while pump_on low) | ~0 | 1.4 uV | 0.9 uV | 2.3 uV |
| first_edges_rising (of 5 enables; phases 1,2,1,2,2 as expected) | 5 | 5 | 5 | 5 |
| t_stop_ns (pump_on falling -> phase falling), worse of pa / pb | <= 15 at slow | 1.36 | 1.47 | 1.32 |
| t_enoff (en_h falling -> phase falling), pa / pb, ns | | 1.52 / 1.26 | 1.66 / 1.38 | 1.47 / 1.18 |
| t_gap_ns (50%, min of both) | 2-5 | 3.62 | 3.94 | 3.55 |
| gaps ab / ba, 50%, ns | | 3.67 / 3.62 | 4.02 / 3.94 | 3.61 / 3.55 |
| gaps ab / ba, 10%, ns | | 3.19 / 3.17 | 3.55 / 3.51 | 3.07 / 3.06 |
| t_edge_ns (10-90%, worst) | <= 2 at slow | 0.52 | 0.51 | 0.56 |
| ovl_max_v (max of min(pa, pb)) | ~0 | 0.006 | 0.001 | 0.016 |
| jn_max_v (forward junction bias, worst node, runts and C2 cases included) | <= 0.3 | 0.192 (s0a) | 0.194 (s0a) | 0.169 (sa) |
| jn_c2_max_v (en_h falling with pump_on low) | <= 0.3 | 0.192 | 0.194 | 0.166 |
| jn_max_v without the stack-node measures (XMN0E 2/1, no capacitors; same bench) | | 0.557 (s0a) | 0.608 (s0a) | 0.425 (s0a) |
| jn_max_v of the first cut (bench before its runt and C2 cases) | | 0.825 (pan) | 0.679 (pan) | 0.865 (pan) |
| i_sleep_na, pump_on high | <= 10 at fast | 0.097 | 0.075 | 1.97 |
| i_sleep_na, pump_on low (pon=0) | <= 10 at fast | 0.085 | 0.068 | 1.08 |
| park_sleep_v (pa, pb max in sleep, pump_on high) | ~0 | 1.7 uV | 1.2 uV | 2.4 uV |

Run of 2026-12-25 with XMN0E at 1/0.5 and the stack-node capacitors, schematic. They raise
park_en_v from ~0.1 mV to ~1 mV (still far below any threshold); the capacitors add no sleep
current (a PMOS with source, drain and body on VIN has no junction across a supply), and XMN0E at
L = 0.5 adds 0.9 nA at fast with pump_on high, 0.1 nA in the macro's sleep (pon = 0).

In the whole circuit (`signoff sim signoff/mapump.toml reg --corner tt,slow,fast --at
iload=20u --samples 0`, core extracted) clkdrv's largest forward bias is 0.22-0.39 V, on sb2
(XMNB2's source) at tt and fast: pump_on falling while ng is low floats sb2. A capacitor there
cost the overlap above, so the figure stays with the row jn_run (pending).

## At the crossings of the ranges

Command, for each crossing C of the table "Crossings of the ranges" (design review R11): `python3 benches/blocks/run.py benches/blocks/clkdrv_nov.sp --corner C`, run by `python3 sweeps/crossings.py -j 3` (`make crossings`) on 2026-12-25, schematic of this block. Range over the ten crossings (each figure by crossing in that table):

- first edges: 5 of 5 rising at every crossing; stop 1.09-1.76 ns; edges 0.39-0.74 ns;
- gap 2.40-5.56 ns: **5.56 ns at ss, 3.0 V, 125 C, low res and cap** (budget 2-5 ns);
- overlap of the slow pump_on rise across CLK's rise: 0.001-0.03 V at seven crossings, **0.49 V
  (ff, 3.0 V, 125 C), 0.62 V (fs, 3.6 V, 125 C), 0.58 V (ss, 3.0 V, 125 C, low res and cap)**
  (budget 0.1 V; design failures, item 14; 0.91-1.05 V before the stack-node capacitors);
- park levels below 1.4 mV.

The misses are listed (pending: clkdrv_async_enable), not mended: the synchronisation of
pump_on and en_h to CLK that would remove them is a change of plan.

## Open points

- An asynchronous pump_on edge that lands on a CLK edge can leave a ~1 ns runt pulse on one
  phase. The runt's dip of sa is held to 0.24 V by sa's capacitor (item 13); with pump_on
  rising slowly just before CLK rises, pa and pb overlap by 1.05 V at ss, 3.0 V, 125 C, low res
  and cap (design failures, item 14). The fix in view is to synchronise pump_on to CLK's fall.
- The block does not itself wait for the head switch or the comparator bias at enable (R1):
  pwrdown makes en_h rise after en_hb has fallen, and the comparator holds pump_on low until
  its bias is up.

## Third cut: the clock gate synchronised to CLK (plan, reviewed before it is built)

Why: the second cut gates CLK with pump_on and en_h at any instant, so an enable edge near a CLK
edge can start or end a phase inside its half period (review C1, C4, C5, X1; pending
clkdrv_async_enable). The third cut lets pump_on and en_h reach the phase gates only through
latches clocked by CLK, so that every phase is a whole half period or nothing.

```
 e = pump_on AND en_h
 cke = en_h OR ea OR eb ─┐
 CLK (VSS end) ──────────NAND2── ckn ─INV── ck ─INV─INV── ckl (late)     ckbl = not ckl
                                          │
 e ── latch A (transparent while ck low,  opaque while ck high) ── ea ─┐
 e ── latch B (transparent while ck high, opaque while ck low)  ── eb ─┼─┐
                                                                       │ │
 na = NAND3(ckl,  ea, pbn) ─INV── pa        pan, pbn: the second cut's │ │
 nb = NAND3(ckbl, eb, pan) ─INV── pb        delayed non-overlap feedback (or an RC delay)
```

- **Latch per phase.** Latch A (for pa, ~ CLK high) is transparent while CLK is low and holds
  through CLK high; latch B (for pb) the reverse. A phase gate opens only while its latch holds,
  so its phase starts at a CLK edge and ends at the next one: it cannot be cut short or started
  late by pump_on or en_h. Each latch is a transmission gate, an inverter and a clocked
  feedback inverter (the usual static latch), with its clock taken from ck.
- **Early latch clock, late gate clock.** The phase gates read ckl, ck delayed by two inverters
  (~0.5 ns), so a latch that closes as its input moves settles before its gate opens; only a
  deeply metastable latch can still pass a short phase (the bench's fine sweep of pump_on
  around each CLK edge measures it).
- **Stopping the clock without cutting a phase.** The local clock runs while cke = en_h OR ea
  OR eb is high. After en_h falls, e is low; each latch takes the 0 at its next transparent
  half, each phase ends at its own CLK edge, and only when both latches hold 0 does cke fall and
  ck stop low. In sleep CLK moves only the bottom stack node of the NAND2 (CLK at the VSS end,
  as in the second cut), so nothing that VIN feeds toggles. At wake en_h starts ck at any
  instant, but e is still low (the comparator holds pump_on low until its bias is up), so no
  latch takes a 1 before the clock runs whole.
- **Parking.** With en_h low, e, ea and eb are 0: both phases low. The first edge after
  enabling is rising (R2). en_h low still parks both phases low: within one half period
  instead of ~1.5 ns.
- **Non-overlap.** Kept from the second cut (pan, pbn from the delay nodes) unless an RC delay
  (res_high_po and a MOS or MIM capacitor) holds the gap closer to 2-5 ns over the crossings
  (review C4: 5.56 ns at ss, 3.0 V, 125 C, low res and cap).

Costs to be checked (by review before building, then by runs):
- **Loop delay.** pump_on falling ends pumping at the end of the running half period: up to
  T/2 = 50 ns more than the second cut's ~1.4 ns stop; pump_on rising starts at the next CLK
  edge (as before, but never with a partial phase). The plan's loop delay t_d <= 100 ns
  becomes t_d + T/2 in the four-term ripple budget (sizing/tables/first_cut.md, "Per corner").
- **Clock current while enabled.** ck, ckl, ckbl, the latches' clock gates and the NAND3s
  toggle at 10 MHz whenever en_h is high, pumping or not: C x VIN x f, ~50-150 fF, 2-5 uA.
- **Sleep.** Two latches, the clock-enable gate and their inverters add leaking devices; every
  NMOS that can sit off alone across VIN in sleep is L = 1 (the block's leakage rule).
- **Wake.** The first phase can come up to one CLK period after pump_on rises.
