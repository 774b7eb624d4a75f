"""skerro compare: bad input, the tree mapping, a kit cell's extraction, one real
comparison (an OR8 domino against the kit's tree), and the library table's currency.

Each check has a damaged case it must catch: a row with two drivers on a net,
a kit layout with a pin label removed (the extraction refuses it), a kpex
report with an inconsistency that is not a rail terminal (not repaired), a
reference with an input's polarity wrong (it does not do the function), the
docs table edited and the figures measured from other inputs.
"""
import json
import os
import subprocess
import sys
from pathlib import Path

import pytest

from skerro.errors import SkerroError

SKERRO = [str(Path(sys.executable).parent / "skerro")]


def run(args):
    return subprocess.run(SKERRO + args, capture_output=True, text=True, env=dict(os.environ), timeout=300)


# ------------------------------------------------------------------ bad input ---
@pytest.mark.parametrize("args, words", [
    (["compare", "skr_dor8_lck"], "at least two operands"),
    (["compare", "skr_nope", "sg13g2_or4_1"], "unknown operand 'skr_nope'"),
    (["compare", "skr_dor8_lck", "sg13g2_nope_1"], "unknown kit cell 'sg13g2_nope_1'"),
    (["compare", "skr_dor8_lck", "skr_cntbit_x1"], "no known mapping"),
    (["compare", "skr_dor8_lck", "skr_dor16_sfld"], "no known mapping"),
    (["compare", "skr_dor8_lck", "sg13g2_buf_1"], "no known mapping"),
    (["compare", "sg13g2_or4_1", "sg13g2_or2_1"], "give one first"),
    (["compare", "skr_dor8_lck", "sg13g2_or4_1", "--corner", "tpy"], "unknown corner 'tpy'"),
    (["compare", "skr_dor8_lck", "sg13g2_or4_1", "--load", "-3f"], "load '-3f'"),
    (["compare", "skr_dor8_lck", "sg13g2_or4_1", "--load", "lots"], "load 'lots'"),
    (["compare", "--library", "skr_dor8_lck"], "takes no operands"),
])
def test_bad_input_one_line(args, words):
    p = run(args)
    assert p.returncode == 1
    lines = p.stderr.splitlines()
    assert len(lines) == 1, p.stderr
    assert words in lines[0], lines[0]
    assert not p.stdout


# ------------------------------------------------------------------ mapping ---
def _cells(op):
    from skerro.compare.references import row
    return [i.cell for i in row(op.impl).insts]


def test_tree_mapping():
    from skerro.compare.operands import resolve
    f, ops = resolve(["skr_dor8_lck", "sg13g2_or4_1"])
    assert f == "or8" and ops[1].impl == "ref_or8" and ops[1].kind == "reference"
    assert sorted(_cells(ops[1])) == ["sg13g2_or2_1", "sg13g2_or4_1", "sg13g2_or4_1"]
    f, ops = resolve(["skr_dor16_sfld", "sg13g2_or2_1", "ripple16"])
    assert f == "or16" and ops[1].impl == "ref_or16" and _cells(ops[1]) == ["sg13g2_or4_1"] * 5
    assert _cells(ops[2]) == ["sg13g2_or2_1"] * 15
    f, ops = resolve(["skr_cntbit_x1", "sg13g2_dfrbp_1"])
    assert f == "cntbit" and sorted(_cells(ops[1])) == ["sg13g2_dfrbp_1", "sg13g2_dfrbp_1", "sg13g2_mux2_1"]
    assert ops[1].map.inverted == {"RST"} and ops[1].map.tied == {"RB2": "1"}
    f, ops = resolve(["skr_mask_x1", "sg13g2_dlhr_1"])
    assert ops[1].kind == "kit" and ops[1].map.pins["EN"] == "GATE"


def test_row_circuit_and_a_bad_row():
    """The row's CDL is the kit subcircuits expanded; a net with two drivers is refused."""
    from skerro.compare import references as R
    from skerro.compare.rows import Inst, Row, cdl, check
    text = cdl(R.row("ref_or16"))
    assert sum(1 for ln in text.splitlines() if ln.startswith("M")) == 5 * 10
    assert ".SUBCKT ref_or16 A0 " in text
    bad = Row("bad", [Inst("u0", "sg13g2_or2_1", {"A": "A0", "B": "A1", "X": "X"}),
                      Inst("u1", "sg13g2_or2_1", {"A": "A2", "B": "A3", "X": "X"})], ["A0", "A1", "A2", "A3", "X"])
    with pytest.raises(SkerroError, match="2 drivers"):
        check(bad)


# ------------------------------------------------------------------ kit extraction ---
def test_kit_cell_extraction_layout_against_layout(tmp_path):
    """sg13g2_or2_1 from the kit's GDS through kpex against its kit CDL, as a Skerro
    cell is; with its X label removed the extraction is refused."""
    from skerro.cellspec import CellSpec
    from skerro.flow import pex
    r = pex.extract_kit("sg13g2_or2_1")
    text = r.netlist.read_text()
    assert ".subckt sg13g2_or2_1 X A B VDD VSS" in text
    assert r.devices == 6 and r.capacitors > 0 and r.resistors > 0 and r.cap_total_ff > 0.5
    assert "extracted by klayout-pex (" + " ".join(pex.KPEX_ARGS) in text
    # damaged: the output's label gone (renamed cell so the cache of the real one is untouched)
    ly = pex.kit_cell_layout("sg13g2_or2_1")
    top = ly.top_cell()
    top.name = "dmg_or2_1"
    txt = ly.layer(8, 25)
    for s in list(top.shapes(txt).each()):
        if s.is_text() and s.text.string == "X":
            top.shapes(txt).erase(s)
    spec = pex.kit_spec("sg13g2_or2_1")
    spec = CellSpec("dmg_or2_1", spec.summary, spec.pins, [])
    cdl = pex.kit_cdl("sg13g2_or2_1").replace("sg13g2_or2_1", "dmg_or2_1")
    with pytest.raises(SkerroError):
        pex.extract_layout(spec, lambda: pex.layout_bytes(ly, "dmg_or2_1"), cdl, force=True)


def test_off_network_terminals_repaired_only_when_that_is_all():
    from skerro.flow.pex import join_off_network, off_network_terminals
    log = ("[13:35:13] ERROR    The extracted netlist is inconsistent with the LVS netlist (--check n):\n"
           "  - terminal S of device $1 is not on the resistor network of its net VSS\n"
           "[13:35:14] INFO done\n")
    off = off_network_terminals(log)
    assert off == [("S", "1", "VSS")]
    net = ".SUBCKT c A VDD VSS\nX$1 Y A VSS.P0.nSD VSS sg13_lv_nmos w=1e-6 l=1.3e-7\nC1 VSS.P0.nSD A 1f\n.ENDS\n"
    fixed = join_off_network(net, off)
    assert "VSS.P0.nSD" not in fixed and "X$1 Y A VSS VSS" in fixed
    damaged = log.replace("[13:35:14] INFO done", "  - port B touches nothing\n[13:35:14] INFO done")
    assert off_network_terminals(damaged) == []


# ------------------------------------------------------------------ a real comparison ---
def test_or8_domino_against_the_kit_tree():
    """`skerro compare skr_dor8_sfld sg13g2_or4_1` as typed: the domino against 2 x or4_1 +
    or2_1, both extracted, typ, 10 fF (records skr_dor8_sfld_a_x_ps and _precharge_ps);
    the same tree with one input's polarity wrong does not do the function."""
    import dataclasses
    from skerro.compare.compare import run as compare_run
    from skerro.compare.measure import measure
    from skerro.compare.report import markdown, terminal
    from skerro.sim.corners import corner
    from skerro.targets import load_figures
    func, ops, figs = compare_run(["skr_dor8_sfld", "sg13g2_or4_1"], "typ", 10e-15,
                                  record_by="tests/test_compare.py::test_or8_domino_against_the_kit_tree")
    a, b = figs[("skr_dor8_sfld", "typ")], figs[("ref_or8", "typ")]
    assert abs(a.area - 19.96) < 0.01 and abs(b.area - 38.10) < 0.01
    assert a.rise_arc.startswith("A") and a.fall_arc == "CLK↓→X↓"
    assert b.rise_arc.startswith("A") and b.fall_arc.startswith("A")
    for f in (a, b):
        assert 30e-12 < f.rise < 1e-9 and 30e-12 < f.fall < 1e-9
        assert 5e-15 < f.e_event < 500e-15 and 0 < f.leak < 1e-6 and 0.3e-15 < f.cin < 20e-15
    assert a.e_event_clock > 0 and a.e_idle_clock > 0 and a.cclk > 0.1e-15
    assert b.e_event_clock == 0 and b.e_idle_clock == 0 and b.cclk is None
    figures = load_figures()
    assert abs(figures["skr_dor8_sfld_a_x_ps"]["value"] - a.rise * 1e12) < 0.01
    assert abs(figures["skr_dor8_sfld_precharge_ps"]["value"] - a.fall * 1e12) < 0.01
    text = terminal(func, ops, figs, ["typ"], 10e-15)
    assert "layout against layout" in text and "sg13g2_or4_1 → ref_or8" in text
    assert "precharge CLK↓→X↓" in markdown("x", func, ops, figs, ["typ"], 10e-15, None)
    bad = dataclasses.replace(ops[1], map=dataclasses.replace(ops[1].map, inverted=frozenset({"A3"})))
    with pytest.raises(SkerroError, match="does not do the function"):
        measure(bad, corner("typ"), 10e-15)


# ------------------------------------------------------------------ the docs table ---
def test_library_table_is_current(tmp_path):
    """docs/compare.md renders docs/compare.json, measured from today's inputs;
    a hand-edited table and figures of other inputs are both caught."""
    from skerro.compare import library as LB
    assert LB.check_current() == []
    doc = tmp_path / "compare.md"
    text = LB.DOC.read_text()
    block = text.split(LB.BEGIN, 1)[1]
    cell_row = next(ln for ln in block.splitlines() if ln.startswith("| `skr_dor8_sfld`"))
    doc.write_text(text.replace(cell_row, cell_row.replace(" / ", " / 1", 1)))
    assert any("differs from its rendering" in p for p in LB.check_current(doc=doc))
    data = json.loads(LB.JSON.read_text())
    data["inputs"] = "0" * 64
    js = tmp_path / "compare.json"
    js.write_text(json.dumps(data))
    assert any("other inputs" in p for p in LB.check_current(path=js))


def test_domino_targets_from_the_library_figures():
    """Every domino's A->X, precharge CLK->X and A->X over its sfld cell (targets.toml,
    issue 12) from the library figures that test_library_table_is_current keeps current,
    recorded for CI's list of unmet rows."""
    from skerro.compare import library as LB
    from skerro.targets import load_figures, load_targets, record_many
    assert LB.check_current() == []
    vals = LB.domino_figures(LB.load_data())
    ids = [t.id for t in load_targets() if t.id.startswith("skr_dor")
           and t.id.endswith(("_a_x_ps", "_precharge_ps", "_a_x_vs_sfld"))]
    assert ids and all(i in vals for i in ids)
    record_many({i: vals[i] for i in ids}, by="tests/test_compare.py::test_domino_targets_from_the_library_figures",
                note="typ, extracted netlist, inputs through sg13g2_buf_1, 10 fF (docs/compare.json)")
    figures = load_figures()
    assert all(figures[i]["value"] == vals[i] for i in ids)
    assert vals["skr_dor8_lck_a_x_vs_sfld"] == pytest.approx(
        vals["skr_dor8_lck_a_x_ps"] / vals["skr_dor8_sfld_a_x_ps"], rel=1e-3)


def test_datasheet_shows_its_row():
    from skerro.compare import library as LB
    from skerro.datasheet import datasheet_text
    sec = LB.datasheet_section("skr_dor8_sfld")
    assert sec[0] == "## Against the kit" and any("`ref_or8`" in ln for ln in sec)
    assert "\n".join(sec) in datasheet_text("skr_dor8_sfld")
