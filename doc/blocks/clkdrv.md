# clkdrv: clock gating and non-overlap phases (third cut)

`spice/clkdrv.spice`, `.subckt clkdrv CLK pump_on en_h pa pb VIN VSS`. Schematic figures
(ngspice, kit models, estimated wire loads); design benches, not signed off. The netlist keeps
the reason for each size beside its device; this note holds its ports, topology and budget.
The third cut synchronises the clock gate to CLK: pump_on and en_h reach the phase gates only
through latches clocked by CLK, so that every phase is a whole half period or nothing, and
en_h low clears both latches at once.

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
high (min(pa, pb) <= 0.1 V), gap 2-5 ns at every corner and crossing; both park LOW whenever
gated, so the first edge after enabling is a rising one (design review R2). A phase starts on
a CLK edge and runs its whole half period: pump_on rising starts the phase of the next whole
half, pump_on falling ends pumping at the end of the running half (stop <= T/2 + ~3 ns = 55 ns;
the second cut's 15 ns budget now holds for en_h). en_h falling parks both phases at once
(<= 15 ns; 1.1-1.4 ns built), with or without CLK. pa/pb edges <= 2 ns at slow into three
final-driver inputs plus 20 fF; sleep current with CLK running <= 10 nA at fast. No drain or
source junction forward-biased by more than 0.3 V at any corner and any enable instant (design
review of the first circuit, R13): every device of the block has its body on VIN or VSS.

## Topology

```
 en_h ──INV── enl ──switch + 0.42/2 PMOS (gate on VSS) + 12 fF── en_d0 ──INV──INV── en_hd (rises ~3 ns late)
 e = pump_on AND en_hd (NAND2, en_hd at the drain end; INV)

 CLK (VSS end), en_h ──NAND2── ckn ──INV── ck ──12 INV (~2 ns)── ckl ──INV── ckbl
                                            │                    │
                 lo = NOR(ck, ckl)  ◄───────┴────────────────────┤    (A transparent: ck, ckl both low)
                 hi = AND(ck, ckl)  ◄────────────────────────────┘    (B transparent: ck, ckl both high)

 e ──TG(lo)── xa ──INV── xab ──INV── ea        latch A (pa), feedback INV + TG(not lo); clear: xa to VSS while en_h low
 e ──TG(hi)── xb ──INV── xbb ──INV── eb        latch B (pb), likewise with hi

 na = NAND3(pbn, ckl,  ea)  ──INV── pa ──┐     NMOS stack: feedback (drain end), gate clock, enable (VSS end);
 nb = NAND3(pan, ckbl, eb)  ──INV── pb ──┤     a keeper PMOS (gate ea / eb) holds the bottom node up while off
                                         │
 pan, pbn: the second cut's non-overlap feedback (delay node, two inverters), delay PMOS 0.42/1.55
```

- **Latch per phase (plan; review S1).** Latch A, for pa (CLK high), is transparent only
  while ck and ckl are both low (lo = NOR(ck, ckl)); latch B, for pb, only while both are
  high (hi = AND(ck, ckl)). Each latch closes on ck's edge and opens only after ckl, its phase
  gate's clock, has followed and closed that gate: a latch never moves while its gate is open.
  A phase gate opens only while its latch holds, so a phase starts at a CLK edge and ends at the
  next one. Each latch is a transmission gate, an inverter and a feedback inverter through a
  second transmission gate (no clocked stack in the loop, review S7), and an output inverter.
- **Gate clock ~2 ns after the latch clock (review S8).** ckl is ck through twelve minimum
  inverters (L = 1 on every NMOS that sits off across VIN in sleep). A latch that closes on ck
  as its input moves has ~2 ns to resolve before its phase gate opens. The first build had six
  (~1 ns): at sf, 3.6 V, 125 C a pump_on instant 1 ps from latch A's metastable point resolved
  0.92 ns after ckl and left a 0.55 ns pa pulse (design failures, item 31); with twelve the
  same bisection leaves no late resolution and no phase under 46 ns. The NOR's stack node ml
  carries a 6 fF NMOS gate capacitor: the longer delay let a 1 ns low pulse of en_h leave ml
  floating at VIN under ck's rising gate (0.296 V over VIN at sf, 3.6 V, 125 C, before it).
- **Clear and clock enable (review S3, S4, S6).** en_h low holds both latches' storage nodes
  at VSS (an NMOS 1/0.5 each, gate enl; it overrides the minimum feedback within ~0.5 ns), so
  both phases park within ~1.5 ns of en_h falling, whatever CLK does, and no latch state
  survives sleep or power-up. The clock then needs no self-timed enable: ck = CLK AND en_h (a
  NAND2 with CLK at the VSS end and sk clamped to VSS in sleep, as in the second cut), so in
  sleep CLK moves only sk and the gates of a PMOS with VIN on both sides.
- **Enable delay (en_hd).** en_h rising while CLK is high starts ck in mid-half. The latches'
  data is e = pump_on AND en_hd, with en_hd rising ~3 ns after en_h (a minimum switch and a
  0.42/2 PMOS with its gate on VSS into a 12 fF gate capacitor, buffered by two inverters; on
  the enable bench at tt the metastable point of en_h rising lies 3.38 ns before CLK's rise,
  that of pump_on rising 0.08 ns), so ck has closed latch A before e reaches it: en_h rising in CLK high gives pb at CLK's fall,
  never a part of pa; en_h rising near CLK's fall gives a ck runt with both latches at 0,
  harmless. en_hd falls fast (a short en_h low pulse takes e low before it ends).
- **Stack nodes found at the crossings.** se (under en_n's en_hd device) carries a 35 fF PMOS gate
  capacitor: at EN's fall en_hd can turn its device off before the comparator takes pump_on
  low, and pump_on's fall then kicked se 0.54 V below VSS (off bench, ss, 3.6 V, -40 C); sh
  (hin's stack) a 12 fF one, and ck11's stage is 2/1 um against the ckl stage's Miller charge
  (design failures, item 32).
- **Phase gates and their stacks (review S7).** na = NAND3(pbn, ckl, ea), nb = NAND3(pan,
  ckbl, eb), NMOS 3/0.5, 3/0.5 and 2/1 from the drain end. pbn (pan) falls only while ckl
  (ckbl) is low, with sa1 (sb1) then pulled up through it; ckl falls either with ea on (sa2 at
  VSS) or with ea off and sa2 held at VIN by its keeper, a PMOS 1/0.5 with its gate on ea. ea
  falls at every stop with ckl and pbn off: the keeper then pulls sa2 up instead of leaving it
  floating at VSS under ea's falling gate. ea rises only while ckl is low (latch A transparent),
  so the keeper never fights a conducting stack.
- **Non-overlap (review S9).** As the second cut: each phase may rise only once the other has
  fallen and its delay node has charged (a minimum switch, a weak PMOS with its gate on VSS,
  two inverters to pan/pbn). The delay PMOS is 0.42/1.55 (second cut 0.42/2): gap 3.1-3.4 ns
  at tt, slow and fast (second cut 3.6-3.9 ns), 2.09-4.78 ns over the crossings (second cut
  2.40-5.56 ns; at L 1.75, 2.25-5.15 ns: `clkdrv_nov.sp` at ff, 3.6 V, -40 C, high res and cap
  and at ss, 3.0 V, 125 C, low res and cap).
- **Pre-drivers.** One inverter per phase, 1.5/3 um (L 0.5) into ~60 fF: 0.4-0.75 ns edges.
- **Stack order rule.** In every NMOS stack the input that turns off first sits at the VSS end,
  or the node above the bottom device is held up by a keeper; in the one PMOS stack (the NOR)
  the input that rises first (ck) sits at the VIN end; the slow nodes en_d0 and en_n carry a
  12 fF PMOS gate capacitor each. No stack or latch node is left floating at a rail under a
  moving gate.
- **Leakage rule.** An nfet_g5v0d10v5 at L = 0.5 leaks ~1.2 nA/um at ff, 125 C, 3.6 V (L = 1:
  ~0.08 nA/um). Every NMOS that can sit off alone across VIN in sleep is L = 1 (review S10):
  enl's, en_d1's, ckn's en_h device, the first, third and fifth delay inverters', ckbl's, the
  NOR's two, the latch inverters' (storage node low), the phase gates' enable devices (their
  keepers hold the node above at VIN), the delay nodes' pull-downs and the pan/pbn inverters'.

Wire loads (besides the gate capacitors): stack nodes 1 fF, local nets 1-2 fF, ck 4 fF, ckl
5 fF, ckbl 4 fF, e 3 fF, ea/eb 3 fF, na/nb 3 fF, pan/pbn 5 fF (they cross between the
branches). The output nets' 20 fF is in the bench load.

## Ripple budget with the third cut's loop delay (review S2)

Pumping now ends at the end of the running half period, so the loop delay t_d of the
architecture's four-term ripple budget (first-cut sizing, section "Per corner": 5 x 7 mV +
Io (t_d + T)/C_L + q/C_L + I_burst t_d/C_L) becomes t_d + T/2 = 150 ns in both terms that hold
it (hand calculation of the review, first-cut numbers, C_L = 100 pF, Io = 25 uA):

| corner | 5 x 7 mV | Io (t_d + T/2 + T)/C_L | q/C_L | I_burst (t_d + T/2)/C_L | four terms | first cut (t_d = 100 ns) |
|---|---|---|---|---|---|---|
| tt | 35 | 62.5 | 34.6 | 103.8 | 236 mV | 189 mV |
| slow | 35 | 62.5 | 21.7 | 65.0 | 184 mV | 150 mV |
| fast | 35 | 62.5 | 50.3 | 151.5 | 299 mV | 236 mV |

Against the plan's 200 mV the written budget misses at tt (by 36 mV) and fast (99 mV); against
the row (ripple <= 250 mV at 20 uA) fast misses by 49 mV. The first-cut table is a bound, not
the circuit: the second cut's measured ripple at 20 uA (`signoff sim signoff/mapump.toml reg
--corner tt,slow,fast --at iload=20u --samples 0`, core extracted) plus the added
(I_burst + Io) T/2 / C_L gives tt 110.2 + 34.6 + 12.5 = 157 mV (93 mV under the row), slow
78.1 + 21.7 + 12.5 = 112 mV, fast 120.8 + 50.5 + 12.5 = 184 mV (66 mV under), and about
223 mV at the crossing with the most ripple (fs, 3.6 V, 125 C; 27 mV under). The measured
third cut at tt is in "Whole circuit" below. If a crossing comes within 25 mV of the row, the
lever in hand is the 40 pF VOUT MIM.

## Benches

- `benches/blocks/clkdrv_nov.sp` (6.25 us): CLK 0/vdd through 1 kohm, 2 ns edges, running all
  the time; pump_on and en_h through 1 kohm, 2 ns edges; per phase three load inverters (from
  their own VIN copy) + 20 fF. Sequence: gated by en_h (with pump_on low then high), enable
  with CLK high, run, pump_on off in pa, on with CLK low, off in pb, on with CLK high, en_h off
  in pa, on with CLK low, off in pb, on with CLK low; pump_on edges on CLK edges and 20 ns
  pump_on edges centred on a CLK fall and a CLK rise; pump_on (5.113 us) and en_h (5.413 us)
  falling 3 ns after CLK's rise starts; en_h falling with pump_on low at CLK low and high
  (review C2). Figures: park_en_v / park_pon_v, first_phase_k / first_rising_k for the five
  enables and first_edges_rising (of 5), t_stop_ns (pump_on falling at VIN/2 -> active phase at
  VIN/2, the worse of pa and pb: **up to a half period in the third cut**, ~27-32 ns here),
  t_enoff_*_ns (the same from en_h: the park), t_gap_ns (the smaller 50%-50% gap; 10%-10% gaps
  also printed), t_edge_ns (10-90%, worst of four edges), ovl_max_v (the largest min(pa, pb)),
  jn_max_v (the largest forward bias of any drain or source junction of the block over the run:
  V(node) - V(VIN) on every node a PMOS touches, V(VSS) - V(node) on every node an NMOS
  touches; jn_p_node and jn_n_node name the worst nodes), jn_c2_max_v (the last two cases).
  The first phase after each enable is now the phase of the next whole half period (2, 1, 2,
  1, 1: pb after an enable in CLK high, pa after one in CLK low; the second cut gave 1, 2, 1,
  2, 2), always rising.
- `benches/blocks/clkdrv_sleep.sp` (5 us): en_h low from the operating point, CLK running;
  pump_on = pon * vdd (pon 1: worst case; pon 0: the macro's real sleep); lst = 1 starts both
  latches' storage nodes at VIN (.ic; review S3). i_sleep_na = the block's mean VIN current
  over 2-5 us; park_sleep_v the highest pa, pb; latch_x0_v the latches' level at t = 0.
- `benches/blocks/clkdrv_enable.sp` with its judging script
  `benches/blocks/clkdrv_enable_judge.py` (called by the deck): the review's cases at any
  enable instant. Part 1, one 10 us run: enable; pump_on rising and falling in mid-half in each
  half (S1); pump_on falling 1.5 ns after CLK's rise and fall (X1); pump_on and en_h falling
  together in pa and in pb, rising together in CLK low and high (C3); en_h falling with
  pump_on low at CLK high and low (C2); low pulses of 1, 2.5 and 5 ns of pump_on and of en_h
  centred in mid-pa and mid-pb and ending at the end of pa and pb (C5). Part 2 (C1, S8): an
  input edge d ns before CLK's rise and before its fall, for pump_on rising, pump_on falling
  and en_h rising (pump_on high), one 330 ns run per d: d = -2 .. 10 ns (12 values), then 10
  bisection steps to the latch's metastable point (the d at which the phase of that half
  comes or not), ~1 ps. Figures, per case and overall: ovl_max_v, t_gap_min_ns and
  t_gap_max_ns (50 %, each handover), t_phase_min_ns (the shortest whole phase pulse; pulses
  ended by en_h falling are counted apart as t_cut_min_ns), t_margin_min_ns (latch margin: a
  latch output moving with en_h high and its gate clock low, from that gate clock's fall; floor
  0.3 ns, review S1), t_late_max_ns (a latch that closed as its input moved and resolved after
  its gate clock rose: how late; review S8), jn_max_v (as clkdrv_nov.sp, over every run, with
  the worst nodes named), i_en_idle_ua and i_en_run_ua (the block's mean VIN current enabled
  with pump_on low, and pumping; review S5).

Commands, from the project's root, with the project's venv:

```
python3 benches/blocks/run.py benches/blocks/clkdrv_nov.sp    --corner tt|slow|fast|CROSSING
python3 benches/blocks/run.py benches/blocks/clkdrv_enable.sp --corner tt|slow|fast|CROSSING
python3 benches/blocks/run.py benches/blocks/clkdrv_sleep.sp  --corner tt|slow|fast [--param pon=0] [--param lst=1]
```

The enable bench takes ~6 minutes a corner (one core). `make crossings` runs both
clkdrv_nov.sp and clkdrv_enable.sp at the ten crossings and judges them by the budgets above.

## Figures

Schematic (ngspice, kit models, estimated wire loads), third cut, runs of 2026-12-25 with the
commands above (clkdrv_nov.sp, clkdrv_enable.sp, clkdrv_sleep.sp) at tt, slow and fast.

Figures of the landed block (twelve-inverter gate clock and ml's capacitor), schematic,
2026-12-25: `clkdrv_enable.sp` at tt, slow, fast and sf_3v6_125; `clkdrv_nov.sp` at tt and fast;
`clkdrv_sleep.sp` at fast (pon = 0, and lst = 1).

| figure | budget | tt | slow | fast |
|---|---|---|---|---|
| enable bench: ovl_max_v, every case | <= 0.1 | 0.0017 | 0.0013 | 0.0015 |
| enable bench: gap min / max, ns | 2-5 | 3.12 / 3.13 | 3.37 / 3.38 | 3.09 / 3.10 |
| enable bench: shortest whole phase, ns (metastable points included) | >= 5 | 46.8 | 46.5 | 46.7 |
| enable bench: latch margin, ns | >= 0.3 | 0.52 | 0.60 | 0.48 |
| enable bench: latest resolution after the gate clock, ns | | none | none | none |
| enable bench: jn_max_v (worst node) | <= 0.3 | 0.197 (sh) | 0.199 (sh) | 0.231 (ckbl) |
| i_en_idle_ua / i_en_run_ua | small | 5.33 / 15.2 | 4.42 / 12.5 | 6.47 / 18.7 |
| clkdrv_nov.sp: first edges rising, t_stop_ns, t_enoff pa / pb ns | 5, <= 55, <= 15 | 5, 32.5, 1.21 / 1.21 | not rerun | 5, 32.5, 1.09 / 1.10 |
| clkdrv_nov.sp: t_gap_ns, t_edge_ns, ovl_max_v | 2-5, <= 2, <= 0.1 | 3.12, 0.50, 0.0017 | not rerun | 3.09, 0.54, 0.0014 |
| clkdrv_nov.sp: jn_max_v, jn_c2_max_v | <= 0.3 | 0.186, 0.177 | not rerun | 0.231, 0.148 |
| i_sleep_na, pon = 0 / lst = 1 | <= 10 at fast | | | 2.78 / 2.86 |

At sf, 3.6 V, 125 C (the crossing of S8's runt) the enable bench gives overlap 0.0015 V, gap
3.53 ns, shortest whole phase 46.3 ns, latch margin 0.55 ns, no late resolution, jn 0.220 V
(ckbl). The other crossings are in the crossing table (doc/crossings.md, `make crossings`).

The first build (six-inverter gate clock), for the record:

| figure | budget | tt | slow | fast |
|---|---|---|---|---|
| park_en_v (pa, pb max while en_h low) | ~0 | 1.1e-07 | 9.4e-08 | 2e-07 |
| park_pon_v (pa, pb max while pump_on low) | ~0 | 0.00077 | 0.00098 | 0.0011 |
| first_edges_rising (of 5 enables; phases 2,1,2,1,1) | 5 | 5 | 5 | 5 |
| t_stop_ns (pump_on falling -> phase falling), worse of pa / pb | <= 55 | 32.0 | 32.1 | 31.9 |
| t_enoff (en_h falling -> phase falling), pa / pb, ns | <= 15 | 1.20 / 1.21 | 1.39 / 1.40 | 1.09 / 1.10 |
| t_gap_ns (50%, min of both, steady running) | 2-5 | 3.12 | 3.37 | 3.09 |
| gaps ab / ba, 10%, ns | | 2.66 / 2.66 | 2.93 / 2.93 | 2.59 / 2.59 |
| t_edge_ns (10-90%, worst) | <= 2 at slow | 0.50 | 0.51 | 0.54 |
| ovl_max_v, clkdrv_nov.sp | <= 0.1 | 0.0017 | 0.0013 | 0.0015 |
| jn_max_v, clkdrv_nov.sp (worst node) | <= 0.3 | 0.233 (ckl) | 0.188 (ckl) | 0.231 (ckbl) |
| jn_c2_max_v (en_h falling with pump_on low) | <= 0.3 | 0.151 | 0.173 | 0.146 |
| enable bench: ovl_max_v, every case | <= 0.1 | 0.0017 | 0.0013 | 0.0015 |
| enable bench: gap min / max, ns, every handover | 2-5 | 3.12 / 3.13 | 3.37 / 3.38 | 3.09 / 3.10 |
| enable bench: shortest whole phase, ns (metastable points included) | >= 5 | 46.8 | 46.5 | 46.8 |
| enable bench: shortest phase ended by en_h, ns | by design | 18.5 | 18.2 | 18.5 |
| enable bench: latch margin, ns | >= 0.3 | 0.52 | 0.61 | 0.49 |
| enable bench: latest resolution after the gate clock, ns |  | 0.30 | 0.14 | 0.28 |
| enable bench: jn_max_v (worst node) | <= 0.3 | 0.206 (ckl) | 0.213 (ckl) | 0.270 (ckl) |
| i_en_idle_ua (enabled, pump_on low) | small | 4.20 | 3.47 | 5.18 |
| i_en_run_ua (pumping, with the 2 x 60 fF load) |  | 14.0 | 11.5 | 17.4 |
| i_sleep_na, pump_on high | <= 10 at fast | 0.20 | 0.17 | 2.45 |
| i_sleep_na, pump_on low (pon=0) / latches started at VIN (lst=1), fast | <= 10 | | | 2.43 / 2.52 |
| park_sleep_v (pa, pb max in sleep) | ~0 | 1e-07 | 9.1e-08 | 1.9e-07 |

The enable bench's cases one by one (overlap, gaps, phases, margins and junctions per case)
are printed by each run (run.log in the run folder); at tt every case of part 1 has ovl
0.0006-0.0017 V, and the worst junction of each run is a gate-clock or latch node (jn_p_node,
jn_n_node above), not a stack node. The shortest whole phase over every case, the metastable
points included, is 46.5 ns (tt, slow, fast) (the second cut's runts were ~1 ns); at one crossing a
metastable point left a 0.55 ns pulse in the first build (mended: twelve-inverter gate clock, above).

## At the crossings of the ranges

Commands, for each crossing C of the table "Crossings of the ranges" (design review R11):
`python3 benches/blocks/run.py benches/blocks/clkdrv_nov.sp --corner C` and
`python3 benches/blocks/run.py benches/blocks/clkdrv_enable.sp --corner C` (what `make
crossings` runs for this block), run one by one on 2026-12-25, schematic of this block, **first
build (six-inverter gate clock)**; the landed block's figures at the crossings are in the
project's crossing table (doc/crossings.md), from `make crossings`.

| crossing | gap min / max ns | ovl V | shortest phase ns | latch margin ns | late ns | jn V (node) | t_enoff ns (nov) | first edges rising |
|---|---|---|---|---|---|---|---|---|
| ss_3v6_m40 | 2.57 / 2.58 | 0.0021 | 47.2 | 0.49 | 0.03 | 0.257 (ckl) | 1.12 | 5 |
| ff_3v0_125 | 3.79 / 3.80 | 0.0012 | 46.1 | 0.56 | 0.20 | 0.211 (ckl) | 1.32 | 5 |
| ff_3v6_m40_rchigh | 2.09 / 2.10 | 0.0022 | 47.6 | 0.37 | 0.00 | 0.255 (xbf) | 0.93 | 5 |
| ss_3v0_125_rclow | 4.77 / 4.78 | 0.0012 | 45.0 | 0.79 | 0.40 | 0.213 (ckl) | 1.66 | 5 |
| sf_3v0_m40 | 3.14 / 3.15 | 0.0015 | 46.6 | 0.51 | 0.10 | 0.198 (ckl) | 1.32 | 5 |
| sf_3v6_125 | 3.53 / 3.53 | 0.0015 | 0.6 | 0.55 | 0.91 | 0.256 (ckl) | 1.26 | 5 |
| fs_3v0_m40 | 2.85 / 2.87 | 0.0015 | 47.1 | 0.51 | 0.44 | 0.214 (ckl) | 1.19 | 5 |
| fs_3v6_125 | 3.34 / 3.35 | 0.0016 | 46.5 | 0.56 | 0.55 | 0.248 (ckl) | 1.18 | 5 |
| ff_ibias0u8 | 3.09 / 3.10 | 0.0015 | 46.8 | 0.49 | 0.28 | 0.270 (ckl) | 1.10 | 5 |
| ss_ibias1u2 | 3.37 / 3.38 | 0.0013 | 46.5 | 0.61 | 0.14 | 0.213 (ckl) | 1.40 | 5 |

Range over the ten crossings: gap 2.09-4.78 ns (budget 2-5); overlap at most 0.0022 V (budget 0.1); shortest whole phase 0.6 ns; latch margin at least 0.37 ns (floor 0.3); latest resolution 0.91 ns; junctions at most 0.270 V (budget 0.3, both benches); en_h's stop at most 1.66 ns.

## The review of the third cut (S1-S10) and how each is answered

| id | finding | answer in the built block | figure (block benches above unless named) |
|---|---|---|---|
| S1 | the plan's latch clocks raced the phase gates at the latch's opening edge | latch A transparent only while ck and ckl are both low (NOR), latch B only while both are high (AND); the opening edge of each latch clock slowed (0.84 um NOR pull-up, minimum NAND pull-down) | latch margin 0.52 / 0.61 / 0.49 ns at tt / slow / fast (floor 0.3 ns) |
| S2 | the four-term ripple budget with t_d + T/2 | restated (section "Ripple budget ...", and the sizing note) with the review's figures | reg at tt, 20 uA: ripple 114.0 mV (row 250 mV; second cut 110.2 mV) |
| S3 | latch B had no defined state in sleep | both latches' storage nodes held at VSS while en_h is low (NMOS 1/0.5, gate enl) | clkdrv_sleep with lst = 1 (latches started at VIN) at fast: park_sleep_v 1.9e-07 V |
| S4 | parking on en_h falling took up to T/2 and needed CLK | the clear parks both phases at once, with or without CLK | t_enoff 1.21 / 1.40 / 1.10 ns (tt, slow, fast); the off bench at tt: discharge 0.7238 us, jn_off 0.2017 V |
| S5 | clock current while enabled | minimum clock tree; ck gated by en_h alone | i_en_idle 4.20 / 3.47 / 5.18 uA, pumping 14.0 / 11.5 / 17.4 uA (tt / slow / fast; the pumping figure includes driving the 2 x 60 fF load); whole circuit at tt, 20 uA: iin 0.1318 mA (second cut 0.131), efficiency 27.62 % (27.79) |
| S6 | the self-timed stop's ck pulse | gone: cke = en_h (the clear makes the self-timed OR unneeded) | en_r_fall (en_h rising before CLK's fall: a ck runt with both latches at 0): no phase below 49.6 ns |
| S7 | stack and latch nodes past the rails | latch feedback as inverter + TG; clear as a clamp (no stack); stack order rule; keepers under the phase gates' enable devices; gate capacitors on en_d0 and en_n; sk clamped in sleep | jn_max_v 0.206 / 0.213 / 0.270 V (tt / slow / fast, every case); crossings 0.270 V; whole circuit at tt, 20 uA: clkdrv 0.2351 V (second cut 0.22-0.39 V) |
| S8 | metastability | gate clock twelve inverters (~2 ns) after the latch clock (six in the first build, which left a 0.55 ns pa pulse at sf, 3.6 V, 125 C: item 31); bisection to each latch's metastable point | shortest whole phase 46.8 / 46.5 / 46.7 ns, no late resolution (tt / slow / fast); sf, 3.6 V, 125 C: 46.3 ns, no late resolution |
| S9 | gap 5.56 ns at ss, 3.0 V, 125 C | delay PMOS L 2 -> 1.55 | gap 3.12-3.13 / 3.37-3.38 / 3.09-3.10 ns at tt / slow / fast, 2.09-4.78 ns over the crossings |
| S10 | leakage of the added devices in sleep | L = 1 on every NMOS that can sit off alone across VIN | i_sleep_na 0.20 / 0.17 / 2.45 nA (tt / slow / fast, pon = 1); fast pon = 0: 2.43 nA (budget 10) |

## Costs

- **Loop delay.** pump_on falling ends pumping at the end of the running half period: t_stop
  32.0 / 32.1 / 31.9 ns on clkdrv_nov.sp (second cut 1.3-1.5 ns), up to T/2 + ~3 ns; pump_on rising
  starts the phase of the next whole half (wake: up to one CLK period more after pump_on rises,
  +0.05-0.1 us against a wake of 2-5 us). The ripple budget carries t_d + T/2 (section above).
- **Clock current while enabled.** ck, its delay chain, the latch clocks and the gate clocks run
  at 10 MHz whenever en_h is high, pumping or not: 5.33 / 4.42 / 6.47 uA at tt / slow / fast with pump_on
  low (first build, six-inverter chain: 4.20 / 3.47 / 5.18 uA) (the second cut drew nothing when idle). The model's VIN current (model note) does not
  carry it yet.
- **Sleep.** 0.20 / 0.17 / 2.45 nA at tt / slow / fast with pump_on high, CLK running (second cut 0.1 /
  0.08 / 1.97 nA).
- **Devices.** 104 transistors (second cut 44), two of them 12 fF gate capacitors (second cut three, 12-47 fF).

## Whole circuit

`make layout`, then `signoff sim signoff/mapump.toml reg --corner tt --at iload=20u --samples 0`
and `signoff sim signoff/mapump.toml off --corner tt --at iload=0 --samples 0` (core drawn and
extracted, other blocks schematic, no mismatch), 2026-12-25:

- reg, tt, 20 uA: vout_mean 6.00881 V, ripple 113.97 mV (row <= 250; second cut 110.2), wake 3.766 us, iin 0.131842 mA, efficiency 27.623 % (second cut 27.79), vjn_max_v 0.664 V overall (the core, review X2); by block: xdut.xck 0.2351 (xmfbp vdb), xdut.xcmp 0.2188 (xmp13 vdb), xdut.xcore 0.6640 (x41 vbs), xdut.xdiv 0.0029 (xmsw vbd), xdut.xpd 0.1216 (xmpi vdb).
- off, tt: discharge 0.7238 us, vjn_max_v 0.2017 V (row jn_off <= 0.3), vox_max_v 3.4964 V, vdnw_min_v 0.2782 V, vmim_max_v 3.3635 V, VOUT at EN falling 5.9831 V; by block: xdut.xck 0.0498 (xmnd4 vbd), xdut.xcmp 0.1322 (xmn13 vbs), xdut.xcore 0.0639 (x10 vsb), xdut.xdiv 0.2017 (xmsw vbd), xdut.xpd 0.1965 (xmn1 vbd).

## Open points

- **Metastable runt (review S8).** Mended in the landed block (twelve-inverter gate clock);
  the first build's 0.55 ns pa pulse at sf, 3.6 V, 125 C is design failures, item 31.

- The row jn_run is met in the landed design (README's results); this block's part at most
  0.286 V over the runs and mismatch samples (`signoff run signoff/mapump.toml`; the core's at most 0.151 V).
- The model's VIN current and loop delay do not yet carry the third cut's clock current and
  T/2 (review S5, S10: the model bench's t_en rerun).
- The block does not itself wait for the head switch or the comparator bias at enable (R1):
  pwrdown makes en_h rise after en_hb has fallen, and the comparator holds pump_on low until
  its bias is up.

## Record: the second cut

The second cut gated CLK asynchronously: ng = NAND3(pump_on, en_h, CLK), pa = not NAND2(g, pbn),
pb = not NAND4(ng, pump_on, en_h, pan), with PMOS gate capacitors on the stack nodes s0a, sa
and sb3 (design failures, items 13-15). An enable edge near a CLK edge could start or end a
phase inside its half period (review C1, C4, C5, X1; pending clkdrv_async_enable): up to
2.5-2.7 V of overlap with pump_on rising 0.4-1 ns before CLK's fall (review decks, tt, slow,
fast), 0.49-0.62 V at the hot crossings on its block bench, a gap of 5.56 ns at ss, 3.0 V,
125 C with low res and cap, and 0.22-0.39 V on sb2 in the whole circuit. Its figures
(`clkdrv_nov.sp`, `clkdrv_sleep.sp` at tt, slow, fast, run of 2026-12-25, schematic), for the
record:

Schematic (ngspice, kit models, estimated wire loads), second cut. Commands, from the project's
root, with the project's venv:

```
python3 benches/blocks/run.py benches/blocks/clkdrv_nov.sp   --corner tt|slow|fast
python3 benches/blocks/run.py benches/blocks/clkdrv_sleep.sp --corner tt|slow|fast [--param pon=0]
```

Figures of the landed block (twelve-inverter gate clock and ml's capacitor), schematic,
2026-12-25: `clkdrv_enable.sp` at tt, slow, fast and sf_3v6_125; `clkdrv_nov.sp` at tt and fast;
`clkdrv_sleep.sp` at fast (pon = 0, and lst = 1).

| figure | budget | tt | slow | fast |
|---|---|---|---|---|
| enable bench: ovl_max_v, every case | <= 0.1 | 0.0017 | 0.0013 | 0.0015 |
| enable bench: gap min / max, ns | 2-5 | 3.12 / 3.13 | 3.37 / 3.38 | 3.09 / 3.10 |
| enable bench: shortest whole phase, ns (metastable points included) | >= 5 | 46.8 | 46.5 | 46.7 |
| enable bench: latch margin, ns | >= 0.3 | 0.52 | 0.60 | 0.48 |
| enable bench: latest resolution after the gate clock, ns | | none | none | none |
| enable bench: jn_max_v (worst node) | <= 0.3 | 0.197 (sh) | 0.199 (sh) | 0.231 (ckbl) |
| i_en_idle_ua / i_en_run_ua | small | 5.33 / 15.2 | 4.42 / 12.5 | 6.47 / 18.7 |
| clkdrv_nov.sp: first edges rising, t_stop_ns, t_enoff pa / pb ns | 5, <= 55, <= 15 | 5, 32.5, 1.21 / 1.21 | not rerun | 5, 32.5, 1.09 / 1.10 |
| clkdrv_nov.sp: t_gap_ns, t_edge_ns, ovl_max_v | 2-5, <= 2, <= 0.1 | 3.12, 0.50, 0.0017 | not rerun | 3.09, 0.54, 0.0014 |
| clkdrv_nov.sp: jn_max_v, jn_c2_max_v | <= 0.3 | 0.186, 0.177 | not rerun | 0.231, 0.148 |
| i_sleep_na, pon = 0 / lst = 1 | <= 10 at fast | | | 2.78 / 2.86 |

At sf, 3.6 V, 125 C (the crossing of S8's runt) the enable bench gives overlap 0.0015 V, gap
3.53 ns, shortest whole phase 46.3 ns, latch margin 0.55 ns, no late resolution, jn 0.220 V
(ckbl). The other crossings are in the crossing table (doc/crossings.md, `make crossings`).

The first build (six-inverter gate clock), for the record:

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


## Record: the third cut's plan (as reviewed before it was built)

Kept as written for the review; the built block differs where the review (S1-S10, above)
asked: the latch clocks (S1), the clear and cke = en_h (S3, S4, S6), the latch loops and stack
orders (S7), the twelve-inverter gate clock (S8), the delay PMOS's L (S9); and in one point the
review did not raise: e takes en_h through a ~2 ns delay (en_hd), so that en_h rising in CLK
high cannot start a part of pa.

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
