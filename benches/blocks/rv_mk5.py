from rv_gen import deck
# mirror of rv_rise_clkfall_fine: en_h / pump_on rising d ns before CLK's RISE starts (300k+110),
# falling again at 300k+185 (in pb)
D = [round(0.125 * i, 3) for i in range(-2, 15)]
en = []
for k, d in enumerate(D):
    en += [(300 * k + 110 - d, 1), (300 * k + 185, 0)]
o = 300 * len(D)
en += [(o + 50, 1)]
pon = [(o - 100, 0)]
for k, d in enumerate(D):
    pon += [(o + 300 * k + 110 - d, 1), (o + 300 * k + 185, 0)]
deck("rise_clkrise_fine", 2 * o + 50, (1, pon), (0, en),
     note="en_h (first half) and pump_on (second half) rising d ns before CLK's rise starts, 2 ns edges, d = " + str(D))
