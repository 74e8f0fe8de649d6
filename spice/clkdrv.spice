* clkdrv (fourth cut): clock gate synchronised to CLK, two-phase non-overlap generator, pre-drivers.
* Ports, topology, budget and figures: block note "clkdrv: clock gating and non-overlap phases".
* pump_on and en_h reach the phase gates only through a latch per phase, closed on ck's edges;
* en_h low clears both latches at once (parks both phases). The latch clocks hi and lo are also
* the phase clocks: pa can rise only inside hi (ck and its delayed copy ckl both high), pb only
* inside lo (both low), so the settling delay t_s is both the latches' settling time and the gap.
* Stack order rule: in every NMOS stack the input that turns off first sits at the VSS end, or
* the node above the bottom device is held up by a keeper; in the PMOS stack the input that
* rises first sits at the VIN end. Designed capacitors are MIMs (top plate first), but for the
* settling delay's MOS gate capacitors, which follow the devices' corner as its t_s must.
* Leakage rule: an NMOS that can sit off alone across VIN in sleep is L = 1.

.subckt clkdrv CLK pump_on en_h pa pb VIN VSS

* --- enables: enl = not en_h; en_hd = en_h, rising ~3 ns late; e = pump_on and en_hd
XMPEL enl en_h VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 $ drives the two clears and the clamp
XMNEL enl en_h VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ L = 1: off across VIN in sleep
XMPES en_x enl VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ minimum switch: little channel charge on en_x
XMPED en_d0 VSS en_x VIN sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=2 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ the enable delay's resistor; gate static on VSS
XCED en_d0 VSS sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5 $ 12.5 fF: en_d0 rises ~2 ns after en_h
XMNED en_d0 enl VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ en_d0 falls at once with en_h
XMPEB1 en_d1 en_d0 VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 $ buffer: en_d0 sees one gate, no moving drain
XMNEB1 en_d1 en_d0 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ L = 1: off across VIN in sleep
XMPEB2 en_hd en_d1 VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 $ en_hd into one NMOS gate
XMNEB2 en_hd en_d1 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ on in sleep
XMPE1 en_n en_hd VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ static input: minimum
XMPE2 en_n pump_on VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ minimum: little channel charge drawn from en_n
XMNE1 en_n en_hd se VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ en_hd at the drain end; L = 1: off alone across VIN in sleep
XMNE2 se pump_on VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ pump_on at the VSS end; L = 1: off across VIN in sleep
XMKSE se pump_on VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ keeper: se never floats at VSS under pump_on's fall
XCEN en_n VSS sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5 $ 12.5 fF: holds en_n against pump_on's edges through two gates
XMPE3 e en_n VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=0.5 as=0.435 ad=0.435 ps=3.58 pd=3.58 $ e into two latch inputs in < 0.3 ns
XMNE3 e en_n VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.84 l=0.5 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 $ half the PMOS; on in sleep
Cw_enl enl VSS 2f $ local net
Cw_en_x en_x VSS 1f $ local net
Cw_en_d0 en_d0 VSS 1f $ local net
Cw_en_d1 en_d1 VSS 1f $ local net
Cw_en_hd en_hd VSS 2f $ local net
Cw_se se VSS 1f $ diffusion-shared stack node
Cw_en_n en_n VSS 1f $ local net
Cw_e e VSS 3f $ to both latches

* --- clock gate: ck = CLK and en_h, CLK at the VSS end (in sleep CLK moves only sk)
XMPK1 ckn CLK VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ ckn rises in < 0.3 ns
XMPK2 ckn en_h VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ holds ckn at VIN in sleep
XMNK2 ckn en_h sk VSS sky130_fd_pr__nfet_g5v0d10v5 w=1.5 l=1 as=0.435 ad=0.435 ps=3.58 pd=3.58 $ L = 1: off alone across VIN in sleep
XMNK1 sk CLK VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1.5 l=0.5 as=0.435 ad=0.435 ps=3.58 pd=3.58 $ CLK at the VSS end
XMNKC sk enl VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ clamps sk in sleep against CLK's edges
XMPK3 ck ckn VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ ck into the NOR and NAND (~8 fF)
XMNK3 ck ckn VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ half the PMOS: equal edges
Cw_sk sk VSS 1f $ diffusion-shared stack node
Cw_ckn ckn VSS 2f $ local net
Cw_ck ck VSS 3f $ to the latch clocks

* --- settling delay: ckl = ck delayed by t_s (~3 ns at tt) on both edges: two stages of a
* minimum inverter into a poly resistor and MOS gate capacitors, and a restoring inverter. The
* RC, not the inverters, sets most of t_s, which follows the devices' corner far less than a
* current-starved stage's (gap 2.6-4.8 ns against x3 over every corner and res/cap pairing), and
* each ck edge crosses the two equal inverters' threshold once rising and once falling
XMPD1 x1 ckn VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 $ minimum inverter: its drive is small beside R
XMND1 x1 ckn VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ as XMPD1
XRD1 x1 y1 VSS sky130_fd_pr__res_high_po w=0.35 l=49 $ ~46 kohm: t_s with y1's capacitors
XMCY1N VSS y1 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=3 l=1 as=0.87 ad=0.87 ps=6.58 pd=6.58 $ gate capacitor, on while y1 is high: C follows the devices' corner
XMCY1P VIN y1 VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=3 l=1 as=0.87 ad=0.87 ps=6.58 pd=6.58 $ gate capacitor, on while y1 is low: the sum flat over the swing
XMRY1 y1 enl VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.84 l=0.5 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 $ resets y1 while en_h is low: t_s restarts at each enable
XMPD2 x2 y1 VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=1 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 $ L = 1: less crowbar under y1's ramp; XMPD3's threshold
XMND2 x2 y1 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ as XMPD2
XRD2 x2 y2 VSS sky130_fd_pr__res_high_po w=0.35 l=49 $ as XRD1
XMCY2N VSS y2 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=3 l=1 as=0.87 ad=0.87 ps=6.58 pd=6.58 $ as XMCY1N
XMCY2P VIN y2 VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=3 l=1 as=0.87 ad=0.87 ps=6.58 pd=6.58 $ as XMCY1P
XMRY2 y2 en_h VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=0.5 as=0.435 ad=0.435 ps=3.58 pd=3.58 $ resets y2 (ckl low) while en_h is low, as XMRY1
XMPD3 ckl y2 VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=1 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 $ restores y2's ramp; as XMPD2 (equal thresholds: equal edges)
XMND3 ckl y2 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ as XMPD3; on in sleep
Cw_x1 x1 VSS 1f $ local net
Cw_y1 y1 VSS 2f $ local net
Cw_x2 x2 VSS 1f $ local net
Cw_y2 y2 VSS 2f $ local net
Cw_ckl ckl VSS 3f $ to the latch clocks

* --- latch and phase clocks: hi = ck and ckl (latch B transparent, pa's window), lo = ckn and
* ckln (latch A transparent, pb's window): mirror images, a NAND and an inverter each. Each falls
* on ck's edge and rises t_s later
XMPL1 ckln ckl VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 $ ckln = not ckl, one inverter behind as ck is behind ckn
XMNL1 ckln ckl VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ on in sleep
XMPL2 lon ckn VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 $ lon rises on ckn's fall (ck's rise) at once
XMPL3 lon ckln VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 $ as XMPL2
XMNL2 lon ckln sl VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.84 l=0.5 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 $ ckln at the drain end: ckn turns off first
XMNL3 sl ckn VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.84 l=0.5 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 $ ckn at the VSS end
XCSL sl VSS sky130_fd_pr__cap_mim_m3_1 w=1.6 l=1.6 $ 5 fF: as XCSH
XMPL4 lo lon VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=0.5 as=0.435 ad=0.435 ps=3.58 pd=3.58 $ as XMPH3
XMNL4 lo lon VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1.5 l=1 as=0.435 ad=0.435 ps=3.58 pd=3.58 $ lo falls on ck at once; off across VIN in sleep: L = 1
XMPH1 hin ck VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 $ hin rises on ck at once
XMPH2 hin ckl VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 $ as XMPH1
XMNH1 hin ckl sh VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.84 l=0.5 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 $ ckl at the drain end: ck turns off first
XMNH2 sh ck VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.84 l=0.5 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 $ ck at the VSS end; off in sleep under XMNH1
XCSH sh VSS sky130_fd_pr__cap_mim_m3_1 w=1.6 l=1.6 $ 5 fF: takes XMNH2's channel charge at ck's fall before hin lifts sh
XMPH3 hi hin VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=0.5 as=0.435 ad=0.435 ps=3.58 pd=3.58 $ hi into ~10 fF in < 0.4 ns; holds hi against gate a's stack
XMNH3 hi hin VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1.5 l=1 as=0.435 ad=0.435 ps=3.58 pd=3.58 $ hi falls on ck at once; as XMNL4
Cw_ckln ckln VSS 1f $ local net
Cw_sl sl VSS 1f $ diffusion-shared stack node
Cw_sh sh VSS 1f $ diffusion-shared stack node
Cw_lo lo VSS 3f $ latch A, gate b
Cw_lon lon VSS 2f $ latch A, lo
Cw_hin hin VSS 2f $ latch B, hi
Cw_hi hi VSS 3f $ latch B, gate a

* --- latch A, for pa: xa = e while lo is high; held by an inverter through a TG while lo is
* low; en_h low clears it (XMKA)
XMIAN xa lo e VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ input TG: minimum
XMIAP xa lon e VIN sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 $ twice the NMOS: equal pass of 1 and 0
XMCA1 xab xa VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 $ storage inverter
XMCA2 xab xa VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ L = 1: off across VIN in sleep (xa low)
XMKA xa enl VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ clear: overrides the feedback in ~0.5 ns, no stack
XMFAP xaf xab VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 $ feedback inverter: holds xaf against the gates' edges
XMFAN xaf xab VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.84 l=0.5 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 $ as XMFAP; on in sleep
XMGAN xa lon xaf VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ feedback TG: minimum
XMGAP xa lo xaf VIN sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ as XMGAN
XMOAP ea xab VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=0.5 as=0.435 ad=0.435 ps=3.58 pd=3.58 $ ea into gate a and its keeper (~12 fF) in < 0.4 ns
XMOAN ea xab VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.84 l=0.5 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 $ on in sleep
Cw_xa xa VSS 1f $ local net
Cw_xab xab VSS 1f $ local net
Cw_xaf xaf VSS 1f $ local net
Cw_ea ea VSS 3f $ to gate a

* --- latch B, for pb: as latch A with hi, hin
XMIBN xb hi e VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ as XMIAN
XMIBP xb hin e VIN sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 $ as XMIAP
XMCB1 xbb xb VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 $ as XMCA1
XMCB2 xbb xb VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ as XMCA2
XMKB xb enl VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ as XMKA
XMFBP xbf xbb VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 $ as XMFAP
XMFBN xbf xbb VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.84 l=0.5 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 $ as XMFAN
XMGBN xb hin xbf VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ as XMGAN
XMGBP xb hi xbf VIN sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ as XMGAP
XMOBP eb xbb VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=0.5 as=0.435 ad=0.435 ps=3.58 pd=3.58 $ as XMOAP
XMOBN eb xbb VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.84 l=0.5 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 $ as XMOAN
Cw_xb xb VSS 1f $ local net
Cw_xbb xbb VSS 1f $ local net
Cw_xbf xbf VSS 1f $ local net
Cw_eb eb VSS 3f $ to gate b

* --- gate a: na = NAND3(pbn, hi, ea): pbn at the drain end (falls only with hi low, sa1 then
* high), the clock hi in the middle, ea at the VSS end under its keeper XMKAS
XMPA1 na hi VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=0.5 as=0.435 ad=0.435 ps=3.58 pd=3.58 $ na rises in < 0.5 ns into the pre-driver
XMPA2 na pbn VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=0.5 as=0.435 ad=0.435 ps=3.58 pd=3.58 $ as XMPA1
XMPA3 na ea VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=0.5 as=0.435 ad=0.435 ps=3.58 pd=3.58 $ as XMPA1
XMNA1 na pbn sa1 VSS sky130_fd_pr__nfet_g5v0d10v5 w=3 l=0.5 as=0.87 ad=0.87 ps=6.58 pd=6.58 $ 3-high stack: na falls in < 0.6 ns
XMNA2 sa1 hi sa2 VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ the clock: 2 um, less of hi's charge and kick
XMNA3 sa2 ea VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ L = 1: as XMNB3; 2 um: less channel charge on sa2
XMKAS sa2 ea VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ keeper: sa2 never floats at VSS under ea's fall
Cw_sa1 sa1 VSS 1f $ diffusion-shared stack node
Cw_sa2 sa2 VSS 1f $ diffusion-shared stack node
Cw_na na VSS 3f $ local net

* --- gate b: nb = NAND3(pan, lo, eb), as gate a
XMPB1 nb lo VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=0.5 as=0.435 ad=0.435 ps=3.58 pd=3.58 $ as XMPA1
XMPB2 nb pan VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=0.5 as=0.435 ad=0.435 ps=3.58 pd=3.58 $ as XMPA1
XMPB3 nb eb VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=0.5 as=0.435 ad=0.435 ps=3.58 pd=3.58 $ as XMPA1
XMNB1 nb pan sb1 VSS sky130_fd_pr__nfet_g5v0d10v5 w=3 l=0.5 as=0.87 ad=0.87 ps=6.58 pd=6.58 $ as XMNA1
XMNB2 sb1 lo sb2 VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ as XMNA2
XMNB3 sb2 eb VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ L = 1: off alone across VIN in sleep (pan, lo high)
XMKBS sb2 eb VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ as XMKAS
Cw_sb1 sb1 VSS 1f $ diffusion-shared stack node
Cw_sb2 sb2 VSS 1f $ diffusion-shared stack node
Cw_nb nb VSS 3f $ local net

* --- pre-drivers into ~60 fF (three final-driver inputs of the core + wire)
XMPA5 pa na VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=3 l=0.5 as=0.87 ad=0.87 ps=6.58 pd=6.58 $ 0.5-0.7 ns rise into 60 fF
XMNA5 pa na VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1.5 l=0.5 as=0.435 ad=0.435 ps=3.58 pd=3.58 $ half the PMOS: equal edges
XMPB5 pb nb VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=3 l=0.5 as=0.87 ad=0.87 ps=6.58 pd=6.58 $ as XMPA5
XMNB5 pb nb VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1.5 l=0.5 as=0.435 ad=0.435 ps=3.58 pd=3.58 $ as XMNA5

* --- non-overlap feedback: a phase's gate opens only once the other phase is low
XMPNA pan pa VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=3 l=0.5 as=0.87 ad=0.87 ps=6.58 pd=6.58 $ holds pan at VIN against nb's edges through XMNB1
XMNNA pan pa VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1.5 l=1 as=0.435 ad=0.435 ps=3.58 pd=3.58 $ L = 1: off across VIN in sleep (pa low)
XMPNB pbn pb VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=3 l=0.5 as=0.87 ad=0.87 ps=6.58 pd=6.58 $ as XMPNA, against na's edges
XMNNB pbn pb VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1.5 l=1 as=0.435 ad=0.435 ps=3.58 pd=3.58 $ as XMNNA
Cw_pan pan VSS 5f $ crosses from branch a to branch b
Cw_pbn pbn VSS 5f $ crosses from branch b to branch a

.ends clkdrv
