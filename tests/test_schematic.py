"""xschem views: the committed CDL is what xschem makes of the committed .sch,
and it says what the CellSpec device table says."""
import shutil

import pytest

from skerro import CELLS_DIR
from skerro.cellspec import cell_names, load
from skerro.errors import SkerroError
from skerro.schematic import check_cdl_matches_spec, export_cdl

CELLS = cell_names()


@pytest.mark.parametrize("cell", CELLS)
def test_fresh_export_equals_committed_cdl(cell, tmp_path):
    # No skip: xschem is on PATH in CI, and a missing xschem must fail loudly.
    fresh = export_cdl(cell, tmp_path).read_bytes()
    assert fresh == (CELLS_DIR / cell / f"{cell}.cdl").read_bytes(), \
        f"{cell}.cdl is stale: regenerate with python -m skerro.schematic {cell}"


@pytest.mark.parametrize("cell", CELLS)
def test_committed_cdl_matches_spec(cell):
    text = (CELLS_DIR / cell / f"{cell}.cdl").read_text()
    assert check_cdl_matches_spec(text, load(cell).CELL) == []


def _damaged_copy(cell, tmp_path):
    """A copy of the cell's .sch with the first device's gate label renamed."""
    spec = load(cell).CELL
    dev = spec.devices[0]
    lines = (CELLS_DIR / cell / f"{cell}.sch").read_text().splitlines(keepends=True)
    # The writer puts the gate wire + label 20 and 40 units left of the device origin;
    # find the device origin from its instance line, then rename the label there.
    inst = next(l for l in lines if f"{{name=M{dev.name}" in l).split()
    gx, gy = int(inst[2]) - 60, int(inst[3])
    out, hit = [], 0
    for l in lines:
        f = l.split()
        if f[:1] == ["C"] and f[1] == "{lab_pin.sym}" and (int(f[2]), int(f[3])) == (gx, gy):
            l = l.replace(f"lab={dev.g}}}", "lab=DAMAGED}")
            hit += 1
        out.append(l)
    assert hit == 1, "could not find the gate label to damage"
    d = tmp_path / "src"
    d.mkdir()
    (d / f"{cell}.sch").write_text("".join(out))
    return d, dev


@pytest.mark.parametrize("cell", CELLS)
def test_damaged_gate_label_is_caught(cell, tmp_path):
    src, dev = _damaged_copy(cell, tmp_path)
    # xschem itself rejects the undriven net (exit 10) ...
    with pytest.raises(SkerroError, match="undriven node: DAMAGED"):
        export_cdl(cell, tmp_path / "out", celldir=src)
    # ... and the netlist it still writes is caught by the spec check.
    text = export_cdl(cell, tmp_path / "out", celldir=src, strict=False).read_text()
    problems = check_cdl_matches_spec(text, load(cell).CELL)
    assert any(p.startswith(f"MM{dev.name}: nets") and "DAMAGED" in p for p in problems), problems


def test_check_finds_text_damage():
    cell = CELLS[0]
    spec = load(cell).CELL
    good = (CELLS_DIR / cell / f"{cell}.cdl").read_text()
    dev = spec.devices[-1]
    line = next(l for l in good.splitlines() if l.startswith(f"MM{dev.name} "))
    cases = {
        "w=": line.replace(" w=", " w=9"),
        "l=": line.replace(" l=0.13u", " l=0.15u"),
        "missing": "",
    }
    for what, repl in cases.items():
        bad = good.replace(line, repl)
        assert check_cdl_matches_spec(bad, spec), f"{what} damage not caught"
    swapped = good.replace(f".subckt {cell} ", f".subckt {cell} XX ")
    assert any("ports" in p for p in check_cdl_matches_spec(swapped, spec))


def test_missing_xschem_is_one_line_error(tmp_path, monkeypatch):
    monkeypatch.setattr(shutil, "which", lambda _: None)
    with pytest.raises(SkerroError, match="xschem not found"):
        export_cdl(CELLS[0], tmp_path)
