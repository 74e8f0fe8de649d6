* mapump off bench: regulate from EN rising at 1 us to EN falling at 31 us, then discharge; 45 us
* Figures (meas/post.py off): discharge_us, vox_max_v, vdnw_min_v, vmim_max_v (from EN falling).
.include ../spice/mapump.spice
.param iload=0 t_en_on=1u t_en_width=30u
.include pins.inc
.include load.inc
.options interp
.control
set num_threads=1
tran 0.5n 45u
set filetype=binary
write off.raw
.endc
.end
