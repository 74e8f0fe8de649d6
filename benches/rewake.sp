* mapump rewake bench (design review R12): EN falls and rises again, 25 us
* EN (0/ven, 2 ns edges, through 1 kohm):
*   1.00 us  rises: wake from sleep, regulation
*   7.00 us  falls while regulating (every corner settles by 6.4 us): discharge starts
*   7.30 us  rises again with VOUT part-discharged (~3 V; 1 us after EN falls the stack has
*            already taken VOUT to ~0.03 V, so a 1 us gap would re-enable from 0 V)
*   7.45 us  falls inside the bias-ready window (the comparator holds pump_on low for
*            0.22-0.57 us after EN rises, block bench): the wake is cut before pumping
*   8.45 us  rises again 1 us later and regulates to the end (the last 10 us start 6.55 us
*            after this edge; wake is at most 5.4 us at the locked corners)
* Figures (meas/post.py rewake): regulated (last 10 us), and from the first EN edge through
* the whole run: vox_max_v, vdnw_min_v, vmim_max_v.
.include ../spice/mapump.spice
.param iload=0
VEN en_s 0 pwl(0 0 1u 0 1.002u {ven} 7u {ven} 7.002u 0 7.3u 0 7.302u {ven} 7.45u {ven}
+ 7.452u 0 8.45u 0 8.452u {ven})
.include fixture.inc
IL vout 0 {iload}
* output sampled on a 0.5 ns grid; every node is kept for the stress figures
.options interp
.control
set num_threads=1
tran 0.5n 25u
set filetype=binary
write rewake.raw
.endc
.end
