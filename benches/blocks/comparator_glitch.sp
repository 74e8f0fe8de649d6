* comparator block bench: a short low pulse of en_h while pump_on is high (design review K1)
* en_h rises at 1 us; vfb sits below the window (pump_on high once the bias is up, 0.9-1.6 us
* after en_h as the bias starts from 0 V), moves to mid-window at 5.6 us, and 50 ns after a low
* pulse of en_h at 6 us (width tw) steps 12 mV above VREF, past the upper threshold. The
* comparator must not ask for the clock without its bias: pump_on falls with the pulse and stays
* low (vfb is above the window). Figures: pon_after_v, the highest pump_on from 5 ns after the
* pulse to 7 us (0 when it stays low), and rdy_min_v, the lowest rdy in the pulse (the ready
* timer restarts when it falls low). pon_before_v, the lowest pump_on in the 100 ns before the
* pulse, must be high: else the case did not happen and the run fails.
* Run at tw = 1.5n and 3n: `run.py benches/blocks/comparator_glitch.sp --corner C --param tw=3n`
.include ../../spice/comparator.spice
.param vdd=3.3 ven=1.8 ibias=1u tw=3n
Vvin vin 0 {vdd}
Vld vinl 0 {vdd}
Ven ens 0 PWL(0 0 1u 0 1.002u {vdd} 6u {vdd} 6.0005u 0 {6.0005u+tw} 0 {6.001u+tw} {vdd})
Ren ens en_h 1k
.include ../ibias.inc
Vref vrefs 0 1.2
Rref vrefs vref 10k
Vfbs vfbs 0 PWL(0 1.17 5.5u 1.17 5.6u 1.2003 6.05u 1.2003 6.0502u 1.212)
Rfb vfbs vfb 10k
X1 vfb vref ibias en_h pump_on vin 0 comparator
* load: clkdrv gating input = inverter (n 1/0.5, p 2/0.5) + 10 fF
XLN ld pump_on 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
XLP ld pump_on vinl vinl sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 as=0.58 ad=0.58 ps=4.58 pd=4.58
CL pump_on 0 10f
.save v(vin) v(en_h) v(pump_on) v(x1.rdy)
.control
set num_threads=1
option method=gear
tran 0.2n 7u 0 0.5n
meas tran vdd_at avg v(vin) from=0.1u to=0.9u
meas tran pon_before min v(pump_on) from=5.9u to=5.999u
meas tran pon_after_v max v(pump_on) from=6.01u to=7u
meas tran rdy_min_v min v(x1.rdy) from=6u to=6.05u
echo "pon_before_v = $&pon_before"
if pon_before < vdd_at/2
  echo "FAIL: pump_on was not high before the pulse"
end
echo "pon_after_v = $&pon_after_v"
echo "rdy_min_v = $&rdy_min_v"
.endc
.end
