* model bench: the whole circuit's wake-up as transistors, at 20 uA (the reg bench's stimulus:
* EN rises at 1 us, 31 us into 100 pF + 20 uA), run by the model bench itself (benches share no
* results). The model's wake-up is compared with this one by the same function.
.include model_inc.spice
.param iload=20u t_en_on=1u t_en_width=100u
.include pins.inc
.include load.inc
* every computed point, the step capped at 1 ns, 0.1 ns after EN's edges, chgtol 1e-15 C: as the
* reg bench
.control
set num_threads=1
option chgtol=1e-15
tran 0.5n 31u 0 1n
rusage all
set filetype=binary
write wake.raw v(en) v(vout) v(vin) v(xdut.pump_on) i(VVIN) i(VIBP)
.endc
.end
