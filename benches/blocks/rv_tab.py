"""Prints a run's nodes on a time grid: python3 rv_tab.py RV_DAT FROM_S TO_S STEP_S [nodes,comma-separated]"""
import sys, numpy as np
from rv_an import load
f, a, b, dt = sys.argv[1], float(sys.argv[2]), float(sys.argv[3]), float(sys.argv[4])
cols = sys.argv[5].split(",") if len(sys.argv) > 5 else "clk,pump_on,en_h,ng,g,pa,pb,pan,pbn,pa_d,pb_d".split(",")
w = load(f); t = w["time"] * 1e9
print("   t    " + " ".join(f"{c:>6}" for c in cols))
for x in np.arange(a, b, dt):
    print(f"{x:8.2f} " + " ".join(f"{np.interp(x, t, w[c]):6.2f}" for c in cols))
