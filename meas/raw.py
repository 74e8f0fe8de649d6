"""Read an ngspice raw file (binary or ascii, real transient data) into numpy arrays."""
import numpy as np


class RawError(Exception):
    pass


def _header(f, path):
    """Parse the text header; returns (names, npts, kind) with f left at the data section."""
    names, npts, nvars = [], None, None
    while True:
        line = f.readline()
        if not line:
            raise RawError(f"{path}: no data section")
        text = line.decode("latin-1").strip()
        low = text.lower()
        if low.startswith("no. variables:"):
            nvars = int(text.split(":", 1)[1])
        elif low.startswith("no. points:"):
            npts = int(text.split(":", 1)[1])
        elif low.startswith("flags:") and "complex" in low:
            raise RawError(f"{path}: complex data is not a transient")
        elif low.startswith("variables:"):
            for _ in range(nvars or 0):
                names.append(f.readline().decode("latin-1").split()[1].lower())
        elif low.startswith("binary:"):
            kind = "binary"
            break
        elif low.startswith("values:"):
            kind = "ascii"
            break
    if nvars is None or npts is None or len(names) != nvars:
        raise RawError(f"{path}: unreadable header")
    return names, npts, kind


def read(path):
    """Return (names, data): lower-case vector names and a dict name -> 1-D array.

    The arrays of a binary file are columns of one array read once (a run that writes every
    computed point of a 31 us transient holds gigabytes: nothing is copied)."""
    with open(path, "rb") as f:
        names, npts, kind = _header(f, path)
        nvars = len(names)
        if kind == "binary":
            arr = np.fromfile(f, dtype="<f8", count=npts * nvars)
            if arr.size < npts * nvars:
                raise RawError(f"{path}: truncated ({arr.size} of {npts * nvars} values)")
            arr = arr.reshape(npts, nvars)
        else:
            toks = f.read().decode("latin-1").split()
            vals, k = [], 0
            for _ in range(npts):
                k += 1  # point index
                vals.append([float(t) for t in toks[k:k + nvars]])
                k += nvars
            arr = np.array(vals)
    data = {n: arr[:, i] for i, n in enumerate(names)}
    return names, data
