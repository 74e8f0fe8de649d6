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

* --- final drivers, each beside the capacitor it drives
XF1 p k1 VIN VSS pump_driver
XF2 q k2 VIN VSS pump_driver
XF3 p k3 VIN VSS pump_driver
.ends pump_ladder


* Final driver of one pump capacitor: a buffer (phase high -> bottom plate high).
.subckt pump_driver in out VIN VSS
XMP1 m in VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ drives the 24 um output gates in ~1 ns
XMN1 m in VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ half the PMOS: equal edges on m
XMP2 out m VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=16 l=0.5 nf=2 as=4.64 ad=2.32 ps=33.16 pd=16.58 $ 4.0 ns rise into 2.65 pF at slow (sizing/tables/driver.csv)
XMN2 out m VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=8 l=0.5 nf=2 as=2.32 ad=1.16 ps=17.16 pd=8.58 $ 3.1 ns fall
.ends pump_driver
