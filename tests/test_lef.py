"""LEF views: generated from the layout, equal to the committed files, and
checked against the GDS; pins reachable on the routing grid."""
from __future__ import annotations

import re

import klayout.db as db
import pytest

from skerro import template as T
from skerro.build import build_layout
from skerro.cellspec import cell_names, load
from skerro.errors import SkerroError
from skerro.lef import (check_lef_against_gds, lef_path, merged_lef, parse_lef,
                        pin_grid_problems, read_gds, write_lef)
from skerro.tech import LAYERS

CELLS = cell_names()


@pytest.fixture(scope="module")
def fresh_gds(tmp_path_factory):
    """Every cell's GDS built now from its generator (never a stale build/)."""
    d = tmp_path_factory.mktemp("gds")
    out = {}
    for n in CELLS:
        p = d / f"{n}.gds"
        build_layout(n).write(p)
        out[n] = p
    return out


@pytest.mark.parametrize("name", CELLS)
def test_lef_equals_committed(name, fresh_gds, tmp_path):
    committed = lef_path(name)
    assert committed.is_file(), f"{committed} missing: run python -m skerro.lef {name}"
    out = tmp_path / f"{name}.lef"
    out.write_text(write_lef(name, fresh_gds[name]))
    assert out.read_text() == committed.read_text(), \
        f"{committed} is stale: run python -m skerro.lef {name}"


@pytest.mark.parametrize("name", CELLS)
def test_lef_matches_gds(name, fresh_gds):
    text = write_lef(name, fresh_gds[name])
    assert check_lef_against_gds(text, fresh_gds[name], name) == []
    m = parse_lef(text)[name]
    spec = load(name).CELL
    assert [p for p in m.pins] == [p.name for p in spec.pins]
    assert m.size[1] == pytest.approx(T.HEIGHT)
    assert round(m.size[0] / T.SITE_WIDTH, 6).is_integer()


@pytest.mark.parametrize("name", CELLS)
def test_pins_on_grid(name, fresh_gds):
    assert pin_grid_problems(name, fresh_gds[name]) == []


def _signal_pin(name):
    """The cell's first input pin (a domino's A0: one of the array's narrow pins)."""
    return next(p.name for p in load(name).CELL.signal_pins if p.direction == "INPUT")


@pytest.mark.parametrize("name", CELLS)
def test_moved_rect_is_caught(name, fresh_gds, tmp_path):
    text = write_lef(name, fresh_gds[name])
    pin = _signal_pin(name)
    lines = text.splitlines()
    start = lines.index(f"  PIN {pin}")
    k = next(i for i in range(start, len(lines)) if lines[i].strip().startswith("RECT"))
    x0, y0, x1, y1 = map(float, re.findall(r"-?\d+\.\d+", lines[k]))
    lines[k] = f"        RECT {x0 + 0.1:.3f} {y0:.3f} {x1 + 0.1:.3f} {y1:.3f} ;"
    bad = tmp_path / f"{name}.lef"
    bad.write_text("\n".join(lines) + "\n")
    problems = check_lef_against_gds(bad.read_text(), fresh_gds[name], name)
    assert any(f"pin {pin} " in p for p in problems), problems


@pytest.mark.parametrize("name", CELLS)
def test_lef_other_damage_is_caught(name, fresh_gds):
    text = write_lef(name, fresh_gds[name])
    pin = _signal_pin(name)
    spec = load(name).CELL
    direction = next(p.direction for p in spec.pins if p.name == pin)
    wrong = "OUTPUT" if direction == "INPUT" else "INPUT"
    bad_dir = text.replace(f"  PIN {pin}\n    DIRECTION {direction} ;", f"  PIN {pin}\n    DIRECTION {wrong} ;", 1)
    assert any("DIRECTION" in p for p in check_lef_against_gds(bad_dir, fresh_gds[name], name))
    bad_size = re.sub(r"SIZE (\d+\.\d+) BY", lambda m: f"SIZE {float(m.group(1)) + 0.48:.3f} BY", text, count=1)
    assert any("SIZE" in p for p in check_lef_against_gds(bad_size, fresh_gds[name], name))
    a = text.index(f"  PIN {pin}\n")
    b = text.index(f"  END {pin}\n") + len(f"  END {pin}\n")
    assert any(f"pin {pin} missing" in p
               for p in check_lef_against_gds(text[:a] + text[b:], fresh_gds[name], name))


@pytest.mark.parametrize("name", CELLS)
def test_shrunk_pin_is_caught(name, fresh_gds, tmp_path):
    """Replace one signal pin's Metal1.pin shapes by a small box between tracks,
    and cut the Via1 that lifts it to a Metal2 bar of its own (a domino pin,
    which the router would otherwise still reach there)."""
    pin = _signal_pin(name)
    ly = db.Layout()
    ly.read(str(fresh_gds[name]))
    top = ly.cell(name)
    li_pin = ly.find_layer(*LAYERS["Metal1.pin"])
    li_txt = ly.find_layer(*LAYERS["Metal1.text"])
    g = read_gds(fresh_gds[name], name)
    region = g.pins[pin]
    for sh in list(top.shapes(li_pin).each()):
        if not (db.Region(sh.polygon) & region).is_empty():
            top.shapes(li_pin).erase(sh)
    li_v1 = ly.find_layer(*LAYERS["Via1"])
    if li_v1 is not None:
        for sh in list(top.shapes(li_v1).each()):
            if not (db.Region(sh.polygon) & region).is_empty():
                top.shapes(li_v1).erase(sh)
    for sh in list(top.shapes(li_txt).each()):
        if sh.is_text() and sh.text.string == pin:
            top.shapes(li_txt).erase(sh)
    # a 0.1 x 0.1 um box centred between tracks, inside the old pin's bbox
    bb = region.bbox()
    dbu = ly.dbu
    px, py = round(T.M2_PITCH / dbu), round(T.TRACK_PITCH / dbu)
    cx = (bb.center().x // px) * px + px // 2
    cy = (bb.center().y // py) * py + py // 2
    box = db.Box(cx - 50, cy - 50, cx + 50, cy + 50)
    top.shapes(li_pin).insert(box)
    top.shapes(li_txt).insert(db.Text(pin, db.Trans(box.center().x, box.center().y)))
    bad = tmp_path / f"{name}.gds"
    ly.write(str(bad))
    problems = pin_grid_problems(name, bad)
    assert any(f"pin {pin} holds no" in p for p in problems), problems


def test_boxed_in_pin_is_caught(fresh_gds, tmp_path):
    """Foreign Metal2 next to every track crossing of a pin (the DRT-0073 fault
    the check block found): the pin-grid check reports the pin."""
    name = "skr_pclkbuf_x2" if "skr_pclkbuf_x2" in CELLS else CELLS[0]
    pin = _signal_pin(name)
    ly = db.Layout()
    ly.read(str(fresh_gds[name]))
    top = ly.top_cell()
    bb = read_gds(fresh_gds[name], name).pins[pin].bbox()
    d = ly.dbu
    hw, hl = (round(v / d) for v in T.pin_metal2_clear())
    gap = round(0.1 / d)                   # under Mn.b from the kept room
    m2 = ly.layer(*LAYERS["Metal2"])
    px = round(T.M2_PITCH / d)
    for kx in range(bb.left // px, bb.right // px + 2):
        x = kx * px + hw + gap             # a 0.2 um strip beside each Metal2 track
        top.shapes(m2).insert(db.Box(x, bb.bottom - hl, x + round(0.2 / d), bb.top + hl))
    bad = tmp_path / f"{name}.gds"
    ly.write(str(bad))
    assert pin_grid_problems(name, fresh_gds[name]) == []
    assert any(f"pin {pin} holds no" in p for p in pin_grid_problems(name, bad))


def test_merged_lef(fresh_gds):
    text = merged_lef(CELLS)
    macros = parse_lef(text)
    assert sorted(macros) == CELLS
    assert text.count("END LIBRARY") == 1
    assert "SITE CoreSite\n" not in text           # the kit's stdcell LEF defines the site
    assert "SITE CoreSite\n" in merged_lef(CELLS[:1], with_site=True)


def test_missing_gds_is_one_line_error(tmp_path):
    with pytest.raises(SkerroError) as e:
        write_lef(CELLS[0], tmp_path / "nothing.gds")
    assert "\n" not in str(e.value)
