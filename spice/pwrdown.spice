* pwrdown: EN level shifter (1.8 V domain -> VIN domain) and VOUT discharge stack.
* Ports, topology, budget and figures: block note "pwrdown: EN level shifter and VOUT discharge".

.subckt pwrdown EN VIN VOUT en_h en_hb VSS

* --- complement of EN in the VIN domain (no current while EN is low)
* MPI: long and minimum-width so that, with EN high (Vsg = VIN - EN, 1.4-2.0 V), it draws
* well under 1 uA; still charges enb (~10 fF) above MN2's Vt within ~10 ns at slow.
XMPI enb EN VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=8 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
* MNI: overpowers MPI many times over even at EN = 1.62 V, ss, -40 C; off across VIN in
* sleep, so L = 1 (nfet_g5v0d10v5 leaks ~1.2 nA/um at L = 0.5, ~0.08 nA/um at L = 1, ff 125 C).
XMNI enb EN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
Cw_enb enb VSS 3f  $ local net, ~15 um + two gates' contacts
* MCE: PMOS gate capacitor on enb (~12 fF while enb is low): at EN's fall MPI's channel forms
* and MNI's empties, both drawing enb below VSS while it is held only by MPI (design review R13).
XMCE VIN enb VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=2 l=2 as=0.58 ad=0.58 ps=4.58 pd=4.58

* --- cross-coupled PMOS latch level shifter
* MN1: gate sees only EN (1.62 V at slow): wide, so that at Vgs 1.62 V it still sinks
* several times what MP1 sources at Vsg = VIN (3.6 V); off across VIN in sleep: L = 1.
XMN1 x EN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=8 l=1 as=2.32 ad=2.32 ps=16.58 pd=16.58
* MN2: gate at enb (full VIN swing), so 4 um at L = 0.5 is ample; it is on in sleep.
XMN2 y enb VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 as=1.16 ad=1.16 ps=8.58 pd=8.58
* MP1/MP2: weak latch (0.42/1), the ratio that the slow, 1.62 V, 3.6 V case needs: MN1
* at Vgs 1.62 V still flips it in ~4 ns (and at 1.2 V in ~10 ns).
XMP1 x y VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XMP2 y x VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
Cw_x x VSS 3f  $ local net
* MCX: PMOS gate capacitor on x (source, drain and body on VIN; inverted, ~35 fF, while x is
* low): at EN's fall MN1's channel charge lands on x, which floats until enb has risen and y
* fallen; with x's own ~7 fF it went 0.50 V below VSS (slow, block bench; design review R13).
XMCX VIN x VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=4 l=3 as=1.16 ad=1.16 ps=8.58 pd=8.58
Cw_y y VSS 3f  $ local net

* --- output inverters
* en_hb = not y: 250 fF head-switch gate plus MNB. PMOS 4 um: head switch off and discharge
* on within a few ns of the latch; NMOS off in sleep, so L = 1 (3 um: ~2 ns into 270 fF).
XMPHB en_hb y VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 as=1.16 ad=1.16 ps=8.58 pd=8.58
XMNHB en_hb y VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=3 l=1 as=0.87 ad=0.87 ps=6.58 pd=6.58
* en_h = not en_hb (not taken from x): at wake en_h rises only after en_hb has fallen, so
* the head switch is on before the clock driver and comparator are enabled (R1); at sleep
* entry the head switch opens ~1 ns before the clock is gated (harmless, review). 2/1 um
* into 50 fF; its NMOS is on in sleep and its PMOS (off) leaks little.
XMPH en_h en_hb VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 as=0.58 ad=0.58 ps=4.58 pd=4.58
XMNH en_h en_hb VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58

* --- VOUT discharge: cascoded NMOS stack
* MNT: gate at VIN (cascode); Vgd <= VOUT - VIN, mid <= VIN - Vt. 4/0.5 um each: the pair
* discharges 120 pF in ~0.9 us (budget 3 us) and, off, leaks ~2 nA at 6.24 V, ff, 125 C
* (budget 50 nA): MNB off with mid at ~VIN - Vt, MNT at Vgs < 0, a stacked pair.
XMNT VOUT VIN mid VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 as=1.16 ad=1.16 ps=8.58 pd=8.58
* MNB: switch, on while en_hb is high (EN low).
XMNB mid en_hb VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 as=1.16 ad=1.16 ps=8.58 pd=8.58
Cw_mid mid VSS 2f  $ short local net between the two devices

.ends pwrdown
