mapump design review table
==========================

One row a finding of every review held on mapump: the plan's review (R1-R10), its second round
(M1), the review of the first circuit (R11-R15), and the review of the clock driver's changed
structure (C1-C5), with what the runs of the crossings added (X1-X4), the review of the
comparator's second cut (K1-K6), the diagnosis of the start-up junctions and the wake inrush
(R19, R20), the review of the clock driver's third cut before it was built (S1-S10), the
review of the clean-edges landing with the review of its cost plan (R21-R27, P1-P5), and the
review of the clock driver's fourth cut before it was built (L1-L17) and of its proposed jam
latch (J1-J7), the IBIAS cut in sleep (R16) with the reviews of its plan (B1-B7) and of its netlist
(N1-N6), the
power-down sequence (R18) and the wake figures' pin capacitance (R28). Each
row gives the failing case, its severity, the fix or the reason for none, the test or run that
covers it, and its status. Severity: **high**, a locked row fails or a device is damaged;
**medium**, a row fails at a crossing of the ranges or a plan budget is missed; **low**, margin,
tooling or record.

Unless a row says otherwise, figures come from ``signoff run signoff/mapump.toml`` (tt, slow,
fast; 10 mismatch seeds on the mismatch row) with the pump core **drawn and extracted**
(parasitic capacitance) and the other blocks as schematics: the run of the clean-edges landing
(``signoff run signoff/mapump.toml -j 5``, 2026-12-25, the core's drivers sized apart, the clock
driver's third cut and the comparator's window change: every spec item met, jn_run included; both
circuit faults caught), whose decks wrote a 0.5 ns output grid. Rows R21-R27 and P1-P5 name their
own runs (the proof's grid); the README's results table now gives the figures of this landing's
CI run, on every computed point. Rows of
earlier landings keep the figures of their own runs where they say so. Each run's ``post.log`` under
``build/signoff/mapump/spec/`` names the worst device of every stress figure.

.. list-table::
   :header-rows: 1
   :widths: 5 25 7 28 20 15

   * - id
     - failing case
     - severity
     - fix, or reason for none
     - covered by
     - status
   * - R1
     - every wake: n3 driven below VSS before VOUT is precharged
     - high
     - precharge diode DB (isolated body, vin_sw to VOUT); the comparator holds pump_on low
       until its bias-ready timer fires; en_h follows en_hb, so the head switch closes before
       the clock is enabled
     - rows dnw_run, dnw_off at every corner
     - met: dnw_run worst +0.0019 V (slow); dnw_off worst +0.091 V (fast) (limit -0.05 V)
   * - R2
     - the first move at enable is a falling phase (a NOR generator parks pb high)
     - high
     - both branches of clkdrv take the enables; both phases park low
     - clkdrv block bench (park state, 5 of 5 first edges rising, every corner and crossing);
       dnw rows
     - met
   * - R3
     - ripple at fast with one 10 pF ladder: 0.4-0.5 V
     - high
     - two antiphase half-ladders of 2.5 pF a capacitor; four-term ripple budget
       (first-cut sizing)
     - row ripple
     - met: 110.2 / 78.1 / 120.8 mV at tt / slow / fast, 20 uA (limit 250)
   * - R4
     - 0 uA: a limit cycle of 25-40 us, so no burst in the window
     - high
     - the divider's 4.3-5.0 uA is the loop's minimum load
     - reg at iload = 0 (regulated, vout_mean)
     - met: the 0 uA limit cycle is 1.25-2.20 us at every corner and seed (post.log of the run
       above)
   * - R5
     - comparator: sigma <= 2 mV, <= 60 ns and <= 6 uA cannot all hold
     - medium
     - budget widened in the plan (<= 15 uA, <= 80 ns at slow, sigma <= 3 mV); the comparator's
       second cut (steered hysteresis unit, 64/2 pair, unit-count ratios) meets it on the block
       bench (design failures, items 2 and 17-20)
     - comparator block bench at the corners, the ten crossings and 10 seeds; row
       vout_mean_mismatch
     - met: hysteresis 5.27-7.45 mV, delay <= 71.3 ns, offset sigma 1.61 mV, <= 12.46 uA; row met
       (mean +/- 3 sigma within 5.979-6.042 V at every corner); under mismatch at one crossing
       the window reads 4.997 mV (K2, pending)
   * - R6
     - the model's wake-up error at fast and slow
     - high
     - model bench (meas/model_bench.py, benches/model/): block runs of the cells as simulated
       give VD at 10 and 100 uA, the stage capacitors and Cpar/Cp, t_en, the comparator's
       thresholds and delay, the divider, i_q and the sleep current; the model starts from
       VIN - VD; one wake function (meas.wave.wake_us) for model and transistors; each transfer
       ends at the drop that the device's law reaches over the half period (design failures,
       Model)
     - row model_wake (command bench model)
     - met: 3.92 / 1.82 / 9.54 % at tt / slow / fast (model 3.81 / 5.12 / 2.81 us against the
       transistors' 3.67 / 5.22 / 2.57 us, extracted core)
   * - R7
     - fast, end of wake: VOUT first regulated ~5% high
     - medium
     - compensated divider, each segment of the tapped top pair compensated
     - divider block bench (5.8 to 6.2 V step)
     - met: within 0.17-0.66 mV of the DC ratio 50 ns after the step (budget 1 mV)
   * - R8
     - CI time with ~75 whole-circuit runs
     - low
     - one ngspice thread a run, saved nodes on a 0.5 ns grid
     - ``.ci/run`` on a clean clone
     - met: ``.ci/run`` 17.4 min on a clean clone, 8 cores, empty HOME (2026-12-25; README)
   * - R9
     - efficiency at tt with 0.15 mA: 24.2%
     - medium
     - input-current budget <= 0.14 mA
     - rows input_current, efficiency (stretch)
     - met: 0.131 mA, 27.8% at tt, 20 uA (the comparator's second cut draws ~1.2 uA more)
   * - R10
     - D2 at every burst start: 2 dV - VD ~ 5.7 V unloaded at tt
     - high
     - none needed: in regulation the bursts load every stage
     - rows oxide_run, oxide_off, worst device printed
     - met: worst 4.25 V in regulation, 3.78 V at EN falling, 4.25 V on rewake (fast; limit 5.5)
   * - M1
     - MIM capacitors above the kit's 5 V rating (no row checked a capacitor)
     - high
     - project rows mim_run, mim_off; C2 and C3 as stacked series pairs; the divider's top
       capacitor tapped at 3/5 VOUT; no VOUT MIM to VSS
     - rows mim_run, mim_off, rewake_mim
     - met: every MIM at most 3.6 V (VIN)
   * - R11
     - corners not closed until each block has run at the crossings of the ranges
     - medium
     - every block's shortest bench, and reg (0, 20, 40 uA) and off, at ten crossings
       (``make crossings``: the table "Crossings of the ranges"); what they found is X1-X4
     - ``python3 sweeps/crossings.py`` (not signed off)
     - run; findings X1-X4. Rerun of 2026-12-25 after the R13 mend: regulated at every
       crossing and load, every row met but jn_run (0.53-0.68 V)
   * - R12
     - no bench re-enables mapump
     - medium
     - ``benches/rewake.sp``: EN falls inside the bias-ready window and rises 1 us later, then
       falls while regulating and rises 0.3 us later with VOUT part-discharged
     - rows rewake_function, rewake_oxide, rewake_dnw, rewake_mim at every corner, 0 and 20 uA
     - met: regulated after both re-enables at every corner, 0 and 20 uA; worst oxide 4.25 V,
       deep n-well +0.0019 V, MIM 3.65 V
   * - R13
     - clkdrv's feedback nodes pan, pbn at VIN + 0.85 V and VSS - 0.2 V (fast): drain
       junctions forward-biased beside the core
     - high
     - clkdrv's feedback through a delay node that drives only a two-inverter buffer (design
       failures, item 10); junction figure vjn_max_v over every rail-bodied device; then the
       floating stack and latch nodes that the rows found: PMOS gate capacitors on clkdrv's s0a,
       sa, sb3, pwrdown's x and enb, the comparator's ns13, XMN0E at 1/0.5 (item 15)
     - clkdrv and pwrdown block benches (jn_max_v); rows jn_run, jn_off
     - pan and pbn mended (block bench 0.10-0.11 V); jn_off **met**: 0.20 / 0.24 / 0.18 V at
       tt / slow / fast, mismatch included, and 0.17-0.26 V at every crossing; jn_run
       **unmet**: 0.667 V (tt; 0.53 slow, 0.66 fast) from the core (X2) and clkdrv's sb1/sb2
       (0.36-0.40 V, X1); pending
   * - R14
     - the stacked C2/C3 MIMs' shared plate has no DC path: over seconds its level is set by
       leakage, not by the capacitive split of a 31 us run
     - medium
     - none needed: one MIM passes 5 V only at a leakage ratio of 9.9:1 or more (6.0:1 with the
       stack held at its peak), above the 3:1 bar; see "R14: the stacked plate" below
     - ``benches/blocks/stack_plate.sp`` at tt, slow, fast, 0 uA (schematic)
     - answered; stacks kept, no DC path added
   * - R15
     - Magic extracts a deep n-well as capacitance, not ps2dn: LVS reported the schematic's
       ps2dn instances as missing, and the dnw rows found pockets only by them
     - high
     - the ps2dn instances leave pump_core's schematic (the junction is the extraction's
       capacitance, 32-34 fF a pocket); meas/stress.py finds each pocket from its
       isolated-body nfet, and a row counts them
     - ``signoff run signoff/pump_core.toml`` (LVS); row dnw_pockets (9 of 9, reg, 0 and
       20 uA, every corner); flat-netlist test case in the measurement tests
     - met: LVS match; 9 pockets found on the extracted core at every corner. The extracted
       core no longer models the junction's conduction: the dnw rows show it never
       forward-biases
   * - C1
     - clkdrv: pump_on or en_h rising 0.4-1.0 ns before CLK falls (or 0.75-1.0 ns before it
       rises) gives a phase runt and an overlap of 1.4-2.1 V, gap down to -1.5 ns (tt, slow,
       fast); a 5 ns low pulse of en_h in mid-pa races ng's fall against the NAND4's direct
       enable
     - medium
     - the third cut (reviewed first, S1-S10): pump_on and en_h reach the phase gates only
       through latches clocked by CLK, so a phase is a whole half period or nothing
     - ``benches/blocks/clkdrv_enable.sp`` (cases pon_r_*, en_r_*: sweep and bisection of the
       enable instant; c5_en_w5); the figures in this row are the second cut's, from the former
       review decks rv_rise_clkfall_fine, rv_rise_clkrise_fine and rv_glitch (removed with the
       third cut); the clkdrv block bench's slow pump_on rise at CLK's rise (4.91 us)
     - met (third cut, schematic): overlap at most 0.0017 V at tt, slow, fast over every
       enable instant swept and bisected, shortest whole phase 46.5 ns; the ten crossings in
       the crossing table (``make crossings``). Second cut, for the record: up to 2.5-2.7 V
   * - C2
     - clkdrv: en_h falling while pump_on is low (shutdown while the comparator is idle) takes
       the NAND3 stack node s0a to -0.56 V (tt), -0.64 V (ss, 3.6 V, -40 C)
     - medium
     - XMN0E at 1/0.5 (a quarter of the channel charge) and a 12 fF PMOS gate capacitor on s0a
       (design failures, item 15); a clamp gated by not pump_on was tried and bypassed CLK
     - clkdrv block bench (jn_c2_max_v, en_h falling with pump_on low at CLK low and high);
       ``benches/blocks/clkdrv_enable.sp`` (cases c2_*; second-cut figures from the former
       review deck rv_enfall); row jn_off
     - met: 0.19 / 0.19 / 0.17 V (block bench, tt / slow / fast); jn_off met
   * - C3
     - clkdrv: en_h and pump_on falling together: NAND4 stack node sb3 at -0.53 V (slow)
     - medium
     - a 47 fF PMOS gate capacitor on sb3 (item 15)
     - ``benches/blocks/clkdrv_enable.sp`` (cases c3_*; second-cut figures from the former
       review decks rv_enfall and rv_glitch)
     - met: 0.09-0.17 V (tt, slow, fast)
   * - C4
     - clkdrv: non-overlap gap 5.59 ns at ss, 3.0 V, 125 C, low res and cap (budget 2-5 ns)
     - low
     - the third cut's delay PMOS at L = 1.55 instead of 2 (review S9)
     - clkdrv block bench and enable bench at the crossings (``make crossings``)
     - met: gap 2.09-4.78 ns over the ten crossings (first build of the third cut; the landed
       block's in the crossing table), 3.09-3.38 ns at tt, slow, fast
   * - C5
     - clkdrv: a 1 ns low glitch of pump_on or en_h during pa takes sb1 to -0.31/-0.34 V (tt,
       slow)
     - low
     - the third cut has no NAND4: pulses of pump_on reach the phases only through the latches;
       en_h's pulses clear them (a phase cut short, never a runt)
     - ``benches/blocks/clkdrv_enable.sp`` (cases c5_*; second-cut figures from the former
       review deck rv_glitch)
     - met (third cut): worst junction of the bench 0.197 / 0.199 / 0.231 V (tt / slow /
       fast), overlap at most 0.0017 V; second cut 0.30 / 0.32 / 0.24 V
   * - X1
     - a runt of the gated clock (pump_on or en_h falling within ~3 ns after CLK's rise, pb
       active) floats clkdrv's NAND2 stack node sa: -0.45 V (block bench, tt), -0.51 V (whole
       circuit)
     - medium
     - four attempts recorded (design failures, item 13); the fourth kept: a 35 fF PMOS gate
       capacitor on sa
     - clkdrv block bench, runt cases at 5.11 and 5.41 us; ``benches/blocks/clkdrv_enable.sp``
       (cases x1_*); row jn_run
     - sa mended (block bench 0.17-0.19 V with the runts); the NAND4, whose sb1/sb2 stayed at
       0.36-0.40 V in the whole circuit, is gone in the third cut: jn_run met (README's results;
       the clock driver's part at most 0.286 V over the mismatch samples)
   * - X2
     - every pump start: the stage-2 bottom plates k2 dip to -0.64/-0.66 V (F2's NMOS drain
       junction) while D2 empties C2 into C3
     - medium
     - four attempts recorded (design failures, item 12); the probe that placed the dip at F2's
       hand-over was wrong (R19 and item 12's correction); fixed by the drivers sized apart
       (R19, item 24)
     - row jn_run; core start-up bench ``benches/blocks/core_start.sp``
     - answered by R19
   * - X3
     - at 125 C crossings (sf 3.6 V, ss 3.0 V with low res and cap, ff 3.0 V and 0.8 uA) the
       head switch's gate edge at EN kicks vin_sw, and with it the pockets of DB and both D0,
       to -0.09 V at 0 uA; the bench's ideal load sink also held VOUT and every pump node at
       -0.05 V in sleep at 40 uA (-0.14 V in all)
     - high
     - CD, a 1 pF MIM from vin_sw to VSS on the core's axis (drawn, LVS clean); the benches'
       load draws its current only while VOUT is above VSS, as a gate's load does
     - reg at the crossings (``make crossings``); rows dnw_run, rewake_dnw
     - met: deep n-well at least -0.0045 V at every crossing (sf, 3.6 V, 125 C) and +0.0019 V in
       the signoff run
   * - X4
     - reg at ff, 3.6 V, -40 C, high res and cap, 40 uA: vox_max_v 6.26 V on clkdrv's XMNA2, its
       floating stack node sa at 5.6 V after a runt
     - low
     - a numerical artefact of the floating node: the same run with reltol = 1e-4, or with a
       0.1 ns step limit, keeps sa at or below 3.07 V (0 uA with reltol = 1e-4: 4.28 V, on a
       core transfer device); sa's capacitor (X1) removes the floating node
     - the crossing run (``make crossings``)
     - met: oxide at most 4.28 V at every crossing in the rerun of 2026-12-25, default
       tolerances

   * - K1
     - comparator second cut: a 1.5-3 ns low pulse of en_h with pump_on high; pump_on came back
       4 ns after it with the bias down (slow), a false 20 ns pulse at tt
     - medium
     - MPD7 parks d7 at VIN while disabled; MRR 4/0.5 restarts the ready timer within the pulse
     - ``benches/blocks/comparator_glitch.sp`` (tw = 1.5 and 3 ns)
     - met: pon_after_v 3.02 V before the mend, below 10 uV after (tt, slow); rdy restarts
   * - K2
     - comparator window under mismatch at fs, 3.0 V, -40 C, IBIAS 1.2 uA
     - medium
     - the bench read the pin vfb in the nanoseconds of the output's own kick: thresholds are
       now read on the ramp's source (item 21). Read quasi-statically (0.1 mV/us, the slew of
       vfb at 0 uA is ~1.5 mV/us) the window was 4.57 mV at slow without mismatch (item 22):
       tail 7 units, pair 52/2 and bias units of four times the area centre it and halve its
       mismatch spread (item 23)
     - ``benches/blocks/comparator_window_static.sp`` ``--corner fs_3v0_m40 --ibias 1.2e-6
       --seed 1..10``, and at slow, ss_3v6_m40, ff_3v0_125 (seeds 1..10); block note
       "comparator: second cut", section "The quasi-static window"
     - met (schematic): 5.371-5.826 mV at fs 3.0 V -40 C, IBIAS 1.2 uA; 5.034-7.782 mV over the
       two ends with mismatch; 5.25-7.55 mV over the corners and crossings without; the 3 mV/us
       bench reads up to 8.4 mV at the hot corners (slew, not hysteresis)
   * - K3
     - comparator bias-ready time at ff, 3.0 V, 125 C with mismatch
     - low
     - recorded: the MPR:MPB0 ratio rests on single units
     - comparator block bench, ``--corner ff_3v0_125 --seed 1..10``
     - met with 4 % margin: 0.312-0.344 us (floor 0.3 us)
   * - K4
     - junctions at ff, 3.6 V, -40 C, high res and cap, through re-enables (schematic core):
       nd 0.25 V above VIN, pump_on 0.22 V below VSS
     - low
     - none: inside 0.3 V; the rewake bench has no junction row (jn_run covers the pump
       start at every corner on the extracted core)
     - the reviewer's copy of the rewake bench at that crossing (not committed)
     - recorded; not rerun on the extracted core
   * - K5
     - comparator delay at ss 3.6 V 125 C (74.6 ns) and fs 3.6 V 125 C with IBIAS 0.8 uA
       (73.9 ns), points missing from the block note's crossing table
     - low
     - recorded in the block note
     - comparator block bench at those points
     - met (<= 80 ns)
   * - K6
     - the plan's comparator row reads "cross-coupled NMOS load for hysteresis"; the second
       cut takes its window from a steered bias unit, the cross-coupled load (alpha = 3/4)
       giving gain only
     - low
     - recorded below, "Where the design departs from the plan"; the specification's "PMOS-input
       pair and cross-coupled load" still holds
     - reading
     - recorded
   * - R19
     - wake at tt, 20 uA, extracted core: k2 reaches -0.638 V (ladder A) and -0.665 V (ladder B)
       at the ladder's own phase falling, while F2's NMOS holds it: F3's fall current runs
       C3-D2-C2 into F2's hold (and k2's fall C2-D1-C1 into F1's)
     - high
     - each stage's fall sized against the hold below it (sizing only, drawn with the netlist):
       F1's NMOS 40 um, F2's 24 um on a 1 um pre-driver PMOS (slowed fall), F3's 4 um (design
       failures, items 12 and 24; block note "pump_core", section Drivers); efficiency at tt,
       20 uA 27.79 -> 26.60 % (stretch row 25 %)
     - core start-up bench ``benches/blocks/core_start.sp`` (tt, slow, fast, gap 2-5 ns, 0 and
       20 uA); row jn_run; ``signoff run signoff/pump_core.toml`` (DRC, LVS, layout fault)
     - met in the core: its part of vjn_max_v 0.126 / 0.100 / 0.147 V at tt / slow / fast
       (``signoff sim signoff/mapump.toml reg --corner C --at iload=20u --samples 0``, extracted
       core); start-up bench at most 0.176 V; jn_run met: at most 0.286 V over every run and
       mismatch sample of ``signoff run signoff/mapump.toml``
   * - R20
     - wake inrush: VIN's current peaks at 13.9 mA at tt as the ladders first pump
     - low
     - the reg bench's post-script prints the wake's peak and mean VIN current
       (iin_wake_peak_ma, iin_wake_avg_ma, from EN's rise over the wake), and the datasheet
       gives them at each corner and load, each naming its run
     - measurement test (``tests/test_meas.py``) and datasheet reader test; the reg runs of
       ``signoff run signoff/mapump.toml``
     - recorded: datasheet section "Wake-up current": peak 14.0 / 11.7 / 15.7 mA, mean 0.52 /
       0.43 / 0.62 mA over the wake (tt / slow / fast, 20 uA; ``signoff run signoff/mapump.toml``)
   * - S1
     - third-cut plan: the latches race the phase gates at the latch's opening edge (latch
       output 0.08-0.22 ns after the gate clock closed, reviewer's sketch)
     - medium
     - latch A transparent only while ck and ckl are both low (NOR), latch B only while both
       are high (AND); each latch clock's opening edge slowed
     - ``benches/blocks/clkdrv_enable.sp`` (latch margin, floor 0.3 ns)
     - met: 0.52 / 0.60 / 0.48 ns at tt / slow / fast (schematic); crossings in the crossing table
   * - S2
     - the plan's four-term ripple budget with the loop delay grown by T/2: 236 / 184 / 299 mV
       (tt / slow / fast) against the plan's 200 mV
     - medium
     - restated with measured terms plus (I_burst + Io) T/2 / C_L (block note "clkdrv",
       section on the ripple budget; sizing note): 157 / 112 / 184 mV
     - reg bench, row ripple (250 mV) at every corner and crossing
     - met: ripple in the README's results table and the crossing table
   * - S3
     - latch B has no defined state in sleep
     - medium
     - both latches cleared while en_h is low (NMOS on each storage node, gate enl)
     - ``benches/blocks/clkdrv_sleep.sp --param lst=1`` (latches started at VIN)
     - met: park_sleep_v ~2e-7 V, i_sleep 2.86 nA at fast
   * - S4
     - parking on en_h falling took up to T/2 and needed CLK running
     - medium
     - the clear parks both phases at once, with or without CLK
     - ``benches/blocks/clkdrv_nov.sp`` (t_enoff); off bench
     - met: 1.21 / 1.09 ns at tt / fast; rows discharge and jn_off in the README's results
   * - S5
     - clock current while enabled (5.6-7.0 uA in the reviewer's sketch; the second cut drew
       nothing when idle)
     - low
     - minimum clock tree, ck gated by en_h alone; figure printed by the enable bench
     - ``benches/blocks/clkdrv_enable.sp`` (i_en_idle_ua); rows iin_20u and efficiency
     - recorded: 5.33 / 4.42 / 6.47 uA (tt / slow / fast); iin and efficiency in the README's
       results table. The model's VIN current does not carry it yet (block note, Open points)
   * - S6
     - the self-timed stop (cke = en_h OR ea OR eb) ends one order of events with a ~1 ns ck pulse
     - low
     - gone with S3's clear: cke = en_h
     - ``benches/blocks/clkdrv_enable.sp`` (case en_r_fall)
     - answered
   * - S7
     - stack and latch nodes past the rails in the plan's structure (-0.77 V, +0.39 V in the
       sketch)
     - high
     - latch feedback as inverter + transmission gate; clear as a clamp; feedback, gate clock
       and enable ordered from the drain end with a keeper under the enable; gate capacitors
       on slow nodes and on the NOR's stack node ml
     - ``benches/blocks/clkdrv_enable.sp`` and ``clkdrv_nov.sp`` (jn_max_v, every node); rows
       jn_run, jn_off
     - met: 0.197 / 0.199 / 0.231 V (tt / slow / fast), 0.220 V at sf 3.6 V 125 C; jn_run and
       jn_off in the README's results table
   * - S8
     - metastability: a capture near a latch's metastable point can leave a short phase
     - low
     - gate clock twelve inverters (~2 ns) after the latch clock; the first build's six left a
       0.55 ns pa pulse at sf, 3.6 V, 125 C (design failures, item 31)
     - ``benches/blocks/clkdrv_enable.sp`` (sweep and bisection of each enable instant)
     - met: no late resolution, shortest whole phase 46.3-46.8 ns at tt, slow, fast and sf,
       3.6 V, 125 C
   * - S9
     - non-overlap gap 2.40-5.56 ns over the crossings (C4)
     - low
     - delay PMOS L 2 -> 1.55 um
     - clkdrv benches at the crossings
     - met: see C4
   * - S10
     - sleep leakage of the added devices; the wake one period later
     - low
     - L = 1 on every NMOS that can sit off alone across VIN in sleep
     - ``benches/blocks/clkdrv_sleep.sp``; rows sleep and wake
     - met: 2.78 nA at fast (pon = 0; budget 10 nA); sleep and wake rows in the README's results
   * - R21
     - CI took 132 minutes on a clean clone (7,944 s, other ngspice runs sharing the cores for
       about 50 of them), past the 120 minutes after which a landing is refused; the reg deck's
       step was capped at its 0.5 ns print step
     - high
     - the step limit set apart from the output grid (``tran 0.5n 31u 0 TMAX``), chosen against
       a reference (R26, P1-P3); the lean clock driver (P4) is the other lever, left to its own
       issue
     - the proof's grid (``make grid``: generated table "The proof's grid"); side-by-side timing
       (``python3 sweeps/timing.py``: generated table "The reg bench's cost, side by side"); CI
     - partly answered: on the third cut no cap coarser than 0.5 ns held (the clock driver's
       floating stack node sa1 read 5.53 V of oxide at 1 ns); on the fourth cut the decks take a
       1 ns cap with chgtol 1e-15 C and 0.1 ns after EN's edges (one miss in the proof's grid: a
       ripple burst at fast), and the reg bench at tt, 20 uA is 1.21 times cheaper than at
       9fe37da (136.0 s against 164.6 s side by side; 2.5 times asked, not reached: design
       failures, item 39). CI's time is in the README
   * - R22
     - the README's CI time (42.0 minutes) was measured with the cores shared
     - low
     - CI timed alone on a clean clone, with the machine and the sum of ngspice's CPU time
       (every whole-circuit deck prints ``rusage all``)
     - README, section on set-up and commands
     - answered by this landing's CI run (README)
   * - R23
     - ripple at fast 158 mV (121 mV before the third cut); efficiency 27.1 % (27.8 %): the
       synchronised gate's T/2 and its gate clock's 5.3 uA
     - low
     - no row fails; the model's loop delay and VIN current, and a clock driver that does not
       switch while gated off, are the lean clock driver's and the fail-safe issue's
     - rows ripple and efficiency
     - partly answered by the fourth cut: enabled with pump_on low it draws 5.80 / 4.71 / 7.38 uA
       at tt / slow / fast (third cut 5.33 / 4.42 / 6.47), pumping 12.7 / 10.7 / 15.4 uA (15.2 /
       12.5 / 18.7); the settling delay and the latch clocks still switch while pump_on is low
       (review L16). Efficiency at tt, 20 uA: 26.95 % at the 0.1 ns reference (third cut's
       26.75 %), 26.82 % with the decks' setting (the proof's grid). The model's VIN current is
       the fail-safe issue's
   * - R24
     - clkdrv.spice's device comments carry the history of its failures (34 lines over 160
       characters)
     - low
     - one short reason a device, the history in the failure notes
     - the lean clock driver's review
     - answered: one reason a device, no line over 160 characters; the history in design failures,
       items 25-38
   * - R25
     - sizing/tables/driver.csv no longer described the split drivers; the clock driver's two
       benches repeated one junction node list
     - low
     - the table and its generator's part removed (the first-cut note records the single size as
       superseded); one include (``benches/blocks/clkdrv_nodes.inc``) for both benches
     - ``benches/blocks/clkdrv_nov.sp`` and ``clkdrv_enable.sp`` at tt before and after: every
       figure identical
     - answered
   * - R26
     - every stress figure was a maximum over the 0.5 ns grid of ``.options interp``, which drops
       the computed points at the edges
     - medium
     - the decks write every computed point; peaks from the computed points, means weighted by
       time, the wake's trend fit on a uniform grid resampled from them (P5); a reference per
       point with a 0.1 ns cap over the whole run
     - the proof's grid: reg at tt, slow, fast (20 uA), at the worst mismatch seed (tt, 20 uA,
       seed 5) and at the ten crossings (40 uA), off at ff 3.6 V -40 C high res and cap, rewake at
       tt, slow, fast (20 uA); extracted core
     - answered, no row missed by a reference: the reference reads worse than the signed-off grid
       on oxide, up to 4.658 V against 4.529 V (D2 of ladder B, vgd, ss 3.6 V -40 C, 40 uA), and
       on the deep n-well, down to -0.0168 V against -0.0045 V (pocket of ladder A's D0, 5 ns
       after EN rises, sf 3.6 V 125 C, 40 uA; limits 5.5 V and -0.05 V); it reads the junctions
       lower (0.19-0.25 V against the grid's 0.16-0.29 V)
   * - R27
     - the load switch's gate sees all of VOUT (up to 6.24 V) while its source is held low, over
       the 5.5 V of a 5 V gate
     - medium
     - the datasheet states the exposure (t = C_load x 0.74 V / I_switch, arithmetic) and what the
       integrator adds (a gate-source clamp, or a switch whose gate is rated for VOUT)
     - datasheet, section "Application: the load switch's gate"
     - answered; a source-referenced clamp stays a candidate mode
   * - L1
     - fourth-cut plan: phase gates' stack with the enable at the drain end and the clock at the
       VSS end, no keeper: pbn falling onto stack nodes left floating at VSS by hi's fall
       (-0.67 to -0.78 V, reviewer's sketch)
     - high
     - the third cut's order kept: feedback at the drain end, clock in the middle, enable (L = 1)
       at the VSS end with its 1/0.5 keeper
     - ``benches/blocks/clkdrv_nov.sp``, ``clkdrv_enable.sp`` (jn_max_v with its node)
     - answered: built so; stack nodes at most 0.18 V at tt (block bench, 0.1 ns cap)
   * - L2
     - a coarse step misreads the floating nodes (idle stack node -0.214 V at 0.02 ns, -0.300 V at
       0.5-1 ns)
     - high
     - L1; every candidate judged against 0.1 ns references on the new netlist
     - the proof's grid on the fourth cut
     - answered: the decks take chgtol 1e-15 C, a 1 ns cap and 0.1 ns after EN's edges (design
       failures, item 38)
   * - L3
     - t_s with MIM loads follows the res/cap corner: 1.79 ns at ff 3.6 V -40 C rc low, 5.72 ns at
       ss 3.0 V 125 C rc high, pairings the crossings do not run
     - high
     - the settling delay rebuilt as inverter + poly resistor + MOS gate capacitors (design
       failures, item 35)
     - ``clkdrv_nov.sp`` at ff 3.6 V -40 C (rc low) and ss 3.0 V 125 C (rc high), the extreme
       pairings
     - answered: see the block note's figures
   * - L4
     - sf and fs at 3.6 V, 125 C with low res and cap not run
     - medium
     - the enable bench (every bisection, both latches, the 5 us case) run there
     - ``clkdrv_enable.sp --corner sf_3v6_125 --rc low`` and ``fs_3v6_125 --rc low``
     - answered: block note's figures
   * - L5
     - the benches still judged the third cut's gate clocks (ckl, ckbl), skipped unknown families
     - high
     - gate clocks hi (pa) and lo (pb); every family judged, an unknown or missing one fails; node
       lists from the subcircuit
     - ``clkdrv_enable_judge.py``
     - answered; the node lists are checked against the netlist by hand (no generator)
   * - L6
     - the bisection stopped at a varying distance (0.5-3 ps)
     - medium
     - bisection to a fixed 1 ps
     - ``clkdrv_enable.sp``
     - partly: the bisection stops at 1 ps everywhere; no fit of the latch's time constant
   * - L7
     - a runt below VIN/2 is invisible to 50 % counts
     - medium
     - runt_max_v (largest pa or pb in a half with no whole phase) and outcomes counted at 10 %
     - ``clkdrv_enable.sp``
     - answered: block note's figures
   * - L8
     - an en_h low pulse shorter than t_s lets hi rise again at once, with no settling time
     - medium
     - en_h low resets the settling delay (y1, y2) at once: t_s restarts at each return of en_h
     - ``clkdrv_enable.sp`` (en_h pulses of 1-5 ns)
     - answered in the circuit; the width of en_h's low pulse is not bisected (pulses of 1, 2.5,
       5 ns are benched)
   * - L9
     - the plan did not carry the stack-node capacitors (ml, sh, se)
     - medium
     - ml gone (lo from a NAND and an inverter); sh and sl 5 fF MIMs; se a keeper (design
       failures, item 34)
     - block benches (jn_max_v)
     - answered
   * - L10
     - no en_h high pulses; en_h rising only with pump_on high
     - medium
     - en_h high pulses of 1, 2.5, 5 ns near both CLK edges, pump_on high and low; the en_h
       sweeps with pump_on low too
     - ``clkdrv_enable.sp``
     - answered: block note's figures
   * - L11
     - CLK stopped high or low not benched
     - medium
     - ``benches/blocks/clkdrv_clkstop.sp``: stops of 5 us, pumping and idle, pump_on and en_h
       edges in a stop, restart, a 1 us ramp; the note says that a stopped CLK holds the running
       phase
     - ``clkdrv_clkstop.sp`` at the corners and crossings
     - answered for stops (every restart whole, gaps 3.18-4.23 ns); a 1 us CLK ramp overlaps the
       phases by 0.146-0.240 V at 3.6 V, 125 C (lo decoded from the clock NAND's own output):
       listed miss, carried to the fail-safe issue
   * - L12
     - crowbar current of the RC ramps (1.1-1.8 uA)
     - medium
     - restoring inverters at L = 1, hi and lo drivers 1.5 um, clock devices 2 um, 5 fF MIMs
       (design failures, item 36)
     - scratch deck with a supply a section
     - answered: 5.81 uA enabled and idle at tt (third cut 5.75 uA), pumping 13.4 uA (16.3 uA)
   * - L13
     - the merge loads the latch clocks; a slow lo closes latch A late
     - medium
     - lo from an inverter (mirror image of hi), both 1.5/1.5 um
     - ``clkdrv_enable.sp`` (latch margin, late resolution)
     - answered: block note's figures
   * - L14
     - leakage of eb's device and the delay's switch in sleep
     - low
     - L = 1 where an NMOS sits off alone across VIN
     - ``clkdrv_sleep.sp`` at fast
     - answered: block note's figures
   * - L15
     - overlap rests on t_s alone
     - low
     - stated in the note; 10 % gaps printed
     - ``clkdrv_enable.sp``
     - answered
   * - L16
     - hi and lo switch both phase gates' clock inputs while idle
     - low
     - recorded: inherent in the merge, counted in the enabled idle current
     - block note, "What switches"
     - recorded
   * - L17
     - the 5 us case costs 15 times a short family
     - low
     - swept only near the short family's metastable point, then bisected; timed
     - ``clkdrv_enable.sp``
     - answered: block note
   * - J1
     - a jam latch (the change proposed for the xaf kick) writes a 1 within 0.06-0.12 V of the
       storage inverter's threshold at 125 C; a feedback NMOS 1.3 times stronger sticks
     - high
     - not built: the fourth cut keeps its transmission-gate latch
     - review by reading and latch-alone runs
     - answered (not built)
   * - J2
     - the jam latch writes a 1 slowly (0.72 ns at ss 3.0 V -40 C)
     - medium
     - as J1
     - as J1
     - answered (not built)
   * - J3
     - the jam latch's regeneration time constant grows by 1.3-1.6 times
     - medium
     - as J1
     - as J1
     - answered (not built)
   * - J4
     - kickback onto e while a jam latch is written
     - low
     - as J1
     - as J1
     - answered (not built)
   * - J5
     - the kick moves to xa, held only by the weak feedback device
     - low
     - as J1
     - as J1
     - answered (not built)
   * - J6
     - the xaf kick is a step-cap artefact (0.165 V at 0.1 ns); a gate capacitor or a finer
       step is the smaller fix
     - high
     - feedback inverters 0.84 um, and the decks' chgtol and EN windows (L2)
     - the proof's grid on the fourth cut; design failures items 37, 38
     - answered
   * - J7
     - the comparison was not like for like (no 0.2 ns figure, tt alone)
     - low
     - the grid's table gives every point
     - the proof's grid
     - answered
   * - P1
     - settings judged against figures blind to sub-0.5 ns peaks
     - medium
     - every setting judged one-sided against the 0.1 ns reference
     - the proof's grid
     - answered
   * - P2
     - an output that stops early still gives figures (a 5 ns cap with ``interp`` lost the last
       10 us)
     - medium
     - the post-scripts (and the model bench's transient runs) refuse a run whose last point is
       not the deck's stop time; the grid's table and the timing table give each run's points
     - ``tests/test_meas.py`` (a run that stops short is refused)
     - answered
   * - P3
     - a numerical change judged together with a redesign, at tt alone, on one pair of runs
     - medium
     - chosen on the landed netlist alone; tolerance a tenth of the row's smallest margin over
       every old and reference run; the worst mismatch seed and the 40 uA crossings; the loop's
       figures over the reg and rewake benches
     - the proof's grid
     - answered: no cap is taken. 1, 2 and 5 ns miss at two to six points (the deep n-well's dip
       at wake, junctions, and at 2 and 5 ns a burst moved by a whole cycle); 0.2 ns misses two
       junction figures; the signed-off 0.5 ns cap, with every computed point, misses one (the
       deep n-well at sf 3.6 V 125 C, 40 uA: -0.0134 V against -0.0168 V, 1.02 tolerances) and
       stays. The junction figures move with the step by up to 0.09 V, against tolerances of
       0.8-1.5 mV
   * - P4
     - a settling delay that is not an inverter chain could slow one edge of ck or stop while
       gated off
     - medium
     - about 2 ns on both edges, running on every CLK edge while en_h is high
     - the lean clock driver's enable bench (``benches/blocks/clkdrv_enable.sp``): both latches
       bisected to 1 ps at tt, slow, fast, the ten crossings and sf and fs at 3.6 V, 125 C with
       low res and cap, and again after 5 us gated off
     - answered by the fourth cut: the settling delay is an RC of poly resistors and MOS gate
       capacitors, the same on both of ck's edges (gap 3.17-4.24 ns on the enable bench, 2.61-4.84
       ns over the extreme res/cap pairings), running on every CLK edge while en_h is high; no
       late resolution anywhere, latch margin 3.28-4.67 ns, shortest whole phase 45.2-46.1 ns,
       the 5 us family's metastable points within 0.4 ps of the short family's (block note
       "clkdrv"; schematic). The bench cannot run at sf, 3.0 V, -40 C (part 1's step collapses;
       listed miss)
   * - P5
     - without ``interp`` the points crowd into bursts and move an unweighted fit
     - medium
     - the wake's trend fit on a uniform 0.5 ns grid resampled from the computed points; means
       weighted by time; peaks on the computed points
     - ``tests/test_meas.py`` (points crowded into bursts give the wake and trend of their
       resampled grid; an unweighted fit over them does not)
     - answered
   * - R16
     - every sleep at fast: the IBIAS pin sank 1.2 uA (1.2425 uA in all, against 1 uA)
     - high
     - the pin's switch MNIB and the pull-down MNIBR cut the bias diode asleep
     - row sleep_current (IBIAS from a PMOS mirror); fault ibias_pin_never_cut
     - met: 0.019993 uA at fast
   * - R18
     - VIN removed with EN high, or with EN: VOUT stays charged, MNT's oxide over 5.5 V
     - high
     - rule of use: the datasheet's power-down sequence; no lockout built
     - block note "mapump: top level", Enable sequence
     - open (lockout not built)
   * - R28
     - the datasheet's wake and bias-start figures hold for 1 pF on IBIAS, unstated; the pins
       table allows 0-5 pF
     - low
     - stated beside the rows and in the Enable sequence
     - comparator block note, section "The IBIAS cut"
     - answered (documents)
   * - B1
     - the pin's capacitance, charged to the source's compliance asleep, lifts nbias at EN's
       rise and the ready timer ends before the bias settles
     - high
     - the bias hold: MPE1 keeps pbias at VIN for t_d ~0.4 us after en_h rises
     - ``benches/blocks/comparator_tran.sp`` (1 pF on the pin; ``--param cpin=0`` and ``5p``)
     - answered at 1 pF (ready 0.865-1.590 us, nbias settled at rdy); from ~2 pF up the timer
       counts a bias above its level (N2)
   * - B2
     - the bias starts from 0 V at every wake: the ready time misses the block's 0.3-0.8 us
       budget and the plan's start sequence of <= 1 us
     - medium
     - none in this issue: the block's budget is restated as 0.3-3 us and the plan's start
       budget recorded as missed; the wake row keeps its margin
     - row wake; block note "comparator: second cut", section "The IBIAS cut"
     - open (plan's start budget missed); wake met (6.018 us at slow, 20 uA, CI of 624cd7f)
   * - B3
     - the re-enable bench's edges fell inside the longer start
     - medium
     - edges retimed (1, 1.15, 2.15, 11.15, 11.45 us; 30 us run), the grid's rewake case with it
     - ``benches/rewake.sp``, ``benches/grid/rewake_step.sp``
     - answered
   * - B4
     - the kit mirror that feeds IBIAS changes the mismatch draws and delivers 1.2-1.9 % more
       than its reference
     - low
     - kept: the specification's check names a PMOS mirror on VIN
     - ``benches/ibias.inc``
     - answered (on-current ~1.6 % higher, window unchanged)
   * - B5
     - asleep the pin is high-impedance and rises to the source's compliance: MNIB's
       gate-drain sees the pin's voltage, and "the IP always gives it a path to VSS" is no
       longer true
     - medium
     - MNIB and MNIBR are 5 V devices; the pins table asks for a compliance of at most 5.5 V
     - rows oxide_run, oxide_off (source at VIN); block note "mapump: top level", pins
     - answered for a source at VIN; a higher compliance is a rule of use
   * - B6
     - the model's i_sleep and i_q counted VIN alone
     - low
     - the model bench adds the pin's current to both and to the transistors' input current
     - ``meas/model_bench.py``; row model_wake
     - answered
   * - B7
     - sound points: the cut itself, equal units, the hysteresis and the timer kept
     - none
     - none
     - the block bench
     - noted
   * - N1
     - EN toggled 0.2/0.2 us x 15: each short sleep throws nbias's charge away, and the last
       start takes 3.256 us at slow with 1 pF on the pin, 6.037 us with 5 pF (block budget 3 us)
     - medium
     - not built: a start current into nbias during the hold (design failures, item 44); the
       whole circuit then passes 5.7 V 10.618 us after the last rise (slow, 20 uA, 5 pF,
       scratch; the wake row's own measure not read)
     - scratch decks (block note "comparator: second cut", section "The IBIAS cut")
     - open (block budget missed; the wake row as specified met)
   * - N2
     - 5 pF on the pin: nbias 23-31 % above its level at rdy; 20 pF: MPE1 fights MNB1, VIN
       35-49 uA through the hold, ~250 uA for ~0.8 us after it (fast)
     - medium
     - the pins table bounds the pin at 5 pF; the note and the netlist say so
     - ``comparator_tran.sp --param cpin=5p``
     - answered (bound stated; 1 pF and 5 pF run)
   * - N3
     - t_d is 0.3-0.76 us, not ~0.4 us; the 0.3 us floor rests on it at ff 3.6 V -40 C
     - low
     - ranges stated; at 5 pF ff 3.6 V -40 C high res and cap reads 0.317 us (floor 0.3 us)
     - ``comparator_tran.sp --corner ff_3v6_m40_rchigh --param cpin=5p``
     - answered (5.7 % margin at the bound)
   * - N4
     - pbias undriven between the hold's end and MNB1's turn-on: VIN + 0.164 V at slow
     - low
     - none: inside the 0.3 V junction rule; a start current (N1) would remove it
     - the reviewer's scratch deck
     - noted
   * - N5
     - the datasheet still read "sunk to VSS enabled or not"
     - low
     - regenerated from the top-level note after CI
     - ``make datasheet``
     - answered
   * - N6
     - comments: t_d, the 5 pF floor at ss 3.0 V 125 C (0.952 us), no bound on the pin
     - low
     - ranges and the bound stated in the netlist, the block and top-level notes
     - text
     - answered

R14: the stacked plate
----------------------

Over the last 10 us of ``python3 benches/blocks/run.py benches/blocks/stack_plate.sp --corner
C --param iload=0`` (schematic), the voltage across each stack (pump node minus driver node),
mean / max in V:

====== ========== ========== ========== ==========
corner C2 ladder A C3 ladder A C2 ladder B C3 ladder B
====== ========== ========== ========== ==========
tt     2.47/4.04  4.99/5.10  3.92/4.75  3.57/5.40
slow   2.92/3.72  4.52/4.95  3.36/4.21  4.16/5.12
fast   3.70/5.19  3.94/5.60  3.20/4.84  5.09/5.84
====== ========== ========== ========== ==========

Over seconds, one MIM of a stack holds r/(1+r) of the stack's mean voltage, plus half its swing
about that mean (r the ratio of the two dielectrics' leakage resistances). The smallest ratio at
which one MIM passes 5 V is 9.9:1 (fast, C3 of ladder B). Holding the stack at its peak for the
whole time gives 6.0:1. Both are above the 3:1 bar, so the stacks stay and the plate gets no DC
path. Two effects pull the split back towards the middle: a dielectric's leakage grows with its
field, so the MIM that holds more leaks more; and the extraction adds about 4% of metal-overlap
capacitance across each MIM, with an asymmetry of about 0.4% between the two halves. At rest (EN
low) every pump node sits at VSS, so no stack holds a voltage.

Where the design departs from the plan
--------------------------------------

- **Divider.** The top capacitor is a series pair tapped at 3/5 VOUT, not a single 1:4 MIM pair,
  so each MIM holds 2/5 VOUT and the middle node has a DC path.
- **Pump capacitors C2 and C3.** Each is a stacked series pair of 5 pF (M1, R14).
- **No VOUT MIM and no clock-swing limit.** Ripple and oxide are met at every corner without
  them (R3, R10).
- **vin_sw decoupling.** A 1 pF MIM (CD) from vin_sw to VSS, not in the plan (X3).
- **Transfer devices** are w = 20 um (first-cut sizing for VOUT at 45 uA, slow); the final
  drivers are 8/16 um.
- **No ps2dn instance** in the drawn core's schematic (R15).
- **Comparator hysteresis** from one bias unit (IBIAS/6) steered into the side that holds the
  state, not from the cross-coupled load, which is at alpha = 3/4 for gain only (K6; block note
  "comparator: second cut").
- **Comparator start.** The IBIAS pin is high-impedance asleep, not a path to VSS, and the bias
  starts from 0 V at every wake: the ready time is 0.9-1.6 us with 1 pF on the pin, over the
  plan's start sequence of <= 1 us (R16, B2, B5).
