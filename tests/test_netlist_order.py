"""The extracted netlist is written in one order for one circuit (skerro.flow.netlist_order).

klayout-pex lists the same devices and RC nodes in another order, under other
numbers, from one run to the next; the writer must give the same text whatever
kpex's order and numbering, and a different text for a different circuit.
"""
from __future__ import annotations

import random
import re

import pytest

from skerro.flow import pex
from skerro.flow.netlist_order import canonical_order

CELL = "skr_dor8_sfld"


@pytest.fixture(scope="module")
def body():
    text = pex.extract(CELL).netlist.read_text()
    _, ports, lines = pex.read_subckt(text)
    return ports, lines


def _label(node: str) -> str:
    """The net of a written node (NET, NET__3, net__4 -> NET, NET, net#)."""
    base = re.sub(r"__\d+$", "", node)
    return "net#" if base == "net" else base


def _as_kpex_might(ports, lines, seed):
    """The same circuit shuffled: elements in another order and renamed, the
    nodes of each net renamed among themselves (the bare net name included)."""
    rng = random.Random(seed)
    elements = [pex.split_element(ln) for ln in lines]
    nodes = sorted({n for _, ns, _ in elements for n in ns})
    by_label: dict[str, list[str]] = {}
    for n in nodes:
        if n not in ports:
            by_label.setdefault(_label(n), []).append(n)
    renumber = {}
    for group in by_label.values():
        moved = group[:]
        rng.shuffle(moved)
        renumber.update(zip(group, moved))
    out = [(re.sub(r"\d+$", "", name) + str(rng.randrange(10**6)), [renumber.get(n, n) for n in ns], rest)
           for name, ns, rest in elements]
    rng.shuffle(out)
    return out, {renumber.get(n, n): _label(n) for n in nodes}


def test_same_circuit_same_text(body):
    ports, lines = body
    first = canonical_order(*_as_kpex_might(ports, lines, 1), set(ports))
    assert first == lines, "the written netlist is not in canonical order"
    for seed in (2, 3):
        assert canonical_order(*_as_kpex_might(ports, lines, seed), set(ports)) == first


def test_other_circuit_other_text(body):
    """Damaged copy: two coupling capacitances traded between their nodes."""
    ports, lines = body
    caps = [i for i, ln in enumerate(lines) if ln.startswith("C") and ln.split()[3] != lines[-1].split()[3]]
    i, j = caps[0], caps[len(caps) // 2]
    a, b = lines[i].split(), lines[j].split()
    assert a[3] != b[3]
    bad = lines[:]
    bad[i] = " ".join(a[:3] + [b[3]])
    bad[j] = " ".join(b[:3] + [a[3]])
    good = canonical_order(*_as_kpex_might(ports, lines, 4), set(ports))
    damaged = canonical_order(*_as_kpex_might(ports, bad, 4), set(ports))
    assert damaged != good
