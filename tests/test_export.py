"""The release set (`skerro export DIR`, issue 15 item 5): merged LEF, GDS,
Verilog, CDL and the three Liberty files, every cell once and one version
string in each, read by the tools a designer uses (KLayout, yosys, Icarus,
OpenROAD).  Every check is also run on a damaged copy it must catch."""
from __future__ import annotations

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from skerro import CELLS_DIR, ROOT
from skerro import export as X
from skerro.build import build_gds
from skerro.cellspec import cell_names
from skerro.char.liberty import parse as parse_liberty
from skerro.errors import SkerroError
from skerro.lef import parse_lef

NAMES = cell_names()
LIBS = [p.name for p in X.liberty_files().values()]
TECH_LEF = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef"


@pytest.fixture(scope="module")
def release(tmp_path_factory):
    for n in NAMES:                      # the GDS views are build products: make them if absent
        if not X.gds_source(n).is_file():
            build_gds(n)
    d = tmp_path_factory.mktemp("release")
    X.export(d)
    return d


def damaged(release: Path, tmp_path: Path) -> Path:
    d = tmp_path / "damaged"
    shutil.copytree(release, d)
    return d


def edit(path: Path, old: str, new: str, count: int = 1):
    t = path.read_text()
    assert old in t, old
    path.write_text(t.replace(old, new, count))


# -- completeness and version ------------------------------------------------

def test_release_is_complete_and_versioned(release):
    assert sorted(p.name for p in release.iterdir()) == sorted(X.file_names())
    assert X.check_release(release, NAMES) == []
    tag = f"skerro {X.version()}"
    out = subprocess.run([str(Path(sys.executable).parent / "skerro"), "--version"], capture_output=True, text=True)
    assert out.stdout.strip() == tag           # the version `skerro --version` prints
    for f in ("skerro.lef", "skerro.v", "skerro.cdl", *LIBS):
        assert tag in (release / f).read_text().splitlines()[0], f
    assert not re.search(r"\b(19|20)\d\d-\d\d-\d\d\b|\bdate\s*:", (release / "skerro.lef").read_text())


def test_export_is_reproducible(release, tmp_path):
    X.export(tmp_path)
    for f in X.file_names():
        assert (tmp_path / f).read_bytes() == (release / f).read_bytes(), f


@pytest.mark.parametrize("fname, old, new, expect", [
    ("skerro.v", "module skr_mask_x1 ", "module skr_maskx_x1 ", "skerro.v: cells missing ['skr_mask_x1']"),
    ("skerro.cdl", ".subckt skr_mask_x1 ", ".subckt skr_maskx_x1 ", "skerro.cdl: cells missing ['skr_mask_x1']"),
    (LIBS[1], "cell (skr_mask_x1)", "cell (skr_maskx_x1)", f"{LIBS[1]}: cells missing ['skr_mask_x1']"),
    ("skerro.lef", "# skerro ", "# skerra ", "skerro.lef: version string"),
    ("skerro.v", "// skerro ", "// skerra ", "skerro.v: version string"),
    ("skerro.cdl", "* skerro ", "* skerra ", "skerro.cdl: version string"),
    (LIBS[2], "/* skerro ", "/* skerra ", f"{LIBS[2]}: version string"),
    (LIBS[0], "revision : \"", "revision : \"9", f"{LIBS[0]}: revision"),
])
def test_check_catches_a_damaged_text_file(release, tmp_path, fname, old, new, expect):
    d = damaged(release, tmp_path)
    edit(d / fname, old, new)
    bad = X.check_release(d, NAMES)
    assert any(b.startswith(expect) for b in bad), bad


@pytest.mark.parametrize("fname, block", [
    ("skerro.lef", r"^MACRO skr_mask_x1\n.*?^END skr_mask_x1\n"),
    ("skerro.v", r"^module skr_mask_x1 .*?^endmodule\n"),
    ("skerro.cdl", r"^\.subckt skr_mask_x1 .*?^\.ends\n"),
])
def test_check_catches_a_dropped_cell(release, tmp_path, fname, block):
    d = damaged(release, tmp_path)
    t = (d / fname).read_text()
    t2 = re.sub(block, "", t, count=1, flags=re.M | re.S)
    assert t2 != t
    (d / fname).write_text(t2)
    assert X.check_release(d, NAMES) == [f"{fname}: cells missing ['skr_mask_x1'], extra [], twice []"]


def test_check_catches_a_missing_file(release, tmp_path):
    d = damaged(release, tmp_path)
    (d / "skerro.cdl").unlink()
    assert X.check_release(d, NAMES) == ["skerro.cdl: missing"]


# -- GDS -----------------------------------------------------------------------

def test_gds_every_cell_a_top_cell_equal_to_build_gds(release):
    ly = db.Layout()
    ly.read(str(release / "skerro.gds"))
    assert sorted(c.name for c in ly.top_cells()) == NAMES
    assert ly.meta_info_value("libname") == f"skerro {X.version()}"
    for n in NAMES:
        assert X.gds_differences(ly, n, X.gds_source(n)) == 0, n


def _rewrite_gds(path: Path, change, libname: str | None = None):
    ly = db.Layout()
    ly.read(str(path))
    change(ly)
    opt = db.SaveLayoutOptions()
    opt.gds2_libname = libname or ly.meta_info_value("libname")
    ly.write(str(path), opt)


def test_check_catches_a_damaged_gds(release, tmp_path):
    d = damaged(release, tmp_path)
    g = d / "skerro.gds"

    def drop(ly):
        ly.delete_cell(ly.cell("skr_mask_x1").cell_index())
    _rewrite_gds(g, drop)
    assert any(b.startswith("skerro.gds: cells missing ['skr_mask_x1']") for b in X.check_release(d, NAMES))

    shutil.copy(release / "skerro.gds", g)

    def shape(ly):                       # one extra Metal1 rectangle in one cell
        ly.cell("skr_dor8_ck").shapes(ly.layer(8, 0)).insert(db.Box(-5000, -5000, -4800, -4800))
    _rewrite_gds(g, shape)
    bad = X.check_release(d, NAMES)
    assert bad and all("skr_dor8_ck differs" in b for b in bad), bad

    shutil.copy(release / "skerro.gds", g)
    _rewrite_gds(g, lambda ly: None, libname="LIB")
    assert any("library name 'LIB'" in b for b in X.check_release(d, NAMES))


# -- the tools ----------------------------------------------------------------

def test_lef_parses_one_macro_per_cell(release):
    text = (release / "skerro.lef").read_text()
    assert sorted(parse_lef(text)) == NAMES
    assert len(re.findall(r"^MACRO ", text, re.M)) == len(NAMES)
    assert text.count("END LIBRARY") == 1 and len(re.findall(r"^VERSION ", text, re.M)) == 1


def test_liberty_files_read(release):
    for f in LIBS:
        lib = parse_liberty((release / f).read_text())
        assert sorted(g.args[0] for g in lib.sub("cell")) == NAMES
        assert lib.attr("revision") == X.version()


def yosys_problems(vfile: Path) -> list[str]:
    r = subprocess.run(["yosys", "-p", f"read_verilog -lib {vfile}"], capture_output=True, text=True)
    mods = re.findall(r"Generating RTLIL representation for module `\\(\w+)'", r.stdout)
    bad = [ln for ln in (r.stdout + r.stderr).splitlines() if re.search(r"warning|error", ln, re.I)]
    if r.returncode:
        bad.append(f"yosys exit {r.returncode}")
    if sorted(mods) != NAMES:
        bad.append(f"modules {sorted(mods)}")
    return bad


def iverilog_problems(vfile: Path, tmp_path: Path) -> list[str]:
    bad = []
    for defs in ([], ["-DUSE_POWER_PINS"]):
        r = subprocess.run(["iverilog", *defs, "-o", str(tmp_path / "a.out"), str(vfile)],
                           capture_output=True, text=True)
        if r.returncode or r.stderr.strip():
            bad.append(f"iverilog {defs}: {r.stderr.strip()[:200]}")
    return bad


def test_verilog_reads_in_yosys_and_icarus(release, tmp_path):
    assert yosys_problems(release / "skerro.v") == []
    assert iverilog_problems(release / "skerro.v", tmp_path) == []


def test_verilog_tools_catch_a_broken_guard(release, tmp_path):
    d = damaged(release, tmp_path)
    edit(d / "skerro.v", "`endif\n", "\n")
    assert yosys_problems(d / "skerro.v")
    assert iverilog_problems(d / "skerro.v", tmp_path)


def openroad_problems(folder: Path, tmp_path: Path) -> list[str]:
    """read_lef of the kit tech LEF and skerro.lef, read_liberty of the typ file."""
    tcl = tmp_path / "read.tcl"
    tcl.write_text(f"read_lef {TECH_LEF}\nread_lef {folder / 'skerro.lef'}\n"
                   f"read_liberty {folder / LIBS[0]}\n"
                   "puts \"masters [llength [[[ord::get_db] findLib skerro] getMasters]]\"\n")
    r = subprocess.run(["openroad", "-no_init", "-no_splash", "-exit", str(tcl)],
                       capture_output=True, text=True, timeout=60)
    out = r.stdout + r.stderr
    bad = [ln for ln in out.splitlines() if re.search(r"warning|error", ln, re.I)]
    if r.returncode:
        bad.append(f"openroad exit {r.returncode}")
    if f"masters {len(NAMES)}" not in out:
        bad.append("not every cell read")
    return bad


def test_openroad_reads_release(release, tmp_path):
    assert X.file_names()[4] == LIBS[0] == "skerro_typ_1p20V_25C.lib"
    assert openroad_problems(release, tmp_path) == []


def test_openroad_check_catches_a_lef_without_site(release, tmp_path):
    d = damaged(release, tmp_path)
    t = (d / "skerro.lef").read_text()
    (d / "skerro.lef").write_text(re.sub(r"^SITE CoreSite\n.*?^END CoreSite\n", "", t, flags=re.M | re.S))
    assert any("ODB-0186" in b for b in openroad_problems(d, tmp_path))


# -- bad input ----------------------------------------------------------------

def test_missing_view_is_one_line_and_leaves_dir_alone(monkeypatch, tmp_path):
    cells = tmp_path / "cells"
    for n in NAMES:
        shutil.copytree(CELLS_DIR / n, cells / n, ignore=shutil.ignore_patterns("*.png", "*.md"))
    (cells / "skr_mask_x1" / "skr_mask_x1.cdl").unlink()
    monkeypatch.setattr(X, "CELLS_DIR", cells)
    out = tmp_path / "out"
    out.mkdir()
    (out / "skerro.cdl").write_text("old\n")
    with pytest.raises(SkerroError) as e:
        X.export(out, NAMES)
    msg = str(e.value)
    assert "\n" not in msg and "skr_mask_x1.cdl" in msg and msg.endswith("run make"), msg
    assert sorted(p.name for p in out.iterdir()) == ["skerro.cdl"]
    assert (out / "skerro.cdl").read_text() == "old\n"


def test_missing_gds_is_one_line(monkeypatch, tmp_path):
    monkeypatch.setattr(X, "gds_source", lambda n: tmp_path / "nogds" / f"{n}.gds")
    with pytest.raises(SkerroError, match=r"^missing .*skr_cntbit_x1\.gds: run make$"):
        X.export(tmp_path / "out", NAMES)
    assert list((tmp_path / "out").iterdir()) == []


def test_unwritable_dir_one_line_exit_1(tmp_path):
    d = tmp_path / "ro"
    d.mkdir()
    if os.geteuid() == 0:   # root writes through mode bits: a read-only bind mount instead
        prefix = ["unshare", "-m", "sh", "-c", 'mount --bind -o ro "$0" "$0" && exec "$@"', str(d)]
    else:
        d.chmod(0o555)
        prefix = []
    skerro = str(Path(sys.executable).parent / "skerro")
    r = subprocess.run(prefix + [skerro, "export", str(d)], capture_output=True, text=True, cwd=ROOT)
    d.chmod(0o755)
    assert r.returncode == 1, r.stderr
    lines = r.stderr.strip().splitlines()
    assert len(lines) == 1 and str(d) in lines[0] and re.search(
        r"Read-only file system|Permission denied", lines[0]), r.stderr
    assert list(d.iterdir()) == []


# -- shared definitions ---------------------------------------------------------

UDP = "primitive skr_udp_or (Y, A, B);\n  output Y; input A, B;\n  table 0 0 : 0; 1 ? : 1; ? 1 : 1; endtable\nendprimitive\n"


def fake_cells(tmp_path: Path, udp_b: str = UDP, sub_b: str = ".subckt inv Y A VDD VSS\n.ends") -> Path:
    """Two cells whose files share a UDP and a CDL sub-circuit (as a generator may write them)."""
    cells = tmp_path / "cells"
    for n, udp, sub in (("c_a", UDP, ".subckt inv Y A VDD VSS\n.ends"), ("c_b", udp_b, sub_b)):
        (cells / n).mkdir(parents=True)
        (cells / n / f"{n}.v").write_text(
            f"`timescale 1ns/1ps\n{udp}`celldefine\nmodule {n} (Y, A\n`ifdef USE_POWER_PINS\n, VDD, VSS\n`endif\n);\n"
            "  output Y; input A;\n  skr_udp_or u (Y, A, A);\nendmodule\n`endcelldefine\n")
        (cells / n / f"{n}.cdl").write_text(f"{sub}\n.subckt {n} Y A VDD VSS\nX1 Y A VDD VSS inv\n.ends\n")
    return cells


def test_shared_definitions_are_merged_once(monkeypatch, tmp_path):
    monkeypatch.setattr(X, "CELLS_DIR", fake_cells(tmp_path))
    v = X.merge_verilog(["c_a", "c_b"], "skerro 0")
    assert v.count("primitive skr_udp_or") == 1 and v.count("`ifdef USE_POWER_PINS") == 2
    (tmp_path / "m.v").write_text(v)
    r = subprocess.run(["iverilog", "-o", str(tmp_path / "a.out"), str(tmp_path / "m.v")], capture_output=True, text=True)
    assert r.returncode == 0 and not r.stderr, r.stderr
    cdl = X.merge_cdl(["c_a", "c_b"], "skerro 0")
    assert cdl.count(".subckt inv ") == 1 and cdl.count(".subckt c_") == 2


def test_differing_shared_definitions_are_refused(monkeypatch, tmp_path):
    monkeypatch.setattr(X, "CELLS_DIR", fake_cells(tmp_path, udp_b=UDP.replace("0 0 : 0", "0 0 : 1")))
    with pytest.raises(SkerroError, match="primitive skr_udp_or differs"):
        X.merge_verilog(["c_a", "c_b"], "skerro 0")
    monkeypatch.setattr(X, "CELLS_DIR", fake_cells(tmp_path / "2", sub_b=".subckt inv Y A VDD VSS\nM1 Y A VSS VSS n\n.ends"))
    with pytest.raises(SkerroError, match=r"\.subckt inv differs"):
        X.merge_cdl(["c_a", "c_b"], "skerro 0")
