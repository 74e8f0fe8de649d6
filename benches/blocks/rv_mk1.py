from rv_gen import deck
D = [0.0, 0.5, 1.0, 1.5, 2.0, 2.5, 3.0, 4.0]
# part 1: pump_on high, en_h rises d ns before CLK's fall starts (300k+160), falls at 300k+235
en = []
for k, d in enumerate(D):
    en += [(300 * k + 160 - d, 1), (300 * k + 235, 0)]
# part 2: en_h high, pump_on likewise (from 2400 ns)
o = 300 * len(D)
en += [(o + 50, 1)]
pon = [(o - 100, 0)]
for k, d in enumerate(D):
    pon += [(o + 300 * k + 160 - d, 1), (o + 300 * k + 235, 0)]
deck("enrise_clkfall", 2 * o + 50, (1, pon), (0, en),
     note="en_h (first half) and pump_on (second half) rising d ns before CLK falls, d = " + str(D))
