* divider: VOUT -> vfb = VOUT/5, the loop's sense and its minimum load.
*
* Five matched res_high_po units R1..R5 in series, VOUT at the top, vfb between R4 and R5, an
* NMOS switch at the foot (gate en_h) that cuts the string in sleep. With the switch open the
* string carries no current and vfb follows VOUT down as pwrdown discharges it, so vfb is never
* left floating above VOUT.
*
* Current 4.8 uA at 6.0 V (design review R4): the divider is the loop's minimum load, so that the
* 0 uA limit cycle stays short (100 pF falls ~48 mV/us between bursts).
*
* Compensation (design review R7), as built: the top capacitor is a series pair Ca + Cb whose
* middle node is tied to the string tap t3 (3/5 VOUT). Each MIM then holds 2/5 VOUT (2.5 V at
* 6.24 V), well inside the kit's 5 V MIM rating, and the middle node has a DC path (a floating
* series node drifts). Each segment is compensated on its own: Ca across R1+R2, Cb across R3+R4,
* C_bot across R5, so Ca = Cb + 1.5 C_t3 and C_bot = 2 Cb - C_vfb. The equivalent top capacitor
* is Ca||Cb in series = 2 pF (>= 2 pF, R7) and C_bot + C_vfb = 8 pF, as the plan's
* C_bot = 4 C_top - C_vfb.
*
* ports: VOUT; en_h enable (VIN level); vfb feedback to the comparator; VSS.
*
.subckt divider VOUT en_h vfb VSS
* --- string: 5 x 250 kohm, w = 0.69 l = 530 um each (770 squares at 325 ohm/sq). Mismatch of the
*     kit's high_po: 2.06 % / sqrt(w l) = 0.11 % a unit, so the ratio's sigma is ~0.09 % (<= 0.1 %).
XR1 VOUT t4 VSS sky130_fd_pr__res_high_po w=0.69 l=530
XR2 t4 t3 VSS sky130_fd_pr__res_high_po w=0.69 l=530
XR3 t3 t2 VSS sky130_fd_pr__res_high_po w=0.69 l=530
XR4 t2 vfb VSS sky130_fd_pr__res_high_po w=0.69 l=530
XR5 vfb foot VSS sky130_fd_pr__res_high_po w=0.69 l=530
* --- foot switch: w = 20 gives ~0.15 kohm on, 0.06 % of one unit (a ratio error of 0.05 %)
XMSW foot en_h VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=20 l=0.5 nf=2 as=3.5 ad=2.9 ps=24.6 pd=20.6

* --- compensation MIMs (about 2 fF/um^2)
* Ca: VOUT -> t3, 4.0 pF (44.7 um square) plus 1.5 x the parasitic on t3 (~70 fF: R2/R3 ends,
*     Cb's top plate, wire) -> 4.1 pF. Bottom plate on VOUT, whose 100 pF hides its parasitic.
XCA t3 VOUT sky130_fd_pr__cap_mim_m3_1 w=45.3 l=45.3
* Cb: t3 -> vfb, 4.0 pF; bottom plate on vfb (its parasitic is part of C_vfb below)
XCB t3 vfb sky130_fd_pr__cap_mim_m3_1 w=44.7 l=44.7
* C_bot: vfb -> VSS, 2 Cb - C_vfb = 8.0 - 0.45 pF = 7.55 pF (61.4 um square); C_vfb ~0.45 pF is
*     Cb's bottom plate (0.2 pF), the comparator's input gate (~0.15 pF), R4/R5 ends and wire.
XCBOT vfb VSS sky130_fd_pr__cap_mim_m3_1 w=61.4 l=61.4
Cw_cbbot vfb VSS 200f $ Cb's bottom plate (M3) to substrate, 5 % of 4 pF
Cw_vfb vfb VSS 20f $ vfb route to the comparator
Cw_t3 t3 VSS 10f $ tap to the MIM pair's middle
Cw_foot foot VSS 3f
.ends divider
