* IBIAS as a chip's bias source delivers it: a 1:1 PMOS mirror (pfet_g5v0d10v5 4/8, the kit's
* models at the corner) on its own supply at VIN's level, its reference an ideal sink of the
* corner's {ibias}. Its output has real compliance: with the pin cut it rises to the supply and
* the current stops, where an ideal source would drive the pin to any voltage. VIBP senses the
* pin's current, negative when current flows into the pin (as VIN's source reads). CIBP is the
* pin's capacitance (a routed bias line and the source's drain): 1 pF unless the deck sets cpin.
.param cpin=1p
VIBS ibs 0 {vdd}
XMIBR ibr ibr ibs ibs sky130_fd_pr__pfet_g5v0d10v5 w=4 l=8 as=1.16 ad=1.16 ps=8.58 pd=8.58
IIBR ibr 0 {ibias}
XMIBO ibo ibr ibs ibs sky130_fd_pr__pfet_g5v0d10v5 w=4 l=8 as=1.16 ad=1.16 ps=8.58 pd=8.58
VIBP ibias ibo 0
CIBP ibias 0 {cpin}
