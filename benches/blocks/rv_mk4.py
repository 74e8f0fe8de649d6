from rv_gen import deck, HERE
import json
pon = []; en = []; lab = []
T = 300
def win(label):
    global T
    lab.append((T, label)); T += 300
# part 1: pump_on low throughout (comparator idle); en_h rises 150 ns before each fall
for pos, pn in ((80, "CLK low, mid"), (30, "CLK high, mid"), (63, "CLK just fell"), (13, "CLK just rose")):
    en += [(T - 150, 1), (T + pos, 0)]
    win(f"en_h falls, pump_on low, {pn}")
# part 2: pump_on falls d ns after en_h (both from running), in pa (30) and in pb (80)
for pos, pn in ((30, "pa"), (80, "pb")):
    for d in (-2.0, -1.0, 0.0, 0.5, 1.0, 2.0, 5.0):
        t0 = min(T + pos, T + pos + d)
        en += [(T - 150, 1)]; pon += [(T - 150, 1)]
        en += [(T + pos, 0)]; pon += [(T + pos + d, 0)]
        win(f"running; en_h falls in {pn}, pump_on d={d} ns later")
# part 3: both rise together (sleep -> run with pump_on high at once), CLK low / high
for pos, pn in ((80, "CLK low"), (30, "CLK high")):
    en += [(T + pos, 1)]; pon += [(T + pos, 1)]
    en += [(T + 200, 0)]; pon += [(T + 200, 0)]
    win(f"both rise together, {pn}")
en.sort(); pon.sort()
deck("enfall", T + 50, (0, pon), (0, en), note="en_h falling with pump_on low; en_h and pump_on falling together; both rising. Windows: " + "; ".join(f"{t}:{l}" for t, l in lab))
json.dump(lab, open(HERE / "rv_enfall.json", "w"))
