* pump_core block bench: VOUT settled at one load (Vout_oc at 0, R_out from two loads) and VD of D0
* Phases from ideal non-overlapping pulses through 1 kohm (the clock driver's place), 3 ns gap;
* VIN through 1 ohm; head switch on; VOUT into 100 pF + iload. Run at iload = 0 and 40u:
*   R_out = (vout_v(0) - vout_v(40u)) / 40 uA.
.include ../../spice/pump_core.spice
.param iload=0
VVIN vin_s 0 {vdd}
RVIN vin_s vin 1
VHS en_hb 0 0
VPA pa_s 0 pulse(0 {vdd} 3n 2n 2n 42n 100n)
VPB pb_s 0 pulse(0 {vdd} 53n 2n 2n 42n 100n)
RPA pa_s pa 1k
RPB pb_s pb 1k
XDUT vin en_hb pa pb vout 0 pump_core
CL vout 0 100p
IL vout 0 {iload}
.save v(vout) i(VVIN) v(xdut.xla.n1) v(xdut.vin_sw)
* the stacked MIMs' shared plates: 1 Tohm to ground stands in for the dielectric leakage
.options rshunt=1e12
.control
set num_threads=1
tran 1n 40u
meas tran vout_v avg v(vout) from=35u to=40u
meas tran iin avg i(VVIN) from=35u to=40u
meas tran n1low min v(xdut.xla.n1) from=35u to=40u
meas tran vsw avg v(xdut.vin_sw) from=35u to=40u
let iin_ua = -iin*1e6
let vd0_v = vsw - n1low
echo "vout_v = $&vout_v"
echo "iin_ua = $&iin_ua"
echo "vd0_v = $&vd0_v"
.endc
.end
