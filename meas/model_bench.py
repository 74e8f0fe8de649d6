"""The model bench (design review R6): block runs give the model its inputs at this corner, the
model runs, and the whole circuit's wake-up at 20 uA runs as transistors at the same corner.

usage (signoff runs it from the project's root, once a corner): python3 -m meas.model_bench

signoff sets SIGNOFF_HEADER (models, temperature, .param vdd ven ibias), SIGNOFF_NETLIST (the
leaf blocks as simulated: the drawn core extracted) and SIGNOFF_DIR (this run's folder). The
decks are benches/model/*.sp; this script copies them into the run folder with the includes
they read (model_inc.spice: header, cells and the top level; the fixture's pin files; the
transfer device, the stage capacitors and the core's probes taken from the netlist), runs each
in ngspice, reads its raw file, writes the model's parameter file, runs the model
(build/model/, `make model`), and prints every figure as 'name = value'. Any failed simulation,
missing vector or unmeasurable figure stops it with a message and exit 1.
"""
import os
import pathlib
import re
import shutil
import subprocess
import sys

import numpy as np

from . import raw, wave
from .netlist import devices, parse
from .post import check_stop, env_number, stop_time

ROOT = pathlib.Path(__file__).resolve().parents[1]
DECKS = ROOT / "benches/model"
MODEL = ROOT / "build/model/Vmapump_model"
F_CLK = 10e6          # the fixture's CLK (benches/fixture.inc)
C_LOAD_PIN = 100e-12  # the specification's load on VOUT
I_LOAD = 20e-6        # the wake-up row's load
T_EN_ON, T_STOP = 1e-6, 31e-6   # as the reg bench
PERIOD = 10e-3        # the duty-cycle table's period: 0.1 % of it (10 us) still covers a wake-up
VD_I = (10e-6, 100e-6)          # the two stage currents of the VD run (vd.sp)


class BenchError(Exception):
    pass


def fail(msg):
    raise BenchError(msg)


def run_deck(d, name):
    """Run one deck in the run folder; return its raw vectors. A non-zero exit, an error
    line in the log, a missing raw file or a transient that stops short of its deck's stop time
    fails the bench."""
    log = d / f"{name}.log"
    r = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=d, stdout=open(log, "w"),
                       stderr=subprocess.STDOUT, timeout=1500)
    text = log.read_text(errors="replace")
    bad = [l for l in text.splitlines()
           if re.search(r"\berror\b|no such vector|fatal|aborted|timestep too small", l, re.I)
           and "warning" not in l.lower()]
    if r.returncode != 0 or bad:
        fail(f"{name}.sp: ngspice exit {r.returncode}" + (f": {bad[0].strip()}" if bad else "")
             + f" (see {log})")
    path = d / f"{name}.raw"
    if not path.exists():
        fail(f"{name}.sp wrote no {path.name} (see {log})")
    _, data = raw.read(str(path))
    path.unlink()
    if "time" in data:  # a transient ends at its deck's stop time, or it stopped short
        try:
            check_stop(data["time"], stop_time(d / f"{name}.sp"), f"{name}.raw")
        except SystemExit as e:
            fail(str(e))
    return data


def vec(data, key, name):
    if key not in data:
        fail(f"{name}: vector {key} is missing")
    return data[key]


def cur(data, src, name):
    for key in (f"i({src})", f"{src}#branch"):
        if key in data:
            return data[key]
    fail(f"{name}: current of {src} is missing")


# ---------------------------------------------------------------- the netlist's own devices

def top_level():
    """spice/mapump.spice without its .include lines: the cells come from SIGNOFF_NETLIST."""
    text = (ROOT / "spice/mapump.spice").read_text().splitlines()
    return "\n".join(l for l in text if not l.lower().startswith(".include")) + "\n"


def core_devices(netlist, d):
    """The pump core's kit devices as simulated, flattened under the instance name xcore."""
    probe = d / "core_flat.sp"
    probe.write_text(f"* flattening probe\n.include {netlist}\nXCORE vin en_hb pa pb vout 0 pump_core\n")
    return devices(str(probe), capacitors=True)


def transfer_device(devs):
    """One ladder transfer device: an nfet of ladder A with gate and body on one terminal (its
    anode) and the other terminal a stage node; D1 (n1 -> n2) where it is found."""
    cands = []
    for dv in devs:
        if dv.kind != "mos" or "nfet" not in dv.model:
            continue
        dr, g, s, b = dv.nets
        if g == b and g in (dr, s) and dr != s and re.search(r"xla[._]n1$", g):
            cands.append(dv)
    if not cands:
        fail("no transfer device of ladder A (an nfet whose gate and body sit on n1) in the netlist")
    return cands[0]


def stage_nodes(devs):
    """Ladder A's stage nodes n1..n3 (tops) and k1..k3 (bottom plates), named as simulated."""
    nets = {n for dv in devs for n in dv.nets}
    out = {}
    for k in (1, 2, 3):
        for kind in ("n", "k"):
            m = [n for n in nets if re.fullmatch(rf"xcore\.xla[._]{kind}{k}", n)]
            if len(m) != 1:
                fail(f"ladder A's node {kind}{k} not found once in the netlist ({m})")
            out[f"{kind}{k}"] = m[0]
    return out


def stage_mims(devs, nodes):
    """Each stage's capacitor as drawn: the MIMs between its top node and bottom plate (a chain
    through plates that hold only MIMs, as the stacked pairs), and the wiring capacitance between
    those plates."""
    mims = [dv for dv in devs if dv.kind == "mim"]
    other = {n for dv in devs if dv.kind in ("mos", "dnw") for n in dv.nets}
    chains = {}
    for k in (1, 2, 3):
        top, bot = nodes[f"n{k}"], nodes[f"k{k}"]
        chain, at, used = [], top, set()
        while at != bot:
            nxt = [m for m in mims if at in m.nets and m.name not in used]
            if len(nxt) != 1:
                fail(f"stage {k}: {len(nxt)} MIMs leave {at} (expected one on the path to {bot})")
            m = nxt[0]
            used.add(m.name)
            chain.append(m)
            at = m.nets[1] if m.nets[0] == at else m.nets[0]
            if at != bot and at in other:
                fail(f"stage {k}: the MIM path reaches {at}, which is not a plate of MIMs only")
            if len(chain) > 4:
                fail(f"stage {k}: no MIM path from {top} to {bot}")
        # the wiring capacitance between the chain's own plates is part of the stage's capacitor
        # (an extraction adds it beside each MIM); to anything else it is Cpar
        plates = {top, bot} | {n for m in chain for n in m.nets}
        chain += [c for c in devs if c.kind == "c" and set(c.nets) <= plates and len(set(c.nets)) == 2]
        chains[k] = chain
    return chains


def params_text(dv):
    return " ".join(f"{k}={v}" for k, v in (dv.params or {}).items())


# ---------------------------------------------------------------- the block runs

def window(t, y, t0, t1):
    m = (t >= t0) & (t <= t1)
    if m.sum() < 10:
        fail(f"too few samples between {t0*1e6:.2f} and {t1*1e6:.2f} us")
    return y[m]


def tmean(t, y, t0, t1):
    """Time-weighted mean over [t0, t1] (ngspice's steps are not uniform)."""
    window(t, y, t0, t1)
    return float(wave.mean(t, y, t0, t1))


def main():
    d = pathlib.Path(os.environ.get("SIGNOFF_DIR") or fail("SIGNOFF_DIR is not set"))
    header = os.environ.get("SIGNOFF_HEADER") or fail("SIGNOFF_HEADER is not set")
    netlist = os.environ.get("SIGNOFF_NETLIST") or fail("SIGNOFF_NETLIST is not set")
    vdd, ven = env_number("SIGNOFF_VDD"), env_number("SIGNOFF_VEN")
    corner = os.environ.get("SIGNOFF_CORNER", "?")
    if not MODEL.exists():
        fail(f"{MODEL} is missing: `make model` builds it")
    d.mkdir(parents=True, exist_ok=True)
    for f in [*DECKS.glob("*.sp"), *DECKS.glob("*.inc")]:
        shutil.copy(f, d / f.name)
    for f in ("pins.inc", "fixture.inc", "ibias.inc", "load.inc"):
        shutil.copy(ROOT / "benches" / f, d / f)
    (d / "model_inc.spice").write_text(
        f"* the corner and the cells as signoff gives them, and the top level without its includes\n"
        f".include {header}\n.include {netlist}\n" + top_level())

    devs = core_devices(netlist, d)
    xd = transfer_device(devs)
    nodes = stage_nodes(devs)
    chains = stage_mims(devs, nodes)
    anode = xd.nets[1]
    cath = xd.nets[0] if xd.nets[2] == anode else xd.nets[2]
    # the device as simulated, with its anode (gate, body and one terminal) on a, cathode on c
    term = {anode: "a", cath: "c"}
    (d / "xfer.spice").write_text(
        f"* {xd.name} of the simulated pump core ({xd.model})\n.subckt xfer a c\n"
        f"XD {' '.join(term[n] for n in xd.nets)} {xd.model} {params_text(xd)}\n.ends xfer\n")
    lines = []
    for k, chain in chains.items():
        lines.append(f".subckt stage{k} t b")
        pin = {nodes[f"n{k}"]: "t", nodes[f"k{k}"]: "b"}
        for m in chain:
            for n in m.nets:
                pin.setdefault(n, f"p{len(pin) - 1}")
        for i, m in enumerate(chain):
            if m.kind == "mim":   # each MIM as drawn, c0 and c1 kept
                lines.append(f"XC{i} {pin[m.nets[0]]} {pin[m.nets[1]]} {m.model} {params_text(m)}")
            else:                 # wiring capacitance between the stage's plates
                lines.append(f"C{i} {pin[m.nets[0]]} {pin[m.nets[1]]} {m.params['c']}")
        lines.append(f".ends stage{k}")
    (d / "stages.spice").write_text("* the stage capacitors of ladder A as simulated\n" + "\n".join(lines) + "\n")
    (d / "probes.spice").write_text(
        "* ladder A's stage nodes, named as in the simulated netlist\n"
        + "".join(f".save v({n})\n" for n in nodes.values()))

    fig = {}

    # VD at two stage currents
    r = run_deck(d, "vd")
    v = vec(r, "v(a)", "vd")
    if len(v) != 2:
        fail(f"vd: {len(v)} points, expected 2")
    fig["vd_v1"], fig["vd_v2"] = float(v[0]), float(v[1])

    # the stage capacitors as drawn
    r = run_deck(d, "cap")
    t = r["time"]
    cs = []
    for k in (1, 2, 3):
        i = cur(r, f"v{k}", "cap")   # into V{k}'s + node: the ramp charging the stage
        cs.append(tmean(t, i, 0.3e-6, 0.9e-6) / 1e6)
    fig.update({f"c_stage{k}": c for k, c in zip((1, 2, 3), cs)})

    # the core open loop at 0 and 40 uA
    core = {}
    for iload in (0.0, 40e-6):
        deck = (d / "core.sp").read_text().replace(".param iload=0", f".param iload={iload:g}")
        deck = deck.replace("write core.raw", f"write core{int(iload*1e6)}.raw")
        name = f"core{int(iload*1e6)}"
        (d / f"{name}.sp").write_text(deck)
        r = run_deck(d, name)
        t = r["time"]
        t0, t1 = t[-1] - 2e-6, t[-1]
        core[iload] = dict(vout=tmean(t, vec(r, "v(vout)", name), t0, t1),
                           iin=-tmean(t, cur(r, "vvin", name), t0, t1))
        if iload == 0:
            sw = {}
            for key, n in nodes.items():
                y = window(t, vec(r, f"v({n})", name), t0, t1)
                sw[key] = float(np.percentile(y, 99.5) - np.percentile(y, 0.5))
            for k in (1, 2, 3):
                if sw[f"n{k}"] <= 0.1:
                    fail(f"{name}: stage {k}'s top node does not swing ({sw[f'n{k}']:.3f} V)")
                fig[f"cpar_ratio_{k}"] = sw[f"k{k}"] / sw[f"n{k}"] - 1
            fig["vclk"] = float(np.mean([sw[f"k{k}"] for k in (1, 2, 3)]))
    fig["core_vout_oc_v"] = core[0.0]["vout"]
    fig["core_rout_kohm"] = (core[0.0]["vout"] - core[40e-6]["vout"]) / 40e-6 / 1e3
    c_stage = float(np.mean(cs))
    # VIN charge per half period at rest, less the ladder's own (Cp Cpar/(Cp+Cpar) Vclk for each
    # of the three bottom plates that rise in a half period, which the model counts itself): what
    # remains is the final drivers' and the clock driver's own switching charge
    q_rest = core[0.0]["iin"] / (2 * F_CLK)
    q_ladder = sum(c * fig["vclk"] * fig[f"cpar_ratio_{k}"] / (1 + fig[f"cpar_ratio_{k}"])
                   for k, c in zip((1, 2, 3), cs))
    fig["q_halfper"] = q_rest - q_ladder
    if fig["q_halfper"] <= 0:
        fail(f"core0: VIN charge at rest {q_rest*1e12:.3f} pC a half period is below the ladder's own")

    # the comparator's thresholds and delay
    r = run_deck(d, "cmp_ramp")
    t, vfb, pon, vin = r["time"], vec(r, "v(vfb)", "cmp_ramp"), vec(r, "v(pump_on)", "cmp_ramp"), vec(r, "v(vin)", "cmp_ramp")
    half = float(np.mean(vin)) / 2
    try:
        tf = wave.edge(t, pon, half, -1, after=3e-6)
        tr = wave.edge(t, pon, half, +1, after=25e-6)
    except wave.MeasureError as e:
        fail(f"cmp_ramp: pump_on does not switch on the ramp: {e}")
    fig["vth_rise"] = float(np.interp(tf, t, vfb))
    fig["vth_fall"] = float(np.interp(tr, t, vfb))
    if not fig["vth_rise"] > fig["vth_fall"]:
        fail(f"cmp_ramp: no hysteresis (rise {fig['vth_rise']:.4f} V, fall {fig['vth_fall']:.4f} V)")
    vc = (fig["vth_rise"] + fig["vth_fall"]) / 2
    (d / "cmp_par.spice").write_text(
        f"* from the ramp run\n.param vc={vc:.6f} vup={fig['vth_rise'] + 0.005:.6f} vdn={fig['vth_fall'] - 0.005:.6f}\n")
    r = run_deck(d, "cmp_step")
    t, pon, vin = r["time"], vec(r, "v(pump_on)", "cmp_step"), vec(r, "v(vin)", "cmp_step")
    half = float(np.mean(vin)) / 2
    try:
        t_off = wave.edge(t, pon, half, -1, after=4e-6) - 4.0005e-6
        t_on = wave.edge(t, pon, half, +1, after=8e-6) - 8.0005e-6
    except wave.MeasureError as e:
        fail(f"cmp_step: pump_on does not follow the 5 mV steps: {e}")
    fig["t_cmp_off"], fig["t_cmp_on"] = t_off, t_on
    fig["t_cmp"] = (t_off + t_on) / 2

    # EN to the first edge of pa
    r = run_deck(d, "ten")
    t = r["time"]
    try:
        t_en0 = wave.edge(t, vec(r, "v(en)", "ten"), ven / 2, +1)
        t_pa = wave.edge(t, vec(r, "v(pa)", "ten"), vdd / 2, +1, after=t_en0)
    except wave.MeasureError as e:
        fail(f"ten: {e}")
    fig["t_en"] = t_pa - t_en0

    # enabled and gated: i_q, the divider, VOUT's own capacitance
    r = run_deck(d, "gated")
    t = r["time"]
    vo, vfb = vec(r, "v(vout)", "gated"), vec(r, "v(xdut.vfb)", "gated")
    pon, ivin, ivf = vec(r, "v(xdut.pump_on)", "gated"), cur(r, "vvin", "gated"), cur(r, "vf", "gated")
    if np.max(window(t, pon, 10e-6, 14e-6)) > vdd / 2:
        fail("gated: pump_on is high with VOUT at 6.3 V")
    # VIN and the IBIAS pin: the chip delivers both (the duty-cycle table counts them together)
    fig["i_q"] = -tmean(t, ivin + cur(r, "vibp", "gated"), 10e-6, 14e-6)
    vo_dc = tmean(t, vo, 10e-6, 14e-6)
    fig["div_ratio"] = tmean(t, vfb, 10e-6, 14e-6) / vo_dc
    i_vout = -tmean(t, ivf, 10e-6, 14e-6)
    fig["r_div"] = vo_dc / i_vout
    i_ramp = -tmean(t, ivf, 14.03e-6, 14.09e-6)
    c_vout = (i_ramp - i_vout) / (0.1 / 100e-9) - C_LOAD_PIN
    if c_vout < 0:
        fail(f"gated: VOUT's capacitance {c_vout*1e12:.2f} pF beyond the 100 pF load is negative")
    fig["c_vout_macro"] = c_vout

    # asleep
    r = run_deck(d, "sleep")
    t = r["time"]
    fig["i_sleep"] = -tmean(t, cur(r, "vvin", "sleep") + cur(r, "vibp", "sleep"), 5e-6, 10e-6)

    # the whole circuit's wake-up at 20 uA, as transistors
    r = run_deck(d, "wake")
    t, en, vout = r["time"], vec(r, "v(en)", "wake"), vec(r, "v(vout)", "wake")
    try:
        sch_wake = wave.wake_us(t, en, ven, vout)
    except wave.MeasureError as e:
        fail(f"wake: {e}")
    grid = np.arange(0, t[-1], 5e-9)
    np.savetxt(d / "wake_sch.csv", np.column_stack([grid, np.interp(grid, t, en), np.interp(grid, t, vout)]),
               delimiter=",", header="t_s,en_v,vout_v", comments="", fmt="%.6g")
    sch_final = wave.vout_mean_v(t, vout)
    sch_iin = wave.mean_current(t, cur(r, "vvin", "wake") + cur(r, "vibp", "wake"))

    # the model
    p = dict(vin=vdd, ven=ven, f_clk=F_CLK, n_stages=3, vclk=fig["vclk"], c_stage=c_stage,
             cpar_ratio_1=fig["cpar_ratio_1"], cpar_ratio_2=fig["cpar_ratio_2"],
             cpar_ratio_3=fig["cpar_ratio_3"], vd_i1=VD_I[0], vd_v1=fig["vd_v1"],
             vd_i2=VD_I[1], vd_v2=fig["vd_v2"], t_en=fig["t_en"], vth_rise=fig["vth_rise"],
             vth_fall=fig["vth_fall"], t_cmp=fig["t_cmp"], div_ratio=fig["div_ratio"],
             r_div=fig["r_div"], c_load=C_LOAD_PIN + fig["c_vout_macro"], i_load=I_LOAD,
             i_q=fig["i_q"], q_halfper=fig["q_halfper"], i_sleep=fig["i_sleep"],
             t_en_on=T_EN_ON, t_stop=T_STOP, period=PERIOD)
    (d / "model.params").write_text(
        f"# mapump model inputs at corner {corner}, from this bench's block runs (meas/model_bench.py)\n"
        + "".join(f"{k} = {v:.9g}\n" for k, v in p.items()))
    trace = d / "wake_model.csv"
    m = subprocess.run([str(MODEL), f"+params={d / 'model.params'}", f"+trace={trace}"],
                       capture_output=True, text=True, timeout=600)
    (d / "model.log").write_text(m.stdout + m.stderr)
    if m.returncode != 0:
        fail(f"the model exited {m.returncode}: {(m.stderr or m.stdout).strip()[-400:]}")
    mfig = {}
    for line in m.stdout.splitlines():
        mm = re.fullmatch(r"\s*([a-z][a-z0-9_]*)\s*=\s*(\S+)\s*", line)
        if mm:
            mfig[mm.group(1)] = float(mm.group(2))
    for key in ("duty_0p1_ua", "duty_1_ua", "duty_10_ua", "duty_100_ua", "duty_period_us"):
        if key not in mfig:
            fail(f"the model printed no {key}")
    tr = np.genfromtxt(trace, delimiter=",", names=True)
    try:
        model_wake = wave.wake_us(tr["t_s"], tr["en_v"], ven, tr["vout_v"])
    except wave.MeasureError as e:
        fail(f"the model's wake-up: {e}")

    # ---------------------------------------------------------------- figures
    out = [
        ("model_wake_us", model_wake, "{:.4f}"),
        ("sch_wake_us", sch_wake, "{:.4f}"),
        ("wake_err_pct", abs(model_wake - sch_wake) / sch_wake * 100, "{:.3f}"),
        ("model_vout_final_v", mfig.get("model_vout_final_v", float("nan")), "{:.4f}"),
        ("sch_vout_final_v", sch_final, "{:.4f}"),
        ("model_iin_reg_ua", mfig.get("model_iin_reg_ua", float("nan")), "{:.3f}"),
        ("sch_iin_reg_ua", sch_iin * 1e6, "{:.3f}"),
        ("model_vout_oc_v", mfig.get("model_vout_oc_v", float("nan")), "{:.4f}"),
        ("core_vout_oc_v", fig["core_vout_oc_v"], "{:.4f}"),
        ("core_rout_kohm", fig["core_rout_kohm"], "{:.3f}"),
        # the model's inputs, in the units of their names
        ("in_vd_10ua_v", fig["vd_v1"], "{:.4f}"),
        ("in_vd_100ua_v", fig["vd_v2"], "{:.4f}"),
        ("in_c_stage_pf", c_stage * 1e12, "{:.4f}"),
        ("in_cpar_ratio_1", fig["cpar_ratio_1"], "{:.4f}"),
        ("in_cpar_ratio_2", fig["cpar_ratio_2"], "{:.4f}"),
        ("in_cpar_ratio_3", fig["cpar_ratio_3"], "{:.4f}"),
        ("in_vclk_v", fig["vclk"], "{:.4f}"),
        ("in_q_halfper_pc", fig["q_halfper"] * 1e12, "{:.4f}"),
        ("in_t_en_us", fig["t_en"] * 1e6, "{:.4f}"),
        ("in_vth_rise_v", fig["vth_rise"], "{:.5f}"),
        ("in_vth_fall_v", fig["vth_fall"], "{:.5f}"),
        ("in_t_cmp_ns", fig["t_cmp"] * 1e9, "{:.2f}"),
        ("in_div_ratio", fig["div_ratio"], "{:.5f}"),
        ("in_r_div_mohm", fig["r_div"] / 1e6, "{:.4f}"),
        ("in_c_vout_macro_pf", fig["c_vout_macro"] * 1e12, "{:.3f}"),
        ("in_i_q_ua", fig["i_q"] * 1e6, "{:.3f}"),
        ("in_i_sleep_na", fig["i_sleep"] * 1e9, "{:.3f}"),
    ]
    out += [(k, mfig[k], "{:.4f}") for k in ("duty_period_us", "duty_0p1_ua", "duty_1_ua", "duty_10_ua", "duty_100_ua")]
    for k in ("model_q_wake_nc", "model_q_discharge_nc"):
        if k in mfig:
            out.append((k, mfig[k], "{:.4f}"))
    for name, val, fmt in out:
        if not np.isfinite(val):
            fail(f"{name} has no value")
        print(f"{name} = " + fmt.format(val))
    print(f"# comparator delay at 5 mV overdrive: off {fig['t_cmp_off']*1e9:.1f} ns, "
          f"on {fig['t_cmp_on']*1e9:.1f} ns; stage capacitors "
          + ", ".join(f"{c*1e12:.3f} pF" for c in cs))
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, subprocess.TimeoutExpired, OSError) as e:
        print(f"model bench: {e}", file=sys.stderr)
        print(f"# model bench failed: {e}")
        sys.exit(1)
