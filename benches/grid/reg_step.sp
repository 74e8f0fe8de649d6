* mapump reg bench with the transient's settings as parameters (the proof's grid): the reg bench's
* circuit and stimulus (EN rises at 1 us, 31 us into 100 pF + iload), with
*   tmax    the step limit (0.1 ns: the reference; 0.5 ns was the default cap of the old deck)
*   interp  1 writes the 0.5 ns output grid of the old deck (.options interp), 0 every computed point
*   gear    1 integrates with Gear's method (ngspice's default is the trapezoidal rule)
.include ../../spice/mapump.spice
.param iload=0 t_en_on=1u t_en_width=100u tmax=0.1n interp=0 gear=0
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
tran 0.5n 31u 0 $&tmax_cs
rusage all
set filetype=binary
write reg.raw
.endc
.end
