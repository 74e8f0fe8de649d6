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

## Bench faults met (not circuit failures, kept for the record)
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
