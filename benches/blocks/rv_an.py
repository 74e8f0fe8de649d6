#!/usr/bin/env python3
"""Judge a review run's rv.dat: overlap, gaps, pulse widths, junctions, per window.

The review cases of clkdrv (design review C1-C5): rv_mk_rise.py, rv_mk3.py, rv_mk4.py and rv_mk6.py write the decks
rv_*.sp (and the case labels rv_glitch.json, rv_enfall.json) through rv_gen.py. Run a deck with
`python3 benches/blocks/run.py benches/blocks/rv_glitch.sp --corner tt`; it leaves rv.dat in
build/blocks/rv_glitch_tt/, which rv_sum2.py (labelled decks) or rv_sum.py (offset sweeps)
tabulate case by case. Design benches: they judge nothing by themselves."""
import sys, numpy as np

def load(path):
    with open(path) as f:
        hdr = f.readline().split()
    d = np.loadtxt(path, skiprows=1)
    return {h.replace("v(", "").replace(")", "").replace("xdut.", ""): d[:, i] for i, h in enumerate(hdr)}

def cross(t, v, lvl, rising):
    s = v - lvl
    if rising:
        i = np.where((s[:-1] < 0) & (s[1:] >= 0))[0]
    else:
        i = np.where((s[:-1] > 0) & (s[1:] <= 0))[0]
    return t[i] + (t[i + 1] - t[i]) * (-s[i]) / (s[i + 1] - s[i])

PN = "ng enl g na nb pa pb pan pbn pa_x pb_x pa_d pb_d pa_db pb_db".split()
NN = "ng s0a s0b enl g na sa nb sb1 sb2 sb3 pa pb pan pbn pa_d pb_d pa_db pb_db".split()

def judge(path, windows=None, verbose=True):
    w = load(path)
    t = w["time"]; vdd = w["vin"][0]
    pa, pb = w["pa"], w["pb"]
    if windows is None:
        windows = [(t[0], t[-1])]
    out = []
    for (a, b) in windows:
        m = (t >= a) & (t <= b)
        ovl = np.minimum(pa, pb)[m]
        io = np.argmax(ovl)
        r = dict(win=(a * 1e9, b * 1e9), ovl=ovl[io], t_ovl=t[m][io] * 1e9)
        for lv, key in ((0.5, "gap50"), (0.1, "gap10")):
            gaps = []
            for x, y in (("pa", "pb"), ("pb", "pa")):
                fx = cross(t, w[x], lv * vdd, False); ry = cross(t, w[y], lv * vdd, True)
                fx = fx[(fx >= a) & (fx <= b)]
                for tf in fx:
                    nr = ry[ry > tf - 20e-9]
                    nr = nr[nr < tf + 40e-9]
                    # the other phase's first rise within +-20 ns of this fall
                    if len(nr):
                        gaps.append(((nr[0] - tf) * 1e9, tf * 1e9, x + "->" + y))
            if gaps:
                g = min(gaps)
                r[key] = g
        # pulses: widths of high pulses at 50%
        for x in ("pa", "pb"):
            ri = cross(t, w[x], 0.5 * vdd, True); fa = cross(t, w[x], 0.5 * vdd, False)
            ri = ri[(ri >= a) & (ri <= b)]
            wid = []
            for tr in ri:
                f2 = fa[fa > tr]
                if len(f2):
                    wid.append((f2[0] - tr) * 1e9)
            r["minw_" + x] = min(wid) if wid else None
            # runts: local maxima between 0.1 vdd and 0.9 vdd
            v = w[x][m]
            r["max_" + x] = v.max()
        jp = max(((w[n][m] - w["vin"][m]).max(), n) for n in PN)
        jn = max(((-w[n][m]).max(), n) for n in NN)
        r["jn_p"] = jp; r["jn_n"] = jn
        out.append(r)
        if verbose:
            print({k: (tuple(round(float(x), 3) if not isinstance(x, str) else x for x in v) if isinstance(v, tuple) else (round(float(v), 3) if v is not None else None)) for k, v in r.items()})
    return out

if __name__ == "__main__":
    judge(sys.argv[1])
