* mapump off bench: regulate from EN rising at 1 us to EN falling at 31 us, then discharge; 45 us
* Figures (meas/post.py off): discharge_us, vox_max_v, vdnw_min_v, vmim_max_v (from EN falling).
.include ../spice/mapump.spice
.param iload=0 t_en_on=1u t_en_width=30u
.include pins.inc
.include load.inc
* as the reg bench (its comment gives the reasons): every computed point written, no output grid,
* the step capped at 0.5 ns; every node is kept for the stress figures
.control
set num_threads=1
tran 0.5n 45u 0 0.5n
rusage all
set filetype=binary
write off.raw
.endc
.end
