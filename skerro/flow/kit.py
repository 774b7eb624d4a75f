"""Running the kit's own tools: its DRC and LVS runners under $PYTHON_EXE.

Facts from ../shared/kit-notes.md that shape this module: PDK must be
`ihp-sg13g2` for every kit script (the shell says sky130A); the LVS runner
exits 0 on a mismatch, so the verdict is read from the LVS database; paths are
given absolute so no report lands inside the kit.
"""
from __future__ import annotations

import os
import shutil
import subprocess
from pathlib import Path

from ..errors import SkerroError
from ..pool import run_tool
from ..tech import kit_path


def eda_python() -> str:
    exe = os.environ.get("PYTHON_EXE") or "/opt/eda/bin/python3"
    if not (shutil.which(exe) or Path(exe).is_file()):
        raise SkerroError(f"the EDA Python ($PYTHON_EXE={exe}) is missing: the kit's DRC/LVS runners need it")
    return exe


def kit_env() -> dict:
    env = dict(os.environ)
    env["PDK"] = "ihp-sg13g2"
    return env


def run(cmd: list[str], log: Path, timeout: int = 1800, cwd: Path | None = None) -> int:
    log.parent.mkdir(parents=True, exist_ok=True)
    try:
        with open(log, "w") as fh:
            p = run_tool(cmd, stdout=fh, stderr=subprocess.STDOUT, env=kit_env(),
                         timeout=timeout, cwd=cwd)
    except FileNotFoundError:
        raise SkerroError(f"tool not found: {cmd[0]}")
    except subprocess.TimeoutExpired:
        raise SkerroError(f"{Path(cmd[1] if len(cmd) > 1 else cmd[0]).name} timed out after {timeout} s (log {log})")
    return p.returncode


def drc_script() -> Path:
    return kit_path("libs.tech", "klayout", "tech", "drc", "run_drc.py")


def lvs_script() -> Path:
    return kit_path("libs.tech", "klayout", "tech", "lvs", "run_lvs.py")
