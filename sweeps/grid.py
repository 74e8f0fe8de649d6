#!/usr/bin/env python3
"""The proof's grid (design review R26, P1-P3): the step limit of the whole-circuit decks, chosen
on the landed netlist against a reference, and the table that records the choice.

usage (from the project's root): python3 sweeps/grid.py [-j N] [--table] [--only POINT,...]
       --table rewrites doc/grid.md from the runs in build/grid/runs/ without simulating.

Settings (benches/grid/*_step.sp, through sweeps/grid.toml):
  old    the decks as they stood before this study: every computed point written, the step
         capped at 0.5 ns (the first study's choice, on the clock driver's third cut; its table
         is doc/grid.md at commit 8fdb740). This study's choice, 1n_c15_w, is what the decks
         carry now (their EN windows in pins.inc and rewake.sp): a new study first sets "old"
         to it, with chgtol as a parameter of the step decks
  ref    the reference: every computed point, the step capped at 0.1 ns over the whole run
  cand   each candidate step limit, every computed point written
The old runs go through `signoff sim`; the reference and the candidates rerun each point's old
netlist in batch mode (`ngspice -b -r`, see rerun), which holds a reference in 0.3 GB.
Points: reg at tt, slow and fast (20 uA); reg at the mismatch seed that the old setting reads
worst for jn_run (tt, 20 uA, seeds of `--samples 10`); reg at 40 uA at each crossing of
doc/crossings.md; off at ff, 3.6 V, -40 C with high res and cap; rewake at tt, slow and fast
(20 uA). Every stress figure of a candidate must read no more than a tenth of its row's smallest
margin below the reference (one-sided: above it for a minimum row), and the loop's figures must
agree with the reference within a tenth of their row's smallest margin. A run that gave no figure
fails the candidate. Exits 1 when no candidate passes or a run failed.
"""
import argparse
import concurrent.futures as cf
import datetime
import importlib.util
import os
import pathlib
import re
import shutil
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
RUNS = ROOT / "build" / "grid" / "runs"
TABLE = ROOT / "doc" / "grid.md"
CFG = "sweeps/grid.toml"
PY = sys.executable

_spec = importlib.util.spec_from_file_location("crossings", ROOT / "sweeps/crossings.py")
crossings = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(crossings)
SIM, row_limits = crossings.SIM, crossings.row_limits

# a candidate is a step cap, or a step cap with ngspice's charge tolerance chgtol tightened from
# its default 1e-14 C to 1e-15 C ("_c15"): the local truncation error is judged on each capacitor's
# charge, and at 1e-14 C (10 fF x 1 V) a node of 1-2 fF may move by most of a volt in one step
# "_w": the step also held to 0.1 ns over the first 20 ns after each edge of EN (a source of
# breakpoints, as the decks' EN_WINDOW lines), where the level shifter and the head switch move
CANDIDATES = ["1n", "2n", "0.5n_c15", "1n_c15", "1n_c15_w", "2n_c15_w"]
SETTINGS = {"old": ["tmax=0.5n", "interp=0"], "ref": ["tmax=0.1n", "interp=0"]}
for _c in CANDIDATES:
    _t, _, _q = _c.partition("_c")
    _q, _w = _q.removesuffix("_w"), _q.endswith("_w")
    SETTINGS[_c] = ([f"tmax={_t}", "interp=0"] + ([f"chgtol=1e-{_q}"] if _q else [])
                    + (["window=1"] if _w else []))


def describe(c):
    t, _, q = c.partition("_c")
    return (f"step capped at {t[:-1]} ns" + (f", chgtol 1e-{q.removesuffix('_w')} C" if q else "")
            + (", 0.1 ns over 20 ns after each EN edge" if c.endswith("_w") else ""))


# EN's edges of each bench (the decks' own stimulus), for the "_w" windows: the reg and off
# decks' EN pulse (pins.inc) from t_en_on for t_en_width, the rewake deck's five edges
REWAKE_EDGES = ["1u", "1.15u", "2.15u", "11.15u", "11.45u"]


def en_window(sp, bench):
    """The breakpoint sources of the "_w" setting for a netlist: a 1 mV PULSE of 50 periods of
    0.4 ns (corners every 0.1 ns) on its own node from each EN edge. A netlist whose deck already
    has them (pins.inc and rewake.sp carry them since the fourth cut's landing) gets none."""
    if re.search(r"^VBPW0 ", sp, re.M):
        return ""
    if bench == "rewake_step":
        edges = REWAKE_EDGES
    else:
        on = re.findall(r"\bt_en_on=(\S+)", sp)
        wid = re.findall(r"\bt_en_width=(\S+)", sp)
        if not on or not wid:
            raise SystemExit("grid: no t_en_on / t_en_width in a netlist of the window setting")
        edges = [on[-1], f"{{{on[-1]}+{wid[-1]}}}"]
    return "".join(f"VBPW{k} bpw{k} 0 PULSE(0 1m {t} 0.1n 0.1n 0.1n 0.4n 50)\nRBPW{k} bpw{k} 0 1k\n"
                   for k, t in enumerate(edges))

# (point, bench, corner, --at values); the crossings at 40 uA as sweeps/crossings.py runs them
POINTS = [(c, "reg_step", c, ["iload=20u"]) for c in ("tt", "slow", "fast")]
POINTS += [(f"{x}_40u", "reg_step", SIM[x][1], SIM[x][2] + ["iload=40u"]) for x in SIM]
POINTS += [("off_ff_3v6_m40_rchigh", "off_step", "ff_3v6_m40_rchigh", ["iload=0"])]
POINTS += [(f"rewake_{c}", "rewake_step", c, ["iload=20u"]) for c in ("tt", "slow", "fast")]
SEEDS = ("tt_seeds", "reg_step", "tt", ["iload=20u"])  # old setting, 10 samples
SEED_POINT = "tt_worst_seed"

# figure -> row, for each bench (the rows' limits are read from the configurations)
STRESS = {
    "reg_step": {"vox_max_v": "oxide_run", "vdnw_min_v": "dnw_run", "vmim_max_v": "mim_run",
                 "vjn_max_v": "jn_run"},
    "off_step": {"vox_max_v": "oxide_off", "vdnw_min_v": "dnw_off", "vmim_max_v": "mim_off",
                 "vjn_max_v": "jn_off"},
    "rewake_step": {"vox_max_v": "rewake_oxide", "vdnw_min_v": "rewake_dnw",
                    "vmim_max_v": "rewake_mim"},
}
LOOP = {
    "reg_step": {"vout_mean_v": "vout_mean", "ripple_mv": "ripple", "wake_us": "wake",
                 "iin_ma": "input_current", "eff_pct": "efficiency", "regulated": "function"},
    "off_step": {"discharge_us": "discharge"},
    "rewake_step": {"vout_mean_v": "vout_mean", "regulated": "rewake_function"},
}
FIG = re.compile(r"^([a-z_0-9]+) = ([-+0-9.eE]+)\s*$")


def run_dir(point, setting):
    return RUNS / f"{point}__{setting}"


def sim_job(point, bench, corner, ats, setting, samples=0):
    out = run_dir(point, setting)
    cmd = ["signoff", "sim", CFG, bench, "--corner", corner]
    for a in ats + SETTINGS[setting]:
        cmd += ["--at", a]
    cmd += ["--samples", str(samples), "-j", "1", "--out", str(out.relative_to(ROOT))]
    return (f"{point}__{setting}", cmd)


def done(name):
    log = RUNS / f"{name}.out"
    return log.exists() and log.read_text().rstrip().endswith("# exit 0")


def run(job):
    name, cmd = job
    log = RUNS / f"{name}.out"
    if done(name):
        return name, 0
    r = subprocess.run(cmd, cwd=ROOT, capture_output=True, text=True)
    log.write_text("$ " + " ".join(cmd) + "\n" + r.stdout + r.stderr + f"\n# exit {r.returncode}\n")
    return name, r.returncode


def folders(point, setting):
    """The run folders (one per sample) of a point and setting, with the post-script's log."""
    return sorted(p.parent for p in run_dir(point, setting).glob("spec/*/*/post.log"))


def figures(folder):
    """(figures, notes, points, seconds) of one run folder: the post-script's figures and '#'
    lines, ngspice's accepted time points and transient analysis time."""
    figs, notes = {}, []
    for line in (folder / "post.log").read_text().splitlines():
        m = FIG.match(line)
        if m:
            figs[m.group(1)] = float(m.group(2))
        elif line.startswith("#"):
            notes.append(line)
    text = (folder / "run.log").read_text() if (folder / "run.log").exists() else ""
    acc = re.search(r"Accepted timepoints\s*=\s*(\d+)", text)
    sec = re.search(r"Transient analysis time\s*=\s*([0-9.eE+-]+)", text)
    return figs, notes, int(acc.group(1)) if acc else None, float(sec.group(1)) if sec else None


def seed_of(folder):
    m = re.search(r"\.option seed=(\d+)", (folder / "run.sp").read_text())
    return int(m.group(1)) if m else None


def worst_seed():
    """The sample of the old setting whose jn figure is highest: (folder, seed, figure)."""
    best = None
    for f in folders(*SEEDS[:1], "old"):
        figs = figures(f)[0]
        if "vjn_max_v" in figs and (best is None or figs["vjn_max_v"] > best[2]):
            best = (f, seed_of(f), figs["vjn_max_v"])
    if best is None:
        raise SystemExit("grid: no sample of the old setting gave a junction figure")
    return best


def rerun_job(src, point, setting):
    return lambda: rerun(src, point, setting)


def rerun(src, point, setting):
    """Rerun one run's netlist (its corner, and a sample's seed and mismatch as drawn) with
    another setting: the run folder is copied, the setting's .param lines replace those of the
    copy, its control block becomes a `.tran` card with the setting's step limit, and ngspice
    runs in batch mode writing every computed point straight to the raw file (`ngspice -b -r`:
    a reference run then holds ~0.3 GB, not the 7 GB of a control block's stored plot; on 0.3 us
    of the reg deck at tt the two give the same points to the bit). The post-script runs as
    signoff runs it."""
    name = f"{point}__{setting}"
    if done(name):
        return name, 0
    bench = src.parent.name                      # reg_step, off_step or rewake_step
    post = bench.removesuffix("_step")
    dst = run_dir(point, setting) / "spec" / bench / src.name
    shutil.rmtree(run_dir(point, setting), ignore_errors=True)
    shutil.copytree(src, dst, ignore=shutil.ignore_patterns("*.raw", "post.log*", "run.log*"))
    shutil.copytree(src.parents[2] / "spice", run_dir(point, setting) / "spice")
    sp = (dst / "run.sp").read_text()
    vals = dict(kv.split("=") for kv in SETTINGS[setting])
    for k, v in vals.items():
        if k in ("chgtol", "window"):
            continue                             # an option of the transient, and sources, set below
        sp, n = re.subn(rf"^\.param {k}=\S+$", f".param {k}={v}", sp, flags=re.M)
        if n == 0:
            raise SystemExit(f"grid: no .param {k}= line in {src}/run.sp")
    m = re.search(r"^\.control\n.*?^tran (\S+) (\S+) 0 \$&tmax_cs\n.*?^\.endc\n", sp, re.M | re.S)
    if not m:
        raise SystemExit(f"grid: no control block with the study's tran line in {src}/run.sp")
    if vals["interp"] != "0":
        raise SystemExit("grid: a rerun writes every computed point (interp=0)")
    opts = "acct" + (f" chgtol={vals['chgtol']}" if "chgtol" in vals else "")
    win = en_window(sp, bench) if vals.get("window") == "1" else ""
    sp = sp[:m.start()] + win + (f".options {opts}\n.tran {m.group(1)} {m.group(2)} 0 {vals['tmax']}\n") + sp[m.end():]
    (dst / "run.sp").write_text(sp)
    env = dict(os.environ, SPICE_USERINIT_DIR=str(run_dir(point, setting) / "spice"))
    with open(dst / "run.log", "w") as log:
        r = subprocess.run(["ngspice", "-b", "-r", f"{post}.raw", "run.sp"], cwd=dst, stdout=log,
                           stderr=subprocess.STDOUT, env=env)
    if r.returncode == 0:
        penv = dict(env, SIGNOFF_DIR=str(dst), **post_env(src))
        with open(dst / "post.log", "w") as log:
            r = subprocess.run([PY, "-m", "meas.post", post], cwd=ROOT, stdout=log,
                               stderr=subprocess.STDOUT, env=penv)
    (RUNS / f"{name}.out").write_text(f"$ rerun of {src.relative_to(ROOT)} with "
                                      f"{' '.join(SETTINGS[setting])} (ngspice -b -r)\n"
                                      f"# exit {r.returncode}\n")
    return name, r.returncode


def post_env(src):
    """The corner's SIGNOFF_* values of a sample, read from its netlist's .param lines."""
    sp = (src / "run.sp").read_text()
    out = {}
    for k in ("vdd", "ven", "iload"):
        v = re.findall(rf"^\.param {k}=(\S+)$", sp, flags=re.M)
        if not v:
            raise SystemExit(f"grid: no .param {k}= in {src}/run.sp")
        out[f"SIGNOFF_{k.upper()}"] = v[-1]
    return out


def simulate(workers, only, settings=None):
    """The old setting through signoff sim (the seeds' samples too); as soon as a point's old run
    is done, its reference and each candidate rerun that run's netlist (batch mode, streamed).
    `settings` narrows the reruns to those candidates, without references."""
    RUNS.mkdir(parents=True, exist_ok=True)
    pts = {p[0]: p for p in POINTS if not only or p[0] in only}
    olds = [sim_job(*p, "old") for p in pts.values()]
    if not only or SEED_POINT in only or SEEDS[0] in only:
        olds.insert(0, sim_job(*SEEDS, "old", samples=10))
    reruns = settings or ["ref"] + CANDIDATES
    failed = []
    with cf.ThreadPoolExecutor(workers) as ex:
        pending = {ex.submit(run, j) for j in olds}
        while pending:
            fin, pending = cf.wait(pending, return_when=cf.FIRST_COMPLETED)
            for fu in fin:
                name, rc = fu.result()
                print(f"{datetime.datetime.now():%H:%M:%S} {name}: exit {rc}", flush=True)
                if rc:
                    failed.append(name)
                    continue
                point, setting = name.split("__")
                if setting != "old":
                    continue
                if point == SEEDS[0]:
                    src, seed, jn = worst_seed()
                    print(f"worst old sample: seed {seed}, vjn_max_v {jn}", flush=True)
                    point = SEED_POINT
                else:
                    src = folders(point, "old")[0]
                pending |= {ex.submit(rerun_job(src, point, s)) for s in reruns}
    return failed


# rows that the specification names at tt, 20 uA alone: their margin is taken there
TT_ONLY = {"efficiency": ("tt", SEED_POINT), "input_current": ("tt", SEED_POINT)}


def margins():
    """The smallest margin of each row over every reference run of the study, at the points where
    the row applies. (The first study took the old runs too; on the fourth cut an old run misreads
    a junction past its limit at one crossing, which would make the tolerance negative.)"""
    out = {}
    for point, bench, *_ in POINTS + [(SEED_POINT, "reg_step")]:
        rows = {f: r for f, r in dict(STRESS[bench], **LOOP[bench]).items()
                if point in TT_ONLY.get(r, (point,))}
        for setting in ("ref",):
            for f in folders(point, setting):
                figs = figures(f)[0]
                for fig, row in rows.items():
                    if fig not in figs or row in ("function", "rewake_function"):
                        continue
                    lo, hi = limits(row, point)
                    m = min(x for x in ((figs[fig] - lo) if lo is not None else None,
                                        (hi - figs[fig]) if hi is not None else None)
                            if x is not None)
                    out[row] = min(out.get(row, m), m)
    return out


def limits(row, point):
    if row == "vout_mean" and point.endswith("_40u"):
        return row_limits("vout_40u_slow")
    return row_limits(row)


def fmt(v, nd=4):
    return "none" if v is None else f"{v:.{nd}g}"


def table():
    marg = margins()
    lines, verdict, notrun = [], {c: [] for c in CANDIDATES}, {c: set() for c in CANDIDATES}
    cost = {}
    for point, bench, *_ in POINTS + [(SEED_POINT, "reg_step")]:
        got = {}
        for s in SETTINGS:
            fs = folders(point, s)
            got[s] = figures(fs[0]) if fs else ({}, [], None, None)
            cost.setdefault(s, []).append((point, got[s][2], got[s][3]))
        ref = got["ref"][0]
        for fig, row in list(STRESS[bench].items()) + list(LOOP[bench].items()):
            stress = fig in STRESS[bench]
            lo, hi = limits(row, point)
            tol = None if row not in marg else marg[row] / 10
            cells = [fmt(got[s][0].get(fig)) for s in SETTINGS]
            judge = []
            if point not in TT_ONLY.get(row, (point,)):
                # a row that the specification names at tt, 20 uA alone: shown, not judged here
                lines.append(f"| {point} | {fig} ({row}: shown, judged at tt alone) | " + " | ".join(cells)
                             + " | | " + " | ".join("" for _ in CANDIDATES) + " |")
                continue
            for c in CANDIDATES:
                v, r = got[c][0].get(fig), ref.get(fig)
                if not folders(point, c):
                    notrun[c].add(point)
                    judge.append("not run")
                    continue
                if v is None or r is None:
                    ok, d = False, None
                elif row in ("function", "rewake_function"):
                    ok, d = v == r, v - r
                elif stress:
                    # one-sided: the candidate may read worse (towards the limit), not better
                    d = (v - r) if hi is not None else (r - v)
                    ok = d >= -tol
                else:
                    d = v - r
                    ok = abs(d) <= tol
                if not ok:
                    verdict[c].append(f"{point} {fig}")
                judge.append(("ok" if ok else "**MISS**") + ("" if d is None or tol in (None, 0)
                             else f" ({d / tol:+.2f})"))
            lines.append(f"| {point} | {fig} ({row}) | " + " | ".join(cells) + f" | {fmt(tol, 3)} | "
                         + " | ".join(judge) + " |")
    head = ["# The proof's grid: the step limit of the whole-circuit decks", "",
            f"Generated by `python3 sweeps/grid.py` (`make grid`), {datetime.datetime.now(datetime.timezone.utc):%Y-%m-%d %H:%M} UTC, "
            "from the runs in build/grid/runs/. Do not edit: rerun. Every run is the whole circuit with "
            "the pump core **drawn and extracted** and the other blocks as **schematics**, through "
            "`signoff sim sweeps/grid.toml` (benches/grid/: the reg, off and rewake benches with the "
            "transient's settings as parameters); the mismatch seed's runs are that sample's netlist "
            "rerun with each setting. The choice made from it, and why: block note \"mapump: top "
            "level\", section on the whole-circuit decks' transient.", "",
            "Settings: **old** = the decks as landed (every computed point, step capped at 0.5 ns: the "
            "first study's choice, on the clock driver's third cut; its table is this file at commit "
            "8fdb740); **ref** = every computed point, step capped at "
            "0.1 ns over the whole run; " + ", ".join(f"**{c}** = every computed point, {describe(c)}"
                                                      for c in CANDIDATES) + ".", "",
            "Tolerance: a tenth of the row's smallest margin over every reference run of this table "
            "(an old run may misread past a limit). A stress figure passes when it reads no more than the tolerance below the reference "
            "(one-sided; for a minimum row, above it); a loop figure when it lies within the tolerance of "
            "the reference. Each candidate's cell gives its change against the reference in units of the "
            "tolerance (negative: towards the optimistic side for a stress figure).", "",
            "| point | figure (row) | " + " | ".join(SETTINGS) + " | tolerance | "
            + " | ".join(CANDIDATES) + " |",
            "|---|---|" + "---|" * len(SETTINGS) + "---|" + "---|" * len(CANDIDATES)]
    tail = ["", "## Verdict", ""]
    for c in CANDIDATES:
        tail.append(f"- **{c}**: " + ("passes at every point run" if not verdict[c] else
                                      f"misses {len(verdict[c])}: " + "; ".join(verdict[c]))
                    + (f"; not run at {len(notrun[c])} of {len(POINTS) + 1} points" if notrun[c] else ""))
    tail += ["", "## Cost (ngspice's accepted time points and transient analysis time, as each run "
             "of this study took them, several runs sharing the cores)", "",
             "| setting | points | runs | accepted time points (sum) | transient analysis s (sum) |",
             "|---|---|---|---|---|"]
    for s, rows in cost.items():
        ok = [r for r in rows if r[1] is not None and r[2] is not None]
        tail.append(f"| {s} | {len(rows)} | {len(ok)} | {sum(r[1] for r in ok)} | "
                    f"{sum(r[2] for r in ok):.0f} |")
    how = {}
    for out in sorted(RUNS.glob("*.out")):
        first = out.read_text().splitlines()[0]
        how.setdefault("rerun" if first.startswith("$ rerun") else "signoff sim", []).append(out.stem)
    tail += ["", "How each run was made: the old setting and "
             + ", ".join(x for x in how.get("signoff sim", []) if not x.endswith("__old"))
             + " through `signoff sim` (a control block that stores the run and writes it); every "
             "other reference and candidate as a rerun of its point's old netlist in batch mode "
             "(`ngspice -b -r`, every computed point streamed to the raw file; on 0.3 us of the reg "
             "deck at tt the two ways gave the same points to the bit)."]
    seeds = folders(SEEDS[0], "old")
    if seeds:
        tail += ["", f"Mismatch point: the old setting's samples at tt, 20 uA (`--samples 10`), "
                 "vjn_max_v by seed: " + ", ".join(
                     f"{seed_of(f)}: {fmt(figures(f)[0].get('vjn_max_v'))}" for f in sorted(seeds, key=seed_of))
                 + "; the worst is the point tt_worst_seed."]
    TABLE.write_text("\n".join(head + lines + tail) + "\n")
    return verdict


def main():
    a = argparse.ArgumentParser()
    a.add_argument("-j", type=int, default=4)
    a.add_argument("--table", action="store_true")
    a.add_argument("--only", default="")
    a.add_argument("--settings", default="", help="rerun only these candidates (no references)")
    args = a.parse_args()
    only = [x for x in args.only.split(",") if x]
    settings = [x for x in args.settings.split(",") if x]
    failed = [] if args.table else simulate(args.j, only, settings)
    verdict = table()
    print(f"wrote {TABLE.relative_to(ROOT)}")
    for c, miss in verdict.items():
        print(f"{c}: " + ("passes" if not miss else f"{len(miss)} misses"))
    if failed:
        print("runs that failed: " + ", ".join(failed))
    return 1 if failed or all(verdict.values()) else 0


if __name__ == "__main__":
    sys.exit(main())
