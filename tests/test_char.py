"""Characterisation and Liberty: reproducible, in the kit's form, trusted by a timer.

* every committed lib/skerro_<corner>.lib is regenerated here (all cells, all
  corners, all cores) and must equal the committed file, every number within
  1e-4 (skerro.char.libdiff.first_difference: klayout-pex's run-to-run jitter);
* OpenSTA reads each file beside the kit's and times a netlist that uses every
  cell; pins and areas agree with the LEFs;
* one arc per cell is simulated again by an independent deck and must land
  within 10 % of its table value; a copy with that delay halved is caught;
* each check has a damaged input it must catch.
"""
from __future__ import annotations

import re
import subprocess
import sys
from pathlib import Path

import pytest

from skerro.cellspec import SUPPLY_PINS, CellSpec, Pin, cell_names, load
from skerro.errors import SkerroError
from skerro.sim.corners import CORNERS, corner

from skerro.char import liberty as lib
from skerro.char.arcs import (CellArcs, DelayArc, Sequence, cell_arcs, check_arcs, combinational_arcs,
                              domino_arcs)
from skerro.char.library import cell_blocks, liberty_path
from skerro.char.characterize import kit_indices, kit_liberty_path, subject

LIBS = {c: liberty_path(CORNERS[c]) for c in CORNERS}
SKERRO = [str(Path(sys.executable).parent / "skerro")]


def _committed(c):
    p = LIBS[c]
    assert p.is_file(), f"{p} missing: run 'skerro char --corner {c}'"
    return p.read_text()


def _cells(c):
    return sorted(cell_blocks(_committed(c)))


# ---------------------------------------------------------------------------
# Arc descriptions
# ---------------------------------------------------------------------------

def test_domino_arcs_by_style():
    for name in ("skr_dor8_sfld", "skr_dor8_ftd"):
        spec = load(name).CELL
        arcs = domino_arcs(spec)
        rel = {(a.related, tuple(sorted(a.edges))) for a in arcs.delays}
        assert ("A0", ("rise",)) in rel and ("A7", ("rise",)) in rel
        clk = [a for a in arcs.delays if a.related == "CLK"][0]
        # the evaluation edge of CLK is legal only on the footed cell
        assert ("rise" in clk.edges) == name.endswith("_ftd")
        assert arcs.functions["X"] == "CLK & (A0 | A1 | A2 | A3 | A4 | A5 | A6 | A7)"


def test_combinational_arcs_unateness():
    spec = CellSpec("t_nand", "t", [Pin("A", "INPUT"), Pin("B", "INPUT"), Pin("Y", "OUTPUT")] + SUPPLY_PINS,
                    [], function="!(A & B)")
    arcs = combinational_arcs(spec)
    assert [(a.related, a.sense) for a in arcs.delays] == [("A", "negative_unate"), ("B", "negative_unate")]
    # the side input that lets A through is B = 1
    assert arcs.delays[0].edges["fall"].vectors[0] == "B=1 A=0"
    assert len(arcs.leakage) == 4


def test_bad_arc_sequences_are_refused():
    spec = load("skr_pclkbuf_x2").CELL
    good = cell_arcs(spec)
    bad_start = CellArcs(delays=[DelayArc("X", "A", {"rise": Sequence(("A=1",) * 0 + ("B=0", "A=1"))})])
    with pytest.raises(SkerroError, match="not input pins|every input"):
        check_arcs(spec, bad_start)
    wrong_edge = CellArcs(delays=[DelayArc("X", "A", {"rise": Sequence(("A=1", "A=0"))})])
    check_arcs(spec, wrong_edge)            # a fall of A is a legal event ...
    no_change = CellArcs(delays=[DelayArc("X", "A", {"rise": Sequence(("A=0", "A=0"))})])
    with pytest.raises(SkerroError, match="must change only A"):
        check_arcs(spec, no_change)
    assert good.delays


def test_number_format_is_fixed():
    assert lib.fmt(0.12345678, "time") == "0.1235"
    assert lib.fmt(-0.00001, "time") == "0.0000"
    with pytest.raises(SkerroError):
        lib.fmt(float("nan"), "time")


# ---------------------------------------------------------------------------
# The committed files: form
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("c", list(CORNERS))
def test_liberty_form(c):
    L = lib.parse(_committed(c))
    cor = CORNERS[c]
    assert L.args == [f"skerro_{cor.liberty}"]
    assert L.attr("time_unit") == "1ns" and L.cattr("capacitive_load_unit") == ["1", "pf"]
    for d in ("rise", "fall"):
        assert L.attr(f"input_threshold_pct_{d}") == "50"
        assert L.attr(f"slew_lower_threshold_pct_{d}") == "20"
        assert L.attr(f"slew_upper_threshold_pct_{d}") == "80"
    assert float(L.attr("nom_voltage")) == cor.vdd and float(L.attr("nom_temperature")) == cor.temp
    vmap = {a[0]: float(a[1]) for n, a in L.complex if n == "voltage_map"}
    assert vmap == {"VDD": cor.vdd, "VSS": 0.0}
    idx = kit_indices(cor)
    t = L.one("lu_table_template", "TIMING_DELAY_7x7ds1")
    assert lib.indices(t) == (list(idx.slews), list(idx.loads))
    from skerro.char.library import package_version
    assert "date" not in L.attrs and L.attr("revision") == package_version()
    for cell in L.sub("cell"):
        name = cell.args[0]
        assert float(cell.attr("area")) > 0
        assert {g.args[0] for g in cell.sub("pg_pin")} == {"VDD", "VSS"}
        assert cell.sub("leakage_power") and float(cell.attr("cell_leakage_power")) > 0
        spec = load(name).CELL
        for p in spec.signal_pins:
            g = cell.one("pin", p.name)
            if p.direction == "INPUT":
                assert float(g.attr("capacitance")) > 0, f"{name}/{p.name}"
            else:
                assert g.attr("function"), f"{name}/{p.name} has no function"
                assert g.sub("timing"), f"{name}/{p.name} has no arcs"
                for t in g.sub("timing"):
                    for tab in t.groups:
                        vals = [v for row in lib.table(tab) for v in row]
                        if tab.kind.startswith("cell_") or tab.kind.endswith("_transition"):
                            assert all(v > 0 for v in vals), f"{name} {tab.kind} has values <= 0"
        if (spec.notes or {}).get("style"):
            fanin = len([p for p in spec.signal_pins if p.name.startswith("A")])
            want = "CLK & (" + " | ".join(f"A{k}" for k in range(fanin)) + ")"
            assert cell.one("pin", "X").attr("function") == want


def test_every_cell_characterised():
    for c in CORNERS:
        assert _cells(c) == sorted(cell_names()), \
            f"{LIBS[c].name}: cells {_cells(c)} but the library has {cell_names()}"


# ---------------------------------------------------------------------------
# Determinism: regenerate everything, compare (numbers to libdiff.REPRO_REL)
# ---------------------------------------------------------------------------

@pytest.fixture(scope="module")
def regenerated(tmp_path_factory):
    from skerro.char import report, run
    import time
    from skerro.pool import jobs
    from skerro.targets import record
    out = tmp_path_factory.mktemp("lib")
    cells = sorted(set().union(*(set(_cells(c)) for c in CORNERS)))
    t0 = time.time()
    res = run(cells, list(CORNERS), out_dir=out)
    record("liberty_minutes", round((time.time() - t0) / 60, 2), by="tests/test_char.py (regeneration)",
           cores=jobs(), note=f"{len(cells)} cells, extraction cached")
    print("\n" + report(res))
    return out


@pytest.mark.parametrize("c", list(CORNERS))
def test_liberty_reproduces(regenerated, c):
    """Every character equal but the numbers, which agree to libdiff.REPRO_REL /
    REPRO_ABS (klayout-pex's run-to-run capacitance split, see there)."""
    from skerro.char.libdiff import first_difference
    where = first_difference(_committed(c), (regenerated / LIBS[c].name).read_text())
    if where:
        pytest.fail(f"{LIBS[c]} differs from a fresh run at {where}")


def test_reproduction_check_takes_jitter_and_catches_a_stale_value():
    """kpex's jitter as seen (one sixth decimal) passes; a value 0.1 % off, a
    changed name or a lost line does not."""
    from skerro.char.libdiff import first_difference
    text = _committed("fast")
    line = next(ln for ln in text.splitlines() if re.search(r'"\d\.\d{6}, ', ln))
    v = re.search(r"\d\.\d{6}", line).group(0)
    jitter = f"{float(v) + 1e-6:.6f}"
    stale = f"{float(v) * 1.001 + 2e-5:.6f}"
    assert first_difference(text, text.replace(line, line.replace(v, jitter, 1), 1)) is None
    assert first_difference(text, text.replace(line, line.replace(v, stale, 1), 1))
    assert first_difference(text, text.replace("cell (skr_", "cell (skx_", 1))
    assert first_difference(text, text.replace(line + "\n", "", 1))


# ---------------------------------------------------------------------------
# OpenSTA and the LEFs
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("c", list(CORNERS))
def test_sta_times_every_cell(c, tmp_path):
    from skerro.char.verify import sta_check
    r = sta_check(LIBS[c], kit_liberty_path(CORNERS[c]), tmp_path)
    assert r.ok, "\n".join(r.problems[:10])
    assert len(r.arcs_timed) >= len(_cells(c))
    assert all(0 < d < 10 for d in r.arcs_timed.values())


def test_sta_catches_a_broken_pin(tmp_path):
    from skerro.char.verify import sta_check
    text = _committed("typ")
    first = _cells("typ")[0]
    block = cell_blocks(text)[first]
    bad = text.replace(block, block.replace("pin (X)", "pin (XX)", 1).replace("pin (Q)", "pin (QQ)", 1))
    assert bad != text
    p = tmp_path / "bad.lib"
    p.write_text(bad)
    r = sta_check(p, kit_liberty_path(CORNERS["typ"]), tmp_path / "run")
    assert not r.ok


@pytest.mark.parametrize("c", list(CORNERS))
def test_liberty_agrees_with_lef(c):
    from skerro.char.verify import lef_agreement
    assert lef_agreement(_committed(c)) == []


def test_lef_agreement_catches_wrong_area():
    from skerro.char.verify import lef_agreement
    text = _committed("typ")
    bad = re.sub(r"(area : )([0-9.]+)", lambda m: m.group(1) + str(float(m.group(2)) + 1.0), text, count=1)
    assert lef_agreement(bad)


# ---------------------------------------------------------------------------
# Re-simulation of one arc per cell
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("name", _cells("typ") if LIBS["typ"].is_file() else [])
def test_resimulated_arc_matches_table(name, tmp_path):
    from skerro.char.verify import resimulate
    r = resimulate(subject(name), corner("typ"), _committed("typ"), tmp_path)
    assert r.ok, (f"{name} {r.arc} at slew {r.slew} ns, load {r.load} pF: simulated {r.delay:.4f} / "
                  f"{r.transition:.4f} ns, table {r.table_delay:.4f} / {r.table_transition:.4f} ns")


def test_halved_delay_is_caught(tmp_path):
    """The same comparison on a Liberty copy whose delay at that point is halved."""
    from skerro.char.verify import resimulate
    name = "skr_pclkbuf_x2"          # the cheapest cell to re-simulate; the check is the same
    s = subject(name)
    text = _committed("typ")
    a = s.arcs.delays[0]
    edge = "rise" if "rise" in a.edges else "fall"
    cell = lib.parse(text).one("cell", name)
    table = lib.table(lib.arc(cell, a.pin, a.related, a.timing_type).one(f"cell_{edge}"))
    old = lib.fmt(table[3][3], "time")
    block = cell_blocks(text)[name]
    # the arc's table row 4 holds `old` at column 4: halve that one number
    start = block.index(f'related_pin : "{a.related}"')
    tstart = block.index(f"cell_{edge} (", start)
    rows_at = block.index("values (", tstart)
    row_lines = block[rows_at:].splitlines()[1:8]
    row = row_lines[3]
    nums = row.strip().strip('",\\ ').split(", ")
    assert nums[3] == old
    nums[3] = lib.fmt(table[3][3] / 2, "time")
    new_row = row.replace(row.strip().strip('",\\ '), ", ".join(nums))
    bad_block = block.replace(row, new_row, 1)
    bad = text.replace(block, bad_block)
    assert bad != text
    r = resimulate(s, corner("typ"), bad, tmp_path)
    assert not r.ok and abs(r.errors[0]) > 0.5


# ---------------------------------------------------------------------------
# The constraint search, on the kit's flip-flop against the kit's own table
# ---------------------------------------------------------------------------

def test_setup_search_reproduces_kit_point(tmp_path):
    """One point (fastest slews) of the kit DFF's setup (D rise): ours within 15 ps of the kit's."""
    from skerro.char.characterize import Subject
    from skerro.char.constraints import plan_constraint_jobs, run_constraint_job
    from skerro.char.kitcompare import KIT_AREA, kit_dfrbp_1
    from skerro.char.netlist import kit_netlist
    spec, arcs = kit_dfrbp_1()
    arcs.constraints = arcs.constraints[:1]
    s = Subject(spec.name, spec, arcs, kit_netlist(spec.name), KIT_AREA[spec.name])
    c = corner("typ")
    idx = kit_indices(c)
    job = [j for j in plan_constraint_jobs(s, c, idx) if j.edge == "rise"][0]
    job.cslews = job.cslews[:1]
    ours = run_constraint_job(job, tmp_path).tables[(0, "rise")][0][0]
    from skerro.char.characterize import kit_library
    kit = lib.table(lib.arc(kit_library(c).one("cell", spec.name), "D", "CLK", "setup_rising")
                    .one("rise_constraint"))[0][0]
    assert abs(ours - kit) < 0.015, (ours, kit)


# ---------------------------------------------------------------------------
# Command line
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("args, words", [
    (["char", "--corner", "nominal", "skr_pclkbuf_x2"], "unknown corner"),
    (["char", "--corner", "typ", "skr_nope"], "unknown cell"),
])
def test_char_bad_input_one_line(args, words):
    p = subprocess.run(SKERRO + args, capture_output=True, text=True, timeout=300)
    assert p.returncode != 0
    lines = [l for l in p.stderr.splitlines() if not l.startswith(("[", "char:"))]
    assert len(lines) == 1 and words in lines[0], p.stderr
    assert "Traceback" not in p.stderr


def test_net_level_netlist_ignores_how_kpex_splits_a_net():
    """The characterisation netlist depends on the capacitance between nets only:
    the same totals split among resistor pieces differently, in another line
    order, give the same text (klayout-pex does that from run to run); a changed
    total does not."""
    from skerro.char.netlist import net_level_netlist
    a = (".subckt c A X VDD VSS\nX1 X A_p1 VSS VSS sg13_lv_nmos w=1u l=0.13u\n"
         "R1 A A_p1 20\nR2 X X_p1 30\nC1 A X 1f\nC2 A_p1 X_p1 0.5f\nC3 A_p1 VSS 2f\n.ends c\n")
    b = (".subckt c A X VDD VSS\nX1 X A_p1 VSS VSS sg13_lv_nmos w=1u l=0.13u\n"
         "C3 A_p1 VSS 2f\nR2 X_p1 X 30\nC1 X_p1 A_p1 0.25f\nR1 A_p1 A 20\nC2 X A 1.25f\n.ends c\n")
    assert net_level_netlist(a) == net_level_netlist(b)
    assert "C2 A X 1.5e-15" in net_level_netlist(a) and "\nR" not in net_level_netlist(a)
    assert net_level_netlist(a) != net_level_netlist(b.replace("1.25f", "1.3f"))
    # kpex numbers devices in another order in a fresh clone: same text
    two = ".subckt c A X VDD VSS\nX1 X A VSS VSS sg13_lv_nmos w=1u l=0.13u\n" \
          "X2 X A VDD VDD sg13_lv_pmos w=2u l=0.13u\n.ends c\n"
    swapped = ".subckt c A X VDD VSS\nX7 X A VDD VDD sg13_lv_pmos w=2u l=0.13u\n" \
              "X3 X A VSS VSS sg13_lv_nmos w=1u l=0.13u\n.ends c\n"
    assert net_level_netlist(two) == net_level_netlist(swapped)
    assert net_level_netlist(two) != net_level_netlist(swapped.replace("w=2u", "w=3u"))


# ---------------------------------------------------------------------------
# Constraints the tools enforce (issue 15.1; skerro/char/protect.py)
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("c", list(CORNERS))
def test_liberty_protects_and_constrains(c):
    from skerro.char.protect import problems
    assert problems(_committed(c)) == []


def _damage(text, cell, old, new):
    block = cell_blocks(text)[cell]
    bad = block.replace(old, new, 1)
    assert bad != block, (cell, old)
    return text.replace(block, bad)


@pytest.mark.parametrize("cell, old, new, words", [
    ("skr_stretch_x1", "dont_use : true;", "", "dont_use"),
    ("skr_pclkbuf_x4", 'cell_footprint : "pclkbuf_x4"', 'cell_footprint : "pclkbuf_x2"', "cell_footprint"),
    ("skr_hitlat_x1", "fall_capacitance", "fall_cap_x", "fall_capacitance"),
    ("skr_cntbit_x1", "min_pulse_width_low", "min_pw_low_x", "min_pulse_width_low"),
    ("skr_dor8_sfld", "min_pulse_width_high", "min_pw_high_x", "min_pulse_width_high"),
    ("skr_dor8_sfld", "timing_type : hold_rising", "timing_type : hold_falling", "window"),
    ("skr_dor8_ck", 'clock : true', 'clock : false', "clock"),
    ("skr_mask_x1", "max_capacitance", "max_cap_x", "max_capacitance"),
    ("skr_hitlat_x1", "clear_preset_var1 : H", "clear_preset_var1 : L", "set/reset"),
])
def test_protection_catches_damage(cell, old, new, words):
    from skerro.char.protect import problems
    bad = problems(_damage(_committed("typ"), cell, old, new))
    assert any(words in b for b in bad), bad


def test_protection_catches_wrong_revision():
    from skerro.char.protect import problems
    text = re.sub(r'revision : "[^"]*"', 'revision : "0.0.0"', _committed("typ"), count=1)
    assert any("revision" in b for b in problems(text))


def test_max_capacitance_grows_with_drive():
    # the slow corner's transition limit: the x4 clock buffer drives more than the x2
    for c in CORNERS:
        L = lib.parse(_committed(c))
        mc = {n: float(L.one("cell", n).one("pin", "X").attr("max_capacitance"))
              for n in ("skr_pclkbuf_x2", "skr_pclkbuf_x4")}
        assert mc["skr_pclkbuf_x4"] > 1.5 * mc["skr_pclkbuf_x2"] > 0, mc


def test_sta_reports_input_rising_in_precharge(tmp_path):
    """A footless domino's A0 arriving at 7 ns while CLK is low (high 0-5 ns)
    is a violation; arriving at 1 ns (in evaluate) is not; a copy without the
    window constraint reports nothing to check."""
    from skerro.char.protect import window_slack
    kit = kit_liberty_path(CORNERS["typ"])
    assert window_slack(LIBS["typ"], kit, tmp_path / "late", 7.0) < 0
    assert window_slack(LIBS["typ"], kit, tmp_path / "ok", 1.0) >= 0
    bad = _damage(_committed("typ"), "skr_dor8_sfld", "timing_type : setup_falling", "timing_type : setup_rising")
    p = tmp_path / "bad.lib"
    p.write_text(bad)
    assert window_slack(p, kit, tmp_path / "bad", 7.0) >= 0


def _yosys_hit_latch(liberty: Path, tmp_path: Path):
    """Yosys on a netlist using the hit latch, reading the Liberty both as ORFS's
    synthesis does (blackbox, then whitebox: -wb -unit_delay) and through abc
    onto the kit."""
    import shutil
    v = tmp_path / "t.v"
    v.write_text("module t (input h, r, output q);\n  skr_hitlat_x1 u (.HIT(h), .RD(r), .Q(q));\nendmodule\n")
    kit = kit_liberty_path(CORNERS["typ"])
    cmd = (f"read_liberty -overwrite -setattr liberty_cell -lib {liberty}; "
           f"read_liberty -overwrite -setattr liberty_cell -unit_delay -wb -ignore_miss_func -ignore_buses "
           f"{liberty}; read_liberty -lib {kit}; read_verilog {v}; "
           f"hierarchy -top t; synth -top t; abc -liberty {kit}; stat")
    return subprocess.run([shutil.which("yosys") or "yosys", "-q", "-p", cmd], capture_output=True, text=True,
                          timeout=120)


def test_hit_latch_reads_in_yosys(tmp_path):
    """The set/reset latch form loads in Yosys as ORFS reads it (a whitebox
    needs enable and data_in besides clear and preset) without a warning; the
    clear/preset-only form is refused."""
    p = _yosys_hit_latch(LIBS["typ"], tmp_path)
    assert p.returncode == 0, p.stderr[-2000:]
    assert "warning" not in (p.stdout + p.stderr).lower(), (p.stdout + p.stderr)[-2000:]
    bad = _damage(_committed("typ"), "skr_hitlat_x1", '      data_in : "HIT";\n      enable : "HIT";\n', "")
    lib_bad = tmp_path / "bad.lib"
    lib_bad.write_text(bad)
    p = _yosys_hit_latch(lib_bad, tmp_path)
    assert p.returncode != 0 and "no data_in and/or enable" in p.stdout + p.stderr


def test_export_keeps_the_libs_revision(tmp_path):
    """skerro export copies the Liberty with the revision char wrote; a file
    from another version is refused, not silently relabelled."""
    from skerro.export import liberty_copy, version
    text = _committed("typ")
    out = liberty_copy(LIBS["typ"], version(), "t")
    assert out.endswith(text) and out.count("revision :") == 1
    old = tmp_path / LIBS["typ"].name
    old.write_text(re.sub(r'revision : "[^"]*"', 'revision : "0.0.0"', text, count=1))
    with pytest.raises(SkerroError, match="revision"):
        liberty_copy(old, version(), "t")


def test_libdiff_finds_a_moved_number():
    """The side-by-side comparison used to state how far a change of method moved
    the library (docs/char.md "Speed"): a file against itself differs nowhere; one
    delay moved by 1 % and one constraint by 5 ps are reported as such."""
    from skerro.char.libdiff import compare
    text = _committed("typ")
    same = compare(text, text)
    assert all(d == 0 for d, _ in same.values())
    cell = "skr_pclkbuf_x2"
    block = cell_blocks(text)[cell]
    m = re.search(r"cell_rise \(.*?values \( \\\n\s*\"([0-9.]+)", block, re.S)
    old = m.group(1)
    moved = block[:m.start(1)] + lib.fmt(float(old) * 1.01, "time") + block[m.end(1):]
    bad = text.replace(block, moved)
    cblock = cell_blocks(text)["skr_cntbit_x1"]
    c = re.search(r"rise_constraint \(.*?values \( \\\n\s*\"(-?[0-9.]+)", cblock, re.S)
    cmoved = cblock[:c.start(1)] + lib.fmt(float(c.group(1)) + 0.005, "time") + cblock[c.end(1):]
    bad = bad.replace(cblock, cmoved)
    diff = compare(text, bad)
    assert abs(diff["delay"][0] - 0.01) < 0.002 and cell in diff["delay"][1]
    assert abs(diff["constraint"][0] - 5.0) < 0.01 and "skr_cntbit_x1" in diff["constraint"][1]
    assert diff["slew"][0] == 0 and diff["energy"][0] == 0
