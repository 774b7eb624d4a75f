"""Behavioural Verilog models: text, compile (Icarus, Verilator), and vectors."""
from __future__ import annotations

import re
import subprocess

import pytest

from skerro import verilog
from skerro.cellspec import SUPPLY_PINS, CellSpec, Pin, cell_names, load
from skerro.errors import SkerroError


def _dor8(name, style, notes=True):
    pins = [Pin(f"A{i}", "INPUT") for i in range(8)] + [Pin("CLK", "INPUT"), Pin("X", "OUTPUT")]
    return CellSpec(
        name=name, summary=f"test domino OR8 ({style})", pins=pins + SUPPLY_PINS, devices=[],
        function="CLK & (A0 | A1 | A2 | A3 | A4 | A5 | A6 | A7)",
        notes={"style": style} if notes else {})


# Stand-ins for the coming skr_dor8_sfld / skr_dor8_ftd, so the domino model is
# tested before those cells exist; the real ones join through cell_names().
TEST_SPECS = [_dor8("tst_dor8_sfld", "sfld"), _dor8("tst_dor8_ftd", "ftd")]


def _spec(cell):
    return cell if isinstance(cell, CellSpec) else load(cell).CELL


def _id(cell):
    return cell.name if isinstance(cell, CellSpec) else cell


ALL = cell_names() + TEST_SPECS
REAL = cell_names()
DOMINOES = [c for c in ALL if verilog.domino_style(_spec(c))]
BUFFERS = [c for c in ALL if not verilog.domino_style(_spec(c))
           and verilog.custom_model(_spec(c)) is None      # not the pulse stretcher (X = A, late)
           and _spec(c).function.strip() in ("A",)]


def _source(cell) -> str:
    spec = _spec(cell)
    p = verilog.verilog_path(spec.name)
    return p.read_text() if isinstance(cell, str) else verilog.write_verilog(spec)


def _bad(results):
    return [f"{v} expected {e} got {g}" for v, e, g in verilog.mismatches(results)]


# ---------------------------------------------------------------------------
# Model text
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("cell", REAL)
def test_written_model_is_current(cell):
    p = verilog.verilog_path(cell)
    assert p.is_file(), f"{p} missing: run skerro.verilog.generate('{cell}')"
    assert p.read_text() == verilog.write_verilog(load(cell).CELL), \
        f"{p} stale: run skerro.verilog.generate('{cell}')"


@pytest.mark.parametrize("cell", ALL, ids=_id)
def test_model_text(cell):
    spec = _spec(cell)
    text = verilog.write_verilog(spec)
    assert text == verilog.write_verilog(spec)                  # deterministic
    assert text.endswith("endmodule\n`endcelldefine\n")
    assert "`timescale 1ns/1ps" in text and "`celldefine" in text
    assert not re.search(r"\b(primitive|table)\b", text)        # no UDPs
    # characterized typ delays for a cell in the Liberty, placeholders for one not yet in it
    from skerro import verilog_timing
    if verilog_timing.liberty_cell(spec.name) is None:
        assert verilog_timing.PLACEHOLDER_NOTE in text
    else:
        assert "characterized typ values" in text and verilog.PLACEHOLDER_DELAY not in text
    # every arc has a path; a sequential cell's input without one is timing-checked
    assert verilog.missing_arcs(spec, text) == []
    assert "`ifdef USE_POWER_PINS" in text


def test_generate_atomic_and_stable(tmp_path, monkeypatch):
    monkeypatch.setattr(verilog, "CELLS_DIR", tmp_path)
    spec = TEST_SPECS[0]
    p = verilog.generate(spec)
    assert p == tmp_path / spec.name / f"{spec.name}.v"
    first = p.read_bytes()
    verilog.generate(spec)
    assert p.read_bytes() == first
    assert sorted(x.name for x in p.parent.iterdir()) == [p.name]   # no temp left


def test_style_from_name_and_errors():
    assert verilog.domino_style(_dor8("x_dor8_sfld", "sfld", notes=False)) == "sfld"
    assert verilog.domino_style(_dor8("x_dor8_ftd", "ftd", notes=False)) == "ftd"
    with pytest.raises(SkerroError):
        verilog.domino_style(_dor8("x_dor8", "sfld", notes=False))
    spec = _dor8("x_dor8", "sfld")
    spec.notes["style"] = "np"
    with pytest.raises(SkerroError):
        verilog.domino_style(spec)


@pytest.mark.parametrize("text,verilog_text", [
    ("A", "A"),
    ("!A", "~A"),
    ("A'", "~A"),
    ("A B + C", "((A & B) | C)"),
    ("A*B|!(C+D)", "((A & B) | ~(C | D))"),
    ("A ^ B & C", "((A ^ B) & C)"),
    ("CLK & (A0 | A1)", "(CLK & (A0 | A1))"),
])
def test_parse_function(text, verilog_text):
    assert verilog.to_verilog(verilog.parse_function(text)) == verilog_text


@pytest.mark.parametrize("text", ["", "A +", "(A", "A $ B", "A)"])
def test_parse_function_errors(text):
    with pytest.raises(SkerroError):
        verilog.parse_function(text)


# ---------------------------------------------------------------------------
# Tools
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("power", [False, True], ids=["nopower", "power"])
@pytest.mark.parametrize("cell", ALL, ids=_id)
def test_iverilog_compiles(cell, power, tmp_path):
    spec = _spec(cell)
    (tmp_path / "m.v").write_text(_source(cell))
    cmd = ["iverilog", "-g2012", "-gspecify", "-s", spec.name, "-o", "m.vvp", "m.v"]
    if power:
        cmd.insert(1, "-DUSE_POWER_PINS")
    r = subprocess.run(cmd, cwd=tmp_path, capture_output=True, text=True)
    assert r.returncode == 0, r.stderr
    # Icarus parses $setup/$hold/... and says it does not simulate them, once per
    # check; that notice is the only warning a sequential cell's model may give
    assert verilog.icarus_warnings(r.stderr) == [], r.stderr


@pytest.mark.parametrize("power", [False, True], ids=["nopower", "power"])
@pytest.mark.parametrize("cell", ALL, ids=_id)
def test_verilator_lint(cell, power, tmp_path):
    spec = _spec(cell)
    f = tmp_path / f"{spec.name}.v"
    f.write_text(_source(cell))
    cmd = ["verilator", "--lint-only", "-Wall", "--top-module", spec.name, f.name]
    if power:
        cmd.insert(1, "-DUSE_POWER_PINS")
    r = subprocess.run(cmd, cwd=tmp_path, capture_output=True, text=True)
    assert r.returncode == 0, r.stderr


# ---------------------------------------------------------------------------
# Vectors
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("cell", ALL, ids=_id)
def test_standard_vectors(cell, tmp_path):
    vecs = verilog.standard_vectors(cell)
    res = verilog.run_vectors(cell, vecs, source=_source(cell), workdir=tmp_path)
    assert len(res) == len(vecs)
    assert not _bad(res)


@pytest.mark.parametrize("cell", BUFFERS, ids=_id)
def test_buffer_follows_input(cell):
    seq = [({"A": a}, {"X": a}) for a in "0101x0"]
    assert not _bad(verilog.run_vectors(cell, seq, source=_source(cell)))


def _domino_hand_vectors(spec):
    """Literal domino expectations, written from the rules, not from reference()."""
    d = verilog.data_inputs(spec)
    style = verilog.domino_style(spec)

    def v(clk, high=(), x=()):
        vec = {n: ("x" if n in x else "1" if n in high else "0") for n in d}
        vec["CLK"] = clk
        return vec

    seq = [
        (v("0"), "0"),                   # precharge, inputs low
        (v("1"), "0"),                   # evaluate, nothing high: stays 0
        (v("1"), "0"),
    ]
    for n in d:                          # each input alone
        seq += [(v("0"), "0"), (v("1"), "0"), (v("1", [n]), "1"),
                (v("1"), "1"),           # monotonic: input fell, X holds 1
                (v("0"), "0")]           # CLK falls: precharge
    seq += [(v("1", d), "1"), (v("1"), "1"), (v("0"), "0")]           # all high
    seq += [(v("1", [d[0]]), "1"), (v("1", [d[0], d[-1]]), "1"),     # more rising: still 1
            (v("1", [d[-1]]), "1"), (v("1"), "1"), (v("0"), "0")]
    crow = "x" if style == "sfld" else "0"
    seq += [(v("0", [d[0]]), crow),     # input high in precharge
            (v("0", d), crow),
            (v("0"), "0"),               # recovers once inputs are low
            (v("1"), "0"),
            (v("0", x=[d[1]]), crow),     # unknown input in precharge
            (v("0"), "0")]
    seq += [(v("x"), "x"), (v("0"), "0")]
    return [(vec, {"X": e}) for vec, e in seq]


def _is_or_domino(spec):
    tree = verilog.function_tree(spec)
    return tree == ("or", [("var", n) for n in verilog.data_inputs(spec)])


OR_DOMINOES = [c for c in DOMINOES if _is_or_domino(_spec(c))]


@pytest.mark.parametrize("cell", OR_DOMINOES, ids=_id)
def test_domino_hand_vectors(cell, tmp_path):
    spec = _spec(cell)
    vecs = _domino_hand_vectors(spec)
    # the Python reference agrees with the hand expectations
    assert verilog.reference(spec, [v for v, _ in vecs]) == [e for _, e in vecs]
    res = verilog.run_vectors(cell, vecs, source=_source(cell), workdir=tmp_path)
    assert not _bad(res)


# ---------------------------------------------------------------------------
# Damage: broken models must fail the same checks
# ---------------------------------------------------------------------------

def _damaged(text, old, new):
    assert old in text, f"damage target {old!r} not in model"
    return text.replace(old, new)


@pytest.mark.parametrize("cell", BUFFERS, ids=_id)
def test_damage_buffer_inverted(cell, tmp_path):
    bad = _damaged(_source(cell), "assign X = A;", "assign X = ~A;")
    res = verilog.run_vectors(cell, verilog.standard_vectors(cell), source=bad, workdir=tmp_path)
    assert _bad(res)


DAMAGE = {
    "or_to_and": (" | A1 ", " & A1 "),
    "no_latch": ("q = q | pd;", "q = pd;"),
    "no_precharge": ("if (CLK === 1'b0)", "if (CLK === 1'bz)"),
}


@pytest.mark.parametrize("damage", sorted(DAMAGE))
@pytest.mark.parametrize("cell", OR_DOMINOES, ids=_id)
def test_damage_domino(cell, damage, tmp_path):
    spec = _spec(cell)
    bad = _damaged(_source(cell), *DAMAGE[damage])
    for vecs in (verilog.standard_vectors(spec), _domino_hand_vectors(spec)):
        res = verilog.run_vectors(cell, vecs, source=bad, workdir=tmp_path)
        assert _bad(res), f"{damage} not caught"


@pytest.mark.parametrize("cell", OR_DOMINOES, ids=_id)
def test_damage_domino_wrong_style(cell, tmp_path):
    spec = _spec(cell)
    style = verilog.domino_style(spec)
    other = CellSpec(spec.name, spec.summary, spec.pins, spec.devices, spec.function,
                     {**spec.notes, "style": "ftd" if style == "sfld" else "sfld"})
    bad = verilog.write_verilog(other)
    res = verilog.run_vectors(cell, verilog.standard_vectors(spec), source=bad, workdir=tmp_path)
    assert _bad(res)


def test_run_vectors_reports_missing_input():
    with pytest.raises(SkerroError):
        verilog.run_vectors(TEST_SPECS[0], [({"CLK": "0"}, None)])
