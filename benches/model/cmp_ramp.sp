* model bench, block run: the comparator's two thresholds, from a slow ramp of vfb
* Enabled from the start (en_h at VIN), IBIAS from its source; vfb ramps 1.17 -> 1.23 V from 3 to
* 23 us (3 mV/us: 0.3 mV of movement in a 100 ns delay) and back from 25 to 45 us, through 10 kohm.
* pump_on drives the clock driver's gate, its next stage. Thresholds: vfb where pump_on crosses
* VIN/2 falling (vfb rising: vth_rise) and rising (vfb falling: vth_fall).
.include model_inc.spice
VVIN vin 0 {vdd}
VEN en_h 0 {vdd}
IIB 0 ibias {ibias}
VREF vref_s 0 1.2
RREF vref_s vref 10k
VFB vfb_s 0 pwl(0 1.17 3u 1.17 23u 1.23 25u 1.23 45u 1.17)
RFB vfb_s vfb 10k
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
tran 2n 45u
set filetype=binary
write cmp_ramp.raw v(vfb) v(vref) v(pump_on) v(vin)
.endc
.end
