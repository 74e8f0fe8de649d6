clkdrv block bench: park states, first edge, non-overlap gap, stop delay, edges, overlap
* (sleep current: clkdrv_sleep.sp; enables at any instant, fine sweeps: clkdrv_enable.sp)
* Third and fourth cuts: pump_on acts at the next CLK edge, so t_stop_ns (pump_on falling -> active phase
* falling) is up to a half period (T/2 = 50 ns) plus ~2 ns; en_h low clears the latches and
* parks both phases at once (t_enoff_*_ns, ~1.5 ns).
* CLK 0/vdd, 10 MHz, 50%, through 1 kohm with 2 ns edges, running all the time
* (high from k*100+10 ns to k*100+60 ns). pump_on and en_h through 1 kohm, 2 ns edges.
* Load per phase: three inverters (nfet 2/0.5, pfet 4/0.5) from their own VIN copy
* (so that the block's VIN current is the block's alone) plus 20 fF of wire.
*   0.0-0.5 us  en_h low, pump_on low     park (en_h)
*   0.5-1.03    en_h low, pump_on high    park (en_h)
*   1.03        en_h rises (CLK high)     first edge: pb rising at CLK's fall (third and fourth cuts;
*                                         latch A is closed, pa came at once in the second)
*   1.2-1.9     running                   gap, edges
*   2.03        pump_on falls (pa active) t_stop (pa): pa ends at CLK's fall, ~30 ns in
*                                         the third and fourth cuts; park (pump_on) 2.1-2.58
*   2.585       pump_on rises (CLK low)   first edge: pa rising at CLK's rise (third and fourth cuts)
*   2.785       pump_on falls (pb active) t_stop (pb): pb ends at CLK's rise
*   2.93        pump_on rises (CLK high)  first edge: pb rising at CLK's fall (third and fourth cuts)
*   3.03        en_h falls (pa active)    park (en_h) 3.1-3.29
*   3.30        en_h rises (CLK low)      first edge: pa rising at CLK's rise (third and fourth cuts)
*   3.585       en_h falls (pb active)    park (en_h) 3.6-3.79
*   3.80        en_h rises (CLK low)      first edge: pa rising at CLK's rise (third and fourth cuts)
*   4.06-4.92   pump_on edges on CLK edges; a 20 ns pump_on fall centred on a CLK fall
*               (4.75-4.77 us) and a 20 ns rise centred on a CLK rise (4.90-4.92 us)
*   5.113       pump_on falls 3 ns after CLK's rise starts (pb active): in the second cut a 3 ns
*               runt of g while pbn was still low; in the third, pa runs its whole half
*   5.252       pump_on rises (CLK high)
*   5.413       en_h falls 3 ns after CLK's rise starts (pb active): the same runt at EN falling
*   5.552       en_h rises (CLK high)
*   5.680       pump_on falls (CLK low) and stays low: the comparator idle
*   5.800       en_h falls with pump_on low, CLK low (design review C2; in the second cut, its NAND3 stack node s0a)
*   5.900       en_h rises (pump_on low: no edge)
*   6.030       en_h falls with pump_on low, CLK high
*   6.150       en_h rises
* ovl_max_v: the largest min(pa, pb) over the whole run (both high together).
* jn_max_v: the largest forward bias of any drain/source junction in the block over the whole
* run: V(node) - V(VIN) on every node that a PMOS (body on VIN) touches, V(VSS) - V(node) on
* every node that an NMOS (body on VSS) touches; jn_p_node and jn_n_node name the worst node.
.include ../../spice/clkdrv.spice

.param vdd=3.3
Vvin vin_s 0 {vdd}
Rvin vin_s vin 1
Vvinl vinl 0 {vdd}
Vclk clk_s 0 PULSE(0 {vdd} 10n 2n 2n 48n 100n)
Rclk clk_s clk 1k
Ven en_s 0 PWL(0 0 1.030u 0 1.032u {vdd} 3.030u {vdd} 3.032u 0 3.300u 0 3.302u {vdd}
+ 3.585u {vdd} 3.587u 0 3.800u 0 3.802u {vdd} 5.413u {vdd} 5.415u 0 5.55u 0 5.552u {vdd}
+ 5.800u {vdd} 5.802u 0 5.900u 0 5.902u {vdd} 6.030u {vdd} 6.032u 0 6.150u 0 6.152u {vdd})
Ren en_s en_h 1k
Vpon pon_s 0 PWL(0 0 0.5u 0 0.502u {vdd} 2.030u {vdd} 2.032u 0 2.585u 0 2.587u {vdd}
+ 2.785u {vdd} 2.787u 0 2.930u 0 2.932u {vdd} 4.060u {vdd} 4.062u 0 4.210u 0 4.212u {vdd}
+ 4.360u {vdd} 4.362u 0 4.510u 0 4.512u {vdd} 4.750u {vdd} 4.770u 0 4.900u 0 4.920u {vdd}
+ 5.113u {vdd} 5.115u 0 5.25u 0 5.252u {vdd} 5.680u {vdd} 5.682u 0)
Rpon pon_s pump_on 1k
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
save v(clk) v(pump_on) v(en_h) v(pa) v(pb) v(pvdd) v(vin)
* the block's internal nodes (save) and the junction measure's node lists ($jn_pmos_nodes, $jn_nmos_nodes)
.include clkdrv_nodes.inc
tran 0.05n 6.25u 0 0.1n
let vdd = v(pvdd)[0]
let vh = vdd/2
let v10 = 0.1*vdd
let v90 = 0.9*vdd
let fail = 0

* --- park states: the highest pa/pb while gated
let p1 = -1
let p2 = -1
let p3 = -1
let p4 = -1
let p5 = -1
let p6 = -1
let p7 = -1
let p8 = -1
meas tran p1 max v(pa) from=0.1u to=1.02u
meas tran p2 max v(pb) from=0.1u to=1.02u
meas tran p3 max v(pa) from=3.1u to=3.29u
meas tran p4 max v(pb) from=3.1u to=3.29u
meas tran p5 max v(pa) from=3.62u to=3.79u
meas tran p6 max v(pb) from=3.62u to=3.79u
meas tran p7 max v(pa) from=2.1u to=2.58u
meas tran p8 max v(pb) from=2.1u to=2.58u
if p1 < 0 or p2 < 0 or p3 < 0 or p4 < 0 or p5 < 0 or p6 < 0 or p7 < 0 or p8 < 0
  echo meas failed: park
  let fail = 1
else
  let park_en_v = p1
  if p2 > park_en_v
    let park_en_v = p2
  end
  if p3 > park_en_v
    let park_en_v = p3
  end
  if p4 > park_en_v
    let park_en_v = p4
  end
  if p5 > park_en_v
    let park_en_v = p5
  end
  if p6 > park_en_v
    let park_en_v = p6
  end
  let park_pon_v = p7
  if p8 > park_pon_v
    let park_pon_v = p8
  end
  print park_en_v park_pon_v
end

* --- first edge after each enable: phase (1 = pa, 2 = pb) and direction (1 = rising)
* expected phases, third and fourth cuts: 2, 1, 2, 1, 1 (the phase of the next whole half period; the
* second cut gave 1, 2, 1, 2, 2, the phase of the half the enable met)
let nrise = 0
let kk = 0
foreach te 1.030u 2.585u 2.930u 3.300u 3.800u
  let kk = kk + 1
  set k = "$&kk"
  let t_pa_cross_s = 1
  let t_pb_cross_s = 1
  meas tran t_pa_cross_s when v(pa)=$&vh cross=1 td=$te
  meas tran t_pb_cross_s when v(pb)=$&vh cross=1 td=$te
  if t_pa_cross_s < t_pb_cross_s
    let tf = t_pa_cross_s
    let ph = 1
  else
    let tf = t_pb_cross_s
    let ph = 2
  end
  if tf = 1
    echo meas failed: first edge after enable at $te
  end
  let tchk = tf + 1n
  if ph = 1
    meas tran v_after_first_v find v(pa) at=$&tchk
  else
    meas tran v_after_first_v find v(pb) at=$&tchk
  end
  let rising = 0
  if v_after_first_v > vh
    let rising = 1
    let nrise = nrise + 1
  end
  let first_phase_$k = ph
  let first_rising_$k = rising
  let first_delay_ns_$k = 1e9*(tf - $te)
  print first_phase_$k first_rising_$k first_delay_ns_$k
end
let first_edges_rising = nrise
print first_edges_rising

* --- stop delay: pump_on falling -> active phase falling; en_h falling likewise
let s1 = -1
let s2 = -1
let s3 = -1
let s4 = -1
meas tran s1 trig v(pump_on) val=$&vh fall=1 td=2.0u targ v(pa) val=$&vh fall=1 td=2.025u
meas tran s2 trig v(pump_on) val=$&vh fall=1 td=2.7u targ v(pb) val=$&vh fall=1 td=2.78u
meas tran s3 trig v(en_h) val=$&vh fall=1 td=3.0u targ v(pa) val=$&vh fall=1 td=3.025u
meas tran s4 trig v(en_h) val=$&vh fall=1 td=3.5u targ v(pb) val=$&vh fall=1 td=3.58u
if s1 < 0 or s2 < 0 or s3 < 0 or s4 < 0
  echo meas failed: t_stop_ns
  let fail = 1
else
  let t_stop_ns = 1e9*s1
  if s2 > s1
    let t_stop_ns = 1e9*s2
  end
  let t_stop_pa_ns = 1e9*s1
  let t_stop_pb_ns = 1e9*s2
  let t_enoff_pa_ns = 1e9*s3
  let t_enoff_pb_ns = 1e9*s4
  print t_stop_ns t_stop_pa_ns t_stop_pb_ns t_enoff_pa_ns t_enoff_pb_ns
end

* --- non-overlap gap in steady running (50% and 10% crossings)
let g1 = -1
let g2 = -1
let g3 = -1
let g4 = -1
meas tran g1 trig v(pa) val=$&vh fall=1 td=1.5u targ v(pb) val=$&vh rise=1 td=1.5u
meas tran g2 trig v(pb) val=$&vh fall=1 td=1.6u targ v(pa) val=$&vh rise=1 td=1.6u
meas tran g3 trig v(pa) val=$&v10 fall=1 td=1.5u targ v(pb) val=$&v10 rise=1 td=1.5u
meas tran g4 trig v(pb) val=$&v10 fall=1 td=1.6u targ v(pa) val=$&v10 rise=1 td=1.6u
if g1 < 0 or g2 < 0 or g3 < 0 or g4 < 0
  echo meas failed: t_gap_ns
  let fail = 1
else
  let t_gap_ns = 1e9*g1
  if g2 < g1
    let t_gap_ns = 1e9*g2
  end
  let t_gap_ab_ns = 1e9*g1
  let t_gap_ba_ns = 1e9*g2
  let t_gap10_ab_ns = 1e9*g3
  let t_gap10_ba_ns = 1e9*g4
  print t_gap_ns t_gap_ab_ns t_gap_ba_ns t_gap10_ab_ns t_gap10_ba_ns
end

* --- edges at pa and pb, 10-90%
let e1 = -1
let e2 = -1
let e3 = -1
let e4 = -1
meas tran e1 trig v(pa) val=$&v10 rise=1 td=1.5u targ v(pa) val=$&v90 rise=1 td=1.5u
meas tran e2 trig v(pa) val=$&v90 fall=1 td=1.5u targ v(pa) val=$&v10 fall=1 td=1.5u
meas tran e3 trig v(pb) val=$&v10 rise=1 td=1.5u targ v(pb) val=$&v90 rise=1 td=1.5u
meas tran e4 trig v(pb) val=$&v90 fall=1 td=1.5u targ v(pb) val=$&v10 fall=1 td=1.5u
if e1 < 0 or e2 < 0 or e3 < 0 or e4 < 0
  echo meas failed: t_edge_ns
  let fail = 1
else
  let t_edge_ns = e1
  if e2 > t_edge_ns
    let t_edge_ns = e2
  end
  if e3 > t_edge_ns
    let t_edge_ns = e3
  end
  if e4 > t_edge_ns
    let t_edge_ns = e4
  end
  let t_edge_ns = 1e9*t_edge_ns
  let t_pa_rise_ns = 1e9*e1
  let t_pa_fall_ns = 1e9*e2
  let t_pb_rise_ns = 1e9*e3
  let t_pb_fall_ns = 1e9*e4
  print t_edge_ns t_pa_rise_ns t_pa_fall_ns t_pb_rise_ns t_pb_fall_ns
end

* --- overlap: min(pa, pb) over the whole run
let ovl_max_v = vecmax((v(pa) + v(pb) - abs(v(pa) - v(pb)))/2)
print ovl_max_v

* --- forward junction bias of the block's rail-bodied devices (design review R13)
let jn_max_v = -10
let jn_p_max_v = -10
let jn_n_max_v = -10
* nodes that a PMOS drain or source touches (body on VIN)
foreach nd $jn_pmos_nodes
  let jtmp = vecmax(v($nd) - v(vin))
  if jtmp > jn_p_max_v
    let jn_p_max_v = jtmp
    set jn_p_node = $nd
  end
end
* nodes that an NMOS drain or source touches (body on VSS)
foreach nd $jn_nmos_nodes
  let jtmp = vecmax(-v($nd))
  if jtmp > jn_n_max_v
    let jn_n_max_v = jtmp
    set jn_n_node = $nd
  end
end
let jn_max_v = jn_p_max_v
if jn_n_max_v > jn_max_v
  let jn_max_v = jn_n_max_v
end
print jn_max_v jn_p_max_v jn_n_max_v
echo jn_p_node: $jn_p_node, jn_n_node: $jn_n_node
* the same over the enable falls with pump_on low only (5.66-6.25 us, review C2)
let jn_c2_max_v = -10
foreach nd $jn_nmos_nodes
  let vlo = 10
  meas tran vlo min v($nd) from=5.66u to=6.25u
  if -vlo > jn_c2_max_v
    let jn_c2_max_v = -vlo
    set jn_c2_node = $nd
  end
end
print jn_c2_max_v
echo jn_c2_node: $jn_c2_node
if jn_max_v < -1
  echo FAIL: no junction measured
end
.endc
.end
