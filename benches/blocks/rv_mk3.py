from rv_gen import deck, HERE
# events in windows of 300 ns; CLK high from 100k+10 to 100k+60 (fall ramp 60-62)
pon = []; en = []; lab = []
T = 200
def win(label):
    global T
    lab.append((T, label)); T += 300
# enable both first
en += [(50, 1)]; pon += [(60, 1)]
# W: en_h falls with pump_on low, CLK high / CLK low
pon += [(T - 100, 0)]; en += [(T + 30, 0)]; win("en_h falls, pump_on low, CLK high")
en += [(T - 100, 1)]; en += [(T + 80, 0)]; win("en_h falls, pump_on low, CLK low")
pon += [(T - 200, 1)]; pon += [(T + 30, 0)]; win("pump_on falls, en_h low, CLK high")
pon += [(T + 30, 1)]; win("pump_on rises, en_h low, CLK high")
pon += [(T + 80, 0)]; win("pump_on falls, en_h low, CLK low")
en += [(T - 100, 1)]; pon += [(T - 100, 1)]; win("re-enable")
# low pulses on pump_on / en_h of width w at positions (offset in the 100 ns period)
for sig in ("pon", "en"):
    for pos, pn in ((30, "mid pa"), (56, "end of pa"), (80, "mid pb"), (6, "end of pb")):
        for w in (1.0, 2.5, 5.0):
            ev = pon if sig == "pon" else en
            ev += [(T + pos, 0), (T + pos + w, 1)]
            win(f"{sig} low pulse {w} ns at {pn}")
# both enables fall together in pa, rise together
pon += [(T + 30, 0)]; en += [(T + 30, 0)]; win("both fall in pa")
pon += [(T + 57, 1)]; en += [(T + 57, 1)]; win("both rise 3 ns before CLK fall start")
deck("glitch", T + 50, (0, pon), (0, en), note="enable glitches and sleep edges; windows: " + "; ".join(f"{t}:{l}" for t, l in lab))
import json; json.dump(lab, open(HERE / "rv_glitch.json", "w"))
