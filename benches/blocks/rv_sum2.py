"""Per-case table of a labelled deck (rv_glitch, rv_enfall): python3 rv_sum2.py RV_DAT LABELS.json"""
import sys, json
from rv_an import judge
lab = json.load(open(sys.argv[2]))
W = [(t * 1e-9 - 10e-9, t * 1e-9 + 290e-9) for t, l in lab]
r = judge(sys.argv[1], W, verbose=False)
for (t, l), x in zip(lab, r):
    g = x.get('gap50'); g10 = x.get('gap10')
    print(f"{t:6d} {l:40s} ovl={x['ovl']:.3f} gap50={g[0] if g else float('nan'):.2f} gap10={g10[0] if g10 else float('nan'):.2f} "
          f"minw a/b={x['minw_pa'] or 0:.2f}/{x['minw_pb'] or 0:.2f} jn_p={x['jn_p'][0]:.3f}({x['jn_p'][1]}) jn_n={x['jn_n'][0]:.3f}({x['jn_n'][1]})")
