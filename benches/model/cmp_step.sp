* model bench, block run: the comparator's delay at 5 mV overdrive
* cmp_par.spice (written by meas/model_bench.py from the ramp run) gives vc (the window's centre),
* vup and vdn (5 mV beyond each threshold). vfb starts at vdn (pump_on high once the bias is up),
* moves to vc at 3 us, steps with 1 ns edges to vup at 4 us (pump_on falls), back to vc at 6 us
* and to vdn at 8 us (pump_on rises); the delay runs from the step's 50 % to pump_on at VIN/2.
.include model_inc.spice
.include cmp_par.spice
VVIN vin 0 {vdd}
VEN en_h 0 {vdd}
IIB 0 ibias {ibias}
VREF vref_s 0 1.2
RREF vref_s vref 10k
VFB vfb 0 pwl(0 {vdn} 3u {vdn} 3.001u {vc} 4u {vc} 4.001u {vup} 6u {vup} 6.001u {vc} 8u {vc} 8.001u {vdn})
VCLK clk_s 0 pulse(0 {vdd} 10n 2n 2n 48n 100n)
RCLK clk_s clk 1k
XCMP vfb vref ibias en_h pump_on vin 0 comparator
Cw_pump_on pump_on 0 20f
XCK clk pump_on en_h pa pb vin 0 clkdrv
Cw_pa pa 0 30f
Cw_pb pb 0 30f
.options interp
.control
set num_threads=1
tran 0.2n 10u
set filetype=binary
write cmp_step.raw v(vfb) v(pump_on) v(vin)
.endc
.end
