* model bench, block run: the comparator's delay at 5 mV overdrive
* cmp_par.spice (written by meas/model_bench.py from the ramp run) gives vc (the window's centre),
* vup and vdn (5 mV beyond each threshold). vfb starts at vdn (pump_on high once the bias is up),
* moves to vc at 3 us, steps with 1 ns edges to vup at 4 us (pump_on falls), back to vc at 6 us
* and to vdn at 8 us (pump_on rises); the delay runs from the step's 50 % to pump_on at VIN/2.
.include model_inc.spice
.include cmp_par.spice
.include cmp_fixture.inc
VFB vfb 0 pwl(0 {vdn} 3u {vdn} 3.001u {vc} 4u {vc} 4.001u {vup} 6u {vup} 6.001u {vc} 8u {vc} 8.001u {vdn})
.options interp
.control
set num_threads=1
tran 0.2n 10u
set filetype=binary
write cmp_step.raw v(vfb) v(pump_on) v(vin)
.endc
.end
