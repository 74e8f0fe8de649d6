#!/usr/bin/env python3
"""Run one block bench (a plain ngspice deck) at one corner of the specification.

Block benches are design benches and are not signed off. This runner gives them the
same model set as the signed-off benches: the kit's combined models for the corner's
process, resistor and capacitor sets, the corner's temperature, and .params vdd, ven
and ibias. The run folder is build/blocks/<deck>_<corner>[_sN]/, and the deck's
figures ("name = value") are printed.

usage: run.py DECK [--corner tt|slow|fast|CROSSING] [--process P] [--vdd V] [--temp T]
              [--rc typical|low|high] [--ibias I] [--ven V] [--param name=value ...] [--seed N]
       --seed N turns on the kit's mismatch (MC_MM_SWITCH=1) with ngspice seed N.
       --corner also takes a crossing of the ranges (CROSSINGS below, design review R11);
       --process, --vdd, --temp, --rc, --ibias and --ven override the chosen corner's own.
       A changed vdd without --ven takes the EN level of the locked corners at that supply
       (1.62 V at 3.0 V, 1.8 V at 3.3 V, 1.98 V at 3.6 V); another vdd needs --ven.
"""
import argparse
import os
import pathlib
import re
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parents[2]
PDK = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/combined"

# The specification's corners (the locked limits file): process, VIN, temperature,
# resistor and capacitor sets, and the corner's own parameters.
CORNERS = {
    "tt": dict(proc="tt", vdd=3.3, temp=27, rc="typical", ven=1.8, ibias=1.0e-6),
    "slow": dict(proc="ss", vdd=3.0, temp=-40, rc="high", ven=1.62, ibias=0.8e-6),
    "fast": dict(proc="ff", vdd=3.6, temp=125, rc="low", ven=1.98, ibias=1.2e-6),
}

# Crossings of the ranges (design review R11): process against supply and temperature, passives
# against transistors, IBIAS against process. Each names the locked corner it is read against
# ("base") and the keys it changes. sweeps/crossings.py runs the whole set through this table.
CROSSINGS = {
    "ss_3v6_m40": dict(base="slow", vdd=3.6, ven=1.98),
    "ff_3v0_125": dict(base="fast", vdd=3.0, ven=1.62),
    "ff_3v6_m40_rchigh": dict(base="fast", temp=-40, rc="high"),
    "ss_3v0_125_rclow": dict(base="slow", temp=125, rc="low"),
    "sf_3v0_m40": dict(base="tt", proc="sf", vdd=3.0, temp=-40, ven=1.62),
    "sf_3v6_125": dict(base="tt", proc="sf", vdd=3.6, temp=125, ven=1.98),
    "fs_3v0_m40": dict(base="tt", proc="fs", vdd=3.0, temp=-40, ven=1.62),
    "fs_3v6_125": dict(base="tt", proc="fs", vdd=3.6, temp=125, ven=1.98),
    "ff_ibias0u8": dict(base="fast", ibias=0.8e-6),
    "ss_ibias1u2": dict(base="slow", ibias=1.2e-6),
}
for _n, _x in CROSSINGS.items():
    CORNERS[_n] = dict(CORNERS[_x["base"]], **{k: v for k, v in _x.items() if k != "base"})

# the EN level of the locked corners at each supply (the 1.8 V domain's +/-10% beside VIN's)
VEN_AT = {3.0: 1.62, 3.3: 1.8, 3.6: 1.98}


def header(corner, seed, c):
    rc = c["rc"]
    par = {"typical": "nom"}.get(rc, rc)
    lines = [f"* block run at {corner}: {c['proc']}, {c['vdd']} V, {c['temp']} C, res/cap {rc}, "
             f"EN {c['ven']} V, IBIAS {c['ibias']:g} A"]
    lines += [f".param MC_MM_SWITCH={1 if seed is not None else 0}", ".param MC_PR_SWITCH=0",
              ".param corner_factor=1", ".param process_mc_factor=1", ".param mismatch_factor=1"]
    inc = [f"continuous/parameters_fet_{c['proc']}.spice",
           f"continuous/parameters_res_{par}.spice",
           f"continuous/parameters_cap_{par}.spice"]
    inc += [f"continuous/models_{m}.spice" for m in ("global", "fet", "bjt", "diodes", "resistors", "capacitors")]
    inc += [f"corners/{c['proc']}.spice", f"corners/{c['proc']}/specialized_cells.spice",
            f"rescap/res_{rc}__cap_{rc}.spice", f"rescap/res_{rc}__cap_{rc}__lin.spice"]
    lines += [f".include {PDK / i}" for i in inc]
    lines.append(f".option seed={seed if seed is not None else 1}")
    lines.append(f".temp {c['temp']}")
    return lines, c


def inline(deck):
    """The deck without its title line, with relative .include paths made absolute."""
    out = []
    text = deck.read_text().splitlines()[1:]
    for line in text:
        m = re.match(r"^(\s*\.include\s+)(\S+)(.*)$", line, re.I)
        if m and not os.path.isabs(m.group(2)):
            line = f"{m.group(1)}{(deck.parent / m.group(2)).resolve()}{m.group(3)}"
        out.append(line)
    return out


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("deck")
    ap.add_argument("--corner", default="tt", choices=CORNERS)
    ap.add_argument("--process", choices=["tt", "ss", "ff", "sf", "fs"])
    ap.add_argument("--vdd", type=float)
    ap.add_argument("--temp", type=float)
    ap.add_argument("--rc", choices=["typical", "low", "high"])
    ap.add_argument("--ibias", type=float)
    ap.add_argument("--ven", type=float)
    ap.add_argument("--param", action="append", default=[])
    ap.add_argument("--seed", type=int)
    a = ap.parse_args()
    deck = pathlib.Path(a.deck).resolve()
    c = dict(CORNERS[a.corner])
    over = {"proc": a.process, "vdd": a.vdd, "temp": a.temp, "rc": a.rc, "ibias": a.ibias,
            "ven": a.ven}
    over = {k: v for k, v in over.items() if v is not None}
    if "vdd" in over and "ven" not in over:
        if over["vdd"] not in VEN_AT:
            ap.error(f"--vdd {over['vdd']} needs --ven (no locked corner gives its EN level)")
        over["ven"] = VEN_AT[over["vdd"]]
    c.update(over)
    lines, c = header(a.corner, a.seed, c)
    body = inline(deck)
    params = {"vdd": c["vdd"], "ven": c["ven"], "ibias": c["ibias"]}
    for p in a.param:
        k, v = p.split("=", 1)
        params[k] = v
    # parameters go after the deck's own defaults, so that they win
    tail = [f".param {k}={v}" for k, v in params.items()]
    end = [i for i, l in enumerate(body) if l.strip().lower() == ".end"]
    if end:
        body = body[:end[-1]] + tail + body[end[-1]:]
    else:
        body += tail + [".end"]
    name = deck.stem + "_" + a.corner + (f"_s{a.seed}" if a.seed is not None else "")
    for k, v in sorted(over.items()):
        name += f"_{k}{v:g}" if isinstance(v, float) else f"_{k}{v}"
    for p in a.param:
        name += "_" + re.sub(r"[^A-Za-z0-9.]+", "", p)
    run = ROOT / "build" / "blocks" / name
    run.mkdir(parents=True, exist_ok=True)
    sp = run / "run.sp"
    sp.write_text("\n".join(lines + [".param vdd={}".format(c["vdd"])] + body) + "\n")
    env = dict(os.environ, RUN_DIR=str(run))
    r = subprocess.run(["ngspice", "-b", str(sp)], cwd=run, env=env,
                       capture_output=True, text=True)
    (run / "run.log").write_text(r.stdout + r.stderr)
    figs = [l for l in r.stdout.splitlines() if re.match(r"^\s*[A-Za-z_][\w.]*\s*=\s*[-+0-9.eE]+\s*$", l)]
    print("\n".join(figs))
    # ngspice's own errors and failed measures, and a deck's own "FAIL: ..." lines (a deck that
    # prints a sentinel figure beside such a line has no figure there)
    bad = [l for l in (r.stdout + r.stderr).splitlines()
           if re.search(r"error|failed|abort", l, re.I) or re.search(r"\bFAIL\b", l)]
    if r.returncode != 0 or bad:
        print(f"run failed ({r.returncode}); see {run}/run.log", file=sys.stderr)
        print("\n".join(bad[:10]), file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
