"""skerro noise: the client's three faults as damaged copies of the extracted
netlist, the hold figures, one ANI point per cell, K against docs/domino.md,
and the command's bad input.

Every ngspice run of this file is made once, in parallel on the shared pool
(the `measured` fixture); the tests then read their figures.  Damaged copies:

* keeper removed (each style): the keeper's device lines commented out of a
  copy of build/pex/CELL/CELL.spice, found by the device table (model, gate
  net, drain/source nets, W and L), so a re-extraction keeps finding them;
* diode foot shorted (skr_dor16_df): DIO replaced by a 1 mOhm resistor from
  its drain to its source (F tied to VSS).
"""
from __future__ import annotations

import re
import subprocess
import sys
from pathlib import Path

import pytest

from skerro import ROOT
from skerro.cellspec import load
from skerro.errors import SkerroError
from skerro.flow.pex import extract
from skerro.noise import bench as B, domino_cells, measure as M
from skerro.noise.report import datasheet_lines, load_results
from skerro.noise.run import RESULTS, settings
from skerro.pool import pool
from skerro.targets import record

CELLS = domino_cells()
BY = "tests/test_noise.py"
# What holds each style's dynamic node high in evaluate with every input low.
# ck: both X-gated keepers (KS, and KL2 of the conditional path).  lck: M2,
# N4's load, the only device holding N4 in evaluate (M6-M7, the devices of
# its K, conduct only in precharge).
KEEPERS = {"sfld": ["KEEP"], "ftd": ["KEEP"], "df": ["KEEP"], "ck": ["KS", "KL2"], "lck": ["M2"]}
ANI_COND = B.Cond("mos_tt", 1.2, M.HOLD_TEMP)    # the CI ANI point: column clock, A0 alone
ANI_TOL = 0.01                                   # ANI search resolution is VDD/320 (0.003)
VIL_FLOOR = 0.010        # V: above the quasi-static ramp's error (2 mV) and the 1 mV grid
_BASE = re.compile(r"__\d+$")          # a net's other nodes: NET__1, NET__2 (skerro.flow.netlist_order)


def extracted_lines(spec, lines: list[str], dev) -> list[int]:
    """Lines of the extracted netlist that are device `dev` of the table (one per finger)."""
    model = "sg13_lv_pmos" if dev.kind == "p" else "sg13_lv_nmos"
    base = lambda n: _BASE.sub("", n)
    hit = []
    for i, ln in enumerate(lines):
        f = ln.split()
        if len(f) < 6 or not f[0].upper().startswith("X") or f[5] != model:
            continue
        kw = dict(x.split("=", 1) for x in f[6:] if "=" in x)
        if base(f[2]) != dev.g or {base(f[1]), base(f[3])} != {dev.d, dev.s}:
            continue
        if abs(float(kw["w"]) - dev.w * 1e-6) < 1e-9 and abs(float(kw["l"]) - dev.l * 1e-6) < 1e-9:
            hit.append(i)
    assert len(hit) == dev.nf, f"{spec.name} {dev.name}: {len(hit)} extracted lines for {dev.nf} fingers"
    return hit


def without_keeper(name: str, netlist: Path, out: Path) -> Path:
    spec = load(name).CELL
    lines = netlist.read_text().splitlines()
    for d in KEEPERS[spec.notes["style"]]:
        for i in extracted_lines(spec, lines, spec.device(d)):
            lines[i] = "* keeper removed: " + lines[i]
    out.write_text("\n".join(lines) + "\n")
    return out


def device_shorted(name: str, netlist: Path, out: Path, dev: str) -> Path:
    """A copy of the extracted netlist with device `dev` shorted drain to source:
    the diode foot DIO of a df cell (F tied to VSS), or lck's M3B (the switch that
    turns the M1-M3 branch on only while an input is high: the paper's always-on branch)."""
    spec = load(name).CELL
    lines = netlist.read_text().splitlines()
    (i,) = extracted_lines(spec, lines, spec.device(dev))
    f = lines[i].split()
    lines[i] = f"R_{dev.lower()}_shorted {f[1]} {f[3]} 1m"
    out.write_text("\n".join(lines) + "\n")
    return out


@pytest.fixture(scope="module")
def measured(tmp_path_factory):
    d = tmp_path_factory.mktemp("noise")
    with pool() as ex:                   # the up-to-date check builds each layout: once per cell
        nets = dict(zip(CELLS, ex.map(lambda n: extract(n).netlist, CELLS)))
    period = B.column_period()

    def ani_point(n):
        c = M.cycle(n, ANI_COND, period, d / n / "cycle", nets[n])
        return c, M.ani(n, ANI_COND, c, "one", d / n / "ani", nets[n])

    todo = {}
    for n in CELLS:
        for lib in M.HOLD_LIBS:
            todo[("hold", n, lib)] = lambda n=n, lib=lib: M.hold(n, lib, d / n / lib, netlist=nets[n])
        todo[("typ", n)] = lambda n=n: M.hold(n, "mos_tt", d / n / "typ", 1.2, 25.0, nets[n])
        todo[("nokeep", n)] = lambda n=n: M.hold(n, "mos_tt", d / n / "nokeep", netlist=without_keeper(
            n, nets[n], d / f"{n}_nokeep.spice"))
        todo[("ani", n)] = lambda n=n: ani_point(n)
    lck8 = "skr_dor8_lck"
    todo[("typ_m3b_shorted", lck8)] = lambda: M.hold(lck8, "mos_tt", d / "m3b_shorted", 1.2, 25.0, device_shorted(
        lck8, nets[lck8], d / "lck_m3b_shorted.spice", "M3B"))
    df = "skr_dor16_df"
    for k in ("ok1", "ok2"):
        todo[("vil", k)] = lambda k=k: M.vil(df, "mos_tt", M.HOLD_TEMP, [1.2], d / f"vil_{k}", nets[df])[0]
    todo[("vil", "short")] = lambda: M.vil(df, "mos_tt", M.HOLD_TEMP, [1.2], d / "vil_short",
                                           device_shorted(df, nets[df], d / "df_short.spice", "DIO"))[0]
    order = sorted(todo, key=lambda k: (k[0] != "ani", "16" not in k[1]))    # the longest first
    with pool() as ex:
        futs = {k: ex.submit(todo[k]) for k in order}
        return {k: f.result() for k, f in futs.items()}


# ------------------------------------------------------------------ hold ---
@pytest.mark.parametrize("name", CELLS)
def test_hold(name, measured):
    """10 us of evaluate, every input low, 110 C, 1.2 V: X stays below 10 % VDD at tt and ff."""
    for lib, tag in (("mos_tt", "tt"), ("mos_ff", "ff")):
        h = measured[("hold", name, lib)]
        assert h.window >= 10e-6
        record(f"{name}_hold_110c_{tag}", round(h.xmax * 1e3, 2), by=f"{BY}::test_hold",
               note=f"highest X over {h.window * 1e6:g} us of evaluate, inputs low, {lib}, 1.2 V, 110 C")
        assert h.holds, f"{name} at {lib}: X reaches {h.xmax * 1e3:.0f} mV"


@pytest.mark.parametrize("name", CELLS)
def test_hold_fails_without_keeper(name, measured):
    """The client's fault: the keeper removed (skr_dor8_ck named, every style checked) fails the hold test."""
    h = measured[("nokeep", name)]
    assert not h.holds, f"{name} without {KEEPERS[load(name).CELL.notes['style']]}: X only {h.xmax * 1e3:.0f} mV"


@pytest.mark.parametrize("name", CELLS)
def test_bias_current(name, measured):
    """Supply current in evaluate beyond leakage at typ (mos_tt, 1.2 V, 25 C), inputs low:
    about zero for every style (lck's M1-M3 branch is switched off by M3B while no
    input is high; issue 12's limit is 0.5 uA)."""
    h = measured[("typ", name)]
    record(f"{name}_bias_ua", round(h.bias * 1e6, 4), by=f"{BY}::test_bias_current",
           note=f"evaluate {h.i_eval * 1e6:.4f} uA - precharge leakage {h.i_pre * 1e6:.4f} uA, typ 1.2 V 25 C")
    assert abs(h.bias) < 0.05e-6


def test_bias_returns_without_the_switch(measured):
    """The damaged copy: skr_dor8_lck with M3B shorted draws the paper's standing
    current again (M1-M3-M5 conducts while N1 is high: 4.9 uA before issue 12)."""
    assert measured[("typ_m3b_shorted", "skr_dor8_lck")].bias > 1e-6


# ------------------------------------------------------------------- VIL ---
def test_diode_foot_short_moves_vil(measured):
    """The client's fault: skr_dor16_df with its diode foot shorted.  Measured
    (mos_tt, 1.2 V, 110 C): VIL, A0 alone, 673 -> 394 mV (-280 mV); all inputs
    550 -> 251 mV; two runs of the intact netlist agree to the bit."""
    a, b, s = measured[("vil", "ok1")], measured[("vil", "ok2")], measured[("vil", "short")]
    for mode in ("one", "all"):
        noise = abs(getattr(a, mode) - getattr(b, mode))
        change = getattr(a, mode) - getattr(s, mode)
        assert change > 10 * noise + VIL_FLOOR, f"{mode}: VIL moved {change * 1e3:.1f} mV, noise {noise * 1e3:.2f} mV"


# ------------------------------------------------------------------- ANI ---
def ani_matches(measured_ani: float | None, recorded: float | None) -> bool:
    if measured_ani is None or recorded is None:
        return measured_ani is recorded
    return abs(measured_ani - recorded) <= ANI_TOL


@pytest.mark.parametrize("name", CELLS)
def test_ani_point(name, measured):
    """ANI, A0 alone, column clock, mos_tt 1.2 V 110 C: the cell has an output
    event, a full-VDD pulse fails it, the search closed to VDD/320, and the
    committed results (docs/noise.json, read by the datasheets) are this netlist's."""
    c, a = measured[("ani", name)]
    assert c.event is not None
    assert a.v_fail is not None and 0 < a.ani < 1
    assert a.v_fail - a.v_pass <= ANI_COND.vdd / 2 ** B.N_BISECT / B.N_COARSE * 1.001
    r = load_results()
    assert r is not None, f"{RESULTS} missing: run `skerro noise all`"
    rec = next(x for x in r["cells"][name]["ani"]
               if x["lib"] == ANI_COND.lib and x["vdd"] == ANI_COND.vdd and x["clock"] == "column")
    assert r["settings"]["temp"] == ANI_COND.temp
    assert ani_matches(a.ani, rec["one"]), f"{name}: ANI {a.ani:.3f}, docs/noise.json {rec['one']}"


def test_ani_comparison_can_fail():
    assert ani_matches(0.60, 0.605)
    assert not ani_matches(0.60, 0.65)
    assert not ani_matches(None, 0.6)


# --------------------------------------------------------------------- K ---
def _doc_k() -> dict[str, list[float]]:
    """docs/domino.md's K table: cell -> the K values of its row."""
    text = (ROOT / "docs" / "domino.md").read_text()
    part = text.split("## Keeper ratio K", 1)[1].split("\n## ", 1)[0]
    out = {}
    for ln in part.splitlines():
        m = re.match(r"^\|\s*(`skr_[^|]*)\|([^|]*)\|", ln)
        if m:
            vals = [float(v) for v in re.findall(r"\d+\.\d+", m.group(2))]
            for cell in re.findall(r"`(skr_\w+)`", m.group(1)):
                out[cell] = vals
    return out


def k_agrees(k: dict, doc: list[float]) -> bool:
    return sorted(round(v, 3) for v in k.values()) == sorted(doc)


def test_k_equals_docs_and_results():
    """noise reports the spec's K (skerro.domino, eq. 6); docs/domino.md and the
    committed results say the same, so a changed keeper cannot leave either behind."""
    doc = _doc_k()
    r = load_results()
    assert r is not None, f"{RESULTS} missing: run `skerro noise all`"
    for n in CELLS:
        k = load(n).CELL.notes["K"]          # eq. (6) from the device table (skerro.domino.spec)
        assert k_agrees(k, doc[n]), f"{n}: K {k}, docs/domino.md {doc[n]}"
        assert r["cells"][n]["K"] == k
    # damaged copy: a keeper twice as wide no longer agrees with the document
    s = load("skr_dor8_sfld").CELL
    assert not k_agrees({"keeper": 2 * s.notes["K"]["keeper"]}, doc["skr_dor8_sfld"])


# -------------------------------------------------------- datasheet, CLI ---
def test_datasheet_section_from_results():
    r = load_results()
    c = r["cells"]["skr_dor8_ck"]
    text = "\n".join(datasheet_lines("skr_dor8_ck", r))
    assert "## Noise" in text and "keeper ratio K" in text
    a = next(x for x in c["ani"] if x["clock"] == "1GHz" and x["vdd"] == 1.0)
    assert f"ANI at 1 V, clock period 1 ns: {a['one']:.2f}" in text
    assert datasheet_lines("skr_mask_x1", r) == []


@pytest.mark.parametrize("args,msg", [
    (["skr_nope"], "unknown cell"), (["skr_mask_x1"], "not a domino cell"),
    (["skr_dor8_ck", "--vdd", "1.5"], "outside 0.6..1.4"), (["skr_dor8_ck", "--vdd", "0.5,1.0"], "outside"),
    (["skr_dor8_ck", "--temp", "hot"], "not a number"), (["skr_dor8_ck", "--temp", "200"], "outside"),
    (["skr_dor8_ck", "--corner", "wet"], "unknown corner")])
def test_bad_input_one_line(args, msg, tmp_path):
    before = sorted((ROOT / "build" / "noise").glob("*.json")) if (ROOT / "build" / "noise").is_dir() else []
    p = subprocess.run([sys.executable, "-c", "from skerro.cli import run; run()", "noise", *args],
                       capture_output=True, text=True, timeout=120, cwd=tmp_path)
    assert p.returncode == 1
    assert msg in p.stderr and p.stderr.count("\n") == 1, p.stderr
    assert p.stdout == ""
    after = sorted((ROOT / "build" / "noise").glob("*.json")) if (ROOT / "build" / "noise").is_dir() else []
    assert before == after


def test_settings_defaults():
    s = settings("all")
    assert s.cells == CELLS and s.libs == ["mos_tt"] and s.temp == 110 and s.vdds == [0.8, 0.9, 1.0, 1.1, 1.2]
    assert s.hold_vdds == [0.8, 0.9, 1.0, 1.1, 1.2]
    with pytest.raises(SkerroError):
        settings("skr_dor8_*,skr_tokpass_x1")
