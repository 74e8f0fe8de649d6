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
* Sizes (first cut; mapump first-cut sizing, from the sizing tables):
* - Cp = 2.5 pF per capacitor (5 pF a stage in all): R_out ~ 3/(f 5 pF) = 60 kohm. C2 and C3
*   are stacked series pairs of 5 pF MIMs, so that no MIM holds more than 5 V (below).
* - Transfer devices w = 20 l = 0.5: within 20 mV of the best VOUT at 45 uA at slow
*   (first-cut sizing); VD 0.61 / 0.70 / 0.45 V at 25 uA (tt, slow, fast,
*   tables/transfer_*.csv); the body-source junction carries 9 % (1 uA) to 86 % (2 mA) at tt.
* - Deep n-well of one transfer device: 30 x 12.5 um (area 375 um^2, perimeter 85 um).
* - Head switch: w = 100 l = 0.5 pfet: about 40 ohm on at 3.0 V by hand (mu Cox W/L Vov),
*   so ~40 mV at the ~1 mA precharge peak; not yet measured on its own.
* - DB: w = 20, as the transfer devices: by hand, 100 pF to VIN - VD in ~0.3 us; the reg
*   runs show no deep-n-well node below -0.023 V through wake (rows dnw_run).
* - Final driver per capacitor: 2/4 um inverter then 8/16 um inverter: 3.1/4.0 ns edges into
*   2.65 pF at slow (sizing/tables/driver.csv).
*
.subckt pump_core VIN en_hb pa pb VOUT VSS

* --- head switch: on while EN is high (en_hb low); opens VIN from the ladder in sleep
XMHS vin_sw en_hb VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=100 l=0.5 nf=10 as=17.4 ad=14.5 ps=120 pd=100 $ 10 fingers of 10 um
Cw_vin_sw vin_sw VSS 60f $ wide strap from the head switch to three diodes across the core

* --- precharge diode DB: vin_sw -> VOUT before the first clock edge (R1)
XDB vin_sw vin_sw VOUT vin_sw sky130_fd_pr__nfet_g5v0d10v5 w=20 l=0.5 as=5.8 ad=5.8 ps=40.6 pd=40.6 $ isolated body on vin_sw
XDNW_DB VSS vin_sw sky130_fd_pr__model__parasitic__diode_ps2dn area=375 perim=85 $ DB's deep n-well, 30 x 12.5 um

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
XD0 vin_sw vin_sw n1 vin_sw sky130_fd_pr__nfet_g5v0d10v5 w=20 l=0.5 as=5.8 ad=5.8 ps=40.6 pd=40.6 $ refills n1 from vin_sw
XD1 n1 n1 n2 n1 sky130_fd_pr__nfet_g5v0d10v5 w=20 l=0.5 as=5.8 ad=5.8 ps=40.6 pd=40.6
XD2 n2 n2 n3 n2 sky130_fd_pr__nfet_g5v0d10v5 w=20 l=0.5 as=5.8 ad=5.8 ps=40.6 pd=40.6 $ sees 2 dV - VD in reverse (R10)
XD3 n3 n3 VOUT n3 sky130_fd_pr__nfet_g5v0d10v5 w=20 l=0.5 as=5.8 ad=5.8 ps=40.6 pd=40.6
* deep n-wells (one a device) to the substrate: 30 x 12.5 um each
XDNW0 VSS vin_sw sky130_fd_pr__model__parasitic__diode_ps2dn area=375 perim=85
XDNW1 VSS n1 sky130_fd_pr__model__parasitic__diode_ps2dn area=375 perim=85
XDNW2 VSS n2 sky130_fd_pr__model__parasitic__diode_ps2dn area=375 perim=85
XDNW3 VSS n3 sky130_fd_pr__model__parasitic__diode_ps2dn area=375 perim=85

* pump capacitors, 2.5 pF each: top plate on the pump node, bottom plate (M3) on the driver side.
* C1 holds at most ~3.4 V (n1 with its driver low). C2 and C3 would hold up to 5.2 and 5.9 V
* (fast, 0 uA: between bursts the upper nodes rise towards their unloaded levels while VOUT is
* held), over the kit's 5 V MIM rating, so each is a stacked series pair of 5 pF: cap_mim_m3_2
* (M5 over M4) on the pump node over cap_mim_m3_1 (M4 over M3) on the driver, in one 50 x 50 um
* footprint; each holds half. Their shared M4 plate (m2, m3) has no DC path but through the
* two dielectrics, which are equal in area and kind, so it rests at the middle too.
XC1 n1 k1 sky130_fd_pr__cap_mim_m3_1 w=35.4 l=35.4 $ 2.5 pF
XC2H n2 m2 sky130_fd_pr__cap_mim_m3_2 w=50 l=50 $ 5 pF, upper of the C2 stack
XC2L m2 k2 sky130_fd_pr__cap_mim_m3_1 w=50 l=50 $ 5 pF, lower of the C2 stack
XC3H n3 m3 sky130_fd_pr__cap_mim_m3_2 w=50 l=50 $ 5 pF, upper of the C3 stack
XC3L m3 k3 sky130_fd_pr__cap_mim_m3_1 w=50 l=50 $ 5 pF, lower of the C3 stack
Cw_k1 k1 VSS 125f $ M3 bottom plate to substrate, 5 % of the MIM, and the driver's strap
Cw_k2 k2 VSS 250f $ 5 % of the 5 pF lower MIM
Cw_k3 k3 VSS 250f
Cw_m2 m2 VSS 5f $ M4 plate: shielded by the M3 plate below it
Cw_m3 m3 VSS 5f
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
XMP1 m in VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ drives the 24 um output gates in ~1 ns
XMN1 m in VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 as=0.58 ad=0.58 ps=4.58 pd=4.58
XMP2 out m VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=16 l=0.5 nf=2 as=2.8 ad=2.3 ps=21 pd=16.6 $ 4.0 ns rise into 2.65 pF at slow
XMN2 out m VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=8 l=0.5 nf=2 as=1.4 ad=1.16 ps=10.9 pd=8.6 $ 3.1 ns fall
Cw_m m VSS 3f $ local net
.ends pump_driver
