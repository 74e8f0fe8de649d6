* mapump's pins as the plan's pin table drives them, shared by the reg, off and sleep benches.
* VIN through 1 ohm; EN 0/ven through 1 kohm with 2 ns edges, high from t_en_on for t_en_width;
* CLK 0/VIN 10 MHz through 1 kohm with 2 ns edges, running throughout (sleep too); VREF 1.2 V
* through 10 kohm; IBIAS from its own source (not VIN); VOUT into 100 pF (the deck adds iload).
VVIN vin_s 0 {vdd}
RVIN vin_s vin 1
VEN en_s 0 pulse(0 {ven} {t_en_on} 2n 2n {t_en_width} 1)
REN en_s en 1k
VCLK clk_s 0 pulse(0 {vdd} 10n 2n 2n 48n 100n)
RCLK clk_s clk 1k
VREF vref_s 0 1.2
RREF vref_s vref 10k
IIBIAS 0 ibias {ibias}
XDUT en clk vin vref ibias vout 0 mapump
CL vout 0 100p
* The shared M4 plates of the stacked pump capacitors have no DC path but their dielectrics'
* leakage; rshunt (1 Tohm from every node to ground) stands in for it, so that the operating
* point converges instead of falling back to a transient one. It adds well under 1 nA at VIN.
.options rshunt=1e12
