Design review of the plan: second round
=======================================

Cases found by reading the plan and the specification, kept here where they held, each with
what the design does about it and the check that now guards it.

Case 1: MIM capacitors above the kit's 5 V rating
-------------------------------------------------

**Held.** The kit rates cap_mim_m3_1 to 5.0 V, and ngspice models no dielectric breakdown.
The plan's optional VOUT capacitor to VSS would hold 6.0-6.24 V, and no oxide row checks a
capacitor.

- **VOUT capacitor.** The design has no MIM from VOUT to VSS. If one is ever added, it goes from
  VOUT to VIN.
- **Divider.** Its top capacitor is a series pair tapped at 3/5 VOUT, so each MIM holds 2/5 VOUT,
  about 2.5 V.
- **New rows.** Two rows of the project's configuration check every MIM against 5 V: mim_run
  (reg bench, 0 and 20 uA) and mim_off (off bench). Each is the largest |V(c0) - V(c1)| over
  every MIM of the netlist.
- **What the check found.** The upper Dickson capacitors C2 and C3 held up to 5.2 and 5.9 V in
  regulation (schematic; `signoff sim signoff/mapump.toml reg --corner fast --at iload=0
  --samples 0`, the per-capacitor maxima read from that run's waveforms). Between bursts, VOUT
  is held while the upper nodes rise towards their unloaded levels.
- **Fix.** Each of C2 and C3 is a stacked series pair of 5 pF (cap_mim_m3_2 over cap_mim_m3_1).
  With it, every MIM holds at most 3.6 V at every corner (`signoff run signoff/mapump.toml`,
  schematic).
