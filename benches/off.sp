* mapump off bench: regulate from EN rising at 1 us to EN falling at 31 us, then discharge; 45 us
* Figures (meas/post.py off): discharge_us, vox_max_v, vdnw_min_v, vmim_max_v (from EN falling).
.include ../spice/mapump.spice
.param iload=0 t_en_on=1u t_en_width=30u
.include pins.inc
.include load.inc
* every point that ngspice computes is written, with no output grid (a fixed grid keeps only its
* own instants and drops the computed points at the edges, where the stress figures' peaks are);
* the step is capped at 0.5 ns, set apart from the print step: the cap at which the rows were
* signed off (the proof's grid: every cap tried from 0.2 to 5 ns misses a 0.1 ns reference at some
* point, 0.5 ns at the fewest); every node is kept for the stress figures
.control
set num_threads=1
tran 0.5n 45u 0 0.5n
rusage all
set filetype=binary
write off.raw
.endc
.end
