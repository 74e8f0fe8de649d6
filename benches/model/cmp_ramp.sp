* model bench, block run: the comparator's two thresholds, from a slow ramp of vfb
* Enabled from the start (en_h at VIN), IBIAS from its source; vfb ramps 1.17 -> 1.23 V from 3 to
* 23 us (3 mV/us: 0.3 mV of movement in a 100 ns delay) and back from 25 to 45 us, through 10 kohm.
* pump_on drives the clock driver's gate, its next stage. Thresholds: vfb where pump_on crosses
* VIN/2 falling (vfb rising: vth_rise) and rising (vfb falling: vth_fall).
.include model_inc.spice
.include cmp_fixture.inc
VFB vfb_s 0 pwl(0 1.17 3u 1.17 23u 1.23 25u 1.23 45u 1.17)
RFB vfb_s vfb 10k
.options interp
.control
set num_threads=1
tran 2n 45u
set filetype=binary
write cmp_ramp.raw v(vfb) v(vref) v(pump_on) v(vin)
.endc
.end
