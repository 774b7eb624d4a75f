"""The domino hit-OR family: specs, keeper ratios, what the generator promises,
and damaged copies each check must catch.

DRC, LVS, LEF, pin grid, abutment and Verilog checks of these cells run in the
library-wide tests (parametrised over every cell); this file covers what is
particular to the dominoes.
"""
from __future__ import annotations

import re
from concurrent.futures import ThreadPoolExecutor
from dataclasses import replace

import klayout.db as db
import pytest

from skerro import CELLS_DIR, domino, template as T, verilog
from skerro.build import build_layout, gds_path
from skerro.cellspec import cell_names, load
from skerro.errors import SkerroError
from skerro.flow.lvs import lvs
from skerro.layout.domino import track_pads
from skerro.tech import LAYERS

FAMILY = ["skr_dor8_sfld", "skr_dor8_ftd", "skr_dor8_ck", "skr_dor8_df", "skr_dor8_lck",
          "skr_dor16_sfld", "skr_dor16_df", "skr_dor16_lck"]
DOMINOES = [n for n in cell_names() if (load(n).CELL.notes or {}).get("style") in domino.FOOTED]
ASYMMETRIC = ["skr_dor8_ck", "skr_dor8_df", "skr_dor8_lck"]   # CLK reaches more than one kind of device


def spec(name):
    return load(name).CELL


def test_family_complete():
    assert sorted(DOMINOES) == sorted(FAMILY)


# ---------------------------------------------------------------- specs ---
@pytest.mark.parametrize("name", FAMILY)
def test_spec(name):
    s = spec(name)
    n = s.notes["fanin"]
    assert name.startswith(f"skr_dor{n}_")
    assert [p.name for p in s.signal_pins] == ["X"] + [f"A{k}" for k in range(n)] + ["CLK"]   # the kit's order
    assert s.notes["footed"] == domino.FOOTED[s.notes["style"]]
    assert verilog.domino_style(s) == ("ftd" if s.notes["footed"] else "sfld")
    assert s.notes["K_mu_ratio"] == domino.MU_RATIO
    # K is what eq. (6) gives for the device table (one source of sizes)
    assert s.notes["K"]
    for paths in [[["KEEP"]]] if "KEEP" in {d.name for d in s.devices} else []:
        assert domino.keeper_ratio(s.devices, paths, s.notes["K_evaluate"]) in s.notes["K"].values()


def test_keeper_ratio_follows_the_device_table():
    """A wider keeper gives a larger K, so notes['K'] can tell a changed table."""
    s = spec("skr_dor8_sfld")
    k0 = s.notes["K"]["keeper"]
    devs = [replace(d, w=d.w * 2) if d.name == "KEEP" else d for d in s.devices]
    assert domino.keeper_ratio(devs, [["KEEP"]], ["IN0"]) == pytest.approx(2 * k0, rel=1e-3)
    assert domino.keeper_ratio(s.devices, [["KEEP"]], ["IN0"]) == k0
    # series devices: a foot of two fingers, each an input's width, leaves the
    # evaluation path 2/3 of one input's W/L (1 / (1 + 1/2))
    f = spec("skr_dor8_ftd")
    assert f.device("FOOT").nf == 2 and f.device("FOOT").w == f.device("IN0").w
    assert f.notes["K"]["keeper"] == pytest.approx(1.5 * k0, rel=1e-2)


def test_mu_ratio_matches_models(tmp_path):
    assert domino.measure_mu_ratio(tmp_path / "ok") == pytest.approx(domino.MU_RATIO, rel=0.02)


def test_mu_ratio_check_can_fail(tmp_path, monkeypatch):
    """The same deck with the PMOS drawn twice as wide: the check would see it."""
    monkeypatch.setattr(domino, "MU_DECK", domino.MU_DECK.replace(
        "sg13_lv_pmos w=1u l=2u", "sg13_lv_pmos w=2u l=2u"))
    assert domino.measure_mu_ratio(tmp_path / "bad") != pytest.approx(domino.MU_RATIO, rel=0.02)


@pytest.mark.parametrize("name", [n for n in FAMILY if spec(n).notes["style"] == "lck"])
def test_lck_states_its_choices_and_swings(name):
    s = spec(name)
    assert s.notes["choices"] is domino.LCK_CHOICES
    assert set(s.notes["swing"]) == {"N1", "N2"}
    names = {d.name for d in s.devices}
    assert {"M1", "M2", "M3", "M4", "M5", "M6", "M7", "T1", "T2"} <= names


def test_unknown_style_is_one_line_error():
    with pytest.raises(SkerroError) as e:
        domino.spec("skr_x", "nope", 8, [], "x", {}, [])
    assert "\n" not in str(e.value)


# ---------------------------------------------------------------- layout ---
def _layers(path, name):
    ly = db.Layout()
    ly.read(str(path))
    top = ly.cell(name)
    return ly, top


def metal2_off_pins(path, name) -> int:
    """Metal2 polygons (merged) that are not a signal pin's own Metal2 (joined to
    its Metal1 through Via1), and Via1 cuts outside that Metal2."""
    from skerro.lef import pin_metal2, read_gds
    g = read_gds(path, name)
    own = db.Region()
    for p in spec(name).signal_pins:
        own += pin_metal2(g, p.name)
    m2 = g.layer_region("Metal2")
    return (m2 - own).merged().count() + g.layer_region("Via1").not_inside(own.merged()).count()


@pytest.fixture(scope="module")
def gds(tmp_path_factory):
    d = tmp_path_factory.mktemp("domino_gds")
    out = {}
    for n in FAMILY:
        p = d / f"{n}.gds"
        build_layout(n).write(p)
        out[n] = p
    return out


@pytest.mark.parametrize("name", FAMILY)
def test_metal2_only_pin_bars(name, gds):
    """The cells wire on Metal1; their only Metal2 is the pins' own access bars
    (skerro.layout.domino_pins), so the LEF has no Metal2 OBS."""
    assert metal2_off_pins(gds[name], name) == 0


def test_metal2_check_can_fail(gds, tmp_path):
    ly, top = _layers(gds["skr_dor8_sfld"], "skr_dor8_sfld")
    top.shapes(ly.layer(*LAYERS["Metal2"])).insert(db.Box(2000, 2800, 2400, 3000))
    bad = tmp_path / "m2.gds"
    ly.write(str(bad))
    assert metal2_off_pins(bad, "skr_dor8_sfld") == 1


@pytest.mark.parametrize("name", FAMILY)
def test_row_and_sites(name):
    cl = build_layout(name)
    assert round(cl.width / T.SITE_WIDTH, 6).is_integer()
    ly = cl.ly
    bb = cl.top.bbox_per_layer(ly.layer(*LAYERS["prBoundary"]))
    assert bb.height() * ly.dbu == pytest.approx(T.HEIGHT)
    from skerro.targets import record
    record(f"{name}_area_um2", round(cl.width * T.HEIGHT, 4), by="tests/test_domino.py::test_row_and_sites")


@pytest.mark.parametrize("name", ["skr_dor8_sfld", "skr_dor16_sfld"])
def test_pmos_over_the_input_array(name):
    """Every PMOS gate of the footless cells sits within the input array's span:
    the PMOS row is not beside the pull-down."""
    cl = build_layout(name)
    ly, top = cl.ly, cl.top
    act = db.Region(top.shapes(ly.layer(*LAYERS["Activ"])))
    poly = db.Region(top.shapes(ly.layer(*LAYERS["GatPoly"])))
    nw = db.Region(top.shapes(ly.layer(*LAYERS["NWell"])))
    pgates = (act & poly & nw)
    ins = [c for c in cl.cols if type(c).__name__ == "Gate" and c.n.startswith("IN")]
    x1 = max(c.x for c in ins)
    assert not pgates.is_empty()
    assert pgates.bbox().right * ly.dbu <= x1


def test_metal2_bars_impossible_is_one_line_error():
    """Two pins in a cell narrower than one Metal2 bar (0.77 um) plus its edge room."""
    from skerro.layout.cell import CellLayout
    from skerro.layout.domino_pins import metal2_pins
    cl = CellLayout(spec("skr_dor8_sfld"))
    for k in range(2):
        x = 0.2 + 0.51 * k
        cl.pin(f"A{k}", x, T.PAD_LEVEL[0], x + 0.295, T.PAD_LEVEL[1])
    cl.width = 0.96
    with pytest.raises(SkerroError) as e:
        metal2_pins(cl)
    assert "no room for the Metal2 bars" in str(e.value) and "\n" not in str(e.value)


def test_track_pads_impossible_is_one_line_error():
    with pytest.raises(SkerroError) as e:
        track_pads([0.3, 0.5], 0.0, 1.0, 0.31)          # two pads 0.2 um apart cannot fit
    assert "\n" not in str(e.value)


# ------------------------------------------------------------------- LVS ---
def _swap_labels(name, tmp_path, a="CLK", b="A0"):
    ly, top = _layers(gds_path(name), name)
    li = ly.layer(*LAYERS["Metal1.text"])
    texts = [s for s in top.shapes(li).each() if s.is_text()]
    pos = {s.text_string: s.text_trans for s in texts}
    for s in texts:
        if s.text_string == a:
            s.text_trans = pos[b]
        elif s.text_string == b:
            s.text_trans = pos[a]
    out = tmp_path / f"{name}.gds"
    ly.write(str(out))
    return out


@pytest.mark.parametrize("name", ASYMMETRIC)
def test_lvs_catches_clk_a0_swapped(name, tmp_path):
    from skerro.build import build_gds
    build_gds(name)
    ok = lvs(gds_path(name), CELLS_DIR / name / f"{name}.cdl", name, tmp_path / "ok")
    assert ok.match, ok.problems
    bad = lvs(_swap_labels(name, tmp_path), CELLS_DIR / name / f"{name}.cdl", name, tmp_path / "bad")
    assert not bad.match


# --------------------------------------------------------------- Verilog ---
@pytest.mark.parametrize("name,x_in_precharge", [("skr_dor8_ck", "x"), ("skr_dor8_df", "x"),
                                                 ("skr_dor8_lck", "0"), ("skr_dor16_lck", "0")])
def test_model_input_high_in_precharge(name, x_in_precharge):
    s = spec(name)
    d = verilog.data_inputs(s)
    low = {n: "0" for n in d}
    seq = [{**low, "CLK": "0"}, {**low, "A0": "1", "CLK": "0"}]
    got = verilog.run_vectors(s, [(v, None) for v in seq])
    assert got[-1][2]["X"] == x_in_precharge
    text = verilog.write_verilog(s)
    assert f"Circuit style {s.notes['style']}" in text


# ------------------------------------------------------------------ hold ---
def _netlist_without(netlist, pattern, out):
    """The extracted netlist with the device lines matching pattern commented out
    (extracted devices are numbered, so they are found by model and size)."""
    lines = netlist.read_text().splitlines()
    hit = [i for i, ln in enumerate(lines) if re.search(pattern, ln)]
    assert len(hit) == 1, f"{pattern!r} matches {len(hit)} lines of {netlist}"
    for i in hit:
        lines[i] = "* removed: " + lines[i]
    out.write_text("\n".join(lines) + "\n")
    return out


def test_hold_and_missing_keeper(tmp_path):
    """10 us with every input low at 110 C (ff): the keeper holds X at 0;
    the same netlist without the keeper lets X rise.  The hold test is
    skerro.noise's (tests/test_noise.py covers every style)."""
    from skerro.noise.measure import hold
    from skerro.flow.pex import extract
    name = "skr_dor8_sfld"
    assert hold(name, "mos_ff", tmp_path / "ok").xmax < 0.1
    pex = extract(name)
    # the keeper is the only 0.15 um PMOS of the cell
    broken = _netlist_without(pex.netlist, r"sg13_lv_pmos w=1\.5e-07", tmp_path / "nokeep.spice")
    assert hold(name, "mos_ff", tmp_path / "bad", netlist=broken).xmax > 0.6


# ------------------------------------------------------------------ the sizing sweep ---
def test_resized_variant_recomputes_k_and_refuses_unknown_devices():
    from skerro.domino import resized
    base = spec("skr_dor8_sfld")
    v = resized(base, "v", {"KEEP": {"w": base.device("KEEP").w * 2}})
    assert v.notes["K"]["keeper"] == pytest.approx(2 * base.notes["K"]["keeper"], rel=1e-3)
    assert v.device("IN3") == base.device("IN3")
    w = resized(base, "w", {"IN": {"w": 0.7}})
    assert {d.w for d in w.devices if re.fullmatch(r"IN\d+", d.name)} == {0.7}
    assert w.device("INVN") == base.device("INVN")
    with pytest.raises(SkerroError, match="no device NOPE"):
        resized(base, "x", {"NOPE": {"w": 1.0}})


@pytest.mark.parametrize("text, words", [("PRE=abc", "expected DEV=W"), ("PRE", "expected DEV=W"),
                                         ("NOPE=1", "no device NOPE")])
def test_sweep_bad_input_one_line(text, words):
    from skerro.domino_sweep import todo_list
    with pytest.raises(SkerroError, match=words):
        todo_list("skr_dor8_sfld", text)
    with pytest.raises(SkerroError, match="not a domino cell"):
        todo_list("skr_mask_x1")


@pytest.mark.parametrize("name", FAMILY)
def test_sweep_netlist_is_the_spec(name):
    """The CDL the sweep extracts a variant against is the device table (as the
    committed xschem CDL is); a wrong width in it is caught."""
    from skerro.domino_sweep import cdl_text, parse_sizes, variant_spec
    from skerro.schematic import check_cdl_matches_spec
    v = variant_spec(name, parse_sizes("INVN=0.4"))
    text = cdl_text(v)
    assert check_cdl_matches_spec(text, v) == []
    assert check_cdl_matches_spec((CELLS_DIR / name / f"{name}.cdl").read_text(), spec(name)) == []
    bad = re.sub(r"^(MMINVN .*) w=\S+", r"\1 w=0.5u", text, flags=re.M)
    assert bad != text and any("MMINVN" in p for p in check_cdl_matches_spec(bad, v))


def test_sweep_results_are_current(tmp_path):
    """docs/sweep.csv holds every domino as committed (area, K) and docs/sweep.md
    renders it; a stale base row and an edited table are both caught."""
    from skerro import domino_sweep as SW
    rows = SW.read_csv()
    assert SW.check_current(rows) == []
    stale = [dict(r) for r in rows]
    next(r for r in stale if r["cell"] == "skr_dor8_sfld" and r["point"] == "base")["area_um2"] += 0.48
    assert any("not the cell as committed" in p for p in SW.check_current(stale))
    doc = tmp_path / "sweep.md"
    doc.write_text(SW.DOC_MD.read_text().replace("| `skr_dor8_sfld` | `base` |", "| `skr_dor8_sfld` | `base ` |", 1))
    assert any("not the rendering" in p for p in SW.check_current(rows, doc))
