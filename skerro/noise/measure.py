"""The noise figures, each from one bench (skerro.noise.bench) run in ngspice.

Definitions (docs/noise.md states them for users):

* output event: in the cycle deck's last switching cycle (A0 rises with CLK),
  the time X spends above VDD/2, from its rise crossing in evaluate to its
  fall crossing after CLK falls.  No crossing: the cell does not evaluate in
  that evaluate window (no event).
* ANI (first paper, section IV.A): a noise pulse as wide as the output event,
  but cut at the end of the evaluate window (an input high in precharge is
  outside a footless domino's contract, not noise), starting at the CLK pin's
  rise; its amplitude is raised until the cell fails.  Failure: X crosses
  VDD/2 anywhere from the pulse's start to the end of the following precharge.
  ANI = failing amplitude / VDD (the middle of the last bisection bracket, to
  VDD/320); above 1 when even a full-VDD pulse does not fail the cell.
* VIL: the unity-gain point of the transfer X(Vin) in evaluate (the input
  ramped at 1 V/us, quasi-static): the lowest Vin at which dX/dVin reaches 1.
* hold: the highest X over the HOLD_WINDOW of evaluate with every input low;
  it holds when that stays below HOLD_LIMIT x VDD.
* supply current in evaluate: the cell's supply current averaged over the
  last microsecond of the hold window; leakage: averaged over the end of the
  precharge before it; bias = evaluate - leakage (a comparator's standing
  current; about zero for a plain domino).
"""
from __future__ import annotations

import re
from dataclasses import asdict, dataclass, field
from pathlib import Path

import numpy as np

from ..cellspec import CellSpec, load
from ..errors import SkerroError
from ..sim import measure as M
from ..sim.corners import prepare_run_dir, run_ngspice
from ..sim.raw import read_raw
from . import bench as B

HOLD_TEMP = 110.0                 # deg C: the first paper's temperature and the client's hold test
HOLD_LIBS = ("mos_tt", "mos_ff")


def _run(make_deck, run_dir: Path) -> tuple[Path, str]:
    """Write the deck (make_deck(option) -> path) and run it; on ngspice's
    'timestep too small', again with each of bench.RETRIES.  Returns the log
    and the option that worked."""
    last = None
    for opt in B.RETRIES:
        deck = make_deck(opt)
        try:
            return run_ngspice(deck), opt
        except SkerroError as e:
            if "imestep too small" not in str(e):
                raise
            last = e
    raise last


def _netlist(name: str, netlist: Path | None) -> Path:
    if netlist is not None:
        return Path(netlist)
    from ..flow.pex import extract
    return extract(name).netlist


# ------------------------------------------------------------------ hold ---
@dataclass
class Hold:
    cell: str
    lib: str
    vdd: float
    temp: float
    xmax: float          # V, highest X over the window
    i_eval: float        # A from the cell's supply, end of the evaluate window
    i_pre: float         # A, end of the precharge before it (leakage)
    window: float        # s
    option: str = ""

    @property
    def holds(self) -> bool:
        return self.xmax < B.HOLD_LIMIT * self.vdd

    @property
    def bias(self) -> float:
        return self.i_eval - self.i_pre


def hold(name: str, lib: str, run_dir: Path, vdd: float = 1.2, temp: float = HOLD_TEMP,
         netlist: Path | None = None, spec: CellSpec | None = None) -> Hold:
    """The hold test (every input low through the whole window at `temp`) on
    the extracted netlist, or on `netlist` (a damaged copy, or a sizing
    variant's netlist with its `spec`: skerro.domino_sweep)."""
    spec = spec or load(name).CELL
    net = _netlist(name, netlist)
    cond = B.Cond(lib, vdd, temp)
    prepare_run_dir(run_dir)
    log, opt = _run(lambda o: B.hold_deck(spec, net, cond, run_dir, o), run_dir)
    text = log.read_text(errors="replace")
    got = dict(re.findall(r"^(xmax|i_pre|i_eval)\s*=\s*([-+0-9.eE]+)", text, re.M))
    if len(got) != 3:
        raise SkerroError(f"{name}: hold run printed no result ({log})")
    # ngspice gives a source's current into its + terminal: the supplied current is -i
    return Hold(name, lib, vdd, temp, float(got["xmax"]), -float(got["i_eval"]), -float(got["i_pre"]),
                B.HOLD_WINDOW, opt)


# ----------------------------------------------------------------- cycle ---
@dataclass
class Cycle:
    period: float
    event: float | None          # s, X above VDD/2 in a switching cycle; None: no event
    delay: float | None          # s, A0 pin rise to X rise, 50 %
    clk_start: float             # s, CLK pin 50 % rise after the source's edge start
    clk_high: float              # s, CLK pin 50 % high time
    e_switch: float              # J per cycle, A0 high in every evaluate
    e_idle: float                # J per cycle, every input low
    option: str = ""

    @property
    def p_switch(self) -> float:
        return self.e_switch / self.period

    @property
    def p_idle(self) -> float:
        return self.e_idle / self.period


def cycle(name: str, cond: B.Cond, period: float, run_dir: Path, netlist: Path | None = None,
          spec: CellSpec | None = None) -> Cycle:
    spec = spec or load(name).CELL
    net = _netlist(name, netlist)
    prepare_run_dir(run_dir)
    _, opt = _run(lambda o: B.cycle_deck(spec, net, cond, period, run_dir, o), run_dir)
    w = read_raw(run_dir / "cycle.raw")
    a0 = B.data_inputs(spec)[0].lower()
    t, x, clk, a, i = w["time"], w["v(x)"], w["v(clk)"], w[f"v({a0})"], w["i(vcell)"]
    v, T, half = cond.vdd, period, M.DELAY_LEVEL * cond.vdd
    k = B.N_SWITCH - 1                       # last switching cycle
    t_ev, t_next = k * T + T / 2, (k + 1) * T
    clk_r = M.crossing(t, clk, half, t_ev, t_next, True)
    clk_f = M.crossing(t, clk, half, t_next, t_next + T / 2, False)
    if clk_r is None or clk_f is None:
        raise SkerroError(f"{name}: the clock did not reach the cell pin ({run_dir})")
    x_r = M.crossing(t, x, half, t_ev, t_next, True)
    x_f = M.crossing(t, x, half, t_next, t_next + T, False) if x_r is not None else None
    a_r = M.crossing(t, a, half, t_ev, t_next, True)
    event = (x_f - x_r) if (x_r is not None and x_f is not None) else None
    delay = (x_r - a_r) if (x_r is not None and a_r is not None) else None
    sw = [M.energy(t, i, v, j * T, (j + 1) * T) for j in (B.N_SWITCH - 2, B.N_SWITCH - 1)]
    n = B.N_SWITCH + B.N_IDLE
    idle = [M.energy(t, i, v, j * T, (j + 1) * T) for j in (n - 2, n - 1)]
    return Cycle(T, event, delay, clk_r - t_ev, clk_f - clk_r, sum(sw) / 2, sum(idle) / 2, opt)


# ------------------------------------------------------------------- ANI ---
@dataclass
class Ani:
    mode: str                    # one (A0) / all
    width: float                 # s, the pulse's half-height width used
    width_from: str              # "event" or "evaluate window" (event longer, or no event)
    v_pass: float                # V, highest amplitude that did not fail
    v_fail: float | None         # V, lowest that failed; None: none up to VDD
    vdd: float
    sweep: list[tuple[float, float]] = field(default_factory=list)   # (amplitude V, highest X V)
    option: str = ""

    @property
    def ani(self) -> float | None:
        """Failing amplitude / VDD; None when no amplitude up to VDD fails."""
        if self.v_fail is None:
            return None
        return (self.v_pass + self.v_fail) / 2 / self.vdd


def pulse(c: Cycle) -> tuple[float, str]:
    """The noise pulse width for a cell's output event at this clock."""
    if c.event is None:
        return c.clk_high, "evaluate window (no output event)"
    if c.event > c.clk_high:
        return c.clk_high, "evaluate window (event longer)"
    return c.event, "event"


def ani(name: str, cond: B.Cond, c: Cycle, mode: str, run_dir: Path, netlist: Path | None = None,
        spec: CellSpec | None = None) -> Ani:
    spec = spec or load(name).CELL
    net = _netlist(name, netlist)
    width, why = pulse(c)
    start = c.period / 2 + c.clk_start
    prepare_run_dir(run_dir)
    log, opt = _run(lambda o: B.ani_deck(spec, net, cond, c.period, mode, start, width, run_dir, o), run_dir)
    text = log.read_text(errors="replace")
    sweep = [(float(a), float(x)) for a, x in re.findall(r"^NZ\s+([-+0-9.eE]+)\s+([-+0-9.eE]+)", text, re.M)]
    m = re.search(r"^NZRESULT\s+([-+0-9.eE]+)\s+([-+0-9.eE]+)", text, re.M)
    if not m or not sweep:
        raise SkerroError(f"{name}: noise search printed no result ({log})")
    lo, hi = float(m.group(1)), float(m.group(2))
    return Ani(mode, width, why, lo, None if hi < 0 else hi, cond.vdd, sweep, opt)


# ------------------------------------------------------------------- VIL ---
@dataclass
class Vil:
    vdd: float
    one: float | None            # V, A0 alone; None: gain never reaches 1 up to VDD
    all: float | None            # V, every input tied
    curve_one: list[tuple[float, float]] = field(default_factory=list)
    curve_all: list[tuple[float, float]] = field(default_factory=list)


def unity_gain(vin: np.ndarray, x: np.ndarray) -> float | None:
    """Lowest vin where dX/dVin reaches 1 (linear between sweep points)."""
    g = np.gradient(x, vin)
    hit = np.nonzero(g >= 1.0)[0]
    if not len(hit):
        return None
    j = int(hit[0])
    if j == 0:
        return float(vin[0])
    g0, g1 = g[j - 1], g[j]
    return float(vin[j - 1] + (1.0 - g0) / (g1 - g0) * (vin[j] - vin[j - 1]))


def _thin(vin, x, n=121) -> list[tuple[float, float]]:
    idx = np.linspace(0, len(vin) - 1, min(n, len(vin))).astype(int)
    return [(round(float(vin[i]), 4), round(float(x[i]), 4)) for i in idx]


def vil(name: str, lib: str, temp: float, vdds: list[float], run_dir: Path,
        netlist: Path | None = None, spec: CellSpec | None = None) -> list[Vil]:
    spec = spec or load(name).CELL
    net = _netlist(name, netlist)
    cond = B.Cond(lib, max(vdds), temp)
    prepare_run_dir(run_dir)
    _run(lambda o: B.vil_deck(spec, net, cond, vdds, run_dir, o), run_dir)
    out = []
    for k, v in enumerate(vdds):
        w = read_raw(run_dir / f"vil_{k}.raw")
        t, vin = w["time"], w["v(vin)"]
        m = t >= B.VIL_T0                     # the ramp; vin rises monotonically there
        grid = np.arange(0.0, v + B.VIL_GRID / 2, B.VIL_GRID)
        x1 = np.interp(grid, vin[m], w["v(x_one)"][m])
        xa = np.interp(grid, vin[m], w["v(x_all)"][m])
        out.append(Vil(v, unity_gain(grid, x1), unity_gain(grid, xa), _thin(grid, x1), _thin(grid, xa)))
    return out


def as_dict(obj) -> dict:
    d = asdict(obj)
    for k in ("holds", "bias", "ani", "p_switch", "p_idle"):
        if hasattr(obj, k):
            d[k] = getattr(obj, k)
    return d
