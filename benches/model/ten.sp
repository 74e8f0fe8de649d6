* model bench, block run: t_en, EN rising (50 %) to the first rising edge of pa (VIN/2)
* pwrdown, the comparator, the clock driver and the pump core as in the top level, each loaded by
* its next stage; the divider's place taken by a source holding vfb at 0.55 V, VOUT/5 after the
* precharge (below VREF: the comparator asks for the clock as soon as its bias is up).
* EN 0 -> ven with 2 ns edges through 1 kohm at 1 us; CLK 0/VIN 10 MHz through 1 kohm.
.include model_inc.spice
VVIN vin_s 0 {vdd}
RVIN vin_s vin 1
VENS en_s 0 pulse(0 {ven} 1u 2n 2n 100u 1)
REN en_s en 1k
VCLK clk_s 0 pulse(0 {vdd} 10n 2n 2n 48n 100n)
RCLK clk_s clk 1k
VREF vref_s 0 1.2
RREF vref_s vref 10k
.include ibias.inc
VFB vfb_s 0 0.55
RFB vfb_s vfb 10k
XPD en vin vout en_h en_hb 0 pwrdown
XCK clk pump_on en_h pa pb vin 0 clkdrv
XCORE vin en_hb pa pb vout 0 pump_core
XCMP vfb vref ibias en_h pump_on vin 0 comparator
Cw_en_h en_h 0 30f
Cw_en_hb en_hb 0 30f
Cw_pump_on pump_on 0 20f
Cw_pa pa 0 30f
Cw_pb pb 0 30f
CL vout 0 100p
.options rshunt=1e12 interp
.control
set num_threads=1
tran 0.5n 6u
set filetype=binary
write ten.raw v(en) v(pa) v(vin) v(pump_on) v(vout)
.endc
.end
