* the comparator's block-run fixture, shared by cmp_ramp.sp and cmp_step.sp: enabled from the
* start (en_h at VIN), IBIAS from the PMOS mirror of ibias.inc, VREF 1.2 V through 10 kohm, and
* pump_on driving its next stage, the clock driver (CLK 0/VIN 10 MHz through 1 kohm), with the
* top level's wire loads. The deck gives vfb.
VVIN vin 0 {vdd}
VEN en_h 0 {vdd}
.include ibias.inc
VREF vref_s 0 1.2
RREF vref_s vref 10k
VCLK clk_s 0 pulse(0 {vdd} 10n 2n 2n 48n 100n)
RCLK clk_s clk 1k
XCMP vfb vref ibias en_h pump_on vin 0 comparator
Cw_pump_on pump_on 0 20f
XCK clk pump_on en_h pa pb vin 0 clkdrv
Cw_pa pa 0 30f
Cw_pb pb 0 30f
