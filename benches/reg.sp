* mapump reg bench: EN rises at 1 us, regulation into 100 pF + iload, 31 us
* Figures (meas/post.py reg): regulated, vout_mean_v, ripple_mv, wake_us, iin_ma, eff_pct,
* vox_max_v, vdnw_min_v, vmim_max_v. Sources as the plan's pin table: VIN through 1 ohm; EN 0/ven
* through 1 kohm, 2 ns edges; CLK 0/VIN 10 MHz through 1 kohm, 2 ns edges; VREF 1.2 V through
* 10 kohm; IBIAS from its own source (not VIN); VOUT loaded with 100 pF and iload to VSS.
.include ../spice/mapump.spice
.param iload=0
VVIN vin_s 0 {vdd}
RVIN vin_s vin 1
VEN en_s 0 pulse(0 {ven} 1u 2n 2n 100u 200u)
REN en_s en 1k
VCLK clk_s 0 pulse(0 {vdd} 10n 2n 2n 48n 100n)
RCLK clk_s clk 1k
VREF vref_s 0 1.2
RREF vref_s vref 10k
IIBIAS 0 ibias {ibias}
XDUT en clk vin vref ibias vout 0 mapump
CL vout 0 100p
IL vout 0 {iload}
* output sampled on a 0.5 ns grid; every node is kept for the stress figures
.options interp
* The shared M4 plates of the stacked pump capacitors have no DC path but their dielectrics'
* leakage; rshunt (1 Tohm from every node to ground) stands in for it, so that the operating
* point converges instead of falling back to a transient one. It adds well under 1 nA at VIN.
.options rshunt=1e12
.control
set num_threads=1
tran 0.5n 31u
set filetype=binary
write reg.raw
.endc
.end
