* mapump reg bench: EN rises at 1 us, regulation into 100 pF + iload, 31 us
* Figures (meas/post.py reg): regulated, vout_mean_v, ripple_mv, wake_us, iin_ma, eff_pct,
* vox_max_v, vdnw_min_v, vmim_max_v.
.include ../spice/mapump.spice
.param iload=0 t_en_on=1u t_en_width=100u
.include pins.inc
.include load.inc
* every point that ngspice computes is written, with no output grid (a fixed grid keeps only its
* own instants and drops the computed points at the edges, where the stress figures' peaks are);
* the step is capped at 1 ns apart from the print step, held to 0.1 ns over 20 ns after each EN
* edge (pins.inc), and ngspice's charge tolerance chgtol is tightened from 1e-14 to 1e-15 C so
* that its error control sees the 1-2 fF nodes of the logic: the setting that the proof's grid
* found closest to a 0.1 ns reference on the clock driver's fourth cut (block note "mapump: top
* level", the whole-circuit decks' transient); every node is kept for the stress figures
.control
set num_threads=1
option chgtol=1e-15
tran 0.5n 31u 0 1n
rusage all
set filetype=binary
write reg.raw
.endc
.end
