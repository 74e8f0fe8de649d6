#!/usr/bin/env python3
"""The reg bench's cost, side by side (design review R21, R22): the bench at tt, 20 uA as an
earlier commit ran it against the bench as the working tree runs it, both at once, one core each,
on the same machine; writes the generated table doc/timing.md.

usage (from the project's root): python3 sweeps/timing.py [--old REV] [--corner tt] [--iload 20u]

Each side is first run once through `signoff sim signoff/mapump.toml reg` (the earlier commit in a
git worktree under build/timing/, with its own drawn core), which writes the netlist that signoff
runs. The two netlists are then run again by ngspice at the same time, each in a copy of its run
folder, with `rusage all` after the transient where the deck lacks it (it prints ngspice's own
account and changes nothing of the analysis). The table gives ngspice's transient analysis time,
its accepted time points, and each run's last time point and the number of points written (from
the raw file). Nothing else should run on the machine meanwhile: the table says what the machine
is and which side took which core count.
"""
import argparse
import datetime
import os
import pathlib
import re
import shutil
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from meas import raw  # noqa: E402

BUILD = ROOT / "build" / "timing"
TABLE = ROOT / "doc" / "timing.md"


def sh(cmd, cwd, **kw):
    r = subprocess.run(cmd, cwd=cwd, capture_output=True, text=True, **kw)
    if r.returncode:
        raise SystemExit(f"timing: {' '.join(cmd)} (in {cwd}) exited {r.returncode}:\n{r.stdout}{r.stderr}")
    return r.stdout


def first_run(tree, out, corner, iload):
    """signoff sim of the reg bench in `tree`; returns the run folder."""
    sh([sys.executable, "layout/pump_core.py", "build/layout/pump_core.gds"], tree)
    sh(["signoff", "sim", "signoff/mapump.toml", "reg", "--corner", corner, "--at", f"iload={iload}",
        "--samples", "0", "-j", "1", "--out", str(out)], tree)
    runs = sorted(out.glob("spec/reg/*/run.sp"))
    if len(runs) != 1:
        raise SystemExit(f"timing: {len(runs)} run folders in {out}")
    return runs[0].parent


def prepare(src, dst):
    """A copy of a run folder whose control block prints ngspice's account after the transient."""
    shutil.rmtree(dst, ignore_errors=True)
    shutil.copytree(src, dst, ignore=shutil.ignore_patterns("*.raw", "*.log", "*.cmd"))
    sp = (dst / "run.sp").read_text()
    if not re.search(r"^rusage all$", sp, re.M):
        sp, n = re.subn(r"^(tran [^\n]*)$", r"\1\nrusage all", sp, count=1, flags=re.M)
        if n != 1:
            raise SystemExit(f"timing: no tran line in {src}/run.sp")
        (dst / "run.sp").write_text(sp)
    return dst


def account(folder):
    text = (folder / "run.log").read_text()
    got = {}
    for key, pat in (("seconds", r"Transient analysis time\s*=\s*([0-9.eE+-]+)"),
                     ("accepted", r"Accepted timepoints\s*=\s*(\d+)")):
        m = re.search(pat, text)
        if not m:
            raise SystemExit(f"timing: no '{pat}' in {folder}/run.log")
        got[key] = float(m.group(1))
    raws = list(folder.glob("*.raw"))
    if len(raws) != 1:
        raise SystemExit(f"timing: {len(raws)} raw files in {folder}")
    _, d = raw.read(raws[0])
    got["written"], got["last"] = d["time"].size, float(d["time"][-1])
    tran = re.search(r"^tran ([^\n]*)$", (folder / "run.sp").read_text(), re.M).group(1)
    interp = bool(re.search(r"^\.options[^\n]*\binterp\b", (folder / "run.sp").read_text(), re.M | re.I))
    got["tran"] = f"tran {tran}" + (", .options interp" if interp else ", every computed point")
    opts = re.findall(r"^option (chgtol=\S+)$", (folder / "run.sp").read_text(), re.M)
    if opts:
        got["tran"] += ", " + ", ".join(opts)
    if re.search(r"^VBPW0 ", (folder / "run.sp").read_text(), re.M):
        got["tran"] += ", 0.1 ns after EN's edges"
    return got


def main():
    a = argparse.ArgumentParser()
    a.add_argument("--old", default="9fe37da")
    a.add_argument("--corner", default="tt")
    a.add_argument("--iload", default="20u")
    args = a.parse_args()
    BUILD.mkdir(parents=True, exist_ok=True)
    wt = BUILD / "old_tree"
    if wt.exists():
        sh(["git", "worktree", "remove", "--force", str(wt)], ROOT)
    sh(["git", "worktree", "add", "--detach", str(wt), args.old], ROOT)
    head = sh(["git", "rev-parse", "--short", "HEAD"], ROOT).strip()
    dirty = bool(sh(["git", "status", "--porcelain", "--untracked-files=no"], ROOT).strip())
    sides = {}
    for name, tree in (("old", wt), ("new", ROOT)):
        src = first_run(tree, BUILD / f"{name}_first", args.corner, args.iload)
        sides[name] = (prepare(src, BUILD / f"{name}_timed"), tree)
    load0 = os.getloadavg()[0]
    procs = {}
    for name, (folder, tree) in sides.items():
        spice = folder.parents[3] / "spice"
        env = dict(os.environ, SPICE_USERINIT_DIR=str(spice))
        procs[name] = subprocess.Popen(["ngspice", "-b", "run.sp"], cwd=folder, env=env,
                                       stdout=open(folder / "run.log", "w"), stderr=subprocess.STDOUT)
    for name, p in procs.items():
        if p.wait():
            raise SystemExit(f"timing: ngspice of the {name} side exited {p.returncode}")
    load1 = os.getloadavg()[0]
    got = {name: account(folder) for name, (folder, _) in sides.items()}
    sh(["git", "worktree", "remove", "--force", str(wt)], ROOT)
    ratio = got["old"]["seconds"] / got["new"]["seconds"]
    lines = [
        "# The reg bench's cost, side by side", "",
        f"Generated by `python3 sweeps/timing.py --old {args.old}`, "
        f"{datetime.datetime.now(datetime.timezone.utc):%Y-%m-%d %H:%M} UTC. Do not edit: rerun. "
        f"The reg bench at {args.corner}, iload {args.iload}, whole circuit with the pump core "
        "**drawn and extracted** and the other blocks as **schematics**: the netlist that "
        f"`signoff sim signoff/mapump.toml reg` writes at commit {args.old} (old) and at "
        f"{head}{' with uncommitted changes' if dirty else ''} (new), run again by ngspice at "
        f"the same time, one thread each, on a machine of {os.cpu_count()} cores (load average "
        f"over the last minute {load0:.1f} as they started, {load1:.1f} as they ended: other runs "
        "on the machine show there).", "",
        "| side | transient | accepted time points | points written | last time point (us) | "
        "ngspice's transient analysis time (s) |",
        "|---|---|---|---|---|---|"]
    for name, g in got.items():
        lines.append(f"| {name} | `{g['tran']}` | {g['accepted']:.0f} | {g['written']} | "
                     f"{g['last']*1e6:.4f} | {g['seconds']:.1f} |")
    lines += ["", f"The new bench costs {1/ratio:.3f} of the old: {ratio:.2f} times cheaper."]
    TABLE.write_text("\n".join(lines) + "\n")
    print("\n".join(lines))


if __name__ == "__main__":
    main()
