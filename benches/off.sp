* mapump off bench: regulate from EN rising at 1 us to EN falling at 31 us, then discharge; 45 us
* Figures (meas/post.py off): discharge_us, vox_max_v, vdnw_min_v, vmim_max_v (from EN falling).
.include ../spice/mapump.spice
.param iload=0 t_en_on=1u t_en_width=30u
.include pins.inc
.include load.inc
* as the reg bench (its comment gives the reasons): every computed point written, no output grid,
* the step capped at 1 ns and held to 0.1 ns after each EN edge, chgtol 1e-15 C; every node is
* kept for the stress figures
.control
set num_threads=1
option chgtol=1e-15
tran 0.5n 45u 0 1n
rusage all
set filetype=binary
write off.raw
.endc
.end
