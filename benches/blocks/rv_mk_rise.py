"""Writes the offset-sweep review decks: en_h (first half) and pump_on (second half) rise d ns
before a CLK edge starts and fall again 75 ns later, one case each 300 ns (design review C1)."""
from rv_gen import deck


def rise_sweep(name, D, t_edge, note):
    en = []
    for k, d in enumerate(D):
        en += [(300 * k + t_edge - d, 1), (300 * k + t_edge + 75, 0)]
    o = 300 * len(D)
    en += [(o + 50, 1)]
    pon = [(o - 100, 0)]
    for k, d in enumerate(D):
        pon += [(o + 300 * k + t_edge - d, 1), (o + 300 * k + t_edge + 75, 0)]
    deck(name, 2 * o + 50, (1, pon), (0, en), note=note + str(D))


FINE = [round(0.125 * i, 3) for i in range(-2, 15)]
# CLK's fall starts at 300k + 160 ns, its rise at 300k + 110 ns
rise_sweep("enrise_clkfall", [0.0, 0.5, 1.0, 1.5, 2.0, 2.5, 3.0, 4.0], 160,
           "en_h (first half) and pump_on (second half) rising d ns before CLK falls, d = ")
rise_sweep("rise_clkfall_fine", FINE, 160,
           "en_h (first half) and pump_on (second half) rising d ns before CLK's fall starts, d = ")
rise_sweep("rise_clkrise_fine", FINE, 110,
           "en_h (first half) and pump_on (second half) rising d ns before CLK's rise starts, 2 ns edges, d = ")
