# Design failures

Each design failure met while building mapump, with its cause and fix. Block notes in
doc/blocks/ carry the figures; the run that showed each failure is named.

## First circuit (whole circuit as transistors)

1. **C2 and C3 held more than the MIM's 5 V.** The project's MIM check (rows mim_run, mim_off)
   read 5.1-5.9 V across the upper pump capacitors in regulation (`signoff sim
   signoff/mapump.toml reg --at iload=0`, fast: C3 5.86 V, C2 5.19 V; slow 5.10 V; schematic).
   Cause: between bursts VOUT is held by the loop while the upper nodes rise towards their
   unloaded levels, and a Dickson capacitor holds its node's level when its driver is low.
   Fix: C2 and C3 are stacked series pairs of 5 pF (cap_mim_m3_2 over cap_mim_m3_1, one
   footprint); every MIM now holds at most 3.6 V (same run). Cost: C2 and C3 take twice the
   area of C1.
2. **The comparator misses its plan budget.** Hysteresis 2.4-4.3 mV (budget 5-8), delay 108 ns
   at slow for 5 mV overdrive (budget 80), offset sigma 3.95 mV (budget 3), bias-ready 0.22 us at
   fast (budget 0.3-0.8). Cause: in a PMOS pair with a cross-coupled load, the low load node must
   climb to its trip point on the overdrive current alone, so window and delay trade against
   each other, and the window shrinks 1.6x from slow to fast; small loads (kept small for
   speed) add as much mismatch as the pair. Not fixed in this first cut: the whole loop still
   regulates at every corner with ripple within its row (README). Next: clamp the low load
   node's swing, build the ratio from whole unit devices, larger loads (comparator block note).
   Fixed in the comparator's second cut (item 17).
3. **Comparator tail collapsed at slow.** The tail mirror at L = 1 lost half its current with
   0.5 V across it. Fix: L = 2.
4. **Comparator hysteresis moved across corners.** The 1.025 load ratio straddled a model size
   bin (W 1.0 vs 1.027). Fix: all four load devices in one bin.
5. **Comparator delay 300+ ns in its first sizing** (5 mV overdrive, slow, block bench).
   Cause: 4 x IBIAS tail, 2 um-wide loads, alpha 1.1. Fix, in part: 8 x IBIAS tail, smaller
   load and copy devices, smaller alpha: 105-108 ns at slow, still over the 80 ns budget (item 2).
6. **Non-overlap gap too small (clkdrv).** 0.65 ns with plain inverters in the feedback. Fix:
   weak 0.42/4 PMOS in the feedback inverters: 3.3-3.6 ns at every corner.
7. **Clock driver sleep current.** 16 nA at fast: 5 V NMOS at L = 0.5 leak ~1.2 nA/um at ff,
   125 C; and CLK's falling edge pulled the bottom node of the first NAND 0.3 V below VSS, refilled
   partly from VIN. Fix: L = 1 on every NMOS that sits off alone across VIN in sleep, one
   pre-driver stage, and a clamp of that node to VSS while en_h is low: 0.9 nA.
8. **pwrdown sleep current.** 4.6 nA at fast from L = 0.5 NMOS off in sleep. Fix: L = 1: 0.63 nA.
9. **Wake order (R1).** en_h taken from the latch led en_hb by ~3 ns, so the clock could be
   enabled before the head switch. Fix: en_h = not en_hb (0.6-0.8 ns after en_hb falls).
10. **Clock driver's feedback nodes left the rails (design review of the first circuit, R13).**
   pan and pbn, the feedback inverters' outputs into the NAND4 and NAND2, reached VIN + 0.87 V
   and VSS - 0.22 V at fast (VIN + 0.68 V at slow), forward-biasing the drain junctions of the
   feedback devices for ~1 ns (clkdrv block bench, jn_max_v; whole circuit: vjn_max_v 0.85 V at
   fast, worst device the feedback PMOS of phase a; schematic). Cause: a node held at VIN only by
   a weak 0.42/4 PMOS took nb's rising edge through the channel of the NAND4 device it drives
   (that device's source follows nb while the ng device below turns off), and the long PMOS's
   channel, gated by pa itself, pulled the low node under VSS at pa's edges. Fix: the delay node
   drives only a buffer of two inverters whose gate is its load; the delay PMOS's gate sits on
   VSS behind a minimum switch, so no clock edge reaches the weak node while it rests: block
   jn_max_v 0.10-0.11 V at tt, slow and fast, gap 3.6-4.0 ns.
11. **Reordering the NAND stacks instead (tried, dropped).** With pan at the VSS end of the
   NAND4 stack, the kick went (0.24 V), but while pa runs both ng's and pan's devices are off and
   the stack nodes between them float near VSS: pump_on or en_h falling then pulled them to
   VSS - 0.41 V (fast). Putting the enable devices above ng kept those nodes high, but opened a
   race at enable with CLK high (en_h's device on before ng falls: pb rose to 0.30 V under pa's
   first edge, an overlap). The original stack order hides that race behind precharged stack
   nodes, so it stays.

## Drawn core, crossings and re-enables (corners-and-core work)

12. **Pump capacitors' bottom plates driven below VSS while the pump starts (junction row
   jn_run).** The stage-2 bottom plates k2 of both ladders dip to -0.64/-0.66 V at each of the
   first ~10 half-periods after EN (`signoff sim signoff/mapump.toml reg --corner tt --at
   iload=20u --samples 0`, drawn and extracted core: vjn_max_v 0.661 V, worst device ladder B's
   F2 NMOS at 1.413 us; the same run with `--schematic`: 0.712 V). Cause: while VOUT is far
   below its level, the stages are compressed, so when phase p falls (k3 low) with phase q still
   low (the non-overlap gap), D2 empties C2 into C3 with milliamperes, and C2's bottom plate,
   held only by F2's NMOS, follows the top plate down until the NMOS drain junction clamps it.
   Attempt 1: F2's NMOS at 16 um instead of 8 (every final driver, schematic, first 6 us):
   0.61 V. Attempt 2: 24 um: 0.55 V. The dip is a capacitive kick that the junction clamps, so a
   wider NMOS barely moves it. Attempt 3: the plan's lever, the final drivers' edge rate, stage
   by stage (schematic, first 6 us of the same run; core figure of vjn_max_v): the kick on a
   stage's bottom plate comes from the next stage's falling edge, so F3's NMOS at 3 um (slow
   fall of k3) takes k2 to 0.32 V at tt but leaves k1 (kicked through D1 by k2's fall) as the
   worst; F1's NMOS at 16 um besides: 0.27 V at tt, 0.22 V at slow, 0.33 V at fast (F2's NMOS);
   F3 at 2 um instead: 0.33 V at fast, now F3's own NMOS, too weak to hold k3; F2 at 16 um as
   well: 0.42 V at fast (F1's NMOS). A narrow NMOS slows a fall and weakens the hold on the
   same node, so widths alone leave about 0.33 V at fast. Not fixed, and not drawn: the row
   stays pending with its figure (0.66 V, extracted core, tt). The clock driver's runts (item
   13) alone hold jn_run at 0.50-0.53 V in the same runs, so the row needs both. Next: a final
   driver whose NMOS gate rises slowly from its own weak pre-driver while its PMOS gate is
   driven hard (a slow fall with a strong hold, and no shoot-through), or q rising before p
   falls at the stage boundaries; the second is a change of plan, to be reviewed first.
   Attempt 4, that split-gate driver (MN2's gate from a 0.42/4 pull-up, MP2's from the 4/0.5
   one; schematic, tt, first 6 us): 0.66 V, unchanged. A probe of ladder B at 1.41 us
   (`ngspice` on the run's deck with k1-k3, n1-n3 and the driver gates saved) shows where the
   dip sits: at q's rise, when F2's NMOS has just turned off and its PMOS is not yet on, while
   D2 still empties C2 into C3 (n3 is still falling with k3); k2, held by nothing for ~1 ns,
   follows the top plate down. So the dip is a hand-over of F2 during D2's conduction, not a
   weak hold; the slower fall of k3 made it longer. The remedy is in the edge order (q's rise
   after D2 has stopped, or F2 making before it breaks), a change of plan.
   Correction (design review R19): the probe had the moment and F2's state wrong. The reg deck
   rerun with pa, pb, k1-k3 and n1-n3 saved (tt, 20 uA, extracted core) shows ladder A's pa
   falling at 1663 ns, k3 3.03 -> 1.31 V and n3 3.22 -> 1.77 V within 0.5 ns, D2 pulling n2
   3.45 -> 2.60 V, and k2 at -0.638 V at 1663.5 ns while pb is still low; a rerun of the same
   deck over the first 4 us with F2's gate saved shows ladder B's k2 at -0.662 V at 1513.0 ns,
   1 ns after pb's fall and 3 ns before pa's rise, with F2's NMOS gate at 3.30 V. So F2's NMOS
   is on and holding: the ~4 mA of F3's fall through C3-D2-C2 (0.85 V across C2 in 0.5 ns) is
   more than F2's 8/0.5 NMOS sinks at a few hundred mV. The dip comes at the ladder's own phase
   falling, not at F2's hand-over; likewise k1's dip at q's fall (k2's fall through C2-D1-C1
   into F1's hold). In regulation the same dips are only -0.06 to -0.22 V. Fixed by sizing
   (item 24).
13. **A runt of the gated clock drives clkdrv's NAND2 stack node below VSS.** pump_on (or en_h)
   falling within ~3 ns after CLK's rise, while pb is active, leaves g high for ~3 ns; g then
   falls while pbn is still low, so the stack node sa floats and XMNA2's channel charge takes it
   to -0.45 V at tt, -0.51 V in the whole circuit with the drawn core (`signoff sim
   signoff/mapump.toml reg --corner tt --at iload=20u`, 4 runts in 30 us; clkdrv block bench,
   its runt cases at 5.11 and 5.41 us). The comparator's output is asynchronous to CLK, so runts
   occur in every long run. Attempt 1 (the R13 mend, item 10) took pan and pbn back inside the
   rails but does not touch sa. Attempt 2: a weaker g pull-down (XMNG 0.42/1 instead of 1/0.5),
   so that XMNA2 turns off slowly and its charge leaves to VSS: sa -0.055 V at tt and fast, but
   -0.32 V at slow and -0.33 V at ss 3.0 V 125 C, and the overlap of the slow pump_on rise grew
   from 0.03 to 0.22 V at fast (block bench). Attempt 3: the NAND2 pull-down to ng instead of
   through a second device (no stack node): overlap 0.29 V at tt. Both dropped. Not fixed: the
   row stays pending. Next: synchronise pump_on to CLK's fall in clkdrv, so that no runt exists
   (a change of plan, to be reviewed first). Attempt 4 (with item 15): a ~35 fF PMOS gate
   capacitor on sa. The runt's charge now spreads over a larger node: 0.24 V at tt, 0.26 V at
   slow on the block bench with both runt cases (from 0.45-0.51 V), gap and overlap unchanged,
   stop delay 0.25 ns longer. Kept. In the whole circuit the clock driver's worst node moves to
   sb2 (0.22-0.39 V at 20 uA), which a capacitor cannot take without an overlap (item 15).
14. **Overlap of pa and pb at a crossing (R11).** pump_on rising slowly (20 ns) across CLK's
   rise gives min(pa, pb) = 1.05 V at ss, 3.0 V, 125 C with low res and cap (clkdrv block bench
   at the crossing ss_3v0_125_rclow; 0.03 V at fast; the plan's budget is 0.1 V). Cause: pb
   starts just before CLK rises, and pbn has not fallen when g rises, so pa starts while pb is
   still high. The pump's transfer devices are diodes, so an overlap costs a little charge and
   no shoot-through; no row of the specification misses. Listed, not fixed (the same
   synchronisation as item 13 would remove it). With the stack-node capacitors of item 15 the
   overlap at the hot crossings is 0.49-0.62 V (`make crossings`, 2026-12-25).

15. **Stack nodes and floating nodes below VSS at EN's fall (junction row jn_off).** The off
   bench missed jn_off at every corner (0.34-0.58 V; `signoff run signoff/mapump.toml`, core
   extracted): in clkdrv, en_h falling with pump_on low left the NAND3 stack node s0a between
   two off devices with XMN0E's channel charge on it (0.61 V at slow; review C2); in pwrdown,
   MN1's channel charge landed on x, floating until the latch flips (0.50 V at slow); once those
   were mended, the comparator's NAND node ns13 (MN14's charge as rdy falls with cc low,
   0.34 V at tt) and pwrdown's enb (MPI's channel forming, 0.32 V at slow) were next. Attempt 1:
   an NMOS clamp on s0a gated by not pump_on: 0.31-0.39 V, and an overlap of 0.95 V at fast,
   as the clamp bypassed CLK while pump_on rose; dropped. Attempt 2: XMN0E at 1/0.5 (the same
   W/L, a quarter of the channel charge): 0.31-0.40 V; dropped for attempt 3. Attempt 3: PMOS
   gate capacitors (source, drain and body on VIN, gate on the node, inverted while the node is
   low): clkdrv s0a and sa 4/3 (~35 fF), sb3 4/4; pwrdown x 4/3, enb 2/2; comparator ns13 2/3.
   The off bench then gives jn_off 0.18-0.23 V at tt, slow and fast (`signoff sim
   signoff/mapump.toml off --corner tt,slow,fast --samples 0`, core extracted), worst the
   divider's switch at slow (0.23 V). The same capacitors on clkdrv's sb1 and sb2 gave an
   overlap of 0.77-0.97 V at tt and slow (branch b's pull-down slowed) and were dropped. The
   35 fF on s0a delays ng on a re-enable with pump_on high, and the review case of a 5 ns low
   pulse of en_h in mid-pa then overlapped pa and pb by 0.80 V at tt (0.03 V before); a sweep
   of six variants (the former review decks rv_glitch and rv_enfall, now replaced by
   `benches/blocks/clkdrv_enable.sp`, and the block bench at tt,
   slow and fast) kept XMN0E at 1/0.5 with 12 fF on s0a: C2 0.17-0.19 V, that overlap 0.55 V at
   tt, 0.01 V at slow, 0.32 V at fast. The case is a race of the asynchronous enable (review
   C1) and moves with any change of the NAND3's timing. Built so, the whole run (`signoff run
   signoff/mapump.toml -j 4`, core extracted, mismatch included) meets jn_off: 0.20 / 0.24 /
   0.18 V at tt / slow / fast, and the crossings 0.17-0.26 V. Costs: clkdrv's stop delay +0.25 ns,
   its block sleep current +0.9 nA at fast with pump_on high (a case the macro never has),
   pwrdown's sleep entry +4 ns at slow (11.1 ns, budget 50).

16. **Deep n-wells of DB and both D0 below VSS at EN's rise, hot crossings (R11, review X3).**
   At sf 3.6 V 125 C, ss 3.0 V 125 C with low res and cap, and ff 3.0 V with 0.8 uA, the reg
   bench at 0 uA gave vdnw_min_v -0.09 V on vin_sw (`python3 sweeps/crossings.py`, core
   extracted). Cause: the head switch's gate edge at EN couples through its 100 um gate into
   vin_sw, which has no capacitance of its own to hold it. Fix: CD, a 1 pF MIM from vin_sw to
   VSS on the core's axis (drawn, LVS clean): -0.014 V with an ideal 1 pF in a copy of that run,
   and at least -0.0045 V at every crossing with CD drawn and extracted.

## Comparator, second cut

Block bench: `python3 benches/blocks/run.py benches/blocks/comparator_tran.sp --corner C`
(`--seed N` for mismatch), schematic; figures in the block note "comparator: second cut".

17. **One load ratio set both the window and the regeneration (items 2 and 5).** With the
   cross-coupled load at alpha = 1.025, the window was (alpha - 1) times the load's I/gm and the
   regeneration ran on (alpha - 1) of the load's gm, so no alpha gave 5 mV and 80 ns together, and
   the window shrank 1.6x from slow to fast. Fix: the cross-coupled devices stay, at alpha = 3/4
   (below the latch point: gain only), and the window comes from one NMOS bias unit (IBIAS/6)
   steered into the side that holds the state, so it is a count ratio times the pair's I/gm. The
   pair is sized for the flattest I/gm over the ranges (64/2 at 4 x IBIAS: 1.45x; 24/4 1.55x,
   96/1 1.64x, weak inversion ~1.9x). Hysteresis 5.44 / 6.53 / 7.04 mV at slow / tt / fast,
   5.27-7.45 mV over the ten crossings; delay 51 ns at slow, at most 71 ns at ss 3.0 V 125 C;
   offset sigma 1.61 mV (tt and slow, 10 seeds). The same cut mends the two other misses: INVR1
   tripped at the NMOS Vt (0.5-0.9 V), which added to IBIAS's spread (bias ready 0.22 us at fast);
   now near VIN/2 with CR 11 x 11 um: 0.32-0.68 us. Sleep current 11.1 nA at sf, 3.6 V, 125 C came
   from L = 0.5 NMOS off across VIN (2.5 nA/um there); at L = 1: 1.21 nA.
18. **dI = IBIAS/5 (tried, dropped).** First sizing, five units in MNB0 and MNB1 and one in the
   sink: 6.21-8.50 mV over corners and crossings (8.50 mV at ff 3.0 V 125 C, 8.11 mV at sf 3.6 V
   125 C). The bench's window is 1.1-1.3x the first-order 2 dI/gm. Six units (IBIAS/6):
   5.3-7.3 mV.
19. **Stage-2 copy 2:2 (tried, dropped).** M7 and M8 two load units each into a 1:1 PMOS mirror:
   14.57 uA at fast (budget 15), as with vfb far from VREF the M9 branch carries half the tail.
   M7 at one unit with a 1:2 mirror: 13.07 uA, but the d7 pole at x/4 added 5-8 ns (76.6 ns at
   ss 3.0 V 125 C, budget 80). Kept: M7 one unit, M10 four PMOS units against M8 four load units
   (twice the drive into c): 12.46 uA at fast, 71.3 ns there. INV1's NMOS at 0.42/1 tripped at
   ~1.9 V at that crossing, so c's rise (69.6 ns) took 12 ns longer than its fall; at 0.84/1:
   62.7 / 68.2 ns.
20. **Window spread under mismatch from the tail mirror (tried, dropped).** With PMOS bias units
   of 4/2 (moderate inversion, gm/I ~12/V) and NMOS units of 1/4, the window at slow ran
   4.95-6.73 mV over the ten seeds (sigma 0.62 mV). NMOS units of 2/8 alone: 4.86-6.56 mV (sigma
   0.56 mV). Cause: the tail, eight units against the one diode MPB0, read 6.93 and 5.22 uA at
   seeds 1 and 6 (nominal 6.4 uA), and the window goes with dI over the tail. Fix: PMOS unit 2/4
   (W/L 1/2, gm/I ~6/V, the same gate area on pbias): sigma 0.35 mV, 5.09-5.94 mV at slow,
   5.95-6.79 mV at tt.

## Drawn core (layout)

- **li.5 at the well rings' corners.** The first tap rings, drawn as four strips each with its
  own li and contacts, broke li.5 where the strips met. Fix: the ring's li and met1 are one closed
  frame, and the contacts of the top and bottom strips stay a ring width from the corners.
- **Contacts off the 5 nm grid.** Centring a cut array in a box of odd size put the cuts on a
  half grid point. Fix: the arrays are centred in whole 5 nm steps.
- **pa and pb unequal loads.** The first drawing routed pb's bus over a longer stretch of the
  VSS row than pa's (extracted: pb heavier than pa). Fix: a VSS row under the pb bus as under
  pa; the extracted loads are now equal within 0.1%.
- **The D2 fault patch no longer applied** after the layout script took the body straps: it
  is rebased on the script, with the strap moved in the drawing as in the schematic.
- **Deep-n-well rows lost their pockets (R15).** With the ps2dn instances out of the drawn
  core's schematic, meas/stress.py found no pocket on the extracted core. Fix: pockets are
  found from the isolated-body nfets (body not on VSS), and a row (dnw_pockets) fails unless
  all 9 are found; a flat extracted netlist is a test case of the measurement tests.

## Comparator second cut (review)

- **A short low pulse of en_h gave pump_on with no bias (review K1).** With pump_on high and
  vfb mid-window, a 1.5-3 ns low pulse of en_h collapsed pbias (MPE0) but left d7 at its
  pump-on level and rc above INVR1's trip (MRR 0.42/0.5 took it only from 3.0 to 1.55 V at
  slow), so M10 charged c and pump_on came back 4 ns after the pulse with vfb above the window
  (`benches/blocks/comparator_glitch.sp --corner slow --param tw=3n`, schematic: pon_after_v
  3.02 V). Fix: MPD7 parks d7 at VIN while en_h is low, and MRR at 4/0.5 empties the timer
  capacitor within the pulse: pon_after_v below 10 uV at tt and slow, 1.5 and 3 ns, and the
  block budget still met (block note "comparator: second cut", section "Review of the second
  cut").

## Clean edges: the comparator's window

21. **The window read on the pin sampled the output's own kick (review K2).** The block bench
   read the thresholds on vfb, behind 10 kohm, when pump_on crossed VIN/2; in the nanoseconds of
   that edge the output's edges ring the pin by up to +/-1.5 mV through the pair's gate
   capacitance, after the decision, so the window moved by -0.30 to +0.69 mV between seeds:
   4.98-6.43 mV at fs 3.0 V -40 C, IBIAS 1.2 uA, seeds 1..10 (seed 3 under 5 mV). Fix: the
   thresholds are read on the ramp's source (the pin before the kick; a source of the divider's
   200 kohm and 12 pF reads the pin within 0.03 mV of it): 5.197-5.952 mV, no netlist change
   (`benches/blocks/comparator_tran.sp --corner fs_3v0_m40 --ibias 1.2e-6 --seed N`, schematic).
   Open: the 3 mV/us ramp itself adds 0.7-1.0 mV; at 0.1 mV/us the window reads 4.57 mV at slow
   (block note "comparator: second cut", section on review K2).
22. **The window read quasi-statically: under 5 mV at slow (review K2 follow-up).** On the
   0.1 mV/us ramp (`benches/blocks/comparator_window_static.sp`, now over +/-12 mV at the same
   rate, identical figures), the window is 4.57 mV at slow and 4.48 mV at fs 3.0 V -40 C, IBIAS
   1.2 uA, seed 1, against 5-8 mV; the 3 mV/us ramp had read 5.2-5.5 mV there. Cause: dI/I of
   the pair (1/48) times the pair's I/gm puts the window's geometric mean at ~5.5 mV, under the
   band's 6.3 mV, and I/gm moves 1.44x over the ranges (band 1.6x), so the lower side misses.
   Attempts (command `python3 benches/blocks/run.py benches/blocks/comparator_window_static.sp
   --corner C` with `--ibias 1.2e-6 --seed N` where named, schematic):
   1. Tail eight units to seven (dI/I = 1/42). Without mismatch 5.06-7.26 mV over tt, slow,
      fast and the ten crossings (ss_3v6_m40 5.06, slow 5.11, tt 5.98, fast 7.23, ff_3v0_125
      7.26). Seeds 1..10 at fs_3v0_m40, IBIAS 1.2 uA: 4.97-5.86 mV (seed 2 under 5 mV; nominal
      5.36); at ff_3v0_125: 6.90-7.75 mV (seed 6). Missed by 0.6% at the low side; the upper
      side has 3% to spare, so ~2% more window centres the two.
   2. Tail at seven units and the pair at 58/2 instead of 64/2 (I/gm ~2% higher in moderate
      inversion). Without mismatch 5.14-7.39 mV over tt, slow, fast and the ten crossings
      (ss_3v6_m40 5.14, slow 5.19, tt 6.08, fast 7.36, ff_3v0_125 7.39). Seeds 1..10 at
      fs_3v0_m40, IBIAS 1.2 uA: 5.07-5.97 mV (seeds 2 and 6; nominal 5.46); at ff_3v0_125:
      7.02-7.87 mV (seeds 2 and 6). Inside 5-8 mV at those two corners, but not with mismatch at
      slow and ss_3v6_m40 (item 23). Cost (`benches/blocks/comparator_tran.sp`): delay
      51.1/54.1 ns at slow (was 47.0/49.1), at most 77.1 ns over the ten crossings (ff_ibias0u8
      rise); the 3 mV/us window now reads 6.16-8.40 mV (above 8 at the hot crossings: that ramp
      adds 1.0 mV of slew, and the plan's window is the slow-ramp one).
   Fix: none within this item; attempt 2 missed with mismatch at slow (item 23).
23. **The window's mismatch spread: attempt 2 under 5 mV at slow with mismatch.** Same command
   as item 22 (`--seed N`, schematic, 2026-12-25):
   1. Check of attempt 2 (tail 7 units, pair 58/2) at the other low-end corners, seeds 1..10:
      slow 5.147 4.770 4.986 5.229 5.200 5.781 4.900 4.975 5.083 4.991 mV (six under 5 mV, min
      4.770, nominal 5.19); ss_3v6_m40 5.093 4.722 4.934 5.174 5.145 5.714 4.850 4.924 5.031
      4.940 mV (min 4.722, nominal 5.14). Cause: the pair's offset cancels in the window, but
      dI/I does not. Seed 2 at slow rerun with the mismatch of all but one group cut (a scratch
      copy of the netlist with instance mult = 1e12, which in the kit's models scales only the
      mismatch term; all groups on gives 4.770 mV again): MNSK alone 4.948 mV (-4.7%), the tail
      mirror MPB0 + MPTa-g alone 5.020 mV (-3.3%), MNB0 + MNB1 alone 5.180, the pair, the loads
      and the rest 5.192-5.194 (nominal 5.19). The one hysteresis unit (2/8) against the six of
      MNB0 and the one PMOS diode (2/4) against the seven tail units set the spread: -8%/+11%
      about the nominal over the ten seeds (1.21x), times the corners' 1.44x (the pair's I/gm)
      ~1.74x, against the band's 8/5 = 1.6x.
   2. Attempt 3: every NMOS bias unit 2/8 -> 4/16 (MNB0, MNB1, MNSK) and every PMOS bias unit
      2/4 -> 4/8 (MPB0, MPTa-g, MPR): the same W/L and counts, four times the area, half the Vt
      sigma; pair 58/2 -> 52/2 (I/gm ~2% higher) to centre; CR 11 x 11 -> 9 x 9 um, as the
      four-fold gate area on pbias added ~0.2 us to the bias-ready time (11 x 11: 0.806 us at slow,
      0.884 at ss_3v6_m40, budget 0.8). Window, seeds 1..10 (the same draws, scaled by the
      areas): slow 5.273 5.067 5.184 5.305 5.291 5.576 5.128 5.173 5.231 5.182 mV (nominal
      5.286); ss_3v6_m40 5.238 5.034 5.149 5.270 5.256 5.535 5.095 5.138 5.197 5.148 (nominal
      5.250); ff_3v0_125 7.513 7.353 7.449 7.557 7.544 7.782 7.419 7.452 7.493 7.455 (nominal
      7.542). Without mismatch 5.25-7.55 mV over tt, slow, fast and the ten crossings (tt 6.223,
      fast 7.553). With mismatch 5.034-7.782 mV, spread -4%/+5.5% about the nominal (1.10x).
      `benches/blocks/comparator_tran.sp` (`--corner C`, schematic): delay 51.0/54.0 ns at slow
      (<= 80), on-current at most 10.94 uA (fast; <= 15), off-current
      0.82 nA at fast, bias ready 0.361 (ff_3v0_125) to 0.702 us (ss_3v6_m40) with CR 9 x 9;
      glitch bench at slow, tw = 1.5 and 3 ns: pon_after_v 12 uV (the timer restarts). Met at
      every corner and seed run; kept. Cost: ~840 um^2 more gate area in the bias units.
   Fix: attempt 3 (block note "comparator: second cut", section "The quasi-static window").

## Clean edges: the core's drivers

Bench: `python3 benches/blocks/run.py benches/blocks/core_start.sp --corner C [--param gap=G]`
(the core alone, schematic, ideal phases with 1 ns edges and a 4 ns gap unless set, 100 pF +
20 uA, first 6 us; figure k_below_v, the deepest bottom-plate dip below VSS). The first cut
gives 0.721 / 0.581 / 0.683 V at tt / slow / fast. The attempts below were prototyped on the same
bench in scratch, with per-driver sizes.

24. **Each stage's fall against the hold below it (jn_run, item 12).** Cause: as in item 12's
   correction. The dip of k2 is F3's fall current times F2's NMOS resistance (8/0.5 at VIN:
   250-335 ohm, the most at fast, 125 C). The dip of k1 is F2's fall current times F1's. Each
   NMOS also has to hold its own plate against the next plate's fast fall kicked through the
   transfer device's junction. Attempt 1: F3's pre-driver PMOS weaker alone (2, 1 and 0.5 um): 0.70,
   0.65 and 0.56 V at tt. At 0.42/2 k2 stayed within 0.07 V, but k3's fall then ran past q's rise.
   With F2's pre-driver at 0.42/1 as well, F3's m was kicked 0.22 V over VIN through its weak
   pull-up at tt, and with a 2 ns gap k2 rose 0.44-0.50 V over VIN at tt, slow and fast (F2's
   slow fall still running when p rose); dropped. Attempt 2: a grid of 162 sizings at tt (F1's MN2 8/16/24 um; F2's MN2
   8/16/24 with MP1 4 or 1.5; F3's MN2 3/5/8 with MP1 4, 1 or 0.42/1). The best was 0.25 V (F1 24,
   F2 16 with MP1 1.5, F3 5 with MP1 1), with k1 the worst: F1 too weak for F2's fall. Attempt 3:
   F1 48, F2 24 with MP1 1, F3 4: 0.13 / 0.11 / 0.155 V, at most 0.162 V for gaps of 2-5 ns. But
   the pump's efficiency with VOUT held at 6.0 V (full clock, ideal phases, fast) fell from 44.1% to
   41.7%: F2's slower gate edge is a longer shoot-through with its MP2, and each ladder has 52 um
   more NMOS. Attempt 4, cheaper: F1 40 with MP2 8 and MN1 4, F2 24 with MP1 0.7 and MP2 8, F3 4
   with MP2 12: 43.0% and 0.157 V at fast. With a 2 ns gap, though, it gave 0.29 V at slow
   (F2's 8 um PMOS takes k2 over too slowly while k3 still falls); dropped. Fix (built, drawn):
   F1 MN2 40 (4 x 10), MN1 4, MP2 8; F2 MN2 24 (4 x 6), MP1 1, MP2 16; F3 MN2 4 (2 x 2), MP2 12;
   42.4% at fast. The bench gives 0.142 / 0.107 / 0.175 V, and at most 0.175 V for gaps of
   2-5 ns and at 0 uA (0.20 V at slow with a 6 ns gap). The reg run (`signoff sim signoff/mapump.toml reg --corner C --at
   iload=I --samples 0`, drawn and extracted core) puts the core's part of vjn_max_v at 0.126 /
   0.100 / 0.147 V at 20 uA and 0.126 / 0.088 / 0.148 V at 0 uA; the row's worst device is now
   the clock driver's. Cost: efficiency 26.60 / 30.16 / 25.64% at 20 uA (from 27.79 / 31.44 /
   26.50%; limit 25%).

## Model

- **VOUT's window mean wrong with a very large divider resistance.** The first model wrote VOUT's
  exact decay between edges as vinf + (v - vinf) e^(-dt/tau), vinf = -i_load r_div. With
  r_div = 1e15 (no divider, the open-ladder cases of the model's own test), tau is 1e5 s, and
  1 - e^(-x) at x = 5e-13 kept four digits. Over the last 10 us the mean read 10.1009 V against
  the closed form's 10.100 V unloaded, and 1.8e6 V at 20 uA (model runs on variants of
  tests/cases/model_params.txt, before they became tests/test_model.py). Fix: the solution is
  written in phi(x) = (1 - e^-x)/x and psi(x) = (x - 1 + e^-x)/x^2, each by its series for small
  x. The same runs then read 10.100 V and 9.004 V (closed form 9.009 V).

- **The model woke 22-25 % slower than the transistors (row model_wake).** The first ladder
  ended each transfer at VD of the charge moved divided by the half period, an average current
  (VD at 10 and 100 uA from the model bench's device run). A diode that empties one capacitor
  into another stops at a much lower current: its current has fallen to about a C_eff / t_half
  (~1 uA) when the half period ends, whatever it carried at first. With measured inputs the
  model gave 4.46 / 6.25 us against the transistors' 3.57 / 5.12 us at tt / slow, and at fast
  its pass loop did not settle at all (model bench, `signoff sim` of the bench at each corner,
  2026-12-25). Fix: the transfer integrates the device's law through the two measured points,
  I = vd_i1 exp((V - vd_v1)/a), over the half period, which gives the drop at which it ends in
  closed form (model/ladder.sv, "Drop"); the 40 uA open-ladder level then reads 8.575 V against
  the transistors' 8.573 V (tt) and the wake-up 3.86 / 5.25 / 2.76 us against 3.57 / 5.12 /
  2.42 us (8.3 / 2.6 / 14.1 %).
- **The stage capacitors were measured without the extraction's wiring capacitance between
  their plates.** The bench's capacitor run first took each stage's MIMs alone; Magic extracts
  a further ~4 % of each MIM between the same plates (107 fF beside C1's 2.5 pF), which is part
  of Cp, not Cpar. The run now takes the wiring capacitance between a stage's own plates too.

## Clean edges: the clock gate

The third cut of the clock driver (block note "clkdrv: clock gating and non-overlap phases
(third cut)"): pump_on and en_h through latches clocked by CLK. Unless named otherwise, the
figures are from a 1.4 us scratch run of enable, starts and stops in mid-half (60 fF a phase;
not kept), `python3 benches/blocks/run.py DECK --corner tt|slow|fast`, schematic; "jn" is the
largest forward junction bias of a node of the block.

25. **The enable delay node under a moving gate.** en_hd, held high by a weak 0.42/4 PMOS, fed
    the NAND2 of e directly: pump_on's edges moved that device's drain and source and took
    en_hd 0.67 V over VIN (tt). Fix: the weak node drives one inverter only, and two inverters
    give en_hd.
26. **The weak delay PMOS as the switch.** Gated by enl, the 0.42/4 PMOS dumped its channel
    on the delay node as en_h fell: 0.30 V over VIN (tt). The second cut's delay (a minimum
    switch, then the long PMOS with its gate on VSS) removed it, and then the pull-down's
    channel charge, as en_h rose with the node floating at VSS for a moment, took it 0.31 V
    (tt) and 0.39 V (slow) below VSS. Fix: a 12 fF PMOS gate capacitor on the node (part of
    the delay, whose PMOS went from L 4 to L 2): below 0.2 V.
27. **The latches' clear as a NAND2 (x, en_h).** With en_h at the drain end, the stack node
    went 0.33 V (latch A) and 0.27 V (latch B) below VSS each time x fell (tt): x's device
    turned off with the NAND's output still low. Fix: no stack; an inverter in the loop and an
    NMOS 1/0.5 from x to VSS, gate enl, which overrides the minimum feedback.
28. **A gate-clock delay of four inverters at L = 1.** The long devices' channel charge, dumped
    on each stage's output as it turned off, took ck2 and ck3 0.20-0.29 V over VIN and ck2
    0.23 V below VSS (tt). Fix: six stages of short, narrow devices (0.84/0.5 PMOS,
    0.42/0.5 or 0.42/1 NMOS), ~0.9 ns in all.
29. **e's NAND2 with 0.84 um PMOS.** The channel of pump_on's PMOS, forming as pump_on fell,
    drew its charge from en_n: 0.21-0.23 V below VSS (tt, fast). Fix: 0.42 um PMOS, a larger
    e inverter and a 12 fF PMOS gate capacitor on en_n.
30. **A gate capacitor under the phase gates' enable device (as the second cut's sb3).** With
    a 3/1 enable device and 47 fF on sa2: 0.21 V at fast when ea fell at a stop. Worse, the
    capacitor was left at VSS by each stop and shared its charge with na at the first ckl rise
    of the idle clock: pa rose to 36 mV at tt (`benches/blocks/clkdrv_nov.sp`, park_pon_v), a
    pulse that would grow with the ratio; and when en_h cleared ea in the gap (ckl high, pbn
    low, 5.413 us of the same bench) sa1 was left floating at VSS as ck stopped: 0.47 V below
    VSS at tt. Fix: a keeper PMOS on sa2 (sb2), gate on ea (eb), which holds the node at VIN
    while the enable is low, and a 2/1 enable device; at 0.42/0.5 the keeper let ckbl's edges
    take sb2 0.25 V over VIN at slow, at 1/0.5 the block bench's worst node is 0.20-0.24 V
    (ckl, xbf, ck3; `clkdrv_nov.sp` at tt, slow, fast).
31. **A runt at the latch's metastable point (review S8), one crossing.** With the gate clock
    six inverters after the latch clock, the bisection of pump_on rising before CLK's rise found
    at sf, 3.6 V, 125 C a pump_on instant (0.159 ns before CLK's rise, to ~1 ps) at which latch A
    resolved 0.92 ns after ckl rose and left a 0.55 ns pa pulse (`python3 benches/blocks/run.py
    benches/blocks/clkdrv_enable.sp --corner sf_3v6_125`, schematic, case pon_r_rise); no
    overlap (0.0015 V), junctions 0.18 V. At tt, slow, fast and the other crossings run the
    shortest phase is 45-48 ns. Fix: the gate clock twelve inverters
    after the latch clock (~2 ns): the same bench gives no late resolution and a shortest whole
    phase of 46.3 ns there (46.5-46.8 ns at tt, slow, fast). The longer delay let a 1 ns low
    pulse of en_h leave the NOR's stack node ml floating at VIN under ck's rising gate: 0.296 V
    over VIN at sf, 3.6 V, 125 C (case c5_en_w1, 0.253 V at tt); a 6 fF NMOS gate capacitor on
    ml holds it (worst junction of the bench 0.220 V there, 0.197-0.231 V at tt, slow, fast).

32. **Two stack nodes and a delay stage past the rails at the crossings of the ranges.** The
    crossing runs of the landed design (`python3 sweeps/crossings.py -j 3`, core extracted, other
    blocks schematic) found three nodes of the clock driver that its block benches had not:
    (a) at EN's fall, en_hd turned XMNE1 off before the comparator took pump_on low, and
    pump_on's fall then kicked se, floating at VSS between two off devices, to 0.539 V below
    VSS (off bench, ss, 3.6 V, -40 C; row jn_off); (b) ck's fall, coupled through XMNH2, took sh
    0.306 V below VSS (reg, ff, 3.6 V, -40 C, high res and cap, 40 uA); (c) with (b) mended,
    the ckl stage's Miller charge took ck11, driven by a minimum stage, 0.297 V over VIN there.
    Fix: a 35 fF PMOS gate capacitor on se (0.139 V in the same off run), a 12 fF one on sh, and
    ck11's stage at 2/1 um (0.285 V at that crossing, now on ck8; `signoff sim
    sweeps/crossings.toml reg --corner ff_3v6_m40_rchigh --at iload=40u --samples 0`). The
    enable bench at tt, fast and that crossing is unchanged within 0.01 V and 0.01 ns.

## Lean clock driver: the fourth cut

The fourth cut of the clock driver (block note "clkdrv: clock gating and non-overlap phases"):
the latch clocks are also the phase clocks, and the settling delay is both the latches'
settling time and the gap. Unless named otherwise, the figures are from scratch runs of
`benches/blocks/clkdrv_nov.sp` (or of a copy with the change) with `python3
benches/blocks/run.py DECK --corner C`, schematic, 2026-12-26; "jn" is the largest forward
junction bias of a node of the block.

33. **lo as the NOR's output.** With lo = NOR(ck, ckl) driving gate b's clock device, en_h
    falling during pb cleared eb, the keeper lifted sb2 and sb1 under the conducting clock
    device, and its channel coupled lo 0.31 V over VIN (tt, 3.587 us), the NOR's two-high
    PMOS stack being too weak to hold it. Fix: lo from an inverter (lon = NAND(ckn, ckln), the
    mirror image of hin = NAND(ck, ckl)); hi's inverter met the same coupling in gate a, 0.25 V
    over VIN with a 1.5 um PMOS and a 3 um clock device: with a 2 um clock device, 0.18 V.
34. **e's NAND2 with pump_on at the drain end.** Put there so that en_hd, turning off first at
    EN's fall, sat at the VSS end: with pump_on low, en_hd's fall left se floating at VSS
    between two off devices, 0.50 V below VSS (tt, en_h falling with pump_on low). Fix: the
    third cut's order (en_hd at the drain end) with a keeper PMOS (gate pump_on) on se in place
    of its 35 fF capacitor: se is pulled up as pump_on falls, and never floats at VSS.
35. **A current-starved settling delay.** Two starved inverters (minimum switches, static-gate
    devices of L 0.5-1 PMOS / 1-2 NMOS) into 27-29 fF MIMs: gap 2.43-4.90 ns over the crossings
    of the ranges run (tt 3.4 ns); the review of the plan (L3) found 1.79 ns at ff, 3.6 V, -40 C
    with low res and cap and 5.72 ns at ss, 3.0 V, 125 C with high res and cap, pairings the
    crossings do not run, since the MIM follows the res/cap corner and the starved current the
    devices' mobility. With MOS gate capacitors: 2.09-5.90 ns (x2.8) over the crossings. Fix: a
    minimum inverter into a poly resistor (res_high_po) and MOS gate capacitors, twice, then a
    restoring inverter: the resistor sets most of t_s and follows temperature and supply far less
    (gap 2.7-5.0 ns over every corner and pairing at 52 um; the landed 49 um in the block note).
36. **Crowbar current of the settling delay and the merged clocks.** The first build drew
    7.07 uA of VIN at tt enabled with pump_on low (third cut 5.75 uA; a scratch deck with
    each section on its own supply): 3.0 uA in the settling delay, most of it the RC ramps
    through L = 0.5 inverters, and 2.8 uA in the latch clocks (3 um hi and lo drivers, 3 um clock
    devices in the phase gates, 10 fF MIMs on the NANDs' stack nodes). Fix: the restoring
    inverters at L = 1, 1.5 um drivers, 2 um clock devices, 5 fF MIMs: 5.81 uA (pumping 13.4 uA,
    third cut 16.3 uA).
37. **The latch's feedback node read over a coarse step.** In the whole circuit (reg bench at
    tt, 20 uA, every computed point, `signoff sim sweeps/grid.toml reg_step --corner tt --at
    iload=20u --at tmax=T`) the node between latch A's feedback inverter and its transmission
    gate (xaf, 1-2 fF, kicked by the gate's channel at every latch-clock edge) read 0.296 V at a
    0.5 ns step cap, against 0.165-0.18 V on the block bench at 0.1 ns; 0.23 V at 0.2 ns. A jam
    latch (no feedback gate; weak feedback inverter on xa) read 0.21 V at 0.5 ns, but a fresh
    review found its write of a 1 within 0.06-0.12 V of the storage inverter's threshold at
    125 C (review J1): not built. Fix: feedback inverters 0.84 um: 0.261 V at 0.5 ns (xbf), and
    no node of the block above 0.26 V at 1 or 2 ns on the block bench; in the whole circuit the
    coarser caps move the worst node to the keepers (0.286-0.287 V at 1 and 2 ns). The cure was
    numerical (item 38).
38. **Junctions read past their limit by the decks' own step control.** The proof's grid on the
    fourth cut (`make grid`, table "The proof's grid") read jn_run with the landed decks (every
    computed point, 0.5 ns cap) at 0.3097 V at ff, 3.6 V, -40 C, high res and cap, 40 uA,
    0.3053 V at ss, 3.6 V, -40 C and 0.3009 V at sf, 3.6 V, 125 C (clock-driver nodes), and
    0.2898 V at fast, where the 0.1 ns references read 0.19-0.25 V; efficiency at tt 26.72 %
    against the reference's 26.95 %. Cause: ngspice judges its local truncation error on each
    capacitor's charge, and at its default chgtol of 1e-14 C a node of 1-2 fF may move by most
    of a volt in one step unseen; and the level shifter's edge at EN's rise was under-resolved
    (pwrdown's input inverter 0.210 V against 0.224 V at tt) by any cap of 0.5 ns or more.
    Fix: chgtol tightened to 1e-15 C, the step held to 0.1 ns over 20 ns after each EN edge,
    and the cap raised to 1 ns (the grid's candidate 1n_c15_w): at most 0.277 V at the same
    crossing, 0.2349 V at tt (reference 0.2238 V), efficiency 26.82 %, and 15 % fewer points
    than the 0.5 ns decks (62,543 against 73,200 at tt, 20 uA).

39. **The reg bench's cost: 2.5 times not reached (three attempts).** The issue of the lean
    clock driver asked for the reg bench at tt, 20 uA at least 2.5 times cheaper than at 9fe37da
    (152.3 s, 75,201 points, alone). (a) The fourth cut at the landed decks (0.5 ns cap, every
    point): 73,200 points, 152-157 s beside other runs (`signoff sim sweeps/grid.toml reg_step
    --corner tt --at iload=20u --at tmax=0.5n`): about 1.0 times; its 26 fewer transistors (of
    ~295) save about a tenth of each point's cost, and the 0.5 ns cap, not the circuit, sets
    most of the points. (b) Caps of 1 and 2 ns alone: 45,736 and 32,953 points, but the
    junctions read 0.286-0.287 V at tt and 0.30-0.32 V at crossings (references 0.21-0.25 V),
    and the proof's grid finds 5 misses each. (c) The setting the grid takes (1 ns cap, chgtol
    1e-15 C, 0.1 ns after EN's edges): 62,603 points, 136.0 s against 164.6 s at 9fe37da, run
    side by side beside other runs (table "The reg bench's cost, side by side"): **1.21 times**.
    What stands in the way: the junction and efficiency figures need the finer charge tolerance
    and the EN windows; a coarser cap than 1 ns reads the clock driver's nodes past the limit.

40. **A slow CLK overlaps the phases (found, not mended).** `clkdrv_clkstop.sp`, case `ramp`
    (CLK 0 -> VIN over 1 us during a stop, pumping): min(pa, pb) 0.240 V at fast, 0.148 V at
    sf, 3.6 V, 125 C, 0.146 / 0.177 V at sf / fs, 3.6 V, 125 C with low res and cap (budget
    0.1 V; with 2 ns edges at most 0.0065 V). Cause: lon = NAND(ckn, ckln) takes ckn, the clock
    NAND's own output, which a slow CLK leaves mid-level; lon then rises only with ckln, t_s
    late, so lo falls together with hi's rise and only the one-inverter feedback separates pb's
    fall from pa's rise. Fix (not made in this landing, every whole-circuit run being on this
    netlist): decode lon from ck through an inverter, as hin is decoded from ck, or give CLK
    hysteresis; carried to the fail-safe issue.

## The IBIAS path cut in sleep

41. **The IBIAS pin sank the bias current in sleep.** The comparator's bias diode MNB0 sat on
    the pin, never switched; EN low turned off only its copies. The sleep bench fed IBIAS from
    an ideal source returning to ground and counted VIN alone (0.0198 uA at fast). Fed from a
    1:1 PMOS mirror on its own supply and counting the pin with VIN, it read 1.2425 uA at fast
    (VIN 0.0198 + pin 1.2228; `signoff sim signoff/mapump.toml sleep --corner fast`, schematic,
    pump core extracted), over the 1 uA limit. Fix: the pin's switch MNIB (gate en_h) into the
    diode's node nbias, held at 0 V asleep by MNIBR: 0.0200 uA at fast, the pin 0.08 nA.
42. **A node between two off devices while the bias starts.** With nbias starting from 0 V,
    the copy MNB1 stays off for the ~1.5 us the bias takes to rise, and the node between it and
    its enable switch MNE1 (gate en_h) floated: the reg bench at slow, 20 uA read 7.7 V on it
    and oxide_run 6.87 V on MNB1 (limit 5.5). Fix: MNE1 removed (nbias at 0 V turns MNB1 off
    asleep), MNB1 drains straight on pbias. The same happened to the inner nodes of a stack of
    three 0.42/20 NMOS tried for the hold delay's pull-down (15.6 V on the middle device's
    gate-source, reg at slow): one 0.42/20 device and a larger gate capacitor instead.
43. **The pin's capacitance sped the ready timer past the bias.** Asleep the pin rises to the
    bias source's compliance (VIN); at EN's rise its charge entered nbias, and with 1 pF the
    mirrors copied 2-4 times IBIAS for a few hundred ns, so the timer ended 0.11-0.27 us after
    EN with the bias 0.2-0.5 V above its level (design review B1, block runs with the pin's
    capacitance added). Dumping the pin's charge to VSS first made the start slower with every
    pF (t_ready 4.0 us at slow with 1 pF); a short-channel diode to clamp nbias during the hold
    left it above its level at slow. Fix: the bias hold (MPE1 parks pbias for t_d ~0.4 us after
    EN rises), so the timer never counts before t_d and counts a bias at or above its level.
44. **The bias start depends on EN's history (open).** Each short enable hands the pin's
    charge to nbias, and the next low throws nbias's charge to VSS through MNIBR, while the pin
    regains only IBIAS x t_low; after EN toggles 0.2/0.2 us fifteen times the last start charges
    nbias and the pin from 0.4-0.65 V with IBIAS alone: t_ready 3.256 us at slow with 1 pF and
    6.037 us with 5 pF, against the block's 3 us (scratch block deck, schematic, design review
    N1). The whole circuit still wakes well inside 20 us: VOUT passes 5.7 V 10.618 us after
    the last rise at slow, 20 uA, 5 pF (scratch copy of the reg deck; the wake row's own
    measure not read). Fix not made: a start current into nbias during the
    hold, so that nbias reaches its level within t_d whatever the pin holds.

## Bench faults met (not circuit failures, kept for the record)
- The reg, off and rewake decks wrote a 0.5 ns output grid (`.options interp`), which keeps its
  own instants and drops the computed points between them, so every stress figure was a maximum
  over interpolations that miss the edges' peaks (design review R26). Against a reference that
  writes every computed point with a 0.1 ns step cap, the grid read the oxide up to 0.13 V low
  (4.529 V against 4.658 V, ss 3.6 V -40 C, 40 uA), the deep n-well up to 12 mV high (-0.0045 V
  against -0.0168 V, sf 3.6 V 125 C, 40 uA) and the efficiency 0.37 % high at tt, 20 uA (VIN's
  current spikes fall between its instants). The decks now write every computed point (`make
  grid`; block note "mapump: top level", section on the whole-circuit decks' transient).
- A coarser step cap does not follow the clock driver's third cut: its 1 fF stack nodes between
  off devices (sa1, sb1 in the phase gates) swing past the rails by numerical error, which the
  figures on every computed point then report: oxide 5.53 V with a 1 ns cap, 7.78 V with 2 ns,
  11.85 V with 5 ns on XMNA2 at ff, 3.6 V, -40 C, high res and cap, 40 uA (the 0.1 ns reference
  reads 4.635 V), and junctions 0.05-0.1 V over the reference at most points. The cap stays at
  0.5 ns; the lean clock driver, with no such floating nodes, is where a coarser step is judged
  again (`python3 sweeps/grid.py`).
- The stacked pump capacitors' shared M4 plates float at DC, so ngspice's operating point
  failed ("singular matrix: check node xdut.xcore.xlb.m3") and fell back to a transient one
  (signoff noted it on reg, off and sleep). The benches now set `.options rshunt=1e12`, a
  1 Tohm path from every node that stands in for the dielectric leakage; the operating point
  converges and the sleep figure moved from 0.02035 to 0.02027 uA (fast).
- The comparator block bench printed a sentinel (-999) beside its own "FAIL:" line when a
  threshold or delay was not measured, and the block runner did not count "FAIL" lines: it
  now fails such a run.
- A 0.5 ns maximum step gave 0.7-3 nA of false mean current in the clock driver's sleep bench
  (charge error in switched gate capacitance): 50 ps, checked against a DC run.
- After `alterparam` and `reset`, ngspice read a different supply current than a fresh run;
  supply currents are taken from a first run only.
- Sizing: `@m[...]` device values read only the last sweep point unless saved before the
  analysis.
- The reg, off and rewake benches loaded VOUT with an ideal current sink. In sleep at 40 uA it
  held VOUT, and through the body diodes every pump node, 0.05 V below VSS (-0.14 V on the
  deep n-wells in all at one crossing), which no gate load does. The load (benches/load.inc)
  now draws iload only while VOUT is above VSS, falling to zero at 0 V.
- At default tolerances a floating clkdrv stack node (sa, after a runt) went to 5.6 V in the
  crossing ff 3.6 V -40 C high res and cap, giving oxide figures of 5.98-6.26 V; with
  reltol = 1e-4 or a 0.1 ns step limit it stayed at or below 3.07 V (review X4). The node no
  longer floats (sa's capacitor, item 15): 4.28 V at most at every crossing.
- Comments added beside D1 and D3 in the core netlist changed the context lines of the planted
  fault d2_body_at_source, whose patch then failed to apply in CI's fault run (SIGNOFF FAIL,
  `patch exited with 1`). The patch is rebased; a change to a patched file needs
  `patch -p1 --dry-run < tests/faults/NAME.patch` before it lands.
- The divider fault (tests/faults/div_bottom_unit_twice.patch) was reported as not caught: at
  0 uA its VOUT never settles within the reg bench's 31 us, so wake_us had no value, and the
  post-script then exited 1, which voided the whole run; signoff counted function_tt as an
  error, not a fail (`signoff run signoff/mapump.toml -j 4`, 2026-12-25). A figure with no value
  now leaves only its own row failing ("gave no value"); the post-script exits 1 only when the
  run itself cannot be read (raw file, vector, netlist). The same patched run then reads
  regulated 0 and VOUT 4.20 V at 0 uA, and 3.62 V at 20 uA (`signoff sim signoff/mapump.toml reg
  --corner tt --at iload=0`, on a patched copy).
- The stacked-plate bench's `.meas` lines print `name = value from=...`, which the block runner's
  figure pattern does not read; its figures are read from the run's log.
- The clock driver's enable bench first looped its sweeps in one ngspice session keeping every
  transient: 3.8 GB after a few runs, and its per-run counters, made with `let` inside each
  transient's plot, were gone at the next. State is now kept in `set` variables, each run's plot
  destroyed after its data is written, and the bench clears its run folder's data files first
  (a killed run's files had been judged with the next run's).
- The enable bench's sweep of d first ended at 5 ns: at ss, 3.0 V, 125 C with low res and cap
  en_h's metastable point lies beyond it (the enable delay is longest there), and the run failed
  with "no metastable point bracketed" (`python3 benches/blocks/run.py
  benches/blocks/clkdrv_enable.sp --corner ss_3v0_125_rclow`). The sweep now reaches 10 ns.
- The clock driver's enable bench (fourth cut) cannot run at sf, 3.0 V, -40 C: part 1's
  transient stops at 3.336 us ("timestep too small", at the PWL corner of en_h rising in case
  c2_low); it runs through with a 0.05 ns step cap or with Gear, and then meets every budget. The
  bench stays failed there (crossing table). The failed run had printed i_en_run_ua = 0 from a
  measure over a window past the data's end, with no error: the decks and the judge now fail a
  transient that stops short of its stop time.
- ngspice 45's `continue` inside an inner `foreach` also leaves the outer loop: the enable
  bench's first 5 us family ran 2 runs and its judge failed it; the deck uses a flag instead.
- The comparator's glitch bench read pump_on before the pulse as a maximum and did not judge it:
  with the bias starting from 0 V the ready time reaches ~2.6 us with no capacitance on the pin,
  which puts pump_on's rise (EN at 1 us) past the old pulse at 3 us, and a run with pump_on still
  low before the pulse would have passed with nothing tested. The pulse is now at 6 us, and the
  bench fails unless pump_on's lowest point in the 100 ns before it is high.
