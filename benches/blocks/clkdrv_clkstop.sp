clkdrv block bench: CLK stopped high and low, pump_on and en_h edges during a stop, restarts, a slow CLK
* The fourth cut's review, row L11 (and L1's race, L7's runts). A stopped CLK holds the running
* phase: a latch closes on ck's edge and only the next edge opens it, so with CLK stopped high
* pa stays high (latch A closed) until CLK falls, and only en_h parks it; stopped low, the same
* with pb. The restart after a stop in CLK high opens gate b with ea possibly 0 (L1's race);
* a CLK ramp through its threshold leaves ck and ckl mid-level with both gates partly on.
* CLK: 0/vdd, 10 MHz, 50 %, 2 ns edges (50 % points at k*100+11 ns rising and k*100+61 ns
* falling) as one PWL source: the edges of the running clock outside the stops, none inside them,
* and the two 1 us ramps inside the last stop; each stop starts with an edge that does not come
* and ends on the running clock's own edge, so that CLK restarts in step. CLK, pump_on and en_h
* through 1 kohm (pump_on and en_h with 2 ns edges); load per phase as clkdrv_nov.sp: three
* final-driver inputs (nfet 2/0.5, pfet 4/0.5, from their own VIN copy) plus 20 fF.
* One run of 63.4 us. Times in ns (50 % points). Each stop lasts 5 us, from the CLK edge that
* does not come (tS) to the restart edge (tR); en_h rises at 75, pump_on at 136.
*   stop_hi_pump      0-6000      pumping; CLK stopped high 561-5561 (pa held); restart on a fall
*   stop_lo_pump      6000-12000  pumping; stopped low 6611-11611 (pb held); restart on a rise
*   stop_hi_idle      12000-18000 pump_on falls at 12086; stopped high 12561-17561, idle
*   stop_lo_idle      18000-24000 idle; stopped low 18611-23611
*   stop_hi_pon_fall  24000-30000 pump_on rises at 24036; stopped high 24561-29561; pump_on
*                                 falls at 25561 (pa stays held); restart: no phase after
*   stop_lo_pon_fall  30000-36000 pump_on rises at 30036; stopped low 30611-35611; pump_on falls
*                                 at 31611 (pb stays held); restart: no phase after
*   stop_hi_en_fall   36000-42000 pump_on rises at 36036; stopped high 36561-41561; en_h falls at
*                                 37561 (parks pa) and rises at 39561 with pump_on high, CLK high:
*                                 latch A closed on 0, latch B takes 1; the restart (a fall) opens
*                                 gate b with ea = 0: pb first (L1's race)
*   stop_lo_en_fall   42000-48000 stopped low 42611-47611; en_h falls at 43611 (parks pb), rises
*                                 at 45611 with CLK low; the restart (a rise) gives pa first
*   stop_hi_pon_rise  48000-54000 pump_on falls at 48086; stopped high 48561-53561; pump_on rises
*                                 at 49561 (latch B takes it, gate b shut): pb first at the restart
*   stop_lo_pon_rise  54000-60000 pump_on falls at 54086; stopped low 54611-59611; pump_on rises
*                                 at 55611: pa first at the restart
*   ramp              60000-63400 pumping; stopped low from 60611 (pb held); CLK ramps 0 -> vdd
*                                 over 60711-61711 (1 us through its threshold: pb ends, pa comes),
*                                 stays high to 61911, ramps vdd -> 0 over 61911-62911 (pa ends, pb
*                                 comes), and restarts on a rise at 63011
* Figures (name = value):
*   ovl_max_v            max of min(pa, pb) over the whole run (budget 0.1 V)
*   t_phase_restart_min_ns  the shortest whole phase (VIN/2 up to VIN/2 down) in the six half
*                        periods after each restart (and the ramp's two halves) (budget >= 5 ns)
*   runt_max_v           the largest pa (pb) over one of those half periods of its own (from the
*                        CLK edge that opens it to 3 ns past the next) with no whole phase
*                        (review L7; budget 0.3 V)
*   t_gap_min_ns, t_gap_max_ns  50 %-50 % from one phase's fall to the other's rise in the
*                        half periods after the restarts (budget 2-5 ns); t_gap10_min_ns,
*                        t_gap10_max_ns at 10 % (L15); t_gap_ramp_min_ns .. t_gap10_ramp_max_ns
*                        the same at the two handovers of the ramps (a 1 us CLK edge)
*   restart_miss_n       cases whose count of whole phases after the restart differs from the
*                        expected one (6 pumping, 0 idle or after pump_on's fall, 8 for the ramp)
*   extra_rise_n         second rises of a phase in one of its half periods (chatter; budget 0)
*   stray_rise_n         rises of pa or pb from tS to 300 ns after tR outside their own half
*                        periods after the restart (budget 0)
*   hold_min_v           the lowest held phase during a stop while pumping (a stopped CLK holds
*                        the running phase), and while pump_on falls during the stop
*   stop_low_max_v       the largest pa or pb during a stop where it must stay low (the other
*                        phase of a held one; both when idle, and when pump_on rises in a stop)
*   park_stop_v          the largest pa or pb from 15 ns after en_h falls during a stop to the
*                        restart (phases parked after en_h falls, budget 15 ns); t_park_stop_ns
*                        from en_h's fall to the held phase's fall, both at VIN/2
*   jn_max_v             the largest forward bias of any drain or source junction of the block
*                        over the run: V(node) - V(VIN) on every node a PMOS touches, V(VSS) -
*                        V(node) on every node an NMOS touches (jn_p_node, jn_n_node name the
*                        worst nodes; budget 0.3 V)
* A measure that cannot be taken prints a "FAIL:" line (run.py then fails the run).
.include ../../spice/clkdrv.spice

.param vdd=3.3
Vvin vin_s 0 {vdd}
Rvin vin_s vin 1
Vvinl vinl 0 {vdd}
Vpvdd pvdd 0 {vdd}
* CLK: the running clock's edges and the stops (times in the header)
Vclk clk_s 0 PWL(0n 0 10n 0 12n {vdd} 60n {vdd} 62n 0 110n 0 112n {vdd} 160n {vdd} 162n 0 210n 0
+ 212n {vdd} 260n {vdd} 262n 0 310n 0 312n {vdd} 360n {vdd} 362n 0 410n 0 412n {vdd} 460n {vdd}
+ 462n 0 510n 0 512n {vdd} 5560n {vdd} 5562n 0 5610n 0 5612n {vdd} 5660n {vdd} 5662n 0 5710n 0
+ 5712n {vdd} 5760n {vdd} 5762n 0 5810n 0 5812n {vdd} 5860n {vdd} 5862n 0 5910n 0 5912n {vdd}
+ 5960n {vdd} 5962n 0 6010n 0 6012n {vdd} 6060n {vdd} 6062n 0 6110n 0 6112n {vdd} 6160n {vdd}
+ 6162n 0 6210n 0 6212n {vdd} 6260n {vdd} 6262n 0 6310n 0 6312n {vdd} 6360n {vdd} 6362n 0 6410n 0
+ 6412n {vdd} 6460n {vdd} 6462n 0 6510n 0 6512n {vdd} 6560n {vdd} 6562n 0 11610n 0 11612n {vdd}
+ 11660n {vdd} 11662n 0 11710n 0 11712n {vdd} 11760n {vdd} 11762n 0 11810n 0 11812n {vdd}
+ 11860n {vdd} 11862n 0 11910n 0 11912n {vdd} 11960n {vdd} 11962n 0 12010n 0 12012n {vdd}
+ 12060n {vdd} 12062n 0 12110n 0 12112n {vdd} 12160n {vdd} 12162n 0 12210n 0 12212n {vdd}
+ 12260n {vdd} 12262n 0 12310n 0 12312n {vdd} 12360n {vdd} 12362n 0 12410n 0 12412n {vdd}
+ 12460n {vdd} 12462n 0 12510n 0 12512n {vdd} 17560n {vdd} 17562n 0 17610n 0 17612n {vdd}
+ 17660n {vdd} 17662n 0 17710n 0 17712n {vdd} 17760n {vdd} 17762n 0 17810n 0 17812n {vdd}
+ 17860n {vdd} 17862n 0 17910n 0 17912n {vdd} 17960n {vdd} 17962n 0 18010n 0 18012n {vdd}
+ 18060n {vdd} 18062n 0 18110n 0 18112n {vdd} 18160n {vdd} 18162n 0 18210n 0 18212n {vdd}
+ 18260n {vdd} 18262n 0 18310n 0 18312n {vdd} 18360n {vdd} 18362n 0 18410n 0 18412n {vdd}
+ 18460n {vdd} 18462n 0 18510n 0 18512n {vdd} 18560n {vdd} 18562n 0 23610n 0 23612n {vdd}
+ 23660n {vdd} 23662n 0 23710n 0 23712n {vdd} 23760n {vdd} 23762n 0 23810n 0 23812n {vdd}
+ 23860n {vdd} 23862n 0 23910n 0 23912n {vdd} 23960n {vdd} 23962n 0 24010n 0 24012n {vdd}
+ 24060n {vdd} 24062n 0 24110n 0 24112n {vdd} 24160n {vdd} 24162n 0 24210n 0 24212n {vdd}
+ 24260n {vdd} 24262n 0 24310n 0 24312n {vdd} 24360n {vdd} 24362n 0 24410n 0 24412n {vdd}
+ 24460n {vdd} 24462n 0 24510n 0 24512n {vdd} 29560n {vdd} 29562n 0 29610n 0 29612n {vdd}
+ 29660n {vdd} 29662n 0 29710n 0 29712n {vdd} 29760n {vdd} 29762n 0 29810n 0 29812n {vdd}
+ 29860n {vdd} 29862n 0 29910n 0 29912n {vdd} 29960n {vdd} 29962n 0 30010n 0 30012n {vdd}
+ 30060n {vdd} 30062n 0 30110n 0 30112n {vdd} 30160n {vdd} 30162n 0 30210n 0 30212n {vdd}
+ 30260n {vdd} 30262n 0 30310n 0 30312n {vdd} 30360n {vdd} 30362n 0 30410n 0 30412n {vdd}
+ 30460n {vdd} 30462n 0 30510n 0 30512n {vdd} 30560n {vdd} 30562n 0 35610n 0 35612n {vdd}
+ 35660n {vdd} 35662n 0 35710n 0 35712n {vdd} 35760n {vdd} 35762n 0 35810n 0 35812n {vdd}
+ 35860n {vdd} 35862n 0 35910n 0 35912n {vdd} 35960n {vdd} 35962n 0 36010n 0 36012n {vdd}
+ 36060n {vdd} 36062n 0 36110n 0 36112n {vdd} 36160n {vdd} 36162n 0 36210n 0 36212n {vdd}
+ 36260n {vdd} 36262n 0 36310n 0 36312n {vdd} 36360n {vdd} 36362n 0 36410n 0 36412n {vdd}
+ 36460n {vdd} 36462n 0 36510n 0 36512n {vdd} 41560n {vdd} 41562n 0 41610n 0 41612n {vdd}
+ 41660n {vdd} 41662n 0 41710n 0 41712n {vdd} 41760n {vdd} 41762n 0 41810n 0 41812n {vdd}
+ 41860n {vdd} 41862n 0 41910n 0 41912n {vdd} 41960n {vdd} 41962n 0 42010n 0 42012n {vdd}
+ 42060n {vdd} 42062n 0 42110n 0 42112n {vdd} 42160n {vdd} 42162n 0 42210n 0 42212n {vdd}
+ 42260n {vdd} 42262n 0 42310n 0 42312n {vdd} 42360n {vdd} 42362n 0 42410n 0 42412n {vdd}
+ 42460n {vdd} 42462n 0 42510n 0 42512n {vdd} 42560n {vdd} 42562n 0 47610n 0 47612n {vdd}
+ 47660n {vdd} 47662n 0 47710n 0 47712n {vdd} 47760n {vdd} 47762n 0 47810n 0 47812n {vdd}
+ 47860n {vdd} 47862n 0 47910n 0 47912n {vdd} 47960n {vdd} 47962n 0 48010n 0 48012n {vdd}
+ 48060n {vdd} 48062n 0 48110n 0 48112n {vdd} 48160n {vdd} 48162n 0 48210n 0 48212n {vdd}
+ 48260n {vdd} 48262n 0 48310n 0 48312n {vdd} 48360n {vdd} 48362n 0 48410n 0 48412n {vdd}
+ 48460n {vdd} 48462n 0 48510n 0 48512n {vdd} 53560n {vdd} 53562n 0 53610n 0 53612n {vdd}
+ 53660n {vdd} 53662n 0 53710n 0 53712n {vdd} 53760n {vdd} 53762n 0 53810n 0 53812n {vdd}
+ 53860n {vdd} 53862n 0 53910n 0 53912n {vdd} 53960n {vdd} 53962n 0 54010n 0 54012n {vdd}
+ 54060n {vdd} 54062n 0 54110n 0 54112n {vdd} 54160n {vdd} 54162n 0 54210n 0 54212n {vdd}
+ 54260n {vdd} 54262n 0 54310n 0 54312n {vdd} 54360n {vdd} 54362n 0 54410n 0 54412n {vdd}
+ 54460n {vdd} 54462n 0 54510n 0 54512n {vdd} 54560n {vdd} 54562n 0 59610n 0 59612n {vdd}
+ 59660n {vdd} 59662n 0 59710n 0 59712n {vdd} 59760n {vdd} 59762n 0 59810n 0 59812n {vdd}
+ 59860n {vdd} 59862n 0 59910n 0 59912n {vdd} 59960n {vdd} 59962n 0 60010n 0 60012n {vdd}
+ 60060n {vdd} 60062n 0 60110n 0 60112n {vdd} 60160n {vdd} 60162n 0 60210n 0 60212n {vdd}
+ 60260n {vdd} 60262n 0 60310n 0 60312n {vdd} 60360n {vdd} 60362n 0 60410n 0 60412n {vdd}
+ 60460n {vdd} 60462n 0 60510n 0 60512n {vdd} 60560n {vdd} 60562n 0 60711n 0 61711n {vdd}
+ 61911n {vdd} 62911n 0 63010n 0 63012n {vdd} 63060n {vdd} 63062n 0 63110n 0 63112n {vdd}
+ 63160n {vdd} 63162n 0 63210n 0 63212n {vdd} 63260n {vdd} 63262n 0 63310n 0 63312n {vdd}
+ 63360n {vdd} 63362n 0)
Rclk clk_s clk 1k
Vpon pon_s 0 PWL(0n 0 135n 0 137n {vdd} 12085n {vdd} 12087n 0 24035n 0 24037n {vdd} 25560n {vdd}
+ 25562n 0 30035n 0 30037n {vdd} 31610n {vdd} 31612n 0 36035n 0 36037n {vdd} 48085n {vdd} 48087n 0
+ 49560n 0 49562n {vdd} 54085n {vdd} 54087n 0 55610n 0 55612n {vdd})
Rpon pon_s pump_on 1k
Ven en_s 0 PWL(0n 0 74n 0 76n {vdd} 37560n {vdd} 37562n 0 39560n 0 39562n {vdd} 43610n {vdd}
+ 43612n 0 45610n 0 45612n {vdd})
Ren en_s en_h 1k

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
tran 0.05n 63.4u 0 0.1n
* a transient that stopped early (its time step collapsed) is no run
let tlast = vecmax(time)
if tlast < 63.4u - 1p
  echo FAIL: the run ended at $&tlast s, before 63.4 us
end
let vdd = v(pvdd)[0]
let vh = vdd/2
let v10 = vdd/10
let fail = 0

* the cases, their expected whole phases after the restart, and their spans (tS to tR + 300 ns);
* the half periods judged after each restart (start, end, phase 1 = pa / 2 = pb, case, 1 for
* the ramp's two); the
* checks during the stops (from, to, kind, case: 1 pa held, 2 pb held, 3 pa low, 4 pb low,
* 5 both low, 6 both parked after en_h's fall); the en_h falls during a stop (time, held phase,
* case). Times in ns.
set cases = ( stop_hi_pump stop_lo_pump stop_hi_idle stop_lo_idle stop_hi_pon_fall stop_lo_pon_fall stop_hi_en_fall stop_lo_en_fall stop_hi_pon_rise stop_lo_pon_rise ramp )
set nexp = ( 6 6 0 0 0 0 6 6 6 6 8 )
set spa = ( 561 6611 12561 18611 24561 30611 36561 42611 48561 54611 60611 )
set spb = ( 5861 11911 17861 23911 29861 35911 41861 47911 53861 59911 63311 )
set wt = ( 5561 5611 5661 5711 5761 5811 11611 11661 11711 11761 11811 11861 17561 17611 )
set wt = ( $wt 17661 17711 17761 17811 23611 23661 23711 23761 23811 23861 29561 29611 29661 29711 )
set wt = ( $wt 29761 29811 35611 35661 35711 35761 35811 35861 41561 41611 41661 41711 41761 41811 )
set wt = ( $wt 47611 47661 47711 47761 47811 47861 53561 53611 53661 53711 53761 53811 59611 59661 )
set wt = ( $wt 59711 59761 59811 59861 60711 61911 63011 63061 63111 63161 63211 63261 )
set we = ( 5614 5664 5714 5764 5814 5864 11664 11714 11764 11814 11864 11914 17614 17664 )
set we = ( $we 17714 17764 17814 17864 23664 23714 23764 23814 23864 23914 29614 29664 29714 29764 )
set we = ( $we 29814 29864 35664 35714 35764 35814 35864 35914 41614 41664 41714 41764 41814 41864 )
set we = ( $we 47664 47714 47764 47814 47864 47914 53614 53664 53714 53764 53814 53864 59664 59714 )
set we = ( $we 59764 59814 59864 59914 61914 63014 63064 63114 63164 63214 63264 63314 )
set wp = ( 2 1 2 1 2 1 1 2 1 2 1 2 2 1 2 1 2 1 1 2 1 2 1 2 2 1 2 1 2 1 1 2 1 2 )
set wp = ( $wp 1 2 2 1 2 1 2 1 1 2 1 2 1 2 2 1 2 1 2 1 1 2 1 2 1 2 1 2 1 2 1 2 1 2 )
set wc = ( 1 1 1 1 1 1 2 2 2 2 2 2 3 3 3 3 3 3 4 4 4 4 4 4 5 5 5 5 5 5 6 6 6 6 )
set wc = ( $wc 6 6 7 7 7 7 7 7 8 8 8 8 8 8 9 9 9 9 9 9 10 10 10 10 10 10 11 11 11 11 11 11 11 11 )
set wr = ( 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 )
set wr = ( $wr 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 1 1 0 0 0 0 0 0 )
set st = ( 566 566 6616 6616 12561 18611 24566 24566 30616 30616 36566 36566 37576 42616 )
set st = ( $st 42616 43626 48561 54611 60616 60616 )
set se = ( 5561 5561 11611 11611 17561 23611 29561 29561 35611 35611 37561 37561 41561 43611 )
set se = ( $se 43611 47611 53561 59611 60711 60711 )
set sk = ( 1 4 2 3 5 5 1 4 2 3 1 4 6 2 3 6 5 5 2 3 )
set sc = ( 1 1 2 2 3 4 5 5 6 6 7 7 7 8 8 8 9 10 11 11 )
set pkt = ( 37561 43611 )
set pkh = ( 1 2 )
set pkc = ( 7 8 )

* rises of each phase at VIN/2: 1 at the first time point above it
let n = length(time)
let nm1 = n - 1
let nm2 = n - 2
let ha = v(pa) gt vh
let hb = v(pb) gt vh
let ra = ha[1,$&nm1]*(1 - ha[0,$&nm2])
let rb = hb[1,$&nm1]*(1 - hb[0,$&nm2])
let tr1 = time[1,$&nm1]
let ovl = (v(pa) + v(pb) - abs(v(pa) - v(pb)))/2

* per case (index 1-11): whole phases, second rises, shortest phase, largest runt, gaps
let c_n = vector(12)*0
let c_x = vector(12)*0
let c_ph = vector(12)*0 + 1
let c_rt = vector(12)*0 - 1
let c_gmin = vector(12)*0 + 1
let c_gmax = vector(12)*0 - 1
let c_g10min = vector(12)*0 + 1
let c_g10max = vector(12)*0 - 1
* the ramp's gaps: min, max at 50 %; min, max at 10 %
let rg = vector(4)*0
let rg[0] = 1
let rg[1] = -1
let rg[2] = 1
let rg[3] = -1

* --- the half periods after each restart (and the ramp's two)
let k = 0
foreach wsn $wt
  let k = k + 1
  set kk = "$&k"
  let ws = $wsn*1n
  let we = $we[$kk]*1n
  set ci = $wc[$kk]
  if $wp[$kk] = 1
    set ph = pa
    set ot = pb
    let rr = ra
  else
    set ph = pb
    set ot = pa
    let rr = rb
  end
  let msk = (tr1 ge ws)*(tr1 lt we)
  let nr = mean(rr*msk)*length(rr)
  let m = -1
  meas tran m max v($ph) from=$&ws to=$&we
  if m < 0
    echo FAIL: half period $kk ($ph from $wsn ns): not measured
    let fail = 1
  end
  if nr > 0.5
    let c_n[$ci] = c_n[$ci] + 1
    if nr > 1.5
      let c_x[$ci] = c_x[$ci] + nr - 1
    end
    let tr = -1
    let tf = -1
    meas tran tr when v($ph)=$&vh rise=1 td=$&ws
    meas tran tf when v($ph)=$&vh fall=1 td=$&tr
    if tr < 0 or tf < tr
      echo FAIL: half period $kk ($ph from $wsn ns): phase not measured
      let fail = 1
    else
      let w = tf - tr
      if w < c_ph[$ci]
        let c_ph[$ci] = w
      end
    end
    * gap: the other phase's fall within 25 ns before this rise (a handover), at 50 % and 10 %
    * (the ramp's two half periods have gaps of their own: a slow CLK, not a 2 ns edge)
    let tb = tr - 25n
    let vo = -1
    meas tran vo find v($ot) at=$&tb
    if vo > vh
      let tq = -1
      meas tran tq when v($ot)=$&vh fall=1 td=$&tb
      if tq < 0
        echo FAIL: half period $kk: gap not measured
        let fail = 1
      else
        let g = tr - tq
        if $wr[$kk] = 1
          let rg[0] = min(rg[0], g)
          let rg[1] = max(rg[1], g)
        else
          if g < c_gmin[$ci]
            let c_gmin[$ci] = g
          end
          if g > c_gmax[$ci]
            let c_gmax[$ci] = g
          end
        end
      end
    end
    let tr10 = -1
    meas tran tr10 when v($ph)=$&v10 rise=1 td=$&ws
    let tb = tr10 - 25n
    let vo = -1
    meas tran vo find v($ot) at=$&tb
    if vo > v10
      let tq = -1
      meas tran tq when v($ot)=$&v10 fall=1 td=$&tb
      if tq < 0 or tr10 < 0
        echo FAIL: half period $kk: 10 % gap not measured
        let fail = 1
      else
        let g = tr10 - tq
        if $wr[$kk] = 1
          let rg[2] = min(rg[2], g)
          let rg[3] = max(rg[3], g)
        else
          if g < c_g10min[$ci]
            let c_g10min[$ci] = g
          end
          if g > c_g10max[$ci]
            let c_g10max[$ci] = g
          end
        end
      end
    end
  else
    if m > c_rt[$ci]
      let c_rt[$ci] = m
    end
  end
end

* --- per case: overlap, whole phases against the expected, stray rises
let ovl_max_v = vecmax(ovl)
let restart_miss_n = 0
let extra_rise_n = 0
let stray_rise_n = 0
let t_phase_restart_min_ns = 1e9
let runt_max_v = -1
let t_gap_min_ns = 1e9
let t_gap_max_ns = -1e9
let t_gap10_min_ns = 1e9
let t_gap10_max_ns = -1e9
let k = 0
foreach nm $cases
  let k = k + 1
  set kk = "$&k"
  let a = $spa[$kk]*1n
  let b = $spb[$kk]*1n
  let co = -1
  meas tran co max ovl from=$&a to=$&b
  let msk = (tr1 ge a)*(tr1 lt b)
  let nall = mean((ra + rb)*msk)*length(ra)
  let nown = c_n[$kk] + c_x[$kk]
  let nstray = nall - nown
  let stray_rise_n = stray_rise_n + nstray
  let extra_rise_n = extra_rise_n + c_x[$kk]
  let cn = c_n[$kk]
  if cn <> $nexp[$kk]
    let restart_miss_n = restart_miss_n + 1
  end
  let cph = 1e9*c_ph[$kk]
  let crt = c_rt[$kk]
  let cg1 = 1e9*c_gmin[$kk]
  let cg2 = 1e9*c_gmax[$kk]
  let cg3 = 1e9*c_g10min[$kk]
  let cg4 = 1e9*c_g10max[$kk]
  if cn > 0.5
    if cph < t_phase_restart_min_ns
      let t_phase_restart_min_ns = cph
    end
  end
  if crt > runt_max_v
    let runt_max_v = crt
  end
  if cg2 > -1e8
    if cg1 < t_gap_min_ns
      let t_gap_min_ns = cg1
    end
    if cg2 > t_gap_max_ns
      let t_gap_max_ns = cg2
    end
  end
  if cg4 > -1e8
    if cg3 < t_gap10_min_ns
      let t_gap10_min_ns = cg3
    end
    if cg4 > t_gap10_max_ns
      let t_gap10_max_ns = cg4
    end
  end
  echo case $nm: ovl $&co V / whole phases $&cn (expected $nexp[$kk]) / stray rises $&nstray / shortest $&cph ns / runt $&crt V / gap $&cg1 .. $&cg2 ns (10 %: $&cg3 .. $&cg4 ns)
end
if t_phase_restart_min_ns > 1e8
  echo FAIL: no whole phase after any restart
  let fail = 1
end
if runt_max_v < 0 or t_gap_max_ns < -1e8 or t_gap10_max_ns < -1e8
  echo FAIL: runts or gaps not measured
  let fail = 1
end
print ovl_max_v t_phase_restart_min_ns runt_max_v t_gap_min_ns t_gap_max_ns t_gap10_min_ns t_gap10_max_ns
if rg[1] < 0 or rg[3] < 0
  echo FAIL: the ramp's gaps not measured
  let fail = 1
else
  let t_gap_ramp_min_ns = 1e9*rg[0]
  let t_gap_ramp_max_ns = 1e9*rg[1]
  let t_gap10_ramp_min_ns = 1e9*rg[2]
  let t_gap10_ramp_max_ns = 1e9*rg[3]
  print t_gap_ramp_min_ns t_gap_ramp_max_ns t_gap10_ramp_min_ns t_gap10_ramp_max_ns
end
print restart_miss_n extra_rise_n stray_rise_n

* --- during the stops: held phases, phases that must stay low, the park after en_h's fall
let hold_min_v = 10
let stop_low_max_v = -1
let park_stop_v = -1
let k = 0
foreach stn $st
  let k = k + 1
  set kk = "$&k"
  let a = $stn*1n
  let b = $se[$kk]*1n
  set kd = $sk[$kk]
  let m1 = -1
  let m2 = -1
  if $kd = 1
    meas tran m1 min v(pa) from=$&a to=$&b
  end
  if $kd = 2
    meas tran m1 min v(pb) from=$&a to=$&b
  end
  if $kd = 3
    meas tran m1 max v(pa) from=$&a to=$&b
  end
  if $kd = 4
    meas tran m1 max v(pb) from=$&a to=$&b
  end
  if $kd = 5 or $kd = 6
    meas tran m1 max v(pa) from=$&a to=$&b
    meas tran m2 max v(pb) from=$&a to=$&b
    if m2 > m1
      let m1 = m2
    end
  end
  if m1 < 0
    echo FAIL: stop check $kk (kind $kd from $stn ns): not measured
    let fail = 1
  end
  if $kd = 1 or $kd = 2
    if m1 < hold_min_v
      let hold_min_v = m1
    end
  end
  if $kd = 3 or $kd = 4 or $kd = 5
    if m1 > stop_low_max_v
      let stop_low_max_v = m1
    end
  end
  if $kd = 6
    if m1 > park_stop_v
      let park_stop_v = m1
    end
  end
  echo stop check $kk / case $sc[$kk] / kind $kd / $stn to $se[$kk] ns: $&m1 V
end
let t_park_stop_ns = -1
let k = 0
foreach ptn $pkt
  let k = k + 1
  set kk = "$&k"
  let tf = $ptn*1n
  let tb = tf - 10n
  let tc = tf - 5n
  if $pkh[$kk] = 1
    set ph = pa
  else
    set ph = pb
  end
  let vb = -1
  meas tran vb find v($ph) at=$&tc
  if vb < vh
    echo FAIL: en_h falling at $ptn ns: the held phase $ph was not high
    let fail = 1
  else
    let tpk = -1
    meas tran tpk trig v(en_h) val=$&vh fall=1 td=$&tb targ v($ph) val=$&vh fall=1 td=$&tb
    if tpk < 0
      echo FAIL: en_h falling at $ptn ns: park not measured
      let fail = 1
    else
      if 1e9*tpk > t_park_stop_ns
        let t_park_stop_ns = 1e9*tpk
      end
    end
  end
end
print hold_min_v stop_low_max_v park_stop_v t_park_stop_ns

* --- forward junction bias of the block's rail-bodied devices (design review R13)
let jn_p_max_v = -10
let jn_n_max_v = -10
foreach nd $jn_pmos_nodes
  let jtmp = vecmax(v($nd) - v(vin))
  if jtmp > jn_p_max_v
    let jn_p_max_v = jtmp
    set jn_p_node = $nd
  end
end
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
if jn_max_v < -1
  echo FAIL: no junction measured
end
.endc
.end
