* mapump's pins as the plan's pin table drives them, shared by the reg, off and sleep benches:
* EN 0/ven with 2 ns edges, high from t_en_on for t_en_width (through 1 kohm, fixture.inc),
* and the other pins (fixture.inc).
VEN en_s 0 pulse(0 {ven} {t_en_on} 2n 2n {t_en_width} 1)
.include fixture.inc
