"""The release set: every cell's views merged into one file per view.

`export(DIR)` writes into DIR

    skerro.lef   one header (VERSION, BUSBITCHARS, DIVIDERCHAR), the SITE the
                 macros name, every MACRO, one END LIBRARY
    skerro.gds   one library, every cell a top cell under its own name
    skerro.v     every module (the `ifdef USE_POWER_PINS guards kept), shared
                 primitives once
    skerro.cdl   every .subckt once
    skerro_typ_1p20V_25C.lib, skerro_slow_1p08V_125C.lib,
    skerro_fast_1p32V_m40C.lib   copies of lib/ with `revision` set

from the committed per-cell views (cells/<cell>/<cell>.lef .v .cdl), the
layouts under build/gds and the Liberty files under lib/.  Each file carries
one version string, RELEASE = "skerro <package version>" (what `skerro
--version` prints), and no date, so two exports give the same bytes.

The per-cell LEFs name `SITE CoreSite` without defining it (the kit's
sg13g2_stdcell.lef defines it).  The merged LEF defines it (the kit's values,
from skerro.template) so that it loads beside the tech LEF alone: without it
OpenROAD warns ODB-0186 (unknown site); beside the kit's stdcell LEF the second
definition is an INFO (ODB-0394), not a warning.

The set is written into a staging directory inside DIR, checked there by
`check_release` (every cell in every file, the version in every file, the GDS
equal to build/gds), and only then renamed into DIR file by file: a failing
check or an interrupt leaves DIR as it was.
"""
from __future__ import annotations

import os
import re
import shutil
import tempfile
from pathlib import Path

import klayout.db as db

from . import CELLS_DIR
from . import template as T
from .errors import SkerroError
from .fsutil import atomic_path, forget_scratch, mkdir, register_scratch, write_atomic

VIEWS = ("lef", "v", "cdl")
BASE = "skerro"
CORNER_ORDER = ("typ", "slow", "fast")


def version() -> str:
    from importlib.metadata import PackageNotFoundError, version as v
    try:
        return v("skerro")
    except PackageNotFoundError:
        raise SkerroError("the skerro package is not installed (run make)") from None


def release_tag(ver: str | None = None) -> str:
    return f"skerro {ver or version()}"


def liberty_files() -> dict[str, Path]:
    """corner name -> lib/skerro_<corner>.lib"""
    from .char.library import liberty_path
    from .sim.corners import CORNERS
    return {c: liberty_path(CORNERS[c]) for c in CORNER_ORDER}


def file_names() -> list[str]:
    return [f"{BASE}.lef", f"{BASE}.gds", f"{BASE}.v", f"{BASE}.cdl"] + [p.name for p in liberty_files().values()]


def gds_source(name: str) -> Path:
    from .build import gds_path
    return gds_path(name)


def _read(path: Path) -> str:
    if not path.is_file():
        raise SkerroError(f"missing {path}: run make")
    try:
        return path.read_text()
    except OSError as e:
        raise SkerroError(f"cannot read {path}: {e.strerror or e}") from None


def _view(name: str, ext: str) -> str:
    return _read(CELLS_DIR / name / f"{name}.{ext}")


# ------------------------------------------------------------------ LEF
_MACRO = re.compile(r"^MACRO[ \t]+(\S+)[ \t]*\n.*?^END[ \t]+\1[ \t]*$\n?", re.M | re.S)
_SITE = re.compile(r"^SITE[ \t]+(\S+)[ \t]*\n.*?^END[ \t]+\1[ \t]*$\n?", re.M | re.S)
_HEADER = re.compile(r"^(VERSION|BUSBITCHARS|DIVIDERCHAR)\b.*?;", re.M)


def merge_lef(names: list[str], tag: str) -> str:
    from .lef import header, site_block
    want = [ln for ln in header() if ln]
    macros, sites = [], {}
    for n in names:
        text = _view(n, "lef")
        got = [m.group(0) for m in _HEADER.finditer(text)]
        if got != want:
            raise SkerroError(f"{n}.lef: header {got} is not {want}")
        found = [m for m in _MACRO.finditer(text)]
        if [m.group(1) for m in found] != [n]:
            raise SkerroError(f"{n}.lef: holds MACROs {[m.group(1) for m in found]}, expected [{n}] (run make)")
        macros.append(found[0].group(0).rstrip("\n"))
        for m in _SITE.finditer(text):
            if sites.setdefault(m.group(1), m.group(0)) != m.group(0):
                raise SkerroError(f"{n}.lef: SITE {m.group(1)} differs from another cell's")
    used = {m.group(1) for m in re.finditer(r"^\s+SITE\s+(\S+)\s*;", "\n".join(macros), re.M)}
    site_text = [sites[s].rstrip("\n") for s in sorted(sites)]
    if used - set(sites):
        if used - set(sites) != {T.SITE_NAME}:
            raise SkerroError(f"LEF: macros name unknown sites {sorted(used - set(sites))}")
        site_text.append("\n".join(site_block()).rstrip("\n"))
    L = [f"# {tag}: {len(names)} cells, merged by 'skerro export'; do not edit."] + want + [""]
    for block in site_text + macros:
        L += [block, ""]
    return "\n".join(L + ["END LIBRARY", ""])


# ------------------------------------------------------------------ Verilog
_UNIT = re.compile(r"^[ \t]*(module|primitive|macromodule)[ \t]+(\w+)\b.*?^[ \t]*end(?:module|primitive)\b[^\n]*\n?",
                   re.M | re.S)
_MODULE_NAME = re.compile(r"^[ \t]*(?:module|macromodule)[ \t]+(\w+)", re.M)


def merge_verilog(names: list[str], tag: str) -> str:
    units: dict[str, str] = {}
    parts = [f"// {tag}: behavioural models of {len(names)} cells, merged by 'skerro export'; do not edit."]
    for n in names:
        text = _view(n, "v")
        opens = len(re.findall(r"`if(?:n?def)\b", text))
        if opens != len(re.findall(r"`endif\b", text)):
            raise SkerroError(f"{n}.v: unbalanced `ifdef/`endif (run make)")
        if n not in [m.group(2) for m in _UNIT.finditer(text) if m.group(1) != "primitive"]:
            raise SkerroError(f"{n}.v: no module {n} (run make)")

        def keep_once(m):
            name, body = m.group(2), m.group(0)
            if name not in units:
                units[name] = body
                return body
            if units[name].strip() != body.strip():
                raise SkerroError(f"{n}.v: {m.group(1)} {name} differs from its definition in another cell")
            return f"// {name} ({m.group(1)}): defined above\n"
        parts.append(f"\n// ---- {n}\n" + _UNIT.sub(keep_once, text).strip("\n"))
    return "\n".join(parts) + "\n"


# ------------------------------------------------------------------ CDL
def merge_cdl(names: list[str], tag: str) -> str:
    subckts: dict[str, str] = {}
    order: list[str] = []
    other: list[str] = []
    for n in names:
        block: list[str] | None = None
        for ln in _view(n, "cdl").splitlines():
            head = ln.split()[0].lower() if ln.split() else ""
            if head == ".subckt":
                if block is not None:
                    raise SkerroError(f"{n}.cdl: .subckt inside .subckt")
                block = [ln]
            elif block is not None:
                block.append(ln)
                if head == ".ends":
                    name = block[0].split()[1]
                    text = "\n".join(block)
                    if name in subckts and subckts[name] != text:
                        raise SkerroError(f"{n}.cdl: .subckt {name} differs from its definition in another cell")
                    if name not in subckts:
                        subckts[name] = text
                        order.append(name)
                    block = None
            elif ln.strip() and not ln.startswith("*") and ln not in other:
                other.append(ln)                # .GLOBAL, .PARAM, ...: once
        if block is not None:
            raise SkerroError(f"{n}.cdl: .subckt without .ends (run make)")
        if n not in subckts:
            raise SkerroError(f"{n}.cdl: no .subckt {n} (run make)")
    L = [f"* {tag}: {len(names)} cells, merged by 'skerro export'; do not edit."] + other
    for s in order:
        L += ["", subckts[s]]
    return "\n".join(L) + "\n"


# ------------------------------------------------------------------ Liberty
_REVISION = re.compile(r'^([ \t]*revision[ \t]*:[ \t]*)("[^"]*"|[^;\s]+)([ \t]*;)', re.M)
_LIBRARY = re.compile(r"^[ \t]*library[ \t]*\([^)]*\)[ \t]*\{[ \t]*\n", re.M)


def liberty_copy(path: Path, ver: str, tag: str) -> str:
    """The lib copied as it is when `skerro char` wrote its revision (the package
    version); an older file without one gets it inserted; another version is refused."""
    text = _read(path)
    m = _REVISION.search(text)
    if m:
        if m.group(2).strip('"') != ver:
            raise SkerroError(f"{path.name}: revision {m.group(2)} is not the package version {ver}: "
                              f"regenerate it (skerro char --corner all all)")
    else:
        m = _LIBRARY.search(text)
        if not m:
            raise SkerroError(f"{path}: no library group")
        text = text[:m.end()] + f'  revision : "{ver}";\n' + text[m.end():]
    return f"/* {tag}: copied by 'skerro export' from {path.name}. */\n" + text


# ------------------------------------------------------------------ GDS
def merge_gds(names: list[str], tag: str) -> bytes:
    out = db.Layout()
    out.dbu = 0.001
    for n in names:
        src = gds_source(n)
        if not src.is_file():
            raise SkerroError(f"missing {src}: run make")
        ly = db.Layout()
        try:
            ly.read(str(src))
        except RuntimeError as e:
            raise SkerroError(f"cannot read {src}: {str(e).splitlines()[0]}") from None
        tops = [c.name for c in ly.top_cells()]
        if tops != [n]:
            raise SkerroError(f"{src}: top cells {tops}, expected [{n}] (run make)")
        if abs(ly.dbu - out.dbu) > 1e-12:
            raise SkerroError(f"{src}: database unit {ly.dbu}, expected {out.dbu}")
        if out.has_cell(n):
            raise SkerroError(f"GDS: cell {n} twice")
        out.create_cell(n).copy_tree(ly.top_cell())
    opt = db.SaveLayoutOptions()
    opt.format = "GDS2"
    opt.gds2_libname = tag                 # the version string of the GDS
    opt.gds2_write_timestamps = False      # reproducible bytes
    opt.write_context_info = False
    return out.write_bytes(opt)


# ------------------------------------------------------------------ checks
def _lef_macros(text: str) -> list[str]:
    from .lef import parse_lef
    return list(parse_lef(text))


def _gds_tops(path: Path) -> tuple[db.Layout, list[str]]:
    ly = db.Layout()
    ly.read(str(path))
    return ly, sorted(c.name for c in ly.top_cells())


def gds_differences(merged: db.Layout, name: str, ref_path: Path) -> int:
    """Number of XOR shapes between cell `name` of merged and the cell in ref_path, all layers."""
    ref = db.Layout()
    ref.read(str(ref_path))
    a, b = merged.cell(name), ref.cell(name)
    if a is None or b is None:
        return -1
    n = 0
    layers = {(li.layer, li.datatype) for ly in (merged, ref) for li in ly.layer_infos()}
    for lay, dt in sorted(layers):
        ia, ib = merged.find_layer(lay, dt), ref.find_layer(lay, dt)
        ra = db.Region(a.begin_shapes_rec(ia)) if ia is not None else db.Region()
        rb = db.Region(b.begin_shapes_rec(ib)) if ib is not None else db.Region()
        n += (ra ^ rb).count()
        ta = sorted(str(t) for t in db.Texts(a.begin_shapes_rec(ia))) if ia is not None else []
        tb = sorted(str(t) for t in db.Texts(b.begin_shapes_rec(ib))) if ib is not None else []
        n += len(set(ta) ^ set(tb)) + (len(ta) != len(tb))
    return n


def check_release(folder: Path, names: list[str], ver: str | None = None) -> list[str]:
    """Problems of a release set in `folder`: a file missing, a cell missing from
    (or extra in) a file, a file without the version string, a GDS cell that
    differs from build/gds.  An empty list is a good set."""
    from .char.liberty import parse
    folder = Path(folder)
    ver = ver or version()
    tag = release_tag(ver)
    want = sorted(names)
    bad: list[str] = []
    missing = [f for f in file_names() if not (folder / f).is_file()]
    bad += [f"{f}: missing" for f in missing]

    def cells(fname: str, got: list[str]):
        if sorted(got) != want:
            lost, extra = sorted(set(want) - set(got)), sorted(set(got) - set(want))
            dup = sorted({g for g in got if got.count(g) > 1})
            bad.append(f"{fname}: cells missing {lost}, extra {extra}, twice {dup}")

    def text(fname: str) -> str | None:
        if fname in missing:
            return None
        t = (folder / fname).read_text()
        first = t.splitlines()[0] if t else ""
        if tag not in first or t.count(tag) != 1:
            bad.append(f"{fname}: version string '{tag}' not once in its first line")
        return t

    t = text(f"{BASE}.lef")
    if t is not None:
        try:
            cells(f"{BASE}.lef", _lef_macros(t))
        except SkerroError as e:
            bad.append(f"{BASE}.lef: {e}")
        if t.count("END LIBRARY") != 1 or len(re.findall(r"^VERSION\b", t, re.M)) != 1:
            bad.append(f"{BASE}.lef: not one VERSION and one END LIBRARY")
    t = text(f"{BASE}.v")
    if t is not None:
        cells(f"{BASE}.v", _MODULE_NAME.findall(t))
    t = text(f"{BASE}.cdl")
    if t is not None:
        cells(f"{BASE}.cdl", [ln.split()[1] for ln in t.splitlines() if ln.lower().startswith(".subckt")])
    for p in liberty_files().values():
        t = text(p.name)
        if t is None:
            continue
        try:
            lib = parse(t)
        except SkerroError as e:
            bad.append(f"{p.name}: {e}")
            continue
        cells(p.name, [g.args[0] for g in lib.sub("cell")])
        if lib.attr("revision") != ver:
            bad.append(f"{p.name}: revision {lib.attr('revision')!r}, expected {ver!r}")
    g = folder / f"{BASE}.gds"
    if g.is_file():
        try:
            ly, tops = _gds_tops(g)
        except RuntimeError as e:
            bad.append(f"{g.name}: {str(e).splitlines()[0]}")
        else:
            cells(g.name, tops)
            if (ly.meta_info_value("libname") or "") != tag:
                bad.append(f"{g.name}: library name {ly.meta_info_value('libname')!r}, expected {tag!r}")
            for n in want:
                if n in tops and gds_source(n).is_file():
                    d = gds_differences(ly, n, gds_source(n))
                    if d:
                        bad.append(f"{g.name}: {n} differs from {gds_source(n)} ({d} XOR shapes)")
    return bad


# ------------------------------------------------------------------ export
def export(folder: Path | str, names: list[str] | None = None, log=None) -> list[Path]:
    """Write the release set into folder (see the module text); return the files."""
    from .cellspec import cell_names
    names = sorted(names if names is not None else cell_names())
    folder = Path(folder)
    if folder.exists() and not folder.is_dir():
        raise SkerroError(f"cannot write {folder}: not a directory")
    mkdir(folder)
    ver = version()
    tag = release_tag(ver)
    try:
        stage = Path(tempfile.mkdtemp(prefix=".export.", dir=folder))
    except OSError as e:
        raise SkerroError(f"cannot write {folder}: {e.strerror or e}") from None
    register_scratch(stage)
    try:
        texts = {f"{BASE}.lef": merge_lef(names, tag), f"{BASE}.v": merge_verilog(names, tag),
                 f"{BASE}.cdl": merge_cdl(names, tag)}
        texts.update({p.name: liberty_copy(p, ver, tag) for p in liberty_files().values()})
        gds = merge_gds(names, tag)
        for fname, t in texts.items():
            write_atomic(stage / fname, t)
        with atomic_path(stage / f"{BASE}.gds") as tmp:
            tmp.write_bytes(gds)
        bad = check_release(stage, names, ver)
        if bad:
            raise SkerroError(f"release set failed its check: {bad[0]}" + (f" (+{len(bad) - 1} more)" if len(bad) > 1 else ""))
        out = []
        for fname in file_names():
            try:
                os.replace(stage / fname, folder / fname)
            except OSError as e:
                raise SkerroError(f"cannot write {folder / fname}: {e.strerror or e}") from None
            out.append(folder / fname)
            if log:
                log(f"wrote {folder / fname}")
        return out
    finally:
        shutil.rmtree(stage, ignore_errors=True)
        forget_scratch(stage)
