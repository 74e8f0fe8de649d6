* mapump: gated 6.0 V charge pump for SKY130 (5 V devices), top level.
*
* pins: EN (1.8 V domain enable), CLK (VIN-level 10 MHz clock), VIN (3.0-3.6 V), VREF (1.2 V),
*       IBIAS (bias current into the pin), VOUT (6.0 V gate drive), VSS (ground and substrate).
*
* EN -> pwrdown -> en_h / en_hb: en_hb closes the head switch and releases the discharge stack;
* en_h enables the divider, the comparator and the clock gate. The comparator holds pump_on
* low until its bias is up; only then does clkdrv pass CLK to pa / pb, after DB has precharged
* VOUT to VIN - VD (design review R1). EN low: the clock parks both phases low, the head switch
* opens, the divider is cut and pwrdown discharges VOUT (plan, hard limit 3).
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
