"""Datasheets: committed, current (text and pictures equal a fresh generation), small pictures."""
from __future__ import annotations

import re

import pytest

from skerro import datasheet as ds
from skerro import datasheet_figures as F
from skerro.cellspec import cell_names

CELLS = cell_names()


@pytest.mark.parametrize("name", CELLS)
def test_datasheet_is_current(name):
    p = ds.md_path(name)
    assert p.is_file(), f"{p} missing: run 'skerro datasheet {name}'"
    assert p.read_text() == ds.datasheet_text(name), f"{p} is stale: run 'skerro datasheet {name}'"


@pytest.mark.parametrize("name", CELLS)
def test_pictures_are_current_and_small(name):
    page = ds.md_path(name).read_text()
    for path, make in ds.pictures(name):
        assert path.is_file(), f"{path} missing: run 'skerro datasheet {name}'"
        assert f"]({path.name})" in page, f"{ds.md_path(name)} does not show {path.name}"
        data = path.read_bytes()
        assert len(data) <= ds.PNG_LIMIT, f"{path} is {len(data)} bytes"
        if make is F.wave_png:
            continue    # a copy of the sim run's plot: tests/test_sim.py compares it after its run
        assert data == make(name), f"{path} is stale: run 'skerro datasheet {name}'"


def test_stale_picture_is_caught(tmp_path, monkeypatch):
    """A picture whose source changed no longer equals a fresh one (symbol pin renamed;
    the redrawn sim plot is tests/test_sim.py's)."""
    name = "skr_hitlat_x1"
    sym = tmp_path / name / f"{name}.sym"
    sym.parent.mkdir()
    sym.write_text((ds.CELLS_DIR / name / f"{name}.sym").read_text().replace("{RD}", "{RX}"))
    monkeypatch.setattr(F, "CELLS_DIR", tmp_path)
    assert F.pinout_png(name) != ds.CELLS_DIR.joinpath(name, f"{name}_pinout.png").read_bytes()
    monkeypatch.undo()


def _bar_length(im) -> int:
    """Longest run of dark pixels on one row: the scale bar."""
    w, h = im.size
    best = 0
    for y in range(h):
        run = 0
        for x in range(w):
            run = run + 1 if im.getpixel((x, y)) < 40 else 0
            best = max(best, run)
    return best


def test_layout_has_pin_labels_and_scale_bar():
    """Labels and a 1 um bar drawn over a blank picture; the blank itself (the damaged copy) has neither."""
    import io
    from PIL import Image
    name = "skr_hitlat_x1"
    buf = io.BytesIO()
    Image.new("RGB", (ds.LAYOUT_WIDTH, ds.LAYOUT_HEIGHT), "white").save(buf, format="PNG")
    view = (-1.0, -1.0, 5.32, 4.78)                  # um; 100 px per um across
    blank = Image.open(buf).convert("L")
    im = Image.open(io.BytesIO(F.label_layout(buf.getvalue(), name, view))).convert("L")
    px_per_um = ds.LAYOUT_WIDTH / (view[2] - view[0])
    assert _bar_length(blank) < 0.9 * px_per_um
    assert abs(_bar_length(im) - px_per_um * F.SCALE_BAR_UM) <= 6, "no 1 um scale bar"
    dark = sum(im.histogram()[:128]) - sum(blank.histogram()[:128])
    assert dark > 200 * 5, "pin labels missing"     # five pins, a boxed name each
    assert "pin names from the LEF" in ds.md_path(name).read_text()


def _table_names(text: str) -> set[str]:
    """Names in the header rows of the page's truth/state/function table."""
    sec = text.split("## Truth table")[-1] if "## Truth table" in text else \
        text.split("## State table")[-1] if "## State table" in text else text.split("## Function table")[-1]
    head = sec.strip().splitlines()[0]
    return {re.sub(r" before$", "", c.strip()) for c in head.strip("|").split("|")}


def _names_ok(name: str, text: str) -> list[str]:
    from skerro.cellspec import load
    pins = {p.name for p in load(name).CELL.pins}
    bad = []
    for n in _table_names(text):
        for part in re.split(r"\.\.", n):
            if part not in pins:
                bad.append(part)
    funcs = re.findall(r"^- `(\w+) = (.*)`$", text.split("## Function\n")[-1].split("## ")[0], re.M) \
        if "## Function\n" in text else []
    for o, f in funcs:
        bad += [v for v in re.findall(r"[A-Za-z_]\w*", f) if v not in pins]
    return bad


@pytest.mark.parametrize("name", CELLS)
def test_tables_use_pin_names_only(name):
    text = ds.md_path(name).read_text()
    assert any(t in text for t in ("## Truth table", "## State table", "## Function table")), f"{name}: no table"
    assert not _names_ok(name, text), f"{name}: internal names {_names_ok(name, text)}"


def test_internal_name_in_table_is_caught():
    name = "skr_hitlat_x1"
    text = ds.md_path(name).read_text()
    assert _names_ok(name, text.replace("| Q before |", "| IQ before |"))
    assert _names_ok(name, text.replace("## Pins", "## Function\n\n- `Q = IQ`\n\n## Pins"))


def test_new_constraint_group_appears():
    """Constraints are read generically: a min_pulse_width timing group added to the Liberty shows up."""
    import copy
    libs = ds._libraries()
    name = "skr_hitlat_x1"
    corner = next(c for c, L in libs.items() if L.sub("cell", name))
    cell = libs[corner].one("cell", name)
    pin = cell.one("pin", "HIT")
    t = copy.deepcopy(next(t for t in cell.one("pin", "Q").sub("timing")))
    t.attrs = [("related_pin", "HIT"), ("timing_type", "min_pulse_width")]
    tb = next(g for g in t.groups if g.kind == "cell_rise")
    tb.kind = "rise_constraint"
    t.groups = [tb]
    pin.groups.append(t)
    text = ds.datasheet_text(name, libs)
    assert "min_pulse_width HIT rise" in text
    assert text != ds.md_path(name).read_text()


def test_changed_liberty_makes_the_page_stale():
    """A capacitance changed in the Liberty changes the page: the currency check would catch it."""
    libs = ds._libraries()
    name = next((n for n in CELLS if any(L.sub("cell", n) for L in libs.values())), None)
    assert name, "no characterised cell"
    corner = next(c for c, L in libs.items() if L.sub("cell", name))
    cell = libs[corner].one("cell", name)
    pin = next(p for p in cell.sub("pin") if p.attr("capacitance"))
    pin.attrs = [(k, str(float(v) * 2) if k == "capacitance" else v) for k, v in pin.attrs]
    assert ds.datasheet_text(name, libs) != ds.md_path(name).read_text()


def test_schematic_groups_gates_and_catches_a_rewired_device(tmp_path, monkeypatch):
    """hitlat is two NOR2 and an inverter; one gate moved to another net changes the committed picture."""
    from skerro import datasheet_schematic as S
    name = "skr_hitlat_x1"
    cdl = (ds.CELLS_DIR / name / f"{name}.cdl").read_text()
    ports, _dirs, devs = S.parse_cdl(cdl)
    got = [(g["kind"], g["outs"]) for g in S.gates(devs, ports)]
    assert got == [("NOR2", ["QB"]), ("NOR2", ["Y"]), ("INV", ["Q"])], got
    (tmp_path / name).mkdir()
    (tmp_path / name / f"{name}.cdl").write_text(cdl.replace("MMQN Q QB VSS", "MMQN Q Y VSS"))
    monkeypatch.setattr(S, "CELLS_DIR", tmp_path)
    assert S.schematic_png(name) != ds.sch_png_path(name).read_bytes()
