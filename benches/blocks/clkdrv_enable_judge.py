#!/usr/bin/env python3
"""Judge the clock driver's enable bench (clkdrv_enable.sp) from the data its runs wrote.

Called by the deck at its end (ngspice `shell`, from the run folder): reads scen.txt (part 1,
the scenario) and sw-FAMILY-K.txt (part 2, one file a run of the sweeps and bisections). The
columns are read by their names in the header: time, clk, pa, pb, ea, eb, hi, lo, en_h, pump_on,
jp, jq, and in the sweep files dsw (the run's d, in s). The fourth cut's gate clocks: hi for
latch A's output ea (pa), lo for latch B's output eb (pb). jp, jq: the largest forward junction
bias over the block's PMOS-touched and NMOS-touched nodes at each instant.
Prints one line per case and per family and the overall figures as "name = value" (read by
run.py). Prints a "FAIL:" line, so that the run fails, when a file is missing, unreadable or has
other columns, a run's data ends before its transient's stop, a case has no data, a family is unknown or an expected one is missing, a family's
runs are not numbered 1..N, or a bisection found no bracket or did not end at 1 ps.

Figures (crossings at VIN/2 unless named, linear interpolation between the simulator's points):
  ovl_max_v        max over time of min(pa, pb)
  t_gap_min_ns     smallest time from one phase's fall to the other's rise (negative if the
                   other rises while the first is still high); t_gap_max_ns the largest such
                   time below 25 ns (a handover; a start after a stop is not a gap);
                   t_gap10_min_ns, t_gap10_max_ns the same at 10 % of VIN (review L15)
  t_phase_min_ns   shortest whole pulse of pa or pb; pulses ended by en_h falling (en_h low
                   at the fall, or fallen within 10 ns before it) are counted apart
  t_cut_min_ns     shortest pulse that en_h's fall ended
  t_margin_min_ns  latch margin: a latch output (ea, eb) moving, with en_h high and its gate
                   clock (hi for ea, lo for eb) low, from the gate clock's last fall (floor 0.3 ns)
  t_late_max_ns    a latch output moving while its gate clock is high: a latch that closed as
                   its input moved and resolved after its gate opened (review S8), from the
                   gate clock's last rise; the phase then starts that much late
  runt_max_v       review L7: the largest pa (pb) over a half period of its own, from a CLK rise
                   (fall) to 3 ns past the next CLK fall (rise), in which it has no whole phase
                   (never reaches VIN/2): a partial phase; budget 0.3 V
  jn_env_max_v     largest forward junction bias (the same as the deck's jn_max_v)
  p0_phase_n       phase pulses reaching VIN/2 in the families with pump_on low (budget 0)
  hp_phase_n       the same in the cases of en_h high pulses of 1-5 ns (part 1; budget 0)
  d_meta_FAM_ps    a bisected family's metastable point (outcome judged at VIN/2), with
                   d_meta10_FAM_ps the same judged at 10 % of VIN and bracket_FAM_ps the
                   bisection's last bracket (1 ps or less)
"""
import glob
import os
import re
import sys

import numpy as np

# header names as the deck writes them -> column names
NAMES = {"time": "t", "v(clk)": "clk", "v(pa)": "pa", "v(pb)": "pb", "v(xdut.ea)": "ea",
         "v(xdut.eb)": "eb", "v(xdut.hi)": "hi", "v(xdut.lo)": "lo", "v(en_h)": "en_h",
         "v(pump_on)": "pump_on", "jp": "jp", "jq": "jq", "dsw": "dsw"}
SCEN_COLS = ["t", "clk", "pa", "pb", "ea", "eb", "hi", "lo", "en_h", "pump_on", "jp", "jq"]
SW_COLS = SCEN_COLS + ["dsw"]
GATE = {"ea": "hi", "eb": "lo"}  # the gate clock of each latch output (fourth cut)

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
SCEN.append(("en_off_pon_on", 10000, 10200))
t0 = 10200
for pon in ("p1", "p0"):
    for pos in ("midhi", "midlo", "endf0.5", "endf2", "endr0.5", "endr2"):
        for w in ("1", "2.5", "5"):
            SCEN.append((f"hp_{pon}_{pos}_w{w}", t0, t0 + 200))
            t0 += 200
T_SCEN_END = t0  # 17400 ns, the part 1 run's end

# part 2 families: CLK edge (ns), the phase of the half it opens, input edge and direction,
# whether the outcome is the phase's absence (pump_on falling), and the mode (the deck's: 0
# sweep and bisection, 1 sweep only with pump_on low, 2 near the short family's point, bisection)
FAMILIES = {
    "pon_r_rise": dict(edge=211, phase="pa", absent=False, mode=0),
    "pon_r_fall": dict(edge=261, phase="pb", absent=False, mode=0),
    "pon_f_rise": dict(edge=211, phase="pa", absent=True, mode=0),
    "pon_f_fall": dict(edge=261, phase="pb", absent=True, mode=0),
    "en_r_rise": dict(edge=211, phase="pa", absent=False, mode=0),
    "en_r_fall": dict(edge=261, phase="pb", absent=False, mode=0),
    "en_r_rise_p0": dict(edge=211, phase="pa", absent=False, mode=1),
    "en_r_fall_p0": dict(edge=261, phase="pb", absent=False, mode=1),
    "pon5u_r_rise": dict(edge=5011, phase="pa", absent=False, mode=2, short="pon_r_rise"),
    "pon5u_r_fall": dict(edge=5061, phase="pb", absent=False, mode=2, short="pon_r_fall"),
}
RESOLUTION = 1.0001e-12  # the bisection's last bracket, s (the deck stops at 1 ps or less)
RUNT_TAIL = 3e-9  # a half period's window runs this far past the CLK edge that ends it


class Bad(Exception):
    pass


def load(path, cols):
    try:
        with open(path) as f:
            head = f.readline().split()
        d = np.loadtxt(path, skiprows=1, ndmin=2)
    except (OSError, ValueError) as e:
        raise Bad(f"{os.path.basename(path)}: unreadable ({e})")
    names = [NAMES.get(h) for h in head]
    if names != cols:
        raise Bad(f"{os.path.basename(path)}: columns {head}, expected {cols}")
    if d.shape[1] != len(cols) or d.shape[0] < 10:
        raise Bad(f"{os.path.basename(path)}: {d.shape} data")
    return {c: d[:, i] for i, c in enumerate(cols)}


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


def gaps_at(d, xs, th):
    """Each rise of one phase against the other's last fall (or its next fall if high)."""
    t = d["t"]
    out = []
    for p, q in (("pa", "pb"), ("pb", "pa")):
        for c, s in xs[p]:
            if s < 0:
                continue
            if level_at(t, d[q], c) > th:
                nf = [cq for cq, sq in xs[q] if sq < 0 and cq > c]
                out.append(-((nf[0] if nf else t[-1]) - c))
                continue
            lf = [cq for cq, sq in xs[q] if sq < 0 and cq < c]
            if lf and c - lf[-1] < 25e-9:
                out.append(c - lf[-1])
    return out


def runt_windows(d, vh):
    """Half periods of each phase's own from the CLK pin: pa from each CLK rise to 3 ns past the
    next fall, pb from each fall to 3 ns past the next rise (and from the data's start if CLK
    starts in that half). A last window cut by the data's end counts if 30 ns or longer."""
    t = d["t"]
    x = crossings(t, d["clk"], vh)
    out = []
    for p, sgn in (("pa", 1), ("pb", -1)):
        starts = [c for c, s in x if s == sgn]
        if (d["clk"][0] > vh) == (sgn > 0):
            starts = [t[0]] + starts
        for a in starts:
            nxt = [c for c, s in x if s == -sgn and c > a]
            b = nxt[0] + RUNT_TAIL if nxt else t[-1]
            if not nxt and b - a < 30e-9:
                continue
            out.append((p, a, b))
    return out


def judge(d, t_from, t_to):
    t = d["t"]
    sel = (t >= t_from) & (t <= t_to)
    if sel.sum() < 10:
        return None
    vdd = float(np.max(d["en_h"]))
    if vdd < 2.5:  # en_h never rose (cannot happen in these cases)
        vdd = float(np.max(np.maximum(d["pa"], d["pb"])))
    vh, v10 = vdd / 2, vdd / 10
    tt = t[sel]
    r = {"ovl": float(np.max(np.minimum(d["pa"][sel], d["pb"][sel]))),
         "jn": float(max(np.max(d["jp"][sel]), np.max(d["jq"][sel])))}
    x = {p: crossings(tt, d[p][sel], vh) for p in ("pa", "pb", "ea", "eb", "hi", "lo", "en_h")}
    x10 = {p: crossings(tt, d[p][sel], v10) for p in ("pa", "pb")}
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
    r["phase_n"] = sum(1 for p in ("pa", "pb") for c, s in x[p] if s > 0)
    g50, g10 = gaps_at(d, x, vh), gaps_at(d, x10, v10)
    r["gap_min"] = min(g50) if g50 else None
    r["gap_max"] = max(g50) if g50 else None
    r["gap10_min"] = min(g10) if g10 else None
    r["gap10_max"] = max(g10) if g10 else None
    # latch margins: a latch output moving while its gate clock is low (the latch opening, or
    # transparent), from the gate clock's last fall; a move while the gate clock is high is a
    # late resolution of a latch that closed as its input moved (review S8): its lateness
    marg, late = [], []
    for e, g in GATE.items():
        for c, s in x[e]:
            if level_at(t, d["en_h"], c) < vh or any(c - 10e-9 <= f <= c for f in en_falls):
                continue  # moved by the clear (en_h low), asynchronous by design
            if level_at(t, d[g], c) > vh:
                lr = [cg for cg, sg in x[g] if sg > 0 and cg < c]
                late.append(c - (lr[-1] if lr else tt[0]))
            else:
                lf = [cg for cg, sg in x[g] if sg < 0 and cg < c]
                if lf:
                    marg.append(c - lf[-1])
    r["late_max"] = max(late) if late else None
    r["margin_min"] = min(marg) if marg else None
    # runts: a phase's own half periods (starting in this case's window) with no whole phase
    runts = []
    for p, a, b in runt_windows(d, vh):
        if not t_from <= a < t_to:
            continue
        w = (t >= a) & (t <= b)
        if w.sum() == 0:
            continue
        m = float(np.max(d[p][w]))
        if m < vh:
            runts.append(m)
    r["runt"] = max(runts) if runts else None
    return r


def fmt(v, scale=1e9, unit="ns"):
    return "n/a" if v is None else f"{v * scale:.3f} {unit}"


def line(name, r):
    return (f"case {name}: ovl {r['ovl']:.4f} V, gap {fmt(r['gap_min'])} .. {fmt(r['gap_max'])}"
            f" (10 %: {fmt(r['gap10_min'])} .. {fmt(r['gap10_max'])}), "
            f"phase min {fmt(r['phase_min'])}, cut min {fmt(r['cut_min'])}, "
            f"latch margin {fmt(r['margin_min'])}, late {fmt(r['late_max'])}, "
            f"runt {fmt(r['runt'], 1, 'V')}, jn {r['jn']:.3f} V")


AGG = (("ovl", max), ("jn", max), ("gap_min", min), ("gap_max", max), ("gap10_min", min),
       ("gap10_max", max), ("phase_min", min), ("cut_min", min), ("margin_min", min),
       ("late_max", max), ("runt", max), ("phase_n", sum))


def bracket(points):
    """The first change of outcome 0 -> 1 over d ascending: (d_lo, d_hi) or None."""
    pts = sorted(points)
    for (d0, o0), (d1, o1) in zip(pts, pts[1:]):
        if o0 == 0 and o1 == 1:
            return d0, d1
    return None


def main():
    run = os.environ.get("RUN_DIR", ".")
    fail = []
    results = []
    figs_extra = {}
    p = os.path.join(run, "scen.txt")
    try:
        d = load(p, SCEN_COLS) if os.path.exists(p) else None
    except Bad as e:
        fail.append(str(e))
        d = None
    if d is None:
        fail.append("scen.txt: no data")
    else:
        if d["t"][-1] < T_SCEN_END * 1e-9 - 1e-9:
            fail.append(f"scen.txt ends at {d['t'][-1] * 1e9:.1f} ns, before {T_SCEN_END} ns")
        for name, a, b in SCEN:
            r = judge(d, a * 1e-9, b * 1e-9)
            if r is None:
                fail.append(f"no data for case {name}")
                continue
            print(line(name, r))
            results.append((name, r))
    # part 2: every family found, by the files' names
    fams = {}
    for f in sorted(glob.glob(os.path.join(run, "sw-*.txt"))):
        m = re.match(r"sw-(.+)-(\d+)\.txt$", os.path.basename(f))
        if not m:
            fail.append(f"{os.path.basename(f)}: not a sweep file name")
            continue
        fams.setdefault(m.group(1), []).append((int(m.group(2)), f))
    for fam in sorted(set(fams) - set(FAMILIES)):
        fail.append(f"unknown family {fam} ({len(fams[fam])} files): not judged")
    for fam in FAMILIES:
        if fam not in fams:
            fail.append(f"expected family {fam} missing")
    meta = {}
    p0_phases = 0
    for fam, spec in FAMILIES.items():
        runs = sorted(fams.get(fam, []))
        if not runs:
            continue
        ks = [k for k, _ in runs]
        if ks != list(range(1, len(ks) + 1)):
            fail.append(f"{fam}: runs numbered {ks}, not 1..{len(ks)}")
        agg = None
        outs = []
        for k, f in runs:
            try:
                dd = load(f, SW_COLS)
            except Bad as e:
                fail.append(str(e))
                continue
            if np.ptp(dd["dsw"]) > 0:
                fail.append(f"{fam} run {k}: d not constant in its file")
                continue
            t_end = 5.2e-6 if spec["mode"] == 2 else 330e-9  # the deck's tran stop
            if dd["t"][-1] < t_end - 1e-12:
                fail.append(f"{fam} run {k}: its run ends at {dd['t'][-1] * 1e9:.3f} ns, "
                            f"before {t_end * 1e9:.0f} ns")
                continue
            r = judge(dd, 0.0, 1.0)
            if r is None:
                fail.append(f"{fam} run {k}: no data")
                continue
            results.append((f"{fam}_{k}", r))
            # the run's outcome, as the deck judges it, at VIN/2 and at 10 % of VIN
            vdd = float(np.max(dd["en_h"]))
            e0 = spec["edge"] * 1e-9
            w = (dd["t"] >= e0) & (dd["t"] <= e0 + 40e-9)
            if w.sum() == 0:
                fail.append(f"{fam} run {k}: no data after the CLK edge")
                continue
            om = float(np.max(dd[spec["phase"]][w]))
            o50, o10 = om > vdd / 2, om > vdd / 10
            if spec["absent"]:
                o50, o10 = not o50, not o10
            outs.append((float(dd["dsw"][0]), int(o50), int(o10)))
            if spec["mode"] == 1:
                p0_phases += r["phase_n"]
            if agg is None:
                agg = dict(r)
            else:
                for key, fn in AGG:
                    vals = [v for v in (agg[key], r[key]) if v is not None]
                    agg[key] = fn(vals) if vals else None
        if agg is None:
            fail.append(f"{fam}: no run judged")
            continue
        n = len(outs)
        c50 = sum(o for _, o, _ in outs)
        c10 = sum(o for _, _, o in outs)
        diff = sum(1 for _, a, b in outs if a != b)
        word = "absent" if spec["absent"] else "present"
        print(line(f"{fam} ({n} runs)", agg))
        print(f"family {fam}: phase {word} in {c50} of {n} runs at VIN/2, in {c10} at 10 %; "
              f"{diff} runs differ (a partial phase between 10 % and 50 %)")
        if spec["mode"] == 1:
            continue
        b50 = bracket([(dv, o) for dv, o, _ in outs])
        b10 = bracket([(dv, o) for dv, _, o in outs])
        if b50 is None:
            fail.append(f"{fam}: no metastable point bracketed at VIN/2")
            continue
        width = b50[1] - b50[0]
        if width > RESOLUTION:
            fail.append(f"{fam}: the bisection's last bracket is {width * 1e12:.3f} ps, not <= 1 ps")
        dm = (b50[0] + b50[1]) / 2
        meta[fam] = dm
        figs_extra[f"d_meta_{fam}_ps"] = dm * 1e12
        figs_extra[f"bracket_{fam}_ps"] = width * 1e12
        txt = (f"family {fam}: metastable point at d = {dm * 1e12:.3f} ps (VIN/2), bracket "
               f"{width * 1e12:.3f} ps")
        if b10 is None:
            txt += "; at 10 %: no change of outcome among the runs"
        else:
            d10 = (b10[0] + b10[1]) / 2
            figs_extra[f"d_meta10_{fam}_ps"] = d10 * 1e12
            txt += f"; at 10 %: {d10 * 1e12:.3f} ps (bracket {(b10[1] - b10[0]) * 1e12:.3f} ps)"
        if spec.get("short") in meta:
            txt += (f"; {(dm - meta[spec['short']]) * 1e12:+.3f} ps from {spec['short']}'s"
                    " (gated off 5 ns)")
        print(txt)

    def over(key, fn):
        vals = [r[key] for _, r in results if r[key] is not None]
        return fn(vals) if vals else None

    figs = {"ovl_max_v": over("ovl", max), "t_gap_min_ns": over("gap_min", min),
            "t_gap_max_ns": over("gap_max", max), "t_gap10_min_ns": over("gap10_min", min),
            "t_gap10_max_ns": over("gap10_max", max), "t_phase_min_ns": over("phase_min", min),
            "t_cut_min_ns": over("cut_min", min), "t_margin_min_ns": over("margin_min", min),
            # no latch output moved while its gate clock was high: none late
            "t_late_max_ns": over("late_max", max) or 0.0,
            "runt_max_v": over("runt", max),
            "jn_env_max_v": over("jn", max)}
    for k, v in figs.items():
        if v is None:
            fail.append(f"{k} not measured")
            continue
        print(f"{k} = {v * (1e9 if k.endswith('_ns') else 1):.6g}")
    print(f"p0_phase_n = {p0_phases}")
    # the en_h high pulses of 1-5 ns (part 1, hp_*): no phase may reach VIN/2
    print(f"hp_phase_n = {sum(r['phase_n'] for n, r in results if n.startswith('hp_'))}")
    for k, v in figs_extra.items():
        print(f"{k} = {v:.6g}")
    worst = {}
    for key, fn in (("ovl", max), ("gap_min", min), ("phase_min", min), ("margin_min", min),
                    ("late_max", max), ("runt", max), ("jn", max)):
        cand = [(r[key], n) for n, r in results if r[key] is not None]
        if cand:
            worst[key] = fn(cand)[1]
    print("worst cases: " + ", ".join(f"{k} in {v}" for k, v in worst.items()))
    for f in fail:
        print(f"FAIL: {f}")
    return 1 if fail else 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except Exception as exc:  # a crash is never a pass
        print(f"FAIL: the judge stopped: {exc!r}")
        sys.exit(1)
