"""Which netlist a cell is characterised from.

Skerro cells: the extracted netlist (skerro.flow.pex, klayout-pex 2.5D) at
net level -- the layout's devices and their extracted capacitances, the wiring
resistors shorted (see net_level_netlist for why).  The schematic CDL (M devices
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
from ..fsutil import write_atomic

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


# The netlist a cell is characterised from is the extracted one at net level:
# every extracted resistor shorted, capacitances summed per pair of nets.
#
# Why not keep the wiring resistance (kpex's RC): klayout-pex 0.6.12 is not
# repeatable below the net.  Two runs on the same GDS split a net's
# capacitance among its resistor-separated pieces differently (seen on
# skr_dor16_lck: six runs, four different netlists), while the totals between
# nets agree to 1e-6 fF.  A committed Liberty must come out the same on a
# clean clone, so only the net-level view is used.  Its price, measured on
# skr_dor8_sfld A0->X: delays 0.9-2.4 % shorter than with the wiring
# resistance (the resistors are 10-144 ohm, the largest a poly gate line of
# skr_dor8_ck).  It also halves the time: each resistor was a matrix node at
# which the PSP devices are evaluated (skr_dor8_sfld A0->X 4.1 -> 2.2 s).


def net_level_netlist(text: str) -> str:
    """The subckt with every resistor shorted and the capacitors summed per node pair.

    Deterministic whatever order kpex wrote: a merged net is named by its
    port, else by its smallest piece name; devices are sorted by their nets,
    model and sizes and renumbered (kpex numbers them in another order in a
    fresh clone than in a warm tree); capacitances are summed exactly
    (math.fsum) and written sorted by node pair after the devices.
    """
    import math
    from ..flow.pex import spice_number
    lines = text.splitlines()
    ports: set = set()
    for ln in lines:
        t = ln.split()
        if t and t[0].lower() == ".subckt":
            ports = set(t[2:])
    parent: dict = {}

    def find(x):
        parent.setdefault(x, x)
        while parent[x] != x:
            parent[x] = parent[parent[x]]
            x = parent[x]
        return x

    def rank(x):                      # the name a merged net keeps: a port, else the smallest
        return (x not in ports, x)
    for ln in lines:
        t = ln.split()
        if t and t[0][0].upper() == "R":
            a, b = find(t[1]), find(t[2])
            if a != b:
                a, b = sorted((a, b), key=rank)
                parent[b] = a
    caps: dict = {}
    out, tail, devices = [], [], []
    for ln in lines:
        t = ln.split()
        if not t or t[0][0] in "*." or t[0][0] not in "RCXrcx":
            (tail if t and t[0].lower().startswith(".ends") else out).append(ln)
            continue
        kind = t[0][0].upper()
        if kind == "R":
            continue
        if kind == "C":
            a, b = sorted((find(t[1]), find(t[2])))
            if a != b:
                caps.setdefault((a, b), []).append(spice_number(t[3]))
            continue
        k = next((i for i, x in enumerate(t) if "=" in x), len(t))
        for i in range(1, k - 1):
            t[i] = find(t[i])
        devices.append(t[1:])
    # devices sorted by what they are (nets, model, sizes) and renumbered: kpex's
    # device order differs between a fresh clone and a warm tree, and ngspice's
    # last digits follow the element order
    for n, t in enumerate(sorted(devices), 1):
        out.append(" ".join([f"X{n}"] + t))
    for n, ((a, b), vals) in enumerate(sorted(caps.items()), 1):
        out.append(f"C{n} {a} {b} {math.fsum(vals):.6g}")
    return "\n".join(out + tail) + "\n"


def _write_if_changed(path: Path, text: str) -> None:
    path.parent.mkdir(parents=True, exist_ok=True)
    if path.is_file() and path.read_text() == text:
        return
    write_atomic(path, text)


def cell_netlist(cell: str, src: str | None = None) -> CellNetlist:
    src = src or source()
    if src == "pex":
        from ..flow.pex import extracted_netlist
        pex = Path(extracted_netlist(cell))
        path = (BUILD_DIR / "char" / "netlist" / f"{cell}_pex.spice").resolve()
        _write_if_changed(path, net_level_netlist(pex.read_text()))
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
