* model bench, block run: the current asleep (EN low, CLK running) through VIN and the IBIAS pin,
* mean of the last 5 us
.include model_inc.spice
.param t_en_on=100u t_en_width=1u
.include pins.inc
.control
set num_threads=1
tran 1n 10u
set filetype=binary
write sleep.raw i(VVIN) i(VIBP)
.endc
.end
