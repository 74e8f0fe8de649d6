* comparator block bench: the window on a slow ramp (0.1 mV/us), near its quasi-static value
*
* The same circuit, sources and load as comparator_tran.sp run 1, but vfb ramps 1.188 -> 1.212 V
* over 240 us and back over 240 us (0.1 mV/us, 30x slower; +/-12 mV holds both thresholds with
* the largest mismatch centre seen, -3.2 mV, and a 4 mV margin). On the 3 mV/us ramp of
* comparator_tran.sp the output crosses VIN/2 after the input has passed the static threshold
* (c slews for ~300 ns near the window's edge), which adds 0.7-1.0 mV to the window read there.
* Thresholds are read on the sources (vfbs, vrefs) when pump_on crosses VIN/2, as in
* comparator_tran.sp; the pin reading is printed beside them (hyst_pin_mv).
.include ../../spice/comparator.spice
.param vdd=3.3 ven=1.8 ibias=1u
.param vref=1.2 vlo=1.188
Vvin vin 0 {vdd}
Vld vinl 0 {vdd}
Ven ens 0 PULSE(0 {vdd} 1u 2n 2n 3000u 6000u)
Ren ens en_h 1k
.include ../ibias.inc
Vref vrefs 0 {vref}
Rref vrefs vref 10k
Vramp vfbs n1 PWL(0 0 5u 0 245u 0.024 246u 0.024 486u 0)
Vlo n1 0 {vlo}
Rfb vfbs vfb 10k
X1 vfb vref ibias en_h pump_on vin 0 comparator
XLN ld pump_on 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
XLP ld pump_on vinl vinl sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 as=0.58 ad=0.58 ps=4.58 pd=4.58
CL pump_on 0 10f
.save v(vin) v(vfb) v(vfbs) v(vrefs) v(pump_on)
.control
set num_threads=1
option method=gear
tran 2n 486u
meas tran vdd_at avg v(vin) from=0.1u to=0.9u
let half = vdd_at/2
let vth_up_mv = -999
let vth_dn_mv = -999
meas tran vfb_up find v(vfbs) when v(pump_on)=half fall=1 td=5u
meas tran vfb_dn find v(vfbs) when v(pump_on)=half rise=1 td=246u
meas tran vfb_up_pin find v(vfb) when v(pump_on)=half fall=1 td=5u
meas tran vfb_dn_pin find v(vfb) when v(pump_on)=half rise=1 td=246u
meas tran vref_at avg v(vrefs) from=5u to=486u
let vth_up_mv = 1000*(vfb_up - vref_at)
let vth_dn_mv = 1000*(vfb_dn - vref_at)
let hyst_mv = vth_up_mv - vth_dn_mv
let hyst_pin_mv = 1000*(vfb_up_pin - vfb_dn_pin)
let centre_mv = (vth_up_mv + vth_dn_mv)/2
print vth_up_mv vth_dn_mv hyst_mv hyst_pin_mv centre_mv
if vth_up_mv < -900
  echo "FAIL: upper threshold not measured"
end
if vth_dn_mv < -900
  echo "FAIL: lower threshold not measured"
end
.endc
.end
