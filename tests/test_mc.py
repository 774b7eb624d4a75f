"""skerro mc: Monte Carlo on keeper contention, the CI part (docs/mc.md).

* the committed full run (docs/mc.json) is current: the first samples of
  every domino cell's evaluate delay (typ) and 110 C hold (mos_tt) are
  simulated again and must equal the committed ones (each sample has its own
  seed, so sample k is the same wherever it runs);
* a sample does not depend on the job it runs in (chunking);
* the client's fault: a keeper sized 4x too strong is caught (skr_dor8_sfld:
  its delay leaves the limit the intact cell meets at 3 sigma);
* each cell's sigma level is recorded for targets.toml;
* bad input is one line and exit 1.
"""
from __future__ import annotations

import subprocess
import sys
from pathlib import Path

import pytest

from skerro.cellspec import load
from skerro.flow.pex import extract
from skerro.mc import measure as M, run as R
from skerro.noise import bench as NB, domino_cells
from skerro.noise.measure import HOLD_TEMP
from skerro.pool import pool
from skerro.sim.corners import CORNERS
from skerro.targets import record_many

from .test_noise import KEEPERS, extracted_lines

CELLS = domino_cells()
TYP = NB.Cond(CORNERS["typ"].lib, CORNERS["typ"].vdd, CORNERS["typ"].temp)
CHECKED = 6                  # samples of each figure simulated again (of R.KEPT_SAMPLES committed)
DELAY_TOL = 0.3e-12          # s: a sample's delay reproduces to the measurement's resolution
HOLD_TOL = 0.2e-3            # V
DAMAGED = "skr_dor8_sfld"
SKERRO = [str(Path(sys.executable).parent / "skerro")]


def keeper_scaled(name: str, netlist: Path, out: Path, factor: float) -> Path:
    """A copy of the extracted netlist with every keeper device `factor` times as wide."""
    spec = load(name).CELL
    lines = netlist.read_text().splitlines()
    for d in KEEPERS[spec.notes["style"]]:
        for i in extracted_lines(spec, lines, spec.device(d)):
            f = lines[i].split()
            f = [f"w={float(x[2:]) * factor:.6g}" if x.startswith("w=") else x for x in f]
            lines[i] = " ".join(f)
    out.write_text("\n".join(lines) + "\n")
    return out


@pytest.fixture(scope="module")
def measured(tmp_path_factory):
    d = tmp_path_factory.mktemp("mc")
    committed = R.RESULTS.read_text() if R.RESULTS.is_file() else ""
    assert committed, f"{R.RESULTS} missing: run 'skerro mc all'"
    import json
    results = json.loads(committed)
    seed = results[CELLS[0]]["seed"]
    window = R.evaluate_window()
    with pool() as ex:
        nets = dict(zip(CELLS, ex.map(lambda n: extract(n).netlist, CELLS)))
    hot = NB.Cond("mos_tt", R.HOLD_VDD, HOLD_TEMP)
    todo = {}
    for n in CELLS:
        todo[("eval", n)] = lambda n=n: M.evaluate(n, TYP, window, 0, CHECKED, seed, d / n / "eval", nets[n])
        todo[("hold", n)] = lambda n=n: M.hold(n, hot, 0, 1, seed, d / n / "hold", nets[n])
    todo[("chunk", DAMAGED)] = lambda: M.evaluate(DAMAGED, TYP, window, 3, 2, seed, d / "chunk", nets[DAMAGED])
    strong = keeper_scaled(DAMAGED, nets[DAMAGED], d / "strong.spice", 4.0)
    todo[("strong", DAMAGED)] = lambda: M.evaluate(DAMAGED, TYP, window, 0, R.KEPT_SAMPLES, seed,
                                                   d / "strong", strong)
    with pool() as ex:
        futs = {k: ex.submit(todo[k]) for k in sorted(todo, key=lambda k: k[0] != "hold")}
        got = {k: f.result() for k, f in futs.items()}
    return results, got


@pytest.mark.parametrize("name", CELLS)
def test_committed_results_are_current(name, measured):
    """The first samples of the committed run come out again, delay and hold:
    a changed cell (or bench) with stale docs/mc.json fails here."""
    results, got = measured
    c = results[name]
    typ = c["corners"]["typ"]["delay"]["samples"][:CHECKED]
    again = got[("eval", name)]
    assert None not in again, f"{name}: the keeper won in a committed-seed sample"
    assert all(abs(a - b) <= DELAY_TOL for a, b in zip(again, typ)), (name, again, typ)
    hold = c["hold"]["mos_tt"]["samples"][:1]
    assert all(abs(a - b) <= HOLD_TOL for a, b in zip(got[("hold", name)], hold)), (name, got[("hold", name)], hold)


def test_sample_does_not_depend_on_its_job(measured):
    results, got = measured
    assert got[("chunk", DAMAGED)] == got[("eval", DAMAGED)][3:5]


def test_currency_check_can_fail(measured):
    """A 1 ps difference in one sample is past the tolerance the check uses."""
    results, got = measured
    again = list(got[("eval", CELLS[0])])
    again[0] += 1e-12
    typ = results[CELLS[0]]["corners"]["typ"]["delay"]["samples"][:CHECKED]
    assert not all(abs(a - b) <= DELAY_TOL for a, b in zip(again, typ))


def test_strong_keeper_is_caught(measured):
    """The client's fault: the keeper 4x too strong.  The intact cell meets 3 sigma
    in the committed run; the damaged copy, against the same limit (the intact
    cell's nominal delay + the derate), does not."""
    results, got = measured
    intact = results[DAMAGED]["corners"]["typ"]
    assert intact["meets"]["3"], intact["sigma_level"]
    damaged = M.delay_spread(got[("strong", DAMAGED)], intact["nominal"])
    v = M.verdict([damaged])
    assert not v.meets["3"], (damaged.mean, damaged.limit, v.sigma_level)


def test_sigma_levels_recorded(measured):
    """Each cell's sigma level (typ delay and hold), from the committed full run
    checked current above, goes to the targets list."""
    results, _ = measured
    record_many({f"mc_sigma:{n}": results[n]["corners"]["typ"]["sigma_level"] for n in CELLS},
                "tests/test_mc.py (docs/mc.json, checked current)",
                note=f"{results[CELLS[0]]['runs']} samples")


def test_verdict_and_spread():
    s = M.Spread([1.0, 1.1, 0.9, 1.0], limit=1.5)
    assert abs(s.sigma_level - (1.5 - 1.0) / s.sigma) < 1e-12 and s.beyond == 0
    assert M.verdict([s]).meets == {"3": True, "4.5": True}
    won = M.Spread([1.0, 1.1], limit=1.5, failed=1)
    assert M.verdict([won]).meets == {"3": False, "4.5": False}
    assert M.gaussian_yield(3.0) == pytest.approx(0.99865, abs=1e-5)


@pytest.mark.parametrize("args, words", [
    (["mc", "skr_nosuch"], "unknown"),
    (["mc", "skr_pclkbuf_x2"], "not a domino"),
    (["mc", DAMAGED, "--runs", "1"], "--runs"),
    (["mc", DAMAGED, "--runs", "abc"], "whole number"),
    (["mc", DAMAGED, "--seed", "-3"], "--seed"),
    (["mc", DAMAGED, "--corner", "hot"], "unknown corner"),
])
def test_bad_input_one_line(args, words):
    p = subprocess.run(SKERRO + args, capture_output=True, text=True, timeout=60)
    assert p.returncode == 1 and words in p.stderr and len(p.stderr.strip().splitlines()) == 1, p.stderr


def test_datasheet_section_from_results():
    """Every domino datasheet carries its Monte Carlo section from docs/mc.json;
    a cell missing from the results gets none (no stale numbers)."""
    from skerro.mc.report import datasheet_lines, load_results
    r = load_results()
    for n in CELLS:
        text = (R.ROOT / "cells" / n / f"{n}.md").read_text()
        assert "\n".join(datasheet_lines(n, r)) in text, n
    assert datasheet_lines(DAMAGED, {}) == []
