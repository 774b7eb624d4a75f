"""Pin access independent of the track grid (issue 13).

A cell sits on a 0.48 um site; the ORFS platform's tracks as installed put the
vertical Metal2 tracks at 0.42 pitch (seven offsets over a cell: k * 0.48 mod
0.42), the tech LEF's at 0.48.

* The LEF check (`skerro.lef.track_access_problems`): at every site offset
  over both grids, every signal pin offers a Via1 centred on a Metal2 track,
  its Metal1 enclosure inside the pin and Metal2 room for the via pad and a
  Via2 on any Metal3 track.  Held for the cells that wire on Metal2 inside
  (skerro.layout.static), whose own Metal2 can box a pin in, but for pins
  reached on their own Metal2; every miss of every cell is recorded
  (targets.toml row track_access_misses).
* OpenROAD's own pin access (`skerro.flow.pinaccess`): each of those cells at
  every site offset in both row orientations on both grids; no pin without an
  access point (DRT-0073).

The domino cells (skerro.layout.domino_pins: every signal pin lifted to a
Metal2 bar a site long) are held to no miss at all, in both checks.

Damaged copies: the counter bit's LEF as it was before the fix
(tests/cases/skr_cntbit_x1_boxed_in_pins.lef: pins on one 0.48 track, its
Metal2 close around them), which the LEF check reports; the counter bit's LEF
with Metal2 room for one Metal3 track at T and SI
(tests/cases/skr_cntbit_x1_one_metal3_track.lef), which the LEF check reports
against the two the cell file asks for; the counter bit with
Metal2 OBS over its RST pin, which OpenROAD's pin access reports (DRT-0073);
the footless OR8's LEF as it was before its pins had Metal2
(tests/cases/skr_dor8_sfld_short_pads.lef: one 0.30 um Metal1 pad per input,
one 0.48-grid track each), which both checks report (OpenROAD: no valid
access pattern, DRT-0085).
"""
from __future__ import annotations

import re
from pathlib import Path

import pytest

from skerro import CELLS_DIR
from skerro.cellspec import cell_names
from skerro.flow import pinaccess as PA
from skerro.lef import track_access_problems

CASES = Path(__file__).parent / "cases"
STATIC_CELLS = sorted(p.parent.name for p in CELLS_DIR.glob("*/*.py")
                      if p.stem == p.parent.name and "static_layout" in p.read_text())

DOMINO_CELLS = sorted(p.parent.name for p in CELLS_DIR.glob("*/*.py")
                      if p.stem == p.parent.name and "domino_layout" in p.read_text())
SHORT_PADS = CASES / "skr_dor8_sfld_short_pads.lef"


def test_static_cells_found():
    assert "skr_cntbit_x1" in STATIC_CELLS and len(STATIC_CELLS) >= 5, STATIC_CELLS


def _own_metal2_pins(cell):
    from skerro.lef import lef_path, parse_lef
    m = parse_lef(lef_path(cell).read_text())[cell]
    return {n for n, p in m.pins.items() if any(r[0] == "Metal2" for r in p.rects)}


@pytest.mark.parametrize("cell", STATIC_CELLS)
def test_lef_on_track_access_at_every_offset(cell):
    """Every pin of a static cell offers an on-track via at every offset, but
    for pins wired on through Metal2 inside the cell whose own Via1 lies in
    their access span (the router keeps V1.b from it): those are reached on
    their own Metal2 (LEF PORT) and counted in track_access_misses."""
    problems = track_access_problems(cell)
    pins = {re.search(r"pin (\S+)", p).group(1) for p in problems}
    assert pins <= _own_metal2_pins(cell), "\n".join(problems[:10])


def test_domino_cells_found():
    assert "skr_dor8_sfld" in DOMINO_CELLS and len(DOMINO_CELLS) == 8, DOMINO_CELLS


@pytest.mark.parametrize("cell", DOMINO_CELLS)
def test_domino_lef_on_track_access_at_every_offset(cell):
    """Every pin of a domino cell, X and CLK included, at every offset of both grids."""
    problems = track_access_problems(cell)
    assert problems == [], "\n".join(problems[:10])


def test_lef_check_catches_short_pads():
    problems = track_access_problems("skr_dor8_sfld", SHORT_PADS.read_text())
    pins = {re.search(r"pin (\S+)", p).group(1) for p in problems}
    assert {f"A{k}" for k in range(8)} | {"CLK", "X"} <= pins, pins


def test_lef_check_catches_boxed_in_pins():
    text = (CASES / "skr_cntbit_x1_boxed_in_pins.lef").read_text()
    problems = track_access_problems("skr_cntbit_x1", text)
    pins = {re.search(r"pin (\S+)", p).group(1) for p in problems}
    assert {"RST", "SI"} <= pins, pins
    assert any("0.42 um" in p for p in problems)


def test_lef_check_holds_two_metal3_tracks_where_asked():
    """The counter bit asks for Metal2 room reaching two Metal3 tracks on T and
    SI (notes['metal3_tracks']); its LEF before that
    (tests/cases/skr_cntbit_x1_one_metal3_track.lef, room for one) is caught
    on exactly those pins, and the cell as built holds them."""
    text = (CASES / "skr_cntbit_x1_one_metal3_track.lef").read_text()
    pins = {re.search(r"pin (\S+)", p).group(1) for p in track_access_problems("skr_cntbit_x1", text)}
    assert pins == {"T", "SI"}, pins
    now = {re.search(r"pin (\S+)", p).group(1) for p in track_access_problems("skr_cntbit_x1")}
    assert not now & {"T", "SI"}, now


def test_misses_recorded():
    """The buffer cells keep every Metal2 track over them free, but their input
    strips (0.30 um at 0.48 pitch) hold an on-track via only at some offsets of
    the 0.42 grid; a few static-cell pins have their own Via1 in the span: all
    counted, a targets row until met (the domino cells have none left)."""
    from skerro.targets import record
    misses = sum(len(track_access_problems(c)) for c in cell_names())
    record("track_access_misses", misses, "tests/test_pinaccess.py",
           note="pins x site offsets x grids (0.42, 0.48) without an on-track Via1, every cell")
    assert misses >= 0


@pytest.mark.parametrize("grid", PA.GRIDS)
def test_openroad_reaches_every_pin_at_every_offset(grid):
    problems = PA.pin_access_problems(STATIC_CELLS + DOMINO_CELLS, grid)
    assert problems == [], "\n".join(problems[:20])


def test_openroad_check_catches_short_pads():
    """The OR8 with one short Metal1 pad per input: on the platform's 0.42 grid
    OpenROAD finds no conflict-free access pattern at some site offsets (2 in
    R0 and 5 in MX).  Placed at offset 2 alone: a failing pattern search costs
    OpenROAD about 15 CPU-s a placement, 240 over all fourteen."""
    cell = "skr_dor8_sfld"
    problems = PA.pin_access_problems([cell], "platform", lefs={cell: SHORT_PADS}, offsets=(2,), orients=("R0",))
    assert problems and any("DRT-0085" in p or "DRT-0073" in p for p in problems), problems[:5]


def _boxed_in_rst(tmp_path):
    cell = "skr_cntbit_x1"
    text = (CELLS_DIR / cell / f"{cell}.lef").read_text()
    pin = re.search(r"PIN RST\n(.*?)END RST", text, re.S).group(1)
    rects = [tuple(map(float, m)) for m in
             re.findall(r"RECT ([\d.]+) ([\d.]+) ([\d.]+) ([\d.]+) ;", pin.split("LAYER Metal2")[0])]
    x0, x1 = min(r[0] for r in rects), max(r[2] for r in rects)
    y0, y1 = min(r[1] for r in rects), max(r[3] for r in rects)
    # Metal2 over the pin (and its own Metal2) and 0.5 um around it
    for r in re.findall(r"RECT ([\d.]+) ([\d.]+) ([\d.]+) ([\d.]+) ;", pin):
        x0, y0 = min(x0, float(r[0])), min(y0, float(r[1]))
        x1, y1 = max(x1, float(r[2])), max(y1, float(r[3]))
    obs = ("    LAYER Metal2 ;\n"
           f"      RECT {x0 - 0.5:.3f} {y0 - 0.5:.3f} {x1 + 0.5:.3f} {y1 + 0.5:.3f} ;\n")
    assert "  OBS\n" in text
    bad = tmp_path / f"{cell}.lef"
    bad.write_text(text.replace("  OBS\n", "  OBS\n" + obs, 1))
    return cell, bad


def test_openroad_check_catches_boxed_in_pin(tmp_path):
    """One placement is enough to show the damage (every offset loses RST): the
    counter bit costs OpenROAD about 14 CPU-s a placement."""
    cell, bad = _boxed_in_rst(tmp_path)
    problems = PA.pin_access_problems([cell], "platform", lefs={cell: bad}, offsets=(0,), orients=("R0",))
    assert any(p.startswith(f"{cell}/RST platform") for p in problems), problems[:5]
    assert problems and all("DRT-0073" in p for p in problems)


def test_offsets_per_grid():
    """The platform's 0.42 grid meets a 0.48 site at seven offsets, the tech
    LEF's 0.48 grid at one: the OpenROAD check places that many."""
    assert PA.distinct_offsets(0.42) == 7
    assert PA.distinct_offsets(0.48) == 1
