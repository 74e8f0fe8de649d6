"""Waveform figures of mapump, one function each, used by every bench and the model alike.

Each function takes a time vector t (s) and one or more sampled waveforms, and returns a
figure in the unit its row prints; where a figure does not exist (a waveform never settles,
an edge never comes) it raises MeasureError with the reason, never a number.

The benches write every point that ngspice computed, and those crowd into the edges. Peaks
(ripple, stress) are taken on the computed points themselves, where the edges are; means are
weighted by time; a fit or a count of samples runs on a uniform grid resampled from the computed
points (GRID), so that it does not move with the simulator's steps.
"""
import numpy as np

VOUT_NOM = 6.0
BAND = 0.04          # vout_mean row: 6.0 V +/- 4 %
SETTLE = 0.05        # wake row: within 5 % of the final mean
WINDOW = 10e-6       # the rows' window: the last 10 us
GRID = 0.5e-9        # uniform grid of fits and sample counts: 20,000 points over the window


class MeasureError(Exception):
    pass


def _window(t, t0, t1):
    """The computed points in [t0, t1]; the window must span at least 3 points of GRID and
    hold at least 2 computed points."""
    m = (t >= t0) & (t <= t1)
    if m.sum() < 2 or (t1 - t0) < 2 * GRID:
        raise MeasureError(f"no window between {t0*1e6:.3f} and {t1*1e6:.3f} us")
    return m


def uniform(t, y, t0, t1, step=GRID):
    """y resampled (linear interpolation between the computed points) on a uniform grid from t0
    to t1: (tu, yu). The run must cover [t0, t1]."""
    if t0 < t[0] or t1 > t[-1]:
        raise MeasureError(f"the run ({t[0]*1e6:.3f} to {t[-1]*1e6:.3f} us) does not cover "
                           f"{t0*1e6:.3f} to {t1*1e6:.3f} us")
    n = int(np.floor((t1 - t0) / step + 1e-9)) + 1
    if n < 3:
        raise MeasureError(f"fewer than 3 grid points between {t0*1e6:.3f} and {t1*1e6:.3f} us")
    tu = t0 + step * np.arange(n)
    return tu, np.interp(tu, t, y)


def trend_v(t, y, t0, t1):
    """Change of y's linear trend over [t0, t1] (V), fitted on the uniform GRID resampled from
    the computed points (an unweighted fit over the computed points would lean towards the
    edges, where they crowd)."""
    tu, yu = uniform(t, y, t0, t1)
    return float(np.polyfit(tu - t0, yu, 1)[0] * (t1 - t0))


def mean(t, y, t0, t1):
    """Time-weighted mean of y over [t0, t1]."""
    m = _window(t, t0, t1)
    return float(np.trapezoid(y[m], t[m]) / (t[m][-1] - t[m][0]))


def last_window(t, width=WINDOW):
    return t[-1] - width, t[-1]


def crossings(t, y, level, direction):
    """Times where y crosses level (+1 rising, -1 falling), linearly interpolated."""
    s = np.sign(y - level)
    s[s == 0] = 1
    idx = np.nonzero(np.diff(s) == 2 * direction)[0]
    out = []
    for i in idx:
        y0, y1 = y[i], y[i + 1]
        out.append(t[i] + (level - y0) * (t[i + 1] - t[i]) / (y1 - y0))
    return np.array(out)


def edge(t, y, level, direction, after=0.0):
    """First crossing of level in the given direction after time `after`."""
    c = crossings(t, y, level, direction)
    c = c[c >= after]
    if c.size == 0:
        word = "rises through" if direction > 0 else "falls through"
        raise MeasureError(f"the waveform never {word} {level:.3g} after {after*1e6:.3f} us")
    return float(c[0])


def ripple_mv(t, vout, width=WINDOW):
    """VOUT peak-to-peak over the last `width`, in mV."""
    m = _window(t, *last_window(t, width))
    return float((vout[m].max() - vout[m].min()) * 1e3)


def vout_mean_v(t, vout, width=WINDOW):
    return mean(t, vout, *last_window(t, width))


def pulse_skipping(t, gate, vhigh, width=WINDOW):
    """Counts of (on, off) transitions of the clock's gate signal in the last window."""
    t0, t1 = last_window(t, width)
    m = (t >= t0) & (t <= t1)
    on = crossings(t[m], gate[m], vhigh / 2, +1).size
    off = crossings(t[m], gate[m], vhigh / 2, -1).size
    return on, off


def regulated(t, vout, gate, vhigh, width=WINDOW):
    """1 when, over the last window, the clock was gated on and off (pulse skipping active)
    and the VOUT mean lies within 6.0 V +/- 4 %; else 0."""
    on, off = pulse_skipping(t, gate, vhigh, width)
    vm = vout_mean_v(t, vout, width)
    return int(on >= 1 and off >= 1 and abs(vm - VOUT_NOM) <= BAND * VOUT_NOM)


def wake_us(t, en, ven, vout, width=WINDOW):
    """EN rising through 50 % to VOUT settled within 5 % of its final mean for good (us).

    The final mean is that of the last `width` (weighted by time). VOUT must be steady there
    (its linear trend over the window under 2 % of the mean, fitted on the uniform GRID
    resampled from the computed points) and inside the band at the end: a waveform that never
    settles raises MeasureError."""
    t_en = edge(t, en, ven / 2, +1)
    t0, t1 = last_window(t, width)
    _window(t, t0, t1)
    final = mean(t, vout, t0, t1)
    if final <= 0:
        raise MeasureError(f"VOUT final mean {final:.3f} V is not positive")
    drift = trend_v(t, vout, t0, t1)
    if abs(drift) > 0.02 * final:
        raise MeasureError(f"VOUT never settles: it moves {drift*1e3:.0f} mV over the last "
                           f"{width*1e6:.0f} us (final mean {final:.3f} V)")
    out = np.abs(vout - final) > SETTLE * final
    out &= t >= t_en
    if out[-1]:
        raise MeasureError("VOUT never settles: it is outside 5 % of its final mean at the end")
    if not out.any():
        return 0.0
    i = np.nonzero(out)[0][-1]
    # interpolate the moment of the last exit into the band
    lvl = final * (1 + SETTLE) if vout[i] > final else final * (1 - SETTLE)
    ti = t[i] + (lvl - vout[i]) * (t[i + 1] - t[i]) / (vout[i + 1] - vout[i])
    return float((ti - t_en) * 1e6)


def discharge_us(t, en, ven, vout, level=0.5):
    """EN falling through 50 % to VOUT below `level` for good (us)."""
    t_en = edge(t, en, ven / 2, -1)
    after = t >= t_en
    above = (vout > level) & after
    if above[-1]:
        raise MeasureError(f"VOUT is still above {level} V at the end of the run")
    if not above.any():
        return 0.0
    i = np.nonzero(above)[0][-1]
    ti = t[i] + (level - vout[i]) * (t[i + 1] - t[i]) / (vout[i + 1] - vout[i])
    return float((ti - t_en) * 1e6)


def mean_current(t, i_source, width=WINDOW):
    """Mean current delivered by a supply over the last window (A), from ngspice's branch
    current of its voltage source (negative when the source delivers)."""
    return -mean(t, i_source, *last_window(t, width))


def wake_current(t, i_source, t_en, wake_s):
    """The supply's current through the wake-up, from EN rising (t_en) to VOUT settled
    (t_en + wake_s): (peak, mean) in A, delivered current positive (ngspice's branch current of
    the supply's voltage source, as in mean_current). The peak is that of the computed points."""
    if wake_s <= 0:
        raise MeasureError(f"no wake-up interval (wake {wake_s*1e6:.3f} us)")
    m = _window(t, t_en, t_en + wake_s)
    return float(-i_source[m].min()), -mean(t, i_source, t_en, t_en + wake_s)


def efficiency_pct(vout_mean, iload, vin_mean, iin):
    if iin <= 0:
        raise MeasureError(f"input current {iin:.3g} A is not positive")
    return float(100.0 * vout_mean * iload / (vin_mean * iin))
