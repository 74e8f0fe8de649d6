* comparator: hysteretic comparator that gates the pump clock. vfb below the window (centred
* on VREF) sets pump_on, which asks for pumping; vfb above the window clears it.
* Ports, topology, budget and figures: block note "comparator: second cut".
.subckt comparator vfb VREF IBIAS en_h pump_on VIN VSS

* --- enable inverter: en_hb = not en_h, for the park devices
* MNEI at L = 1: off across VIN in sleep (L = 0.5 leaks ~2.5 nA/um at sf, 3.6 V, 125 C)
XMNEI en_hb en_h VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
XMPEI en_hb en_h VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ 2x the NMOS: en_hb drives the park gates (MRR 4/0.5 the largest); the glitch bench shows a 1.5 ns en_h pulse resetting the timer (review K1)
Cw_en_hb en_hb VSS 5f

* --- bias: the IBIAS pin through an enable switch into the bias diode (6 NMOS units, node
* nbias), its 1:1 copy into the PMOS mirror, the hysteresis sink
* NMOS bias unit 4/16 wherever a current ratio matters: the kit's corner shift of Vt scales with
* 1/W and 1/L, so a ratio drawn from unequal sizes moves between ss and ff; equal units keep it a
* count. W/L = 1/4 (strong inversion); 64 um^2 halves the Vt sigma of the 2/8 unit: at 2/8 the
* one hysteresis unit MNSK against the six of MNB0 was the largest share of the window's
* mismatch spread (design failures, item 23)
* MNIB: the IBIAS pin's switch, closed while en_h is high. Asleep the pin draws leakage only: it
* rises to the bias source's compliance (VIN) with ~VIN across MNIB at Vgs = 0, so L = 1 (off
* across VIN in sleep, as MNEI); enabled, Vgs = VIN - V(nbias) >= 1.8 V: 1/1 drops ~20 mV. At
* en_h's rise it passes the charge of the pin's capacitance into nbias (~0.1 mA at first)
XMNIB IBIAS en_h nbias VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
* MNIBR: holds nbias at 0 V asleep (no floating gate, the mirrors off); L = 1: ~1 V across it
* enabled
XMNIBR nbias en_hb VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
* --- bias hold: for t_d (0.3-0.76 us, ff 3.6 V -40 C to ss 3.0 V 125 C) after en_h rises, MPE1
* keeps pbias at VIN (the PMOS mirrors and the ready timer off) while nbias takes the pin's
* charge: the pin sits at the source's compliance asleep, and 1 pF of it lifts nbias past its
* operating point at once (the diode MNB0 then takes the excess back). The timer so never counts
* before t_d, and with up to 1 pF on the pin it counts a settled bias (at 5 pF up to ~30% above
* its level: the pins table bounds the pin at 5 pF); with ~0 pF nbias rises from 0 V at IBIAS
* for longer than t_d, and the hold costs nothing
* xd: en_h inverted and slowed; MPX lifts it within a few ns when en_h falls, MNX (0.42/20, the
* kit's longest bin, a few uA; one device: a series stack would leave its inner nodes floating
* asleep) lets it fall into the gate capacitor MCX (20/20, ~1 pF); xd drives the inverter
* MNH/MPH alone, whose L = 1 devices bound the crowbar current of that slow edge (once a wake)
XMPX xd en_h VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
XMNX xd en_h VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XMCX VSS xd VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=20 l=20 as=5.8 ad=5.8 ps=40.58 pd=40.58
XMNH xdb xd VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XMPH xdb xd VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
* MNB0a-f: the bias diode, fed from the pin through MNIB
XMNB0a nbias nbias VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=16 as=1.16 ad=1.16 ps=8.58 pd=8.58
XMNB0b nbias nbias VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=16 as=1.16 ad=1.16 ps=8.58 pd=8.58
XMNB0c nbias nbias VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=16 as=1.16 ad=1.16 ps=8.58 pd=8.58
XMNB0d nbias nbias VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=16 as=1.16 ad=1.16 ps=8.58 pd=8.58
XMNB0e nbias nbias VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=16 as=1.16 ad=1.16 ps=8.58 pd=8.58
XMNB0f nbias nbias VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=16 as=1.16 ad=1.16 ps=8.58 pd=8.58
* MNB1a-f: 6 units, 1 x IBIAS straight into MPB0: nbias at 0 V turns them off asleep, so no
* switch sits in series (its node would float between two off devices while the bias starts)
XMNB1a pbias nbias VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=16 as=1.16 ad=1.16 ps=8.58 pd=8.58
XMNB1b pbias nbias VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=16 as=1.16 ad=1.16 ps=8.58 pd=8.58
XMNB1c pbias nbias VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=16 as=1.16 ad=1.16 ps=8.58 pd=8.58
XMNB1d pbias nbias VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=16 as=1.16 ad=1.16 ps=8.58 pd=8.58
XMNB1e pbias nbias VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=16 as=1.16 ad=1.16 ps=8.58 pd=8.58
XMNB1f pbias nbias VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=16 as=1.16 ad=1.16 ps=8.58 pd=8.58
* MPE0 parks pbias at VIN when disabled: every PMOS mirror off, and MNB1 off across VIN
XMPE0 pbias en_h VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
XMPE1 pbias xdb VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ the bias hold (above): as MPE0, beside it
* MPB0: PMOS bias unit 4/8 (diode); the tail is 7 of these units, the timer 1 (ratio = count).
* W/L = 1/2 puts it in strong inversion (gm/I ~6/V): the tail's ratio error per mV of Vt mismatch
* is half that of a 4/2 unit, whose tail moved 13% between mismatch seeds and took the window
* with it; 32 um^2 halves the Vt sigma of the 2/4 unit (the one diode against the seven tail
* units was the second share of the window's spread); Vdsat ~0.3 V against the tail's Vsd of
* ~0.55 V at slow (3.0 V, -40 C). Nine units on pbias: ~0.2 us more bias settling at slow
XMPB0 pbias pbias VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=4 l=8 as=1.16 ad=1.16 ps=8.58 pd=8.58
Cw_nbias nbias VSS 10f $ nbias runs to the 13 NMOS bias units: ~60 um
Cw_xdb xdb VSS 2f $ xdb: MNH/MPH to MPE1's gate beside MPE0, a short local wire (estimate: the comparator is not drawn)
Cw_pbias pbias VSS 10f $ pbias runs to the tail and the timer: ~60 um

* --- stage 1: PMOS pair, cross-coupled NMOS load (alpha = 3/4, below the latch point)
* MPTa-g: tail = 7 x IBIAS (5.6 / 7 / 8.4 uA), seven MPB0 units: dI/I = 1/42 (eight units, 1/48:
* 4.57 mV at slow); the delay at slow rests on it (54 ns at slow, 5 mV overdrive)
XMPTa tail pbias VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=4 l=8 as=1.16 ad=1.16 ps=8.58 pd=8.58
XMPTb tail pbias VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=4 l=8 as=1.16 ad=1.16 ps=8.58 pd=8.58
XMPTc tail pbias VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=4 l=8 as=1.16 ad=1.16 ps=8.58 pd=8.58
XMPTd tail pbias VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=4 l=8 as=1.16 ad=1.16 ps=8.58 pd=8.58
XMPTe tail pbias VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=4 l=8 as=1.16 ad=1.16 ps=8.58 pd=8.58
XMPTf tail pbias VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=4 l=8 as=1.16 ad=1.16 ps=8.58 pd=8.58
XMPTg tail pbias VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=4 l=8 as=1.16 ad=1.16 ps=8.58 pd=8.58
* M1/M2: input pair 52/2 (104 um^2: sigma(dVt) = 12 mV um x sqrt(2)/sqrt(104) = 1.7 mV, an
* offset that cancels in the window); at 3.5 x IBIAS each in moderate inversion, the flattest I/gm
* over the corners and crossings of the sizes swept (1.45x; 24/4: 1.55x, 96/1: 1.64x; weak
* inversion, n kT/q, 1.9x): the window is ~2 dI x (I/gm) / I. 52 rather than 64 um raises I/gm
* by ~3.5% and centres the quasi-static window in 5-8 mV with mismatch: 5.03-7.78 mV over seeds
* 1..10 at slow, ss 3.6 V -40 C and ff 3.0 V 125 C (design failures, item 23); nf = 4 halves
* the drain sidewall on a and b; bodies on the tail (no body effect: the tail keeps ~0.55 V at
* 3.0 V, -40 C)
XM1 a vfb tail tail sky130_fd_pr__pfet_g5v0d10v5 w=52 l=2 nf=4 as=15.08 ad=15.08 ps=80.32 pd=54.32
XM2 b VREF tail tail sky130_fd_pr__pfet_g5v0d10v5 w=52 l=2 nf=4 as=15.08 ad=15.08 ps=80.32 pd=54.32
* load: NMOS unit 0.5/4 (strong inversion, I/gm ~2x the pair's, so the loads' Vt mismatch is
* halved at the input); diodes M3/M4 = 4 units, cross-coupled M5/M6 = 3 units: alpha = 3/4 is a
* count, below 1 (no latch), and raises the diode-current difference 1/(1 - alpha) = 4x
XM3a a a VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=4 as=0.145 ad=0.145 ps=1.58 pd=1.58
XM3b a a VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=4 as=0.145 ad=0.145 ps=1.58 pd=1.58
XM3c a a VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=4 as=0.145 ad=0.145 ps=1.58 pd=1.58
XM3d a a VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=4 as=0.145 ad=0.145 ps=1.58 pd=1.58
XM4a b b VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=4 as=0.145 ad=0.145 ps=1.58 pd=1.58
XM4b b b VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=4 as=0.145 ad=0.145 ps=1.58 pd=1.58
XM4c b b VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=4 as=0.145 ad=0.145 ps=1.58 pd=1.58
XM4d b b VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=4 as=0.145 ad=0.145 ps=1.58 pd=1.58
XM5a a b VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=4 as=0.145 ad=0.145 ps=1.58 pd=1.58
XM5b a b VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=4 as=0.145 ad=0.145 ps=1.58 pd=1.58
XM5c a b VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=4 as=0.145 ad=0.145 ps=1.58 pd=1.58
XM6a b a VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=4 as=0.145 ad=0.145 ps=1.58 pd=1.58
XM6b b a VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=4 as=0.145 ad=0.145 ps=1.58 pd=1.58
XM6c b a VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=4 as=0.145 ad=0.145 ps=1.58 pd=1.58
* hysteresis: MNSK (one bias unit: dI = IBIAS/6, 1/42 of the tail) is steered by MSA/MSB into the
* side that holds the present state (b while c is high, a while c is low): the decision then needs
* vfb - VREF = +/- ~dI/gm of the pair. dI/I is a count of units, I/gm moves 1.44x over the ranges;
* the units' mismatch moves dI/I (MNSK against MNB0, MPB0 against the tail): quasi-static window
* 5.25-7.55 mV without mismatch, 5.03-7.78 mV with it. The steering adds 2 dI the moment INV1
* flips, which finishes the decision
XMNSK h nbias VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=16 as=1.16 ad=1.16 ps=8.58 pd=8.58
* MSA/MSB: minimum steering switches, one always on (h never floats); gates from INV1/INV2
XMSA a cb h VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XMSB b cc h VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
* MRA/MRB/MRC: park the stage-1 nodes and c at 0 V when disabled (no floating gates in sleep)
XMRA a en_hb VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XMRB b en_hb VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
Cw_tail tail VSS 5f
Cw_a a VSS 5f $ local nets across the pair and the 14 load units (~30 um)
Cw_b b VSS 5f
Cw_h h VSS 2f

* --- stage 2: differential to single ended
* M7: 1 load unit (1/4 of M3) into the PMOS diode M9; M10a-d: 4 x M9 back to c; M8a-d: 4 load
* units (= M4). c compares x with y at full scale while the M9 branch carries x/4 only: the
* supply stays at 7 x IBIAS + x/4 (<= 15 uA at fast) with twice the drive into c of a 2:2 copy;
* PMOS unit 1/2 (the d7 pole stays at ~4 ns with five gates on it)
XM7 d7 a VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=4 as=0.145 ad=0.145 ps=1.58 pd=1.58
XM8a c b VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=4 as=0.145 ad=0.145 ps=1.58 pd=1.58
XM8b c b VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=4 as=0.145 ad=0.145 ps=1.58 pd=1.58
XM8c c b VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=4 as=0.145 ad=0.145 ps=1.58 pd=1.58
XM8d c b VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=4 as=0.145 ad=0.145 ps=1.58 pd=1.58
XM9 d7 d7 VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=1 l=2 as=0.29 ad=0.29 ps=2.58 pd=2.58
XM10a c d7 VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=1 l=2 as=0.29 ad=0.29 ps=2.58 pd=2.58
XM10b c d7 VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=1 l=2 as=0.29 ad=0.29 ps=2.58 pd=2.58
XM10c c d7 VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=1 l=2 as=0.29 ad=0.29 ps=2.58 pd=2.58
XM10d c d7 VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=1 l=2 as=0.29 ad=0.29 ps=2.58 pd=2.58
XMRC c en_hb VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
* MPD7: parks d7 at VIN when disabled, so that M10 cannot charge c while the bias is down: a
* 1.5-3 ns low pulse of en_h left d7 at its pump-on level and gave pump_on with no bias (review K1)
XMPD7 d7 en_h VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
Cw_d7 d7 VSS 2f
Cw_c c VSS 2f

* --- logic: c -> INV1 -> INV2 -> NAND(., rdy) -> INV3 -> pump_on
* INV1: small (c's load sets the stage-2 delay), trip near the middle of c's two rest levels;
* NMOS at L = 1: off across VIN in sleep
XMN11 cb c VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.84 l=1 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
XMP11 cb c VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
XMN12 cc cb VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ INV2: minimum-length buffer that squares cb for MSB and the NAND
XMP12 cc cb VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ 2x the NMOS: equal edges on cc
* NAND(cc, rdy) then INV3: pump_on low until rdy; INV3 drives the clkdrv gating inverter + 10 fF
XMN13 nd cc ns13 VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ 2-high stack at 2 um: the pull-down of a 1 um single device
XMN14 ns13 rdy VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ as XMN13
XMCN VIN ns13 VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=2 l=3 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ gate capacitor, ~18 fF while ns13 is low: rdy falling at EN's fall with cc low dumps XMN14's channel into ns13, floating between two off devices (0.34 V below VSS at tt without it)
XMP13 nd cc VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ single PMOS at 2 um, roughly as strong as the 2-high NMOS stack
XMP14 nd rdy VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ as XMP13
XMN15 pump_on nd VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ INV3: drives pump_on (20 fF of wire and the clock driver's gates)
XMP15 pump_on nd VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ 2x the NMOS: equal edges on pump_on
Cw_cb cb VSS 2f
Cw_cc cc VSS 2f
Cw_nd nd VSS 2f
Cw_ns13 ns13 VSS 1f

* --- bias-ready timer
* MPR (one MPB0 unit, 1 x IBIAS) charges CR (MIM 9x9 um, ~0.16 pF) from 0 V once the bias hold
* has ended and the mirror is up; INVR1 trips near VIN/2, so t ~ max(t_d, t_bias) + CR VIN/(2 IBIAS):
* the higher VIN of the fast corner offsets part of its higher IBIAS (an INVR1 skewed low trips
* at Vt, 0.5-0.9 V, and adds to IBIAS's spread). t_d keeps t >= 0.3 us; the bias start sets the
* rest: 0.86-1.59 us over the corners and crossings after a long sleep with 1 pF on the pin,
* ~2.6 us at slow with none (nbias charged from 0 V by IBIAS alone), and more after EN toggles
* (each short sleep throws nbias's charge away: 3.3 us at slow, 1 pF; block note, "The IBIAS cut")
XMPR rc pbias VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=4 l=8 as=1.16 ad=1.16 ps=8.58 pd=8.58
* MRR: 4/0.5 empties CR (0.16 pF from VIN) in ~1 ns, so that even a 1.5 ns low pulse of en_h
* restarts the ready timer (review K1: at 0.42/0.5, rc fell only to 1.55 V at slow and rdy stayed)
XMRR rc en_hb VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 as=1.16 ad=1.16 ps=8.58 pd=8.58
* CR bottom plate on VSS: its 5% plate parasitic is to VSS itself, so no Cw_ for it
XCR rc VSS sky130_fd_pr__cap_mim_m3_1 w=9 l=9
* INVR1: near-symmetric (n 1/1, p 2/1); NMOS at L = 1 (off across VIN in sleep)
XMNR1 rdyb rc VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
XMPR1 rdyb rc VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1 as=0.58 ad=0.58 ps=4.58 pd=4.58
XMNR2 rdy rdyb VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ INVR2: squares INVR1's slow edge for the NAND
XMPR2 rdy rdyb VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ 2x the NMOS: equal edges on rdy
Cw_rc rc VSS 3f
Cw_rdyb rdyb VSS 2f
Cw_rdy rdy VSS 3f

.ends comparator
