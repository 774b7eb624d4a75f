"""Verilog models against the Liberty: time-0 reset/set, specify values, SDF annotation.

* a reset, set or enable held from time 0 (declaration-initialised regs) takes
  effect in Icarus and Verilator;
* every specify path and check carries the typ Liberty's value at the stated
  point (skerro.verilog_timing), recomputed here from the Liberty text;
* OpenSTA writes an SDF for a netlist with one instance of every cell, driven
  at the stated slew and loaded with the stated load; Icarus annotates it and
  every output transition of every cell's check walk comes after one of the
  SDF's IOPATH delays of the inputs that changed (or the stretcher's own
  characterized hold); the SDF equals the Liberty at that point.
"""
from __future__ import annotations

import re
import shutil
import subprocess

import pytest

from skerro import verilog
from skerro import verilog_timing as VT
from skerro.cellspec import cell_names, load
from skerro.char import liberty as L
from skerro.sim.corners import corner
from skerro.char.characterize import kit_liberty_path

REAL = cell_names()
TOL = 0.0015          # ns: 4-decimal values, 1 ps simulation precision


def _spec(name):
    return load(name).CELL


def _mid(g, off=0):
    """The stated point (off = 0), written out here (not taken from verilog_timing);
    off = 1: the next point up on both axes, where the annotation test runs."""
    rows = L.table(g)
    i1, i2 = L.indices(g)
    return rows[len(i1) // 2 + off][len(i2) // 2 + off]


# --------------------------------------------------------------- time 0
TIME0_TB = """`timescale 1ns/1ps
module tb;
    reg rst = 1'b1, t = 1'b0, z = 1'b0, hit = 1'b1, rd = 1'b1, clr = 1'b0, en = 1'b1, d = 1'b1, a = 1'b1;
    wire q0, so0, q1, q2, q3, qn3, x4;
    skr_cntbit_x1 c (.Q(q0), .SO(so0), .T(t), .RST(rst), .LD(z), .SI(z), .SCK(z));
    skr_hitlat_x1 hs (.Q(q1), .HIT(hit), .RD(clr));
    skr_hitlat_x1 hr (.Q(q2), .HIT(z), .RD(rd));
    skr_mask_x1 m (.Q(q3), .QN(qn3), .D(d), .EN(en));
    skr_stretch_x1 s (.X(x4), .A(a));
    initial begin
        #20 $display("HELD %b %b %b %b %b", q0, q1, q2, q3, x4);
        rst = 1'b0; hit = 1'b0; rd = 1'b0; en = 1'b0;
        #20 $display("RELEASED %b %b %b %b", q0, q1, q2, q3);
        t = 1'b1;
        #20 $display("TOGGLED %b", q0);
        $finish;
    end
endmodule
"""
TIME0_WANT = ["HELD 0 1 0 1 1", "RELEASED 0 1 0 1", "TOGGLED 1"]
TIME0_CELLS = ["skr_cntbit_x1", "skr_hitlat_x1", "skr_mask_x1", "skr_stretch_x1"]


def _time0_files(tmp_path, sources):
    (tmp_path / "tb.v").write_text(TIME0_TB)
    files = ["tb.v"]
    for name, text in sources.items():
        (tmp_path / f"{name}.v").write_text(text)
        files.append(f"{name}.v")
    return files


def _icarus_time0(tmp_path, sources):
    files = _time0_files(tmp_path, sources)
    subprocess.run(["iverilog", "-g2012", "-gspecify", "-s", "tb", "-o", "t.vvp", *files],
                   cwd=tmp_path, check=True, capture_output=True)
    out = subprocess.run(["vvp", "-n", "t.vvp"], cwd=tmp_path, check=True, capture_output=True, text=True)
    return [ln for ln in out.stdout.splitlines() if ln.split()[:1] and ln.split()[0].isupper()
            and not ln.startswith("VCD")][:3]


def _written():
    return {n: verilog.verilog_path(n).read_text() for n in TIME0_CELLS}


def test_time0_held_icarus(tmp_path):
    assert _icarus_time0(tmp_path, _written()) == TIME0_WANT


def test_time0_damage_caught(tmp_path):
    """Without the time-0 evaluation the held reset and set are lost (the old models)."""
    src = _written()
    for n in ("skr_cntbit_x1", "skr_hitlat_x1"):
        text = src[n]
        text = re.sub(r"    initial begin\n        #0;.*?\n    end\n", "", text, flags=re.S)
        text = re.sub(r"    initial #0 [^\n]*\n", "", text)
        assert "#0" not in text, n
        src[n] = text
    assert _icarus_time0(tmp_path, src) != TIME0_WANT


def test_time0_held_verilator(tmp_path):
    files = _time0_files(tmp_path, _written())
    r = subprocess.run(["verilator", "--binary", "--timing", "-j", "2", "-Wno-fatal", "--top-module", "tb",
                        "-o", "vtb", *files], cwd=tmp_path, capture_output=True, text=True)
    assert r.returncode == 0, r.stderr[-2000:]
    out = subprocess.run([str(tmp_path / "obj_dir" / "vtb")], cwd=tmp_path, capture_output=True, text=True)
    got = [ln for ln in out.stdout.splitlines() if ln.startswith(("HELD", "RELEASED", "TOGGLED"))]
    assert got == TIME0_WANT, out.stdout


# --------------------------------------------------------------- specify values
_PATH = re.compile(r"^\s*(?:if \(!?\w+\) )?\((?:(posedge|negedge) )?(\w+) [+-]?=> \(?(\w+)[^)]*\)?\) = \(([0-9.]+), ([0-9.]+)\);",
                   re.M)
_CHECK = re.compile(r"^\s*\$(setuphold|recrem|setup|hold|recovery|removal|width)\(([^;]*)\);", re.M)


def specify_mismatches(name: str, text: str) -> list[str]:
    """Differences between a model's specify block and the typ Liberty at the stated point."""
    cell = L.parse(VT.liberty_path("typ").read_text()).one("cell", name)
    bad = []
    want_paths = {}
    for p in cell.sub("pin"):
        for t in p.sub("timing"):
            vals = {k: _mid(t.one(k)) for k in ("cell_rise", "cell_fall") if t.sub(k)}
            if vals:
                want_paths[(t.attr("related_pin"), p.args[0])] = vals
    got_paths = {(m[2], m[3]): (float(m[4]), float(m[5])) for m in _PATH.finditer(text)}
    if set(got_paths) != set(want_paths):
        bad.append(f"paths {sorted(got_paths)} != Liberty arcs {sorted(want_paths)}")
    for key, vals in want_paths.items():
        got = got_paths.get(key)
        if got is None:
            continue
        rise = vals.get("cell_rise", vals.get("cell_fall"))
        fall = vals.get("cell_fall", vals.get("cell_rise"))
        want = (rise, fall)
        if any(abs(g - w) > 5e-5 for g, w in zip(got, want)):
            bad.append(f"{key}: {got} != Liberty {want}")
    # every constraint table of the Liberty is a check limit of the model
    limits = sorted(round(_mid(t.one(k)), 4) for p in cell.sub("pin") for t in p.sub("timing")
                    if t.attr("timing_type", "").split("_")[0] in ("setup", "hold", "recovery", "removal",
                                                                    "min")
                    for k in ("rise_constraint", "fall_constraint") if t.sub(k))
    # a clock or enable pin's minimum pulse widths are $width limits too
    limits = sorted(limits + [round(float(p.attr(a)), 4) for p in cell.sub("pin")
                              for a in ("min_pulse_width_high", "min_pulse_width_low") if p.attr(a)])
    got_limits = sorted(float(v) for m in _CHECK.finditer(text)
                        for v in re.findall(r"-?\d+\.\d+", m[2]))
    if limits != got_limits:
        bad.append(f"check limits {got_limits} != Liberty {limits}")
    if limits and not all("notifier" in m[2] for m in _CHECK.finditer(text)):
        bad.append("a timing check without the notifier")
    return bad


@pytest.mark.parametrize("name", REAL)
def test_specify_is_liberty(name):
    text = verilog.verilog_path(name).read_text()
    assert verilog.PLACEHOLDER_DELAY not in text
    assert specify_mismatches(name, text) == []


def test_specify_damage_caught():
    text = verilog.verilog_path("skr_cntbit_x1").read_text()
    m = _PATH.search(text)
    assert specify_mismatches("skr_cntbit_x1", text.replace(m[4], f"{float(m[4]) + 0.01:.4f}", 1))
    bad = re.sub(r"\$setuphold\(posedge SCK, posedge SI, [^;]*;", "", text)
    assert specify_mismatches("skr_cntbit_x1", bad)


def test_edge_qualified_paths():
    text = verilog.verilog_path("skr_cntbit_x1").read_text()
    assert "(posedge T => (Q : T))" in text and "(posedge SCK => (SO : SCK))" in text
    assert "$recrem(negedge RST, posedge T," in text
    assert "$setuphold(posedge SCK, posedge LD," in text


# --------------------------------------------------------------- SDF annotation
STEP = 10.0     # ns per vector: longer than any delay or the stretcher's slow hold


@pytest.fixture(scope="module")
def sdf(tmp_path_factory):
    """OpenSTA's SDF for one instance of every cell at the stated slew and load."""
    if shutil.which("sta") is None:
        raise AssertionError("OpenSTA (sta) not on PATH")
    work = tmp_path_factory.mktemp("sdf")
    lib = L.parse(VT.liberty_path("typ").read_text())
    tmpl = lib.one("lu_table_template", "TIMING_DELAY_7x7ds1")
    i1, i2 = L.indices(tmpl)
    pts = {f"top{off}.sdf": (i1[len(i1) // 2 + off], i2[len(i2) // 2 + off]) for off in (0, 1)}
    ports, inst = [], []
    for k, name in enumerate(REAL):
        spec = _spec(name)
        conns = []
        for p in verilog.outputs(spec) + verilog.inputs(spec):
            ports.append((f"u{k}_{p}", p in verilog.outputs(spec)))
            conns.append(f".{p}(u{k}_{p})")
        inst.append(f"  {name} u{k} ({', '.join(conns)});")
    decl = [f"  {'output' if o else 'input'} {n};" for n, o in ports]
    (work / "top.v").write_text("module top (" + ", ".join(n for n, _ in ports) + ");\n"
                                + "\n".join(decl + inst) + "\nendmodule\n")
    tcl = [f"read_liberty {kit_liberty_path(corner('typ'))}", f"read_liberty {VT.liberty_path('typ')}",
           "read_verilog top.v", "link_design top"]
    for fname, (slew, cap) in pts.items():
        tcl += [f"set_input_transition {slew} [all_inputs]", f"set_load {cap} [all_outputs]",
                f"write_sdf -include_typ -digits 4 -no_timestamp -no_version {fname}"]
    (work / "sdf.tcl").write_text("\n".join(tcl + ["exit", ""]))
    r = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", "sdf.tcl"], cwd=work,
                       capture_output=True, text=True, timeout=60)
    assert r.returncode == 0 and all((work / f).is_file() for f in pts), r.stdout + r.stderr
    return work


_IOPATH = re.compile(r"\(INSTANCE (\w+)\)|\(IOPATH (?:\((?:pos|neg)edge )?(\w+)\)? (\w+) "
                     r"(\(([-0-9.]*):([-0-9.]*):([-0-9.]*)\)|\(\))(?: (\(([-0-9.]*):([-0-9.]*):([-0-9.]*)\)|\(\)))?\)")


def sdf_paths(text: str) -> dict:
    """{(instance, input, output): (rise or None, fall or None)} from an SDF's IOPATHs."""
    out, inst = {}, None
    for m in _IOPATH.finditer(text):
        if m[1]:
            inst = m[1]
            continue
        rise = float(m[6]) if m[6] else None
        # one value: rise and fall alike (SDF 3.0 rvalue list of one)
        fall = (float(m[10]) if m[10] else None) if m[8] is not None else rise
        out[(inst, m[2], m[3])] = (rise, fall)
    return out


@pytest.mark.parametrize("off", [0, 1])
def test_sdf_equals_liberty(sdf, off):
    """OpenSTA's SDF at a table point is the Liberty at that point.  Clear/preset
    arcs are compared to their table too: OpenSTA 3.1.0 writes them as 0."""
    paths = sdf_paths((sdf / f"top{off}.sdf").read_text())
    lib = L.parse(VT.liberty_path("typ").read_text())
    bad, zero = [], []
    for k, name in enumerate(REAL):
        cell = lib.one("cell", name)
        for p in cell.sub("pin"):
            for t in p.sub("timing"):
                if not (t.sub("cell_rise") or t.sub("cell_fall")):
                    continue
                got = paths.get((f"u{k}", t.attr("related_pin"), p.args[0]))
                for i, kind in enumerate(("cell_rise", "cell_fall")):
                    if not t.sub(kind):
                        continue
                    want = _mid(t.one(kind), off)
                    if got is None or got[i] is None or abs(got[i] - want) > 5e-5:
                        (zero if t.attr("timing_type") in ("clear", "preset") and got and got[i] == 0
                         else bad).append(f"{name} {t.attr('related_pin')}->{p.args[0]} {kind}: "
                                          f"SDF {got} Liberty {want}")
    assert bad == []
    # the known OpenSTA defect, kept visible: it writes clear and preset arcs (the
    # counter bit's RST, the hit latch's HIT and RD) as 0; nothing else may be 0
    assert {z.split(" ")[0] + " " + z.split(" ")[1] for z in zero} <= {
        "skr_cntbit_x1 RST->Q", "skr_hitlat_x1 HIT->Q", "skr_hitlat_x1 RD->Q"}, zero


def _annotated_run(work, name, k):
    spec = _spec(name)
    ins, outs = verilog.inputs(spec), verilog.outputs(spec)
    vecs = [v for v, _ in verilog.standard_vectors(name)]
    tb = ["`timescale 1ns/1ps", "module tb;"]
    tb += [f"  reg {p};" for p in ins] + [f"  wire {p};" for p in outs]
    tb += [f"  {name} u{k} (" + ", ".join(f".{p}({p})" for p in outs + ins) + ");"]
    tb += ["  initial begin", '    $sdf_annotate("top1.sdf", tb);']
    for i, v in enumerate(vecs):
        tb += ["    " + " ".join(f"{p} = 1'b{v[p]};" for p in ins), f'    $display("STEP {i} %t", $realtime);',
               f"    #{STEP};"]
    tb += ["    $finish;", "  end"]
    for o in outs:
        tb += [f'  always @({o}) $display("OUT {o} %b %t", {o}, $realtime);']
    tb += ["endmodule", ""]
    (work / f"tb_{name}.v").write_text("\n".join(tb))
    (work / f"{name}.v").write_text(verilog.verilog_path(name).read_text())
    subprocess.run(["iverilog", "-g2012", "-gspecify", "-s", "tb", "-o", f"{name}.vvp", f"tb_{name}.v",
                    f"{name}.v"], cwd=work, check=True, capture_output=True)
    r = subprocess.run(["vvp", "-n", f"{name}.vvp"], cwd=work, check=True, capture_output=True, text=True)
    return vecs, r.stdout


def _tps(s):
    return float(s) / 1000.0     # %t prints in the tb's precision (ps)


def annotated_mismatches(name, k, paths, vecs, log, body_times=()):
    """Output changes whose delay after their step's start is none of the SDF
    IOPATH values of the inputs that changed in that step (nor a time the body
    keeps itself).  Returns (mismatches, number of changes checked)."""
    ins = verilog.inputs(_spec(name))
    starts, changes = {}, []
    for ln in log.splitlines():
        f = ln.split()
        if f[:1] == ["STEP"]:
            starts[int(f[1])] = _tps(f[2])
        elif f[:1] == ["OUT"]:
            changes.append((f[1], f[2], _tps(f[3])))
    # an edge the SDF leaves empty, (), keeps the model's own delay
    own = {(m[2], m[3]): (float(m[4]), float(m[5]))
           for m in _PATH.finditer(verilog.verilog_path(name).read_text())}
    bad, checked = [], 0
    for out, val, t in changes:
        if t == 0.0:
            continue
        i = max(j for j, s in starts.items() if s <= t)
        prev = vecs[i - 1] if i else {p: "x" for p in ins}
        moved = [p for p in ins if vecs[i][p] != prev[p]]
        cands = set(body_times)
        for p in moved:
            sdf_v = paths.get((f"u{k}", p, out))
            if sdf_v is not None:
                cands |= {v if v is not None else o for v, o in zip(sdf_v, own.get((p, out), (None, None)))}
        d = t - starts[i]
        checked += 1
        if not any(abs(d - c) <= TOL for c in cands):
            bad.append(f"{name} step {i} {out}->{val} after {d:.4f} ns, SDF/Liberty {sorted(cands)}")
    return bad, checked


def _body_times(name):
    """Delays a model times in its body (the stretcher's characterized hold)."""
    m = verilog.custom_model(_spec(name)) or {}
    return tuple(round(VT.arc_delay(name, *arc), 4) for arc in (m.get("liberty") or {}).values())


@pytest.mark.parametrize("k,name", list(enumerate(REAL)), ids=REAL)
def test_sdf_annotated_delays(sdf, k, name):
    # annotated from the SDF of the next point up, whose delays differ from the model's own
    paths = sdf_paths((sdf / "top1.sdf").read_text())
    vecs, log = _annotated_run(sdf, name, k)
    bad, checked = annotated_mismatches(name, k, paths, vecs, log, _body_times(name))
    assert checked > 0
    assert bad == []
    # and the model's own (unannotated) delays would not pass: the annotation took effect
    own = {key: v for key, v in sdf_paths((sdf / "top0.sdf").read_text()).items()}
    if any(own[key] != paths[key] for key in own if key[0] == f"u{k}"):
        assert annotated_mismatches(name, k, own, vecs, log)[0]


def test_sdf_damage_caught(sdf):
    """An SDF whose delays are 10 ps longer is caught by the same comparison."""
    name, k = "skr_cntbit_x1", REAL.index("skr_cntbit_x1")
    # annotated from the SDF of the next point up, whose delays differ from the model's own
    paths = sdf_paths((sdf / "top1.sdf").read_text())
    vecs, log = _annotated_run(sdf, name, k)
    shifted = {key: tuple(None if v is None else v + 0.01 for v in val) for key, val in paths.items()}
    bad, _ = annotated_mismatches(name, k, shifted, vecs, log)
    assert bad


def test_stretch_hold_is_characterized(tmp_path):
    """The stretcher's window is the fast and slow Liberty's A->X cell_fall at the stated point."""
    spec = _spec("skr_stretch_x1")
    lo, hi = spec.notes["verilog"]["liberty"]["HOLD_MIN"], spec.notes["verilog"]["liberty"]["HOLD_MAX"]
    want = []
    for arc in (lo, hi):
        cell = L.parse(VT.liberty_path(arc[3]).read_text()).one("cell", "skr_stretch_x1")
        want.append(f"#({_mid(L.arc(cell, 'X', 'A').one('cell_fall')):.4f})")
    text = verilog.verilog_path("skr_stretch_x1").read_text()
    assert all(w in text for w in want), want


def _stretch_events(tmp_path, text):
    (tmp_path / "m.v").write_text(text)
    (tmp_path / "tb.v").write_text("""`timescale 1ns/1ps
module tb; reg a = 1'b0; wire x; skr_stretch_x1 s (.X(x), .A(a));
initial begin #10 a = 1'b1; #1 a = 1'b0; #20 $finish; end
always @(x) $display("X %b %t", x, $realtime);
endmodule
""")
    subprocess.run(["iverilog", "-g2012", "-gspecify", "-s", "tb", "-o", "t.vvp", "tb.v", "m.v"],
                   cwd=tmp_path, check=True, capture_output=True)
    out = subprocess.run(["vvp", "-n", "t.vvp"], cwd=tmp_path, check=True, capture_output=True, text=True).stdout
    ev = [(f[1], _tps(f[2])) for f in (ln.split() for ln in out.splitlines()) if f[:1] == ["X"]]
    return [(v, t) for v, t in ev if t >= 10]


def _stretch_ok(ev):
    lo, hi = load("skr_stretch_x1").hold_window()
    rise = VT.arc_delay("skr_stretch_x1", "X", "A", "cell_rise")
    return ([v for v, _ in ev] == ["1", "x", "0"] and abs(ev[0][1] - (10 + rise)) <= TOL
            and abs(ev[1][1] - (11 + lo)) <= TOL and abs(ev[2][1] - (11 + hi)) <= TOL)


@pytest.mark.parametrize("damaged", [False, True], ids=["model", "edge_path"])
def test_stretch_fall_not_delayed_by_path(tmp_path, damaged):
    """X goes unknown at the fast hold and 0 at the slow hold after A falls, with
    -gspecify: the A -> X path adds nothing to the body's own timing (an
    edge-sensitive path instead holds X's change until A's rise + the fall delay)."""
    text = verilog.verilog_path("skr_stretch_x1").read_text()
    if damaged:
        assert "if (A) (A => X)" in text
        text = text.replace("if (A) (A => X)", "(posedge A => (X : A))")
    ev = _stretch_events(tmp_path, text)
    assert _stretch_ok(ev) != damaged, ev

