* mapump: gated 6.0 V charge pump for SKY130 (5 V devices), top level.
* Pins, block connections and the enable sequence: block note "mapump: top level".
*
.include pwrdown.spice
.include clkdrv.spice
.include pump_core.spice
.include divider.spice
.include comparator.spice

.subckt mapump EN CLK VIN VREF IBIAS VOUT VSS
XPD EN VIN VOUT en_h en_hb VSS pwrdown
XCK CLK pump_on en_h pa pb VIN VSS clkdrv
XCORE VIN en_hb pa pb VOUT VSS pump_core
XDIV VOUT en_h vfb VSS divider
XCMP vfb VREF IBIAS en_h pump_on VIN VSS comparator
* estimated wire loads of the nets between blocks (the macro is ~300 x 300 um)
Cw_en_h en_h VSS 30f $ to clkdrv, comparator and divider, ~250 um
Cw_en_hb en_hb VSS 30f $ to the head switch, ~200 um
Cw_pump_on pump_on VSS 20f $ comparator to clkdrv
Cw_pa pa VSS 30f $ clkdrv to three final drivers in the core
Cw_pb pb VSS 30f
Cw_vfb vfb VSS 10f $ divider to comparator, short and shielded
.ends mapump
