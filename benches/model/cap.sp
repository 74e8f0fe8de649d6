* model bench, block run: the pumping capacitance of each stage of one half-ladder as drawn
* stages.spice (written by meas/model_bench.py) holds stage1..stage3: the MIMs between a stage's
* top node and its bottom plate in the simulated pump_core, in series where they are stacked,
* without their parasitics (those are Cpar, which the core run measures as a ratio).
* Each is driven by a 1 V/us ramp; C = I / (dV/dt).
.include model_inc.spice
.include stages.spice
VR r 0 pwl(0 0 1u 1)
V1 r t1 0
V2 r t2 0
V3 r t3 0
XS1 t1 0 stage1
XS2 t2 0 stage2
XS3 t3 0 stage3
.control
set num_threads=1
tran 10n 1u
set filetype=binary
write cap.raw i(V1) i(V2) i(V3)
.endc
.end
