"""Tests of the real-number model alone (model/, built by `make model`), on the parameter set
tests/cases/model_params.txt (hand-written, near the typical corner) and variants of it.

Cp in the specification's dV = Vclk Cp/(Cp+Cpar) - Io/(f (Cp+Cpar)) is one stage of both
half-ladders together, 2 c_stage: each of the two antiphase half-ladders carries half of Io, so
the droop a stage is Io / (f 2 c_stage (1 + cpar_ratio)).
"""
import math
import pathlib
import subprocess
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from meas import wave  # noqa: E402

CASES = ROOT / "tests" / "cases"
MODEL = ROOT / "build" / "model" / "Vmapump_model"
N = 3


def read_params(path):
    p = {}
    for line in path.read_text().splitlines():
        line = line.split("#")[0].strip()
        if line:
            k, v = line.split("=")
            p[k.strip()] = float(v)
    return p


BASE = read_params(CASES / "model_params.txt")

# thresholds that never stop the pump, no divider current, constant VD: the open ladder at rest
OPEN = dict(vth_rise=100.0, vth_fall=99.0, r_div=1e15, vd_v2=BASE["vd_v1"], t_stop=150e-6,
            period=1e-4)


@pytest.fixture(scope="session")
def model():
    r = subprocess.run(["make", "model"], cwd=ROOT, capture_output=True, text=True, timeout=300)
    if r.returncode != 0 or not MODEL.is_file():
        pytest.fail(f"make model failed:\n{r.stdout}\n{r.stderr}")
    return MODEL


def write_params(path, p):
    path.write_text("".join(f"{k} = {v!r}\n" for k, v in p.items()))
    return path


def run(model, tmp_path, trace=False, **over):
    """Runs the model on BASE with `over` and returns its figures (and the trace's columns)."""
    p = dict(BASE)
    p.update(over)
    pf = write_params(tmp_path / "params.txt", p)
    args = [str(model), f"+params={pf}"]
    if trace:
        args.append(f"+trace={tmp_path / 'wake.csv'}")
    r = subprocess.run(args, capture_output=True, text=True, timeout=60)
    assert r.returncode == 0, r.stderr
    fig = {}
    for line in r.stdout.splitlines():
        if " = " in line:
            k, v = line.split(" = ")
            fig[k] = float(v)
    if not trace:
        return fig
    with open(tmp_path / "wake.csv") as f:
        header = f.readline().strip()
    assert header == "t_s,en_v,vout_v,pump_on,iin_a"
    arr = np.loadtxt(tmp_path / "wake.csv", delimiter=",", skiprows=1)
    return fig, {n: arr[:, i] for i, n in enumerate(header.split(","))}


def closed_form(p, io, vd):
    """(VIN - VD) + sum_k (dV_k - VD), dV_k = Vclk/(1 + r_k) - Io/(f 2 c_stage (1 + r_k))."""
    dv = [p["vclk"] / (1 + r) - io / (p["f_clk"] * 2 * p["c_stage"] * (1 + r))
          for r in (p["cpar_ratio_1"], p["cpar_ratio_2"], p["cpar_ratio_3"])]
    return (p["vin"] - vd) + sum(d - vd for d in dv)


def vd_end(p, io, inv_c):
    """The drop at which a transfer ends under the exponential law through the two measured
    points, I(V) = vd_i1 exp((V - vd_v1)/a), when it moves Q = Io/(2 f) a half period into
    C_eff = 1/inv_c over t_half = 1/(2 f): the fixed point of
    VD = vd_v1 - a ln(exp(-(VD + Q inv_c - vd_v1)/a) + vd_i1 t_half inv_c / a)."""
    a = (p["vd_v2"] - p["vd_v1"]) / math.log(p["vd_i2"] / p["vd_i1"])
    q, th = io / (2 * p["f_clk"]), 1 / (2 * p["f_clk"])
    vd = p["vd_v1"]
    for _ in range(200):
        vd = p["vd_v1"] - a * math.log(math.exp(-(vd + q * inv_c - p["vd_v1"]) / a)
                                       + p["vd_i1"] * th * inv_c / a)
    return vd


def test_unloaded_rest_level(model, tmp_path):
    p = dict(BASE, **OPEN, i_load=0.0)
    fig = run(model, tmp_path, **OPEN, i_load=0.0)
    want = closed_form(p, 0.0, p["vd_v1"])  # 2.75 + 3 (3.0 - 0.55) = 10.10 V
    # within 1 %: a lost stage would give 7.65 V (-24 %), VD counted twice a stage 8.45 V (-16 %),
    # Cpar/Cp doubled 9.35 V (-7 %), the plates' full Vclk without the Cpar divider 11.0 V (+9 %)
    assert fig["model_vout_final_v"] == pytest.approx(want, rel=0.01)
    assert fig["model_vout_oc_v"] == pytest.approx(want, rel=1e-5)


@pytest.mark.parametrize("vd_curve", [False, True], ids=["vd_constant", "vd_at_stage_current"])
def test_loaded_droop(model, tmp_path, vd_curve):
    io = 20e-6
    over = dict(OPEN, i_load=io)
    if vd_curve:
        over["vd_v2"] = BASE["vd_v2"]
    p = dict(BASE, **over)
    fig = run(model, tmp_path, **over)
    if vd_curve:
        # each device's drop at the end of its half period (ladder.sv, "Drop"): D0 from the stiff
        # VIN into C_1, D1 and D2 between two stage nodes, D3 into C_3 and c_load
        c = [p["c_stage"] * (1 + p[f"cpar_ratio_{k}"]) for k in (1, 2, 3)]
        inv = [1 / c[0], 1 / c[0] + 1 / c[1], 1 / c[1] + 1 / c[2], 1 / c[2] + 1 / p["c_load"]]
        vds = [vd_end(p, io, x) for x in inv]
        # (VIN - VD0) + sum_k (dV_k - VD_k): the closed form with each device's own VD
        want = closed_form(p, io, 0.0) - sum(vds)  # 8.94 V (VD 0.54-0.59 V)
    else:
        want = closed_form(p, io, p["vd_v1"])  # 8.81 V at VD = 0.55 V
    # within 2 %: the droop with one half-ladder's c_stage as the spec's Cp (twice the droop)
    # gives 7.72 V (-12 %), no droop 9.90 V (+12 %); the mean sits ~5 mV (half the 10 mV
    # sawtooth Io/(2 f c_load)) under the closed form's level right after each packet
    assert fig["model_vout_final_v"] == pytest.approx(want, rel=0.02)


def test_vin_current_at_rest(model, tmp_path):
    """The charge account at rest: per period each half-ladder's D0 takes Q = Io/(2 f), each of
    its three plates Cp Vclk Cpar_k/(Cp+Cpar_k) at its rise and Q Cp/(Cp+Cpar_k) while high;
    the drivers q_halfper a half period; i_q all along:
    Iin = Io (1 + sum_k a_k) + 2 f Cp Vclk sum_k (1 - a_k) + 2 f q_halfper + i_q,
    a_k = 1/(1 + cpar_ratio_k) ((n+1) Io + ... only at Cpar = 0)."""
    io = 20e-6
    over = dict(OPEN, i_load=io, cpar_ratio_2=0.15, cpar_ratio_3=0.2)
    p = dict(BASE, **over)
    fig = run(model, tmp_path, **over)
    a = [1 / (1 + p[f"cpar_ratio_{k}"]) for k in (1, 2, 3)]
    f = p["f_clk"]
    want = (io * (1 + sum(a)) + 2 * f * p["c_stage"] * p["vclk"] * sum(1 - x for x in a)
            + 2 * f * p["q_halfper"] + p["i_q"])
    assert fig["model_iin_reg_ua"] == pytest.approx(want * 1e6, rel=0.01)
    assert fig["model_vout_final_v"] == pytest.approx(closed_form(p, io, p["vd_v1"]), rel=0.02)


def test_regulation(model, tmp_path):
    p = BASE
    fig, w = run(model, tmp_path, trace=True)
    t, v, g = w["t_s"], w["vout_v"], w["pump_on"]
    v_hi = p["vth_rise"] / p["div_ratio"]
    v_lo = p["vth_fall"] / p["div_ratio"]
    # ripple bound: after vfb passes vth_rise the clock still pumps for the edges within t_cmp,
    # at most ceil(t_cmp / t_half) packets after the one that crossed, each at most
    # (Vout_oc - V_lo) C_3 / c_load; below vth_fall VOUT falls for at most t_cmp + 2 t_half at
    # (i_load + VOUT/r_div) / c_load before a packet comes
    t_half = 1 / (2 * p["f_clk"])
    c3 = p["c_stage"] * (1 + p["cpar_ratio_3"])
    packet = (fig["model_vout_oc_v"] - v_lo) * c3 / p["c_load"]
    over = (math.ceil(p["t_cmp"] / t_half) + 1) * packet
    under = (p["i_load"] + v_hi / p["r_div"]) * (p["t_cmp"] + 2 * t_half) / p["c_load"]
    last = t >= t[-1] - 10e-6
    assert v[last].max() <= v_hi + over
    assert v[last].min() >= v_lo - under
    assert v_lo - under <= fig["model_vout_final_v"] <= v_hi + over
    # pulse skipping in the window, and the trace's figures agree with the printed ones
    on, off = wave.pulse_skipping(t, g, 1.0)
    assert on >= 1 and off >= 1
    assert wave.vout_mean_v(t, v) == pytest.approx(fig["model_vout_final_v"], abs=2e-3)
    assert wave.mean_current(t, -w["iin_a"]) == pytest.approx(fig["model_iin_reg_ua"] * 1e-6,
                                                               rel=0.01)
    # the trace's form: a row every 5 ns from 0 to t_stop, EN 0 before t_en_on and ven after
    assert t[0] == 0 and t[-1] == pytest.approx(p["t_stop"], abs=1e-12)
    assert np.allclose(np.diff(t), 5e-9, rtol=0, atol=1e-13)
    assert np.all(w["en_v"][t < p["t_en_on"] - 1e-12] == 0)
    assert np.all(w["en_v"][t > p["t_en_on"] + 1e-12] == p["ven"])
    assert np.all(v[t < p["t_en_on"] - 1e-12] == 0)
    # the wake that the model bench takes from it, from the precharge level VIN - VD
    i0 = np.searchsorted(t, p["t_en_on"])
    assert v[i0] == pytest.approx(p["vin"] - p["vd_v1"], abs=1e-9)
    wake = wave.wake_us(t, w["en_v"], p["ven"], v)
    assert p["t_en"] * 1e6 < wake < 20.0


def test_duty_table(model, tmp_path):
    p = BASE
    fig = run(model, tmp_path)
    duty = [fig[k] for k in ("duty_0p1_ua", "duty_1_ua", "duty_10_ua", "duty_100_ua")]
    assert fig["duty_period_us"] == pytest.approx(p["period"] * 1e6)
    assert all(a < b for a, b in zip(duty, duty[1:]))
    assert duty[0] > p["i_sleep"] * 1e6
    # an on-time long against the wake costs the wake's extra charge plus regulation's current
    # (regulation's current from one 10 us window: within 3 %)
    for d, got in ((0.1, duty[2]), (1.0, duty[3])):
        want = (fig["model_q_wake_nc"] * 1e-9 + fig["model_iin_reg_ua"] * 1e-6 * d * p["period"]
                + p["i_sleep"] * (1 - d) * p["period"]) / p["period"]
        assert got == pytest.approx(want * 1e6, rel=0.03)
    # the discharge throws away c_load VOUT and the stage nodes' charge (a few percent more)
    assert 1.0 < fig["model_q_discharge_nc"] / (p["c_load"] * fig["model_vout_final_v"] * 1e9) < 1.3


def run_bad(model, tmp_path, text, name="params.txt"):
    pf = tmp_path / name
    if text is not None:
        pf.write_text(text)
    r = subprocess.run([str(model), f"+params={pf}"], capture_output=True, text=True, timeout=60)
    return pf, r


def base_text(**over):
    p = dict(BASE)
    p.update(over)
    return "".join(f"{k} = {v!r}\n" for k, v in p.items())


def test_missing_file(model, tmp_path):
    pf, r = run_bad(model, tmp_path, None, name="absent.txt")
    assert r.returncode != 0
    assert f"model: {pf}:0: cannot open the parameter file" in r.stderr


def test_no_params_plusarg(model):
    r = subprocess.run([str(model)], capture_output=True, text=True, timeout=60)
    assert r.returncode != 0
    assert "model: (none):0: no +params=<file> given" in r.stderr


@pytest.mark.parametrize("line, what", [
    ("vclk 3.3", "expected `name = value`"),
    ("vclk = 3.3p", "is not a plain float"),
    ("vclk = 3,3", "is not a plain float"),
    ("vclk = ", "expected `name = value`"),
    ("Vclk = 3.3", "is not a key name"),
], ids=["no_equals", "unit_suffix", "comma", "no_value", "upper_case"])
def test_garbled_line(model, tmp_path, line, what):
    lines = base_text().splitlines()
    i = next(n for n, l in enumerate(lines) if l.startswith("vclk ="))
    lines[i] = line
    pf, r = run_bad(model, tmp_path, "\n".join(lines) + "\n")
    assert r.returncode != 0
    assert f"model: {pf}:{i + 1}: " in r.stderr and what in r.stderr


def test_missing_key(model, tmp_path):
    text = "".join(l + "\n" for l in base_text().splitlines() if not l.startswith("t_cmp ="))
    pf, r = run_bad(model, tmp_path, text)
    assert r.returncode != 0
    n = len(text.splitlines())
    assert f"model: {pf}:{n}: missing key `t_cmp`" in r.stderr


@pytest.mark.parametrize("text, key, what", [
    (base_text() + "vin = 3.0\n", "vin", "repeated"),
    (base_text() + "vdd = 3.0\n", "vdd", "unknown key"),
    (base_text(c_load=0.0), "c_load", "must be positive"),
    (base_text(i_load=-1e-6), "i_load", "must not be negative"),
    (base_text(n_stages=4.0), "n_stages", "n_stages must be 3"),
], ids=["repeated", "unknown", "zero_c_load", "negative_load", "four_stages"])
def test_bad_value(model, tmp_path, text, key, what):
    pf, r = run_bad(model, tmp_path, text)
    assert r.returncode != 0
    lines = text.splitlines()
    n = max(i for i, l in enumerate(lines) if l.startswith(f"{key} =")) + 1
    assert f"model: {pf}:{n}: " in r.stderr and what in r.stderr


def test_comments_and_blank_lines(model, tmp_path):
    text = "# a header\n\n" + "".join(f"{l}   # note\n" for l in base_text().splitlines()) + "\n"
    pf, r = run_bad(model, tmp_path, text)
    assert r.returncode == 0, r.stderr
    assert "model_vout_final_v = " in r.stdout
