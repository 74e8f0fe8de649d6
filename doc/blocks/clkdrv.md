# clkdrv: clock gating and non-overlap phases (fourth cut)

`spice/clkdrv.spice`, `.subckt clkdrv CLK pump_on en_h pa pb VIN VSS`. Schematic figures
(ngspice, kit models, estimated wire loads); design benches, not signed off. The netlist keeps
one short reason for each size beside its device (review R24); this note holds its ports,
topology, budget and figures, and the failure notes ("Lean clock driver: the fourth cut") the
history. The fourth cut keeps the third cut's job (pump_on and en_h reach the phase gates only
through a latch per phase clocked by CLK, so that every phase is a whole half period or nothing,
and en_h low clears both latches at once) with what that job needs: the latch clocks are also
the phase clocks, and one settling delay of ~3.5 ns on both of ck's edges is both the latches'
settling time and the non-overlap gap. 93 MOS (4 of them gate capacitors), 4 MIMs and 2 poly
resistors, against the third cut's 119 MOS.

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
a CLK edge (t_s later) and runs the rest of its half period: pump_on rising starts the phase of
the next whole half, pump_on falling ends pumping at the end of the running half (stop <= T/2 +
~3 ns = 55 ns). en_h falling parks both phases at once (<= 15 ns), with or without CLK. pa/pb
edges <= 2 ns at slow into three final-driver inputs plus 20 fF; sleep current with CLK running
<= 10 nA at fast. No drain or source junction forward-biased by more than 0.3 V at any corner
and any enable instant (design review R13): every device of the block has its body on VIN or
VSS. The settling delay t_s: about 2 ns or more on both of ck's edges, running on every CLK edge
while en_h is high (design review P4); since it is also the gap, at most 5 ns. CLK is expected
with edges of a few ns: a CLK that ramps through its threshold over a microsecond overlaps the
phases at 3.6 V, 125 C (Figures, misses).

## Topology

```
 en_h ──INV── enl                                             (the clears, the clock clamp, the delay's reset)
 en_h ──switch + 0.42/2 PMOS (gate on VSS) + 12.5 fF MIM── en_d0 ──INV──INV── en_hd   (rises ~2-3 ns late, falls at once)
 e = pump_on AND en_hd   (NAND2: en_hd at the drain end, pump_on at the VSS end, keeper on se; INV)

 CLK (VSS end), en_h ──NAND2── ckn ──INV── ck
 ckn ──INV── x1 ──R 46k── y1 ──INV── x2 ──R 46k── y2 ──INV── ckl ──INV── ckln
                          │ MOS caps to VIN and VSS    │ MOS caps              (ckl = ck delayed by t_s)

 hin = NAND(ck, ckl)   ──INV── hi    high over [ck rise + t_s, ck fall]: latch B transparent, pa's window
 lon = NAND(ckn, ckln) ──INV── lo    high over [ck fall + t_s, ck rise]: latch A transparent, pb's window

 e ──TG(lo, lon)── xa ──INV── xab ──INV── ea      latch A (pa): feedback INV + TG(lon, lo); clear NMOS on xa (enl)
 e ──TG(hi, hin)── xb ──INV── xbb ──INV── eb      latch B (pb): the same with hi, hin

 na = NAND3(pbn, hi, ea) ──INV── pa ──INV── pan ─┐   NMOS stacks: feedback (drain end), clock, enable (VSS end),
 nb = NAND3(pan, lo, eb) ──INV── pb ──INV── pbn ─┘   a keeper PMOS (gate ea / eb) on the bottom node
```

- **The latch clocks are the phase clocks.** hi = ck AND ckl and lo = NOT ck AND NOT ckl,
  with ckl = ck delayed by t_s. Latch B is transparent while hi is high and latch A while lo is
  high; gate a opens only inside hi, gate b only inside lo. So each latch closes on a ck edge
  (hi or lo falls on ck at once) t_s before its phase's window opens, and opens t_s after its
  window has closed: the settling time for a latch that closed as its input moved, and the
  latch margin of review S1, are both t_s, on both of ck's edges (review P4). A phase starts on
  a window's opening and runs to its close: a whole half period less t_s, or nothing. The
  third cut's separate gate clock (ckl, ckbl into the gates) and its twelve inverters go.
- **Settling delay.** Two stages of a minimum inverter into a poly resistor (res_high_po,
  0.35 x 49 um, ~46 kohm) and MOS gate capacitors (an NMOS 3/1 to VSS and a PMOS 3/1 to VIN, so
  that the load is roughly flat over the swing and follows the devices' corner), then a
  restoring inverter (L = 1: less crowbar current under the RC ramp). The resistor, not the
  inverters, sets most of t_s, so it follows temperature and supply far less than a
  current-starved stage does (design failures, item 35): the gap spans 2.6-4.8 ns over every
  corner and res/cap pairing, the unrun ones included (review L3). Each ck edge crosses the two
  equal inverters' threshold once rising and once falling, so both edges get the same t_s at sf
  and fs. en_h low resets y1 and y2 at once (ckl low): t_s restarts at every return of en_h, so
  an en_h pulse shorter than t_s cannot reopen a window without the settling time (review L8).
- **Non-overlap.** The gap is t_s: pa falls on ck's fall, pb's window opens t_s later. The
  feedback (pan = not pa into gate b, pbn = not pb into gate a, one inverter each) guarantees
  that a phase never rises while the other is still above its threshold; it does not set the
  gap (the third cut's delay nodes go; review L15).
- **Clear and clock enable (as the third cut, review S3, S4, S6).** en_h low holds both latches'
  storage nodes at VSS (an NMOS 1/0.5 each, gate enl), so both phases park within ~1.3 ns of
  en_h falling, with or without CLK, and no latch state survives sleep or power-up; ck = CLK
  AND en_h with CLK at the VSS end of the NAND and its stack node clamped in sleep.
- **Enable delay (en_hd).** As the third cut: en_h rising in CLK high starts ck in mid-half,
  and e = pump_on AND en_hd reaches latch A only after ck has closed it, so the first phase is
  pb at CLK's fall, never a part of pa.
- **Stack order rule.** In every NMOS stack the input that turns off first sits at the VSS end,
  or the node above the bottom device is held up by a keeper (gates a and b: ea / eb; e's NAND:
  pump_on, whose fall after en_hd's at EN's fall would leave se floating at VSS; design
  failures, item 34). The NAND of lon and the NAND of hin each carry a 5 fF MIM on their stack
  node (sl, sh), against the channel charge of the VSS-end device at ck's edge.
- **Leakage rule.** An nfet_g5v0d10v5 at L = 0.5 leaks ~1.2 nA/um at ff, 125 C, 3.6 V (L = 1:
  ~0.08 nA/um): every NMOS that can sit off alone across VIN in sleep is L = 1 (enl's, en_d1's,
  ckn's en_h device, both of e's NAND, lo's, the latch inverters' with the storage node low,
  gate b's enable device).
- **What switches.** While en_h is high: ck, ckn, the settling delay (x1, y1, x2, y2, ckl,
  ckln), hin, hi, lon, lo on every CLK edge, pumping or not; hi and lo also move the clock inputs
  of both phase gates (review L16). With pump_on low, ea and eb stay low and na, nb, pa, pb,
  pan, pbn do not move. While en_h is low only CLK's own NMOS in the clock NAND moves (its
  stack node clamped), and the gates of a PMOS with VIN on both sides.

Wire loads (besides the gate and MIM capacitors): stack nodes 1 fF, local nets 1-3 fF, ck and
ckl 3 fF, hi and lo 3 fF, e 3 fF, ea/eb 3 fF, na/nb 3 fF, pan/pbn 5 fF (they cross between the
branches). The output nets' 20 fF is in the bench load.

## Ripple budget with the synchronised gate's loop delay (review S2)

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
fourth cut is in "Whole circuit" below. If a crossing comes within 25 mV of the row, the
lever in hand is the 40 pF VOUT MIM.

## Benches

Commands, from the project's root, with the project's venv:

```
python3 benches/blocks/run.py benches/blocks/clkdrv_nov.sp     --corner tt|slow|fast|CROSSING [--rc low|high]
python3 benches/blocks/run.py benches/blocks/clkdrv_enable.sp  --corner tt|slow|fast|CROSSING [--rc low|high]
python3 benches/blocks/run.py benches/blocks/clkdrv_clkstop.sp --corner tt|slow|fast|CROSSING [--rc low|high]
python3 benches/blocks/run.py benches/blocks/clkdrv_sleep.sp   --corner tt|slow|fast [--param pon=0] [--param lst=1]
```

All four drive CLK, pump_on and en_h through 1 kohm with 2 ns edges, load each phase with three
final-driver inputs (from their own VIN copy, so that the block's VIN current is its own) and
20 fF, and measure the junctions on the shared node lists of `benches/blocks/clkdrv_nodes.inc`
(every node a drain or source touches).

- `clkdrv_nov.sp` (6.25 us, ~40 s): the sequence of enables, pump_on edges in each half, on CLK's
  edges and 3 ns after them, en_h falling with pump_on low (C2). Figures: park_en_v / park_pon_v,
  first_edges_rising (of 5), t_stop_ns, t_enoff (en_h's park), t_gap_ns (50 %; 10 % printed),
  t_edge_ns, ovl_max_v, jn_max_v with its node.
- `clkdrv_sleep.sp` (5 us): en_h low, CLK running, pump_on high (worst) or low (pon = 0); lst = 1
  starts both latches at VIN. i_sleep_na over 2-5 us, park_sleep_v.
- `clkdrv_enable.sp` with `clkdrv_enable_judge.py` (~18 min a corner): part 1, one 17.4 us run of
  the review's cases at any instant (S1, X1, C2, C3, C5: pump_on and en_h edges in mid-half,
  1.5 ns after CLK's edges, together, low pulses of 1-5 ns) and 36 en_h high pulses of 1, 2.5
  and 5 ns in each half and near both CLK edges, pump_on high and low (review L10). Part 2: for
  pump_on rising, pump_on falling, en_h rising with pump_on high and with pump_on low, an edge d
  before CLK's rise and before its fall, swept then bisected to 1 ps at each latch's metastable
  point (L6); and pump_on rising after 5 us with en_h high and pump_on low, bisected near the
  short family's point (P4, L17). The judge takes hi as pa's gate clock and lo as pb's (L5),
  judges every family it finds and fails an unknown or missing one or a transient that stops
  early. Figures: ovl_max_v, gap min / max (50 %, 10 %), the shortest whole phase, the shortest
  phase en_h's fall ended, latch margin (a latch output moving, en_h high, from its gate clock's
  fall), late resolution (after its gate clock's rise), runt_max_v (the largest pa or pb in a
  half with no whole phase, L7; outcomes also counted at 10 %), p0_phase_n and hp_phase_n (whole
  phases with pump_on low and in the en_h high pulses: 0 wanted), jn_max_v, i_en_idle_ua and
  i_en_run_ua.
- `clkdrv_clkstop.sp` (63.4 us, ~5 min; review L11): CLK stopped high and low for 5 us, pumping
  and idle; pump_on falling and en_h falling (and rising again) during a stop; pump_on rising in
  an idle stop; then the restarts; a 1 us ramp of CLK through its threshold and back, pumping.
  Figures: ovl_max_v, the shortest whole phase and runt_max_v after each restart, gaps after the
  restarts and on the ramp, restart misses / extra / stray rises, hold_min_v (a stopped CLK holds
  the running phase), park_stop_v and t_park_stop_ns, jn_max_v.

`make crossings` runs clkdrv_nov.sp and clkdrv_enable.sp at the ten crossings of the ranges.

## Figures

Schematic, 2026-12-26, netlist of this cut (commit 18fa11b; later commits changed comments only),
with the commands above, one core a run; every figure of every run, with its command, was
written by the runs' report and is summarised here. "Crossings" are the ten crossings of the
ranges (block runner's table) and sf and fs at 3.6 V, 125 C with low res and cap (review L4);
"pairings" the two extreme t_s pairings of review L3 (ff, 3.6 V, -40 C with low res and cap;
ss, 3.0 V, 125 C with high res and cap), run on clkdrv_nov.sp.

| figure | budget | tt | slow | fast | crossings and pairings (range) |
|---|---|---|---|---|---|
| nov: first edges rising (of 5) | 5 | 5 | 5 | 5 | 5 (pairings) |
| nov: t_stop_ns / en_h's park pa, pb ns | <= 55 / <= 15 | 31.8 / 1.30, 1.30 | 31.9 / 1.49, 1.50 | 31.7 / 1.19, 1.19 | 31.4-32.4 / 1.00-1.79 (pairings) |
| nov: gap ab / ba ns (50 %) | 2-5 | 3.54 / 3.42 | 3.83 / 3.68 | 3.42 / 3.32 | 2.61-4.84 (pairings) |
| nov: t_edge_ns / ovl_max_v | <= 2 / <= 0.1 | 0.57 / 0.0029 | 0.57 / 0.0022 | 0.61 / 0.0033 | 0.43-0.80 / <= 0.0065 (pairings) |
| nov: jn_max_v (node) | <= 0.3 | 0.177 (lo) | 0.156 (xaf) | 0.217 (lo) | 0.158-0.206 (pairings) |
| enable: ovl_max_v, every case | <= 0.1 | 0.0035 | 0.0028 | 0.0041 | <= 0.0041 |
| enable: gap min / max ns | 2-5 | 3.42 / 3.55 | 3.67 / 3.84 | 3.31 / 3.42 | 3.17-4.24 |
| enable: shortest whole phase ns (metastable points at 1 ps included) | >= 5 | 45.9 | 45.6 | 46.0 | 45.2-46.1 |
| enable: latch margin ns / late resolution | >= 0.3 / none | 3.78 / none | 4.15 / none | 3.64 / none | 3.28-4.67 / none |
| enable: runt_max_v; whole phases with pump_on low, in en_h high pulses | <= 0.3; 0 | 0.0026; 0, 0 | 0.0021; 0, 0 | 0.0033; 0, 0 | <= 0.0033; 0, 0 |
| enable: metastable point after 5 us gated off, against the short family's | same | within 0.4 ps | within 0.4 ps | within 0.4 ps | within 0.4 ps |
| enable: jn_max_v (node) | <= 0.3 | 0.183 (lo) | 0.167 (sa2) | 0.208 (lo) | <= 0.208 |
| enable: i_en_idle_ua / i_en_run_ua | small | 5.80 / 12.7 | 4.71 / 10.7 | 7.38 / 15.4 | 4.71-7.38 / 10.7-15.4 |
| clkstop: restarts: shortest whole phase ns; misses / extra / stray rises | >= 5; 0 | 45.9; 0 | 45.6; 0 | 46.0; 0 | 45.2-46.1; 0 |
| clkstop: gaps after restarts ns | 2-5 | 3.42-3.54 | 3.67-3.84 | 3.32-3.42 | 3.18-4.23 |
| clkstop: en_h falling in a stop, park ns | <= 15 | 1.30 | 1.50 | 1.19 | 1.00-1.79 |
| clkstop: ovl_max_v (the 1 us ramp) | <= 0.1 | 0.0029 | 0.0022 | **0.240** | **0.146-0.177** at sf, fs 3.6 V 125 C (rc low), 0.148 at sf 3.6 V 125 C |
| clkstop: jn_max_v | <= 0.3 | 0.177 | 0.156 | 0.216 | <= 0.216 |
| sleep: i_sleep_na, pon = 1 / pon = 0 / lst = 1 | <= 10 at fast | | | 3.07 / 3.04 / 3.13 | |

Third cut for comparison (this note as of commit 8fdb740): gap 3.09-3.38 ns at the corners, latch
margin 0.48-0.60 ns, shortest whole phase 46.5-46.8 ns, i_en_idle 5.33 / 4.42 / 6.47 uA and
i_en_run 15.2 / 12.5 / 18.7 uA (tt / slow / fast), sleep 2.78 nA at fast (pon = 0).

**Misses (listed; none is a row of the specification).**
1. **A 1 us CLK ramp overlaps the phases at 3.6 V, 125 C** (clkdrv_clkstop.sp, case `ramp`):
   min(pa, pb) 0.240 V at fast, 0.148 V at sf, 3.6 V, 125 C, 0.146 / 0.177 V at sf / fs with
   low res and cap, on the rising ramp with CLK at 1.3-1.5 V. lo is decoded from ckn, the clock
   NAND's own output, which a slow CLK leaves mid-level: lon = NAND(ckn, ckln) then falls only
   with ckln, t_s late, and the handover is left to the one-inverter feedback. The ramp's gaps
   run 0.61-6.11 ns. With CLK's 2 ns edges (every other case, restarts included) the overlap is
   at most 0.0065 V. Fix to make (not made in this cut): decode lon from ck through an inverter,
   as hin is decoded from ck; or give CLK hysteresis. Carried to the fail-safe issue, which
   takes the faults of the inputs.
2. **clkdrv_enable.sp cannot run at sf, 3.0 V, -40 C:** part 1's transient stops at 3.336 us
   ("timestep too small", at the PWL corner of en_h rising, case c2_low); part 2 runs whole. A
   copy of the deck with part 1 at a 0.05 ns step cap (or Gear) runs and meets every budget
   (a diagnostic, not the bench); the bench stays failed there.
3. **Enabled idle current** above the third cut at the hot, high-VIN corners: 7.38 uA at fast
   against 6.47 uA (tt 5.80 against 5.33); pumping it draws less (15.4 against 18.7 uA at fast).

## The review of the fourth cut (L1-L17, J1-J7) and how each is answered

The plan was read by a fresh reviewer before it was built (L1-L17), and the change it later
met, a jam latch against the feedback node's kick, by another (J1-J7); the design review table
holds every row. In short: the phase gates keep the third cut's stack order with keepers (L1);
the settling delay became an RC of poly resistors and MOS gate capacitors after the
current-starved first build spanned three times over the res/cap pairings (L3; design failures,
item 35); lo is driven by an inverter, the mirror image of hi (L13; item 33); en_h low resets
the delay (L8); e's NAND has a keeper on its stack node (L9; item 34); the restoring inverters
are L = 1 against crowbar current (L12; item 36); the benches judge hi and lo as the gate clocks,
bisect to 1 ps, print runt_max_v and the 10 % outcomes, and gained the en_h high pulses, the
5 us case and the CLK-stop bench (L5-L7, L10, L11, L17); the jam latch was not built (J1-J5) and
the feedback inverters grew to 0.84 um instead (J6; item 37). Not done: L6's fit of the latch's
time constant, L8's bisection of en_h's low-pulse width.

## Costs

- **Loop delay.** As the third cut: pump_on falling ends pumping at the end of the running half
  (t_stop 31.4-32.4 ns on clkdrv_nov.sp); the phase windows are a half period less t_s.
- **Clock current while enabled** (pump_on low): 5.80 / 4.71 / 7.38 uA at tt / slow / fast
  (enable bench), the settling delay and the latch clocks switching at 10 MHz (third cut 5.33 /
  4.42 / 6.47 uA); pumping 12.7 / 10.7 / 15.4 uA (third cut 15.2 / 12.5 / 18.7 uA).
- **Sleep.** 3.07 nA at fast, pump_on high (third cut 2.45 nA).
- **Devices.** 93 MOS, 4 MIMs, 2 poly resistors (third cut 119 MOS); the whole circuit's
  simulation cost is in "Whole circuit".

## Whole circuit

Core drawn and extracted, other blocks schematic, no mismatch; the reg bench at tt, 20 uA
(`signoff sim signoff/mapump.toml reg --corner tt --at iload=20u --samples 0`, 2026-12-26, the
decks' setting of this landing: 1 ns step cap, 0.1 ns after EN's edges, chgtol 1e-15 C): vout_mean
6.00495 V, ripple 114.10 mV, wake 3.716 us, iin 0.1357 mA, efficiency 26.82 %, vjn_max_v
0.2349 V (clock driver 0.2088 V, XMKSE; comparator 0.2349 V), 62,543 time points. The proof's
grid's 0.1 ns reference at the same point reads the clock driver's junctions at 0.1723 V and
efficiency 26.95 % (third cut's reference 26.75 %). Every row, at every corner and mismatch
sample, is in the README's results table from this landing's CI run; the crossings in the
crossing table (`make crossings`).

## Open points

- The 1 us CLK ramp (misses, 1) and the enable bench at sf, 3.0 V, -40 C (misses, 2).
- The model carries this block's enabled current only inside i_q, measured by its bench with
  CLK running and the clock gated (model note, Inputs); its loop delay is the fail-safe issue's
  (review R23, S5).
- The block does not itself wait for the head switch or the comparator bias at enable (R1):
  pwrdown makes en_h rise after en_hb has fallen, and the comparator holds pump_on low until
  its bias is up.

## Record: the third cut

The third cut (its full note: this note as of commit 8fdb740) had the same latches and clear, with
a twelve-inverter gate clock ckl (~2 ns) into the phase gates, latch clocks lo = NOR(ck, ckl)
and hi = AND(ck, ckl) used only by the latches, and the second cut's non-overlap feedback (a weak
PMOS into a 25 fF delay node, two inverters a phase): 119 MOS, five of them gate capacitors.
Its latch margin was 0.48-0.61 ns, its gap 2.09-4.78 ns over the crossings, and its gate clock
toggled twelve stages on every CLK edge (design failures, items 25-32).

## Record: the second cut

