#!/usr/bin/env python3
"""Crossings of the ranges (design review R11): every block's shortest block bench, the reg bench
at 0, 20 and 40 uA and the off bench, once at each crossing; then the generated table
doc/crossings.md with every figure, the command that made it, and each row it misses.

usage (from the project's root): python3 sweeps/crossings.py [--only NAME,...] [--table] [-j N]
       --table rewrites the table from the logs of an earlier run (build/crossings/logs/)
       without simulating. A run that gave no figure is a failure in the table, never a pass.

Schematic only: every block as transistors with its estimated wire loads. Design runs, not a
sign-off; the locked rows are judged here by their limits, at each crossing, by this script.
Three simulations run at once by default, each on one core (-j N: up to the machine's cores).
"""
import argparse
import concurrent.futures as cf
import datetime
import importlib.util
import os
import pathlib
import re
import subprocess
import sys
import tomllib

ROOT = pathlib.Path(__file__).resolve().parents[1]
LOGS = ROOT / "build" / "crossings" / "logs"
TABLE = ROOT / "doc" / "crossings.md"
WORKERS = 3

_spec = importlib.util.spec_from_file_location("blockrun", ROOT / "benches/blocks/run.py")
blockrun = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(blockrun)
CROSSINGS, CORNERS = blockrun.CROSSINGS, blockrun.CORNERS

# How each crossing runs the whole circuit: a locked corner of signoff/mapump.toml with --at
# where its res/cap fits, else a corner of sweeps/crossings.toml (another res/cap pairing or
# another process).
SIM = {
    "ss_3v6_m40": ("signoff/mapump.toml", "slow", ["vdd=3.6", "temp=-40", "ven=1.98"]),
    "ff_3v0_125": ("signoff/mapump.toml", "fast", ["vdd=3.0", "temp=125", "ven=1.62"]),
    "ff_3v6_m40_rchigh": ("sweeps/crossings.toml", "ff_3v6_m40_rchigh", []),
    "ss_3v0_125_rclow": ("sweeps/crossings.toml", "ss_3v0_125_rclow", []),
    "sf_3v0_m40": ("sweeps/crossings.toml", "sf_3v0_m40", []),
    "sf_3v6_125": ("sweeps/crossings.toml", "sf_3v6_125", []),
    "fs_3v0_m40": ("sweeps/crossings.toml", "fs_3v0_m40", []),
    "fs_3v6_125": ("sweeps/crossings.toml", "fs_3v6_125", []),
    "ff_ibias0u8": ("signoff/mapump.toml", "fast", ["ibias=0.8u"]),
    "ss_ibias1u2": ("signoff/mapump.toml", "slow", ["ibias=1.2u"]),
}

# each block's shortest block bench
BLOCKS = [
    ("pwrdown", "benches/blocks/pwrdown_ls.sp", []),
    ("clkdrv", "benches/blocks/clkdrv_nov.sp", []),
    ("clkdrv_enable", "benches/blocks/clkdrv_enable.sp", []),
    ("pump_core", "benches/blocks/core_vout.sp", []),
    ("divider", "benches/blocks/divider_step.sp", []),
    ("comparator", "benches/blocks/comparator_tran.sp", []),
]
# the block figures the table shows, with the plan's budget where it has one
BLOCK_FIGS = {
    "pwrdown": ["t_ls_rise_ns", "t_ls_fall_ns", "t_wake_order_ns", "i_sleep_na", "i_en_ua"],
    "clkdrv": ["first_edges_rising", "t_stop_ns", "t_enoff_pa_ns", "t_enoff_pb_ns", "t_gap_ns",
               "t_edge_ns", "ovl_max_v", "jn_max_v", "park_en_v", "park_pon_v"],
    "clkdrv_enable": ["ovl_max_v", "t_gap_min_ns", "t_gap_max_ns", "t_phase_min_ns",
                      "t_cut_min_ns", "t_margin_min_ns", "jn_max_v", "i_en_idle_ua"],
    "pump_core": ["vout_v", "vd0_v", "iin_ua"],
    "divider": ["ratio", "i_div_ua", "err50_mv", "errend_mv"],
    "comparator": ["vth_up_mv", "vth_dn_mv", "hyst_mv", "t_dly_fall_ns", "t_dly_rise_ns",
                   "i_on_ua", "i_off_na", "t_ready_us"],
}

# the plan's block budgets (block notes), judged at every crossing; a miss is listed, not a row
BUDGET = {
    "pwrdown": {"t_ls_rise_ns": (None, 50), "t_ls_fall_ns": (None, 50),
                "t_wake_order_ns": (0, None), "i_sleep_na": (None, 10)},
    # clkdrv third cut: pump_on acts at CLK's next edge, so its stop is up to a half period
    # (T/2 = 50 ns) plus the gate's ~2 ns (the block note's budget, the ripple budget's t_d + T/2);
    # en_h's stop keeps the second cut's 15 ns
    "clkdrv": {"first_edges_rising": (5, 5), "t_stop_ns": (None, 55), "t_enoff_pa_ns": (None, 15),
               "t_enoff_pb_ns": (None, 15), "t_gap_ns": (2, 5), "t_edge_ns": (None, 2),
               "ovl_max_v": (None, 0.1), "jn_max_v": (None, 0.3)},
    # every enable instant of the review's cases C1-C5, X1, S1, S8 (the enable bench)
    "clkdrv_enable": {"ovl_max_v": (None, 0.1), "t_gap_min_ns": (2, 5), "t_gap_max_ns": (2, 5),
                      "jn_max_v": (None, 0.3), "t_margin_min_ns": (0.3, None),
                      "t_phase_min_ns": (5, None)},
    "pump_core": {},
    "divider": {"err50_mv": (None, 1)},
    "comparator": {"hyst_mv": (5, 8), "t_dly_fall_ns": (None, 80), "t_dly_rise_ns": (None, 80),
                   "i_on_ua": (None, 15), "i_off_na": (None, 10), "t_ready_us": (0.3, 0.8)},
}

# the rows of the locked limits and the project's own, as they bear on each bench and load; each
# limit is read from signoff/mapump.limits.toml and signoff/mapump.toml (row_limits), never copied
def row_limits(name):
    """(min, max) of the row `name` as the locked limits or the project's configuration give it."""
    for f in ("signoff/mapump.limits.toml", "signoff/mapump.toml"):
        for r in tomllib.loads((ROOT / f).read_text()).get("spec", []):
            if r["name"] == name:
                return r.get("min"), r.get("max")
    raise KeyError(f"no row {name} in signoff/mapump.limits.toml or signoff/mapump.toml")


REG_ROWS = [  # (label, figure, min, max, loads) from (label, row, figure, loads)
    (label, fig, *row_limits(row), loads) for label, row, fig, loads in (
        ("function", "function", "regulated", ("0", "20u")),
        ("vout_mean", "vout_mean", "vout_mean_v", ("0", "20u")),
        ("wake", "wake", "wake_us", ("0", "20u")),
        ("ripple", "ripple", "ripple_mv", ("20u",)),
        ("oxide_run", "oxide_run", "vox_max_v", ("0", "20u")),
        ("dnw_run", "dnw_run", "vdnw_min_v", ("0", "20u")),
        ("mim_run", "mim_run", "vmim_max_v", ("0", "20u")),
        ("jn_run", "jn_run", "vjn_max_v", ("0", "20u")),
        ("dnw_pockets", "dnw_pockets", "dnw_pockets", ("0", "20u", "40u")),
        # 40 uA: the stretch row's band (the specification names slow alone), and the stress
        # limits, which hold through any operation
        ("vout_40u (stretch)", "vout_40u_slow", "vout_mean_v", ("40u",)),
        ("function at 40u", "function", "regulated", ("40u",)),
        ("oxide_run at 40u", "oxide_run", "vox_max_v", ("40u",)),
        ("dnw_run at 40u", "dnw_run", "vdnw_min_v", ("40u",)),
        ("mim_run at 40u", "mim_run", "vmim_max_v", ("40u",)),
    )
]
OFF_ROWS = [(row, fig, *row_limits(row)) for row, fig in (
    ("discharge", "discharge_us"), ("oxide_off", "vox_max_v"), ("dnw_off", "vdnw_min_v"),
    ("mim_off", "vmim_max_v"), ("jn_off", "vjn_max_v"))]
REG_FIGS = ["regulated", "vout_mean_v", "ripple_mv", "wake_us", "iin_ma", "vox_max_v",
            "vdnw_min_v", "vmim_max_v", "vjn_max_v", "dnw_pockets"]
OFF_FIGS = ["discharge_us", "vox_max_v", "vdnw_min_v", "vmim_max_v", "vjn_max_v"]
LOADS = ["0", "20u", "40u"]


def jobs(names):
    """(job name, command) for every simulation of the set."""
    out = []
    for x in names:
        for block, deck, extra in BLOCKS:
            out.append((f"{x}.block.{block}",
                        ["python3", "benches/blocks/run.py", deck, "--corner", x] + extra))
        cfg, corner, at = SIM[x]
        base = ["signoff", "sim", cfg]
        ats = [a for v in at for a in ("--at", v)]
        for il in LOADS:
            out.append((f"{x}.reg.{il}",
                        base + ["reg", "--corner", corner] + ats
                        + ["--at", f"iload={il}", "--samples", "0", "-j", "1",
                           "--out", f"build/crossings/{x}_reg_{il}"]))
        out.append((f"{x}.off", base + ["off", "--corner", corner] + ats
                    + ["--at", "iload=0", "--samples", "0", "-j", "1",
                       "--out", f"build/crossings/{x}_off"]))
    return out


def run_job(job):
    name, cmd = job
    r = subprocess.run(cmd, cwd=ROOT, capture_output=True, text=True)
    (LOGS / f"{name}.out").write_text(
        "$ " + " ".join(cmd) + "\n" + r.stdout + r.stderr + f"\n# exit {r.returncode}\n")
    return name, r.returncode


def check_corners():
    """The crossings of sweeps/crossings.toml and of --at must be the ones of the block runner."""
    toml = tomllib.loads((ROOT / "sweeps/crossings.toml").read_text())
    lim = tomllib.loads((ROOT / "signoff/mapump.limits.toml").read_text())
    tc = {c["name"]: c for c in toml.get("corner", []) + lim.get("corner", [])}
    bad = []
    for x, (cfg, corner, at) in SIM.items():
        c = dict(tc[corner])
        c.update(c.pop("params", {}))
        for a in at:
            k, v = a.split("=")
            c[k] = float(v[:-1]) * 1e-6 if v.endswith("u") else float(v)
        want = CORNERS[x]
        rc = c.get("res", "typical")
        got = dict(proc=c["process"], vdd=float(c["vdd"]), temp=float(c["temp"]), rc=rc,
                   ven=float(c["ven"]), ibias=float(c["ibias"]))
        for k, v in want.items():
            if (abs(got[k] - v) > 1e-12 * max(1, abs(v))) if isinstance(v, float) else got[k] != v:
                bad.append(f"{x}: {k} is {got[k]} in {cfg} ({corner}), {v} in the block runner")
    return bad


FIG = re.compile(r"^\s*([A-Za-z_][\w.]*)\s*=\s*([-+0-9.eE]+)\s*$")


def read_log(name):
    p = LOGS / f"{name}.out"
    if not p.exists():
        return None, None, "not run"
    text = p.read_text()
    cmd = text.splitlines()[0][2:]
    m = re.search(r"# exit (-?\d+)\s*$", text)
    rc = int(m.group(1)) if m else 1
    return cmd, text, rc


def block_figs(name):
    cmd, text, rc = read_log(name)
    if text is None:
        return cmd, {}, "not run"
    figs = {}
    for line in text.splitlines():
        m = FIG.match(line)
        if m:
            figs[m.group(1)] = float(m.group(2))
    return cmd, figs, ("ok" if rc == 0 else f"failed (exit {rc})")


def sim_figs(name, bench):
    """Figures of one signoff sim run: its line 'BENCH CORNER ...: a=1, b=2'."""
    cmd, text, rc = read_log(name)
    if text is None:
        return cmd, {}, "not run"
    figs = {}
    for line in text.splitlines():
        if line.startswith(bench + " ") and ": " in line:
            for kv in line.split(": ", 1)[1].split(", "):
                if "=" in kv:
                    k, v = kv.split("=", 1)
                    try:
                        figs[k.strip()] = float(v)
                    except ValueError:
                        pass
    status = "ok" if figs else "no figures"
    if "not measured" in text and bench == "off":
        status = "a figure missing"
    return cmd, figs, status


def post_notes(run):
    """The '# ...' lines of one signoff sim run's post-script (build/crossings/RUN/...)."""
    logs = sorted((ROOT / "build" / "crossings" / run / "spec").glob("*/*/post.log"))
    return logs[0].read_text() if logs else ""


def worst(notes, fig):
    m = re.search(rf"# {fig}: worst device (\S+) \((\S+)\)", notes)
    return f"{m.group(1).removeprefix('xdut.')} ({m.group(2)})" if m else "n/a"


def judge(val, lo, hi):
    if val is None:
        return False
    return (lo is None or val >= lo) and (hi is None or val <= hi)


def fmt(v, k=""):
    if v is None:
        return "**none**"
    if k in ("regulated", "first_edges_rising", "dnw_pockets"):
        return f"{v:g}"
    return f"{v:.4g}"


def table(names):
    now = datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC")
    L = ["# Crossings of the ranges (design review R11)", "",
         f"Generated by `python3 sweeps/crossings.py` (`make crossings`), {now}, from the logs in "
         "build/crossings/logs/. Do not edit: rerun. The block benches run each block's "
         "**schematic**; the whole circuit (reg and off benches, through `signoff sim`) runs with "
         "the pump core **drawn and extracted** (build/layout/pump_core.gds, made by `make layout` "
         "before this script; parasitic capacitance) and the other blocks as schematics. A run that gave no figure is "
         "shown as **none** and counts as a miss.", ""]
    L += ["## Crossings", "",
          "| crossing | process | VIN V | temp C | res/cap | EN V | IBIAS uA | whole circuit run as |",
          "|---|---|---|---|---|---|---|---|"]
    for x in names:
        c = CORNERS[x]
        cfg, corner, at = SIM[x]
        how = f"`{cfg}` `--corner {corner}`" + "".join(f" `--at {a}`" for a in at)
        L.append(f"| {x} | {c['proc']} | {c['vdd']} | {c['temp']} | {c['rc']} | {c['ven']} | "
                 f"{c['ibias']*1e6:g} | {how} |")
    misses = []
    # --- whole circuit
    L += ["", "## Whole circuit: reg bench (0, 20, 40 uA) and off bench", "",
          "Rows judged: function, vout_mean, wake, oxide_run, dnw_run, mim_run at 0 and 20 uA; "
          "ripple at 20 uA; at 40 uA the stretch band of vout_40u_slow and the stress rows; "
          "jn_run at 0 and 20 uA and dnw_pockets at every load; discharge, oxide_off, dnw_off, mim_off, jn_off on the off bench. Limits as the locked "
          "specification and signoff/mapump.toml give them.", "",
          "| crossing | iload | " + " | ".join(REG_FIGS) + " | rows missed |",
          "|---|---|" + "---|" * (len(REG_FIGS) + 1)]
    for x in names:
        for il in LOADS:
            cmd, f, st = sim_figs(f"{x}.reg.{il}", "reg")
            miss = [r for r, k, lo, hi, loads in REG_ROWS if il in loads and not judge(f.get(k), lo, hi)]
            if st != "ok":
                miss = [f"run {st}"]
            misses += [(x, f"reg {il}", m, None) for m in miss]
            L.append(f"| {x} | {il} | " + " | ".join(fmt(f.get(k), k) for k in REG_FIGS)
                     + f" | {', '.join(miss) or 'none'} |")
    L += ["", "| crossing | " + " | ".join(OFF_FIGS) + " | VOUT at EN falling V | rows missed |",
          "|---|" + "---|" * (len(OFF_FIGS) + 2)]
    for x in names:
        cmd, f, st = sim_figs(f"{x}.off", "off")
        vo = re.search(r"VOUT at EN falling: ([-0-9.]+) V", post_notes(f"{x}_off"))
        miss = [r for r, k, lo, hi in OFF_ROWS if not judge(f.get(k), lo, hi)]
        if st != "ok":
            miss = [f"run {st}"]
        misses += [(x, "off", m, None) for m in miss]
        L.append(f"| {x} | " + " | ".join(fmt(f.get(k), k) for k in OFF_FIGS)
                 + f" | {vo.group(1) if vo else 'n/a'} | {', '.join(miss) or 'none'} |")
    L += ["", "Worst devices (the post-script's notes): largest oxide stress and lowest deep n-well "
          "node, reg bench at 20 uA and off bench.", "",
          "| crossing | reg 20u: vox_max_v | reg 20u: vdnw_min_v | off: vox_max_v | off: vdnw_min_v |",
          "|---|---|---|---|---|"]
    for x in names:
        nr, no = post_notes(f"{x}_reg_20u"), post_notes(f"{x}_off")
        L.append(f"| {x} | {worst(nr, 'vox_max_v')} | {worst(nr, 'vdnw_min_v')} | "
                 f"{worst(no, 'vox_max_v')} | {worst(no, 'vdnw_min_v')} |")
    # --- blocks
    L += ["", "## Blocks: each block's shortest block bench", "",
          "Design benches, not signed off; the block notes (doc/blocks/) give each figure's "
          "meaning and budget. Status 'ok' means the deck ran and measured everything it "
          "checks (the block runner fails ngspice errors, failed measures and a deck's own "
          "FAIL lines). The last column lists the plan's block budgets missed (pwrdown: "
          "shifter delays < 50 ns, wake order > 0, sleep <= 10 nA; clkdrv: 5 rising first edges, "
          "stop <= 55 ns from pump_on (a half period, third cut) and <= 15 ns from en_h, gap 2-5 ns, "
          "edges <= 2 ns, overlap <= 0.1 V, junctions <= 0.3 V; clkdrv_enable: at every enable "
          "instant of its cases overlap <= 0.1 V, gaps 2-5 ns, junctions <= 0.3 V, latch margin "
          ">= 0.3 ns, no whole phase below 5 ns; divider: 1 mV at 50 ns; "
          "comparator: hysteresis 5-8 mV, delays <= 80 ns, <= 15 uA on, <= 10 nA off, ready "
          "0.3-0.8 us), each judged at every crossing although the plan names some at one "
          "corner; they are listed, not rows.", ""]
    for block, deck, extra in BLOCKS:
        figs = BLOCK_FIGS[block]
        L += [f"### {block} (`{deck}`)", "",
              "| crossing | " + " | ".join(figs) + " | status | budget missed |",
              "|---|" + "---|" * (len(figs) + 2)]
        for x in names:
            cmd, f, st = block_figs(f"{x}.block.{block}")
            if st != "ok":
                misses.append((x, f"block {block}", st, None))
            over = [k for k, (lo, hi) in BUDGET[block].items() if not judge(f.get(k), lo, hi)]
            L.append(f"| {x} | " + " | ".join(fmt(f.get(k), k) for k in figs)
                     + f" | {st} | {', '.join(over) or 'none'} |")
        L.append("")
    # --- commands
    L += ["## Commands", "", "Each figure above comes from one of these commands, run from the "
          "project's root (the reg bench once at each load).", "", "```"]
    for name, cmd in jobs(names):
        L.append(" ".join(cmd))
    L += ["```", "", "## Misses", ""]
    if misses:
        L += [f"- {x}, {where}: {what}" for x, where, what, _ in misses]
    else:
        L.append("None: every run gave its figures and every row judged here held.")
    TABLE.write_text("\n".join(L) + "\n")
    return misses


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("--only", help="crossings, with commas between them")
    ap.add_argument("--table", action="store_true", help="rewrite the table from the logs")
    ap.add_argument("-j", type=int, default=WORKERS, help="simulations at once (3 by default)")
    a = ap.parse_args()
    names = a.only.split(",") if a.only else list(CROSSINGS)
    for x in names:
        if x not in CROSSINGS:
            raise SystemExit(f"crossings: unknown crossing {x}")
    bad = check_corners()
    if bad:
        print("\n".join(bad), file=sys.stderr)
        return 2
    LOGS.mkdir(parents=True, exist_ok=True)
    if not a.table:
        js = jobs(names)
        with cf.ThreadPoolExecutor(max(1, min(a.j, os.cpu_count() or 1))) as ex:
            for name, rc in ex.map(run_job, js):
                print(f"{name}: exit {rc}", flush=True)
    misses = table(list(CROSSINGS))
    print(f"table: {TABLE.relative_to(ROOT)}; {len(misses)} misses")
    for m in misses:
        print(f"  miss: {m[0]}, {m[1]}: {m[2]}")
    return 1 if misses else 0


if __name__ == "__main__":
    sys.exit(main())
