# mapump: top level

`spice/mapump.spice`, `.subckt mapump EN CLK VIN VREF IBIAS VOUT VSS`: the five blocks wired
together, with an estimated wire load on each net between them (the estimate beside each in the
netlist). The block diagram is the one in [the README, "mapump", opening section](../../README.md),
and the whole circuit's figures are in its section "Results"; neither is repeated here.

## Pins

| pin | direction | level | role |
|---|---|---|---|
| EN | in | 0/1.62-1.98 V (1.8 V domain) | enable, high = on; into pwrdown's level shifter (there is no 1.8 V supply pin) |
| CLK | in | 0/VIN, 10 MHz | the pump clock; into clkdrv, which gates it (it may keep running in sleep) |
| VIN | supply | 3.0-3.6 V | supply of pwrdown, clkdrv, the comparator and pump_core; through the head switch, the ladders' input |
| VREF | in | 1.2 V | the regulation reference; into the comparator (VOUT/5 is held at VREF) |
| IBIAS | in | 0.8 / 1.0 / 1.2 uA into the pin (slow / tt / fast) | the comparator's bias current; sunk to VSS enabled or not |
| VOUT | out | 6.0 V in regulation | gate drive of the on-chip high-side NMOS load switch (100 pF + ILOAD); discharged to VSS by pwrdown while EN is low |
| VSS | ground | 0 | ground and substrate |

## Block connections

| instance | block | block note |
|---|---|---|
| XPD | pwrdown | "pwrdown: EN level shifter and VOUT discharge" |
| XCK | clkdrv | "clkdrv: clock gating and non-overlap phases" |
| XCORE | pump_core | "pump_core: head switch, precharge diode and two antiphase Dickson ladders" |
| XDIV | divider | "divider: first cut" |
| XCMP | comparator | "comparator: second cut" |

| net | driven by | goes to |
|---|---|---|
| EN | pin | pwrdown |
| en_hb | pwrdown | pump_core (head-switch gate); inside pwrdown, the discharge stack's bottom device |
| en_h | pwrdown | clkdrv (clock gate), divider (foot switch), comparator (enable) |
| CLK | pin | clkdrv |
| VREF, IBIAS | pins | comparator |
| vfb | divider | comparator |
| pump_on | comparator | clkdrv (clock gate) |
| pa, pb | clkdrv | pump_core (three final drivers each) |
| VOUT | pump_core | pin; divider (top of the string); pwrdown (discharge stack) |

## Enable sequence

- **Wake (EN rising).** pwrdown makes en_hb fall and then en_h rise. en_hb low closes the head
  switch and releases the discharge stack; en_h enables the divider, the comparator and the
  clock gate. The comparator holds pump_on low until its bias is up; only then does clkdrv pass
  CLK to pa and pb, after DB has precharged VOUT to VIN - VD (design review R1).
- **Sleep (EN low).** The clock gate parks both phases low, the head switch opens, the divider
  is cut and pwrdown discharges VOUT (the plan, hard limit 3).
