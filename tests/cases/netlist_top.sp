* test case of meas/netlist.py: a two-level netlist with an include and a continuation
.include netlist_leaf.spice
.subckt top in out
XL n1 mid in leaf
XC out n1 sky130_fd_pr__cap_mim_m3_1 w=10
+ l=10
RX mid out 1k
.ends
XDUT in out top
.control
tran 1n 1u
.endc
.end
