* mapump rewake bench with the transient's settings as parameters (the proof's grid): the rewake
* bench's circuit and EN sequence, with tmax and interp as in reg_step.sp. The rewake bench:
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
.include ../../spice/mapump.spice
.param iload=0 tmax=0.1n interp=0 gear=0
VEN en_s 0 pwl(0 0 1u 0 1.002u {ven} 1.15u {ven} 1.152u 0 2.15u 0 2.152u {ven} 11.15u {ven}
+ 11.152u 0 11.45u 0 11.452u {ven})
.include ../fixture.inc
.include ../load.inc
.csparam tmax_cs={tmax}
.csparam interp_cs={interp}
.csparam gear_cs={gear}
.control
set num_threads=1
if interp_cs > 0
  option interp
end
if gear_cs > 0
  option method=gear
end
tran 0.5n 30u 0 $&tmax_cs
rusage all
set filetype=binary
write rewake.raw
.endc
.end
