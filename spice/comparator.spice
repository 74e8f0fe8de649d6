* comparator: hysteretic comparator that gates the pump clock. vfb below the window (centred
* on VREF) sets pump_on, which asks for pumping; vfb above the window clears it.
* Ports, topology, budget and figures: block note "comparator: first cut".
.subckt comparator vfb VREF IBIAS en_h pump_on VIN VSS

* --- enable inverter: en_hb = not en_h, for the park devices
XMNEI en_hb en_h VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
XMPEI en_hb en_h VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 as=0.58 ad=0.58 ps=4.58 pd=4.58
Cw_en_hb en_hb VSS 5f

* --- bias: IBIAS sink, enable switch, PMOS mirror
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
Cw_pbias pbias VSS 10f $ pbias runs to the tail and the timer: ~60 um

* --- stage 1: PMOS pair, cross-coupled NMOS load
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
Cw_a a VSS 3f $ short local nets inside the stage (2-5 fF)
Cw_b b VSS 3f

* --- stage 2: differential to single ended
* M7/M8: copies of the load currents (W/L 0.105 vs 0.27: ~0.4x), small gates (1.7 um^2) on a, b;
* M9/M10: PMOS mirror 2/1, c swings rail to rail
XM7 d7 a VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=4 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XM8 c b VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=4 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XM9 d7 d7 VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1 as=0.58 ad=0.58 ps=4.58 pd=4.58
XM10 c d7 VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1 as=0.58 ad=0.58 ps=4.58 pd=4.58
XMRC c en_hb VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
Cw_d7 d7 VSS 2f
Cw_c c VSS 2f

* --- logic: c -> INV1 -> INV2 -> NAND(., rdy) -> INV3 -> pump_on
XMN11 cb c VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
XMP11 cb c VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 as=0.58 ad=0.58 ps=4.58 pd=4.58
XMN12 cc cb VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
XMP12 cc cb VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 as=0.58 ad=0.58 ps=4.58 pd=4.58
* NAND(cc, rdy) then INV3: pump_on low until rdy; INV3 drives the clkdrv gating inverter + 10 fF
XMN13 nd cc ns13 VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 as=0.58 ad=0.58 ps=4.58 pd=4.58
XMN14 ns13 rdy VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 as=0.58 ad=0.58 ps=4.58 pd=4.58
XMCN VIN ns13 VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=2 l=3 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ gate capacitor, ~18 fF while ns13 is low: rdy falling at EN's fall with cc low dumps XMN14's channel into ns13, floating between two off devices (0.34 V below VSS at tt without it)
XMP13 nd cc VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 as=0.58 ad=0.58 ps=4.58 pd=4.58
XMP14 nd rdy VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 as=0.58 ad=0.58 ps=4.58 pd=4.58
XMN15 pump_on nd VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 as=0.58 ad=0.58 ps=4.58 pd=4.58
XMP15 pump_on nd VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 as=1.16 ad=1.16 ps=8.58 pd=8.58
Cw_cb cb VSS 2f
Cw_cc cc VSS 2f
Cw_nd nd VSS 2f
Cw_ns13 ns13 VSS 1f

* --- bias-ready timer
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
