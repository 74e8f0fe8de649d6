* mapump reg bench: EN rises at 1 us, regulation into 100 pF + iload, 31 us
* Figures (meas/post.py reg): regulated, vout_mean_v, ripple_mv, wake_us, iin_ma, eff_pct,
* vox_max_v, vdnw_min_v, vmim_max_v.
.include ../spice/mapump.spice
.param iload=0 t_en_on=1u t_en_width=100u
.include pins.inc
* the load switch's gate current: iload while VOUT is above 0.1 V, falling to zero at VSS (an
* ideal sink would hold VOUT, and through the body diodes every pump node, below VSS in sleep)
BIL vout 0 I={iload}*min(1,max(0,v(vout))/0.1)
* output sampled on a 0.5 ns grid; every node is kept for the stress figures
.options interp
.control
set num_threads=1
tran 0.5n 31u
set filetype=binary
write reg.raw
.endc
.end
