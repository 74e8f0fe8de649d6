* pump_core: head switch, precharge diode DB, two antiphase three-stage Dickson ladders with
* isolated-body transfer devices, one final driver per pump capacitor (ports and topology: the
* pump_core block note). Drawn by layout/pump_core.py; as/ad/ps/pd as drawn. Each deep n-well's
* junction to the substrate is the extraction's capacitance (design review, R15), not an instance.
.subckt pump_core VIN en_hb pa pb VOUT VSS

* --- head switch
XMHS vin_sw en_hb VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=100 l=0.5 nf=10 as=17.4 ad=14.5 ps=123.48 pd=102.9 $ ~40 ohm on at 3.0 V by hand: ~40 mV at the ~1 mA precharge peak; 10 fingers of 10 um

* --- vin_sw decoupling (R11 crossings): the head switch's gate edge at EN kicks vin_sw below VSS
XCD VSS vin_sw sky130_fd_pr__cap_mim_m3_1 w=16 l=32 $ ~1 pF: vin_sw's dip at EN -0.092 -> -0.014 V (1 pF ideal, sf 3.6 V 125 C, extracted core)

* --- precharge diode DB (vin_sw -> VOUT before the first clock edge, R1)
XDB vin_sw vin_sw VOUT vin_sw sky130_fd_pr__nfet_g5v0d10v5 w=20 l=0.5 as=5.8 ad=5.8 ps=40.58 pd=40.58 $ as the transfer devices: 100 pF to VIN - VD in ~0.3 us by hand

* --- ladders: A (C1a on pa, C2a on pb, C3a on pa) and B in antiphase
XLA vin_sw pa pb VOUT VIN VSS pump_ladder
XLB vin_sw pb pa VOUT VIN VSS pump_ladder
.ends pump_core


* One three-stage ladder: D0 (vin_sw -> n1) .. D3 (n3 -> VOUT); C1 and C3 on phase p, C2 on q.
.subckt pump_ladder vin_sw p q VOUT VIN VSS

* --- transfer devices: gate = drain = body = deep n-well on the anode
XD0 vin_sw vin_sw n1 vin_sw sky130_fd_pr__nfet_g5v0d10v5 w=20 l=0.5 as=5.8 ad=5.8 ps=40.58 pd=40.58 $ within 20 mV of the best VOUT at 45 uA, slow (first-cut sizing)
XD1 n1 n1 n2 n1 sky130_fd_pr__nfet_g5v0d10v5 w=20 l=0.5 as=5.8 ad=5.8 ps=40.58 pd=40.58 $ as D0: one drawn pocket for all four
XD2 n2 n2 n3 n2 sky130_fd_pr__nfet_g5v0d10v5 w=20 l=0.5 as=5.8 ad=5.8 ps=40.58 pd=40.58 $ sees 2 dV - VD in reverse (R10)
XD3 n3 n3 VOUT n3 sky130_fd_pr__nfet_g5v0d10v5 w=20 l=0.5 as=5.8 ad=5.8 ps=40.58 pd=40.58 $ as D0: carries the load current at the highest stage

* --- pump capacitors: 2.5 pF each (R_out ~ 3/(f 5 pF) = 60 kohm); top plate on the pump node
XC1 n1 k1 sky130_fd_pr__cap_mim_m3_1 w=35.4 l=35.4 $ holds at most ~3.4 V: one MIM
XC2H n2 m2 sky130_fd_pr__cap_mim_m3_2 w=50 l=50 $ C2 would hold up to 5.2 V: two 5 pF in series, each within 5 V
XC2L m2 k2 sky130_fd_pr__cap_mim_m3_1 w=50 l=50 $ lower half of the C2 stack, sharing the M4 plate m2
XC3H n3 m3 sky130_fd_pr__cap_mim_m3_2 w=50 l=50 $ C3 would hold up to 5.9 V: stacked as C2
XC3L m3 k3 sky130_fd_pr__cap_mim_m3_1 w=50 l=50 $ lower half of the C3 stack, sharing the M4 plate m3

* --- final drivers, each beside the capacitor it drives. Each NMOS holds its plate at VSS while the
* plate above it falls: k3's fall drives C3-D2-C2 into F2's hold, k2's fall C2-D1-C1 into F1's
* (the whole plate swing while the pump starts far from rest), so each stage's fall current is
* sized against the hold below it (design failures, "Clean edges: the core's drivers").
XF1 p k1 VIN VSS pump_driver1
XF2 q k2 VIN VSS pump_driver2
XF3 p k3 VIN VSS pump_driver3
.ends pump_ladder


* Final drivers of the pump capacitors: each a buffer (phase high -> bottom plate high), a
* pre-driver MN1/MP1 and an output stage MN2/MP2 (fingers: the drawn cell; as/ad/ps/pd as drawn).
* k figures: benches/blocks/core_start.sp (schematic, 4 ns gap); the alternatives' figures are
* from its prototypes (design failures, item 24).

* F1 (C1, phase p): the strongest hold, against k2's fall through C2-D1-C1.
.subckt pump_driver1 in out VIN VSS
XMP1 m in VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ as the first cut: k1's fall draws only on vin_sw through D0, so its rate is free
XMN1 m in VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ twice the first cut, for MN2's 40 um gate: a short overlap with MP2 at p's rise
XMP2 out m VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=8 l=0.5 nf=4 as=1.74 ad=1.16 ps=13.74 pd=9.16 $ k1's rise pushes into C2 held low by F2: no hold to meet; half the first cut's 16 um, less gate charge
XMN2 out m VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=40 l=0.5 nf=4 as=8.7 ad=5.8 ps=61.74 pd=41.16 $ holds k1 against F2's fall: k_below_v 0.175 V at fast (32 um: 0.19 V)
.ends pump_driver1

* F2 (C2, phase q): a strong hold against k3's fall, its own fall slowed at its gate.
.subckt pump_driver2 in out VIN VSS
XMP1 m in VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ slow rise of MN2's gate, so k2's fall current into F1's hold is smaller (4 um: 0.25 V at fast); k2 is still down before p rises
XMN1 m in VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ as the first cut: m falls fast, so MN2 hands k2 to MP2 quickly at q's rise
XMP2 out m VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=16 l=0.5 nf=4 as=3.48 ad=2.32 ps=25.74 pd=17.16 $ as the first cut: takes k2 over at q's rise while k3 may still fall (8 um: 0.29 V at slow with a 2 ns gap)
XMN2 out m VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=24 l=0.5 nf=4 as=5.22 ad=3.48 ps=37.74 pd=25.16 $ holds k2 against F3's fall through C3-D2-C2 (8 um, the first cut: 0.72 V at tt; 16 um: 0.20-0.22 V at fast)
.ends pump_driver2

* F3 (C3, phase p): a weak fall, so that D2's surge stays within F2's hold.
.subckt pump_driver3 in out VIN VSS
XMP1 m in VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ as the first cut (a 0.42/2 one let k2's rise kick m 0.22 V over VIN at tt)
XMN1 m in VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ half the PMOS: equal edges on m
XMP2 out m VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=12 l=0.5 nf=2 as=3.48 ad=1.74 ps=25.16 pd=12.58 $ k3's rise pushes into VOUT through D3: no hold to meet; 12 of the first cut's 16 um, less gate charge
XMN2 out m VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 nf=2 as=1.16 ad=0.58 ps=9.16 pd=4.58 $ its fall current is what F2 holds; still holds k3 against k2's fall kicked through D2's junction (3 um: 0.25 V at tt)
.ends pump_driver3
