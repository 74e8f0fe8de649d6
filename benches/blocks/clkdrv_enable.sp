clkdrv block bench: enables at any instant against the clock gate synchronised to CLK
* Cases of the design review's clkdrv rows C1-C5 and X1 and of the third cut's review S1, S8.
* CLK 0/vdd, 10 MHz, 50 %, through 1 kohm with 2 ns edges, running all the time (50 % points at
* the source: rising k*100+11 ns, falling k*100+61 ns). pump_on and en_h through 1 kohm with
* 0.5 ns edges (so that a 1 ns pulse exists). Load per phase: three final-driver inputs (nfet
* 2/0.5, pfet 4/0.5, from their own VIN copy) plus 20 fF, as clkdrv_nov.sp.
*
* Part 1, one run of 10 us (scen = 1). Times in ns, at the inputs' 50 % points; "mid" is the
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
*   i_en_run_ua: mean VIN current 4.3-4.4 us, pumping (the block's own; the load is on vinl)
*
* Part 2 (scen = 0), review C1 and S8: an input edge d ns before a CLK edge (the source's 50 %
* points, edge at 211 ns for CLK's rise, 261 ns for its fall), one short run (330 ns) per d:
*   pon_r_rise / pon_r_fall  pump_on rising (en_h up at 5 ns), latch A / latch B closing
*   pon_f_rise / pon_f_fall  pump_on falling (pumping from the start)
*   en_r_rise  / en_r_fall   en_h rising with pump_on high (the clock starts as en_h rises)
* a sweep of d (-2, -1, 0, 0.5, 1, 1.5, 2, 3, 4, 5, 7, 10 ns), then 10 bisection steps between the two
* neighbouring d whose outcome differs (the phase of that half present or not; for a falling
* pump_on, absent or not): the latch's metastable point, to ~1 ps.
*
* Figures: per case and overall (clkdrv_enable_judge.py, from the runs' data in the run
* folder): ovl_max_v (max of min(pa, pb)), t_gap_min_ns / t_gap_max_ns (50 %-50 % from one
* phase's fall to the other's rise), t_phase_min_ns (the shortest whole phase pulse, pulses
* ended by en_h falling excluded), t_cut_min_ns (the shortest pulse that en_h's fall ended),
* t_margin_min_ns (latch margin: from the gate clock closing, ckl or ckbl falling, to the latch
* output moving as the latch opens; floor 0.3 ns), t_late_max_ns (a latch that closed as its
* input moved and resolved after its gate clock rose: how late), jn_max_v (largest forward bias of any drain
* or source junction of the block: V(node) - V(VIN) on every node a PMOS touches, V(VSS) -
* V(node) on every node an NMOS touches; jn_p_node, jn_n_node name the worst nodes), and
* i_en_idle_ua, i_en_run_ua (clock current enabled, pump_on low / high).
.include ../../spice/clkdrv.spice

.param vdd=3.3 scen=1
.param tp=1 p0=0 p1=0 te=5n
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
+ 8036.25n {vdd*scen} 8935.75n {vdd*scen} 8936.25n 0 9035.75n 0 9036.25n {vdd*scen} 9935.75n {vdd*scen} 9936.25n 0)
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
+ 9910.25n {vdd*scen})

Vpon2 pon_s pon_m PWL(0 {p0*vdd*(1-scen)} {tp-0.25n} {p0*vdd*(1-scen)} {tp+0.25n} {p1*vdd*(1-scen)})
Ven2 en_s en_m PWL(0 0 {te-0.25n} 0 {te+0.25n} {vdd*(1-scen)})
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
save v(pa) v(pb) v(en_h) v(pump_on) v(pvdd) v(vin) i(vvin)
* the block's internal nodes (save) and the junction measure's node lists ($jn_pmos_nodes, $jn_nmos_nodes)
.include clkdrv_nodes.inc

* ---------------- part 1: the scenario
alterparam scen=1
reset
tran 0.05n 10u 0 0.1n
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
wrdata scen.txt v(pa) v(pb) v(xdut.ea) v(xdut.eb) v(xdut.hi) v(xdut.lo) v(en_h) v(pump_on) jp jq
destroy all

* ---------------- part 2: input edges d ns before a CLK edge; sweep, then bisection
alterparam scen=0
foreach fam 1 2 3 4 5 6
  set fm = $fam
  set tedge = 211e-9
  if $fm = 2 or $fm = 4 or $fm = 6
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
  set k = 0
  set have = 0
  set dprev = 0
  set oprev = -1
  set dlo = 0
  set dhi = 0
  foreach dd -2 -1 0 0.5 1 1.5 2 3 4 5 7 10 99 99 99 99 99 99 99 99 99 99
    if $dd = 99
      if $have = 0
        break
      end
      let d = ($dlo + $dhi)/2
    else
      let d = $dd*1n
    end
    let tx = $tedge - d
    if $fm = 1 or $fm = 2
      alterparam te=5n
      alterparam tp=$&tx
      alterparam p0=0
      alterparam p1=1
    end
    if $fm = 3 or $fm = 4
      alterparam te=5n
      alterparam tp=$&tx
      alterparam p0=1
      alterparam p1=0
    end
    if $fm = 5 or $fm = 6
      alterparam te=$&tx
      alterparam tp=1
      alterparam p0=1
      alterparam p1=1
    end
    set dnow = "$&d"
    reset
    tran 0.05n 330n 0 0.1n
    let vh = v(pvdd)[0]/2
    let t1 = $tedge
    let t2 = $tedge + 40n
    let omax = 0
    if $fm = 1 or $fm = 3 or $fm = 5
      meas tran omax max v(pa) from=$&t1 to=$&t2
    else
      meas tran omax max v(pb) from=$&t1 to=$&t2
    end
    set o = 0
    if omax > vh
      set o = 1
    end
    if $fm = 3 or $fm = 4
      set o = 0
      if omax < vh
        set o = 1
      end
    end
    if $dd = 99
      if $o = 1
        set dhi = $dnow
      else
        set dlo = $dnow
      end
    else
      if $oprev = 0 and $o = 1 and $have = 0
        set have = 1
        set dlo = $dprev
        set dhi = $dnow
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
    let kn = $k + 1
    set k = "$&kn"
    let dps = $dnow*1e12
    set fn = sw-{$fname}-{$k}.txt
    wrdata $fn v(pa) v(pb) v(xdut.ea) v(xdut.eb) v(xdut.hi) v(xdut.lo) v(en_h) v(pump_on) jp jq
    echo sweep $fname run $k d_ps $&dps outcome $o
    destroy all
  end
  if $have = 0
    echo FAIL: $fname: no change of outcome over the sweep of d (no metastable point bracketed)
  else
    let dms = 1e12*($dlo + $dhi)/2
    echo sweep $fname metastable point at d = $&dms ps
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
