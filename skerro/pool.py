"""The worker pool every parallel command shares (cli, flow, sim, char, noise).

One place decides how many jobs run at once and how a job's failure or a
Ctrl-C ends the others, so no layer below the CLI imports the CLI for it.
"""
from __future__ import annotations

import os
import time
from concurrent.futures import ThreadPoolExecutor
from typing import Callable, Iterable

from .errors import SkerroError


def jobs() -> int:
    """Parallel workers: SKERRO_JOBS, else the cores this process may run on
    (its CPU affinity, which a container or `taskset` narrows; os.cpu_count()
    would count the whole machine)."""
    text = os.environ.get("SKERRO_JOBS", "").strip()
    if text:
        try:
            n = int(text)
        except ValueError:
            raise SkerroError(f"SKERRO_JOBS={text!r}: expected a whole number of jobs, 1 or more")
        if n < 1:
            raise SkerroError(f"SKERRO_JOBS={text!r}: expected a whole number of jobs, 1 or more")
        return n
    try:
        return max(1, len(os.sched_getaffinity(0)))
    except AttributeError:
        return max(1, os.cpu_count() or 1)


def pool(workers: int | None = None) -> ThreadPoolExecutor:
    """A thread pool of `workers` (default jobs()): the jobs are external tools
    (ngspice, kpex, klayout), so threads are enough and share the caches."""
    return ThreadPoolExecutor(max_workers=workers or jobs())


def parallel_map(fn: Callable, names: Iterable[str], label: str = "", progress=None,
                 workers: int | None = None) -> dict:
    """fn over names on jobs() workers, in order; one progress line per finished name."""
    names = list(names)
    out = {}
    t0 = time.time()
    with pool(workers) as ex:
        futs = {n: ex.submit(fn, n) for n in names}
        try:
            for k, n in enumerate(names, 1):
                out[n] = futs[n].result()
                if progress:
                    progress(f"[{k}/{len(names)}] {label} {n} ({time.time() - t0:.0f} s)")
        except BaseException:
            for f in futs.values():
                f.cancel()
            raise
    return out
