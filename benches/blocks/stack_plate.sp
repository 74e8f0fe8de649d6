* mapump stacked-MIM bench (design review R14): the whole circuit regulating into 100 pF + iload;
* the voltage across each stacked pump capacitor (C2, C3 of both ladders: pump node minus driver
* node) over the last 10 us, as mean and peak, and each MIM's own peak at the capacitive split.
* The middle plate's DC level is set by the two dielectrics' leakage, so over seconds each MIM holds
* r/(1+r) of the stack's MEAN voltage (r the leakage ratio) plus half of its swing about that mean.
.include ../../spice/mapump.spice
.param iload=0 t_en_on=1u t_en_width=100u
.include ../pins.inc
.include ../load.inc
.save v(vout) v(xdut.xcore.xla.n2) v(xdut.xcore.xla.k2) v(xdut.xcore.xla.m2)
+ v(xdut.xcore.xla.n3) v(xdut.xcore.xla.k3) v(xdut.xcore.xla.m3)
+ v(xdut.xcore.xlb.n2) v(xdut.xcore.xlb.k2) v(xdut.xcore.xlb.m2)
+ v(xdut.xcore.xlb.n3) v(xdut.xcore.xlb.k3) v(xdut.xcore.xlb.m3)
.control
set num_threads=1
tran 1n 31u
let sa2 = v(xdut.xcore.xla.n2) - v(xdut.xcore.xla.k2)
let sa3 = v(xdut.xcore.xla.n3) - v(xdut.xcore.xla.k3)
let sb2 = v(xdut.xcore.xlb.n2) - v(xdut.xcore.xlb.k2)
let sb3 = v(xdut.xcore.xlb.n3) - v(xdut.xcore.xlb.k3)
let ua3 = v(xdut.xcore.xla.n3) - v(xdut.xcore.xla.m3)
let la3 = v(xdut.xcore.xla.m3) - v(xdut.xcore.xla.k3)
meas tran c2a_mean_v avg sa2 from=21u to=31u
meas tran c2a_max_v max sa2 from=21u to=31u
meas tran c3a_mean_v avg sa3 from=21u to=31u
meas tran c3a_max_v max sa3 from=21u to=31u
meas tran c2b_mean_v avg sb2 from=21u to=31u
meas tran c2b_max_v max sb2 from=21u to=31u
meas tran c3b_mean_v avg sb3 from=21u to=31u
meas tran c3b_max_v max sb3 from=21u to=31u
meas tran c3a_upper_max_v max ua3 from=21u to=31u
meas tran c3a_lower_max_v max la3 from=21u to=31u
meas tran vout_v avg v(vout) from=21u to=31u
.endc
.end
