* leaf of the netlist test case
.subckt leaf a b c
XD1 a a b a sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5 $ transfer device
XDNW 0 a sky130_fd_pr__model__parasitic__diode_ps2dn area=160 perim=54
XP c c 0 0 sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5
.ends leaf
