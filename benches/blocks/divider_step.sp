* divider block bench: DC ratio, current, and vfb after a 5.8 -> 6.2 V VOUT step (design review R7)
.include ../../spice/divider.spice
VOUT vo_s 0 pwl(0 0 1u 5.8 20u 5.8 20.002u 6.2)
RO vo_s vout 10
VEN en 0 {vdd}
REN en en_h 1k
XDUT vout en_h vfb 0 divider
* the comparator's input gate as the next stage: a 5 V PMOS pair device (see comparator)
XMI d vfb s s sky130_fd_pr__pfet_g5v0d10v5 w=20 l=2 as=5.8 ad=5.8 ps=40.6 pd=40.6
VS s 0 {vdd}
VD d 0 0.5
.save v(vout) v(vfb) i(VOUT) v(xdut.t3)
.control
set num_threads=1
tran 0.5n 22u
meas tran vfb_dc avg v(vfb) from=18u to=20u
meas tran vo_dc avg v(vout) from=18u to=20u
meas tran i_dc avg i(VOUT) from=18u to=20u
let ratio = vfb_dc/vo_dc
let i_div_ua = -i_dc*1e6
meas tran vfb50 find v(vfb) at=20.052u
meas tran vo50 find v(vout) at=20.052u
meas tran vfbend find v(vfb) at=22u
meas tran voend find v(vout) at=22u
let err50_mv = (vfb50 - vo50*ratio)*1000
let errend_mv = (vfbend - voend*ratio)*1000
print ratio i_div_ua err50_mv errend_mv
.endc
.end
