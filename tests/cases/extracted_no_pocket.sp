* test case: a flat extracted driver alone (no isolated-body nfet, no ps2dn): no pocket
.subckt drv VIN pa k VSS
X0 m pa VIN VIN sky130_fd_pr__pfet_g5v0d10v5 ad=1.16 pd=8.58 as=1.16 ps=8.58 w=4 l=0.5
X1 m pa VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=0.5
X2 k m VIN VIN sky130_fd_pr__pfet_g5v0d10v5 ad=2.3 pd=16.6 as=2.8 ps=21 w=16 l=0.5
X3 k m VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=1.16 pd=8.6 as=1.4 ps=10.9 w=8 l=0.5
C0 k VSS 0.13p
.ends
XDUT vin pa k 0 drv
.end
