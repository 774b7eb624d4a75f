"""Process/voltage/temperature corners and ngspice run directories.

CORNERS are the kit's own Liberty corners (kit-notes): the library's cells are
simulated and characterised where the kit's cells are.

    typ   typ_1p20V_25C     mos_tt  1.20 V   25 C
    slow  slow_1p08V_125C   mos_ss  1.08 V  125 C
    fast  fast_1p32V_m40C   mos_ff  1.32 V  -40 C

`prepare_run_dir(path)` makes a directory ngspice can run in: the kit's
`.spiceinit` (it loads the PSP OSDI models and sets the source path to the
kit's model and stdcell directories) copied beside the deck, with PDK fixed
to ihp-sg13g2 (the shell's PDK is sky130A) and `set num_threads=1`: with
ngspice's default of two threads each, parallel runs were about 50 times
slower.  `model_lines(corner)` are the deck lines that select the corner.
`run_ngspice(deck)` runs one deck in batch mode.  The characterization
helper uses the same three functions.
"""
from __future__ import annotations

import os
import shutil
import subprocess
from dataclasses import dataclass
from pathlib import Path

from ..errors import SkerroError
from ..pool import run_tool
from ..tech import kit_path, pdk_root


@dataclass(frozen=True)
class Corner:
    name: str          # skerro's name: typ / slow / fast
    lib: str           # section of the kit's cornerMOSlv.lib
    vdd: float         # V
    temp: float        # deg C
    liberty: str       # the kit's Liberty corner of the same conditions


CORNERS: dict[str, Corner] = {
    "typ": Corner("typ", "mos_tt", 1.20, 25.0, "typ_1p20V_25C"),
    "slow": Corner("slow", "mos_ss", 1.08, 125.0, "slow_1p08V_125C"),
    "fast": Corner("fast", "mos_ff", 1.32, -40.0, "fast_1p32V_m40C"),
}


def corner(name: str) -> Corner:
    try:
        return CORNERS[name.strip()]
    except KeyError:
        raise SkerroError(f"unknown corner '{name}' (known: {', '.join(CORNERS)})") from None


def corners(names: str | list[str]) -> list[Corner]:
    """Corners from 'typ,slow' or a list; duplicates dropped, order kept."""
    if isinstance(names, str):
        names = [n for n in names.split(",") if n.strip()]
    if not names:
        raise SkerroError(f"no corner given (known: {', '.join(CORNERS)})")
    out: list[Corner] = []
    for n in names:
        c = corner(n)
        if c not in out:
            out.append(c)
    return out


def model_lines(c: Corner) -> list[str]:
    """Deck lines selecting the corner's MOS models and temperature."""
    lib = kit_path("libs.tech", "ngspice", "models", "cornerMOSlv.lib")
    return [f".lib {lib} {c.lib}", f".temp {c.temp:g}"]


def stdcell_spice() -> Path:
    """The kit's stdcell netlist (for kit-sized drivers such as sg13g2_buf_1)."""
    return kit_path("libs.ref", "sg13g2_stdcell", "spice", "sg13g2_stdcell.spice")


def spiceinit_text() -> str:
    src = kit_path("libs.tech", "ngspice", ".spiceinit").read_text()
    root = str(pdk_root().parent)
    text = src.replace("$PDK_ROOT", root).replace("$PDK", "ihp-sg13g2")
    return ("* copied by skerro from the kit's libs.tech/ngspice/.spiceinit, PDK fixed to ihp-sg13g2\n"
            + text.rstrip() + "\n\n* parallel runs: one thread each (two each were ~50x slower side by side)\n"
            "set num_threads=1\n")


def prepare_run_dir(path: Path) -> Path:
    """Create (empty) a run directory holding the corrected kit .spiceinit."""
    from ..fsutil import scratch_dir
    path = scratch_dir(path)
    (path / ".spiceinit").write_text(spiceinit_text())
    return path


def ngspice_exe() -> str:
    exe = os.environ.get("SKERRO_NGSPICE", "ngspice")
    found = shutil.which(exe)
    if not found:
        raise SkerroError(f"ngspice not found ({exe}): it comes with the machine image")
    return found


def run_ngspice(deck: Path, timeout: int = 1800) -> Path:
    """Run a deck in batch mode in its own directory; returns the log path.

    Raises SkerroError when ngspice is missing, fails, times out or reports
    an error in its log (ngspice exits 0 after some errors).
    """
    deck = Path(deck)
    log = deck.with_suffix(".log")
    env = dict(os.environ, PDK="ihp-sg13g2", PDK_ROOT=str(pdk_root().parent))
    try:
        with open(log, "w") as fh:
            p = run_tool([ngspice_exe(), "-b", deck.name], cwd=deck.parent, stdout=fh,
                         stderr=subprocess.STDOUT, env=env, timeout=timeout)
    except subprocess.TimeoutExpired:
        raise SkerroError(f"ngspice timed out after {timeout} s on {deck}")
    text = log.read_text(errors="replace")
    bad = [ln.strip() for ln in text.splitlines()
           if ln.lower().startswith(("error", "fatal")) or "singular matrix" in ln.lower()
           or "timestep too small" in ln.lower()]
    if p.returncode != 0 or bad:
        why = bad[0] if bad else f"exit {p.returncode}"
        raise SkerroError(f"ngspice failed on {deck.name}: {why[:160]} (log {log})")
    return log
