"""A small SPICE flattener: where each kit device of the simulated netlist connects.

It reads the deck as ngspice ran it (following .include), expands X instances of the
project's subcircuits down to kit devices, and names each net as ngspice does in its
vectors (xdut.xcore.xla.n1; ports mapped to the parent's net; 0 is ground).
"""
import os
import re

MOS = re.compile(r"sky130_fd_pr__[np]fet_", re.I)
MIM = re.compile(r"sky130_fd_pr__cap_mim_m", re.I)
DNW = re.compile(r"sky130_fd_pr__model__parasitic__diode_ps2dn$", re.I)


def _lines(path, seen=None):
    """Logical lines (continuations joined, comments dropped) with includes followed."""
    seen = seen or set()
    path = os.path.abspath(path)
    if path in seen:
        return []
    seen.add(path)
    out = []
    with open(path, encoding="latin-1") as f:
        raw = f.read().splitlines()
    for line in raw:
        s = line.strip()
        if not s or s.startswith("*"):
            continue
        s = re.split(r"\s\$\s|\s;\s", s)[0].strip()
        if s.startswith("+") and out:
            out[-1] += " " + s[1:]
            continue
        m = re.match(r"\.include\s+['\"]?([^'\"\s]+)", s, re.I)
        if m:
            inc = m.group(1)
            if not os.path.isabs(inc):
                inc = os.path.join(os.path.dirname(path), inc)
            if "/pdk/" in inc or "sky130A/libs.tech" in inc:
                continue  # the kit's models: devices, not the design
            out.extend(_lines(inc, seen))
            continue
        out.append(s)
    return out


def parse(path):
    """Return (subckts, top): subckts name -> (ports, element lines); top element lines."""
    subckts, top, cur = {}, [], None
    in_control = False
    for s in _lines(path):
        low = s.lower()
        if low.startswith(".control"):
            in_control = True
            continue
        if low.startswith(".endc"):
            in_control = False
            continue
        if in_control:
            continue
        if low.startswith(".subckt"):
            tok = s.split()
            ports = [t for t in tok[2:] if "=" not in t]
            cur = tok[1].lower()
            subckts[cur] = ([p.lower() for p in ports], [])
            continue
        if low.startswith(".ends"):
            cur = None
            continue
        if low.startswith("."):
            continue
        (subckts[cur][1] if cur else top).append(s)
    return subckts, top


def devices(path):
    """Flattened kit devices: list of (kind, name, nets) with kind 'mos', 'mim' or 'dnw';
    nets in the kit's terminal order (d g s b / c0 c1 / a c)."""
    subckts, top = parse(path)
    found = []

    def expand(elems, prefix, netmap):
        def net(n):
            n = n.lower()
            if n in ("0", "gnd"):
                return "0"
            if n in netmap:
                return netmap[n]
            return prefix + n
        for e in elems:
            tok = [t for t in e.split() if "=" not in t]
            name = tok[0].lower()
            if not name.startswith("x"):
                continue
            model = tok[-1].lower()
            nets = tok[1:-1]
            inst = prefix + name
            if model in subckts:
                ports, body = subckts[model]
                if len(ports) != len(nets):
                    raise ValueError(f"{inst}: {len(nets)} nets for {len(ports)} ports of {model}")
                expand(body, inst + ".", {p: net(n) for p, n in zip(ports, nets)})
            elif MOS.search(model):
                found.append(("mos", inst, [net(n) for n in nets]))
            elif MIM.search(model):
                found.append(("mim", inst, [net(n) for n in nets]))
            elif DNW.search(model):
                found.append(("dnw", inst, [net(n) for n in nets]))
    expand(top, "", {})
    return found
