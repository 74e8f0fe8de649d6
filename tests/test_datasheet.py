"""Tests of doc/datasheet.py's reading of its inputs (small inputs in tests/cases/datasheet/)."""
import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "doc"))
import datasheet  # noqa: E402
import runs  # noqa: E402

CASES = ROOT / "tests" / "cases" / "datasheet"
NAMES = [c["name"] for c in runs.corners()]


def locked(*names):
    return [r for r in runs.rows() if r["name"] in names]


def test_missing_row_stops_with_the_command():
    vals = runs.values(CASES / "values_no_wake.csv")
    with pytest.raises(SystemExit, match=r"no figure of row wake: rerun `signoff run signoff/mapump.toml`"):
        datasheet.row_figures(locked("sleep_current", "wake"), vals, NAMES)


def test_missing_corner_is_named():
    vals = runs.values(CASES / "values_wake_no_fast.csv")
    with pytest.raises(SystemExit, match=r"row wake at fast iload=0, fast iload=20u"):
        datasheet.row_figures(locked("wake"), vals, NAMES)


def test_worst_is_nearest_to_the_limit():
    vals = runs.values(CASES / "values.csv")
    got = {r["name"]: (x.value, datasheet.where_text(r, x))
           for r, _, x in datasheet.row_figures(locked("vout_mean", "vout_mean_mismatch"), vals, NAMES)}
    assert got["vout_mean"] == (6.22, "fast, iload 20u")  # 0.02 V under 6.24, nearer than 5.80
    assert got["vout_mean_mismatch"] == (5.79, "slow, iload 20u")


def test_missing_values_file_names_the_run():
    with pytest.raises(SystemExit, match=r"missing: it is written by `signoff run signoff/mapump.toml`"):
        runs.values(CASES / "no_such" / "values.csv")


def test_command_log():
    f = datasheet.log_figures(CASES / "command.log")
    assert f["wake_err_pct"] == 4.45 and f["duty_period_us"] == 1000
    with pytest.raises(SystemExit, match=r"prints no duty_0p1_ua, duty_1_ua, duty_10_ua, duty_100_ua"):
        datasheet.log_figures(CASES / "command_no_duty.log")
    with pytest.raises(SystemExit, match=r"model_wake_us printed twice"):
        datasheet.log_figures(CASES / "command_twice.log")


def test_post_log_wake_current():
    f = datasheet.post_figures(CASES / "post_wake.log")
    assert f == {"wake_us": 3.6684, "iin_wake_peak_ma": 13.9, "iin_wake_avg_ma": 0.8123}
    with pytest.raises(SystemExit, match=r"prints no iin_wake_peak_ma: rerun `signoff run"):
        datasheet.post_figures(CASES / "post_no_peak.log")
