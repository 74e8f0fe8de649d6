#!/usr/bin/env python3
"""The isolated-body transfer device as the pump uses it, against the plain one.

Isolated: nfet_g5v0d10v5 with gate = drain = body = anode, source = cathode, in its own p-well on
its own deep n-well (tied to the anode); the deep n-well to substrate is a ps2dn diode (a = VSS,
c = anode, area (w+10)(l+12) um^2). Plain: the same device with its body at its source (cathode).
l = 0.5 um, w = 5, 10, 20, 40 um, at tt, slow and fast:
- forward: VD at 1 uA .. 2 mA; the share of the current that the body-source junction carries;
- the model's Vt at 10 uA, isolated and plain (the forward body bias lowers it);
- reverse leakage of the isolated device at 6 V (cathode 6 V above anode) and of its deep
  n-well at 6 V;
- small-signal node capacitance with anode and cathode at 3 V: anode (device only), deep n-well
  diode, cathode (each with the other nodes at AC ground).
Writes tables/transfer_<corner>.csv (forward curves) and tables/transfer_summary.csv.
"""
import numpy as np

import sweep as S

WS, L = (5, 10, 20, 40), 0.5
CURRENTS = (1e-6, 2e-6, 5e-6, 10e-6, 20e-6, 50e-6, 100e-6, 200e-6, 500e-6, 1e-3, 2e-3)
CMD = "python3 sizing/transfer.py"


def dnw(name, c, w):
    """The deep n-well to substrate diode of one transfer device (the anode node)."""
    a, p = (w + 10) * (L + 12), 2 * ((w + 10) + (L + 12))
    return f"X{name} 0 {c} sky130_fd_pr__model__parasitic__diode_ps2dn area={a:.4g} perim={p:.4g}"


def deck(cname):
    b, dev = [], S.NFET
    for w in WS:
        # forward, isolated: anode ai swept, drain and body fed through 0 V sources
        b += [f"Vdi{w} ai di{w} 0", f"Vbi{w} ai bi{w} 0", S.mos(f"i{w}", dev, f"di{w}", "ai", "0", f"bi{w}", w, L),
              dnw(f"Di{w}", "ai", w)]
        # forward, plain: body at the source (cathode, 0 V)
        b += [f"Vdp{w} ap dp{w} 0", S.mos(f"p{w}", dev, f"dp{w}", "ap", "0", "0", w, L)]
        # reverse 6 V, isolated: anode 0 V, cathode 6 V; deep n-well at 6 V on its own
        b += [f"Vr{w} kr{w} 0 6", S.mos(f"r{w}", dev, "0", "0", f"kr{w}", "0", w, L),
              f"Vn{w} n{w} 0 6", dnw(f"Dn{w}", f"n{w}", w)]
        # capacitance at 3 V: anode driven (cathode AC ground), cathode driven, deep n-well alone
        b += [f"Vca{w} ca{w} 0 3 ac 1", f"Vcak{w} cak{w} 0 3", S.mos(f"ca{w}", dev, f"ca{w}", f"ca{w}", f"cak{w}", f"ca{w}", w, L),
              f"Vck{w} ck{w} 0 3 ac 1", f"Vcka{w} cka{w} 0 3", S.mos(f"ck{w}", dev, f"cka{w}", f"cka{w}", f"ck{w}", f"cka{w}", w, L),
              f"Vcd{w} cd{w} 0 3 ac 1", dnw(f"Dc{w}", f"cd{w}", w)]
    b += ["Vai ai 0 0", "Vap ap 0 0"]
    vth = lambda k, w: f"@m.x{k}{w}.m{dev}[vth]"
    ctl = ["op"] + [f"print i(Vr{w}) i(Vn{w})" for w in WS]
    ctl += ["save " + " ".join(f"i(Vdi{w}) i(Vbi{w}) {vth('i', w)}" for w in WS), "dc Vai 0 2.5 0.002",
            "wrdata iso.txt " + " ".join(f"i(Vdi{w}) i(Vbi{w}) {vth('i', w)}" for w in WS)]
    ctl += ["save " + " ".join(f"i(Vdp{w}) {vth('p', w)}" for w in WS), "dc Vap 0 5 0.002",
            "wrdata plain.txt " + " ".join(f"i(Vdp{w}) {vth('p', w)}" for w in WS)]
    ctl += ["save all", "ac lin 1 1e6 1e6"]
    for w in WS:
        ctl += [f"let ca{w} = abs(imag(i(Vca{w})))/(2*pi*1e6)", f"let ck{w} = abs(imag(i(Vck{w})))/(2*pi*1e6)",
                f"let cd{w} = abs(imag(i(Vcd{w})))/(2*pi*1e6)", f"print ca{w} ck{w} cd{w}"]
    return b, ctl


def at_current(v, i, target):
    """The voltage at which the (rising) current i reaches target; NaN beyond the sweep."""
    if target > i.max():
        return np.nan
    k = np.argmax(i >= target)
    return float(np.interp(np.log(target), np.log(np.maximum(i[k - 1:k + 1], 1e-30)), v[k - 1:k + 1]))


def main():
    summary = []
    for c in S.CORNERS:
        b, ctl = deck(c)
        folder, out = S.run("transfer", c, b, ctl)
        f = S.figures(out)
        iso, pl = S.wrdata(folder / "iso.txt"), S.wrdata(folder / "plain.txt")
        rows = [[i * 1e6] for i in CURRENTS]
        for w in WS:
            ich, ibd = iso[f"i(Vdi{w})"], iso[f"i(Vbi{w})"]
            itot, va = ich + ibd, iso["v-sweep"]
            ipl, vp = pl[f"i(Vdp{w})"], pl["v-sweep"]
            for r, i in zip(rows, CURRENTS):
                vd = at_current(va, itot, i)
                share = np.interp(vd, va, ibd / np.maximum(itot, 1e-30)) * 100
                r += [vd, share, at_current(vp, ipl, i)]
            vt_i = np.interp(at_current(va, itot, 10e-6), va, iso[f"@m.xi{w}.m{S.NFET}[vth]"])
            vt_p = np.interp(at_current(vp, ipl, 10e-6), vp, pl[f"@m.xp{w}.m{S.NFET}[vth]"])
            vd25 = at_current(va, itot, 25e-6), at_current(vp, ipl, 25e-6)
            summary.append([c, w, vt_p, vt_i, vt_p - vt_i, vd25[1], vd25[0], vd25[1] - vd25[0],
                            abs(f[f"i(vr{w})"]) * 1e9, abs(f[f"i(vn{w})"]) * 1e9,
                            f[f"ca{w}"] * 1e15, f[f"cd{w}"] * 1e15, f[f"ck{w}"] * 1e15])
        head = ["i_ua"] + [f"{k}_w{w}" for w in WS for k in ("vd_iso_v", "body_pct", "vd_plain_v")]
        S.write_table(f"transfer_{c}.csv", head, rows, CMD)
        print(f"{c}: VD isolated (plain) at " + ", ".join(
            f"{i * 1e6:g} uA: " + "/".join(f"{r[1 + 3 * k]:.3f}({r[3 + 3 * k]:.2f})" for k in range(len(WS)))
            for i, r in zip(CURRENTS, rows) if i in (1e-6, 10e-6, 100e-6, 1e-3)) + "  [w=" + "/".join(map(str, WS)) + "]")
    S.write_table("transfer_summary.csv", ["corner", "w_um", "vt_plain_v", "vt_iso_v", "vt_shift_v",
                                           "vd25u_plain_v", "vd25u_iso_v", "vd25u_gain_v", "ileak_rev6_na",
                                           "idnw_6v_na", "c_anode_ff", "c_dnw_ff", "c_cathode_ff"], summary, CMD)
    for r in summary:
        print("  ".join(x if isinstance(x, str) else f"{x:.4g}" for x in r))


if __name__ == "__main__":
    main()
