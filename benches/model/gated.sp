* model bench, block run: the whole macro enabled with the clock gated off
* EN high from 0.5 us; VOUT, held at 0 until then by a source through 1 ohm, ramps to 6.3 V from
* 1 us to 4 us (the divider's capacitors track it, as in a wake-up) and stays there, above the
* regulation window. Gives, over 10-14 us: the current enabled and gated (i_q: VIN's, for the
* level shifter, comparator and clock driver with CLK running but gated, and the IBIAS pin's),
* the divider's ratio vfb/VOUT and its current (r_div); and, from a 0.1 V ramp of VOUT over
* 100 ns at 14 us, the capacitance that the macro adds to VOUT.
.include model_inc.spice
.param t_en_on=0.5u t_en_width=100u
.include pins.inc
VF vf 0 pwl(0 0 1u 0 4u 6.3 14u 6.3 14.1u 6.4)
RF vf vout 1
.options interp
.control
set num_threads=1
tran 0.5n 14.2u
set filetype=binary
write gated.raw v(vout) v(xdut.vfb) v(xdut.pump_on) i(VVIN) i(VIBP) i(VF)
.endc
.end
