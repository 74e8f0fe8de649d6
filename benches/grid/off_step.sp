* mapump off bench with the transient's settings as parameters (the proof's grid): the off bench's
* circuit and stimulus (EN high from 1 us to 31 us, then the discharge; 45 us), with tmax and
* interp as in reg_step.sp.
.include ../../spice/mapump.spice
.param iload=0 t_en_on=1u t_en_width=30u tmax=0.1n interp=0 gear=0
.include ../pins.inc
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
tran 0.5n 45u 0 $&tmax_cs
rusage all
set filetype=binary
write off.raw
.endc
.end
