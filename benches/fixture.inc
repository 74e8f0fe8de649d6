* mapump's pins as the plan's pin table drives them, all but EN's source (pins.inc gives EN one
* pulse; rewake.sp a piecewise-linear sequence). EN reaches the pin from en_s through 1 kohm.
* VIN through 1 ohm; CLK 0/VIN 10 MHz through 1 kohm with 2 ns edges, running throughout
* (sleep too); VREF 1.2 V through 10 kohm; IBIAS from a PMOS mirror on its own supply
* (ibias.inc); VOUT into 100 pF (the deck adds iload).
VVIN vin_s 0 {vdd}
RVIN vin_s vin 1
REN en_s en 1k
VCLK clk_s 0 pulse(0 {vdd} 10n 2n 2n 48n 100n)
RCLK clk_s clk 1k
VREF vref_s 0 1.2
RREF vref_s vref 10k
.include ibias.inc
XDUT en clk vin vref ibias vout 0 mapump
CL vout 0 100p
* The shared M4 plates of the stacked pump capacitors have no DC path but their dielectrics'
* leakage; rshunt (1 Tohm from every node to ground) stands in for it, so that the operating
* point converges instead of falling back to a transient one. It adds well under 1 nA at VIN.
.options rshunt=1e12
