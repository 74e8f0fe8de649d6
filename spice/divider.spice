* divider: VOUT -> vfb = VOUT/5, the loop's sense and its minimum load; a foot switch cuts it in
* sleep. Ports, topology, budget and figures: block note "divider: first cut".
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
