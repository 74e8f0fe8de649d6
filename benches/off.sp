* mapump off bench: regulate from EN rising at 1 us to EN falling at 31 us, then discharge; 45 us
* Figures (meas/post.py off): discharge_us, vox_max_v, vdnw_min_v, vmim_max_v (from EN falling).
.include ../spice/mapump.spice
.param iload=0
VVIN vin_s 0 {vdd}
RVIN vin_s vin 1
VEN en_s 0 pulse(0 {ven} 1u 2n 2n 30u 200u)
REN en_s en 1k
VCLK clk_s 0 pulse(0 {vdd} 10n 2n 2n 48n 100n)
RCLK clk_s clk 1k
VREF vref_s 0 1.2
RREF vref_s vref 10k
IIBIAS 0 ibias {ibias}
XDUT en clk vin vref ibias vout 0 mapump
CL vout 0 100p
IL vout 0 {iload}
.options interp
* The shared M4 plates of the stacked pump capacitors have no DC path but their dielectrics'
* leakage; rshunt (1 Tohm from every node to ground) stands in for it, so that the operating
* point converges instead of falling back to a transient one. It adds well under 1 nA at VIN.
.options rshunt=1e12
.control
set num_threads=1
tran 0.5n 45u
set filetype=binary
write off.raw
.endc
.end
