"""Post-script of the reg, off, sleep and rewake benches: figures from the run's raw file.

usage (from the project's root, as signoff runs it): python3 -m meas.post reg|off|sleep|rewake

Reads $SIGNOFF_DIR/<bench>.raw (written by the deck) and the netlist that ran
($SIGNOFF_DIR/run.sp), prints each figure as 'name = value', and deletes the raw file.
The raw file holds every point that ngspice computed (the decks set no output grid), and its
last point must be the deck's stop time (the tran line's TSTOP): a run that stops short (an
output that lost its end) is refused, since its last-10-us window would otherwise be taken
from wherever it stopped.
A figure that does not exist (a wake-up that never settles, say) is not printed: its reason goes
to stderr and to the log as a comment, and signoff fails its row as giving no value. The run's
other figures stand, so that a run in which VOUT never settles still reports that it did not
regulate. A raw file, vector or netlist that is missing stops the script with exit 1, which
voids the whole run.
"""
import os
import re
import sys

import numpy as np

from . import raw, stress, wave
from .netlist import devices, dut_pin

SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}


def spice_number(s):
    m = re.fullmatch(r"\s*([-+]?[0-9.]+(?:e[-+]?\d+)?)(meg|[fpnumkg])?[a-z]*\s*", s.lower())
    if not m:
        raise ValueError(f"not a SPICE number: {s!r}")
    return float(m.group(1)) * SUFFIX.get(m.group(2) or "", 1.0)


def stop_time(netlist):
    """TSTOP of the netlist's transient (`tran TSTEP TSTOP ...` in its control block, or a
    `.tran` card), in s. A netlist with no transient, more than one, or a TSTOP that is not a
    number stops the script."""
    found = []
    with open(netlist) as f:
        for line in f:
            tok = line.split()
            if tok and tok[0].lower() in ("tran", ".tran"):
                found.append(tok)
    if len(found) != 1:
        raise SystemExit(f"post: {netlist} has {len(found)} transient lines, not one")
    tok = found[0]
    if len(tok) < 3:
        raise SystemExit(f"post: {netlist}: a tran line with no stop time: {' '.join(tok)}")
    try:
        return spice_number(tok[2])
    except ValueError:
        raise SystemExit(f"post: {netlist}: the tran line's stop time {tok[2]!r} is not a number")


def check_stop(t, tstop, what):
    """Refuses a run whose last computed point is not the deck's stop time."""
    if t.size < 2 or abs(t[-1] - tstop) > 1e-6 * tstop:
        last = t[-1] * 1e6 if t.size else float("nan")
        raise SystemExit(f"post: {what} ends at {last:.6f} us, not at the deck's stop time "
                         f"{tstop*1e6:.6f} us: the run stopped short")


def env_number(name, default=None):
    v = os.environ.get(name)
    if v is None or v == "":
        if default is None:
            raise SystemExit(f"post: {name} is not set")
        return default
    return spice_number(v)


class Run:
    def __init__(self, bench):
        self.dir = os.environ.get("SIGNOFF_DIR") or os.getcwd()
        self.bench = bench
        path = os.path.join(self.dir, f"{bench}.raw")
        if not os.path.exists(path):
            raise SystemExit(f"post: {path} is missing (the deck did not write it)")
        _, self.d = raw.read(path)
        self.t = self.d["time"]
        self.raw_path = path
        self.netlist = os.path.join(self.dir, "run.sp")
        check_stop(self.t, stop_time(self.netlist), path)
        print(f"# {self.t.size} computed points, the last at {self.t[-1]*1e6:.4f} us")
        self.devs = devices(self.netlist)
        self.failed = []

    def v(self, name):
        key = f"v({name})"
        if key not in self.d:
            raise SystemExit(f"post: vector {key} is not in {self.raw_path}")
        return self.d[key]

    def i(self, source):
        key = f"i({source})" if f"i({source})" in self.d else f"{source}#branch"
        if key not in self.d:
            raise SystemExit(f"post: current of {source} is not in {self.raw_path}")
        return self.d[key]

    def figure(self, name, fn, fmt="{:.6g}"):
        try:
            val = fn()
        except wave.MeasureError as e:
            self.failed.append(name)
            print(f"{name}: no figure: {e}", file=sys.stderr)
            print(f"# {name}: no figure: {e}")
            return None
        print(f"{name} = " + fmt.format(val))
        return val

    def stress(self, t_from, label):
        mask = self.t >= t_from
        pockets = stress.pockets(self.devs)
        if pockets:
            print(f"dnw_pockets = {len(pockets)}")
        try:
            vin = dut_pin(self.netlist, "vin")
        except ValueError as e:
            vin = None
            print(f"# VIN rail not found: {e}")
        for kind, fig, fmt in (("mos", "vox_max_v", "{:.4f}"), ("dnw", "vdnw_min_v", "{:.4f}"),
                               ("mim", "vmim_max_v", "{:.4f}"), ("jn", "vjn_max_v", "{:.4f}")):
            try:
                val, dev, what, i = stress.worst(self.devs, self.d, mask, kind, vin=vin)
            except wave.MeasureError as e:
                self.failed.append(fig)
                print(f"{fig}: no figure: {e}", file=sys.stderr)
                print(f"# {fig}: no figure: {e}")
                continue
            print(f"{fig} = " + fmt.format(val))
            t = self.t[mask][i]
            print(f"# {fig}: worst device {dev} ({what}) at {t*1e6:.3f} us, {label}")
            if kind == "jn":
                blocks = stress.by_block(self.devs, self.d, mask, kind, vin=vin)
                print(f"# {fig} by block: " + ", ".join(
                    f"{b} {v:.4f} ({d.rsplit('.', 1)[-1]} {w})" for b, (v, d, w, _) in blocks.items()))

    def finish(self):
        os.remove(self.raw_path)
        if self.failed:
            print(f"# figures with no value (their rows fail): {', '.join(self.failed)}")
        return 0


def reg():
    r = Run("reg")
    vdd, ven = env_number("SIGNOFF_VDD"), env_number("SIGNOFF_VEN")
    iload = env_number("SIGNOFF_ILOAD", 0.0)
    t, vout = r.t, r.v("vout")
    gate = r.v("xdut.pump_on")
    vm = r.figure("vout_mean_v", lambda: wave.vout_mean_v(t, vout))
    on, off = wave.pulse_skipping(t, gate, vdd)
    print(f"# pulse skipping over the last 10 us: {on} gate-on and {off} gate-off edges of pump_on")
    r.figure("regulated", lambda: wave.regulated(t, vout, gate, vdd), "{:d}")
    r.figure("ripple_mv", lambda: wave.ripple_mv(t, vout), "{:.2f}")
    wake = r.figure("wake_us", lambda: wave.wake_us(t, r.v("en"), ven, vout), "{:.4f}")
    # the wake's VIN current (design review R20), so that the chip's supply can be sized
    if wake is not None:
        pk, avg = wave.wake_current(t, r.i("vvin"), wave.edge(t, r.v("en"), ven / 2, +1), wake * 1e-6)
        print(f"iin_wake_peak_ma = {pk*1e3:.4f}")
        print(f"iin_wake_avg_ma = {avg*1e3:.4f}")
    iin = wave.mean_current(t, r.i("vvin"))
    print(f"iin_ma = {iin*1e3:.6f}")
    vin = wave.vout_mean_v(t, r.v("vin"))
    if iload > 0 and vm is not None:
        r.figure("eff_pct", lambda: wave.efficiency_pct(vm, iload, vin, iin), "{:.3f}")
    # the 0 uA limit cycle (design review R4): mean period of pump_on over the last 10 us
    if on >= 2:
        c = wave.crossings(t[t >= t[-1] - 10e-6], gate[t >= t[-1] - 10e-6], vdd / 2, +1)
        print(f"# limit cycle: {np.mean(np.diff(c))*1e6:.3f} us between bursts")
    t_en = wave.edge(t, r.v("en"), ven / 2, +1)
    r.stress(t_en, "from EN rising")
    return r.finish()


def off():
    r = Run("off")
    ven = env_number("SIGNOFF_VEN")
    t, vout = r.t, r.v("vout")
    r.figure("discharge_us", lambda: wave.discharge_us(t, r.v("en"), ven, vout), "{:.4f}")
    t_off = wave.edge(t, r.v("en"), ven / 2, -1)
    m = t < t_off
    print(f"# VOUT at EN falling: {vout[m][-1]:.4f} V")
    r.stress(t_off, "from EN falling")
    return r.finish()


def sleep():
    r = Run("sleep")
    i_vin = wave.mean_current(r.t, r.i("vvin"), width=5e-6)
    i_pin = wave.mean_current(r.t, r.i("vibp"), width=5e-6)
    print(f"# VIN {i_vin*1e6:.6f} uA, IBIAS pin {i_pin*1e6:.6f} uA "
          f"(the pin at {r.v('ibias')[-1]:.3f} V at the end)")
    print(f"iin_ua = {(i_vin + i_pin)*1e6:.6f}")
    return r.finish()


def rewake():
    """EN falls and rises again (design review R12): regulated over the last 10 us, and the
    stress figures through the whole run from the first EN edge."""
    r = Run("rewake")
    vdd, ven = env_number("SIGNOFF_VDD"), env_number("SIGNOFF_VEN")
    t, vout, en = r.t, r.v("vout"), r.v("en")
    gate = r.v("xdut.pump_on")
    r.figure("vout_mean_v", lambda: wave.vout_mean_v(t, vout))
    on, off = wave.pulse_skipping(t, gate, vdd)
    print(f"# pulse skipping over the last 10 us: {on} gate-on and {off} gate-off edges of pump_on")
    r.figure("regulated", lambda: wave.regulated(t, vout, gate, vdd), "{:d}")
    # the EN sequence as it reached the pin, VOUT at each edge, and pump_on after each rise
    rises = wave.crossings(t, en, ven / 2, +1)
    falls = wave.crossings(t, en, ven / 2, -1)
    for te in sorted(np.concatenate([rises, falls])):
        kind = "rises" if te in rises else "falls"
        print(f"# EN {kind} at {te*1e6:.3f} us: VOUT {np.interp(te, t, vout):.4f} V")
    for k, tr in enumerate(rises):
        tnext = falls[falls > tr][0] if (falls > tr).any() else t[-1]
        c = wave.crossings(t[(t >= tr) & (t <= tnext)], gate[(t >= tr) & (t <= tnext)], vdd / 2, +1)
        what = f"first pump_on at {(c[0]-tr)*1e6:.3f} us after it" if c.size else "no pump_on while EN was high"
        print(f"# EN rise {k+1} ({tr*1e6:.3f} us, high for {(tnext-tr)*1e6:.3f} us): {what}")
    r.stress(wave.edge(t, en, ven / 2, +1), "from the first EN edge")
    return r.finish()


if __name__ == "__main__":
    sys.exit({"reg": reg, "off": off, "sleep": sleep, "rewake": rewake}[sys.argv[1]]())
