clkdrv block bench: enables at any instant against the clock gate synchronised to CLK
* Cases of the design review's clkdrv rows C1-C5 and X1, of the third cut's review S1 and S8 and
* of the fourth cut's review L1, L5-L7, L10 and L17. Fourth cut: the latch clocks hi and lo are
* also the phase clocks, so the gate clock of pa (latch A's output ea) is hi and that of pb
* (latch B's output eb) is lo; the deck writes v(xdut.hi) and v(xdut.lo) for them.
* CLK 0/vdd, 10 MHz, 50 %, through 1 kohm with 2 ns edges, running all the time (50 % points at
* the source: rising k*100+11 ns, falling k*100+61 ns). pump_on and en_h through 1 kohm with
* 0.5 ns edges (so that a 1 ns pulse exists). Load per phase: three final-driver inputs (nfet
* 2/0.5, pfet 4/0.5, from their own VIN copy) plus 20 fF, as clkdrv_nov.sp.
*
* Part 1, one run of 17.4 us (scen = 1). Times in ns, at the inputs' 50 % points; "mid" is the
* middle of a half period, pa runs in CLK high, pb in CLK low. Windows as clkdrv_enable_judge.py
* names them:
*   w0_enable       0-400     en_h rises at 75 (CLK low, pump_on low); idle current 200-400
*   s1_start_high   400-800   pump_on rises at 436 (mid CLK high) and falls at 636 (mid high)
*   s1_start_low    800-1200  pump_on rises at 886 (mid CLK low) and falls at 1086 (mid low)
*   x1_fall_rise    1200-1600 pump_on rises at 1236, falls 1.5 ns after CLK's rise (1412.5)
*   x1_fall_fall    1600-2000 pump_on rises at 1636, falls 1.5 ns after CLK's fall (1862.5)
*   c3_fall_in_pa   2000-2400 pump_on rises at 2036; pump_on and en_h fall together at 2236
*                             (pa active); en_h back at 2300
*   c3_fall_in_pb   2400-2800 pump_on rises at 2436; both fall at 2686 (pb active); en_h at 2750
*   c2_high_c3_rise 2800-3200 en_h falls at 2836 with pump_on low, CLK high (C2); both rise
*                             together at 2886 (mid low); pump_on falls at 3036
*   c2_low          3200-3600 en_h falls at 3286 with pump_on low, CLK low (C2); back at 3336
*   c2_high_c3_rise_high 3600-4000 en_h falls at 3636 (pump_on low, CLK high); both rise at
*                             3736 (mid high); pump_on falls at 3886 (mid low, pb active)
*   c5_{pon,en}_w{1,2.5,5}  4000-10000, 1000 ns each: pump_on rises at t0+36 and runs; low
*                             pulses of the input (pump_on or en_h) of width w, centred in
*                             mid-pa (t0+236), ending at the end of pa (t0+460, 1 ns before
*                             CLK's fall), centred in mid-pb (t0+686), ending at the end of pb
*                             (t0+910); pump_on falls at t0+936
*   (10000-10200: en_h falls at 10036 with pump_on low, CLK high; pump_on rises at 10086 with
*                             en_h low: the next 18 slots see pump_on high)
*   hp_p{1,0}_{pos}_w{1,2.5,5} 10200-17400, 200 ns each (review L10): one high pulse of en_h,
*                             width w, in a slot of base b (a CLK rise at b+11, a fall at b+61,
*                             the next rise at b+111); en_h low before and after; pump_on high
*                             (p1, slots 10200-13800; it falls at 13786 with en_h low) or low
*                             (p0, 13800-17400). Slot order p, pos, w; pos is one of
*                               midhi   centred in CLK high (b+36): ck runt, hi opens late
*                               midlo   centred in CLK low (b+86): latch A transparent
*                               endf0.5 ending 0.5 ns before CLK's fall (b+60.5)
*                               endf2   ending 2 ns before CLK's fall (b+59)
*                               endr0.5 ending 0.5 ns before CLK's rise (b+110.5)
*                               endr2   ending 2 ns before CLK's rise (b+109)
*                             no whole phase may come (en_hd rises ~3 ns after en_h), and no
*                             partial one (runt_max_v)
*   i_en_run_ua: mean VIN current 4.3-4.4 us, pumping (the block's own; the load is on vinl)
*
* Part 2 (scen = 0), review C1, S8, L6, L10, L17: an input edge d before a CLK edge (the
* source's 50 % points, edge at 211 ns for CLK's rise, 261 ns for its fall, 5011 and 5061 ns for
* the 5 us families), one run per d (330 ns; 5.2 us for the 5 us families). Families:
*   pon_r_rise / pon_r_fall  pump_on rising (en_h up at 5 ns), latch A / latch B closing
*   pon_f_rise / pon_f_fall  pump_on falling (pumping from the start)
*   en_r_rise  / en_r_fall   en_h rising with pump_on high (the clock starts as en_h rises)
*   en_r_rise_p0 / en_r_fall_p0  en_h rising with pump_on low (L10): no phase may come; the
*                            sweep only (junctions, runts, overlap), no bisection
*   pon5u_r_rise / pon5u_r_fall  the review issue's "pump_on edge after at least 5 us gated
*                            off" (P4, L17): en_h up at 5 ns, pump_on low for 5 us, then rising
*                            d before CLK's rise (5011 ns) or fall (5061 ns)
* The short families sweep d = -2, -1, 0, 0.5, 1, 1.5, 2, 3, 4, 5, 7, 10 ns, then bisect between
* the first two neighbouring d whose outcome differs (the phase of that half present or not,
* judged at VIN/2; for a falling pump_on, absent or not) until the bracket is 1 ps or narrower
* (L6): the latch's metastable point, at the same distance at every corner. The 5 us families
* (5.2 us a run, about 15 times a short one) do not sweep the whole range: they start at the
* metastable point dm that the short family of the same latch found (pon_r_rise, pon_r_fall)
* and try dm -/+ 0.1 ns, then dm -/+ 1 ns and dm -/+ 3 ns only while no bracket is found, then
* bisect to 1 ps. Each run's outcome is also counted at 10 % of VIN (L7); the judge prints both.
*
* Figures: per case and overall (clkdrv_enable_judge.py, from the runs' data in the run
* folder): ovl_max_v (max of min(pa, pb)), t_gap_min_ns / t_gap_max_ns (50 %-50 % from one
* phase's fall to the other's rise; t_gap10_min_ns / t_gap10_max_ns the same at 10 %, L15),
* t_phase_min_ns (the shortest whole phase pulse, pulses ended by en_h falling excluded),
* t_cut_min_ns (the shortest pulse that en_h's fall ended), t_margin_min_ns (latch margin: from
* the gate clock closing, hi falling for ea, lo falling for eb, to the latch output moving as
* the latch opens; floor 0.3 ns), t_late_max_ns (a latch that closed as its input moved and
* resolved after its gate clock rose, hi for ea, lo for eb: how late), runt_max_v (L7: the
* largest pa or pb in a half period of its own, CLK high for pa and CLK low for pb, with no
* whole phase: a partial phase below VIN/2; budget 0.3 V), the metastable points at 50 % and
* at 10 % per bisected family, jn_max_v (largest forward bias of any drain or source junction
* of the block: V(node) - V(VIN) on every node a PMOS touches, V(VSS) - V(node) on every node
* an NMOS touches, over every run; jn_p_node, jn_n_node name the worst nodes), and
* i_en_idle_ua, i_en_run_ua (clock current enabled, pump_on low / high).
.include ../../spice/clkdrv.spice

.param vdd=3.3 scen=1
.param tp=1 p0=0 p1=0 te=5n dp=0 de=0
Vvin vin_s 0 {vdd}
Rvin vin_s vin 1
Vvinl vinl 0 {vdd}
Vclk clk_s 0 PULSE(0 {vdd} 10n 2n 2n 48n 100n)
Rclk clk_s clk 1k
* part 1: scenario sources (zero when scen = 0); part 2: step sources (zero when scen = 1)
Vpon1 pon_m 0 PWL(0n 0 435.75n 0 436.25n {vdd*scen} 635.75n {vdd*scen} 636.25n 0 885.75n 0 886.25n {vdd*scen} 
+ 1085.75n {vdd*scen} 1086.25n 0 1235.75n 0 1236.25n {vdd*scen} 1412.25n {vdd*scen} 1412.75n 0 1635.75n 0 
+ 1636.25n {vdd*scen} 1862.25n {vdd*scen} 1862.75n 0 2035.75n 0 2036.25n {vdd*scen} 2235.75n {vdd*scen} 2236.25n 0 
+ 2435.75n 0 2436.25n {vdd*scen} 2685.75n {vdd*scen} 2686.25n 0 2885.75n 0 2886.25n {vdd*scen} 3035.75n {vdd*scen} 
+ 3036.25n 0 3735.75n 0 3736.25n {vdd*scen} 3885.75n {vdd*scen} 3886.25n 0 4035.75n 0 4036.25n {vdd*scen} 
+ 4235.25n {vdd*scen} 4235.75n 0 4236.25n 0 4236.75n {vdd*scen} 4458.75n {vdd*scen} 4459.25n 0 4459.75n 0 
+ 4460.25n {vdd*scen} 4685.25n {vdd*scen} 4685.75n 0 4686.25n 0 4686.75n {vdd*scen} 4908.75n {vdd*scen} 4909.25n 0 
+ 4909.75n 0 4910.25n {vdd*scen} 4935.75n {vdd*scen} 4936.25n 0 5035.75n 0 5036.25n {vdd*scen} 5234.5n {vdd*scen} 
+ 5235n 0 5237n 0 5237.5n {vdd*scen} 5457.25n {vdd*scen} 5457.75n 0 5459.75n 0 5460.25n {vdd*scen} 
+ 5684.5n {vdd*scen} 5685n 0 5687n 0 5687.5n {vdd*scen} 5907.25n {vdd*scen} 5907.75n 0 5909.75n 0 
+ 5910.25n {vdd*scen} 5935.75n {vdd*scen} 5936.25n 0 6035.75n 0 6036.25n {vdd*scen} 6233.25n {vdd*scen} 6233.75n 0 
+ 6238.25n 0 6238.75n {vdd*scen} 6454.75n {vdd*scen} 6455.25n 0 6459.75n 0 6460.25n {vdd*scen} 6683.25n {vdd*scen} 
+ 6683.75n 0 6688.25n 0 6688.75n {vdd*scen} 6904.75n {vdd*scen} 6905.25n 0 6909.75n 0 6910.25n {vdd*scen} 
+ 6935.75n {vdd*scen} 6936.25n 0 7035.75n 0 7036.25n {vdd*scen} 7935.75n {vdd*scen} 7936.25n 0 8035.75n 0 
+ 8036.25n {vdd*scen} 8935.75n {vdd*scen} 8936.25n 0 9035.75n 0 9036.25n {vdd*scen} 9935.75n {vdd*scen} 9936.25n 0
+ 10085.75n 0 10086.25n {vdd*scen} 13785.75n {vdd*scen} 13786.25n 0)
Ven1 en_m 0 PWL(0n 0 74.75n 0 75.25n {vdd*scen} 2235.75n {vdd*scen} 2236.25n 0 2299.75n 0 2300.25n {vdd*scen} 
+ 2685.75n {vdd*scen} 2686.25n 0 2749.75n 0 2750.25n {vdd*scen} 2835.75n {vdd*scen} 2836.25n 0 2885.75n 0 
+ 2886.25n {vdd*scen} 3285.75n {vdd*scen} 3286.25n 0 3335.75n 0 3336.25n {vdd*scen} 3635.75n {vdd*scen} 3636.25n 0 
+ 3735.75n 0 3736.25n {vdd*scen} 7235.25n {vdd*scen} 7235.75n 0 7236.25n 0 7236.75n {vdd*scen} 7458.75n {vdd*scen} 
+ 7459.25n 0 7459.75n 0 7460.25n {vdd*scen} 7685.25n {vdd*scen} 7685.75n 0 7686.25n 0 7686.75n {vdd*scen} 
+ 7908.75n {vdd*scen} 7909.25n 0 7909.75n 0 7910.25n {vdd*scen} 8234.5n {vdd*scen} 8235n 0 8237n 0 
+ 8237.5n {vdd*scen} 8457.25n {vdd*scen} 8457.75n 0 8459.75n 0 8460.25n {vdd*scen} 8684.5n {vdd*scen} 8685n 0 
+ 8687n 0 8687.5n {vdd*scen} 8907.25n {vdd*scen} 8907.75n 0 8909.75n 0 8910.25n {vdd*scen} 9233.25n {vdd*scen} 
+ 9233.75n 0 9238.25n 0 9238.75n {vdd*scen} 9454.75n {vdd*scen} 9455.25n 0 9459.75n 0 9460.25n {vdd*scen} 
+ 9683.25n {vdd*scen} 9683.75n 0 9688.25n 0 9688.75n {vdd*scen} 9904.75n {vdd*scen} 9905.25n 0 9909.75n 0 
+ 9910.25n {vdd*scen}
+ 10035.75n {vdd*scen} 10036.25n 0 10235.25n 0 10235.75n {vdd*scen} 10236.25n {vdd*scen} 10236.75n 0
+ 10434.5n 0 10435n {vdd*scen} 10437n {vdd*scen} 10437.5n 0 10633.25n 0 10633.75n {vdd*scen}
+ 10638.25n {vdd*scen} 10638.75n 0 10885.25n 0 10885.75n {vdd*scen} 10886.25n {vdd*scen} 10886.75n 0
+ 11084.5n 0 11085n {vdd*scen} 11087n {vdd*scen} 11087.5n 0 11283.25n 0 11283.75n {vdd*scen}
+ 11288.25n {vdd*scen} 11288.75n 0 11459.25n 0 11459.75n {vdd*scen} 11460.25n {vdd*scen} 11460.75n 0
+ 11657.75n 0 11658.25n {vdd*scen} 11660.25n {vdd*scen} 11660.75n 0 11855.25n 0 11855.75n {vdd*scen}
+ 11860.25n {vdd*scen} 11860.75n 0 12057.75n 0 12058.25n {vdd*scen} 12058.75n {vdd*scen} 12059.25n 0
+ 12256.25n 0 12256.75n {vdd*scen} 12258.75n {vdd*scen} 12259.25n 0 12453.75n 0 12454.25n {vdd*scen}
+ 12458.75n {vdd*scen} 12459.25n 0 12709.25n 0 12709.75n {vdd*scen} 12710.25n {vdd*scen} 12710.75n 0
+ 12907.75n 0 12908.25n {vdd*scen} 12910.25n {vdd*scen} 12910.75n 0 13105.25n 0 13105.75n {vdd*scen}
+ 13110.25n {vdd*scen} 13110.75n 0 13307.75n 0 13308.25n {vdd*scen} 13308.75n {vdd*scen} 13309.25n 0
+ 13506.25n 0 13506.75n {vdd*scen} 13508.75n {vdd*scen} 13509.25n 0 13703.75n 0 13704.25n {vdd*scen}
+ 13708.75n {vdd*scen} 13709.25n 0 13835.25n 0 13835.75n {vdd*scen} 13836.25n {vdd*scen} 13836.75n 0
+ 14034.5n 0 14035n {vdd*scen} 14037n {vdd*scen} 14037.5n 0 14233.25n 0 14233.75n {vdd*scen}
+ 14238.25n {vdd*scen} 14238.75n 0 14485.25n 0 14485.75n {vdd*scen} 14486.25n {vdd*scen} 14486.75n 0
+ 14684.5n 0 14685n {vdd*scen} 14687n {vdd*scen} 14687.5n 0 14883.25n 0 14883.75n {vdd*scen}
+ 14888.25n {vdd*scen} 14888.75n 0 15059.25n 0 15059.75n {vdd*scen} 15060.25n {vdd*scen} 15060.75n 0
+ 15257.75n 0 15258.25n {vdd*scen} 15260.25n {vdd*scen} 15260.75n 0 15455.25n 0 15455.75n {vdd*scen}
+ 15460.25n {vdd*scen} 15460.75n 0 15657.75n 0 15658.25n {vdd*scen} 15658.75n {vdd*scen} 15659.25n 0
+ 15856.25n 0 15856.75n {vdd*scen} 15858.75n {vdd*scen} 15859.25n 0 16053.75n 0 16054.25n {vdd*scen}
+ 16058.75n {vdd*scen} 16059.25n 0 16309.25n 0 16309.75n {vdd*scen} 16310.25n {vdd*scen} 16310.75n 0
+ 16507.75n 0 16508.25n {vdd*scen} 16510.25n {vdd*scen} 16510.75n 0 16705.25n 0 16705.75n {vdd*scen}
+ 16710.25n {vdd*scen} 16710.75n 0 16907.75n 0 16908.25n {vdd*scen} 16908.75n {vdd*scen} 16909.25n 0
+ 17106.25n 0 17106.75n {vdd*scen} 17108.75n {vdd*scen} 17109.25n 0 17303.75n 0 17304.25n {vdd*scen}
+ 17308.75n {vdd*scen} 17309.25n 0)

Vpon2 pon_s pon_m PWL(0 {p0*vdd*(1-scen)} {tp-dp-0.25n} {p0*vdd*(1-scen)} {tp-dp+0.25n} {p1*vdd*(1-scen)})
Ven2 en_s en_m PWL(0 0 {te-de-0.25n} 0 {te-de+0.25n} {vdd*(1-scen)})
Rpon pon_s pump_on 1k
Ren en_s en_h 1k
Vpvdd pvdd 0 {vdd}

Xdut clk pump_on en_h pa pb vin 0 clkdrv

* next stage: three final-driver inputs per phase plus 20 fF of wire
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
set wr_singlescale
set wr_vecnames
option numdgt=8
* the data of an earlier run in this folder is not judged again
shell rm -f scen.txt sw-*.txt
* persistent state in variables (each tran makes a new plot; its vectors go with it)
set jn_p_max_v = -10
set jn_n_max_v = -10
set jn_p_node = none
set jn_n_node = none
save v(clk) v(pa) v(pb) v(en_h) v(pump_on) v(pvdd) v(vin) i(vvin)
* the block's internal nodes (save) and the junction measure's node lists ($jn_pmos_nodes, $jn_nmos_nodes)
.include clkdrv_nodes.inc

* ---------------- part 1: the scenario
alterparam scen=1
reset
tran 0.05n 17.4u 0 0.1n
* a transient that stopped early (its time step collapsed) is no run: meas keeps no error for it
let tlast = vecmax(time)
if tlast < 17.4u - 1p
  echo FAIL: part 1 ended at $&tlast s, before 17.4 us
end
let vdd = v(pvdd)[0]
let ivin = -i(vvin)
let is1 = -1
let is2 = -1
meas tran is1 avg ivin from=0.2u to=0.4u
meas tran is2 avg ivin from=4.3u to=4.4u
if is1 = -1 or is2 = -1
  echo FAIL: clock current not measured
else
  let i_en_idle_ua = 1e6*is1
  let i_en_run_ua = 1e6*is2
  print i_en_idle_ua i_en_run_ua
end
* worst junction node of this run, and the envelopes the judge reads per case
let jp = v(pa) - v(vin)
let jq = -v(pa)
foreach nd $jn_pmos_nodes
  let jtmp = v($nd) - v(vin)
  let jp = (jp + jtmp + abs(jp - jtmp))/2
  let jm = vecmax(jtmp)
  if jm > $jn_p_max_v
    set jn_p_max_v = "$&jm"
    set jn_p_node = $nd
  end
end
foreach nd $jn_nmos_nodes
  let jtmp = -v($nd)
  let jq = (jq + jtmp + abs(jq - jtmp))/2
  let jm = vecmax(jtmp)
  if jm > $jn_n_max_v
    set jn_n_max_v = "$&jm"
    set jn_n_node = $nd
  end
end
* columns: the gate clock of pa (latch A's output ea) is hi, that of pb (eb) is lo
wrdata scen.txt v(clk) v(pa) v(pb) v(xdut.ea) v(xdut.eb) v(xdut.hi) v(xdut.lo) v(en_h) v(pump_on) jp jq
destroy all

* ---------------- part 2: input edges d before a CLK edge; sweep, then bisection to 1 ps
* mode 0: the short sweep, then bisection; mode 1: the short sweep only (pump_on low, no phase
* to bisect); mode 2: the 5 us families, near the metastable point of the short family of the
* same latch (dm_a from pon_r_rise, dm_b from pon_r_fall), then bisection. Tokens: d in ns
* (mode 2: d - dm in ns); 99 is a bisection step. The PWL sources take the CLK edge (tp, te)
* and d (dp, de) apart, so that d keeps its digits (a control variable holds 6).
alterparam scen=0
set dm_a = 1
set dm_b = 1
set bis = ( 99 99 99 99 99 99 99 99 99 99 99 99 99 99 99 99 99 99 99 99 99 99 99 99 99 99 99 99 99 99 )
foreach fam 1 2 3 4 5 6 7 8 9 10
  set fm = $fam
  set mode = 0
  set tedge = 211e-9
  set tstop = 330n
  set toks = ( -2 -1 0 0.5 1 1.5 2 3 4 5 7 10 $bis )
  if $fm = 2 or $fm = 4 or $fm = 6 or $fm = 8
    set tedge = 261e-9
  end
  if $fm = 1
    set fname = pon_r_rise
  end
  if $fm = 2
    set fname = pon_r_fall
  end
  if $fm = 3
    set fname = pon_f_rise
  end
  if $fm = 4
    set fname = pon_f_fall
  end
  if $fm = 5
    set fname = en_r_rise
  end
  if $fm = 6
    set fname = en_r_fall
  end
  if $fm = 7
    set fname = en_r_rise_p0
    set mode = 1
  end
  if $fm = 8
    set fname = en_r_fall_p0
    set mode = 1
  end
  set dmref = 0
  if $fm = 9
    set fname = pon5u_r_rise
    set mode = 2
    set tedge = 5011e-9
    set dmref = $dm_a
  end
  if $fm = 10
    set fname = pon5u_r_fall
    set mode = 2
    set tedge = 5061e-9
    set dmref = $dm_b
  end
  if $mode = 2
    set tstop = 5.2u
    set toks = ( -0.1 0.1 -1 1 -3 3 $bis )
    if $dmref = 1
      echo FAIL: $fname: its short family found no metastable point to start from
      set toks = ( 99 )
    end
  end
  set k = 0
  set have = 0
  set dprev = 0
  set oprev = -1
  set dlo = 0
  set dhi = 0
  * mode 2: the largest d with the phase absent and the smallest with it present (1 s: none)
  set lo0 = -1
  set hi1 = 1
  set nonmono = 0
  * (no "continue" here: in ngspice 45 it leaves the outer foreach as well)
  foreach dd $toks
    set skip = 0
    if $dd = 99
      if $mode = 1 or $have = 0
        break
      end
      let wd = $dhi - $dlo
      if wd <= 1e-12
        break
      end
      let d = ($dlo + $dhi)/2
    else
      if $mode = 2 and $have = 1
        set skip = 1
      end
      let d = $dd*1n + $dmref
    end
    if $skip = 0
      set dnow = "$&d"
      if $fm = 1 or $fm = 2 or $fm = 9 or $fm = 10
        alterparam te=5n
        alterparam de=0
        alterparam tp=$tedge
        alterparam dp=$dnow
        alterparam p0=0
        alterparam p1=1
      end
      if $fm = 3 or $fm = 4
        alterparam te=5n
        alterparam de=0
        alterparam tp=$tedge
        alterparam dp=$dnow
        alterparam p0=1
        alterparam p1=0
      end
      if $fm = 5 or $fm = 6
        alterparam te=$tedge
        alterparam de=$dnow
        alterparam tp=1
        alterparam dp=0
        alterparam p0=1
        alterparam p1=1
      end
      if $fm = 7 or $fm = 8
        alterparam te=$tedge
        alterparam de=$dnow
        alterparam tp=1
        alterparam dp=0
        alterparam p0=0
        alterparam p1=0
      end
      reset
      tran 0.05n $tstop 0 0.1n
      let tlast = vecmax(time)
      let tend = $tstop
      if tlast < tend - 1p
        echo FAIL: $fname: the run for d = $dnow ended at $&tlast s, before $tstop
      end
      let vh = v(pvdd)[0]/2
      let v10 = v(pvdd)[0]/10
      let t1 = $tedge
      let t2 = $tedge + 40n
      * the phase of the half that the edge opens: pa after CLK's rise, pb after its fall
      let omax = -1
      if $fm = 1 or $fm = 3 or $fm = 5 or $fm = 7 or $fm = 9
        meas tran omax max v(pa) from=$&t1 to=$&t2
      else
        meas tran omax max v(pb) from=$&t1 to=$&t2
      end
      if omax < 0
        echo FAIL: $fname: outcome not measured (d = $dnow)
      end
      set o = 0
      if omax > vh
        set o = 1
      end
      set o10 = 0
      if omax > v10
        set o10 = 1
      end
      if $fm = 3 or $fm = 4
        set o = 0
        if omax < vh
          set o = 1
        end
        set o10 = 0
        if omax < v10
          set o10 = 1
        end
      end
      if $dd = 99
        if $o = 1
          set dhi = $dnow
        else
          set dlo = $dnow
        end
      else
        if $mode = 0
          if $oprev = 0 and $o = 1 and $have = 0
            set have = 1
            set dlo = $dprev
            set dhi = $dnow
          end
        end
        if $mode = 2
          if $o = 0 and $dnow > $lo0
            set lo0 = $dnow
          end
          if $o = 1 and $dnow < $hi1
            set hi1 = $dnow
          end
          if $lo0 > -1 and $hi1 < 1
            if $lo0 < $hi1
              set have = 1
              set dlo = $lo0
              set dhi = $hi1
            else
              echo FAIL: $fname: outcome not monotonic in d near the metastable point
              set nonmono = 1
            end
          end
        end
        set oprev = $o
        set dprev = $dnow
      end
      let jp = v(pa) - v(vin)
      let jq = -v(pa)
      foreach nd $jn_pmos_nodes
        let jtmp = v($nd) - v(vin)
        let jp = (jp + jtmp + abs(jp - jtmp))/2
        let jm = vecmax(jtmp)
        if jm > $jn_p_max_v
          set jn_p_max_v = "$&jm"
          set jn_p_node = $nd
        end
      end
      foreach nd $jn_nmos_nodes
        let jtmp = -v($nd)
        let jq = (jq + jtmp + abs(jq - jtmp))/2
        let jm = vecmax(jtmp)
        if jm > $jn_n_max_v
          set jn_n_max_v = "$&jm"
          set jn_n_node = $nd
        end
      end
      let dsw = 0*time + ($dnow)
      let kn = $k + 1
      set k = "$&kn"
      let dps = $dnow*1e12
      set fn = sw-{$fname}-{$k}.txt
      wrdata $fn v(clk) v(pa) v(pb) v(xdut.ea) v(xdut.eb) v(xdut.hi) v(xdut.lo) v(en_h) v(pump_on) jp jq dsw
      echo sweep $fname run $k d_ps $&dps outcome $o outcome10 $o10
      destroy all
      if $nonmono = 1
        break
      end
    end
  end
  if $mode = 1
    echo sweep $fname: $k runs, sweep only
  else
    if $have = 0
      echo FAIL: $fname: no change of outcome over the sweep of d (no metastable point bracketed)
    else
      let wd = $dhi - $dlo
      let dm = ($dlo + $dhi)/2
      let dms = 1e12*dm
      let wps = 1e12*wd
      if wd > 1.0001e-12
        echo FAIL: $fname: the bisection ended at a bracket of $&wps ps, not 1 ps
      end
      echo sweep $fname metastable point at d = $&dms ps, bracket $&wps ps, $k runs
      if $fm = 1
        set dm_a = "$&dm"
      end
      if $fm = 2
        set dm_b = "$&dm"
      end
    end
  end
end

let jn_p_max_v = $jn_p_max_v
let jn_n_max_v = $jn_n_max_v
let jn_max_v = jn_p_max_v
if jn_n_max_v > jn_max_v
  let jn_max_v = jn_n_max_v
end
print jn_max_v jn_p_max_v jn_n_max_v
echo jn_p_node: $jn_p_node, jn_n_node: $jn_n_node
shell python3 ../../../benches/blocks/clkdrv_enable_judge.py
.endc
.end
