from rv_gen import deck
D = [round(0.125 * i, 3) for i in range(-2, 15)]
en = []
for k, d in enumerate(D):
    en += [(300 * k + 160 - d, 1), (300 * k + 235, 0)]
o = 300 * len(D)
en += [(o + 50, 1)]
pon = [(o - 100, 0)]
for k, d in enumerate(D):
    pon += [(o + 300 * k + 160 - d, 1), (o + 300 * k + 235, 0)]
deck("rise_clkfall_fine", 2 * o + 50, (1, pon), (0, en),
     note="en_h (first half) and pump_on (second half) rising d ns before CLK's fall starts, d = " + str(D))
print(D)
