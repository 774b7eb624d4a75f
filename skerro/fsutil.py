"""Files and run directories the package writes, safe under faults.

* A file is written whole or not at all: a temp file with a unique name in
  the same directory, then os.replace (two runs at once never share a temp
  name, and a Ctrl-C never leaves half a view).  The result gets the mode the
  umask gives (mkstemp would leave 0600 on a committed view).
* A run directory (a tool's scratch space: kit DRC/LVS, ngspice, kpex) is
  registered while a job fills it; when the run is interrupted, every
  registered directory and temp file is removed (skerro.pool ends the child
  tools first).  A job that ends, well or with an error, keeps its directory
  with the logs.
* A fixed run directory is locked for the run (two runs of the same cell
  wait for each other instead of deleting each other's files).
"""
from __future__ import annotations

import contextlib
import fcntl
import os
import shutil
import tempfile
import threading
from pathlib import Path

from .errors import SkerroError

_lock = threading.Lock()
_scratch: dict[Path, int] = {}          # path -> id of the thread whose job fills it


def umask() -> int:
    """The process umask, read without changing it (os.umask(0) then back would
    let another thread create a file with mode 0666 in between)."""
    try:
        for line in Path("/proc/self/status").read_text().splitlines():
            if line.startswith("Umask:"):
                return int(line.split()[1], 8)
    except OSError:
        pass
    with _lock:
        m = os.umask(0o022)
        os.umask(m)
    return m


def file_mode() -> int:
    """The mode a plain open() would give a new file."""
    return 0o666 & ~umask()


class Unwritable(SkerroError):
    """A place the run must write is read-only or full: the whole run's failure,
    never one cell's result."""


def _cannot(path: Path, e: OSError) -> SkerroError:
    return Unwritable(f"cannot write {e.filename or path}: {e.strerror or e}")


def mkdir(path: Path) -> Path:
    """path and its parents, an unwritable place as one line."""
    path = Path(path)
    try:
        path.mkdir(parents=True, exist_ok=True)
    except OSError as e:
        raise _cannot(path, e)
    return path


@contextlib.contextmanager
def atomic_path(path: Path):
    """A unique temp path beside `path` to write (by a tool: klayout, matplotlib);
    on success it becomes `path` with the umask's mode, on any failure or
    interrupt it is removed.  The temp name keeps path's suffix (tools choose
    the format by it): .NAME.<random>.tmp.SUFFIX"""
    path = Path(path)
    mkdir(path.parent)
    try:
        fd, tmp = tempfile.mkstemp(prefix=f".{path.name}.", suffix=".tmp" + path.suffix, dir=path.parent)
    except OSError as e:
        raise _cannot(path, e)
    os.close(fd)
    tmp = Path(tmp)
    register_scratch(tmp)
    try:
        yield tmp
        os.chmod(tmp, file_mode())
        os.replace(tmp, path)
    except OSError as e:
        tmp.unlink(missing_ok=True)
        raise _cannot(path, e)
    except BaseException:
        tmp.unlink(missing_ok=True)
        raise
    finally:
        forget_scratch(tmp)


def write_atomic(path: Path, data: str | bytes) -> None:
    """Write text (UTF-8, newlines as given) or bytes to path, whole or not at all."""
    with atomic_path(path) as tmp:
        tmp.write_bytes(data.encode() if isinstance(data, str) else data)


# ---------------------------------------------------------------------------
# Run directories
# ---------------------------------------------------------------------------

def register_scratch(path: Path) -> Path:
    """Remove `path` if the run is interrupted while the current job uses it."""
    with _lock:
        _scratch[Path(path)] = threading.get_ident()
    return path


def forget_scratch(path: Path) -> None:
    with _lock:
        _scratch.pop(Path(path), None)


def release_scratch() -> None:
    """The current thread's job has ended: its run directories are results now."""
    me = threading.get_ident()
    with _lock:
        for p in [p for p, t in _scratch.items() if t == me]:
            del _scratch[p]


def remove_scratch() -> list[Path]:
    """Remove every registered run directory and temp file (after an interrupt)."""
    with _lock:
        paths = list(_scratch)
        _scratch.clear()
    for p in paths:
        if p.is_dir() and not p.is_symlink():
            shutil.rmtree(p, ignore_errors=True)
        else:
            p.unlink(missing_ok=True)
    return paths


def scratch_dir(path: Path) -> Path:
    """An empty run directory at path (an old one is removed), registered."""
    path = Path(path)
    try:
        if path.exists():
            shutil.rmtree(path)
        path.mkdir(parents=True)
    except OSError as e:
        raise _cannot(path, e)
    return register_scratch(path)


@contextlib.contextmanager
def file_lock(path: Path):
    """An exclusive lock on `path` held across processes and threads (each
    holder opens the file itself, and flock locks belong to the open file)."""
    path = Path(path)
    mkdir(path.parent)
    try:
        fh = open(path, "a")
    except OSError as e:
        raise _cannot(path, e)
    with fh:
        fcntl.flock(fh, fcntl.LOCK_EX)
        try:
            yield
        finally:
            fcntl.flock(fh, fcntl.LOCK_UN)


def run_dir_lock(path: Path):
    """The lock of a fixed run directory: .NAME.lock beside it."""
    path = Path(path)
    return file_lock(path.parent / f".{path.name}.lock")
