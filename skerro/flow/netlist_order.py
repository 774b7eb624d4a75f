"""One extracted netlist for one layout: kpex's element order and node numbers made canonical.

klayout-pex writes the same circuit with its devices in another order and its
sub-nodes under other numbers from one run to the next (seen on
skr_dor16_sfld and skr_cntbit_x1: same GDS, same CDL, `--threads 1`).  The
circuit is the same, but ngspice's results are not bit for bit (the matrix is
assembled in element order), and a Monte Carlo sample draws its mismatch for
the devices in their order: docs/mc.json and the datasheets' waveform pictures
came out different from a clean clone.  So the writer puts every netlist into
one order that depends on the circuit alone:

* nodes are told apart by colour refinement (Weisfeiler-Lehman): a node's
  colour starts from its net (ports by their own name) and is refined from
  the elements on it and the colours of their other terminals until no class
  splits; nodes still alike are symmetric, and one of them is singled out and
  the refinement repeated until every node has a colour of its own;
* a net's nodes are named by the rank of their colour: the first carries the
  net's own name (what a probe of the net reads; a port's net leaves it to
  the port), the others `NET__1`, `NET__2`, ...; the nets the schematic does not name are `net__0`,
  `net__1`, ...; elements are sorted on their renamed lines and numbered in
  that order under their own prefix (`X`, `Rext_`, `Cext_`); devices first
  by their nets and sizes, so that their order (the order in which a Monte
  Carlo sample draws mismatch) holds even where kpex's capacitance split
  (which no writer can undo) moves the colours.
"""
from __future__ import annotations

import hashlib
import re

from ..errors import SkerroError


def _h(text: str) -> str:
    return hashlib.sha1(text.encode()).hexdigest()


def _refine(colour: dict[str, str], elements: list, incident: dict[str, list]) -> dict[str, str]:
    """Refine colours until the number of classes stops growing."""
    classes = len(set(colour.values()))
    while True:
        new = {}
        for n, c in colour.items():
            seen = []
            for e, pos in incident[n]:
                sig, nodes, symmetric = elements[e]
                if symmetric:       # R, C: the other terminal, either way round
                    others = sorted(colour[m] for i, m in enumerate(nodes) if i != pos)
                    seen.append(f"{sig}|s|{','.join(others)}")
                else:               # a device: terminals by position
                    seen.append(f"{sig}|{pos}|{','.join(colour[m] for m in nodes)}")
            new[n] = _h(c + "#" + ";".join(sorted(seen)))
        count = len(set(new.values()))
        colour = new
        if count <= classes:
            return colour
        classes = count


def canonical_order(elements: list[tuple[str, list[str], list[str]]],
                    labels: dict[str, str], fixed: set[str]) -> list[str]:
    """Element lines of a subcircuit body in canonical order with canonical node names.

    elements: (name, nodes, rest) as written; labels: node -> its net
    (`net#` for the nets without a schematic name); fixed: nodes whose names
    never change (the ports)."""
    prefix = [re.sub(r"\d+$", "", name) for name, _, _ in elements]
    body = []
    for (name, nodes, rest), pre in zip(elements, prefix):
        symmetric = name[0].upper() in "RCL"
        body.append((pre + " " + " ".join(rest), nodes, symmetric))
    incident: dict[str, list] = {}
    for e, (_, nodes, _) in enumerate(body):
        for pos, n in enumerate(nodes):
            incident.setdefault(n, []).append((e, pos))
    colour = {n: _h("port:" + n if n in fixed else "label:" + labels.get(n, n)) for n in incident}
    colour = _refine(colour, body, incident)
    while True:
        classes: dict[str, list[str]] = {}
        for n, c in colour.items():
            classes.setdefault(c, []).append(n)
        tied = sorted(c for c, members in classes.items() if len(members) > 1)
        if not tied:
            break
        # symmetric nodes: single one out (any one gives the same netlist) and refine again
        one = sorted(classes[tied[0]])[0]
        colour[one] = _h(colour[one] + "#individual")
        colour = _refine(colour, body, incident)
    # name each net's nodes by the rank of their colour
    groups: dict[str, list[str]] = {}
    for n in incident:
        if n not in fixed:
            groups.setdefault(labels.get(n, n), []).append(n)
    rename = {}
    for lab, members in groups.items():
        for i, n in enumerate(sorted(members, key=lambda m: colour[m])):
            if lab.endswith("#"):
                rename[n] = f"{lab[:-1]}__{i}"
            elif lab in fixed:          # a port's net: the port node keeps the bare name
                rename[n] = f"{lab}__{i + 1}"
            else:
                rename[n] = lab if i == 0 else f"{lab}__{i}"
    new_names = list(rename.values())
    if len(set(new_names)) != len(new_names) or set(new_names) & fixed:
        raise SkerroError("extracted netlist: canonical node names collide")
    kind_rank = {"X": 0, "M": 0, "R": 1, "L": 2, "C": 3}
    lines = []
    for (_, nodes, rest), pre in zip(elements, prefix):
        device = kind_rank.get(pre[0].upper()) == 0
        # devices first by their nets and sizes alone: a Monte Carlo sample draws
        # mismatch device by device in this order, and the colours (from the RC
        # values) move when kpex splits a capacitance otherwise
        nets = [n if n in fixed else labels.get(n, n) for n in nodes] if device else []
        renamed = [rename.get(n, n) for n in nodes]
        lines.append(((kind_rank.get(pre[0].upper(), 9), pre, nets, rest, renamed), pre, renamed, rest))
    lines.sort(key=lambda t: t[0])
    count: dict[str, int] = {}
    out = []
    for _, pre, nodes, rest in lines:
        count[pre] = count.get(pre, 0) + 1
        out.append(" ".join([f"{pre}{count[pre]}"] + nodes + rest))
    return out
