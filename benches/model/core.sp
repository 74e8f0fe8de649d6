* model bench, block run: the pump core open loop, driven by the clock driver, at one load
* pump_on and en_h high throughout (the clock driver passes CLK), the head switch on. VOUT into
* 10 pF (not 100 pF, so that it settles in a few us; the level does not depend on it) + iload.
* Gives: Vout_oc at iload = 0 and R_out with iload = 40u; the swings of each stage's top node
* and bottom plate (Cpar/Cp = swing(bottom)/swing(top) - 1, at 0 load, where the diodes are
* off at rest); the VIN current at rest (the drivers' and the clock driver's switching).
* probes.spice (written by meas/model_bench.py) saves the core's stage nodes by their names in
* the simulated netlist (schematic or extracted).
.include model_inc.spice
.param iload=0
VVIN vin_s 0 {vdd}
RVIN vin_s vin 1
VCLK clk_s 0 pulse(0 {vdd} 10n 2n 2n 48n 100n)
RCLK clk_s clk 1k
VON on 0 {vdd}
VHB en_hb 0 0
XCK clk on on pa pb vin 0 clkdrv
Cw_pa pa 0 30f
Cw_pb pb 0 30f
XCORE vin en_hb pa pb vout 0 pump_core
CL vout 0 10p
BIL vout 0 I={iload}*min(1,max(0,v(vout))/0.1)
.options rshunt=1e12 interp
.save v(vout) i(VVIN) v(pa)
.include probes.spice
.control
set num_threads=1
tran 0.5n 12u
set filetype=binary
write core.raw
.endc
.end
