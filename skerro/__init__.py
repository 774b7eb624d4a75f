"""Skerro: a domino hit-OR and pixel cell library for the IHP SG13G2 open kit."""
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CELLS_DIR = ROOT / "cells"
BUILD_DIR = ROOT / "build"


def jobs() -> int:
    """Parallel workers: SKERRO_JOBS, else the cores this process may run on
    (its CPU affinity, which a container or `taskset` narrows; os.cpu_count()
    would count the whole machine)."""
    import os
    if os.environ.get("SKERRO_JOBS"):
        return max(1, int(os.environ["SKERRO_JOBS"]))
    try:
        return max(1, len(os.sched_getaffinity(0)))
    except AttributeError:
        return max(1, os.cpu_count() or 1)
