#!/usr/bin/env python3
"""Delay and edge time of a 5 V inverter against its load.

Inverter: pfet_g5v0d10v5 Wp = 2 Wn over nfet_g5v0d10v5 Wn = 1 .. 32 um, l = 0.5 um, supply VIN,
driven by a 0-VIN pulse with 2 ns edges; loads 50 fF .. 3 pF; at tt, slow and fast.
Delay: input 50% to output 50%; edge: output 10-90% (rise) and 90-10% (fall).
Writes tables/delay_<corner>.csv. The pump's final drivers are not sized here: they are sized
apart per stage against the hold below them (block note "pump_core: head switch, precharge
diode and two antiphase Dickson ladders", section "Drivers").
"""
import numpy as np

import sweep as S

WNS = (1, 2, 4, 8, 16, 32)
LOADS = (50e-15, 100e-15, 200e-15, 500e-15, 1e-12, 2e-12, 3e-12)
L, EDGE = 0.5, 2e-9
CMD = "python3 sizing/delay.py"
T0, PW = 5e-9, 200e-9  # input rises at T0, falls at T0 + PW + EDGE


def deck(cname):
    vdd = S.corner(cname)["vdd"]
    b = [f"Vdd vdd 0 {vdd}", f"Vin in 0 pulse(0 {vdd} {T0} {EDGE} {EDGE} {PW} 1)"]
    for wn in WNS:
        for k, cl in enumerate(LOADS):
            o = f"o{wn}_{k}"
            b += [S.mos(f"p{o}", S.PFET, o, "in", "vdd", "vdd", 2 * wn, L),
                  S.mos(f"n{o}", S.NFET, o, "in", "0", "0", wn, L), f"C{o} {o} 0 {cl:g}"]
    outs = [f"v(o{wn}_{k})" for wn in WNS for k in range(len(LOADS))]
    ctl = ["save v(in) " + " ".join(outs), f"tran 10p {2 * PW + 20e-9:g} 0 20p", "wrdata tran.txt v(in) " + " ".join(outs)]
    return b, ctl, vdd


def cross(t, v, level, after, rising):
    """First time after `after` at which v crosses level in the given direction."""
    s = (v >= level) if rising else (v <= level)
    k = np.flatnonzero(s & (t > after))
    if not len(k) or k[0] == 0:
        return np.nan
    k = k[0]
    return float(np.interp(level, *((v[k - 1:k + 1], t[k - 1:k + 1]) if rising else (v[k:k - 2:-1], t[k:k - 2:-1]))))


def measure(t, vin, v, vdd):
    """tpHL, tpLH, fall (90-10%) and rise (10-90%) times of an output, in seconds."""
    tin_r = cross(t, vin, vdd / 2, 0, True)
    tin_f = cross(t, vin, vdd / 2, T0 + PW, False)
    tphl = cross(t, v, vdd / 2, tin_r, False) - tin_r
    tplh = cross(t, v, vdd / 2, tin_f, True) - tin_f
    tf = cross(t, v, 0.1 * vdd, tin_r, False) - cross(t, v, 0.9 * vdd, tin_r, False)
    tr = cross(t, v, 0.9 * vdd, tin_f, True) - cross(t, v, 0.1 * vdd, tin_f, True)
    return tphl, tplh, tf, tr


def main():
    for c in S.CORNERS:
        b, ctl, vdd = deck(c)
        folder, _ = S.run("delay", c, b, ctl)
        d = S.wrdata(folder / "tran.txt")
        t, vin = d["time"], d["v(in)"]
        rows = []
        for wn in WNS:
            m = np.array([measure(t, vin, d[f"v(o{wn}_{k})"], vdd) for k in range(len(LOADS))])
            rows += [[wn, cl * 1e15] + list(x * 1e9) for cl, x in zip(LOADS, m)]
        S.write_table(f"delay_{c}.csv", ["wn_um", "cload_ff", "tphl_ns", "tplh_ns", "tfall_ns", "trise_ns"], rows, CMD)
        print(f"{c}: delay_{c}.csv, {len(rows)} rows")


if __name__ == "__main__":
    main()
