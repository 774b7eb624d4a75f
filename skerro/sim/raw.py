"""Reader for ngspice raw files (binary or ascii, real transient or operating point)."""
from __future__ import annotations

from pathlib import Path

import numpy as np

from ..errors import SkerroError


def read_raw(path: Path) -> dict[str, np.ndarray]:
    """Vectors of the first plot in a raw file, by lower-case name ('time', 'v(x)', 'i(vdd)')."""
    data = Path(path).read_bytes()
    names: list[str] = []
    npts = nvars = 0
    pos = 0
    binary = None
    while pos < len(data):
        end = data.index(b"\n", pos)
        line = data[pos:end].decode("latin-1")
        pos = end + 1
        key, _, val = line.partition(":")
        key = key.strip().lower()
        if key == "flags" and "complex" in val.lower():
            raise SkerroError(f"{path}: complex raw data not handled")
        if key == "no. variables":
            nvars = int(val)
        elif key == "no. points":
            npts = int(val)
        elif key == "variables":
            for _ in range(nvars):
                end = data.index(b"\n", pos)
                f = data[pos:end].decode("latin-1").split()
                pos = end + 1
                names.append(f[1].lower())
        elif key in ("binary", "values"):
            binary = key == "binary"
            break
    if binary is None or not names:
        raise SkerroError(f"{path}: not an ngspice raw file")
    if binary:
        arr = np.frombuffer(data, dtype="<f8", count=npts * nvars, offset=pos)
        if arr.size != npts * nvars:
            raise SkerroError(f"{path}: raw file is truncated")
        arr = arr.reshape(npts, nvars)
    else:
        nums = data[pos:].decode("latin-1").split()
        vals = []
        k = 0
        for _ in range(npts):
            k += 1                      # point index
            vals.append([float(x) for x in nums[k:k + nvars]])
            k += nvars
        arr = np.array(vals).reshape(npts, nvars)
    return {n: arr[:, i].copy() for i, n in enumerate(names)}
