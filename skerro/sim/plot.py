"""PNG of a bench's waveforms: one strip per pin or probed node, the supply current
below, vector boundaries dotted, strobes marked (green agrees, red does not, grey
not compared where the model gives x)."""
from __future__ import annotations

from pathlib import Path

from matplotlib.figure import Figure

from ..fsutil import atomic_path
from . import bench as B


def plot_waveforms(res, w, probes: dict[str, str], path: Path) -> Path:
    t = w["time"] * 1e9
    names = list(probes)
    n = len(names) + 1
    # Figure, not pyplot: pyplot keeps global state and runs are plotted from threads.
    fig = Figure(figsize=(14, 0.75 * n + 1.2))
    axes = fig.subplots(n, 1, sharex=True)
    vdd = res.corner.vdd
    nvec = len(res.vectors)
    outs = set(res.vectors[0].model) if res.vectors else set()
    for ax, name in zip(axes, names):
        colour = "tab:red" if name in outs else ("tab:blue" if name in res.vectors[0].inputs else "tab:purple")
        ax.plot(t, w[probes[name]], lw=0.8, color=colour)
        ax.set_ylabel(name, rotation=0, ha="right", va="center", fontsize=8)
        ax.set_ylim(-0.1 * vdd, 1.1 * vdd)
        ax.set_yticks([])
        if name in outs:
            for v in res.vectors:
                ts = (v.index * B.PERIOD + B.STROBE) * 1e9
                colour = ("0.6" if v.model.get(name) not in ("0", "1")      # model x: not compared
                          else "green" if v.agrees else "red")
                ax.plot(ts, v.volts[name], "o", ms=2.5, color=colour)
    ax = axes[-1]
    ax.plot(t, -w["i(vcell)"] * 1e6, lw=0.6, color="k")
    ax.set_ylabel("I(VDD) uA", rotation=0, ha="right", va="center", fontsize=8)
    for a in axes:
        for k in range(1, nvec):
            a.axvline(k * B.PERIOD * 1e9, color="0.85", lw=0.4, ls=":")
    axes[-1].set_xlabel("time (ns)")
    c = res.corner
    fig.suptitle(f"{res.cell} at {c.name} ({c.lib}, {c.vdd:g} V, {c.temp:g} C), load "
                 f"{res.load * 1e15:g} fF: {'PASS' if res.ok else 'FAIL'}", fontsize=10)
    fig.tight_layout()
    with atomic_path(path) as tmp:
        fig.savefig(tmp, dpi=90)
    return path
