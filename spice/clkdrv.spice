* clkdrv (third cut): clock gate synchronised to CLK, two-phase non-overlap generator, pre-drivers.
* Ports, topology, budget and figures: block note "clkdrv: clock gating and non-overlap phases".
* pump_on and en_h reach the phase gates only through latches clocked by CLK, so that a phase
* starts and ends on CLK's edges; en_h low clears both latches at once (parks both phases).
* Stack order rule: in every NMOS stack the input that turns off first sits at the VSS end, or
* the node above the bottom device is held up by a keeper; in the PMOS stack the input that
* rises first sits at the VIN end. No stack node is left floating at a rail under a moving gate.
* Gate capacitors (PMOS, source, drain and body on VIN) hold the slow nodes en_d0 and en_n.
* Leakage rule (that note, Topology): an NMOS that can sit off alone across VIN in sleep is L = 1.

.subckt clkdrv CLK pump_on en_h pa pb VIN VSS

* --- enables: enl = not en_h; en_hd = en_h, rising late; e = pump_on and en_hd (the latches' data)
XMPEL enl en_h VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 $ enl = not en_h, static: small
XMNEL enl en_h VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ L = 1: off across VIN in sleep
XMPES en_x enl VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ switch: minimum, so enl's edges put little charge on en_x
XMPED en_d0 VSS en_x VIN sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=2 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ the delay, with XMCED: gate on VSS (no moving gate on the weak node; a 0.42/4 switch here dumped its channel on en_d0, 0.30 V over VIN); en_d0 rises ~2 ns after en_h, so that en_h rising in CLK high starts ck (which closes latch A) before e reaches latch A: no partial phase at enable
XMNED en_d0 enl VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ falls fast (e falls before a short en_h low pulse ends)
XMPEB1 en_d1 en_d0 VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 $ buffer: the weak delay node sees only this gate, no moving drain (a gate there took it 0.67 V over VIN)
XMNEB1 en_d1 en_d0 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ L = 1: off across VIN in sleep
XMPEB2 en_hd en_d1 VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 $ en_hd into the NAND2 (~5 fF)
XMNEB2 en_hd en_d1 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ on in sleep (en_d1 high)
XMPE1 en_n en_hd VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ static gate: minimum
XMPE2 en_n pump_on VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ minimum: the charge its channel draws from en_n as pump_on falls took en_n 0.23 V below VSS at 0.84 um
XMNE1 en_n en_hd se VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ en_hd at the drain end: en_hd falls only with se high; L = 1: off alone across VIN in sleep with pump_on high
XMNE2 se pump_on VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ pump_on at the VSS end: its fall leaves se tied through XMNE1 to the rising en_n
XMPE3 e en_n VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=0.5 as=0.435 ad=0.435 ps=3.58 pd=3.58 $ e into two latch inputs (~4 fF); its gate is most of en_n's load
XMNE3 e en_n VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.84 l=0.5 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 $ on in sleep (en_n high); with XMPE3, ~4 fF on en_n
Cw_enl enl VSS 2f $ local net
Cw_en_x en_x VSS 1f $ local net
Cw_en_d0 en_d0 VSS 1f $ local net
XMCED VIN en_d0 VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=2 l=2 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ gate capacitor, ~12 fF while en_d0 is low: the delay's load, and XMNED's channel charge as en_h rises (en_d0 floats at VSS for a moment) goes onto it (0.31-0.39 V below VSS without it)
Cw_en_d1 en_d1 VSS 1f $ local net
Cw_en_hd en_hd VSS 2f $ local net
Cw_se se VSS 1f $ diffusion-shared stack node
XMCSE VIN se VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=4 l=3 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ gate capacitor, ~35 fF while se is low: at EN's fall en_hd can turn XMNE1 off before the comparator takes pump_on low, and pump_on's fall then kicked se, floating at VSS between two off devices, to 0.54 V below VSS (off bench at ss, 3.6 V, -40 C)
Cw_en_n en_n VSS 1f $ local net
XMCEN VIN en_n VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=2 l=2 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ gate capacitor, ~12 fF while en_n is low: XMPE2's channel, forming as pump_on falls, draws its charge from en_n (0.21-0.23 V below VSS without it)
Cw_e e VSS 3f $ to both latches

* --- clock gate: ck = CLK and en_h, CLK at the VSS end of the stack (in sleep CLK moves only sk)
XMPK1 ckn CLK VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ ckn rises in < 0.3 ns into the inverter
XMPK2 ckn en_h VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ holds ckn at VIN in sleep: CLK's PMOS then has VIN on both sides
XMNK2 ckn en_h sk VSS sky130_fd_pr__nfet_g5v0d10v5 w=1.5 l=1 as=0.435 ad=0.435 ps=3.58 pd=3.58 $ L = 1: off alone across VIN in sleep (sk clamped to VSS)
XMNK1 sk CLK VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1.5 l=0.5 as=0.435 ad=0.435 ps=3.58 pd=3.58 $ CLK at the VSS end
XMNKC sk enl VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ clamps sk to VSS in sleep: CLK's edges would otherwise pump it past VSS (second cut, MNCL)
XMPK3 ck ckn VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ ck into ~15 fF (NOR, NAND, first delay inverter) in < 0.3 ns
XMNK3 ck ckn VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ half the PMOS: equal edges
Cw_sk sk VSS 1f $ diffusion-shared stack node
Cw_ckn ckn VSS 2f $ local net
Cw_ck ck VSS 4f $ to the latch clocks and the delay chain

* --- gate clock ckl = ck delayed by twelve inverters (~2 ns): a latch that closes on ck as its
* input moves has ~2 ns to settle before its phase gate opens (review S8: with six, ~1 ns, a
* capture 1 ps from the metastable point resolved 1.9 ns after ck at sf 3.6 V 125 C and left a
* 0.55 ns pa pulse; design failures, item 31); ckbl = not ckl. Short,
* narrow devices: a long device's channel charge, dumped on its output as it turns off, took
* the stages of a four-inverter chain at L = 1 0.21-0.29 V past the rails
XMPD1 ck1 ck VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 $ minimum delay stage
XMND1 ck1 ck VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ L = 1: off across VIN in sleep (ck low)
XMPD2 ck2 ck1 VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 $ as XMPD1
XMND2 ck2 ck1 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ on in sleep (ck1 high)
XMPD3 ck3 ck2 VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 $ as XMPD1
XMND3 ck3 ck2 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ L = 1: off across VIN in sleep (ck2 low)
XMPD4 ck4 ck3 VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 $ as XMPD1
XMND4 ck4 ck3 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ on in sleep (ck3 high)
XMPD5 ck5 ck4 VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 $ as XMPD1
XMND5 ck5 ck4 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ L = 1: off across VIN in sleep (ck4 low)
XMPD6a ck6 ck5 VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 $ as XMPD1: six stages more for S8's settling time
XMND6a ck6 ck5 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ on in sleep (ck5 high)
XMPD7a ck7 ck6 VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 $ as XMPD1
XMND7a ck7 ck6 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ L = 1: off across VIN in sleep (ck6 low)
XMPD8a ck8 ck7 VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 $ as XMPD1
XMND8a ck8 ck7 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ on in sleep (ck7 high)
XMPD9a ck9 ck8 VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 $ as XMPD1
XMND9a ck9 ck8 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ L = 1: off across VIN in sleep (ck8 low)
XMPD10a ck10 ck9 VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 $ as XMPD1
XMND10a ck10 ck9 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ on in sleep (ck9 high)
XMPD11a ck11 ck10 VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ 2 um: holds ck11 against the Miller charge of the 2/1 ckl stage it drives (0.297 V over VIN at ff, 3.6 V, -40 C, high res and cap, 40 uA, with 0.84 um)
XMND11a ck11 ck10 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ 1 um, as XMPD11a; L = 1: off across VIN in sleep (ck10 low)
XMPD6 ckl ck11 VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ ckl into ~20 fF (gate a, NOR, NAND, ckbl inverter) in < 0.3 ns
XMND6 ckl ck11 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ on in sleep (ck11 high)
XMPD7 ckbl ckl VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ ckbl into gate b (~10 fF) in < 0.3 ns
XMND7 ckbl ckl VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ L = 1: off across VIN in sleep (ckl low)
Cw_ck1 ck1 VSS 1f $ local net
Cw_ck2 ck2 VSS 1f $ local net
Cw_ck3 ck3 VSS 1f $ local net
Cw_ck4 ck4 VSS 1f $ local net
Cw_ck5 ck5 VSS 1f $ local net
Cw_ck6 ck6 VSS 1f $ local net
Cw_ck7 ck7 VSS 1f $ local net
Cw_ck8 ck8 VSS 1f $ local net
Cw_ck9 ck9 VSS 1f $ local net
Cw_ck10 ck10 VSS 1f $ local net
Cw_ck11 ck11 VSS 1f $ local net
Cw_ckl ckl VSS 5f $ to gate a, the latch clocks and ckbl
Cw_ckbl ckbl VSS 4f $ crosses to gate b

* --- latch clocks (review S1): latch A transparent only while ck and ckl are both low (lo),
* latch B only while both are high (hi): each closes on ck's edge and opens only after ckl has
* followed, so a latch never moves while its phase gate is open
XMPL1 ml ck VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 $ 0.84 um: lo rises (latch A opens) late enough for a 0.3 ns latch margin at ff, 3.6 V, -40 C (0.28 ns at 1.5 um); ck at the VIN end: ck rises first, and ml is then pulled down through XMPL2 with lo (never left at VIN under a rising gate)
XMPL2 lo ckl ml VIN sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 $ as XMPL1
XMNL1 lo ck VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ lo falls on ck at once; L = 1: off across VIN in sleep
XMNL2 lo ckl VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ as XMNL1
XMPL3 lon lo VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 $ lon = not lo, into two TG gates
XMNL3 lon lo VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ on in sleep (lo high); L = 1: lon falls (the opening) after lo has risen
XMPH1 hin ck VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 $ hin rises on ck at once
XMPH2 hin ckl VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 $ as XMPH1
XMNH1 hin ckl sh VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ minimum: hin falls (latch B opens) late, for the latch margin (as XMPL1); ckl at the drain end: ck falls first, and sh is then pulled up through XMNH1 with hin
XMNH2 sh ck VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ minimum, as XMNH1; ck at the VSS end; off under XMNH1 in sleep (stack)
XMPH3 hi hin VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ hi = not hin, into two TG gates; minimum: hi rises (the opening) late
XMNH3 hi hin VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ on in sleep (hin high)
Cw_ml ml VSS 1f $ diffusion-shared stack node
XMCML VSS ml VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ gate capacitor, ~6 fF while ml is high: a 1 ns low pulse of en_h leaves ml floating at VIN under ck's rising gate, which kicked it 0.296 V over VIN at sf 3.6 V 125 C with the twelve-inverter ckl (enable bench, case c5_en_w1); the extra charge on ml also slows lo's rise, which only adds to the latch margin
Cw_sh sh VSS 1f $ diffusion-shared stack node
XMCSH VIN sh VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=2 l=2 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ gate capacitor, ~12 fF while sh is low: ck's fall, coupled through XMNH2 into sh and hin before XMPH1 lifts hin, took sh 0.306 V below VSS at ff, 3.6 V, -40 C, high res and cap (reg, 40 uA)
Cw_lo lo VSS 2f $ local net
Cw_lon lon VSS 2f $ local net
Cw_hin hin VSS 2f $ local net
Cw_hi hi VSS 2f $ local net

* --- latch A: for pa (CLK high): transparent while CLK is low; xa = e while lo is high, held by an inverter and a
* transmission gate while it is low (no clocked stack); en_h low clears it (XMKA)
XMIAN xa lo e VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ input gate: minimum (e is driven by an inverter)
XMIAP xa lon e VIN sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 $ twice the NMOS: passes a 1 as fast as the NMOS a 0
XMCA1 xab xa VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 $ static inverter: small
XMCA2 xab xa VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ L = 1: off across VIN in sleep (x low)
XMKA xa enl VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ clear: holds x at VSS while en_h is low; overrides the feedback (0.42 PMOS through the TG) within ~0.5 ns. No stack: a NAND with en_h took its stack node 0.33 V below VSS as x fell
XMFAP xaf xab VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ feedback inverter: minimum, the input gate overrides it through the TG
XMFAN xaf xab VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ as the feedback PMOS; on in sleep
XMGAN xa lon xaf VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ feedback gate: minimum
XMGAP xa lo xaf VIN sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ as the feedback NMOS
XMOAP ea xab VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=0.5 as=0.435 ad=0.435 ps=3.58 pd=3.58 $ ea into gate a's 2/1 NMOS, 1.5/0.5 PMOS and 1/0.5 keeper (~12 fF) in < 0.4 ns
XMOAN ea xab VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.84 l=0.5 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 $ on in sleep (x_b high)
Cw_xa xa VSS 1f $ local net
Cw_xab xab VSS 1f $ local net
Cw_xaf xaf VSS 1f $ local net
Cw_ea ea VSS 3f $ to gate a

* --- latch B: for pb (CLK low): transparent while CLK is high; xb = e while hi is high, held by an inverter and a
* transmission gate while it is low (no clocked stack); en_h low clears it (XMKB)
XMIBN xb hi e VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ input gate: minimum (e is driven by an inverter)
XMIBP xb hin e VIN sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 $ twice the NMOS: passes a 1 as fast as the NMOS a 0
XMCB1 xbb xb VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 $ static inverter: small
XMCB2 xbb xb VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ L = 1: off across VIN in sleep (x low)
XMKB xb enl VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ clear: holds x at VSS while en_h is low; overrides the feedback (0.42 PMOS through the TG) within ~0.5 ns. No stack: a NAND with en_h took its stack node 0.33 V below VSS as x fell
XMFBP xbf xbb VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ feedback inverter: minimum, the input gate overrides it through the TG
XMFBN xbf xbb VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ as the feedback PMOS; on in sleep
XMGBN xb hin xbf VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ feedback gate: minimum
XMGBP xb hi xbf VIN sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ as the feedback NMOS
XMOBP eb xbb VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=0.5 as=0.435 ad=0.435 ps=3.58 pd=3.58 $ eb into gate b's 2/1 NMOS, 1.5/0.5 PMOS and 1/0.5 keeper (~12 fF) in < 0.4 ns
XMOBN eb xbb VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.84 l=0.5 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 $ on in sleep (x_b high)
Cw_xb xb VSS 1f $ local net
Cw_xbb xbb VSS 1f $ local net
Cw_xbf xbf VSS 1f $ local net
Cw_eb eb VSS 3f $ to gate b

* --- gate a: na = NAND3(pbn, ckl, ea); pbn (the non-overlap feedback) at the drain end,
* the gate clock ckl in the middle, ea at the VSS end with a keeper above it (XMKAS)
XMPA1 na ckl VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=0.5 as=0.435 ad=0.435 ps=3.58 pd=3.58 $ na rises in < 0.5 ns into the pre-driver
XMPA2 na pbn VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=0.5 as=0.435 ad=0.435 ps=3.58 pd=3.58 $ as XMPA1
XMPA3 na ea VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=0.5 as=0.435 ad=0.435 ps=3.58 pd=3.58 $ as XMPA1
XMNA1 na pbn sa1 VSS sky130_fd_pr__nfet_g5v0d10v5 w=3 l=0.5 as=0.87 ad=0.87 ps=6.58 pd=6.58 $ 3-high stack, 3 um: na falls in < 0.6 ns; pbn falls only with ckl low, sa1 then high
XMNA2 sa1 ckl sa2 VSS sky130_fd_pr__nfet_g5v0d10v5 w=3 l=0.5 as=0.87 ad=0.87 ps=6.58 pd=6.58 $ as XMNA1; ckl falls with ea on (sa2 at VSS) or off (sa2 high)
XMNA3 sa2 ea VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ L = 1: as XMNB3, for equal gaps; 2 um: two thirds of a 3 um device's channel charge on sa2 (0.21 V at fast with 3 um)
Cw_sa1 sa1 VSS 1f $ diffusion-shared stack node
Cw_sa2 sa2 VSS 1f $ diffusion-shared stack node
XMKAS sa2 ea VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ keeper, 1 um (0.42 um let ckl's edges take sa2 0.25 V over VIN at slow): holds sa2 at VIN while ea is low, so that ea falls onto a node pulled up, never onto one floating at VSS (every stop, with ckl and pbn off: its channel charge took sa2 to -0.5 V; a 47 fF gate capacitor there instead held it to 0.2 V but shared its charge with na at the first ckl edge after a stop, and left sa1 floating at VSS under ckl's fall when en_h cleared ea in the gap: -0.47 V). ea rises only while ckl is low
Cw_na na VSS 3f $ local net

* --- gate b: nb = NAND3(pan, ckbl, eb); pan (the non-overlap feedback) at the drain end,
* the gate clock ckbl in the middle, eb at the VSS end with a keeper above it (XMKBS)
XMPB1 nb ckbl VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=0.5 as=0.435 ad=0.435 ps=3.58 pd=3.58 $ nb rises in < 0.5 ns into the pre-driver
XMPB2 nb pan VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=0.5 as=0.435 ad=0.435 ps=3.58 pd=3.58 $ as XMPB1
XMPB3 nb eb VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=0.5 as=0.435 ad=0.435 ps=3.58 pd=3.58 $ as XMPB1
XMNB1 nb pan sb1 VSS sky130_fd_pr__nfet_g5v0d10v5 w=3 l=0.5 as=0.87 ad=0.87 ps=6.58 pd=6.58 $ 3-high stack, 3 um: nb falls in < 0.6 ns; pan falls only with ckbl low, sb1 then high
XMNB2 sb1 ckbl sb2 VSS sky130_fd_pr__nfet_g5v0d10v5 w=3 l=0.5 as=0.87 ad=0.87 ps=6.58 pd=6.58 $ as XMNB1; ckbl falls with eb on (sb2 at VSS) or off (sb2 high)
XMNB3 sb2 eb VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ L = 1: off alone across VIN in sleep (pan, ckbl high); 2 um: two thirds of a 3 um device's channel charge on sb2 (0.21 V at fast with 3 um)
Cw_sb1 sb1 VSS 1f $ diffusion-shared stack node
Cw_sb2 sb2 VSS 1f $ diffusion-shared stack node
XMKBS sb2 eb VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ keeper, 1 um (0.42 um let ckbl's edges take sb2 0.25 V over VIN at slow): holds sb2 at VIN while eb is low, so that eb falls onto a node pulled up, never onto one floating at VSS (every stop, with ckbl and pan off: its channel charge took sb2 to -0.5 V; a 47 fF gate capacitor there instead held it to 0.2 V but shared its charge with nb at the first ckbl edge after a stop, and left sb1 floating at VSS under ckbl's fall when en_h cleared eb in the gap: -0.47 V). eb rises only while ckbl is low
Cw_nb nb VSS 3f $ local net

* --- pre-drivers into ~60 fF (three final-driver inputs of the core + wire)
XMPA5 pa na VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=3 l=0.5 as=0.87 ad=0.87 ps=6.58 pd=6.58 $ 0.5-0.7 ns rise into 60 fF
XMNA5 pa na VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1.5 l=0.5 as=0.435 ad=0.435 ps=3.58 pd=3.58 $ half the PMOS: equal edges
XMPB5 pb nb VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=3 l=0.5 as=0.87 ad=0.87 ps=6.58 pd=6.58 $ as XMPA5
XMNB5 pb nb VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1.5 l=0.5 as=0.435 ad=0.435 ps=3.58 pd=3.58 $ as XMNA5

* --- feedback a: pa -> slow-rising delay node pa_d -> two inverters -> pan (= not pa, late rise)
XMPSA pa_x pa VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ switch: minimum, so pa's edges put little charge into pa_x
XMPLA pa_d VSS pa_x VIN sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1.55 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ the delay: gate on VSS (no clock edge reaches pa_d through it); L 1.55 (second cut 2): the gap spans 2.2-5.2 ns over the crossings at L 1.75 (5.6 at L 2), centred in 2-5 ns at L 1.55 (review S9)
XMNFA pa_d pa VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ L = 1: off across VIN in sleep; pa_d need only fall within the phase
XMPDA pa_db pa_d VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=4 l=1 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ its gate is pa_d's ~25 fF timing load: pa's fall moves pa_d < 0.15 V
XMNDA pa_db pa_d VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ as XMPDA
XMPNA pan pa_db VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=3 l=0.5 as=0.87 ad=0.87 ps=6.58 pd=6.58 $ holds pan at the rails against nb's edges through XMNB1 (first cut: 0.87 V over VIN with a weak PMOS)
XMNNA pan pa_db VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1.5 l=1 as=0.435 ad=0.435 ps=3.58 pd=3.58 $ L = 1: off across VIN in sleep
Cw_pa_d pa_d VSS 1f $ local net
Cw_pa_db pa_db VSS 1f $ local net
Cw_pan pan VSS 5f $ crosses from branch a to branch b

* --- feedback b: as feedback a
XMPSB pb_x pb VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ as XMPSA
XMPLB pb_d VSS pb_x VIN sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1.55 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ as XMPLA
XMNFB pb_d pb VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ as XMNFA
XMPDB pb_db pb_d VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=4 l=1 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ as XMPDA
XMNDB pb_db pb_d VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ as XMNDA
XMPNB pbn pb_db VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=3 l=0.5 as=0.87 ad=0.87 ps=6.58 pd=6.58 $ as XMPNA, against na's edges through XMNA1
XMNNB pbn pb_db VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1.5 l=1 as=0.435 ad=0.435 ps=3.58 pd=3.58 $ as XMNNA
Cw_pb_d pb_d VSS 1f $ local net
Cw_pb_db pb_db VSS 1f $ local net
Cw_pbn pbn VSS 5f $ crosses from branch b to branch a

.ends clkdrv
