* mapump reg bench: EN rises at 1 us, regulation into 100 pF + iload, 31 us
* Figures (meas/post.py reg): regulated, vout_mean_v, ripple_mv, wake_us, iin_ma, eff_pct,
* vox_max_v, vdnw_min_v, vmim_max_v.
.include ../spice/mapump.spice
.param iload=0 t_en_on=1u t_en_width=100u
.include pins.inc
.include load.inc
* output sampled on a 0.5 ns grid; every node is kept for the stress figures
.options interp
.control
set num_threads=1
tran 0.5n 31u
set filetype=binary
write reg.raw
.endc
.end
