#!/usr/bin/env python3
"""gm/ID tables of the 5 V devices, their constant-current Vt and the kit's mismatch coefficient.

DC sweep of nfet/pfet_g5v0d10v5, w = 10 um, l = 0.5, 1, 2, 4 um, |Vds| = VIN/2, |Vgs| 0..VIN,
body at source, at tt, slow and fast. gm, gds and id are the model's own (@m[...]) values.
Writes tables/gmid_<nfet|pfet>_<corner>.csv (|Vgs| in 0.1 V steps; ID/W in uA/um) and
tables/vt_avt.csv: Vt where |ID| = 100 nA * W/L (at |Vds| = VIN/2), and A_vt read from the
kit (sigma(Vt) of one device = sw_mm_vth0 / sqrt(W L), W and L in um).
"""
import os
import re

import numpy as np

import sweep as S

W, LS = 10.0, (0.5, 1.0, 2.0, 4.0)
CMD = "python3 sizing/gmid.py"


def sweep(dev, cname):
    """|Vgs| (5 mV steps) and per length: |id|, gm, gds."""
    vdd = S.corner(cname)["vdd"]
    if dev == S.NFET:  # source and body at 0, gate swept up
        body = [f"Vd d 0 {vdd / 2}", "Vsg g 0 0"]
        body += [S.mos(f"m{i}", dev, "d", "g", "0", "0", W, l) for i, l in enumerate(LS)]
    else:  # source and body at VIN, gate swept down from VIN: Vsg = v(s) - v(g)
        body = [f"Vs s 0 {vdd}", f"Vd d 0 {vdd / 2}", "Vsg s g 0"]
        body += [S.mos(f"m{i}", dev, "d", "g", "s", "s", W, l) for i, l in enumerate(LS)]
    vec = [f"@m.xm{i}.m{dev}[{p}]" for i in range(len(LS)) for p in ("id", "gm", "gds")]
    folder, _ = S.run(f"gmid_{dev[13:17]}", cname, body,
                      ["save " + " ".join(vec), f"dc Vsg 0 {vdd} 0.005", "wrdata out.txt " + " ".join(vec)])
    d = S.wrdata(folder / "out.txt")
    res = {l: [np.abs(d[vec[3 * i + k]]) for k in range(3)] for i, l in enumerate(LS)}
    return d["v-sweep"], res


def vt_cc(vgs, idd, l):
    """Constant-current threshold: |Vgs| where |ID| = 100 nA * W / L (log interpolation)."""
    target = 100e-9 * W / l
    return float(np.interp(np.log(target), np.log(np.maximum(idd, 1e-18)), vgs))


def avt():
    """sw_mm_vth0_<device> (V um) from the kit's models_global.spice."""
    text = open(os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                             "sky130A/libs.tech/combined/continuous/models_global.spice")).read()
    return {dev: float(re.search(rf"sw_mm_vth0_{dev}\s*=\s*([-+0-9.eE]+)", text).group(1))
            for dev in (S.NFET, S.PFET)}


def main():
    a = avt()
    vt_rows = []
    for dev, short in ((S.NFET, "nfet"), (S.PFET, "pfet")):
        for c in S.CORNERS:
            vgs, res = sweep(dev, c)
            pick = np.arange(0, len(vgs), 20)  # 0.1 V rows
            head, cols = ["vgs_v"], [vgs[pick]]
            for l in LS:
                idd, gm, gds = res[l]
                with np.errstate(divide="ignore", invalid="ignore"):
                    cols += [idd[pick] / W * 1e6, gm[pick] / idd[pick], gm[pick] / gds[pick]]
                head += [f"idw_ua_um_l{l:g}", f"gmid_l{l:g}", f"gmgds_l{l:g}"]
            S.write_table(f"gmid_{short}_{c}.csv", head, np.array(cols).T, CMD)
            vts = [vt_cc(vgs, res[l][0], l) for l in LS]
            vt_rows.append([short, c] + vts + [a[dev] * 1e3, a[dev] * 1e3 * np.sqrt(2)])
            print(f"{short} {c}: Vt(cc) " + " ".join(f"l={l:g}:{v:.3f}" for l, v in zip(LS, vts)))
    S.write_table("vt_avt.csv", ["device", "corner"] + [f"vt_l{l:g}_v" for l in LS]
                  + ["avt_mv_um", "avt_pair_mv_um"], vt_rows, CMD)
    for dev in a:
        print(f"A_vt {dev}: {a[dev] * 1e3:.1f} mV um per device, {a[dev] * 1e3 * 2 ** 0.5:.1f} mV um for a pair")


if __name__ == "__main__":
    main()
