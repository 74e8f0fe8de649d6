* mapump sleep bench: EN low, CLK running, 10 us; iin_ua is the mean current that VIN and the
* IBIAS pin draw together over the last 5 us, IBIAS fed by the fixture's PMOS mirror (ibias.inc)
* (from a transient: a failed operating point would leave latches undecided).
.include ../spice/mapump.spice
* EN stays low: its pulse would start long after the run
.param t_en_on=1 t_en_width=1
.include pins.inc
.save v(vout) i(VVIN) i(VIBP) v(vin) v(ibias)
.control
set num_threads=1
tran 1n 10u
set filetype=binary
write sleep.raw
.endc
.end
