#!/usr/bin/env python3
"""Writes mapump's datasheet, doc/datasheet.md, and its curves doc/datasheet_{wake,ripple,duty}.png.

usage (make datasheet): python3 doc/datasheet.py [--run DIR] [--core DIR] [--model DIR] [--out DIR]

Everything it reports comes from runs, none of it is typed in here:
- the rows and corners: signoff/mapump.limits.toml and signoff/mapump.toml;
- the figures: --run (build/signoff/mapump/, the last `signoff run signoff/mapump.toml`):
  spec/values.csv, report.json (verdict, each row's status) and netlists/ (the extracted cells);
- the model bench's runs: --model (RUN/spec/model/CORNER/): the `name = value` lines of
  command.log, the transistor trace wake_sch.csv and the model's trace wake_model.csv;
- the drawn core's area: --core (build/signoff/pump_core/, `signoff run signoff/pump_core.toml`):
  report.json, figure pump_core.area_um2;
- the words: the README's opening, the top-level block note's pins and enable sequence, the top
  level's netlist (its estimate of the macro's size) and signoff/pending (what is open).
The one exception is the application section (APPLICATION below): fixed words for the integrator
whose figures are the rows' limits, the operating range and arithmetic on them, no run.
An input that is missing or unreadable stops the script with the command that makes it; nothing
is skipped.
"""
import argparse
import datetime
import io
import itertools
import json
import math
import os
import pathlib
import re
import sys

import numpy as np

from runs import ROOT, SIGNOFF, corners, extracted, library_cells, limit, need, rows, source, values

sys.path.insert(0, str(ROOT))
from meas.post import spice_number  # noqa: E402

GENERATOR = "`make datasheet` (doc/datasheet.py)"
# The model bench prints these at every corner (besides its duty_<percent>_ua figures).
MODEL_FIGURES = ("model_wake_us", "sch_wake_us", "wake_err_pct", "duty_0p1_ua", "duty_1_ua",
                 "duty_10_ua", "duty_100_ua", "duty_period_us")
SCH_COLUMNS = ("t_s", "en_v", "vout_v")
MODEL_COLUMNS = ("t_s", "en_v", "vout_v", "pump_on", "iin_a")
MODEL_RUN = SIGNOFF + ", its command bench model"
PNG_MAX_BYTES = 60_000
RIPPLE_WINDOW_S = 2e-6  # the end of each transistor run shown in the ripple plot
COLOURS = {"tt": "#1f77b4", "slow": "#2ca02c", "fast": "#d62728"}
LINE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$")
# The application section: fixed words (its figures are the rows' limits, VIN's range and
# arithmetic on them; none comes from a run).
APPLICATION = [
    "## Application: the load switch's gate", "",
    "VOUT drives the gate of a load switch on the same chip: a 5 V-gate NMOS (such as "
    "nfet_g5v0d10v5) with its drain on the supply and its source on the load. VOUT is referred to "
    "VSS, not to the switch's source, so the switch's gate-source voltage is VOUT less its source's.", "",
    "- In regulation, with the source near VIN, the gate-source voltage is 2.4-3.0 V (6.0 V less "
    "VIN, 3.0-3.6 V).",
    "- Turned on into a large load capacitance, or with its source shorted, the source stays low "
    "while VOUT rises to 6.0 V (up to 6.24 V, the top of the vout_mean row's band). The switch's "
    "gate oxide then sees all of VOUT, over the 5.5 V that a 5 V gate takes (the oxide rows' limit).",
    "- For how long: the source rises at the rate the switch charges the load, I_switch / C_load, "
    "and the gate sees more than 5.5 V until the source has risen from 0 to VOUT - 5.5 V = 0.74 V "
    "at the band's top: t = C_load x 0.74 V / I_switch. For example, 1 uF charged at 100 mA: 7.4 us; 100 uF "
    "at 10 mA: 7.4 ms. This is arithmetic, not a run; the band bounds VOUT's mean, and the "
    "ripple's peaks add half its peak-to-peak (up to 0.125 V by the ripple row's limit). With the "
    "source shorted the gate sees all of VOUT for as long as the short lasts with EN high.", "",
    "The integrator adds one of these:", "",
    "- A gate-source clamp: a diode stack or a clamp NMOS from the switch's gate to its source, "
    "holding the gate-source voltage under 5.5 V and drawing nothing at the 2.4-3.0 V that it sees in regulation. Its "
    "current comes out of VOUT and the pump must supply it: the rows are judged at up to 20 uA of load "
    "(40 uA on the stretch row vout_40u_slow), and the clamp's current in regulation counts "
    "against that.",
    "- A switch whose gate is rated for VOUT against its source: a thick-gate device rated for "
    "the gate voltage. sky130's nfet_g5v0d10v5 is not one: as its name says, it takes 10.5 V at its "
    "drain but 5.0 V at its gate.", "",
    "A clamp referred to the switch's source is a candidate mode of a later variant of the macro; "
    "this one has none.", ""]


# ---------------------------------------------------------------- the rows and their figures

def where_at(rest):
    """The `at` values of a values.csv 'where' after its corner: {'iload': 2e-05}."""
    at = {}
    for tok in rest.split(",")[0].split():
        k, eq, v = tok.partition("=")
        if eq:
            at[k] = spice_number(v)
    return at


def row_at(r):
    """The combinations of a row's `at`, each as {name: (value, as the row writes it)}."""
    at = r.get("at", {})
    keys = sorted(at)
    lists = [at[k] if isinstance(at[k], list) else [at[k]] for k in keys]
    return [{k: (spice_number(str(v)), str(v)) for k, v in zip(keys, c)} for c in itertools.product(*lists)]


def matches(x, combo):
    """Whether a figure was taken at one of row_at's combinations."""
    at = where_at(x.rest)
    return at.keys() == combo.keys() and all(
        math.isclose(at[k], combo[k][0], rel_tol=1e-9, abs_tol=1e-30) for k in at)


def margin(r, v):
    """How far v lies inside the row's limit (negative: outside)."""
    m = []
    if r.get("min") is not None:
        m.append(v - r["min"])
    if r.get("max") is not None:
        m.append(r["max"] - v)
    return min(m)


def worst(r, got, corner_names):
    """The figure nearest to the row's limit, after checking that every corner the row names and
    every `at` combination has one."""
    missing = []
    for c in r.get("corners") or corner_names:
        for a in row_at(r):
            if not any(x.corner == c and matches(x, a) for x in got):
                missing.append(" ".join([c] + [f"{k}={t}" for k, (_, t) in a.items()]))
    if missing:
        raise SystemExit(f"values.csv has no figure of row {r['name']} at {', '.join(missing)}: "
                         f"rerun {SIGNOFF} and look up why the run gave none")
    return min(got, key=lambda x: margin(r, x.value))


def row_figures(rws, vals, corner_names):
    """(row, its figures, the worst) for every row; a row with no figure stops it."""
    out = []
    for r in rws:
        got = vals.get(r["name"])
        if not got:
            raise SystemExit(f"values.csv has no figure of row {r['name']}: rerun {SIGNOFF} "
                             f"and look up why the run gave none")
        out.append((r, got, worst(r, got, corner_names)))
    return out


def where_text(r, x):
    """Where a figure was taken, in the row's own spelling of its `at` values: 'fast, iload 20u'."""
    a = next((a for a in row_at(r) if matches(x, a)), None)
    at = ([f"{k} {t}" for k, (_, t) in a.items()] if a is not None else
          [f"{k} {v:g}" for k, v in where_at(x.rest).items()])
    return ", ".join([x.corner] + at)


def statuses(report):
    """Each row's status in the run's report.json."""
    try:
        return {i["name"]: i["status"] for i in report["checks"]["spec"]["items"]}
    except (KeyError, TypeError) as e:
        raise SystemExit(f"report.json has no checks.spec.items ({e}): rerun {SIGNOFF}")


def check(report, name):
    """A check's status in a report.json."""
    try:
        return report["checks"][name]["status"]
    except (KeyError, TypeError):
        raise SystemExit(f"report.json of {report.get('name')} has no check {name}: rerun its signoff run")


def pending_keys(root=ROOT):
    keys = []
    for line in need(pathlib.Path(root) / "signoff/pending", "the project (signoff/pending)").read_text().splitlines():
        if line.strip() and not line.lstrip().startswith("#"):
            keys.append(line.split()[0])
    return keys


def run_stamp(report_path):
    """A run's verdict and date: report.json's own date if it has one, else its file's time."""
    rep = json.loads(report_path.read_text())
    if "verdict" not in rep:
        raise SystemExit(f"{report_path} has no verdict: the run did not finish")
    if rep.get("date"):
        date = str(rep["date"])
    else:
        t = datetime.datetime.fromtimestamp(report_path.stat().st_mtime, datetime.timezone.utc)
        date = t.strftime("%Y-%m-%d %H:%M UTC") + " (time of its report.json)"
    return rep, f"SIGNOFF {rep['verdict']}", date


# ---------------------------------------------------------------- the reg bench's wake current

WAKE_CURRENT = ("wake_us", "iin_wake_peak_ma", "iin_wake_avg_ma")


def post_figures(path, names=WAKE_CURRENT):
    """The `name = value` lines of a bench run's post.log that the datasheet reads."""
    figs = {}
    for line in need(path, SIGNOFF).read_text().splitlines():
        m = LINE.match(line)
        if m and m.group(1) in names:
            figs[m.group(1)] = float(m.group(2))
    missing = [n for n in names if n not in figs]
    if missing:
        raise SystemExit(f"{path} prints no {', '.join(missing)}: rerun {SIGNOFF}")
    return figs


# ---------------------------------------------------------------- the model bench

def log_figures(path):
    """The `name = value` lines of a command.log; two different values under one name stop it."""
    figs = {}
    for line in need(path, MODEL_RUN).read_text().splitlines():
        m = LINE.match(line)
        if not m:
            continue
        name, v = m.group(1), float(m.group(2))
        if name in figs and figs[name] != v:
            raise SystemExit(f"{path}: {name} printed twice with different values ({figs[name]:g}, {v:g})")
        figs[name] = v
    missing = [n for n in MODEL_FIGURES if n not in figs]
    if missing:
        raise SystemExit(f"{path} prints no {', '.join(missing)}: rerun {MODEL_RUN}")
    return figs


def trace(path, columns):
    """A CSV trace with the header it must have, as {column: array}."""
    with open(need(path, MODEL_RUN)) as f:
        head = f.readline().strip().split(",")
        if tuple(head[:len(columns)]) != columns:
            raise SystemExit(f"{path}: header {','.join(head)}, expected {','.join(columns)}")
        try:
            a = np.loadtxt(f, delimiter=",", ndmin=2)
        except ValueError as e:
            raise SystemExit(f"{path}: unreadable line ({e})")
    if len(a) < 2 or a.shape[1] != len(head):
        raise SystemExit(f"{path}: {len(a)} lines of {a.shape[1]} columns, header has {len(head)}")
    if not np.all(np.isfinite(a)):
        raise SystemExit(f"{path}: a value is not a number")
    if np.any(np.diff(a[:, 0]) < 0):
        raise SystemExit(f"{path}: time runs backwards")
    w = {c: a[:, i] for i, c in enumerate(head)}
    w["path"] = path
    return w


def duty_pct(name):
    """The share of time of a duty figure: duty_0p1_ua is 0.1 %."""
    return float(name[5:-3].replace("p", "."))


def model_runs(model_dir, names):
    out = {}
    for c in names:
        d = pathlib.Path(model_dir) / c
        out[c] = {"figs": log_figures(d / "command.log"),
                  "sch": trace(d / "wake_sch.csv", SCH_COLUMNS),
                  "model": trace(d / "wake_model.csv", MODEL_COLUMNS)}
    duty = [sorted(k for k in m["figs"] if re.fullmatch(r"duty_\d+(p\d+)?_ua", k)) for m in out.values()]
    if any(d != duty[0] for d in duty):
        raise SystemExit(f"the model bench's duty figures differ between corners: {duty}")
    return out, sorted(duty[0], key=duty_pct)


def en_edge(w):
    """EN's rising 50% crossing of a trace (its high level is the trace's largest EN)."""
    en, t = w["en_v"], w["t_s"]
    half = en.max() / 2
    k = np.nonzero((en[:-1] < half) & (en[1:] >= half))[0]
    if en.max() <= 0 or not len(k):
        raise SystemExit(f"{w['path']}: EN never rises")
    i = k[0]
    return t[i] + (half - en[i]) * (t[i + 1] - t[i]) / (en[i + 1] - en[i])


# ---------------------------------------------------------------- words from the project's notes

def section(path, title):
    """The text under '## title' of a markdown note."""
    text = need(path, "the project").read_text()
    m = re.search(rf"^## {re.escape(title)}\n(.*?)(?=^## |\Z)", text, re.S | re.M)
    if not m:
        raise SystemExit(f"{path} has no section '## {title}'")
    return m.group(1).strip()


def opening(path):
    """The README's first paragraph after its title."""
    text = need(path, "the project").read_text()
    m = re.search(r"^# .*?\n\n(.*?)\n\n", text, re.S)
    if not m:
        raise SystemExit(f"{path} has no opening paragraph")
    return m.group(1).strip()


def table(text):
    """A markdown table's rows as dicts by header."""
    lines = [l for l in text.splitlines() if l.startswith("|")]
    cells = [[c.strip() for c in l.strip().strip("|").split("|")] for l in lines]
    return [dict(zip(cells[0], c)) for c in cells[2:]]


def macro_estimate(path):
    m = re.search(r"macro is ~(\d+(?:\.\d+)?) x (\d+(?:\.\d+)?) um", need(path, "the project").read_text())
    if not m:
        raise SystemExit(f"{path} no longer states the macro's estimated size ('macro is ~W x H um')")
    return float(m.group(1)), float(m.group(2))


def eng(v, unit):
    for s, f in (("", 1), ("m", 1e-3), ("u", 1e-6), ("n", 1e-9)):
        if abs(v) >= f * 0.999 or s == "n":
            return f"{v / f:g} {s}{unit}"


# ---------------------------------------------------------------- plots

def figure():
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    return plt


def save(plt, fig, path, stamp):
    """The figure as a small palette PNG that says, in its picture and its text, how it was made."""
    from PIL import Image, PngImagePlugin
    fig.text(0.01, 0.005, f"Generated by make datasheet (doc/datasheet.py) from {stamp}",
             fontsize=6, color="#555555", ha="left", va="bottom", wrap=True)
    buf = io.BytesIO()
    fig.savefig(buf, dpi=100, format="png")
    plt.close(fig)
    info = PngImagePlugin.PngInfo()
    info.add_text("Description", f"Generated by make datasheet (doc/datasheet.py) from {stamp}")
    img = Image.open(buf).convert("RGB").quantize(colors=256, method=Image.Quantize.FASTOCTREE)
    img.save(path, optimize=True, pnginfo=info)
    size = path.stat().st_size
    if size > PNG_MAX_BYTES:
        raise SystemExit(f"{path} is {size} bytes, over {PNG_MAX_BYTES}: simplify the plot")


def plot_wake(plt, runs_, cs, rws, path, stamp, src):
    fig, ax = plt.subplots(figsize=(6.4, 4.0))
    band = next(r for r in rws if r["name"] == "vout_mean")
    ax.axhspan(band["min"], band["max"], color="#dddddd", lw=0,
               label=f"VOUT mean limit, {limit(band)} V")
    wake = next(r for r in rws if r["name"] == "wake")
    ax.axvline(wake["max"], color="k", ls=":", lw=1, label=f"wake limit, {wake['max']:g} us")
    for c in cs:
        m = runs_[c["name"]]
        for kind, ls, what in (("sch", "-", "transistors"), ("model", "--", "model")):
            w = m[kind]
            t0 = en_edge(w)
            ax.plot((w["t_s"] - t0) * 1e6, w["vout_v"], ls, color=COLOURS.get(c["name"]), lw=1.2,
                    label=f"{c['name']}, {what}")
    ax.set_xlabel("time from EN rising (50%), us")
    ax.set_ylabel("VOUT, V")
    ax.set_title(f"mapump wake-up: transistors ({src}) solid, model dashed", fontsize=8)
    ax.grid(alpha=0.3)
    ax.legend(fontsize=7, loc="lower right", ncol=2)
    fig.tight_layout(rect=(0, 0.03, 1, 1))
    save(plt, fig, path, stamp)


def plot_ripple(plt, runs_, cs, path, stamp, src):
    fig, axs = plt.subplots(len(cs), 1, figsize=(6.4, 4.0), sharex=True)
    pp = {}
    for ax, c in zip(np.atleast_1d(axs), cs):
        w = runs_[c["name"]]["sch"]
        t, v = w["t_s"], w["vout_v"]
        k = t >= t[-1] - RIPPLE_WINDOW_S
        pp[c["name"]] = (v[k].max() - v[k].min()) * 1e3
        ax.plot((t[k] - t[-1]) * 1e6, v[k], color=COLOURS.get(c["name"]), lw=1)
        ax.set_ylabel("VOUT, V", fontsize=7)
        ax.tick_params(labelsize=7)
        ax.grid(alpha=0.3)
        ax.text(0.01, 0.95, f"{c['name']}: {pp[c['name']]:.0f} mV peak-to-peak in this window",
                transform=ax.transAxes, fontsize=7, va="top", bbox=dict(fc="white", ec="none", alpha=0.8))
    axs[-1].set_xlabel("time before the end of the run, us")
    axs[0].set_title(f"mapump ripple, the last {RIPPLE_WINDOW_S * 1e6:g} us of the transistor run "
                     f"({src})", fontsize=8)
    fig.tight_layout(rect=(0, 0.03, 1, 1))
    save(plt, fig, path, stamp)
    return pp


def plot_duty(plt, runs_, cs, duty, path, stamp):
    from matplotlib.ticker import FuncFormatter
    fig, ax = plt.subplots(figsize=(6.4, 4.0))
    x = [duty_pct(k) for k in duty]
    for c in cs:
        f = runs_[c["name"]]["figs"]
        ax.loglog(x, [f[k] for k in duty], "o-", color=COLOURS.get(c["name"]), label=c["name"])
    plain = FuncFormatter(lambda v, _: f"{v:g}")
    ax.xaxis.set_major_formatter(plain)
    ax.yaxis.set_major_formatter(plain)
    ax.set_xlabel("share of the time the pump is enabled, %")
    ax.set_ylabel("average VIN current, uA")
    ax.set_title("mapump duty-cycled input current (model)", fontsize=8)
    ax.grid(alpha=0.3, which="both")
    ax.legend(fontsize=8)
    fig.tight_layout(rect=(0, 0.03, 1, 1))
    save(plt, fig, path, stamp)


# ---------------------------------------------------------------- the datasheet

def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("--run", default=ROOT / "build/signoff/mapump", type=pathlib.Path)
    ap.add_argument("--core", default=ROOT / "build/signoff/pump_core", type=pathlib.Path)
    ap.add_argument("--model", type=pathlib.Path, help="default: RUN/spec/model")
    ap.add_argument("--out", default=ROOT / "doc", type=pathlib.Path)
    a = ap.parse_args(argv)
    model_dir = a.model or a.run / "spec" / "model"

    def rel(p):
        p = pathlib.Path(p).resolve()
        return str(p.relative_to(ROOT)) if p.is_relative_to(ROOT) else str(p)

    rws, cs = rows(), corners()
    undrawn = [c for c in library_cells() if c not in extracted(a.run)]
    names = [c["name"] for c in cs]
    vals = values(a.run / "spec" / "values.csv")
    rep, verdict, date = run_stamp(need(a.run / "report.json", SIGNOFF))
    status = statuses(rep)
    drawn = extracted(a.run)
    core_cmd = "`signoff run signoff/pump_core.toml`"
    core_rep, core_verdict, core_date = run_stamp(need(a.core / "report.json", core_cmd))
    area = core_rep.get("figures", {}).get("pump_core.area_um2")
    if area is None:
        raise SystemExit(f"{a.core / 'report.json'} has no figure pump_core.area_um2: rerun {core_cmd}")
    runs_, duty = model_runs(model_dir, names)
    pend = pending_keys()
    pins = table(section(ROOT / "doc/blocks/mapump.md", "Pins"))
    pin = {p["pin"]: p for p in pins}
    w_est, h_est = macro_estimate(ROOT / "spice/mapump.spice")
    layout_png = need(ROOT / "doc/pump_core_layout.png", "`make layout-png`")

    run_a = f"`signoff run signoff/mapump.toml` ({rel(a.run)}/), {date}, {verdict}"
    run_b = f"{core_cmd} ({rel(a.core)}/), {core_date}, {core_verdict}"
    run_m = f"its command bench model, {rel(model_dir)}/CORNER/"
    stamp = (f"signoff run signoff/mapump.toml of {date.split(' (')[0]}, its bench model "
             f"({rel(model_dir)}/CORNER/)")
    model_src = source(vals.get("model_wake", []), drawn)
    src_wake = source(vals.get("wake", []), drawn)

    L = ["# mapump datasheet", "",
         f"Generated by {GENERATOR}; do not edit. Its figures come from these runs:",
         "", f"- **run A**: {run_a};", f"  - **run M**: {run_m} (part of run A);",
         f"- **run B**: {run_b}.", "",
         "Each figure says whether it comes from the model, the schematic or the extracted layout. "
         "signoff calls a run \"schematic\" until every block is drawn; where a block ran from its "
         "extraction, the source names it.", "",
         "## What it is", "", opening(ROOT / "README.md"), "",
         "(From the README, opening section. Its block diagram is there too.)", "",
         "## Pins", "", "\n".join(l for l in section(ROOT / "doc/blocks/mapump.md", "Pins").splitlines()
                                  if l.startswith("|")), "",
         "(From the block note \"mapump: top level\", section \"Pins\".)", "",
         "## Enable sequence", "", section(ROOT / "doc/blocks/mapump.md", "Enable sequence"), "",
         "(From the block note \"mapump: top level\", section \"Enable sequence\".)", ""]
    L += APPLICATION

    # operating conditions: the locked corners, the pin table's levels and the rows' loads
    L += ["## Operating conditions", "",
          "The corners at which every row is judged (the specification's locked corners):", "",
          "| | " + " | ".join(names) + " |", "|---" * (len(names) + 1) + "|",
          "| process | " + " | ".join(c["process"] for c in cs) + " |",
          "| VIN | " + " | ".join(f"{c['vdd']} V" for c in cs) + " |",
          "| temperature | " + " | ".join(f"{c['temp']:g} C" for c in cs) + " |",
          "| resistors, capacitors | " + " | ".join(
              f"{c.get('res', 'typical')}, {c.get('cap', 'typical')}" for c in cs) + " |"]
    params = {"ven": ("EN high level", "V"), "ibias": ("IBIAS", "A")}
    for p in sorted({k for c in cs for k in c.get("params", {})}):
        label, unit = params.get(p, (p, ""))
        L.append(f"| {label} | " + " | ".join(eng(c["params"][p], unit) if p in c.get("params", {})
                                              else "" for c in cs) + " |")
    loads = {}
    for r in rws:
        for v in {a["iload"] for a in row_at(r) if "iload" in a}:
            loads.setdefault(v, []).append(r["name"] + (" (stretch)" if r.get("stretch") else ""))
    load_pin = re.search(r"\(([^)]*pF[^)]*)\)", pin["VOUT"]["role"])
    if not load_pin:
        raise SystemExit("the pin table's VOUT row no longer names its load (… pF + ILOAD)")
    L += ["", f"- CLK: {pin['CLK']['level']}; VREF: {pin['VREF']['level']}; EN: "
              f"{pin['EN']['level']} (pin table).",
          f"- Load on VOUT: {load_pin.group(1)} (pin table). ILOAD in the rows: " + "; ".join(
              f"{k[1]}: " + (", ".join(v) if len(v) <= 2 else f"{len(v)} rows") for k, v in
              sorted(loads.items())) + ".", ""]

    # the rows
    L += ["## Rows: limit, worst figure, met", "",
          "Every row of the specification's locked limits and of the project's configuration. The "
          "worst figure is the one nearest to the limit across the corners and the `at` values; "
          "\"met\" is run A's status of the row (a stretch row, which gates nothing, is judged here "
          "against its limit). Figures of run A.", "",
          "| row | what | limit | unit | worst | at | met | from |", "|---|---|---|---|---|---|---|---|"]
    for r, got, x in row_figures(rws, vals, names):
        st = status.get(r["name"])
        if st is None and r.get("stretch"):
            # a stretch row is printed among run A's notes and gates nothing: no status item
            st = "pass" if margin(r, x.value) >= 0 else "fail"
        if st is None:
            raise SystemExit(f"report.json has no status of row {r['name']}: rerun {SIGNOFF}")
        if (st == "pass") != (margin(r, x.value) >= 0):
            raise SystemExit(f"row {r['name']}: report.json says {st}, values.csv's worst figure is "
                             f"{x.value:g} against {limit(r)}: are they from the same run?")
        met = {"pass": "yes", "fail": "**no**"}.get(st, st)
        if f"mapump:spec:{r['name']}" in pend:
            met += " (open)"
        name = r["name"] + (" (stretch)" if r.get("stretch") else "")
        if r.get("statistic") == "3sigma":
            name += f" (mean +/- 3 sigma, {r.get('samples')} samples)"
        src = source(got, drawn)
        if r["figure"].startswith("model."):
            src = f"model against the transistors ({src})"
        about = r.get("about", "").replace("|", "\\|")
        L.append(f"| {name} | {about} | {limit(r)} | {r.get('unit', '')} | "
                 f"{x.value:.4g} | {where_text(r, x)} | {met} | {src}, run A |")
    # the pin capacitance that the wake figures need (the benches' fixture puts 1 pF on IBIAS;
    # the figures without it and after EN toggling are the comparator block note's, section
    # "The IBIAS cut")
    L += ["", "The wake figures are with 1 pF on IBIAS after a long sleep. With nothing on the pin "
          "the bias starts up to 1.2 us later (slow), and after EN toggling later still (slow, "
          "20 uA, 5 pF, after 0.2/0.2 us toggles: VOUT past 5.7 V 10.6 us after the last rise) "
          "(comparator block bench, schematic, and a scratch whole-circuit run with the pump core "
          "extracted: block note \"comparator: second cut\", section \"The IBIAS cut\").",
          ""]

    # area
    L += ["## Area", "",
          "| part | area | status | from |", "|---|---|---|---|",
          f"| pump core | {area:,.0f} um^2 ({area / 1e6:.4f} mm^2) | drawn; run B: DRC "
          f"{check(core_rep, 'drc')}, LVS {check(core_rep, 'lvs')}, {core_verdict} | the drawn "
          f"layout: figure pump_core.area_um2 of run B |",
          f"| macro | **ESTIMATE** ~{w_est:g} x {h_est:g} um = {w_est * h_est:,.0f} um^2 "
          f"({w_est * h_est / 1e6:.2f} mm^2) | not drawn: {', '.join(undrawn)} ran as schematics "
          f"in run A | the top level's netlist (spice/mapump.spice), its estimate for the "
          f"wire loads between the blocks |", "",
          "## Layout of the pump core", "",
          f"![pump_core layout]({os.path.relpath(layout_png, a.out.resolve())})", "",
          "Drawn by `make layout` (build/layout/pump_core.gds), pictured by `make layout-png`; the "
          "floorplan is described in the block note \"pump_core: head switch, precharge diode and two "
          "antiphase Dickson ladders\", section \"Layout\".", ""]

    # wake-up
    plt = figure()
    wake_png, ripple_png, duty_png = (a.out / f"datasheet_{k}.png" for k in ("wake", "ripple", "duty"))
    plot_wake(plt, runs_, cs, rws, wake_png, stamp, model_src)
    mw = next(r for r in rws if r["name"] == "model_wake")
    L += ["## Wake-up", "",
          f"VOUT from EN rising at {', '.join(names)}: each corner's transistor run of the whole "
          f"circuit ({model_src}, solid) and the model's trace (dashed), both from run M "
          f"(wake_sch.csv and wake_model.csv). The model_wake row: \"{mw['about']}\", "
          f"{limit(mw)} {mw.get('unit', '')}.", "",
          f"![wake-up]({wake_png.name})", "",
          f"| corner | transistors ({model_src}), us | model, us | model against transistors, % "
          f"| run |", "|---|---|---|---|---|"]
    for c in names:
        f = runs_[c]["figs"]
        L.append(f"| {c} | {f['sch_wake_us']:.4g} | {f['model_wake_us']:.4g} | "
                 f"{f['wake_err_pct']:.3g} | run M, {c} |")
    L += [""]

    # the wake's VIN current (design review R20)
    L += ["## Wake-up current", "",
          "VIN's current from EN rising to VOUT settled within 5 % (the wake row's interval), so "
          "that the chip's supply and its decoupling can be sized: the peak over every point that "
          "the reg deck computes (its step capped at 1 ns, held to 0.1 ns over 20 ns after EN's "
          f"rise) and the mean over the interval. From the reg bench's runs in run A ({src_wake}; figures "
          "iin_wake_peak_ma and iin_wake_avg_ma of each run's post.log).", "",
          "| corner | ILOAD | wake, us | peak VIN current, mA | mean VIN current, mA | run |",
          "|---|---|---|---|---|---|"]
    for c in names:
        for load in ("0", "20u"):
            f = post_figures(a.run / "spec" / "reg" / f"{c}_iload_{load}" / "post.log")
            L.append(f"| {c} | {load}A | {f['wake_us']:.3g} | {f['iin_wake_peak_ma']:.3g} | "
                     f"{f['iin_wake_avg_ma']:.3g} | run A, reg, {c}, iload={load} |")
    L += [""]

    # ripple
    pp = plot_ripple(plt, runs_, cs, ripple_png, stamp, model_src)
    rip = next(r for r in rws if r["name"] == "ripple")
    L += ["## Ripple", "",
          f"VOUT over the last {RIPPLE_WINDOW_S * 1e6:g} us of each corner's transistor run of run M "
          f"({model_src}): peak-to-peak in that window " + ", ".join(
              f"{pp[c]:.0f} mV at {c}" for c in names) + f". The ripple row (table above) judges the "
          f"reg bench's runs: \"{rip['about']}\".", "", f"![ripple]({ripple_png.name})", ""]

    # duty-cycle table
    plot_duty(plt, runs_, cs, duty, duty_png, stamp)
    periods = {c: runs_[c]["figs"]["duty_period_us"] for c in names}
    per = (f"{next(iter(periods.values())):g} us at every corner" if len(set(periods.values())) == 1
           else ", ".join(f"{v:g} us at {c}" for c, v in periods.items()))
    for c in names:
        for k in ("model_q_wake_nc", "model_q_discharge_nc", "model_iin_reg_ua", "sch_iin_reg_ua", "in_i_sleep_na"):
            if k not in runs_[c]["figs"]:
                raise SystemExit(f"run M at {c} prints no {k}: rerun {MODEL_RUN}")
    L += ["## Duty-cycled input current (model)", "",
          "Average input current (VIN's and the IBIAS pin's) of a system that enables the pump for "
          "the given share of the time, "
          f"from the model (run M); the enable period is {per} (duty_period_us). While enabled the "
          "load is 20 uA (the wake-up row's); each enable starts from a discharged, sleeping macro, "
          "so its wake-up charge includes rebuilding what the previous discharge threw away; the "
          "rest of the on-time is regulation, and the macro draws its sleep current through the "
          "discharge and the off-time. The model's inputs are measured by run M's block runs at "
          "each corner (their figures in_* in its command.log).", "",
          "| per corner | " + " | ".join(names) + " |", "|---" * (len(names) + 1) + "|",
          "| wake-up charge from VIN and IBIAS, nC (model_q_wake_nc) | " + " | ".join(
              f"{runs_[c]['figs']['model_q_wake_nc']:.3g}" for c in names) + " |",
          "| charge a discharge throws away, nC (model_q_discharge_nc) | " + " | ".join(
              f"{runs_[c]['figs']['model_q_discharge_nc']:.3g}" for c in names) + " |",
          "| VIN and IBIAS current regulating at 20 uA, model, uA | " + " | ".join(
              f"{runs_[c]['figs']['model_iin_reg_ua']:.4g}" for c in names) + " |",
          "| the same, transistors (run M's wake-up run), uA | " + " | ".join(
              f"{runs_[c]['figs']['sch_iin_reg_ua']:.4g}" for c in names) + " |",
          "| sleep current, VIN and IBIAS (block run), nA | " + " | ".join(
              f"{runs_[c]['figs']['in_i_sleep_na']:.3g}" for c in names) + " |", "",
          "| enabled, % | " + " | ".join(f"{c}, uA" for c in names) + " |",
          "|---" * (len(names) + 1) + "|"]
    for k in duty:
        L.append(f"| {duty_pct(k):g} | " + " | ".join(f"{runs_[c]['figs'][k]:.4g}" for c in names) + " |")
    L += ["", f"![duty-cycled input current]({duty_png.name})", ""]

    L += ["## Open", "",
          "Open items (the project's pending list, signoff/pending): " +
          (", ".join(f"`{k}`" for k in pend) if pend else "none") + ".", ""]
    (a.out / "datasheet.md").write_text("\n".join(L))
    print(f"wrote {rel(a.out / 'datasheet.md')}, {rel(wake_png)}, {rel(ripple_png)}, {rel(duty_png)}")


if __name__ == "__main__":
    main()
