"""The worker pool every parallel command shares (cli, flow, sim, char, noise).

One place decides how many jobs run at once and how a job's failure or a
Ctrl-C ends the others, so no layer below the CLI imports the CLI for it.
"""
from __future__ import annotations

import os
import signal
import subprocess
import threading
import time
from concurrent.futures import ThreadPoolExecutor, wait
from typing import Callable, Iterable

from .errors import SkerroError
from .fsutil import release_scratch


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


def task(fn: Callable, *args):
    """fn(*args) as one pool job: when it ends (not by an interrupt) the run
    directories it registered (skerro.fsutil) are kept as its results."""
    try:
        return fn(*args)
    finally:
        if not stopping():
            release_scratch()


def parallel_map(fn: Callable, names: Iterable[str], label: str = "", progress=None,
                 workers: int | None = None) -> dict:
    """fn over names on jobs() workers, in order; one progress line per finished name.

    On the first failure or a Ctrl-C the jobs not started are cancelled; on a
    Ctrl-C the running jobs' tools have been ended (stop_children) and the
    jobs are given a moment to return, not waited for without end."""
    names = list(names)
    out = {}
    t0 = time.time()
    ex = pool(workers)
    futs = {n: ex.submit(task, fn, n) for n in names}
    try:
        for k, n in enumerate(names, 1):
            out[n] = futs[n].result()
            if progress:
                progress(f"[{k}/{len(names)}] {label} {n} ({time.time() - t0:.0f} s)")
    except BaseException as e:
        ex.shutdown(wait=False, cancel_futures=True)
        running = [f for f in futs.values() if not f.cancelled()]   # a cancelled one is never "done"
        if isinstance(e, KeyboardInterrupt):
            stop_children()
            wait(running, timeout=STOP_GRACE_S)
        else:
            wait(running)
        raise
    ex.shutdown()
    return out


# ---------------------------------------------------------------------------
# Child tools (ngspice, klayout, kpex, xschem, ...) and Ctrl-C
# ---------------------------------------------------------------------------

STOP_GRACE_S = 0.5      # SIGTERM, then SIGKILL after this; a Ctrl-C must end the run within 2 s
_children: dict[int, subprocess.Popen] = {}
_children_lock = threading.RLock()     # the signal handler may run while the main thread holds it
_stop = threading.Event()


def run_jobs(todo: dict, progress=None) -> dict:
    """Jobs given as {id: (function, args)} on the pool, in the dict's order
    (the slowest first); {id: result}."""
    return parallel_map(lambda k: todo[k][0](*todo[k][1]), list(todo), "done", progress)


def stopping() -> bool:
    """True once the run is being interrupted: no new tool starts."""
    return _stop.is_set()


def _signal_group(pid: int, sig: int) -> None:
    try:
        os.killpg(pid, sig)
    except (ProcessLookupError, PermissionError):
        pass


def _end(procs: list[subprocess.Popen]) -> None:
    """SIGTERM each tool's process group, SIGKILL what is left after STOP_GRACE_S."""
    for p in procs:
        _signal_group(p.pid, signal.SIGTERM)
    deadline = time.time() + STOP_GRACE_S
    while time.time() < deadline and any(p.poll() is None for p in procs):
        time.sleep(0.02)
    for p in procs:
        _signal_group(p.pid, signal.SIGKILL)     # the group: grandchildren (klayout under the kit's runner) too
    # SIGKILL is delivered when the process is next scheduled: on a loaded machine
    # klayout under the kit's runner was still running when skerro had exited
    deadline = time.time() + STOP_GRACE_S
    while time.time() < deadline and _groups_alive({p.pid for p in procs}):
        time.sleep(0.01)


def _groups_alive(groups: set[int]) -> bool:
    """Whether any process of these process groups still runs (zombies do not)."""
    for entry in os.listdir("/proc"):
        if not entry.isdigit():
            continue
        try:
            with open(f"/proc/{entry}/stat") as fh:
                fields = fh.read().rsplit(")", 1)[1].split()
        except OSError:
            continue
        if fields[0] != "Z" and int(fields[2]) in groups:
            return True
    return False


def stop_children() -> None:
    """End every running child tool of this process, and start no more."""
    with _children_lock:
        _stop.set()
        procs = list(_children.values())
    _end(procs)


def run_tool(cmd: list, *, timeout: float | None = None, input=None, capture_output: bool = False,
             **kw) -> subprocess.CompletedProcess:
    """subprocess.run for an external tool, in its own process group and known
    to stop_children (a Ctrl-C ends it and whatever it started).  Raises
    KeyboardInterrupt when the run is being interrupted, subprocess.TimeoutExpired
    after ending the tool's group on a timeout."""
    if capture_output:
        kw["stdout"] = kw["stderr"] = subprocess.PIPE
    if input is not None:
        kw["stdin"] = subprocess.PIPE
    p = None
    try:
        with _children_lock:
            if _stop.is_set():
                raise KeyboardInterrupt
            p = subprocess.Popen(cmd, start_new_session=True, **kw)
            _children[p.pid] = p
        out, err = p.communicate(input, timeout=timeout)
    except subprocess.TimeoutExpired:
        _end([p])
        p.communicate()
        raise subprocess.TimeoutExpired(cmd, timeout)
    except BaseException:
        if p is not None:
            _end([p])
        raise
    finally:
        if p is not None:
            with _children_lock:
                _children.pop(p.pid, None)
    if _stop.is_set():
        raise KeyboardInterrupt
    return subprocess.CompletedProcess(cmd, p.returncode, out, err)


def on_interrupt(signum, frame):
    """Signal handler (installed by the CLI for SIGINT and SIGTERM): end the
    child tools at once, whatever pool the main thread waits on, then raise
    KeyboardInterrupt in the main thread."""
    stop_children()
    raise KeyboardInterrupt
