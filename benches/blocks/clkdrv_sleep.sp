clkdrv block bench: sleep current from VIN with CLK running
* en_h low from t = 0 (the operating point), CLK 0/vdd 10 MHz through 1 kohm with 2 ns
* edges from 10 ns on; pump_on held at pon*vdd (pon = 1: the worst case, pump_on high
* while en_h is low; pon = 0: the sleep of the whole macro, whose comparator holds pump_on
* low). The block's VIN current is averaged over 2-5 us (30 whole clock periods, after the
* stack nodes' subthreshold settling). The next stage (three inverters per phase + 20 fF)
* is powered from its own VIN copy, so the figure is the block's alone.
* lst = 1 starts both latches' storage nodes at VIN (.ic, review S3): the clear (en_h low) must
* take them to VSS and keep both phases low (park_sleep_v); latch_x0_v is their level at t = 0.
.include ../../spice/clkdrv.spice

.param vdd=3.3 pon=1 lst=0
Vvin vin_s 0 {vdd}
Rvin vin_s vin 1
Vvinl vinl 0 {vdd}
Vclk clk_s 0 PULSE(0 {vdd} 10n 2n 2n 48n 100n)
Rclk clk_s clk 1k
Ven en_s 0 0
Ren en_s en_h 1k
Vpon pon_s 0 {pon*vdd}
Rpon pon_s pump_on 1k

Xdut clk pump_on en_h pa pb vin 0 clkdrv
.ic v(xdut.xa)={lst*vdd} v(xdut.xb)={lst*vdd}

XLA1P la1 pa vinl vinl sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 as=1.16 ad=1.16 ps=8.58 pd=8.58
XLA1N la1 pa 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 as=0.58 ad=0.58 ps=4.58 pd=4.58
XLA2P la2 pa vinl vinl sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 as=1.16 ad=1.16 ps=8.58 pd=8.58
XLA2N la2 pa 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 as=0.58 ad=0.58 ps=4.58 pd=4.58
XLA3P la3 pa vinl vinl sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 as=1.16 ad=1.16 ps=8.58 pd=8.58
XLA3N la3 pa 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 as=0.58 ad=0.58 ps=4.58 pd=4.58
XLB1P lb1 pb vinl vinl sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 as=1.16 ad=1.16 ps=8.58 pd=8.58
XLB1N lb1 pb 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 as=0.58 ad=0.58 ps=4.58 pd=4.58
XLB2P lb2 pb vinl vinl sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 as=1.16 ad=1.16 ps=8.58 pd=8.58
XLB2N lb2 pb 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 as=0.58 ad=0.58 ps=4.58 pd=4.58
XLB3P lb3 pb vinl vinl sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 as=1.16 ad=1.16 ps=8.58 pd=8.58
XLB3N lb3 pb 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 as=0.58 ad=0.58 ps=4.58 pd=4.58
Cwa pa 0 20f
Cwb pb 0 20f
Cla1 la1 0 10f
Cla2 la2 0 10f
Cla3 la3 0 10f
Clb1 lb1 0 10f
Clb2 lb2 0 10f
Clb3 lb3 0 10f

.control
set num_threads=1
save i(vvin) v(pa) v(pb) v(clk) v(xdut.xa) v(xdut.xb)
* a max step of 50 ps: coarser steps leave a charge-conservation error of the
* toggling gate capacitances that reads as up to nA of false average current
tran 0.02n 5u 0 0.05n
let ivin = -i(vvin)
let is = -1
let pmax = -1
let pbmax = -1
meas tran is avg ivin from=2u to=5u
meas tran pmax max v(pa) from=0.1u to=5u
meas tran pbmax max v(pb) from=0.1u to=5u
if is = -1 or pmax < 0 or pbmax < 0
  echo meas failed: i_sleep_na or park_sleep_v
else
  let i_sleep_na = 1e9*is
  let park_sleep_v = pmax
  if pbmax > pmax
    let park_sleep_v = pbmax
  end
  let latch_x0_v = v(xdut.xb)[0]
  if v(xdut.xa)[0] > latch_x0_v
    let latch_x0_v = v(xdut.xa)[0]
  end
  print i_sleep_na park_sleep_v latch_x0_v
end
.endc
.end
