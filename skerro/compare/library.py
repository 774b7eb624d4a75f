"""The library's comparison table: every Skerro cell against its nearest kit equivalent.

`skerro compare --library` measures every Skerro cell and its kit equivalent
(skerro.compare.references.NEAREST; OR8 dominoes against ref_or8, OR16
dominoes against ref_or16 and the ripple chains) at typ with 10 fF, writes
the figures once to docs/compare.json (committed) and renders from it the
table in docs/compare.md (between its TABLE markers) and each datasheet's row.

docs/compare.json also holds `inputs`: a digest of everything the figures
are measured from (every cell's generated layout, CDL, pins, domino style
and Python model; the kit's stdcell GDS / CDL / SPICE; the measuring modules
of this package; kpex's arguments and the bench's settings).  `check_current()` is the cheap
test that the committed table is current: the digest must equal today's and
the table must equal its rendering from the JSON; it re-simulates nothing.
"""
from __future__ import annotations

import hashlib
import json
import re
from pathlib import Path

from .. import CELLS_DIR, ROOT
from ..errors import SkerroError
from .measure import Figures
from .references import NEAREST

DOC = ROOT / "docs" / "compare.md"
JSON = ROOT / "docs" / "compare.json"
BEGIN = "<!-- TABLE BEGIN (skerro compare --library) -->"
END = "<!-- TABLE END -->"
CORNER, LOAD = "typ", 10e-15
RIPPLES = ("ripple16", "ripple16_wire")
MEASURING = ("functions.py", "measure.py", "leakage.py", "rows.py", "references.py", "operands.py")


def partner(cell: str) -> str:
    """The kit equivalent a Skerro cell is listed against."""
    from ..cellspec import load
    from .functions import cell_function
    f = cell_function(load(cell).CELL)
    if f in ("or8", "or16"):
        return f"ref_{f}"
    if cell in NEAREST:
        return NEAREST[cell]
    raise SkerroError(f"{cell}: no kit equivalent set up (skerro.compare.references.NEAREST)")


def inputs_digest() -> str:
    """Digest of what the library figures are measured from (see the module text).

    Cells enter by what is measured, not by their source text: the canonical
    digest of the generated layout (as skerro.flow.pex fingerprints it), the
    CDL, the pins, the domino style and the Python model the walk is checked
    against; so a refactoring that moves no shape does not make the table stale.
    """
    import inspect
    from ..cellspec import cell_names, load
    from ..flow.pex import KIT_CDL, KIT_GDS, KPEX_ARGS, _layout
    from ..sim import bench as B
    from ..tech import kit_path
    h = hashlib.sha256()
    for cell in cell_names():
        spec = load(cell).CELL
        notes = spec.notes or {}
        ref = notes.get("reference")
        h.update(cell.encode() + _layout(cell)[1] + (CELLS_DIR / cell / f"{cell}.cdl").read_bytes()
                 + repr((spec.pins, notes.get("style"), notes.get("footed"), notes.get("fanin"))).encode()
                 + (inspect.getsource(ref).encode() if ref else b""))
    for m in MEASURING:
        f = ROOT / "skerro" / "compare" / m
        h.update(m.encode() + b"\0" + hashlib.sha256(f.read_bytes()).digest())
    for parts in (KIT_GDS, KIT_CDL, ("libs.ref", "sg13g2_stdcell", "spice", "sg13g2_stdcell.spice")):
        h.update("/".join(parts).encode() + hashlib.sha256(kit_path(*parts).read_bytes()).digest())
    h.update(" ".join(KPEX_ARGS).encode())
    h.update(repr((B.PERIOD, B.EDGE, B.SOURCE_RAMP, B.STROBE, B.TSTEP, B.DRIVER)).encode())
    return h.hexdigest()


def _round(x):
    if isinstance(x, float):
        return float(f"{x:.4g}")
    if isinstance(x, dict):
        return {k: _round(v) for k, v in x.items()}
    if isinstance(x, list):
        return [_round(v) for v in x]
    return x


def measure_library(progress=None) -> dict:
    """Measure every cell and its partner (and the ripple chains); the JSON data."""
    from ..cellspec import cell_names
    from ..sim.corners import corner
    from .compare import measure_all, record_targets
    from .operands import resolve
    pairs, ops = [], {}
    for cell in cell_names():
        p = partner(cell)
        names = [cell, p] + (list(RIPPLES) if p == "ref_or16" else [])
        _, os_ = resolve(names)
        for o in os_:
            ops.setdefault(o.impl, o)
        pairs.append([cell, p])
    figs = measure_all(list(ops.values()), [corner(CORNER)], LOAD, progress)
    record_targets(list(ops.values()), figs, LOAD, by="skerro compare --library")
    from .functions import function
    text = {}
    for o in ops.values():
        p = function(o.function).plan(clocked=o.clocked, footed=o.footed)
        text[o.impl] = dict(p.text)
    return {"inputs": inputs_digest(), "corner": CORNER, "load": LOAD, "pairs": pairs,
            "figures": {impl: _round(f.as_dict()) for (impl, _), f in sorted(figs.items())},
            "definitions": text}


def _fig(d: dict) -> Figures:
    return Figures(**d)


def render(data: dict) -> str:
    """The block between the markers of docs/compare.md, from the JSON data."""
    from .report import EXTRACTION, _v, bench_text
    from .ripple import section
    figs = {k: _fig(v) for k, v in data["figures"].items()}

    def pair(a, b, get, scale, fmt):
        va, vb = get(figs[a]), get(figs[b])
        return f"{_v(va, scale, fmt)} / {_v(vb, scale, fmt)}"
    tot_e = lambda f: None if f.e_event is None else f.e_event + f.e_event_clock
    tot_i = lambda f: None if f.e_idle is None else f.e_idle + f.e_idle_clock
    L = [f"Measured at {data['corner']}, {data['load'] * 1e15:g} fF on every output "
         "(`skerro compare --library`; figures in docs/compare.json). Each cell: Skerro / kit equivalent.", "",
         EXTRACTION, "", bench_text(data["load"]), "",
         "| Skerro cell | kit equivalent | area µm² | delay rise ps | delay fall ps | energy / event fJ "
         "(+ clock) | energy / idle cycle fJ (+ clock) | leakage + bias nW | C in, worst fF |",
         "|---|---|---|---|---|---|---|---|---|"]
    for cell, p in data["pairs"]:
        L.append(f"| `{cell}` | `{p}` | {pair(cell, p, lambda f: f.area, 1, '.1f')} | "
                 f"{pair(cell, p, lambda f: f.rise, 1e12, '.0f')} | {pair(cell, p, lambda f: f.fall, 1e12, '.0f')} | "
                 f"{pair(cell, p, tot_e, 1e15, '.1f')} | {pair(cell, p, tot_i, 1e15, '.2f')} | "
                 f"{pair(cell, p, lambda f: f.leak, 1e9, '.3g')} | {pair(cell, p, lambda f: f.cin, 1e15, '.2f')} |")
    L += ["", "What each figure is, per kind of implementation:", ""]
    seen = {}
    for impl, t in data["definitions"].items():
        seen.setdefault(tuple(sorted(t.items())), []).append(impl)
    for key, impls in seen.items():
        t = dict(key)
        L.append(f"- {', '.join(f'`{i}`' for i in impls)}: rise = {t['rise']}; fall = {t['fall']}; "
                 f"event = {t['event']}; idle = {t['idle']}" + (f"; clock {t['clock']}" if t.get("clock") else ""))
    doms = [figs[c] for c, p in data["pairs"] if p == "ref_or16"]
    rips = [figs[r] for r in RIPPLES if r in figs]
    if doms and rips:
        L += section(doms, rips, data["corner"])
    return "\n".join(L)


def write_doc(block: str, path: Path = DOC) -> Path:
    from .report import write_atomic
    if path.is_file():
        doc = path.read_text()
        if BEGIN not in doc or END not in doc:
            raise SkerroError(f"{path}: no {BEGIN} ... {END} markers")
        a, rest = doc.split(BEGIN, 1)
        _, b = rest.split(END, 1)
    else:
        a, b = "# Skerro cells against the kit\n\n", "\n"
    return write_atomic(path, a + BEGIN + "\n" + block + "\n" + END + b)


def write_library(progress=None) -> list[Path]:
    from .report import write_atomic
    text = json.dumps(measure_library(progress), indent=1, sort_keys=True, ensure_ascii=False) + "\n"
    j = write_atomic(JSON, text)
    return [j, write_doc(render(json.loads(text)))]      # rendered as the check reads it back


def load_data(path: Path = JSON) -> dict:
    if not path.is_file():
        raise SkerroError(f"{path} missing: run 'skerro compare --library'")
    try:
        return json.loads(path.read_text())
    except ValueError as e:
        raise SkerroError(f"{path}: not valid JSON ({e})")


def check_current(doc: Path = DOC, path: Path = JSON) -> list[str]:
    """Why the committed comparison table is not current ([] when it is)."""
    data = load_data(path)
    out = []
    if data.get("inputs") != inputs_digest():
        out.append(f"{path.name} was measured from other inputs (a cell, the layout generators, the kit or "
                   "the measuring code changed): run 'skerro compare --library'")
    text = doc.read_text() if doc.is_file() else ""
    if BEGIN not in text or END not in text:
        out.append(f"{doc.name}: no table markers")
    else:
        block = text.split(BEGIN, 1)[1].split(END, 1)[0].strip("\n")
        if block != render(data):
            out.append(f"{doc.name}: the table differs from its rendering of {path.name}: run 'skerro compare --library'")
    return out


def domino_figures(data: dict) -> dict[str, float]:
    """The domino targets (targets.toml, issue 12) in the library figures: every
    domino's A->X and precharge CLK->X (ps), and its A->X over the sfld cell's
    of the same fan-in."""
    out = {}
    figs = data["figures"]
    for impl, f in sorted(figs.items()):
        m = re.fullmatch(r"skr_dor(\d+)_\w+", impl)
        if not m or f.get("rise") is None:
            continue
        out[f"{impl}_a_x_ps"] = round(f["rise"] * 1e12, 3)
        if f.get("fall") is not None:
            out[f"{impl}_precharge_ps"] = round(f["fall"] * 1e12, 3)
        ref = figs.get(f"skr_dor{m.group(1)}_sfld")
        if ref and ref.get("rise") and not impl.endswith("_sfld"):
            out[f"{impl}_a_x_vs_sfld"] = round(f["rise"] / ref["rise"], 4)
    return out


def datasheet_section(cell: str, path: Path = JSON) -> list[str]:
    """The cell's row of the library table, for its datasheet."""
    if not path.is_file():
        return []
    data = load_data(path)
    p = dict((c, q) for c, q in data["pairs"]).get(cell)
    if p is None or cell not in data["figures"]:
        return []
    from .report import _v
    a, b = _fig(data["figures"][cell]), _fig(data["figures"][p])
    rows = [("area µm²", a.area, b.area, 1, ".1f"), ("delay rise ps", a.rise, b.rise, 1e12, ".0f"),
            ("delay fall ps", a.fall, b.fall, 1e12, ".0f"),
            ("energy / event fJ (+ clock)", a.e_event + a.e_event_clock, b.e_event + b.e_event_clock, 1e15, ".1f"),
            ("energy / idle cycle fJ (+ clock)", a.e_idle + a.e_idle_clock, b.e_idle + b.e_idle_clock, 1e15, ".2f"),
            ("leakage + bias nW", a.leak, b.leak, 1e9, ".3g"), ("C in, worst fF", a.cin, b.cin, 1e15, ".2f")]
    t = data["definitions"].get(cell, {})
    L = ["## Against the kit", "",
         f"Beside `{p}`, both extracted, at {data['corner']} with {data['load'] * 1e15:g} fF "
         f"(docs/compare.md: rise = {t.get('rise', '?')}, fall = {t.get('fall', '?')}).", "",
         f"| | `{cell}` | `{p}` | ratio |", "|---|---|---|---|"]
    for lab, va, vb, sc, fmt in rows:
        r = "–" if va is None or not vb else f"{va / vb:.3g}"
        L.append(f"| {lab} | {_v(va, sc, fmt)} | {_v(vb, sc, fmt)} | {r} |")
    return L + [""]


def ripple_extra(ops, figs, corners: list[str]) -> list[str]:
    """The ripple-chain section when a comparison holds an OR16 domino and a ripple chain."""
    from .ripple import section
    doms = [o for o in ops if o.function == "or16" and o.clocked]
    rips = [o for o in ops if o.impl in RIPPLES]
    out = []
    if doms and rips:
        for c in corners:
            out += section([figs[(o.impl, c)] for o in doms], [figs[(o.impl, c)] for o in rips], c)
    return out
