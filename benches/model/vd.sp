* model bench, block run: VD of one transfer device of the ladder at two stage currents
* The device is the netlist's own (xfer.spice, written by meas/model_bench.py from the simulated
* pump_core: an isolated-body nfet with gate and body on its anode, the extracted one where the
* core is drawn). A current forced into the anode, the cathode at VSS; VD = V(anode).
.include model_inc.spice
.include xfer.spice
XD a 0 xfer
II 0 a dc 10u
.control
set num_threads=1
dc II 10u 100u 90u
set filetype=binary
write vd.raw v(a)
.endc
.end
