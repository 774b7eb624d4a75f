"""skerro lvs: the kit's KLayout LVS (deep mode) against the xschem CDL.

The kit's runner exits 0 even on a mismatch (kit-notes), so the verdict is
read from the LVS database: every circuit pair and every pin pair must be
`Match`.  A deleted gate contact shows up only as an unmatched pin, which is
why pins are checked as well as circuits.
"""
from __future__ import annotations

from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

from .. import BUILD_DIR
from ..errors import SkerroError
from ..fsutil import run_dir_lock, scratch_dir
from .kit import eda_python, lvs_script, run


@dataclass
class LvsResult:
    top: str
    match: bool
    problems: list = field(default_factory=list)
    devices: int = 0
    nets: int = 0
    log: Path | None = None


def read_verdict(lvsdb: Path, top: str) -> LvsResult:
    lvs = db.LayoutVsSchematic()
    lvs.read(str(lvsdb))
    xref = lvs.xref()
    problems = []
    seen_top = False
    ndev = nnet = 0
    for cp in xref.each_circuit_pair():
        a, b = cp.first(), cp.second()
        name = (a or b).name
        if name.lower() == top.lower():
            seen_top = True
        if cp.status() != db.NetlistCrossReference.Match:
            problems.append(f"circuit {name}: {cp.status()}")
        # The deck purges a floating layout pin (a gate whose only contact is
        # gone) without reporting a pin mismatch: compare the pin names too.
        if a and b:
            pa = {p.name() for p in a.each_pin()}
            pb = {p.name() for p in b.each_pin()}
            for pn in sorted(pb - pa):
                problems.append(f"pin {pn}: missing in layout")
            for pn in sorted(pa - pb):
                problems.append(f"pin {pn}: not in schematic")
        for pp in xref.each_pin_pair(cp):
            if pp.status() != db.NetlistCrossReference.Match:
                pn = (pp.first() or pp.second()).name()
                problems.append(f"pin {pn}: {pp.status()}")
        for dp in xref.each_device_pair(cp):
            ndev += 1
            if dp.status() != db.NetlistCrossReference.Match:
                d = dp.first() or dp.second()
                problems.append(f"device {d.expanded_name()}: {dp.status()}")
        for npair in xref.each_net_pair(cp):
            nnet += 1
            if npair.status() != db.NetlistCrossReference.Match:
                n = npair.first() or npair.second()
                problems.append(f"net {n.expanded_name()}: {npair.status()}")
            # Topology alone pairs a swapped-label net with its twin and calls
            # it a match: a labelled net must pair with the net of its name.
            la, lb = npair.first(), npair.second()
            if la and lb and la.name and lb.name and not la.name.startswith("$") \
                    and la.name.upper() != lb.name.upper():
                problems.append(f"net {la.name} (layout) paired with {lb.name} (schematic)")
    if not seen_top:
        problems.append(f"no circuit {top} compared")
    return LvsResult(top, not problems, problems, ndev, nnet)


def lvs(gds: Path, cdl: Path, top: str, run_dir: Path | None = None) -> LvsResult:
    gds, cdl = Path(gds).resolve(), Path(cdl).resolve()
    if not gds.is_file():
        raise SkerroError(f"no layout {gds}: run 'skerro build {top}' first")
    if not cdl.is_file():
        raise SkerroError(f"no netlist {cdl}")
    run_dir = Path(run_dir or BUILD_DIR / "lvs" / top).resolve()
    with run_dir_lock(run_dir):             # a second run of the same cell waits
        return _lvs(gds, cdl, top, scratch_dir(run_dir))


def _lvs(gds: Path, cdl: Path, top: str, run_dir: Path) -> LvsResult:
    log = run_dir / "lvs.log"
    rc = run([eda_python(), str(lvs_script()), f"--layout={gds}", f"--netlist={cdl}",
              f"--topcell={top}", "--run_mode=deep", f"--run_dir={run_dir}"], log)
    dbs = sorted(run_dir.glob("*.lvsdb"))
    if not dbs:
        raise SkerroError(f"kit LVS wrote no database for {top} (exit {rc}, log {log})")
    res = read_verdict(dbs[0], top)
    res.log = log
    return res
