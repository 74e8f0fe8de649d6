* comparator -- hysteretic comparator that gates the pump clock (mapump)
*
* pump_on = 1 (VIN level) asks the clock to pump: vfb below the lower threshold sets it,
* vfb above the upper threshold clears it; the window is centred on VREF (1.2 V).
*
* Ports: vfb VREF IBIAS en_h pump_on VIN VSS
*   vfb     divider tap, VOUT/5 (stiff: 8-10 pF of MIM on it)
*   VREF    1.2 V reference (through 10 kohm at the bench)
*   IBIAS   bias current INTO the pin, 0.8 / 1.0 / 1.2 uA (slow / tt / fast); it always finds
*           its way to VSS through MNB0, enabled or not
*   en_h    enable, VIN level, high = on; low: no current from VIN, pump_on low
*   pump_on output, VIN-level logic; load = clkdrv gating inverter + 10 fF
*
* Budget (the plan, design review R5): hysteresis 5-8 mV at vfb; offset sigma <= 3 mV;
* delay <= 80 ns at slow with 5 mV overdrive; <= 15 uA from VIN enabled; <= 10 nA disabled
* (fast); pump_on allowed 0.3-0.8 us after en_h rises (bias up first, review R1).
*
* Topology
*   bias   IBIAS -> MNB0 (diode, always on) -> MNB1 (1:1) -> MNE1 (enable switch) -> MPB0
*          (diode, pbias); pbias feeds the tail (MPT, 8x) and the ready timer (MPR, 1x).
*          en_h low: MNE1 open and MPE0 pulls pbias to VIN, so every PMOS mirror is off.
*   stage1 PMOS pair M1 (vfb) / M2 (VREF), bodies on the tail (no body effect: headroom at
*          3.0 V, -40 C); NMOS load = diodes M3/M4 + cross-coupled M5/M6, W5/W3 = alpha > 1
*          sets the hysteresis: the pair trips when its current ratio reaches alpha.
*   stage2 M7/M8 copy the two load currents; PMOS mirror M9/M10 turns them into a single
*          rail-to-rail node c (c high = vfb low = pump).
*   logic  c -> INV1 -> INV2 -> NAND(., rdy) -> INV3 -> pump_on
*   ready  MPR (1x bias) charges the MIM CR from 0 V after en_h rises; when it passes the
*          threshold of INVR1 (skewed low), rdy goes high: the bias is up and stage 1 settled.
*          en_hb resets CR, the stage-1 nodes and c when disabled.
*
.subckt comparator vfb VREF IBIAS en_h pump_on VIN VSS

* ---- enable inverter (en_hb) ----
XMNEI en_hb en_h VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
XMPEI en_hb en_h VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 as=0.58 ad=0.58 ps=4.58 pd=4.58
Cw_en_hb en_hb VSS 5f

* ---- bias ----
* MNB0: the IBIAS sink, never switched (the bench current always has a path); L=4 for a good copy
XMNB0 IBIAS IBIAS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 as=1.16 ad=1.16 ps=8.58 pd=8.58
XMNB1 nsw IBIAS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 as=1.16 ad=1.16 ps=8.58 pd=8.58
* MNE1: enable switch in series with the mirror; MPE0 parks pbias at VIN when disabled
XMNE1 pbias en_h nsw VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 as=0.58 ad=0.58 ps=4.58 pd=4.58
XMPE0 pbias en_h VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
* MPB0 / MPT / MPR: PMOS mirror, L=2 so the tail keeps its ratio at Vsd ~0.5 V (slow: 3.0 V, -40 C;
* L=1 lost half of the tail there)
XMPB0 pbias pbias VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=4 l=2 as=1.16 ad=1.16 ps=8.58 pd=8.58
Cw_nsw nsw VSS 2f
Cw_pbias pbias VSS 10f   ; pbias runs to the tail and the timer: ~60 um

* ---- stage 1: PMOS pair, cross-coupled NMOS load ----
* MPT: tail = 8 x IBIAS (6.4 / 8 / 9.6 uA): the delay at slow is set by this current
XMPT tail pbias VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=32 l=2 as=9.28 ad=9.28 ps=64.58 pd=64.58
* M1/M2: input pair, 20/4 (80 um^2: sigma(dVt) = 12 mV um/sqrt(80) x sqrt(2) = 1.9 mV), moderate
* inversion (|Vgs| ~ 1.3 V at slow, leaves ~0.5 V for the tail at VIN = 3.0 V); bodies on the tail
XM1 a vfb tail tail sky130_fd_pr__pfet_g5v0d10v5 w=20 l=4 as=5.8 ad=5.8 ps=40.58 pd=40.58
XM2 b VREF tail tail sky130_fd_pr__pfet_g5v0d10v5 w=20 l=4 as=5.8 ad=5.8 ps=40.58 pd=40.58
* M3/M4 diodes, M5/M6 cross-coupled: W5/W3 = 0.82/0.8 = 1.025 = alpha sets the hysteresis; W/L = 0.27
* (strong inversion, I/gm ~ 3x that of the pair, so their mismatch is divided by ~3 at the input);
* all four in the same model bin (W 0.75-1, L 2-4): a ratio across bins is not a ratio
XM3 a a VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.8 l=3 as=0.232 ad=0.232 ps=2.18 pd=2.18
XM4 b b VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.8 l=3 as=0.232 ad=0.232 ps=2.18 pd=2.18
XM5 a b VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.82 l=3 as=0.2378 ad=0.2378 ps=2.22 pd=2.22
XM6 b a VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.82 l=3 as=0.2378 ad=0.2378 ps=2.22 pd=2.22
* MRA/MRB/MRC: park the stage-1 nodes and c at 0 V when disabled (no floating gates in sleep)
XMRA a en_hb VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XMRB b en_hb VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
Cw_tail tail VSS 3f
Cw_a a VSS 3f   ; short local nets inside the stage (2-5 fF)
Cw_b b VSS 3f

* ---- stage 2: differential to single ended ----
* M7/M8: copies of the load currents (W/L 0.105 vs 0.27: ~0.4x), small gates (1.7 um^2) on a, b;
* M9/M10: PMOS mirror 2/2, c swings rail to rail
XM7 d7 a VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=4 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XM8 c b VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=4 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XM9 d7 d7 VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1 as=0.58 ad=0.58 ps=4.58 pd=4.58
XM10 c d7 VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1 as=0.58 ad=0.58 ps=4.58 pd=4.58
XMRC c en_hb VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
Cw_d7 d7 VSS 2f
Cw_c c VSS 2f

* ---- logic ----
XMN11 cb c VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
XMP11 cb c VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 as=0.58 ad=0.58 ps=4.58 pd=4.58
XMN12 cc cb VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
XMP12 cc cb VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 as=0.58 ad=0.58 ps=4.58 pd=4.58
* NAND(cc, rdy) then INV3: pump_on low until rdy; INV3 drives the clkdrv gating inverter + 10 fF
XMN13 nd cc ns13 VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 as=0.58 ad=0.58 ps=4.58 pd=4.58
XMN14 ns13 rdy VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 as=0.58 ad=0.58 ps=4.58 pd=4.58
XMP13 nd cc VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 as=0.58 ad=0.58 ps=4.58 pd=4.58
XMP14 nd rdy VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 as=0.58 ad=0.58 ps=4.58 pd=4.58
XMN15 pump_on nd VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 as=0.58 ad=0.58 ps=4.58 pd=4.58
XMP15 pump_on nd VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 as=1.16 ad=1.16 ps=8.58 pd=8.58
Cw_cb cb VSS 2f
Cw_cc cc VSS 2f
Cw_nd nd VSS 2f
Cw_ns13 ns13 VSS 1f

* ---- bias-ready timer ----
* MPR (1 x IBIAS) charges CR (MIM 12x12 um, ~0.29 pF) from 0 V once the mirror is up; INVR1 is
* skewed low (n 2/0.5, p 0.42/2): rdy after ~0.2-0.6 us; t ~ CR Vth/IBIAS tracks the bias
XMPR rc pbias VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=4 l=2 as=1.16 ad=1.16 ps=8.58 pd=8.58
XMRR rc en_hb VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
* CR bottom plate on VSS: its 5% plate parasitic is to VSS itself, so no Cw_ for it
XCR rc VSS sky130_fd_pr__cap_mim_m3_1 w=12 l=12
XMNR1 rdyb rc VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 as=0.58 ad=0.58 ps=4.58 pd=4.58
XMPR1 rdyb rc VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=2 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XMNR2 rdy rdyb VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
XMPR2 rdy rdyb VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 as=0.58 ad=0.58 ps=4.58 pd=4.58
Cw_rc rc VSS 3f
Cw_rdyb rdyb VSS 2f
Cw_rdy rdy VSS 3f

.ends comparator
