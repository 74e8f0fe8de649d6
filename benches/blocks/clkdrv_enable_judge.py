#!/usr/bin/env python3
"""Judge the clock driver's enable bench (clkdrv_enable.sp) from the data its runs wrote.

Called by the deck at its end (ngspice `shell`, from the run folder): reads scen.txt (part 1,
the scenario) and sw-FAMILY-K.txt (part 2, one file a run of the sweeps and bisections), each
with the columns time, pa, pb, ea, eb, ckl, ckbl, en_h, pump_on, jp, jq (jp, jq: the largest
forward junction bias over the block's PMOS-touched and NMOS-touched nodes at each instant).
Prints one line per case and the overall figures as "name = value" (read by run.py); prints a
"FAIL:" line when a file is missing or a case has no data, so that the run fails.

Figures (50 % crossings, linear interpolation between the simulator's points):
  ovl_max_v        max over time of min(pa, pb)
  t_gap_min_ns     smallest time from one phase's fall to the other's rise (negative if the
                   other rises while the first is still high); t_gap_max_ns the largest such
                   time below 25 ns (a handover; a start after a stop is not a gap)
  t_phase_min_ns   shortest whole pulse of pa or pb; pulses ended by en_h falling (en_h low
                   at the fall, or fallen within 10 ns before it) are counted apart
  t_cut_min_ns     shortest pulse that en_h's fall ended
  t_margin_min_ns  latch margin: a latch output (ea, eb) moving, with en_h high and its gate
                   clock (ckl, ckbl) low, from the gate clock's last fall (floor 0.3 ns)
  t_late_max_ns    a latch output moving while its gate clock is high: a latch that closed as
                   its input moved and resolved after its gate opened (review S8), from the
                   gate clock's rise; the phase then starts that much late
  jn_env_max_v     largest forward junction bias (the same as the deck's jn_max_v)
"""
import glob
import os
import re
import sys

import numpy as np

COLS = ["pa", "pb", "ea", "eb", "ckl", "ckbl", "en_h", "pump_on", "jp", "jq"]
# part 1 windows (ns), as the deck's header lists them
SCEN = [("w0_enable", 0, 400), ("s1_start_high", 400, 800), ("s1_start_low", 800, 1200),
        ("x1_fall_rise", 1200, 1600), ("x1_fall_fall", 1600, 2000),
        ("c3_fall_in_pa", 2000, 2400), ("c3_fall_in_pb", 2400, 2800),
        ("c2_high_c3_rise", 2800, 3200), ("c2_low", 3200, 3600),
        ("c2_high_c3_rise_high", 3600, 4000)]
t0 = 4000
for inp in ("pon", "en"):
    for w in ("1", "2.5", "5"):
        SCEN.append((f"c5_{inp}_w{w}", t0, t0 + 1000))
        t0 += 1000


def load(path):
    with open(path) as f:
        head = f.readline().split()
    d = np.loadtxt(path, skiprows=1)
    if d.ndim != 2 or d.shape[1] != len(COLS) + 1:
        raise ValueError(f"{path}: {d.shape} columns, header {head}")
    out = {"t": d[:, 0]}
    for i, c in enumerate(COLS):
        out[c] = d[:, i + 1]
    return out


def crossings(t, v, th):
    """[(time, +1 rising / -1 falling)] at level th."""
    a = v > th
    i = np.nonzero(a[1:] != a[:-1])[0]
    out = []
    for k in i:
        f = (th - v[k]) / (v[k + 1] - v[k])
        out.append((t[k] + f * (t[k + 1] - t[k]), 1 if a[k + 1] else -1))
    return out


def level_at(t, v, tx):
    return float(np.interp(tx, t, v))


def judge(d, t_from, t_to):
    t = d["t"]
    sel = (t >= t_from) & (t <= t_to)
    if sel.sum() < 10:
        return None
    vdd = float(np.max(d["en_h"]))
    if vdd < 2.5:  # en_h never rose (cannot happen in these cases)
        vdd = float(np.max(np.maximum(d["pa"], d["pb"])))
    vh = vdd / 2
    tt = t[sel]
    r = {"ovl": float(np.max(np.minimum(d["pa"][sel], d["pb"][sel]))),
         "jn": float(max(np.max(d["jp"][sel]), np.max(d["jq"][sel])))}
    x = {p: crossings(tt, d[p][sel], vh) for p in ("pa", "pb", "ea", "eb", "ckl", "ckbl", "en_h")}
    en_falls = [c for c, s in x["en_h"] if s < 0]

    def cut_by_en(tf):
        if level_at(t, d["en_h"], tf) < vh:
            return True
        return any(tf - 10e-9 <= c <= tf for c in en_falls)

    # pulses
    whole, cut = [], []
    for p in ("pa", "pb"):
        cr = x[p]
        for i, (c, s) in enumerate(cr):
            if s > 0 and i + 1 < len(cr) and cr[i + 1][1] < 0:
                w = cr[i + 1][0] - c
                (cut if cut_by_en(cr[i + 1][0]) else whole).append(w)
    r["phase_min"] = min(whole) if whole else None
    r["cut_min"] = min(cut) if cut else None
    # gaps: each rise of one phase against the other's last fall (or its next fall if high)
    gaps = []
    for p, q in (("pa", "pb"), ("pb", "pa")):
        for c, s in x[p]:
            if s < 0:
                continue
            if level_at(t, d[q], c) > vh:
                nf = [cq for cq, sq in x[q] if sq < 0 and cq > c]
                gaps.append(-((nf[0] if nf else tt[-1]) - c))
                continue
            lf = [cq for cq, sq in x[q] if sq < 0 and cq < c]
            if lf and c - lf[-1] < 25e-9:
                gaps.append(c - lf[-1])
    r["gap_min"] = min(gaps) if gaps else None
    r["gap_max"] = max(gaps) if gaps else None
    # latch margins: a latch output moving while its gate clock is low (the latch opening, or
    # transparent), from the gate clock's last fall; a move while the gate clock is high is a
    # late resolution of a latch that closed as its input moved (review S8): its lateness
    marg, late = [], []
    for e, g in (("ea", "ckl"), ("eb", "ckbl")):
        for c, s in x[e]:
            if level_at(t, d["en_h"], c) < vh or any(c - 10e-9 <= f <= c for f in en_falls):
                continue  # moved by the clear (en_h low), asynchronous by design
            if level_at(t, d[g], c) > vh:
                lr = [cg for cg, sg in x[g] if sg > 0 and cg < c]
                late.append(c - lr[-1] if lr else 1.0)
            else:
                lf = [cg for cg, sg in x[g] if sg < 0 and cg < c]
                if lf:
                    marg.append(c - lf[-1])
    r["late_max"] = max(late) if late else None
    r["margin_min"] = min(marg) if marg else None
    return r


def fmt(v, scale=1e9, unit="ns"):
    return "n/a" if v is None else f"{v * scale:.3f} {unit}"


def line(name, r):
    return (f"case {name}: ovl {r['ovl']:.4f} V, gap {fmt(r['gap_min'])} .. {fmt(r['gap_max'])}, "
            f"phase min {fmt(r['phase_min'])}, cut min {fmt(r['cut_min'])}, "
            f"latch margin {fmt(r['margin_min'])}, late {fmt(r['late_max'])}, jn {r['jn']:.3f} V")


def main():
    run = os.environ.get("RUN_DIR", ".")
    fail = []
    results = []
    p = os.path.join(run, "scen.txt")
    if not os.path.exists(p):
        print("FAIL: scen.txt missing")
        return 1
    d = load(p)
    for name, a, b in SCEN:
        r = judge(d, a * 1e-9, b * 1e-9)
        if r is None:
            fail.append(name)
            continue
        print(line(name, r))
        results.append((name, r))
    fams = {}
    for f in sorted(glob.glob(os.path.join(run, "sw-*.txt"))):
        m = re.match(r"sw-(.+)-(\d+)\.txt$", os.path.basename(f))
        fams.setdefault(m.group(1), []).append((int(m.group(2)), f))
    for fam in ("pon_r_rise", "pon_r_fall", "pon_f_rise", "pon_f_fall", "en_r_rise", "en_r_fall"):
        runs = sorted(fams.get(fam, []))
        if not runs:
            fail.append(fam)
            continue
        agg = None
        for k, f in runs:
            r = judge(load(f), 0.0, 1.0)
            if r is None:
                fail.append(f"{fam} run {k}")
                continue
            results.append((f"{fam}_{k}", r))
            if agg is None:
                agg = dict(r)
            else:
                for key, better in (("ovl", max), ("jn", max), ("gap_min", min), ("gap_max", max),
                                    ("phase_min", min), ("cut_min", min), ("margin_min", min),
                                    ("late_max", max)):
                    vals = [v for v in (agg[key], r[key]) if v is not None]
                    agg[key] = better(vals) if vals else None
        print(line(f"{fam} ({len(runs)} runs: sweep and bisection)", agg))
    for f in fail:
        print(f"FAIL: no data for case {f}")

    def over(key, fn):
        vals = [r[key] for _, r in results if r[key] is not None]
        return fn(vals) if vals else None

    figs = {"ovl_max_v": over("ovl", max), "t_gap_min_ns": over("gap_min", min),
            "t_gap_max_ns": over("gap_max", max), "t_phase_min_ns": over("phase_min", min),
            "t_cut_min_ns": over("cut_min", min), "t_margin_min_ns": over("margin_min", min),
            # no latch output moved while its gate clock was high: none late
            "t_late_max_ns": over("late_max", max) or 0.0,
            "jn_env_max_v": over("jn", max)}
    for k, v in figs.items():
        if v is None:
            print(f"FAIL: {k} not measured")
            continue
        print(f"{k} = {v * (1e9 if k.endswith('_ns') else 1):.6g}")
    worst = {}
    for key, fn in (("ovl", max), ("gap_min", min), ("phase_min", min), ("margin_min", min),
                    ("jn", max)):
        cand = [(r[key], n) for n, r in results if r[key] is not None]
        if cand:
            worst[key] = fn(cand)[1]
    print("worst cases: " + ", ".join(f"{k} in {v}" for k, v in worst.items()))
    return 1 if fail else 0


if __name__ == "__main__":
    sys.exit(main())
