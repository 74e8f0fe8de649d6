* mapump sleep bench: EN low, CLK running, 10 us; iin_ua is the mean VIN current of the last 5 us
* (from a transient: a failed operating point would leave latches undecided).
.include ../spice/mapump.spice
VVIN vin_s 0 {vdd}
RVIN vin_s vin 1
VEN en_s 0 0
REN en_s en 1k
VCLK clk_s 0 pulse(0 {vdd} 10n 2n 2n 48n 100n)
RCLK clk_s clk 1k
VREF vref_s 0 1.2
RREF vref_s vref 10k
IIBIAS 0 ibias {ibias}
XDUT en clk vin vref ibias vout 0 mapump
CL vout 0 100p
.save v(vout) i(VVIN) v(vin)
* The shared M4 plates of the stacked pump capacitors have no DC path but their dielectrics'
* leakage; rshunt (1 Tohm from every node to ground) stands in for it, so that the operating
* point converges instead of falling back to a transient one. It adds well under 1 nA at VIN.
.options rshunt=1e12
.control
set num_threads=1
tran 1n 10u
set filetype=binary
write sleep.raw
.endc
.end
