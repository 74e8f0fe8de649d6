* pump_core block bench: Vout_oc and R_out from the settled VOUT at two loads, ideal-phase drive
.include ../../spice/pump_core.spice
.param iload=0
VVIN vin_s 0 {vdd}
RVIN vin_s vin 1
VHS en_hb 0 0
* non-overlapping phases, 10 MHz, 2 ns edges, ~3 ns gap, through 1 kohm (the clock driver's output)
VPA pa_s 0 pulse(0 {vdd} 3n 2n 2n 42n 100n)
VPB pb_s 0 pulse(0 {vdd} 53n 2n 2n 42n 100n)
RPA pa_s pa 1k
RPB pb_s pb 1k
XDUT vin en_hb pa pb vout 0 pump_core
CL vout 0 100p
IL vout 0 {iload}
.save v(vout) i(VVIN) v(xdut.xla.n1) v(xdut.xla.n2) v(xdut.xla.n3) v(xdut.vin_sw)
.control
set num_threads=1
tran 1n 40u
meas tran vout_end avg v(vout) from=35u to=40u
meas tran iin_ua avg i(VVIN) from=35u to=40u
let iin = -iin_ua*1e6
print vout_end iin
meas tran n1max max v(xdut.xla.n1) from=35u to=40u
meas tran n1min min v(xdut.xla.n1) from=35u to=40u
meas tran n2max max v(xdut.xla.n2) from=35u to=40u
meas tran n2min min v(xdut.xla.n2) from=35u to=40u
meas tran n3max max v(xdut.xla.n3) from=35u to=40u
meas tran n3min min v(xdut.xla.n3) from=35u to=40u
meas tran t57 when v(vout)=5.7 rise=1
.endc
.end
