"""What a signoff run of mapump left, read once for the README's results table and the datasheet.

The rows (signoff/mapump.limits.toml, then signoff/mapump.toml), their limits, the figures of a
run's spec/values.csv by row, and the cells that the run simulated from their extracted layout.
An input that is missing stops the reader with the command that makes it.
"""
import collections
import csv
import pathlib
import tomllib

ROOT = pathlib.Path(__file__).resolve().parents[1]
CONFIGS = ("signoff/mapump.limits.toml", "signoff/mapump.toml")
SIGNOFF = "`signoff run signoff/mapump.toml` (make signoff)"
Figure = collections.namedtuple("Figure", "corner rest value netlist")


def need(path, command):
    """path, or a stop that names the command that writes it."""
    path = pathlib.Path(path)
    if not path.exists():
        raise SystemExit(f"{path} is missing: it is written by {command}")
    return path


def rows(root=ROOT):
    """The [[spec]] rows, the locked ones first."""
    out = []
    for f in CONFIGS:
        out += tomllib.loads((pathlib.Path(root) / f).read_text()).get("spec", [])
    return out


def corners(root=ROOT):
    """The locked corners, in their file's order."""
    return tomllib.loads((pathlib.Path(root) / CONFIGS[0]).read_text())["corner"]


def library_cells(root=ROOT):
    """The leaf blocks of the whole circuit, as signoff/mapump.toml lists them."""
    return tomllib.loads((pathlib.Path(root) / CONFIGS[1]).read_text())["library"]["cells"]


def limit(r):
    lo, hi = r.get("min"), r.get("max")
    if lo is not None and hi is not None:
        return f"{lo:g} to {hi:g}"
    return f">= {lo:g}" if lo is not None else f"<= {hi:g}"


def values(path):
    """The figures of a values.csv by row: Figure(corner, rest of 'where', value, netlist)."""
    vals = collections.defaultdict(list)
    with open(need(path, SIGNOFF)) as f:
        for r in csv.DictReader(f):
            corner, _, rest = r["where"].partition(" ")
            vals[r["row"]].append(Figure(corner, rest, float(r["value"]), r["netlist"]))
    return vals


def extracted(run_dir):
    """Cells that the run simulated from their extracted layout (netlists/CELL.spice, where the
    others are netlists/CELL.schematic.spice); signoff calls a run "schematic" until every cell
    is drawn, so the tables name the extracted ones."""
    nets = pathlib.Path(run_dir) / "netlists"
    return sorted(f.stem for f in nets.glob("*.spice") if not f.stem.endswith(".schematic"))


def source(got, drawn):
    """What a row's figures come from, as values.csv names it, with the extracted cells."""
    s = ", ".join(sorted({x.netlist for x in got})) or "not built"
    if s == "schematic" and drawn:
        s = "schematic, " + ", ".join(drawn) + " extracted"
    return s
