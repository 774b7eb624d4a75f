"""Monte Carlo figures from the decks of skerro.mc.bench (definitions in docs/mc.md).

* nominal delay: the A0 -> X delay of the cell on the evaluate bench with the
  corner's plain model section (no mismatch): what the Liberty and the
  datasheet promise at that corner;
* delay limit: nominal x (1 + OCV_DERATE): the local-variation derate a
  user's timing sign-off adds to the Liberty delay;
* keeper wins: X does not reach VDD/2 before the evaluate phase ends;
* hold lost: X reaches HOLD_LIMIT x VDD in the 110 C hold window;
* sigma level of a figure: (limit - mean) / standard deviation of the
  samples (a Gaussian read of the sample; at 100 samples the 4.5-sigma figure
  is an extrapolation, stated so); the cell's sigma level is the lower of
  delay and hold, and it meets kσ when that is at least k and no sample failed.
"""
from __future__ import annotations

import math
import re
import statistics
from dataclasses import dataclass, field
from pathlib import Path

from ..cellspec import load
from ..errors import SkerroError
from ..noise import bench as NB
from ..noise.measure import _run
from ..sim.corners import prepare_run_dir
from . import bench as B

OCV_DERATE = 0.10        # the delay limit: nominal x 1.10 (docs/mc.md)
SIGMAS = (3.0, 4.5)      # the yield levels reported (issue 16)


def _values(log: Path, tag: str) -> list[list[str]]:
    text = log.read_text(errors="replace")
    return [ln.split()[1:] for ln in text.splitlines() if ln.startswith(tag + " ")]


def evaluate(name: str, cond: NB.Cond, evaluate_s: float, first: int, count: int, seed: int,
             run_dir: Path, netlist: Path, mismatch: bool = True) -> list[float | None]:
    """Delays (s) of samples first..first+count-1; None where the keeper won.
    mismatch=False: one run on the plain section (the nominal delay)."""
    spec = load(name).CELL
    prepare_run_dir(run_dir)
    log, _ = _run(lambda o: B.evaluate_deck(spec, netlist, cond, evaluate_s, first, count, seed, run_dir,
                                            o, mismatch), run_dir)
    rows = _values(log, "MCEVAL")
    if len(rows) != count:
        raise SkerroError(f"{name}: Monte Carlo evaluate printed {len(rows)} of {count} samples ({log})")
    out = []
    for k, ta, tx in rows:
        out.append(None if float(tx) < 0 else float(tx) - float(ta))
    return out


def hold(name: str, cond: NB.Cond, first: int, count: int, seed: int, run_dir: Path,
         netlist: Path) -> list[float]:
    """Highest X (V) over the hold window, samples first..first+count-1."""
    spec = load(name).CELL
    prepare_run_dir(run_dir)
    log, _ = _run(lambda o: B.hold_deck(spec, netlist, cond, first, count, seed, run_dir, o), run_dir)
    rows = _values(log, "MCHOLD")
    if len(rows) != count:
        raise SkerroError(f"{name}: Monte Carlo hold printed {len(rows)} of {count} samples ({log})")
    return [float(x) for _, x in rows]


@dataclass
class Spread:
    """One figure's samples against its limit (a figure must stay at or below it)."""
    samples: list[float]
    limit: float
    failed: int = 0          # samples that failed outright (no value: keeper won)

    @property
    def n(self) -> int:
        return len(self.samples) + self.failed

    @property
    def mean(self) -> float:
        return statistics.fmean(self.samples) if self.samples else math.nan

    @property
    def sigma(self) -> float:
        return statistics.stdev(self.samples) if len(self.samples) > 1 else math.nan

    @property
    def beyond(self) -> int:
        """Samples above the limit, and those with no value."""
        return sum(1 for s in self.samples if s > self.limit) + self.failed

    @property
    def sigma_level(self) -> float:
        """(limit - mean) / sigma; -inf when a sample failed outright or the mean is past the limit
        with no spread."""
        if self.failed or not self.samples:
            return -math.inf
        s = self.sigma
        if not s or s != s:
            return math.inf if self.mean <= self.limit else -math.inf
        return (self.limit - self.mean) / s

    def at(self, k: float) -> float:
        """mean + k sigma: the figure a Gaussian read of the sample gives at k sigma."""
        return self.mean + k * self.sigma

    def as_dict(self) -> dict:
        return {"n": self.n, "mean": self.mean, "sigma": self.sigma, "min": min(self.samples, default=None),
                "max": max(self.samples, default=None), "limit": self.limit, "beyond": self.beyond,
                "failed": self.failed, "sigma_level": _finite(self.sigma_level),
                "at_sigma": {f"{k:g}": self.at(k) for k in SIGMAS}, "samples": self.samples}


def _finite(x: float) -> float | None:
    return x if math.isfinite(x) else (1e9 if x > 0 else -1e9)


def delay_spread(delays: list[float | None], nominal: float) -> Spread:
    return Spread([d for d in delays if d is not None], nominal * (1 + OCV_DERATE),
                  sum(1 for d in delays if d is None))


def hold_spread(xmax: list[float], vdd: float) -> Spread:
    return Spread(list(xmax), NB.HOLD_LIMIT * vdd)


@dataclass
class Verdict:
    sigma_level: float
    meets: dict = field(default_factory=dict)      # "3" / "4.5" -> bool


def verdict(spreads: list[Spread]) -> Verdict:
    level = min(s.sigma_level for s in spreads)
    clean = all(s.beyond == 0 for s in spreads)
    return Verdict(level, {f"{k:g}": bool(clean and level >= k) for k in SIGMAS})


def gaussian_yield(level: float) -> float:
    """One-sided Gaussian probability of staying within a limit `level` sigmas away."""
    if not math.isfinite(level):
        return 1.0 if level > 0 else 0.0
    return 0.5 * (1 + math.erf(level / math.sqrt(2)))
