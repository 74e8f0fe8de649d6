"""A small SPICE flattener: where each kit device of the simulated netlist connects.

It reads the deck as ngspice ran it (following .include), expands X instances of the
project's subcircuits down to kit devices, and names each net as ngspice does in its
vectors (xdut.xcore.xla.n1; ports mapped to the parent's net; 0 is ground).

It reads a schematic hierarchy and a flat extracted netlist alike: an extraction is one
subcircuit whose body holds kit devices as X instances with their parameters (possibly
continued on '+' lines, in any order before or after the model), plain C elements (skipped:
they are not kit devices), and net names such as xla/n1, a_12_34# or k[1], kept as written.
"""
import os
import re
from collections import namedtuple

MOS = re.compile(r"sky130_fd_pr__(?:special_)?([np])fet_", re.I)
MIM = re.compile(r"sky130_fd_pr__cap_mim_m", re.I)
DNW = re.compile(r"sky130_fd_pr__model__parasitic__diode_ps2dn$", re.I)

# kind: 'mos', 'mim' or 'dnw'; nets in the kit's terminal order (d g s b / c0 c1 / a c);
# model: the kit's model name as written (lower case); params: the instance's parameters as
# written (lower-case names, values as strings), for benches that copy or size a device
Device = namedtuple("Device", "kind name nets model params", defaults=(None,))


def polarity(dev):
    """'n' or 'p' for a MOS, None for any other device."""
    m = MOS.search(dev.model) if dev.kind == "mos" else None
    return m.group(1).lower() if m else None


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
        # inline comments: ' $ ...', ' ; ...', and Magic's trailing ' **FLOATING'
        s = re.split(r"\s\$(?:\s|$)|\s;(?:\s|$)|\s\*\*", s)[0].strip()
        s = re.sub(r"\s*=\s*", "=", s)
        if s.startswith("+"):
            if out:
                out[-1] += " " + s[1:].strip()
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


def devices(path, capacitors=False):
    """Flattened kit devices: a list of Device(kind, name, nets, model, params). With
    capacitors, plain C elements too (kind 'c', model 'c', params {'c': value as written}), as
    an extraction writes its wiring capacitance."""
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
            par = dict(t.lower().split("=", 1) for t in e.split() if "=" in t)
            name = tok[0].lower()
            if name.startswith("x"):
                model = tok[-1].lower()
                nets = tok[1:-1]
            elif name.startswith("m") and len(tok) >= 6:
                model = tok[5].lower()
                nets = tok[1:5]
            elif capacitors and name.startswith("c") and len(tok) >= 4:
                found.append(Device("c", prefix + name, [net(n) for n in tok[1:3]], "c", {"c": tok[3]}))
                continue
            else:
                continue  # R, C, V, I ...: not kit devices
            inst = prefix + name
            if model in subckts:
                ports, body = subckts[model]
                if len(ports) != len(nets):
                    raise ValueError(f"{inst}: {len(nets)} nets for {len(ports)} ports of {model}")
                expand(body, inst + ".", {p: net(n) for p, n in zip(ports, nets)})
            elif MOS.search(model):
                if len(nets) != 4:
                    raise ValueError(f"{inst}: a MOS with {len(nets)} terminals")
                found.append(Device("mos", inst, [net(n) for n in nets], model, par))
            elif MIM.search(model):
                found.append(Device("mim", inst, [net(n) for n in nets], model, par))
            elif DNW.search(model):
                found.append(Device("dnw", inst, [net(n) for n in nets], model, par))
    expand(top, "", {})
    return found


def dut_pin(path, pin):
    """The top-level net that the device under test's pin `pin` connects to.

    The DUT is the top-level instance named xdut, or else the only top-level instance of a
    project subcircuit that has such a port. Raises ValueError when there is none or the
    choice is ambiguous, so that a figure built on the rail fails rather than matching nothing."""
    subckts, top = parse(path)
    pin = pin.lower()
    hits = []
    for e in top:
        tok = [t for t in e.split() if "=" not in t]
        name = tok[0].lower()
        if not name.startswith("x") or len(tok) < 3:
            continue
        model = tok[-1].lower()
        if model not in subckts:
            continue
        ports = subckts[model][0]
        if pin not in ports or len(ports) != len(tok) - 2:
            continue
        n = tok[1 + ports.index(pin)].lower()
        hits.append((name, "0" if n in ("0", "gnd") else n))
    dut = [h for h in hits if h[0] == "xdut"]
    if dut:
        return dut[0][1]
    if len({n for _, n in hits}) == 1:
        return hits[0][1]
    if not hits:
        raise ValueError(f"{path}: no top-level instance has a {pin.upper()} pin")
    raise ValueError(f"{path}: {pin.upper()} pins of {', '.join(h[0] for h in hits)} differ and none is xdut")
