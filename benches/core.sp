* pump_core bench: the core alone, open loop, into 100 pF + 40 uA (its strength where the loop is not)
* Phases pa and pb: non-overlapping 10 MHz squares from the bench, 0/VIN with 2 ns edges through
* 1 kohm (the clock driver's place), 3 ns gap; VIN through 1 ohm; head switch on (en_hb at VSS).
* Figure: vout_40u_v, the VOUT mean over 25-30 us; the row holds it above the top of the
* regulated band, so that the loop keeps control at twice the specification's 20 uA.
.param iload=40u
VVIN vin_s 0 {vdd}
RVIN vin_s vin 1
VHS en_hb_s 0 0
RHS en_hb_s en_hb 1k
VPA pa_s 0 pulse(0 {vdd} 3n 2n 2n 43n 100n)
VPB pb_s 0 pulse(0 {vdd} 53n 2n 2n 43n 100n)
RPA pa_s pa 1k
RPB pb_s pb 1k
XDUT vin en_hb pa pb vout 0 pump_core
CL vout 0 100p
IL vout 0 {iload}
.save v(vout) i(VVIN)
* the stacked MIMs' shared plates: 1 Tohm to ground stands in for the dielectric leakage
.options rshunt=1e12
.control
set num_threads=1
tran 1n 30u
meas tran vout_40u_v avg v(vout) from=25u to=30u
meas tran iin avg i(VVIN) from=25u to=30u
let iin_ua = -iin*1e6
echo "iin_ua = $&iin_ua"
.endc
.end
