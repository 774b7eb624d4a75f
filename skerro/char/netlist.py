"""Which netlist a cell is characterised from.

Skerro cells: the extracted netlist (skerro.flow.pex, klayout-pex 2.5D RC) --
the layout's devices with their wiring R and C, resistors below R_MERGE merged.  The schematic CDL (M devices
turned into the X instances the kit's models need) is kept as a second source
for comparisons (`SKERRO_CHAR_NETLIST=cdl`), never for the committed Liberty.
Kit cells (for the comparison with the kit's own Liberty): the kit's
sg13g2_stdcell.spice, read where it is.
"""
from __future__ import annotations

import os
import re
from dataclasses import dataclass
from pathlib import Path

from .. import BUILD_DIR, CELLS_DIR
from ..errors import SkerroError

SOURCES = ("pex", "cdl")


@dataclass(frozen=True)
class CellNetlist:
    path: Path        # file holding the subckt
    subckt: str
    ports: tuple      # port order of the subckt
    source: str       # 'pex' | 'cdl' | 'kit'


def source() -> str:
    s = os.environ.get("SKERRO_CHAR_NETLIST", "pex")
    if s not in SOURCES:
        raise SkerroError(f"SKERRO_CHAR_NETLIST={s}: expected one of {', '.join(SOURCES)}")
    return s


def subckt_ports(text: str, name: str) -> tuple:
    """Ports of `.subckt name ...` (continuation lines joined)."""
    lines = []
    for raw in text.splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:]
        else:
            lines.append(raw)
    for ln in lines:
        t = ln.split()
        if len(t) >= 2 and t[0].lower() == ".subckt" and t[1].lower() == name.lower():
            return tuple(p for p in t[2:] if "=" not in p)
    raise SkerroError(f"no subcircuit {name} in the netlist")


def cdl_to_spice(cdl: str) -> str:
    """CDL (M devices, *.PININFO) -> simulation form (X devices; the kit's MOS are subckts)."""
    out = []
    for ln in cdl.splitlines():
        if re.match(r"^[Mm]", ln):
            out.append("X" + ln)
        elif ln.startswith("*."):
            continue
        else:
            out.append(ln)
    return "\n".join(out) + "\n"


# Extracted resistors below this are merged (their two nodes made one): contacts,
# vias, straps and short poly lines.  The largest extracted resistor of any cell
# is 144 ohm (a poly gate line in skr_dor8_ck); almost all are 10-60 ohm.  Every
# resistor is a matrix node, and the PSP devices are evaluated at every node's
# Newton step: merging those below 50 ohm halved the characterisation time
# (skr_dor8_sfld A0->X 4.1 -> 2.2 s, skr_cntbit_x1 setup 23 -> 14 s) and
# made skr_dor8_sfld's A0->X delays 0.2-2.4 % shorter (docs/char.md).
R_MERGE = 50.0


def merge_small_resistors(text: str, threshold: float = R_MERGE) -> str:
    """The subckt with every resistor below `threshold` ohm shorted (nodes merged, ports kept)."""
    from ..flow.pex import spice_number
    lines = text.splitlines()
    parent: dict = {}

    def find(x):
        parent.setdefault(x, x)
        while parent[x] != x:
            parent[x] = parent[parent[x]]
            x = parent[x]
        return x
    ports = set()
    for ln in lines:
        t = ln.split()
        if t and t[0].lower() == ".subckt":
            ports = set(t[2:])
    small = lambda t: t[0][0].upper() == "R" and spice_number(t[3]) < threshold
    for ln in lines:
        t = ln.split()
        if t and small(t):
            a, b = find(t[1]), find(t[2])
            if a != b:
                if b in ports:
                    a, b = b, a
                parent[b] = a
    out = []
    for ln in lines:
        t = ln.split()
        if not t or t[0][0] in "*." or t[0][0] not in "RCXrcx":
            out.append(ln)
            continue
        if small(t):
            continue
        if t[0][0].upper() in "RC":
            t[1], t[2] = find(t[1]), find(t[2])
            if t[1] == t[2]:
                continue            # a capacitor or resistor now inside one node
        else:
            k = next((i for i, x in enumerate(t) if "=" in x), len(t))
            for i in range(1, k - 1):
                t[i] = find(t[i])
        out.append(" ".join(t))
    return "\n".join(out) + "\n"


def merge_parallel_capacitors(text: str) -> str:
    """The subckt with capacitors between the same two nodes summed into one.

    Exact (parallel capacitances add); kpex lists coupling per layer pair, so
    after the resistor merge about half of a cell's capacitors are parallel
    duplicates, and each is an element the simulator loads at every step.
    The merged capacitors keep the place and name of the first of their group.
    """
    from ..flow.pex import spice_number
    lines = text.splitlines()
    total: dict = {}
    first: dict = {}
    for k, ln in enumerate(lines):
        t = ln.split()
        if t and t[0][0].upper() == "C" and len(t) >= 4:
            key = tuple(sorted(t[1:3]))
            total[key] = total.get(key, 0.0) + spice_number(t[3])
            first.setdefault(key, k)
    out = []
    for k, ln in enumerate(lines):
        t = ln.split()
        if t and t[0][0].upper() == "C" and len(t) >= 4:
            key = tuple(sorted(t[1:3]))
            if first[key] != k:
                continue
            ln = " ".join([t[0], t[1], t[2], f"{total[key]:.6g}"] + t[4:])
        out.append(ln)
    return "\n".join(out) + "\n"


def _write_if_changed(path: Path, text: str) -> None:
    path.parent.mkdir(parents=True, exist_ok=True)
    if path.is_file() and path.read_text() == text:
        return
    tmp = path.with_suffix(f".{os.getpid()}.tmp")
    tmp.write_text(text)
    os.replace(tmp, path)


def cell_netlist(cell: str, src: str | None = None) -> CellNetlist:
    src = src or source()
    if src == "pex":
        from ..flow.pex import extracted_netlist
        pex = Path(extracted_netlist(cell))
        path = (BUILD_DIR / "char" / "netlist" / f"{cell}_pex.spice").resolve()
        _write_if_changed(path, merge_parallel_capacitors(merge_small_resistors(pex.read_text())))
    else:
        cdl = CELLS_DIR / cell / f"{cell}.cdl"
        if not cdl.is_file():
            raise SkerroError(f"{cell}: no CDL {cdl}: run 'skerro build {cell}'")
        path = (BUILD_DIR / "char" / "netlist" / f"{cell}_cdl.spice").resolve()
        _write_if_changed(path, cdl_to_spice(cdl.read_text()))
    return CellNetlist(path, cell, subckt_ports(path.read_text(), cell), src)


def kit_netlist(cell: str) -> CellNetlist:
    from ..sim.corners import stdcell_spice
    path = stdcell_spice()
    return CellNetlist(path, cell, subckt_ports(path.read_text(), cell), "kit")
