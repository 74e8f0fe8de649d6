* test case: a bench around the flat extracted core (tests/cases' hand-written extraction)
.include extracted_core.spice
VVIN vin_s 0 3.3
RVIN vin_s vin 1
XDUT vin vin_sw pa vout 0 pump_pair
.end
