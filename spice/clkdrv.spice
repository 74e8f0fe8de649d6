* clkdrv: clock gating and two-phase non-overlap generator with pre-drivers.
* Ports, topology, budget and figures: block note "clkdrv: clock gating and non-overlap phases".
* Leakage rule (that note, Topology): an NMOS that can sit off alone across VIN in sleep is L = 1.

.subckt clkdrv CLK pump_on en_h pa pb VIN VSS

* --- first gate: ng = NAND3(pump_on, en_h, CLK), CLK at the VSS end of the stack
XMP0C ng CLK VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=0.5 as=0.435 ad=0.435 ps=3.58 pd=3.58 $ against the 3-high stack: ng (~10 fF) in < 1 ns
XMP0P ng pump_on VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=0.5 as=0.435 ad=0.435 ps=3.58 pd=3.58 $ as XMP0C
XMP0E ng en_h VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=0.5 as=0.435 ad=0.435 ps=3.58 pd=3.58 $ as XMP0C
XMN0P ng pump_on s0a VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ 2 um: ng falls in < 1 ns
XMN0E s0a en_h s0b VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ the W/L of a 2/1 at a quarter of its channel charge, which en_h's fall leaves on s0a (review C2); off alone across VIN - Vt only with pump_on high in sleep, which the macro never has (+0.9 nA at fast, block bench pon = 1)
XMN0C s0b CLK VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ CLK at the bottom: in sleep CLK moves only s0b
XMNCL s0b enl VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ clamps s0b to VSS in sleep: CLK's fall would pull it 0.3 V below VSS
XMPEL enl en_h VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 $ enl = not en_h, static: small
XMNEL enl en_h VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ L = 1: off across VIN in sleep
Cw_s0a s0a VSS 1f $ diffusion-shared stack node
XMCS0A VIN s0a VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=2 l=2 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ gate capacitor, ~12 fF while s0a is low: en_h falling with pump_on low leaves XMN0E's channel charge on s0a, floating between two off devices (review C2: 0.61 V below VSS at slow with neither this nor the smaller XMN0E)
Cw_s0b s0b VSS 1f $ diffusion-shared stack node
Cw_enl enl VSS 2f $ local net
Cw_ng ng VSS 4f $ local net to the inverter and the NAND4

* --- gated clock g = not ng
XMPG g ng VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ g into the 2 um NAND2 inputs in < 0.5 ns
XMNG g ng VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ half the PMOS: equal edges
Cw_g g VSS 3f $ local net

* --- branch a: na = NAND2(pbn, g); pbn (the late input at CLK rising) at the top
XMPA1 na g VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=0.5 as=0.435 ad=0.435 ps=3.58 pd=3.58 $ na rises in < 0.5 ns into the pre-driver
XMPA2 na pbn VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=0.5 as=0.435 ad=0.435 ps=3.58 pd=3.58 $ as XMPA1
XMNA1 na pbn sa VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ 2-high stack, 2 um: na falls in < 0.5 ns
XMNA2 sa g VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ L = 1: off across VIN in sleep
Cw_sa sa VSS 1f $ diffusion-shared stack node
XMCSA VIN sa VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=4 l=3 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ gate capacitor for the runt of g (design failures, item 13)
Cw_na na VSS 3f $ local net

* --- branch b: nb = NAND4(pan, ng, pump_on, en_h); the enables enter here directly (R2)
XMPB1 nb ng VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=0.5 as=0.435 ad=0.435 ps=3.58 pd=3.58 $ as XMPA1
XMPB2 nb pump_on VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=0.5 as=0.435 ad=0.435 ps=3.58 pd=3.58 $ as XMPA1
XMPB3 nb en_h VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=0.5 as=0.435 ad=0.435 ps=3.58 pd=3.58 $ as XMPA1
XMPB4 nb pan VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=0.5 as=0.435 ad=0.435 ps=3.58 pd=3.58 $ as XMPA1
XMNB1 nb pan sb1 VSS sky130_fd_pr__nfet_g5v0d10v5 w=3 l=0.5 as=0.87 ad=0.87 ps=6.58 pd=6.58 $ 4-high stack, 3 um: nb falls as fast as na
XMNB2 sb1 ng sb2 VSS sky130_fd_pr__nfet_g5v0d10v5 w=3 l=0.5 as=0.87 ad=0.87 ps=6.58 pd=6.58 $ as XMNB1
XMNB3 sb2 pump_on sb3 VSS sky130_fd_pr__nfet_g5v0d10v5 w=3 l=1 as=0.87 ad=0.87 ps=6.58 pd=6.58 $ L = 1: off alone across VIN when idle
XMNB4 sb3 en_h VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=3 l=1 as=0.87 ad=0.87 ps=6.58 pd=6.58 $ L = 1: off alone across VIN in sleep
Cw_sb1 sb1 VSS 1f $ diffusion-shared stack node
Cw_sb2 sb2 VSS 1f $ diffusion-shared stack node
Cw_sb3 sb3 VSS 1f $ diffusion-shared stack node
XMCSB3 VIN sb3 VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ gate capacitor, ~47 fF while sb3 is low: as XMCS0A, for XMNB4's channel (review C3); sb3 sits at VSS while enabled, so no edge waits on it
Cw_nb nb VSS 3f $ local net

* --- pre-drivers into ~60 fF (three final-driver inputs of the core + wire)
XMPA5 pa na VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=3 l=0.5 as=0.87 ad=0.87 ps=6.58 pd=6.58 $ 0.5-0.7 ns rise into 60 fF
XMNA5 pa na VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1.5 l=0.5 as=0.435 ad=0.435 ps=3.58 pd=3.58 $ half the PMOS: equal edges
XMPB5 pb nb VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=3 l=0.5 as=0.87 ad=0.87 ps=6.58 pd=6.58 $ as XMPA5
XMNB5 pb nb VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1.5 l=0.5 as=0.435 ad=0.435 ps=3.58 pd=3.58 $ as XMNA5

* --- feedback a: pa -> slow-rising delay node pa_d -> two inverters -> pan (= not pa, late rise)
XMPSA pa_x pa VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ switch: minimum, so pa's edges put little charge into pa_x
XMPLA pa_d VSS pa_x VIN sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=2 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ the delay: gate on VSS (no clock edge reaches pa_d through it); ~3.5 ns to the threshold
XMNFA pa_d pa VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ L = 1: off across VIN in sleep; pa_d need only fall within the phase
XMPDA pa_db pa_d VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=4 l=1 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ its gate is pa_d's ~25 fF timing load: pa's fall moves pa_d < 0.15 V
XMNDA pa_db pa_d VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ as XMPDA
XMPNA pan pa_db VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=3 l=0.5 as=0.87 ad=0.87 ps=6.58 pd=6.58 $ holds pan at VIN against nb's edges through XMNB1 (0.87 V over VIN when a weak PMOS held it)
XMNNA pan pa_db VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1.5 l=1 as=0.435 ad=0.435 ps=3.58 pd=3.58 $ L = 1: off across VIN in sleep
Cw_pa_d pa_d VSS 1f $ local net
Cw_pa_db pa_db VSS 1f $ local net
Cw_pan pan VSS 5f $ crosses from branch a to branch b

* --- feedback b: as feedback a
XMPSB pb_x pb VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ as XMPSA
XMPLB pb_d VSS pb_x VIN sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=2 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ as XMPLA
XMNFB pb_d pb VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ as XMNFA
XMPDB pb_db pb_d VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=4 l=1 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ as XMPDA
XMNDB pb_db pb_d VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ as XMNDA
XMPNB pbn pb_db VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=3 l=0.5 as=0.87 ad=0.87 ps=6.58 pd=6.58 $ holds pbn against na's edges through XMNA1
XMNNB pbn pb_db VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1.5 l=1 as=0.435 ad=0.435 ps=3.58 pd=3.58 $ as XMNNA
Cw_pb_d pb_d VSS 1f $ local net
Cw_pb_db pb_db VSS 1f $ local net
Cw_pbn pbn VSS 5f $ crosses from branch b to branch a

.ends clkdrv
