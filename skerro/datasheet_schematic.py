"""A gate-level schematic with wires, drawn from the cell's CDL (the LVS reference).

xschem's own drawing connects nets by labels, which nobody can follow across
ten transistors.  Here the transistors are grouped into channel-connected
components (devices joined through source/drain, rails excluded): each is one
gate, drawn as a box named by its structure (INV, NAND2, NOR2, or its device
count when it is neither), its inputs and outputs wired by vertical stubs to one
horizontal track per net.  Pins are named at the track ends.  The same drawing
serves the large cells (cntbit, the 16-input dominoes) as their block diagram.
"""
from __future__ import annotations

import io

from . import CELLS_DIR
from .errors import SkerroError

RAILS = ("VDD", "VSS")


def parse_cdl(text: str) -> tuple[list[str], dict[str, str], list[tuple]]:
    """(ports, pin direction, devices as (name, d, g, s, type p/n))."""
    ports, dirs, devs = [], {}, []
    for ln in text.splitlines():
        f = ln.split()
        if not f:
            continue
        if f[0].lower() == ".subckt":
            ports = f[2:]
        elif f[0].upper() == "*.PININFO":
            dirs = dict(x.split(":") for x in f[1:])
        elif f[0][0] in "Mm" and len(f) >= 6:
            devs.append((f[0][1:], f[1], f[2], f[3], "p" if "pmos" in f[5] else "n"))
    return ports, dirs, devs


def gates(devs: list[tuple], ports: list[str] = ()) -> list[dict]:
    """Channel-connected components as gates: inputs (gate nets), outputs, kind."""
    parent = list(range(len(devs)))

    def root(i):
        while parent[i] != i:
            parent[i] = parent[parent[i]]
            i = parent[i]
        return i

    by_net: dict[str, list[int]] = {}
    for i, (_n, d, _g, s, _t) in enumerate(devs):
        for net in (d, s):
            if net not in RAILS:
                by_net.setdefault(net, []).append(i)
    for idx in by_net.values():
        for j in idx[1:]:
            parent[root(j)] = root(idx[0])
    groups: dict[int, list[int]] = {}
    for i in range(len(devs)):
        groups.setdefault(root(i), []).append(i)
    gate_nets = {g for (_n, _d, g, _s, _t) in devs}
    out = []
    for members in sorted(groups.values()):
        ds = [devs[i] for i in members]
        sd = {x for (_n, d, _g, s, _t) in ds for x in (d, s) if x not in RAILS}
        ins = list(dict.fromkeys(g for (_n, _d, g, _s, _t) in ds))
        # a gate's outputs: its source/drain nets that drive a gate or a pin (series nodes stay inside)
        outs = sorted(n for n in sd if n in gate_nets or n in ports)
        out.append({"devs": ds, "ins": ins, "sd": sd, "outs": outs, "kind": _kind(ds, ins)})
    return out


def _kind(ds, ins) -> str:
    ps = [x for x in ds if x[4] == "p"]
    ns = [x for x in ds if x[4] == "n"]
    k = len(ins)
    if k == 1 and len(ps) == len(ns) == 1:
        return "INV"
    if len(ps) == len(ns) == k and k > 1:
        n_par = all("VSS" in (d, s) for (_n, d, _g, s, _t) in ns)
        p_par = all("VDD" in (d, s) for (_n, d, _g, s, _t) in ps)
        if n_par and not p_par:
            return f"NOR{k}"
        if p_par and not n_par:
            return f"NAND{k}"
    return f"{len(ps)}P+{len(ns)}N"


def schematic_png(name: str) -> bytes:
    from matplotlib.figure import Figure
    from .datasheet_figures import _palette
    from PIL import Image
    p = CELLS_DIR / name / f"{name}.cdl"
    if not p.is_file():
        raise SkerroError(f"{name}: no netlist {p}")
    ports, dirs, devs = parse_cdl(p.read_text())
    if not devs:
        raise SkerroError(f"{name}: no transistors in {p}")
    G = gates(devs, ports)
    # nets that appear outside a gate: pins and gate-to-gate wires
    nets = [n for n in ports if n not in RAILS]
    for g in G:
        nets += [n for n in g["ins"] + g["outs"] if n not in nets and n not in RAILS]
    track = {n: i for i, n in enumerate(nets)}
    BOX_W, GAP, PITCH = 2.4, 1.2, 0.55
    fig_w = len(G) * (BOX_W + GAP) + 3
    fig_h = 2.4 + PITCH * len(nets)
    scale = 0.45
    fig = Figure(figsize=(fig_w * scale, fig_h * scale))
    ax = fig.add_axes((0, 0, 1, 1))
    ty = {n: -(1.0 + PITCH * (i + 1)) for n, i in track.items()}
    span = {n: [None, None] for n in nets}

    def touch(n, x):
        s = span[n]
        s[0] = x if s[0] is None else min(s[0], x)
        s[1] = x if s[1] is None else max(s[1], x)

    for k, g in enumerate(G):
        x0 = 1.8 + k * (BOX_W + GAP)
        ax.add_patch(__import__("matplotlib.patches", fromlist=["Rectangle"]).Rectangle(
            (x0, 0), BOX_W, 1.4, fill=False, lw=1.2))
        ax.text(x0 + BOX_W / 2, 1.0, g["kind"], ha="center", va="center", fontsize=8, weight="bold")
        terms = [(n, "in") for n in g["ins"] if n not in RAILS] + [(n, "out") for n in g["outs"]]
        for j, (n, d) in enumerate(terms):
            x = x0 + BOX_W * (j + 0.5) / len(terms)
            ax.plot([x, x], [0, ty[n]], color="tab:blue" if d == "in" else "tab:red", lw=0.9)
            ax.plot([x], [ty[n]], "o", ms=3, color="k")
            ax.text(x, 0.12, n, ha="center", va="bottom", fontsize=5.5, rotation=90)
            touch(n, x)
    right = 1.8 + len(G) * (BOX_W + GAP)
    for n in nets:
        if n in ports:
            if dirs.get(n, "I") == "O":
                touch(n, right)
                ax.text(right + 0.1, ty[n], n, ha="left", va="center", fontsize=8, weight="bold")
            else:
                touch(n, 0.2)
                ax.text(0.1, ty[n], n, ha="right", va="center", fontsize=8, weight="bold")
        elif span[n][0] is not None:
            ax.text(span[n][0] - 0.1, ty[n], n, ha="right", va="center", fontsize=6, color="0.35")
        a, b = span[n]
        if a is not None:
            ax.plot([a, b], [ty[n], ty[n]], color="k", lw=0.9)
    ax.set_xlim(-1.6, right + 1.6)
    ax.set_ylim(min(ty.values()) - 0.5, 1.6)
    ax.axis("off")
    buf = io.BytesIO()
    fig.savefig(buf, format="png", dpi=90, facecolor="white", metadata={"Software": None})
    return _palette(Image.open(buf))
