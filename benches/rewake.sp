* mapump rewake bench (design review R12): EN falls and rises again, 30 us
* EN (0/ven, 2 ns edges, through 1 kohm):
*   1.00 us  rises: wake from sleep; DB starts the precharge of VOUT
*   1.15 us  falls inside the bias-ready hold (the comparator holds pump_on low for at least
*            0.3 us after EN rises, 0.9-1.6 us in all with the fixture's 1 pF on IBIAS, block
*            bench): the wake is cut before pumping
*   2.15 us  rises again 1 us later: wake, regulation
*  11.15 us  falls while regulating (the slowest locked corner settles ~6.0 us after EN)
*  11.45 us  rises again with VOUT part-discharged (1 us after EN falls the stack has already
*            taken VOUT to ~0.03 V, so only a short gap leaves it part-way); the pump restarts
*            from there and regulates to the end (the last 10 us start 8.55 us after this edge)
* Figures (meas/post.py rewake): regulated (last 10 us), and from the first EN edge through
* the whole run: vox_max_v, vdnw_min_v, vmim_max_v.
.include ../spice/mapump.spice
.param iload=0
VEN en_s 0 pwl(0 0 1u 0 1.002u {ven} 1.15u {ven} 1.152u 0 2.15u 0 2.152u {ven} 11.15u {ven}
+ 11.152u 0 11.45u 0 11.452u {ven})
.include fixture.inc
.include load.inc
* the step held to 0.1 ns over the first 20 ns after each edge of EN, as pins.inc does for one pulse
VBPW0 bpw0 0 PULSE(0 1m 1u 0.1n 0.1n 0.1n 0.4n 50)
VBPW1 bpw1 0 PULSE(0 1m 1.15u 0.1n 0.1n 0.1n 0.4n 50)
VBPW2 bpw2 0 PULSE(0 1m 2.15u 0.1n 0.1n 0.1n 0.4n 50)
VBPW3 bpw3 0 PULSE(0 1m 11.15u 0.1n 0.1n 0.1n 0.4n 50)
VBPW4 bpw4 0 PULSE(0 1m 11.45u 0.1n 0.1n 0.1n 0.4n 50)
RBPW0 bpw0 0 1k
RBPW1 bpw1 0 1k
RBPW2 bpw2 0 1k
RBPW3 bpw3 0 1k
RBPW4 bpw4 0 1k
* as the reg bench (its comment gives the reasons): every computed point written, no output grid,
* the step capped at 1 ns and held to 0.1 ns after each EN edge, chgtol 1e-15 C; every node is
* kept for the stress figures
.control
set num_threads=1
option chgtol=1e-15
tran 0.5n 30u 0 1n
rusage all
set filetype=binary
write rewake.raw
.endc
.end
