* comparator block bench: thresholds, hysteresis, 5 mV-overdrive delay, supply current, ready time
*
* Run 1 (49 us): en_h low 1 us (i_off from VIN, i_pin_off into the IBIAS pin), rises at 1 us
* with vfb held at 1.17 V (t_ready: en_h to pump_on high, 0.9-1.6 us with the pin's 1 pF as the
* bias starts from 0 V; i_on with pump_on high), then vfb ramps 1.17 -> 1.23 V (8 us to 28 us, 3 mV/us), holds
* (i_on with pump_on low), and ramps back to 1.17 V (29 us to 49 us): vth_up, vth_dn, hysteresis.
* At 3 mV/us the window reads 0.7-1.0 mV above its quasi-static value (comparator_window_static.sp).
* Run 2 (14 us): vfb steps from the window centre to 5 mV beyond each measured threshold:
* t_dly_fall (vfb up, pump_on falls) and t_dly_rise (vfb down, pump_on rises), timed from the
* 50% point of the source step (1 ns edges) to pump_on at VIN/2. Supply current is taken from
* run 1 only (after alterparam/reset the supply-current vector of run 2 is not trustworthy).
.include ../../spice/comparator.spice
.param vdd=3.3 ven=1.8 ibias=1u
.param vref=1.2 vlo=1.17 kr=1
.param vc=1.2 vup=1.205 vdn=1.195 ks=0
* supplies: VIN of the block alone; the load inverter, the en_h driver and the IBIAS mirror
* (ibias.inc) have their own
Vvin vin 0 {vdd}
Vld vinl 0 {vdd}
Ven ens 0 PULSE(0 {vdd} 1u 2n 2n 100u 200u)
Ren ens en_h 1k
.include ../ibias.inc
Vref vrefs 0 {vref}
Rref vrefs vref 10k
* vfb = slow ramp (run 1, kr=1) + steps (run 2, ks=1), through 10 kohm
Vramp vfbs n1 PWL(0 0 8u 0 28u {0.06*kr} 29u {0.06*kr} 49u 0)
Vstep n1 0 PWL(0 {vlo} 6u {vlo} 6.001u {vlo+ks*(vc-vlo)} 8u {vlo+ks*(vc-vlo)} 8.001u {vlo+ks*(vup-vlo)}
+ 10u {vlo+ks*(vup-vlo)} 10.001u {vlo+ks*(vc-vlo)} 12u {vlo+ks*(vc-vlo)} 12.001u {vlo+ks*(vdn-vlo)} 100u {vlo+ks*(vdn-vlo)})
Rfb vfbs vfb 10k
X1 vfb vref ibias en_h pump_on vin 0 comparator
* load: clkdrv gating input = inverter (n 1/0.5, p 2/0.5) + 10 fF
XLN ld pump_on 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
XLP ld pump_on vinl vinl sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 as=0.58 ad=0.58 ps=4.58 pd=4.58
CL pump_on 0 10f
.save v(vin) v(vfb) v(vfbs) v(vref) v(vrefs) v(en_h) v(pump_on) i(Vvin) i(VIBP) v(ibias)
.control
set num_threads=1
option method=gear
* ---------- run 1 ----------
tran 2n 49u
meas tran vdd_at avg v(vin) from=0.1u to=0.9u
let half = vdd_at/2
let vth_up_mv = -999
let vth_dn_mv = -999
let t_ready_us = -999
let ioff = 999
let ipoff = 999
let ion_h = -999
let ion_l = -999
meas tran ioff avg i(Vvin) from=0.2u to=0.95u
meas tran ipoff avg i(VIBP) from=0.2u to=0.95u
meas tran ion_h avg i(Vvin) from=6.5u to=7.9u
meas tran ion_l avg i(Vvin) from=28.3u to=29u
meas tran t_ready trig v(en_h) val=half rise=1 targ v(pump_on) val=half rise=1
* thresholds: the ramp's source vfbs (and VREF's source vrefs) when pump_on crosses VIN/2. The pin
* vfb (behind 10 kohm) stays within 10 uV of vfbs until ~5 ns before pump_on's edge; then the
* output's own edges couple back through the pair's gate capacitance and ring the pin by up to
* +/-1.5 mV for ~10 ns, after the decision (c has slewed for ~300 ns by then). A reading of v(vfb)
* at pump_on's crossing samples that ringing (+/-0.7 mV on the window between mismatch seeds, either
* sign); it is kept as hyst_pin_mv for comparison. On the chip vfb sits on ~12 pF of the divider's
* MIMs (200 kohm), where the same charge moves it by ~0.05 mV: a bench with that source reads the
* pin within 0.03 mV of this reading
meas tran vfb_up find v(vfbs) when v(pump_on)=half fall=1 td=8u
meas tran vfb_dn find v(vfbs) when v(pump_on)=half rise=1 td=29u
meas tran vfb_up_pin find v(vfb) when v(pump_on)=half fall=1 td=8u
meas tran vfb_dn_pin find v(vfb) when v(pump_on)=half rise=1 td=29u
meas tran vref_at avg v(vrefs) from=8u to=49u
let i_off_na = -1e9*ioff
let i_pin_off_na = -1e9*ipoff
let i_on_ua = -1e6*ion_h
if -ion_l > -ion_h
  let i_on_ua = -1e6*ion_l
end
let i_on_hi_ua = -1e6*ion_h
let i_on_lo_ua = -1e6*ion_l
let t_ready_us = 1e6*t_ready
let vth_up_mv = 1000*(vfb_up - vref_at)
let vth_dn_mv = 1000*(vfb_dn - vref_at)
let hyst_mv = vth_up_mv - vth_dn_mv
let hyst_pin_mv = 1000*(vfb_up_pin - vfb_dn_pin)
let centre_mv = (vth_up_mv + vth_dn_mv)/2
print vth_up_mv vth_dn_mv hyst_mv hyst_pin_mv centre_mv t_ready_us i_on_ua i_on_hi_ua i_on_lo_ua i_off_na i_pin_off_na
if t_ready_us < 0
  echo "FAIL: t_ready not measured"
end
if t_ready_us > 5.4
  echo "FAIL: pump_on rose after 6.4 us, inside the window of i_on_hi"
end
if vth_up_mv < -900
  echo "FAIL: upper threshold not measured"
end
if vth_dn_mv < -900
  echo "FAIL: lower threshold not measured"
end
* ---------- run 2: 5 mV overdrive steps around the measured thresholds ----------
let p_vc = vref_at + centre_mv/1000
let p_vup = vfb_up + 0.005
let p_vdn = vfb_dn - 0.005
alterparam kr=0
alterparam ks=1
alterparam vc=$&p_vc
alterparam vup=$&p_vup
alterparam vdn=$&p_vdn
reset
tran 0.5n 14u
meas tran vdd_at avg v(vin) from=0.1u to=0.9u
let half = vdd_at/2
let t_dly_fall_ns = -999
let t_dly_rise_ns = -999
let l_fall = (tran1.p_vc + tran1.p_vup)/2
let l_rise = (tran1.p_vc + tran1.p_vdn)/2
meas tran dfall trig v(vfbs) val=l_fall rise=1 td=7.9u targ v(pump_on) val=half fall=1 td=7.9u
meas tran drise trig v(vfbs) val=l_rise fall=1 td=11.9u targ v(pump_on) val=half rise=1 td=11.9u
meas tran von_centre find v(pump_on) at=7.9u
meas tran voff_centre find v(pump_on) at=11.9u
let t_dly_fall_ns = 1e9*dfall
let t_dly_rise_ns = 1e9*drise
print t_dly_fall_ns t_dly_rise_ns
if von_centre < half
  echo "FAIL: pump_on lost its high state at the window centre"
end
if voff_centre > half
  echo "FAIL: pump_on lost its low state at the window centre"
end
if t_dly_fall_ns < 0
  echo "FAIL: t_dly_fall not measured"
end
if t_dly_rise_ns < 0
  echo "FAIL: t_dly_rise not measured"
end
.endc
.end
