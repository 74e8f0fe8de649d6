* pump_core: the drawn core of mapump.
*
* Head switch VIN -> vin_sw, precharge diode DB (vin_sw -> VOUT), two identical three-stage
* Dickson ladders in antiphase, and one final driver per pump capacitor.
*
* Isolated-body charge transfer: each transfer device D0..D3 and DB is an nfet_g5v0d10v5 in its
* own p-well on its own deep n-well, with gate = drain = body = deep n-well on its anode node. The
* body-source junction conducts only in the pump direction and clamps the stage drop VD; the
* forward body bias lowers Vt; the p-well to deep-n-well junction is shorted (not instanced); the
* deep n-well to substrate junction is a ps2dn diode on the anode node, which must stay >= VSS.
*
* ports: VIN supply; en_hb head-switch gate (low = on, from pwrdown); pa, pb active-high phases
* (from clkdrv, both low when gated); VOUT output; VSS ground and substrate.
*
* Ladder A: C1a on phase a, C2a on b, C3a on a. Ladder B: C1b on b, C2b on a, C3b on b. Each
* phase drives three capacitors, so pa and pb see equal loads, and VOUT takes a packet every
* half period (half the charge of one 5 pF ladder: design review R3).
*
* Sizes (first cut; sizing/tables/first_cut.md):
* - Cp = 2.5 pF per capacitor (5 pF a stage in all): R_out ~ 3/(f 5 pF) = 60 kohm.
* - Transfer devices w = 10 l = 0.5: the stage's peak current (a 2.5 pF packet in ~20 ns,
*   ~0.4 mA at wake) with VD ~0.5-0.8 V; the body diode (source junction) shares the current.
* - Deep n-well of one transfer device: p-well (w+4) x (l+6) um, deep n-well 1.5 um larger each
*   side: about (w+7) x (l+9) um, area 160 um^2, perimeter 54 um.
* - Head switch: w = 100 l = 0.5 pfet: ~40 ohm on at 3.0 V, ~40 mV at the ~1 mA precharge peak.
* - DB: w = 20: precharges 100 pF to VIN - VD in ~0.3 us.
* - Final driver per capacitor: 2/4 um inverter then 12/24 um inverter: ~2.5 ns edges into
*   2.5 pF + the bottom plate, at slow.
*
.subckt pump_core VIN en_hb pa pb VOUT VSS

* --- head switch: on while EN is high (en_hb low); opens VIN from the ladder in sleep
XMHS vin_sw en_hb VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=100 l=0.5 nf=10 as=17.4 ad=14.5 ps=120 pd=100 $ 10 fingers of 10 um
Cw_vin_sw vin_sw VSS 60f $ wide strap from the head switch to three diodes across the core

* --- precharge diode DB: vin_sw -> VOUT before the first clock edge (R1)
XDB vin_sw vin_sw VOUT vin_sw sky130_fd_pr__nfet_g5v0d10v5 w=20 l=0.5 as=5.8 ad=5.8 ps=40.6 pd=40.6 $ isolated body on vin_sw
XDNW_DB VSS vin_sw sky130_fd_pr__model__parasitic__diode_ps2dn area=250 perim=70 $ DB's deep n-well, (20+7) x (0.5+9) um

* --- ladder A (C1a on pa, C2a on pb, C3a on pa)
XLA vin_sw pa pb VOUT VIN VSS pump_ladder
* --- ladder B, antiphase (C1b on pb, C2b on pa, C3b on pb)
XLB vin_sw pb pa VOUT VIN VSS pump_ladder
Cw_VOUT VOUT VSS 40f $ VOUT strap from both ladders and DB to the pin
.ends pump_core


* One three-stage ladder: D0 (vin_sw -> n1), D1, D2, D3 (n3 -> VOUT); C1 and C3 on phase p,
* C2 on phase q.
.subckt pump_ladder vin_sw p q VOUT VIN VSS
* transfer devices: isolated body and deep n-well on the anode (drain = gate) node
XD0 vin_sw vin_sw n1 vin_sw sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5 as=2.9 ad=2.9 ps=20.6 pd=20.6 $ refills n1 from vin_sw
XD1 n1 n1 n2 n1 sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5 as=2.9 ad=2.9 ps=20.6 pd=20.6
XD2 n2 n2 n3 n2 sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5 as=2.9 ad=2.9 ps=20.6 pd=20.6 $ sees 2 dV - VD in reverse (R10)
XD3 n3 n3 VOUT n3 sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5 as=2.9 ad=2.9 ps=20.6 pd=20.6
* deep n-wells (one a device) to the substrate: (10+7) x (0.5+9) um
XDNW0 VSS vin_sw sky130_fd_pr__model__parasitic__diode_ps2dn area=160 perim=54
XDNW1 VSS n1 sky130_fd_pr__model__parasitic__diode_ps2dn area=160 perim=54
XDNW2 VSS n2 sky130_fd_pr__model__parasitic__diode_ps2dn area=160 perim=54
XDNW3 VSS n3 sky130_fd_pr__model__parasitic__diode_ps2dn area=160 perim=54

* pump capacitors: top plate (c0) on the pump node, bottom plate (M3) on the driver side
XC1 n1 k1 sky130_fd_pr__cap_mim_m3_1 w=35.4 l=35.4 $ 2.5 pF
XC2 n2 k2 sky130_fd_pr__cap_mim_m3_1 w=35.4 l=35.4 $ 2.5 pF
XC3 n3 k3 sky130_fd_pr__cap_mim_m3_1 w=35.4 l=35.4 $ 2.5 pF
Cw_k1 k1 VSS 125f $ bottom plate to substrate, 5% of Cp, and the driver's strap
Cw_k2 k2 VSS 125f
Cw_k3 k3 VSS 125f
Cw_n1 n1 VSS 15f $ top-plate strap to D0/D1
Cw_n2 n2 VSS 15f
Cw_n3 n3 VSS 15f

* final drivers, one a capacitor, beside the capacitor each drives
XF1 p k1 VIN VSS pump_driver
XF2 q k2 VIN VSS pump_driver
XF3 p k3 VIN VSS pump_driver
.ends pump_ladder


* Final driver of one pump capacitor: a buffer (pa/pb active high -> bottom plate high).
.subckt pump_driver in out VIN VSS
XMP1 m in VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ drives the 36 um output gates in ~1 ns
XMN1 m in VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 as=0.58 ad=0.58 ps=4.58 pd=4.58
XMP2 out m VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=24 l=0.5 nf=2 as=4.2 ad=3.5 ps=29 pd=24.6 $ ~2.5 ns edge into 2.6 pF at slow
XMN2 out m VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=12 l=0.5 nf=2 as=2.1 ad=1.74 ps=14.9 pd=12.6
Cw_m m VSS 3f $ local net
.ends pump_driver
