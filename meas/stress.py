"""Stress figures over every kit device of a run: gate oxide, deep n-well bias, MIM voltage,
forward junction bias of the rail-bodied devices."""
import numpy as np

from .netlist import polarity
from .wave import MeasureError


def _v(data, net, n):
    if net == "0":
        return np.zeros(n)
    key = f"v({net})" if f"v({net})" in data else net
    if key not in data:
        raise MeasureError(f"net {net} is not in the run's saved vectors")
    return data[key]


def pockets(devs):
    """Every deep-n-well pocket of the netlist: a list of (name, substrate net, deep-n-well net).

    A pocket is found from its isolated-body nfet: an nfet whose body is not on VSS (net 0)
    sits in its own p-well, tied with its deep n-well to its anode, so the body net is the
    pocket's deep-n-well node against the substrate (VSS). A ps2dn diode whose cathode is the
    body net of such an nfet is that pocket's junction (counted once, under the nfet's name);
    any other ps2dn diode is a pocket of its own. The schematic has both; Magic's extraction of
    the drawn core has only the nfets (it draws the junction as a plain capacitance)."""
    found, free = [], {}
    for d in devs:
        if d.kind == "mos" and polarity(d) == "n" and d.nets[3] != "0":
            found.append((d.name, "0", d.nets[3]))
            free[d.nets[3]] = free.get(d.nets[3], 0) + 1
    for d in devs:
        if d.kind != "dnw":
            continue
        a, c = d.nets[:2]
        if free.get(c, 0) > 0 and a == "0":
            free[c] -= 1
        else:
            found.append((d.name, a, c))
    return found


def rail_bodied(devs, vin):
    """MOS whose body sits on a rail: nfets with the body on VSS (net 0), pfets with the body on
    vin (the net of the DUT's VIN pin). Isolated-body devices are left out by that connection."""
    if not vin or vin == "0":
        raise MeasureError(f"no VIN rail to judge pfet bodies against (got {vin!r})")
    out = [d for d in devs if d.kind == "mos" and
           ((polarity(d) == "n" and d.nets[3] == "0") or (polarity(d) == "p" and d.nets[3] == vin))]
    if not out:
        raise MeasureError(f"no MOS has its body on a rail (VSS, or VIN = {vin})")
    return out


def worst(devs, data, mask, kind, vin=None):
    """Largest stress of the given kind over the samples in mask: (value, device, what, index).

    mos: max of |Vgs|, |Vgd|, |Vgb|; mim: max |V(c0) - V(c1)|; dnw: min of V(dnw) - V(sub)
    over every pocket (the deep n-well against the substrate; negative is forward);
    jn: max forward bias of a drain or source junction of a rail-bodied MOS (nfet: V(b) - V(d|s),
    pfet: V(d|s) - V(b)), vin naming the VIN rail's net."""
    n = mask.size
    best = None
    if kind == "dnw":
        for name, sub, dnw in pockets(devs):
            y = _v(data, dnw, n)[mask] - _v(data, sub, n)[mask]
            i = int(np.argmin(y))
            if best is None or y[i] < best[0]:
                best = (float(y[i]), name, "dnw-sub", i)
        if best is None:
            raise MeasureError("the netlist has no deep-n-well pocket (no isolated-body nfet, no ps2dn)")
        return best
    if kind == "jn":
        for d in rail_bodied(devs, vin):
            dd, _, s, b = (_v(data, x, n)[mask] for x in d.nets[:4])
            sign = 1.0 if polarity(d) == "n" else -1.0
            for what, y in (("bd", sign * (b - dd)), ("bs", sign * (b - s))):
                i = int(np.argmax(y))
                if best is None or y[i] > best[0]:
                    best = (float(y[i]) + 0.0, d.name, ("vbd" if sign > 0 else "vdb") if what == "bd"
                            else ("vbs" if sign > 0 else "vsb"), i)
        return best
    for d in devs:
        if d.kind != kind:
            continue
        if kind == "mos":
            dd, g, s, b = (_v(data, x, n)[mask] for x in d.nets[:4])
            for what, y in (("vgs", g - s), ("vgd", g - dd), ("vgb", g - b)):
                i = int(np.argmax(np.abs(y)))
                val = float(abs(y[i]))
                if best is None or val > best[0]:
                    best = (val, d.name, what, i)
        elif kind == "mim":
            c0, c1 = (_v(data, x, n)[mask] for x in d.nets[:2])
            y = np.abs(c0 - c1)
            i = int(np.argmax(y))
            if best is None or y[i] > best[0]:
                best = (float(y[i]), d.name, "c0-c1", i)
    if best is None:
        raise MeasureError(f"the netlist has no device of kind {kind}")
    return best


def by_block(devs, data, mask, kind, vin=None, depth=2):
    """worst() over each block of the netlist (the first `depth` levels of the instance name,
    xdut.xck for the clock driver): {block: (value, device, what, index)}. A block without a
    device of the kind is left out."""
    groups = {}
    for d in devs:
        groups.setdefault(".".join(d.name.split(".")[:depth]), []).append(d)
    out = {}
    for blk, ds in sorted(groups.items()):
        try:
            out[blk] = worst(ds, data, mask, kind, vin=vin)
        except MeasureError:
            continue
    return out
