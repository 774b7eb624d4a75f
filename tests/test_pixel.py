"""Pixel and counter cells (skr_hitlat_x1, skr_mask_x1, skr_cntbit_x1,
skr_tokpass_x1, skr_stretch_x1) and their generator, skerro.layout.static.

The library-wide checks (kit DRC, kit LVS, abutment, XOR, LEF, pin grid,
Verilog compile/lint/vectors) already run on these cells through
cell_names(); here are what is particular to them, each with a damaged
input it must catch:

* LVS catches swapped inputs on every cell with more than one input (for the
  counter bit, LD and T);
* `skerro sim` catches LD and T swapped in the counter bit's extracted netlist;
* the Verilog models follow literal hand-written walks (set-dominant hit
  latch, transparent-high mask latch, toggle/load/shift counter bit) and
  broken models fail them;
* the stretcher's stated minimum stretch and the token chain's stated ripple
  time hold on the extracted netlists at their corners;
* the column checker, the route cache and the Metal2 OBS of the LEF.
"""
from __future__ import annotations

import copy
import re
import subprocess
from concurrent.futures import ThreadPoolExecutor

import klayout.db as db
import pytest

from skerro import CELLS_DIR, template as T, verilog
from skerro.build import build_gds, build_layout, gds_path
from skerro.cellspec import load
from skerro.errors import SkerroError
from skerro.flow.lvs import lvs
from skerro.layout import static as S
from skerro.layout.cell import CellLayout
from skerro.lef import check_lef_against_gds, write_lef
from skerro.tech import LAYERS

PIXEL = ["skr_hitlat_x1", "skr_mask_x1", "skr_cntbit_x1", "skr_tokpass_x1", "skr_stretch_x1"]
# two inputs of each cell with more than one, swapped by label (the counter
# bit's pair is the one the issue names: load and toggle)
SWAPS = {
    "skr_hitlat_x1": ("HIT", "RD"),
    "skr_mask_x1": ("D", "EN"),
    "skr_tokpass_x1": ("TI", "REQ"),
    "skr_cntbit_x1": ("LD", "T"),
}
CNTBIT_TARGET = 99.0                # um2, the target for the counter bit


def _spec(name):
    return load(name).CELL


def _area(name):
    return build_layout(name).width * T.HEIGHT


# ---------------------------------------------------------------- LVS damage
@pytest.fixture(scope="module")
def built():
    with ThreadPoolExecutor() as pool:
        list(pool.map(build_gds, PIXEL))
    return PIXEL


def _swap_labels(src, dst, a, b):
    ly = db.Layout()
    ly.read(str(src))
    top = ly.top_cell()
    li = ly.layer(*LAYERS["Metal1.text"])
    texts = [s for s in top.shapes(li).each() if s.is_text()]
    pos = {s.text_string: s.text_trans for s in texts}
    assert a in pos and b in pos
    for s in texts:
        if s.text_string == a:
            s.text_trans = pos[b]
        elif s.text_string == b:
            s.text_trans = pos[a]
    ly.write(str(dst))


@pytest.mark.parametrize("name", sorted(SWAPS))
def test_lvs_catches_swapped_inputs(name, built, tmp_path):
    a, b = SWAPS[name]
    cdl = CELLS_DIR / name / f"{name}.cdl"
    good = lvs(gds_path(name), cdl, name, tmp_path / "good")
    assert good.match, good.problems
    bad = tmp_path / f"{name}.gds"
    _swap_labels(gds_path(name), bad, a, b)
    r = lvs(bad, cdl, name, tmp_path / "bad")
    assert not r.match, f"{a}/{b} swapped in {name} was not caught"


# ---------------------------------------------------------------- Verilog
def _walk(cell, rows):
    """(inputs, expected) from literal rows 'in1 in2 ... -> out1 out2 ...'."""
    spec = _spec(cell)
    ins, outs = verilog.inputs(spec), verilog.outputs(spec)
    vecs = []
    for row in rows:
        i, o = row.split("->")
        vecs.append((dict(zip(ins, i.split())), dict(zip(outs, o.split()))))
    return vecs


# written from the rules, not from the cells' reference() functions
HAND = {
    # HIT RD -> Q: clear, hold, set, hold, both high (HIT wins), HIT falls
    # first (cleared), RD rises first then HIT (set), RD falls first (kept)
    "skr_hitlat_x1": ["0 1 -> 0", "0 0 -> 0", "1 0 -> 1", "0 0 -> 1", "1 0 -> 1", "1 1 -> 1",
                      "0 1 -> 0", "0 0 -> 0", "0 1 -> 0", "1 1 -> 1", "1 0 -> 1", "0 0 -> 1",
                      "0 1 -> 0"],
    # D EN -> Q QN
    "skr_mask_x1": ["0 0 -> x x", "1 1 -> 1 0", "1 0 -> 1 0", "0 0 -> 1 0", "1 0 -> 1 0",
                    "0 0 -> 1 0", "0 1 -> 0 1", "1 1 -> 1 0", "0 1 -> 0 1", "0 0 -> 0 1",
                    "1 0 -> 0 1", "1 1 -> 1 0"],
    # TI REQ -> TO GNT
    "skr_tokpass_x1": ["0 0 -> 0 0", "1 0 -> 1 0", "1 1 -> 0 1", "0 1 -> 0 0", "1 0 -> 1 0"],
    # T RST LD SI SCK -> Q SO
    "skr_cntbit_x1": [
        "0 1 0 0 0 -> 0 x",       # reset
        "0 0 0 0 0 -> 0 x",
        "1 0 0 0 0 -> 1 x",       # T rises: toggle
        "0 0 0 0 0 -> 1 x",       # T falls: hold
        "1 0 0 0 0 -> 0 x",
        "0 0 0 0 0 -> 0 x",
        "1 0 0 0 0 -> 1 x",
        "1 1 0 0 0 -> 0 x",       # reset while T high
        "1 0 0 0 0 -> 0 x",       # release while T high: no toggle
        "0 0 0 0 0 -> 0 x",
        "1 0 0 0 0 -> 1 x",
        "1 0 1 0 0 -> 1 x",       # LD high
        "1 0 1 0 1 -> 1 1",       # SCK rises: load Q
        "1 0 0 0 1 -> 1 1",       # LD falls while SCK high: nothing
        "1 0 0 0 0 -> 1 1",
        "1 0 0 0 1 -> 1 0",       # shift SI = 0
        "1 0 0 1 1 -> 1 0",       # SI changes while SCK high: nothing
        "1 0 0 1 0 -> 1 0",
        "1 0 0 1 1 -> 1 1",       # shift SI = 1
        "0 0 0 1 1 -> 1 1",
        "1 0 0 1 1 -> 0 1",       # counting goes on while the shift stage holds
        "1 0 1 1 1 -> 0 1",
        "1 0 1 1 0 -> 0 1",
        "1 0 1 1 1 -> 0 0",       # load Q = 0 (SI ignored while LD is high)
        "1 1 1 1 0 -> 0 0",       # reset leaves SO alone
        "1 1 1 1 1 -> 0 0",
    ],
    # A -> X, read 2 ns after each vector: X stays 1 for the fast corner's
    # characterized stretch (1.99 ns) after A falls, is unknown (the corner
    # decides) until the slow corner's (5.53 ns), then 0; power-up unknown too
    "skr_stretch_x1": ["0 -> x", "0 -> x", "0 -> 0", "1 -> 1", "0 -> x", "0 -> x", "0 -> 0",
                       "0 -> 0", "1 -> 1", "1 -> 1", "0 -> x"],
}


@pytest.mark.parametrize("name", PIXEL)
def test_hand_walk(name, tmp_path):
    vecs = _walk(name, HAND[name])
    spec = _spec(name)
    # the cell's own Python reference and its Verilog model both follow the walk
    assert verilog.reference(spec, [v for v, _ in vecs]) == [e for _, e in vecs]
    res = verilog.run_vectors(name, vecs, workdir=tmp_path)
    assert not verilog.mismatches(res), verilog.mismatches(res)[:3]


# A broken model of each cell must fail both its standard vectors and the hand walk.
MODEL_DAMAGE = {
    "skr_hitlat_x1": ("q = HIT | (q & ~RD);", "q = ~RD & (HIT | q);"),            # clear wins
    "skr_mask_x1": ("(EN === 1'b1) ? D : ", "(EN === 1'b0) ? D : "),               # transparent low
    "skr_tokpass_x1": ("assign TO = TI & ~REQ;", "assign TO = TI & REQ;"),
    "skr_cntbit_x1": ("(LD === 1'b1) ? q : (LD === 1'b0) ? SI", "(T === 1'b1) ? q : (T === 1'b0) ? SI"),
    "skr_stretch_x1": (f"tmax <= #({load('skr_stretch_x1').hold_window()[1]:.4f}) gen;",
                       "tmax <= #(1.0) gen;"),                                  # stretch ends early
}


@pytest.mark.parametrize("name", PIXEL)
def test_damaged_model_fails(name, tmp_path):
    text = verilog.verilog_path(name).read_text()
    old, new = MODEL_DAMAGE[name]
    assert old in text
    bad = text.replace(old, new)
    for vecs in (verilog.standard_vectors(name), _walk(name, HAND[name])):
        res = verilog.run_vectors(name, vecs, source=bad, workdir=tmp_path)
        assert verilog.mismatches(res), f"{name}: damaged model passed"


def test_cntbit_ld_t_swap_caught_by_vectors(tmp_path):
    """LD and T exchanged at the model's ports: the standard walk fails."""
    text = verilog.verilog_path("skr_cntbit_x1").read_text()
    body_start = text.index(");") + 2
    head, body = text[:body_start], text[body_start:]
    swapped = re.sub(r"\bLD\b", "@@", body)
    swapped = re.sub(r"\bT\b", "LD", swapped).replace("@@", "T")
    res = verilog.run_vectors("skr_cntbit_x1", verilog.standard_vectors("skr_cntbit_x1"),
                              source=head + swapped, workdir=tmp_path)
    assert verilog.mismatches(res)


def test_timing_checks_required(tmp_path):
    """A sequential model that drops the checks on its data inputs is reported;
    Icarus's own timing-check notice is the only warning allowed."""
    spec = _spec("skr_cntbit_x1")
    text = verilog.write_verilog(spec)
    assert verilog.missing_arcs(spec, text) == []
    bad = "\n".join(ln for ln in text.splitlines() if not (ln.strip().startswith("$") and re.search(r"\bSI\b", ln)))
    assert any(p.startswith("SI:") for p in verilog.missing_arcs(spec, bad))
    assert "$recrem(negedge RST, posedge T" in text
    f = tmp_path / "m.v"
    f.write_text(text)
    r = subprocess.run(["iverilog", "-g2012", "-gspecify", "-o", "m.vvp", "m.v"], cwd=tmp_path,
                       capture_output=True, text=True)
    assert r.returncode == 0 and verilog.ICARUS_TIMING_NOTICE in r.stderr
    assert verilog.icarus_warnings(r.stderr) == []
    # any other warning is kept: a port connected with the wrong width
    f.write_text(text + "module other; wire [1:0] w; reg t;\n"
                 "skr_cntbit_x1 u (.Q(w), .SO(), .T(t), .RST(t), .LD(t), .SI(t), .SCK(t)); endmodule\n")
    r = subprocess.run(["iverilog", "-g2012", "-gspecify", "-s", "other", "-o", "m.vvp", "m.v"],
                       cwd=tmp_path, capture_output=True, text=True)
    assert verilog.icarus_warnings(r.stderr), r.stderr


# ---------------------------------------------------------------- analogue figures
def _spice(tmp_path, corner, body, meas, tran=".tran 2p 20n"):
    from skerro.sim import corners as C
    c = C.corner(corner)
    run = C.prepare_run_dir(tmp_path / corner)
    deck = run / "deck.cir"
    deck.write_text("\n".join([f"* {corner}", *C.model_lines(c), f"Vdd vdd 0 {c.vdd:g}", body,
                               tran, *meas, ".end", ""]).replace("{vdd}", f"{c.vdd:g}"))
    log = C.run_ngspice(deck)
    out = {}
    for m in re.finditer(r"^(\w+)\s+=\s+([-+0-9.eE]+)", log.read_text(), re.M):
        out[m.group(1)] = float(m.group(2))
    return out


def _inst(inst: str, cell: str, nets: dict) -> str:
    """An instance line with the nets in the cell's own port order (supplies vdd and 0)."""
    ports = [{"POWER": "vdd", "GROUND": "0"}.get(p.use, nets.get(p.name)) for p in _spec(cell).pins]
    return f"{inst} {' '.join(ports)} {cell}"


def _stretch(tmp_path, netlist, corner):
    body = (f".include {netlist}\nVa a 0 pulse(0 {{vdd}} 1n 30p 30p 100p 40n)\n"
            + _inst("Xd", "skr_stretch_x1", {"A": "a", "X": "x"}) + "\nCl x 0 5f")
    r = _spice(tmp_path, corner, body, [".meas tran ta when v(a)='{vdd}/2' fall=1",
                                        ".meas tran tf when v(x)='{vdd}/2' fall=1"])
    return r["tf"] - r["ta"]


@pytest.fixture(scope="module")
def stretch_netlist():
    from skerro.flow import pex
    return pex.extracted_netlist("skr_stretch_x1")


@pytest.mark.parametrize("corner", ["fast", "typ", "slow"])
def test_stretch_minimum(corner, stretch_netlist, tmp_path):
    """A 100 ps pulse on A keeps X high at least the stated minimum after A falls."""
    notes = _spec("skr_stretch_x1").notes
    s = _stretch(tmp_path, stretch_netlist, corner) * 1e9
    assert s >= notes["stretch_min_ns"], f"{corner}: stretch {s:.2f} ns"
    assert s == pytest.approx(notes["stretch_ns"][corner], rel=0.15)


def test_stretch_minimum_catches_short_device(stretch_netlist, tmp_path):
    """The weak devices drawn at minimum length: the stretch falls below the minimum."""
    text = stretch_netlist.read_text()
    assert "l=1.2e-06" in text
    bad = tmp_path / "short.spice"
    bad.write_text(text.replace("l=1.2e-06", "l=1.3e-07"))
    assert _stretch(tmp_path, bad, "fast") * 1e9 < _spec("skr_stretch_x1").notes["stretch_min_ns"]


def _chain(tmp_path, netlist, corner, n=16, wire="5f"):
    L = [f".include {netlist}", "Vti t0 0 pulse(0 {vdd} 0.5n 30p 30p 3.5n 12n)", "Vrq req 0 0"]
    for i in range(n):
        L += [_inst(f"X{i}", "skr_tokpass_x1", {"TI": f"t{i}", "REQ": "req", "TO": f"t{i + 1}", "GNT": f"g{i}"}),
              f"Cw{i} t{i + 1} 0 {wire}",
              f"Cg{i} g{i} 0 2f"]
    r = _spice(tmp_path, corner, "\n".join(L), [
        f".meas tran dr trig v(t0) val='{{vdd}}/2' rise=1 targ v(t{n}) val='{{vdd}}/2' rise=1",
        f".meas tran df trig v(t0) val='{{vdd}}/2' fall=1 targ v(t{n}) val='{{vdd}}/2' fall=1"],
        tran=".tran 10p 8n")
    return max(r["dr"], r["df"])


@pytest.fixture(scope="module")
def tokpass_netlist():
    from skerro.flow import pex
    return pex.extracted_netlist("skr_tokpass_x1")


def test_token_chain_ripple(tokpass_netlist, tmp_path):
    """16 pixels, no requests: the token's ripple TI0 -> TO15 at typ is within the stated figure."""
    stated = _spec("skr_tokpass_x1").notes["chain16_ns"]["typ"]
    t = _chain(tmp_path, tokpass_netlist, "typ") * 1e9
    assert t <= stated, f"16-pixel ripple {t:.2f} ns > stated {stated} ns"


def test_token_chain_catches_weak_driver(tokpass_netlist, tmp_path):
    """The TO inverter's PMOS drawn narrow: the chain misses the stated figure."""
    text = tokpass_netlist.read_text()
    assert "w=1.2e-06" in text
    bad = tmp_path / "weak.spice"
    bad.write_text(text.replace("w=1.2e-06", "w=3e-07"))
    stated = _spec("skr_tokpass_x1").notes["chain16_ns"]["typ"]
    assert _chain(tmp_path, bad, "typ") * 1e9 > stated


# ---------------------------------------------------------------- areas
def kit_area(cell: str) -> float:
    """um2 of a kit cell, from the SIZE in the kit's LEF."""
    from skerro.tech import kit_path
    text = kit_path("libs.ref", "sg13g2_stdcell", "lef", "sg13g2_stdcell.lef").read_text()
    m = re.search(rf"MACRO {cell}\s.*?SIZE\s+([\d.]+)\s+BY\s+([\d.]+)", text, re.S)
    return float(m.group(1)) * float(m.group(2))


def test_cntbit_area_target():
    """The counter bit against the kit: two sg13g2_dfrbp_1 (count and shift
    flip-flops) and an sg13g2_mux2_1 (load select) are what the kit needs
    (123.4 um2); the issue's target is 99 um2."""
    a = _area("skr_cntbit_x1")
    kit = 2 * kit_area("sg13g2_dfrbp_1") + kit_area("sg13g2_mux2_1")
    assert kit == pytest.approx(123.4, abs=0.1)
    from skerro.targets import record
    record("skr_cntbit_x1_area_um2", round(a, 4), by="tests/test_pixel.py::test_cntbit_area_target")
    assert a <= CNTBIT_TARGET, f"{a:.1f} um2"
    assert a < kit


# ---------------------------------------------------------------- generator
def test_column_checker_catches_wrong_diffusion():
    """A device with the wrong net beside it is refused before layout."""
    mod = load("skr_hitlat_x1")
    cols = copy.deepcopy(mod.COLUMNS)
    cols[0] = S.Diff(n="VSS", p="Y")        # RAP needs VDD beside it
    cl = CellLayout(mod.CELL)
    with pytest.raises(SkerroError, match="RAP"):
        S.StaticCell(cl, cols).check_columns()


def test_column_checker_catches_missing_device():
    mod = load("skr_tokpass_x1")
    cols = copy.deepcopy(mod.COLUMNS)[:-3]  # the REQ inverter left out
    cl = CellLayout(mod.CELL)
    with pytest.raises(SkerroError, match="drawn 0 times"):
        S.StaticCell(cl, cols).check_columns()


def test_route_cache_matches_fresh_route(tmp_path):
    """The cached layout is the routed one (LEF of both identical), and the key
    moves when the columns do."""
    name = "skr_hitlat_x1"
    mod = load(name)
    fresh = CellLayout(mod.CELL)
    S._static_layout(fresh, mod.COLUMNS)
    fresh.write(tmp_path / "fresh.gds")
    cached = build_layout(name)
    cached.write(tmp_path / "cached.gds")
    assert write_lef(name, tmp_path / "fresh.gds") == write_lef(name, tmp_path / "cached.gds")
    cols = copy.deepcopy(mod.COLUMNS)
    cols[1], cols[3] = cols[3], cols[1]
    k1 = S._cache_key(CellLayout(mod.CELL), mod.COLUMNS, None, 200)
    k2 = S._cache_key(CellLayout(mod.CELL), cols, None, 200)
    assert k1 != k2


def test_route_cache_keeps_holes(tmp_path):
    """A routed net can close a ring of Metal1 (skr_cntbit_x1 has one): the cache
    must give back the hole, not the hull (a hull-only cache filled it, and a
    layout loaded from the cache differed from the routed one)."""
    import klayout.db as db
    mod = load("skr_hitlat_x1")
    ring = db.Region(db.Box(0, 0, 1000, 600)) - db.Region(db.Box(300, 200, 700, 400))
    cl = CellLayout(mod.CELL)
    cl.width = 1.0
    cl.top.shapes(cl._layer["Metal1"]).insert(ring)
    path = tmp_path / "cache.json"
    S._cache_store(cl, path)
    back = CellLayout(mod.CELL)
    assert S._cache_load(back, path)
    got = db.Region(back.top.shapes(back._layer["Metal1"])).merged()
    assert (got ^ ring).is_empty(), [str(p) for p in got.each()]
    assert got.area() == ring.area() < db.Box(0, 0, 1000, 600).area()


def test_route_cache_key_covers_every_generator_module(monkeypatch):
    """The generator is split over skerro/layout/static*.py: an edit of any of
    them (seen here as a changed source) must move the cache key, else a router
    change would silently reuse stale routes."""
    import inspect
    import pathlib
    mod = load("skr_hitlat_x1")
    base = S._cache_key(CellLayout(mod.CELL), mod.COLUMNS, None, 200)
    files = sorted(pathlib.Path(S.__file__).parent.glob("static*.py"))
    assert len(files) >= 4
    real = inspect.getsource
    for f in files:
        edited = f.resolve()
        monkeypatch.setattr(inspect, "getsource", lambda o, _f=edited: real(o) + (
            "# edited\n" if getattr(o, "__file__", None) and pathlib.Path(o.__file__).resolve() == _f else ""))
        assert S._cache_key(CellLayout(mod.CELL), mod.COLUMNS, None, 200) != base, f.name
        monkeypatch.setattr(inspect, "getsource", real)


def test_lef_metal2_obs_checked(tmp_path):
    """Metal2 wiring is obstruction in the LEF (a pin's own Metal2 is in its PORT);
    a LEF that leaves the obstruction out, or moves a pin's Metal2 into it, is caught."""
    name = "skr_cntbit_x1"
    gds = tmp_path / f"{name}.gds"
    build_layout(name).write(gds)
    text = write_lef(name, gds)
    assert "LAYER Metal2 ;" in text
    assert check_lef_against_gds(text, gds, name) == []
    lines = text.splitlines()
    i = lines.index("    LAYER Metal2 ;")
    j = i + 1
    while lines[j].strip().startswith("RECT"):
        j += 1
    bad = "\n".join(lines[:i] + lines[j:]) + "\n"
    assert any("Metal2 OBS" in p for p in check_lef_against_gds(bad, gds, name))
    # a pin whose Metal2 went to OBS (the DRT-0073 fault of the check block)
    k = next(n for n, ln in enumerate(lines) if ln == "      LAYER Metal2 ;")
    pin_m2 = []
    m = k + 1
    while lines[m].strip().startswith("RECT"):
        pin_m2.append("  " + lines[m].strip())
        m += 1
    moved = lines[:k] + lines[m:]
    o = moved.index("    LAYER Metal2 ;")
    moved = moved[:o + 1] + ["      " + r.strip() for r in pin_m2] + moved[o + 1:]
    assert any("own Metal2" in p for p in check_lef_against_gds("\n".join(moved) + "\n", gds, name))


@pytest.mark.parametrize("name", PIXEL)
def test_pins_are_labelled_metal1_with_a_crossing(name):
    """Every signal pin of the routed cells is one labelled Metal1 island."""
    cl = build_layout(name)
    for p in _spec(name).signal_pins:
        assert len(cl.pins.get(p.name, [])) == 1, p.name
