"""Extraction and simulation: every cell's extracted netlist in ngspice at typ and
slow agrees with its Verilog model; damaged netlists are caught.

The library runs once (module fixture): extraction in parallel across cells,
then one transient per (cell, corner), all in parallel (SKERRO_JOBS).
"""
from __future__ import annotations

import dataclasses
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

from skerro import CELLS_DIR
from skerro.cellspec import SUPPLY_PINS, CellSpec, Device, cell_names, load
from skerro.errors import SkerroError
from skerro.flow import pex
from skerro.sim import corners as C
from skerro.sim import run as R
from skerro.sim.vectors import sim_vectors

CELLS = cell_names()
CI_CORNERS = ["typ", "slow"]
SKERRO = str(Path(sys.executable).parent / "skerro")


def _spec(name):
    return load(name).CELL


def _is_domino(name):
    return (_spec(name).notes or {}).get("style") in ("sfld", "ftd")


@pytest.fixture(scope="module")
def library():
    return R.simulate(CELLS, C.corners(CI_CORNERS))


# ---------------------------------------------------------------------------
# Every cell, typ and slow
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("corner", CI_CORNERS)
@pytest.mark.parametrize("name", CELLS)
def test_sim_agrees_with_verilog(name, corner, library):
    r = library[(name, corner)]
    print(R.format_result(r))
    assert r.ok, f"{name} at {corner}: " + "; ".join(r.problems[:5])
    if r.dc_current is None:
        assert r.png and r.png.is_file()
        compared = [v for v in r.vectors if any(m in "01" for m in v.model.values())]
        assert compared, "no vector was compared"


@pytest.mark.parametrize("name", CELLS)
def test_datasheet_waveforms_are_current(name, library):
    """Each datasheet's waveform picture is a copy of this run's typ plot."""
    from skerro import datasheet_figures as F
    assert library[(name, "typ")].ok
    committed = F.wave_png_path(name).read_bytes()
    changed = F.wave_png_changed_pixels(committed, F.wave_png(name))
    assert changed <= F.WAVE_SAME_PIXELS, \
        f"{F.wave_png_path(name)} is stale ({changed} pixels changed): run 'skerro datasheet {name}'"


def test_redrawn_sim_plot_makes_the_waveforms_stale(library, tmp_path, monkeypatch):
    from PIL import Image
    from skerro import datasheet_figures as F
    name = "skr_hitlat_x1"
    other = tmp_path / "sim.png"
    im = Image.open(F.sim_png_source(name)).convert("RGB")
    im.paste((255, 0, 0), (0, 0, im.size[0] // 3, im.size[1] // 3))
    im.save(other)
    monkeypatch.setattr(F, "sim_png_source", lambda n: other)
    assert F.wave_png_changed_pixels(F.wave_png(name), F.wave_png_path(name).read_bytes()) > F.WAVE_SAME_PIXELS
    assert not F.wave_png_same(F.wave_png(name), F.wave_png_path(name).read_bytes())


@pytest.mark.parametrize("name", [c for c in CELLS if _is_domino(c)])
def test_domino_vectors_and_arcs(name, library):
    r = library[(name, "typ")]
    d = [p.name for p in _spec(name).signal_pins if p.direction == "INPUT" and p.name != "CLK"]
    # precharge, then evaluate with every input low: X held at 0 over the whole period
    v0, v1 = r.vectors[0], r.vectors[1]
    assert v0.inputs["CLK"] == "0" and v1.inputs["CLK"] == "1"
    assert all(v1.inputs[n] == "0" for n in d)
    assert v1.hold and v1.hold_ok and v1.model["X"] == "0"
    # each input alone, and all together, raise X
    singles = {v.changed[0] for v in r.vectors if len(v.changed) == 1 and v.changed[0] in d
               and v.model["X"] == "1" and v.inputs[v.changed[0]] == "1"}
    assert singles == set(d)
    assert any(all(v.inputs[n] == "1" for n in d) and v.model["X"] == "1" for v in r.vectors)
    assert {"A↑->X↑", "CLK↓->X↓"} <= set(r.arcs)
    assert any("switching" in k for k in r.cycles) and any("idle" in k for k in r.cycles)


@pytest.mark.parametrize("name", [c for c in CELLS if _spec(c).function.strip() == "A"
                                  and "verilog" not in _spec(c).notes])   # not the pulse stretcher
def test_buffer_arcs(name, library):
    r = library[(name, "typ")]
    assert {"A↑->X↑", "A↓->X↓"} <= set(r.arcs)
    assert [v.sim["X"] for v in r.vectors] == ["0", "1", "0"]


@pytest.mark.parametrize("name", CELLS)
def test_slow_is_slower(name, library):
    t, s = library[(name, "typ")], library[(name, "slow")]
    assert not (t.error or s.error), t.error or s.error
    for arc, a in t.arcs.items():
        assert s.arcs[arc]["worst"] > a["worst"], f"{name} {arc}"


# ---------------------------------------------------------------------------
# Damaged extracted netlists must be caught by the sim-vs-Verilog check
# ---------------------------------------------------------------------------

def swap_ports(text: str, a: str, b: str) -> str:
    """The extracted subcircuit with ports a and b exchanged (two inputs swapped)."""
    def fix(line):
        if not line.lower().startswith(".subckt"):
            return line
        toks = line.split()
        i, j = toks.index(a), toks.index(b)
        toks[i], toks[j] = toks[j], toks[i]
        return " ".join(toks)
    return "\n".join(fix(ln) for ln in text.splitlines()) + "\n"


def cut_gate_contacts(text: str, net: str) -> tuple[str, int]:
    """Remove the resistors joining the gate poly on net to the rest of the net:
    those gates float.  The canonical netlist names a net's nodes NET, NET__1,
    ... (not by layer), so the poly is found from the devices: the nodes that
    are a device's gate, grown by every node of the net whose resistors all
    lead into them (poly between gates); the resistors from that cluster to
    the rest of the net are the contacts."""
    on_net = re.compile(rf"^{re.escape(net)}(__\d+)?$")
    lines = [ln.split() for ln in text.splitlines()]
    cluster = {f[2] for f in lines if len(f) > 5 and f[0].upper().startswith("X") and on_net.match(f[2])}
    res = [(f[1], f[2]) for f in lines if f and f[0].upper().startswith("R") and len(f) >= 3
           and on_net.match(f[1]) and on_net.match(f[2])]
    nbrs: dict[str, set] = {}
    for a, b in res:
        nbrs.setdefault(a, set()).add(b)
        nbrs.setdefault(b, set()).add(a)
    grown = True
    while grown:
        grown = False
        for n, ns in nbrs.items():
            if n not in cluster and ns <= cluster:     # poly between gates, or a stub
                cluster.add(n)
                grown = True
    out, cut = [], 0
    for ln, f in zip(text.splitlines(), lines):
        if f and f[0].upper().startswith("R") and len(f) >= 3 and on_net.match(f[1]) and on_net.match(f[2]) \
                and (f[1] in cluster) != (f[2] in cluster):
            cut += 1
            continue
        out.append(ln)
    return "\n".join(out) + "\n", cut


def add_coupling(text: str, a: str, b: str, cap: str) -> str:
    return text.replace(".ends", f"Cdamage {a} {b} {cap}\n.ends", 1)


@pytest.fixture(scope="module")
def damaged(tmp_path_factory):
    root = tmp_path_factory.mktemp("damage")
    ftd = pex.extracted_netlist("skr_dor8_ftd").read_text()
    buf = pex.extracted_netlist("skr_pclkbuf_x2").read_text()
    cnt = pex.extracted_netlist("skr_cntbit_x1").read_text()
    cut_d, n_d = cut_gate_contacts(ftd, "D")
    cut_y1, n_y1 = cut_gate_contacts(buf, "Y1")
    assert n_d and n_y1, "no gate contact resistor found to cut"
    cases = {
        "swap_A0_CLK": ("skr_dor8_ftd", swap_ports(ftd, "A0", "CLK")),
        "cut_D": ("skr_dor8_ftd", cut_d),
        "cut_Y1": ("skr_pclkbuf_x2", cut_y1),
        # the counter bit's LD and T exchanged (the intact netlist is the library's run)
        "swap_LD_T": ("skr_cntbit_x1", swap_ports(cnt, "LD", "T")),
        # a CLK-to-X coupling glitches X at the clock edge, back to 0 by the strobe:
        # only the whole-window hold check sees it
        "clk_x_coupling": ("skr_dor8_ftd", add_coupling(ftd, "CLK", "X", "25f")),
    }
    typ = C.corner("typ")

    def one(item):
        key, (cell, text) = item
        path = root / f"{key}.spice"
        path.write_text(text)
        return key, R.simulate_netlist(_spec(cell), path, typ, out_dir=root / key / "typ", plot=False)
    with ThreadPoolExecutor() as pool:
        return dict(pool.map(one, cases.items()))


@pytest.mark.parametrize("case", ["swap_A0_CLK", "cut_D", "cut_Y1", "swap_LD_T"])
def test_damage_caught_by_sim(case, damaged):
    r = damaged[case]
    assert not r.ok, f"{case} was not caught"
    assert any("model" in p for p in r.problems), r.problems


def test_hold_check_catches_glitch(damaged):
    r = damaged["clk_x_coupling"]
    assert not r.ok
    glitched = [v for v in r.vectors if v.hold_ok is False]
    assert glitched, "the coupling glitch was not seen"
    # the strobe alone would have passed those vectors
    assert all(v.sim == {o: m for o, m in v.model.items()} for v in glitched)


def test_swing_check(tmp_path):
    netlist = pex.extracted_netlist("skr_pclkbuf_x2")
    base = _spec("skr_pclkbuf_x2")
    typ = C.corner("typ")
    full = dataclasses.replace(base, notes={**base.notes, "swing": {"Y1": (0.0, 1.0)}})
    reduced = dataclasses.replace(base, notes={**base.notes, "swing": {"Y1": (0.2, 0.8)}})
    ok = R.simulate_netlist(full, netlist, typ, out_dir=tmp_path / "full" / "typ", plot=False)
    bad = R.simulate_netlist(reduced, netlist, typ, out_dir=tmp_path / "red" / "typ", plot=False)
    assert ok.ok and ok.swings["Y1"]["ok"]
    assert not bad.ok and not bad.swings["Y1"]["ok"]
    missing = dataclasses.replace(base, notes={"swing": {"NOPE": (0.0, 1.0)}})
    with pytest.raises(SkerroError, match="NOPE"):
        R.simulate_netlist(missing, netlist, typ, out_dir=tmp_path / "m" / "typ", plot=False)


def test_dc_test_for_cell_without_logic(tmp_path):
    spec = CellSpec("tst_decap", "test decap", list(SUPPLY_PINS),
                    [Device("N", "n", d="VSS", g="VDD", s="VSS", w=1.0)])
    good = tmp_path / "decap.spice"
    good.write_text(".subckt tst_decap VDD VSS\nXN VSS VDD VSS VSS sg13_lv_nmos w=1u l=0.13u\n.ends\n")
    short = tmp_path / "decap_short.spice"
    short.write_text(".subckt tst_decap VDD VSS\nXN VSS VDD VSS VSS sg13_lv_nmos w=1u l=0.13u\n"
                     "Rshort VDD VSS 10k\n.ends\n")
    typ = C.corner("typ")
    r = R.simulate_netlist(spec, good, typ, out_dir=tmp_path / "g" / "typ")
    assert r.ok and r.dc_current is not None
    r = R.simulate_netlist(spec, short, typ, out_dir=tmp_path / "s" / "typ")
    assert not r.ok


# ---------------------------------------------------------------------------
# Extraction
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("name", CELLS)
def test_extracted_netlist_form(name, library):
    spec = _spec(name)
    sub, ports, body = pex.read_subckt(pex.extracted_netlist(name).read_text())
    assert sub == name
    assert ports == [p.name for p in spec.pins]
    xs = [ln.split() for ln in body if ln[0] in "Xx"]
    models = {t for f in xs for t in f if t.startswith("sg13_")}
    assert models <= {"sg13_lv_nmos", "sg13_lv_pmos"}
    assert sum(d.nf for d in spec.devices) == len(xs)
    nodes = {n for ln in body for n in pex.split_element(ln)[1]}
    for net in R.inner_nets(spec):
        assert net in nodes, f"inner net {net} lost its schematic name"


def test_extraction_refuses_a_mismatching_layout(tmp_path):
    name = "skr_dor8_ftd"
    spec = _spec(name)
    gds = pex.extracted_netlist(name).parent / f"{name}.gds"
    cdl = (CELLS_DIR / name / f"{name}.cdl").read_text()
    bad = cdl.replace("MMPRE D CLK VDD", "MMPRE D A2 VDD")     # precharge gated by A2
    assert bad != cdl
    with pytest.raises(SkerroError, match="does not match"):
        pex.run_kpex(spec, gds, bad, tmp_path)


def test_finger_netlist_splits_fingers():
    text = (".subckt t A X VDD VSS\nMMN2 X A VSS VSS sg13_lv_nmos w=1.16u l=0.13u ng=2 m=1\n"
            "MMP2 X A VDD VDD sg13_lv_pmos w=1.2u l=0.13u ng=1 m=1\n.ends\n")
    out = pex.finger_netlist(text)
    lines = [ln for ln in out.splitlines() if ln.startswith("MMN2")]
    assert len(lines) == 2 and all("w=0.58u" in ln and "ng=1" in ln for ln in lines)
    assert "MMP2 X A VDD VDD sg13_lv_pmos w=1.2u" in out


def test_spice_number():
    assert pex.spice_number("10f") == pytest.approx(10e-15)
    assert pex.spice_number("0.02p") == pytest.approx(20e-15)
    assert pex.spice_number("3meg") == pytest.approx(3e6)
    with pytest.raises(SkerroError):
        pex.spice_number("ten")


# ---------------------------------------------------------------------------
# Corners, run directories, vectors
# ---------------------------------------------------------------------------

def test_corners():
    assert (C.CORNERS["typ"].lib, C.CORNERS["typ"].vdd, C.CORNERS["typ"].temp) == ("mos_tt", 1.2, 25)
    assert (C.CORNERS["slow"].lib, C.CORNERS["slow"].vdd, C.CORNERS["slow"].temp) == ("mos_ss", 1.08, 125)
    assert (C.CORNERS["fast"].lib, C.CORNERS["fast"].vdd, C.CORNERS["fast"].temp) == ("mos_ff", 1.32, -40)
    assert [c.name for c in C.corners("typ,slow,typ")] == ["typ", "slow"]
    with pytest.raises(SkerroError, match="unknown corner 'tt'"):
        C.corners("typ,tt")


def test_run_dir(tmp_path):
    d = C.prepare_run_dir(tmp_path / "r")
    text = (d / ".spiceinit").read_text()
    assert "set num_threads=1" in text
    assert "$PDK" not in text and "ihp-sg13g2/libs.tech/ngspice/osdi/psp103.osdi" in text
    assert any("cornerMOSlv.lib mos_ss" in ln for ln in C.model_lines(C.corner("slow")))


@pytest.mark.parametrize("name", CELLS)
def test_vectors_start_from_standard_vectors(name):
    from skerro import verilog
    spec = _spec(name)
    std = verilog.standard_vectors(spec)
    vecs = sim_vectors(spec)
    assert [v.inputs for v in vecs[:len(std)]] == [v for v, _ in std]
    assert all(v.appended for v in vecs[len(std):])


# ---------------------------------------------------------------------------
# Command line: bad input gives one line and exit 1
# ---------------------------------------------------------------------------

def _cli(*args, env=None):
    e = dict(os.environ)
    e.update(env or {})
    return subprocess.run([SKERRO, *args], capture_output=True, text=True, env=e, timeout=600)


@pytest.mark.parametrize("args,env,msg", [
    (["sim", "skr_nonesuch"], None, "unknown cell"),
    (["sim", "skr_pclkbuf_x2", "--corner", "typ,hot"], None, "unknown corner 'hot'"),
    (["sim", "skr_pclkbuf_x2", "--load", "lots"], None, "not a SPICE number"),
    (["sim", "skr_pclkbuf_x2", "--corner", "typ"], {"SKERRO_NGSPICE": "/nonexistent/ngspice"}, "ngspice not found"),
    (["pex", "skr_pclkbuf_x2", "--force"], {"SKERRO_KPEX": "/nonexistent/kpex"}, "klayout-pex not installed"),
])
def test_cli_bad_input(args, env, msg):
    p = _cli(*args, env=env)
    assert p.returncode == 1
    err = p.stderr.strip().splitlines()
    assert err and msg in err[-1] and "Traceback" not in p.stderr


def test_cli_sim_prints_table(tmp_path):
    p = _cli("sim", "skr_pclkbuf_x2", "--corner", "fast", "--load", "20f")
    assert p.returncode == 0, p.stderr
    assert "skr_pclkbuf_x2 at fast (mos_ff, 1.32 V, -40 C), load 20 fF" in p.stdout
    assert "A↑->X↑" in p.stdout and "energy per" in p.stdout


def test_a_few_pixels_moved_keep_the_waveforms_current():
    """What klayout-pex's run-to-run jitter did to skr_cntbit_x1's picture (4 pixels,
    26 levels) is the same picture; a ninth painted over is not (the test above)."""
    import io

    from PIL import Image
    from skerro import datasheet_figures as F
    committed = F.wave_png_path("skr_cntbit_x1").read_bytes()
    im = Image.open(io.BytesIO(committed)).convert("RGB")
    px = im.load()
    for x in range(223, 227):
        r, g, b = px[x, 722]
        px[x, 722] = (max(r - 26, 0), max(g - 26, 0), max(b - 26, 0))
    out = io.BytesIO()
    im.save(out, format="PNG")
    assert F.wave_png_changed_pixels(committed, out.getvalue()) == 0
    assert F.wave_png_same(committed, out.getvalue())
