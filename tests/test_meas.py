"""Tests of meas/: each figure function on a waveform with a known answer (tests/cases/)."""
import pathlib
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from meas import raw, stress, wave  # noqa: E402
from meas.netlist import devices, dut_pin  # noqa: E402
from meas import post  # noqa: E402
from meas.post import Run, spice_number  # noqa: E402

CASES = ROOT / "tests" / "cases"


def load(name):
    with open(CASES / f"{name}.csv") as f:
        lines = [l for l in f if not l.startswith("#")]
    names = lines[0].strip().split(",")
    arr = np.loadtxt(lines[1:], delimiter=",")
    return {n: arr[:, i] for i, n in enumerate(names)}


def test_sawtooth_mean_ripple_regulated():
    w = load("sawtooth")
    t, v, g = w["t"], w["vout"], w["pump_on"]
    assert wave.vout_mean_v(t, v) == pytest.approx(6.025, abs=2e-3)
    assert wave.ripple_mv(t, v) == pytest.approx(150.0, abs=1.0)
    on, off = wave.pulse_skipping(t, g, 3.3)
    assert on == 5 and off == 5
    assert wave.regulated(t, v, g, 3.3) == 1


def test_regulated_needs_pulse_skipping():
    w = load("sawtooth")
    t, v = w["t"], w["vout"]
    always_on = np.full_like(t, 3.3)
    assert wave.regulated(t, v, always_on, 3.3) == 0


def test_regulated_needs_the_band():
    w = load("sawtooth")
    t, v, g = w["t"], w["vout"], w["pump_on"]
    assert wave.regulated(t, v + 0.3, g, 3.3) == 0


def test_wake_with_overshoot():
    w = load("wake")
    got = wave.wake_us(w["t"], w["en"], 1.8, w["vout"])
    # the same formula as the case, on a fine grid: the last moment outside 5 % of the final mean
    t = np.arange(1e-6, 31e-6, 1e-10)
    v = 6.0 - 3.3 * np.exp(-(t - 1e-6) / 3e-6) + 0.6 * np.exp(-((t - 8e-6) / 1e-6) ** 2)
    tf = t[t >= 21e-6]
    final = np.trapezoid(v[t >= 21e-6], tf) / (tf[-1] - tf[0])
    out = np.abs(v - final) > 0.05 * final
    want = (t[np.nonzero(out)[0][-1]] - 1e-6) * 1e6
    assert got == pytest.approx(want, abs=0.02)
    assert 5.0 < got < 12.0


def test_wake_never_settles_is_an_error():
    w = load("never_settles")
    with pytest.raises(wave.MeasureError, match="never settles"):
        wave.wake_us(w["t"], w["en"], 1.8, w["vout"])


def test_discharge():
    w = load("discharge")
    got = wave.discharge_us(w["t"], w["en"], 1.8, w["vout"])
    want = 0.1 + 0.5 * np.log(6.0 / 0.5)
    assert got == pytest.approx(want, abs=0.01)


def test_discharge_never_reaching_is_an_error():
    w = load("discharge")
    with pytest.raises(wave.MeasureError):
        wave.discharge_us(w["t"], w["en"], 1.8, np.maximum(w["vout"], 0.6))


def test_edge_missing_is_an_error():
    w = load("sawtooth")
    with pytest.raises(wave.MeasureError):
        wave.edge(w["t"], np.zeros_like(w["t"]), 0.9, +1)


def test_mean_current_and_efficiency():
    t = np.linspace(0, 31e-6, 3101)
    i_src = np.full_like(t, -0.15e-3)  # ngspice: a delivering source has negative current
    assert wave.mean_current(t, i_src) == pytest.approx(0.15e-3)
    assert wave.efficiency_pct(6.0, 20e-6, 3.3, 0.15e-3) == pytest.approx(24.24, abs=0.01)
    with pytest.raises(wave.MeasureError):
        wave.efficiency_pct(6.0, 20e-6, 3.3, 0.0)


def test_wake_current_peak_and_mean():
    # 1 mA from 1 us to 3 us with a 10 mA spike at 2 us; EN at 1 us, wake 2 us
    t = np.linspace(0, 5e-6, 5001)
    i_src = np.where((t >= 1e-6) & (t <= 3e-6), -1e-3, -0.01e-3)
    i_src[np.argmin(np.abs(t - 2e-6))] = -10e-3
    pk, avg = wave.wake_current(t, i_src, 1e-6, 2e-6)
    assert pk == pytest.approx(10e-3)
    assert avg == pytest.approx(1e-3, rel=0.01)
    with pytest.raises(wave.MeasureError):
        wave.wake_current(t, i_src, 1e-6, 0.0)


def test_spice_numbers():
    assert spice_number("20u") == pytest.approx(20e-6)
    assert spice_number("0") == 0.0
    assert spice_number("1.5meg") == pytest.approx(1.5e6)
    assert spice_number("3.3") == pytest.approx(3.3)
    with pytest.raises(ValueError):
        spice_number("abc")


def test_netlist_flattening():
    devs = devices(CASES / "netlist_top.sp")
    names = {(d.kind, d.name): d.nets for d in devs}
    assert names[("mos", "xdut.xl.xd1")] == ["xdut.n1", "xdut.n1", "xdut.mid", "xdut.n1"]
    assert names[("dnw", "xdut.xl.xdnw")] == ["0", "xdut.n1"]
    assert names[("mim", "xdut.xc")] == ["out", "xdut.n1"]
    assert len(devs) == 4


def test_stress_worst():
    devs = devices(CASES / "netlist_top.sp")
    n = 4
    data = {"v(out)": np.array([0, 6.0, 6.2, 6.0]), "v(xdut.n1)": np.array([0, 1.0, -0.1, 2.0]),
            "v(xdut.mid)": np.array([0, 4.0, 6.0, 3.0]), "v(in)": np.zeros(n)}
    mask = np.ones(n, bool)
    val, dev, what, i = stress.worst(devs, data, mask, "mos")
    assert dev == "xdut.xl.xd1" and what == "vgs" and val == pytest.approx(6.1) and i == 2
    # the ps2dn on XD1's body net is XD1's own pocket: one pocket, named after the nfet
    assert stress.pockets(devs) == [("xdut.xl.xd1", "0", "xdut.n1")]
    val, dev, _, _ = stress.worst(devs, data, mask, "dnw")
    assert dev == "xdut.xl.xd1" and val == pytest.approx(-0.1)
    val, dev, _, _ = stress.worst(devs, data, mask, "mim")
    assert dev == "xdut.xc" and val == pytest.approx(6.3)


def test_stress_missing_net_is_an_error():
    devs = devices(CASES / "netlist_top.sp")
    with pytest.raises(wave.MeasureError):
        stress.worst(devs, {"v(out)": np.zeros(2)}, np.ones(2, bool), "mos")


def test_raw_ascii_and_binary(tmp_path):
    names = ["time", "v(out)", "i(vvin)"]
    arr = np.array([[0.0, 1.0, -1e-3], [1e-9, 2.0, -2e-3], [2e-9, 3.0, -3e-3]])
    head = ("Title: t\nDate: x\nPlotname: Transient Analysis\nFlags: real\n"
            f"No. Variables: 3\nNo. Points: 3\nVariables:\n"
            + "".join(f"\t{i}\t{n}\tx\n" for i, n in enumerate(names)))
    b = tmp_path / "b.raw"
    b.write_bytes((head + "Binary:\n").encode() + arr.astype("<f8").tobytes())
    a = tmp_path / "a.raw"
    body = "".join(f"{k}\t" + "\n\t".join(f"{x:.9g}" for x in row) + "\n" for k, row in enumerate(arr))
    a.write_text(head + "Values:\n" + body)
    for p in (a, b):
        n, d = raw.read(p)
        assert n == names
        assert np.allclose(d["v(out)"], [1, 2, 3])
    b.write_bytes((head + "Binary:\n").encode() + arr.astype("<f8").tobytes()[:-8])
    with pytest.raises(raw.RawError):
        raw.read(b)


# --- a flat extracted netlist (the form of Magic's ext2spice): pockets and junctions

def test_extracted_flat_netlist():
    path = CASES / "extracted_top.sp"
    devs = devices(path)
    got = {d.name: (d.kind, d.nets) for d in devs}
    assert len(devs) == 7  # six MOS and one MIM; the C elements are not kit devices
    assert got["xdut.x0"] == ("mos", ["vin_sw", "vin_sw", "xdut.xla_n1", "vin_sw"])
    assert got["xdut.x4"] == ("mos", ["xdut.k[1]", "xdut.xla/xf1/m", "vin", "vin"])  # '+' line
    assert got["xdut.x5"] == ("mos", ["0", "xdut.xla/xf1/m", "xdut.k[1]", "0"])
    assert got["xdut.x6"] == ("mim", ["xdut.xla_n1", "xdut.k[1]"])
    assert dut_pin(path, "vin") == "vin"


def test_extracted_pockets():
    devs = devices(CASES / "extracted_top.sp")
    assert sorted(stress.pockets(devs)) == [("xdut.x0", "0", "vin_sw"), ("xdut.x1", "0", "xdut.xla_n1")]
    n = 3
    data = {"v(vin_sw)": np.array([3.3, 3.2, 3.0]), "v(xdut.xla_n1)": np.array([3.0, -0.04, 4.0])}
    val, dev, what, i = stress.worst(devs, data, np.ones(n, bool), "dnw")
    assert (dev, what, i) == ("xdut.x1", "dnw-sub", 1) and val == pytest.approx(-0.04)


def test_junction_figure():
    path = CASES / "extracted_top.sp"
    devs = devices(path)
    vin = dut_pin(path, "vin")
    rail = {d.name for d in stress.rail_bodied(devs, vin)}
    assert rail == {"xdut.x2", "xdut.x3", "xdut.x4", "xdut.x5"}  # not the transfer devices
    n = 3
    data = {"v(vin)": np.full(n, 3.3), "v(pa)": np.array([0, 3.3, 0]),
            "v(vin_sw)": np.full(n, 3.3), "v(vout)": np.full(n, 6.0),
            "v(xdut.xla_n1)": np.array([-1.0, 8.0, 2.0]),  # no rail-bodied device touches it
            "v(xdut.xla/xf1/m)": np.array([3.3, 3.7, 0.0]),
            "v(xdut.k[1])": np.array([0.0, -0.2, 3.3])}
    mask = np.ones(n, bool)
    val, dev, what, i = stress.worst(devs, data, mask, "jn", vin=vin)
    assert (dev, what, i) == ("xdut.x2", "vdb", 1) and val == pytest.approx(0.4)
    data["v(xdut.xla/xf1/m)"] = np.array([3.3, 3.3, 0.0])
    val, dev, what, i = stress.worst(devs, data, mask, "jn", vin=vin)
    assert (dev, what, i) == ("xdut.x5", "vbs", 1) and val == pytest.approx(0.2)


def test_no_pocket_is_an_error():
    devs = devices(CASES / "extracted_no_pocket.sp")
    assert stress.pockets(devs) == []
    data = {"v(pa)": np.zeros(2)}
    with pytest.raises(wave.MeasureError, match="no deep-n-well pocket"):
        stress.worst(devs, data, np.ones(2, bool), "dnw")


def test_no_rail_is_an_error():
    # the schematic case's DUT has no VIN pin: the rail is not guessed
    with pytest.raises(ValueError, match="VIN pin"):
        dut_pin(CASES / "netlist_top.sp", "vin")
    devs = devices(CASES / "extracted_top.sp")
    with pytest.raises(wave.MeasureError):
        stress.worst(devs, {}, np.ones(2, bool), "jn", vin=None)
    pfets = [d for d in devs if d.kind == "mos" and "pfet" in d.model]
    with pytest.raises(wave.MeasureError, match="no MOS has its body on a rail"):
        stress.rail_bodied(pfets, "vin_s")


def _run(path, data, n):
    r = Run.__new__(Run)
    r.netlist, r.devs, r.d, r.t, r.failed = str(path), devices(path), data, np.arange(n) * 1e-9, []
    return r


def test_post_fails_a_run_without_pockets(capsys):
    n = 3
    data = {f"v({x})": np.full(n, 1.0) for x in ("vin", "pa", "k", "xdut.m")}
    r = _run(CASES / "extracted_no_pocket.sp", data, n)
    r.stress(0.0, "test")
    out = capsys.readouterr().out
    assert "vdnw_min_v" in r.failed and "dnw_pockets =" not in out and "vdnw_min_v =" not in out
    assert "vjn_max_v = " in out  # the other figures still print


def test_post_prints_pockets_and_junctions(capsys):
    n = 3
    path = CASES / "extracted_top.sp"
    data = {f"v({x})": np.full(n, 1.0) for x in ("vin", "pa", "vin_sw", "vout", "xdut.xla_n1",
                                                    "xdut.xla/xf1/m", "xdut.k[1]")}
    data["v(vin)"] = np.full(n, 3.3)
    r = _run(path, data, n)
    r.stress(0.0, "test")
    out = capsys.readouterr().out
    assert r.failed == []
    assert "dnw_pockets = 2" in out and "vjn_max_v = 0.0000" in out


def test_junction_figure_by_block():
    path = CASES / "extracted_top.sp"
    devs = devices(path)
    n = 2
    data = {"v(vin)": np.full(n, 3.3), "v(pa)": np.zeros(n), "v(vin_sw)": np.full(n, 3.3),
            "v(vout)": np.full(n, 6.0), "v(xdut.xla_n1)": np.zeros(n),
            "v(xdut.xla/xf1/m)": np.array([3.3, 3.5]), "v(xdut.k[1])": np.zeros(n)}
    got = stress.by_block(devs, data, np.ones(n, bool), "jn", vin="vin")
    assert list(got) == ["xdut.x2", "xdut.x3", "xdut.x4", "xdut.x5"]  # a flat cell: one a device
    assert got["xdut.x2"][0] == pytest.approx(0.2)


# --- the computed points: a run that stops short, and points crowded into bursts

def test_stop_time_of_the_deck(tmp_path):
    assert post.stop_time(CASES / "stop_31u.sp") == pytest.approx(31e-6)
    none = tmp_path / "none.sp"
    none.write_text("* no transient\nR1 a 0 1k\n.end\n")
    with pytest.raises(SystemExit, match="0 transient lines"):
        post.stop_time(none)
    symbolic = tmp_path / "symbolic.sp"
    symbolic.write_text("* a stop time that is not a number\n.control\ntran 0.5n $&ts\n.endc\n.end\n")
    with pytest.raises(SystemExit, match="not a number"):
        post.stop_time(symbolic)


def test_a_run_that_stops_short_is_refused(tmp_path, monkeypatch):
    # the reg bench's raw file as a run that lost its last 10 us would write it
    t = np.arange(0, 21e-6 + 1e-12, 1e-9)
    names = ["time", "v(vout)"]
    head = ("Title: t\nDate: x\nPlotname: Transient Analysis\nFlags: real\n"
            f"No. Variables: 2\nNo. Points: {t.size}\nVariables:\n"
            + "".join(f"\t{i}\t{n}\tx\n" for i, n in enumerate(names)))
    arr = np.column_stack([t, np.full(t.size, 6.0)])
    (tmp_path / "reg.raw").write_bytes((head + "Binary:\n").encode() + arr.astype("<f8").tobytes())
    (tmp_path / "run.sp").write_text((CASES / "stop_31u.sp").read_text())
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(SystemExit, match="stopped short"):
        Run("reg")
    # the same run to its stop time is read
    post.check_stop(np.append(t, 31e-6), 31e-6, "reg.raw")


def test_crowded_points_give_the_wake_of_their_uniform_grid():
    w = load("wake_crowded")
    t, en, v = w["t"], w["en"], w["vout"]
    t0, t1 = t[-1] - 10e-6, t[-1]
    tu, vu = wave.uniform(t, v, 0.0, t1)
    _, eu = wave.uniform(t, en, 0.0, t1)
    assert np.diff(tu) == pytest.approx(wave.GRID)
    # the trend is that of the waveform, not of where its points crowd
    m = t >= t0
    unweighted = np.polyfit(t[m] - t0, v[m], 1)[0] * 10e-6
    assert wave.trend_v(t, v, t0, t1) == pytest.approx(wave.trend_v(tu, vu, t0, t1), abs=1e-4)
    assert abs(unweighted - wave.trend_v(t, v, t0, t1)) > 1e-3
    assert wave.wake_us(t, en, 1.8, v) == pytest.approx(wave.wake_us(tu, eu, 1.8, vu), abs=0.01)
    assert wave.vout_mean_v(t, v) == pytest.approx(wave.vout_mean_v(tu, vu), abs=1e-4)
    assert 80.0 <= wave.ripple_mv(t, v) <= 85.0  # the 80 mV cycle and the ramp's last 4 mV
