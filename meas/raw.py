"""Read an ngspice raw file (binary or ascii, real transient data) into numpy arrays."""
import numpy as np


class RawError(Exception):
    pass


def read(path):
    """Return (names, data): lower-case vector names and a dict name -> 1-D array."""
    with open(path, "rb") as f:
        blob = f.read()
    names, npts, nvars, kind, pos = [], None, None, None, 0
    lines_end = None
    # header: text lines up to "Binary:" or "Values:"
    idx = 0
    while True:
        j = blob.find(b"\n", idx)
        if j < 0:
            raise RawError(f"{path}: no data section")
        line = blob[idx:j].decode("latin-1").strip()
        idx = j + 1
        low = line.lower()
        if low.startswith("no. variables:"):
            nvars = int(line.split(":", 1)[1])
        elif low.startswith("no. points:"):
            npts = int(line.split(":", 1)[1])
        elif low.startswith("flags:") and "complex" in low:
            raise RawError(f"{path}: complex data is not a transient")
        elif low.startswith("variables:"):
            for _ in range(nvars):
                j = blob.find(b"\n", idx)
                parts = blob[idx:j].decode("latin-1").split()
                idx = j + 1
                names.append(parts[1].lower())
        elif low.startswith("binary:"):
            kind = "binary"
            break
        elif low.startswith("values:"):
            kind = "ascii"
            break
    if nvars is None or npts is None or len(names) != nvars:
        raise RawError(f"{path}: unreadable header")
    if kind == "binary":
        have = (len(blob) - idx) // 8
        if have < npts * nvars:
            raise RawError(f"{path}: truncated ({have} of {npts * nvars} values)")
        arr = np.frombuffer(blob, dtype="<f8", count=npts * nvars, offset=idx)
        arr = arr.reshape(npts, nvars)
    else:
        toks = blob[idx:].decode("latin-1").split()
        vals, k = [], 0
        for _ in range(npts):
            k += 1  # point index
            vals.append([float(t) for t in toks[k:k + nvars]])
            k += nvars
        arr = np.array(vals)
    data = {n: arr[:, i].copy() for i, n in enumerate(names)}
    return names, data
