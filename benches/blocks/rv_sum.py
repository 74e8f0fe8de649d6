"""Per-case table of a sweep deck (rv_enrise_clkfall, rv_rise_*_fine): python3 rv_sum.py RV_DAT
'[d0, d1, ...]' [period_ns] [offset_ns], the list of offsets d as in the deck's title line."""
import json
import sys
from rv_an import judge
D = json.loads(sys.argv[2]); n = len(D); per = float(sys.argv[3]) if len(sys.argv) > 3 else 300
OFF = float(sys.argv[4]) if len(sys.argv) > 4 else 150
W = [(per*1e-9*k + OFF*1e-9, per*1e-9*k + (OFF+82)*1e-9) for k in range(2 * n)]
r = judge(sys.argv[1], W, verbose=False)
for i, x in enumerate(r):
    src = "en_h" if i < n else "pump_on"
    print(f"{src:8s} d={D[i % n]:6.3f}  ovl={x['ovl']:.3f} V  gap50={x.get('gap50',(None,))[0]:.2f}  gap10={x.get('gap10',(None,))[0]:.2f}  "
          f"jn_p={x['jn_p'][0]:.3f}({x['jn_p'][1]}) jn_n={x['jn_n'][0]:.3f}({x['jn_n'][1]})")
