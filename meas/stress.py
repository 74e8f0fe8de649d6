"""Stress figures over every kit device of a run: gate oxide, deep n-well bias, MIM voltage."""
import numpy as np

from .wave import MeasureError


def _v(data, net, n):
    if net == "0":
        return np.zeros(n)
    key = f"v({net})" if f"v({net})" in data else net
    if key not in data:
        raise MeasureError(f"net {net} is not in the run's saved vectors")
    return data[key]


def worst(devs, data, mask, kind):
    """Largest stress of the given kind over the samples in mask: (value, device, what, index).

    mos: max of |Vgs|, |Vgd|, |Vgb|; mim: max |V(c0) - V(c1)|; dnw: min of V(c) - V(a)
    (the deep n-well against the substrate; negative is forward)."""
    n = mask.size
    best = None
    for k, name, nets in devs:
        if k != kind:
            continue
        if kind == "mos":
            d, g, s, b = (_v(data, x, n)[mask] for x in nets[:4])
            for what, y in (("vgs", g - s), ("vgd", g - d), ("vgb", g - b)):
                i = int(np.argmax(np.abs(y)))
                val = float(abs(y[i]))
                if best is None or val > best[0]:
                    best = (val, name, what, i)
        elif kind == "mim":
            c0, c1 = (_v(data, x, n)[mask] for x in nets[:2])
            y = np.abs(c0 - c1)
            i = int(np.argmax(y))
            if best is None or y[i] > best[0]:
                best = (float(y[i]), name, "c0-c1", i)
        elif kind == "dnw":
            a, c = (_v(data, x, n)[mask] for x in nets[:2])
            y = c - a
            i = int(np.argmin(y))
            if best is None or y[i] < best[0]:
                best = (float(y[i]), name, "dnw-sub", i)
    if best is None:
        raise MeasureError(f"the netlist has no device of kind {kind}")
    return best
