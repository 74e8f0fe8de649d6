* mapump's pins as the plan's pin table drives them, shared by the reg, off and sleep benches:
* EN 0/ven with 2 ns edges, high from t_en_on for t_en_width (through 1 kohm, fixture.inc),
* and the other pins (fixture.inc).
VEN en_s 0 pulse(0 {ven} {t_en_on} 2n 2n {t_en_width} 1)
.include fixture.inc
* The step held to 0.1 ns over the first 20 ns after each edge of EN (the proof's grid): the
* corners of these 1 mV pulses, on nodes of their own, are breakpoints on which the simulator
* must land, every 0.1 ns for 50 periods of 0.4 ns. The level shifter and the head switch move
* there faster than a coarser step resolves (a 1 ns cap alone read pwrdown's input inverter
* 12 mV under a 0.1 ns reference at tt).
VBPW0 bpw0 0 PULSE(0 1m {t_en_on} 0.1n 0.1n 0.1n 0.4n 50)
RBPW0 bpw0 0 1k
VBPW1 bpw1 0 PULSE(0 1m {t_en_on+t_en_width} 0.1n 0.1n 0.1n 0.4n 50)
RBPW1 bpw1 0 1k
