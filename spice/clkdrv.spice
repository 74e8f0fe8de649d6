* clkdrv: clock gating and two-phase non-overlap generator with pre-drivers.
*
* Ports: CLK pump_on en_h pa pb VIN VSS
*   CLK      0/VIN square, 10 MHz, keeps running in sleep
*   pump_on  comparator output (VIN level), high = pump
*   en_h     VIN-level enable from pwrdown
*   pa, pb   active-high phases (0/VIN), each into three final-driver inputs of pump_core
*            (three nfet 2/0.5 + pfet 4/0.5 inverters, ~35 fF, plus 20 fF of wire)
*   VIN, VSS supply and ground
*
* Topology:
*   ng  = NAND3(pump_on, en_h, CLK), CLK at the VSS end of the NMOS stack; its bottom node
*         s0b is clamped to VSS by MNCL while en_h is low, so that CLK's coupling cannot pull
*         it below VSS and draw a recharge from VIN through the en_h device. In sleep CLK
*         only toggles a grounded drain and the gate of a PMOS whose drain already sits at
*         VIN: VIN sees no switching charge.
*   g   = not ng (the gated clock)
*   na  = NAND2(g, pbn),                 pa = not na (pre-driver)
*   nb  = NAND4(ng, pump_on, en_h, pan), pb = not nb (pre-driver)
*   pan = not pa, pbn = not pb, each with a long, weak PMOS: a phase may rise only some
*         ns after the other phase has fallen below the feedback inverter's threshold;
*         that rising delay sets the non-overlap gap. Falling edges are direct.
*   pump_on and en_h enter branch b directly (design review R2): with either low, na and nb
*   are both high and both phases park LOW; the first move after enabling is a rising edge.
*
* Budget (first cut): gap 2-5 ns at every corner, never both high; pump_on falling ->
* active phase falling <= 15 ns at slow; pa/pb edges <= 2 ns at slow; sleep current
* (en_h low, CLK running) <= 10 nA at fast.
* Leakage: an nfet_g5v0d10v5 at L = 0.5 leaks ~1.2 nA/um at ff, 125 C, 3.6 V (L = 1:
* ~0.08 nA/um; pfet at L = 0.5: ~0.06 nA/um). Every NMOS that sits off across VIN in sleep
* is therefore L = 1 or stacked.

.subckt clkdrv CLK pump_on en_h pa pb VIN VSS

* --- first gate: ng = NAND3(pump_on, en_h, CLK), CLK at the bottom of the stack
* PMOS 1.5 um against the 3-high NMOS stack: ng (~10 fF) moves in well under 1 ns.
XMP0C ng CLK VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=0.5 as=0.435 ad=0.435 ps=3.58 pd=3.58
XMP0P ng pump_on VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=0.5 as=0.435 ad=0.435 ps=3.58 pd=3.58
XMP0E ng en_h VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=0.5 as=0.435 ad=0.435 ps=3.58 pd=3.58
XMN0P ng pump_on s0a VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 as=0.58 ad=0.58 ps=4.58 pd=4.58
* en_h device: off across ~VIN - Vt in sleep when pump_on is high: L = 1 for leakage.
XMN0E s0a en_h s0b VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 as=0.58 ad=0.58 ps=4.58 pd=4.58
XMN0C s0b CLK VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 as=0.58 ad=0.58 ps=4.58 pd=4.58
* clamp: holds s0b at VSS while en_h is low (gate enl = not en_h).
XMNCL s0b enl VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
* enl = not en_h: static in sleep (its NMOS off, L = 1).
XMPEL enl en_h VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
XMNEL enl en_h VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
Cw_s0a s0a VSS 1f  $ diffusion-shared stack node
Cw_s0b s0b VSS 1f  $ diffusion-shared stack node
Cw_enl enl VSS 2f  $ local net
Cw_ng ng VSS 4f  $ local net to the inverter and the NAND4

* --- gated clock g = not ng
XMPG g ng VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 as=0.58 ad=0.58 ps=4.58 pd=4.58
XMNG g ng VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
Cw_g g VSS 3f  $ local net

* --- branch a: na = NAND2(pbn, g); pbn (the late input at CLK rising) at the top
XMPA1 na g VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=0.5 as=0.435 ad=0.435 ps=3.58 pd=3.58
XMPA2 na pbn VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=0.5 as=0.435 ad=0.435 ps=3.58 pd=3.58
XMNA1 na pbn sa VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 as=0.58 ad=0.58 ps=4.58 pd=4.58
* g device: off across VIN in sleep: L = 1 for leakage.
XMNA2 sa g VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 as=0.58 ad=0.58 ps=4.58 pd=4.58
Cw_sa sa VSS 1f  $ diffusion-shared stack node
Cw_na na VSS 3f  $ local net

* --- branch b: nb = NAND4(pan, ng, pump_on, en_h); the enable in this branch too (R2)
XMPB1 nb ng VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=0.5 as=0.435 ad=0.435 ps=3.58 pd=3.58
XMPB2 nb pump_on VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=0.5 as=0.435 ad=0.435 ps=3.58 pd=3.58
XMPB3 nb en_h VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=0.5 as=0.435 ad=0.435 ps=3.58 pd=3.58
XMPB4 nb pan VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=0.5 as=0.435 ad=0.435 ps=3.58 pd=3.58
* 4-high stack, 3 um each; pump_on and en_h devices L = 1: each may sit off alone
* across VIN (idle, or sleep with pump_on high).
XMNB1 nb pan sb1 VSS sky130_fd_pr__nfet_g5v0d10v5 w=3 l=0.5 as=0.87 ad=0.87 ps=6.58 pd=6.58
XMNB2 sb1 ng sb2 VSS sky130_fd_pr__nfet_g5v0d10v5 w=3 l=0.5 as=0.87 ad=0.87 ps=6.58 pd=6.58
XMNB3 sb2 pump_on sb3 VSS sky130_fd_pr__nfet_g5v0d10v5 w=3 l=1 as=0.87 ad=0.87 ps=6.58 pd=6.58
XMNB4 sb3 en_h VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=3 l=1 as=0.87 ad=0.87 ps=6.58 pd=6.58
Cw_sb1 sb1 VSS 1f  $ diffusion-shared stack node
Cw_sb2 sb2 VSS 1f  $ diffusion-shared stack node
Cw_sb3 sb3 VSS 1f  $ diffusion-shared stack node
Cw_nb nb VSS 3f  $ local net

* --- pre-drivers: 1.5/3 um into ~60 fF (three final-driver inputs + wire)
XMPA5 pa na VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=3 l=0.5 as=0.87 ad=0.87 ps=6.58 pd=6.58
XMNA5 pa na VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1.5 l=0.5 as=0.435 ad=0.435 ps=3.58 pd=3.58
XMPB5 pb nb VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=3 l=0.5 as=0.87 ad=0.87 ps=6.58 pd=6.58
XMNB5 pb nb VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1.5 l=0.5 as=0.435 ad=0.435 ps=3.58 pd=3.58

* --- feedback with delay: pan = not pa, pbn = not pb. PMOS 0.42/4: charges the
* NAND input (~8 fF with its wire) to its threshold in ~3 ns, which is the gap; its
* current, (VIN - |Vtp|)^2 times mobility, moves little between slow (3.0 V, -40 C) and
* fast (3.6 V, 125 C), as cold mobility offsets the lower overdrive. NMOS: L = 1 for leakage.
XMPFA pan pa VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=4 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XMNFA pan pa VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XMPFB pbn pb VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=4 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XMNFB pbn pb VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
Cw_pan pan VSS 5f  $ crosses from branch a to branch b
Cw_pbn pbn VSS 5f  $ crosses from branch b to branch a

.ends clkdrv
