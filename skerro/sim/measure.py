"""Measurements on a bench's waveforms: logic at the strobe, hold windows, delays, energy.

Thresholds: logic 0 at or below LOGIC_LOW of the swing, 1 at or above
LOGIC_HIGH, anything between is 'x'; delays between 50 % crossings (input
at the cell pin, after the driver), slews between 20 % and 80 %, as the
kit's Liberty states them.
"""
from __future__ import annotations

import re
from dataclasses import dataclass, field

import numpy as np

LOGIC_LOW = 0.10
LOGIC_HIGH = 0.90
DELAY_LEVEL = 0.50
SLEW_LEVELS = (0.20, 0.80)


def logic(v: float, vdd: float, swing: tuple[float, float] = (0.0, 1.0)) -> str:
    lo, hi = swing[0] * vdd, swing[1] * vdd
    frac = (v - lo) / (hi - lo)
    if frac <= LOGIC_LOW:
        return "0"
    if frac >= LOGIC_HIGH:
        return "1"
    return "x"


def sample(t: np.ndarray, v: np.ndarray, at: float) -> float:
    return float(np.interp(at, t, v))


def window(t: np.ndarray, v: np.ndarray, t0: float, t1: float) -> tuple[float, float]:
    """(min, max) of v over [t0, t1], the window's end points interpolated."""
    m = (t > t0) & (t < t1)
    vals = np.concatenate([v[m], [sample(t, v, t0), sample(t, v, t1)]])
    return float(vals.min()), float(vals.max())


def crossing(t: np.ndarray, v: np.ndarray, level: float, t0: float, t1: float,
             rising: bool | None = None) -> float | None:
    """First time in [t0, t1] that v crosses level (linear interpolation)."""
    i0 = max(int(np.searchsorted(t, t0)) - 1, 0)
    i1 = min(int(np.searchsorted(t, t1)) + 1, len(t))
    tt, vv = t[i0:i1], v[i0:i1] - level
    s = np.sign(vv)
    for i in np.nonzero(s[:-1] * s[1:] < 0)[0]:
        up = vv[i + 1] > vv[i]
        if rising is not None and up != rising:
            continue
        tc = tt[i] - vv[i] * (tt[i + 1] - tt[i]) / (vv[i + 1] - vv[i])
        if t0 <= tc <= t1:
            return float(tc)
    return None


def edge_slew(t, v, vdd, t0, t1, rising) -> float | None:
    a, b = SLEW_LEVELS
    ta = crossing(t, v, (a if rising else b) * vdd, t0, t1, rising)
    tb = crossing(t, v, (b if rising else a) * vdd, t0, t1, rising)
    if ta is None or tb is None:
        return None
    return tb - ta


def energy(t: np.ndarray, i_supply: np.ndarray, vdd: float, t0: float, t1: float) -> float:
    """Energy (J) drawn from a supply source over [t0, t1]; ngspice gives a source's
    current as flowing into its + terminal, so the delivered current is -i."""
    m = (t >= t0) & (t <= t1)
    tt = np.concatenate([[t0], t[m], [t1]])
    ii = np.concatenate([[sample(t, i_supply, t0)], i_supply[m], [sample(t, i_supply, t1)]])
    return float(-vdd * np.trapezoid(ii, tt))


@dataclass
class VectorResult:
    index: int
    inputs: dict[str, str]
    model: dict[str, str]          # Verilog model (Icarus)
    sim: dict[str, str]            # SPICE, at the strobe
    volts: dict[str, float]        # SPICE, at the strobe
    hold: bool
    hold_ok: bool | None           # None when no hold is required
    hold_range: dict[str, tuple[float, float]] = field(default_factory=dict)
    changed: list[str] = field(default_factory=list)
    delays: dict[str, tuple[str, float]] = field(default_factory=dict)   # output -> (arc, s)
    energy: float = 0.0            # J from the cell's supply over the vector
    appended: bool = False

    @property
    def agrees(self) -> bool:
        cmp = all(self.sim.get(o) == m for o, m in self.model.items() if m in ("0", "1"))
        return cmp and self.hold_ok is not False


def arc_name(pin: str, rising: bool, out: str, out_rising: bool) -> str:
    up = lambda r: "↑" if r else "↓"
    return f"{pin}{up(rising)}->{out}{up(out_rising)}"


def pin_group(pin: str) -> str:
    """A0..A7 -> A: arcs of a bus of like inputs are summarised together."""
    return re.sub(r"\d+$", "", pin) or pin
