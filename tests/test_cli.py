"""Bad input gives one clear line and a non-zero exit, never a traceback."""
import os
import subprocess
import sys
from pathlib import Path

import pytest

SKERRO = [str(Path(sys.executable).parent / "skerro")]


def run(args, **env):
    e = dict(os.environ, **env)
    return subprocess.run(SKERRO + args, capture_output=True, text=True, env=e, timeout=300)


@pytest.mark.parametrize("args, env, words", [
    (["drc", "no_such_cell"], {}, "unknown cell"),
    (["lvs", "skr_nope_*"], {}, "unknown cell"),
    (["build", "skr_pclkbuf_x2"], {"PDK_ROOT": "/nonexistent"}, "kit not found"),
    (["drc", "skr_pclkbuf_x2"], {"PYTHON_EXE": "/nonexistent/python"}, "EDA Python"),
])
def test_bad_input_one_line(args, env, words):
    p = run(args, **env)
    assert p.returncode != 0
    lines = [l for l in p.stderr.splitlines() if not l.startswith("[")]
    assert len(lines) == 1, p.stderr
    assert words in lines[0]
    assert "Traceback" not in p.stderr


# ---------------------------------------------------------------------------
# The CLI under faults (issue 15, item 6): Ctrl-C, two runs at once, read-only
# directories, a bad SKERRO_JOBS, --version/-h, sim --corner all, block list.
# The runs use a copy of the package, the cells and the Liberty (`tree`), so
# interrupting, racing and write-protecting never touch the working tree.
# ---------------------------------------------------------------------------

import re
import shutil
import signal
import stat
import tempfile
import time
import tomllib

REPO = Path(__file__).resolve().parent.parent
CELL = "skr_pclkbuf_x2"
CLI = [sys.executable, "-c", "from skerro.cli import run; run()"]


def start(root, args, env=None, **kw):
    e = dict(os.environ, SKERRO_KPEX=str(REPO / ".venv-pex" / "bin" / "kpex"), **(env or {}))
    return subprocess.Popen(kw.pop("prefix", []) + CLI + args, cwd=root, env=e, stdout=subprocess.PIPE,
                            stderr=subprocess.PIPE, text=True, **kw)


def finish(p, timeout=300):
    out, err = p.communicate(timeout=timeout)
    return p.returncode, out, err


def one_line(err):
    """The stderr lines that are not progress lines ([k/n] ..., 'extracted ...')."""
    return [l for l in err.splitlines() if l and not l.startswith("[") and not l.startswith("extracted ")]


@pytest.fixture(scope="module")
def tree(tmp_path_factory):
    root = tmp_path_factory.mktemp("tree")
    ign = shutil.ignore_patterns("__pycache__")
    for d in ("skerro", "cells", "lib"):
        shutil.copytree(REPO / d, root / d, ignore=ign)
    src = REPO / "build" / "pex" / CELL          # the cached extraction, if current (else kpex runs, ~8 s)
    if src.is_dir():
        (root / "build" / "pex" / CELL).mkdir(parents=True)
        for f in (f"{CELL}.spice", f"{CELL}.gds", "fingerprint"):
            if (src / f).is_file():
                shutil.copy(src / f, root / "build" / "pex" / CELL / f)
    rc, out, err = finish(start(root, ["pex", CELL]))
    assert rc == 0, err
    return root


@pytest.fixture(scope="module")
def slow_tools(tmp_path_factory):
    """ngspice and xschem that wait 60 s (in a grandchild) before running: a
    Ctrl-C always lands while the tool runs, and its child must end too."""
    d = tmp_path_factory.mktemp("slow_tools")
    for name in ("ngspice", "xschem"):
        (d / name).write_text(f'#!/bin/sh\nsleep 60\nexec {shutil.which(name)} "$@"\n')
        (d / name).chmod(0o755)
    return {"PATH": f"{d}:{os.environ['PATH']}", "SKERRO_NGSPICE": str(d / "ngspice")}


# -- processes, from /proc --------------------------------------------------

def _stat(pid):
    try:
        text = Path(f"/proc/{pid}/stat").read_text()
    except OSError:
        return None
    f = text.rsplit(")", 1)[1].split()
    return {"state": f[0], "ppid": int(f[1]), "pgid": int(f[2]),
            "comm": text[text.index("(") + 1:text.rindex(")")]}


def _all():
    return {int(d): s for d in os.listdir("/proc") if d.isdigit() and (s := _stat(d))}


def descendants(pid):
    procs = _all()
    out, todo = {}, [pid]
    while todo:
        p = todo.pop()
        for c, s in procs.items():
            if s["ppid"] == p and c not in out:
                out[c] = s
                todo.append(c)
    return out


def survivors(kids):
    """Processes still running (not zombies) among `kids` or in their process groups."""
    groups = {s["pgid"] for s in kids.values()}
    return {p: s["comm"] for p, s in _all().items()
            if s["state"] != "Z" and (p in kids or s["pgid"] in groups)}


def wait_for_tool(p, tool, timeout=120):
    t0 = time.time()
    while time.time() - t0 < timeout:
        kids = descendants(p.pid)
        if any(s["comm"] == tool for s in kids.values()):
            return kids
        if p.poll() is not None:
            raise AssertionError(f"skerro ended before {tool} started: {p.communicate()}")
        time.sleep(0.05)
    raise AssertionError(f"{tool} did not start in {timeout} s")


def temp_leftovers(root):
    """Temp files (.NAME.<random>.tmp...) and temp directories anywhere in the tree."""
    return [p for p in root.rglob("*") if re.match(r"\..+\.tmp", p.name)
            or (p.is_dir() and re.fullmatch(r"tmp[a-z0-9_]{8}", p.name))]


def test_survivors_sees_a_tool_left_running():
    """The damaged copy: a parent that leaves its child tool behind on Ctrl-C."""
    # the handler set explicitly: a CI runner may start us with SIGINT ignored, which
    # a Python child inherits (it then never raises KeyboardInterrupt)
    p = subprocess.Popen([sys.executable, "-c", "import signal, subprocess, time; "
                          "signal.signal(signal.SIGINT, signal.default_int_handler); "
                          "subprocess.Popen(['sleep', '30']); time.sleep(30)"])
    try:
        kids = {}
        for _ in range(100):
            kids = descendants(p.pid)
            if kids:
                break
            time.sleep(0.02)
        p.send_signal(signal.SIGINT)
        p.wait(5)
        left = survivors(kids)
        assert "sleep" in left.values()
    finally:
        for pid in kids:
            try:
                os.kill(pid, signal.SIGKILL)
            except ProcessLookupError:
                pass


@pytest.mark.parametrize("args, tool, run_dir", [
    (["build", CELL], "xschem", f"cells/{CELL}/tmp*"),
    (["drc", CELL], "klayout.bin", f"build/drc/{CELL}"),
    (["lvs", CELL], "klayout.bin", f"build/lvs/{CELL}"),
    (["sim", CELL, "--corner", "typ"], "ngspice", f"build/sim/{CELL}/typ"),
    (["char", CELL, "--corner", "typ"], "ngspice", "build/char/runs/*"),
])
def test_ctrl_c(tree, slow_tools, args, tool, run_dir):
    """Ctrl-C ends the command within 2 s and its tools with it, and leaves no
    run directory, temp file or changed view."""
    views = {f.name: f.read_bytes() for f in (tree / "cells" / CELL).iterdir() if f.is_file()}
    p = start(tree, args, slow_tools)
    try:
        kids = wait_for_tool(p, tool)
        time.sleep(0.2)
        kids.update(descendants(p.pid))
        assert list(tree.glob(run_dir)), f"no run directory {run_dir} while {tool} runs"
        t0 = time.time()
        p.send_signal(signal.SIGINT)
        rc, out, err = finish(p, timeout=30)
        dt = time.time() - t0
    finally:
        if p.poll() is None:
            p.kill()
    assert rc == 130 and "Traceback" not in err, err
    assert dt < 2.0, f"{args[0]} took {dt:.1f} s to stop"
    assert not survivors(kids), f"left running: {survivors(kids)}"
    assert not list(tree.glob(run_dir))
    assert not temp_leftovers(tree)
    assert {f.name: f.read_bytes() for f in (tree / "cells" / CELL).iterdir() if f.is_file()} == views


# -- two runs at once; the files' mode ---------------------------------------

def umask_mode_ok(path, umask):
    return stat.S_IMODE(path.stat().st_mode) == 0o666 & ~umask


def test_umask_mode_check_catches_mkstemp(tmp_path):
    """The damaged copy: mkstemp then os.replace leaves 0600 whatever the umask."""
    fd, tmp = tempfile.mkstemp(dir=tmp_path)
    os.close(fd)
    os.replace(tmp, tmp_path / "view.v")
    assert not umask_mode_ok(tmp_path / "view.v", 0o027)


def test_write_atomic_mode(tmp_path):
    from skerro.fsutil import write_atomic
    old = os.umask(0o027)
    try:
        write_atomic(tmp_path / "a" / "view.v", "module m; endmodule\n")
    finally:
        os.umask(old)
    assert umask_mode_ok(tmp_path / "a" / "view.v", 0o027)
    assert os.listdir(tmp_path / "a") == ["view.v"]


def test_two_builds_at_once(tree):
    views = [tree / "cells" / CELL / f"{CELL}.{x}" for x in ("cdl", "lef", "v")] + [tree / "build" / "gds" / f"{CELL}.gds"]
    for v in views:
        v.unlink(missing_ok=True)
    ps = [start(tree, ["build", CELL], umask=0o027) for _ in range(2)]
    res = [finish(p) for p in ps]
    assert [r[0] for r in res] == [0, 0], [r[2] for r in res]
    for v in views:
        assert umask_mode_ok(v, 0o027), f"{v.name}: mode {stat.S_IMODE(v.stat().st_mode):o}"
    assert not temp_leftovers(tree)


def test_two_sims_at_once(tree):
    ps = [start(tree, ["sim", CELL, "--corner", "typ"]) for _ in range(2)]
    res = [finish(p) for p in ps]
    assert [r[0] for r in res] == [0, 0], [r[2] for r in res]
    assert all("agrees with Verilog" in r[1] for r in res)


# -- read-only directories ---------------------------------------------------

def read_only(root, sub):
    """Run prefix (and undo) that makes root/sub read-only for the command:
    as root, a read-only bind mount in a private mount namespace (root writes
    through any mode bits); else the directories' write bits off."""
    d = root / sub
    if os.geteuid() == 0:
        return ["unshare", "-m", "sh", "-c", 'mount --bind -o ro "$0" "$0" && exec "$@"', str(d)], lambda: None
    dirs = [d] + [p for p in d.rglob("*") if p.is_dir()]
    for p in dirs:
        p.chmod(0o555)
    return [], lambda: [p.chmod(0o755) for p in dirs]


@pytest.mark.parametrize("sub, args", [
    ("build", ["build", CELL]),
    ("build", ["drc", CELL]),
    ("build", ["sim", CELL, "--corner", "typ"]),
    ("cells", ["build", CELL]),
])
def test_read_only_dir_one_line(tree, sub, args):
    (tree / "build" / "gds").mkdir(parents=True, exist_ok=True)
    prefix, undo = read_only(tree, sub)
    try:
        rc, out, err = finish(start(tree, args, prefix=prefix))
    finally:
        undo()
    lines = one_line(err)
    assert rc == 1 and len(lines) == 1, err
    assert re.search(r"Read-only file system|Permission denied", lines[0]) and str(tree / sub) in lines[0], err
    assert not temp_leftovers(tree)


# -- SKERRO_JOBS, --version, -h, sim --corner all, block ---------------------

COMMANDS = [["build", CELL], ["drc", CELL], ["lvs", CELL], ["abut", CELL], ["block"], ["pex", CELL],
            ["sim", CELL], ["char", CELL], ["datasheet", CELL], ["noise", "skr_dor8_ck"],
            ["compare", CELL], ["targets"]]


@pytest.mark.parametrize("jobs", ["abc", "0"])
@pytest.mark.parametrize("args", COMMANDS, ids=[a[0] for a in COMMANDS])
def test_bad_skerro_jobs(tree, args, jobs):
    rc, out, err = finish(start(tree, args, {"SKERRO_JOBS": jobs}), timeout=60)
    assert rc == 1 and err.splitlines() == [f"skerro: SKERRO_JOBS={jobs!r}: expected a whole number of jobs, "
                                            "1 or more"], err


def test_bad_skerro_jobs_in_a_worker(monkeypatch):
    """Raised inside a worker thread, it reaches the caller as the same error."""
    from skerro.errors import SkerroError
    from skerro.pool import jobs, parallel_map
    monkeypatch.setenv("SKERRO_JOBS", "abc")
    with pytest.raises(SkerroError, match="SKERRO_JOBS='abc'"):
        parallel_map(lambda n: jobs(), ["a", "b"], workers=2)


def test_version():
    version = tomllib.loads((REPO / "pyproject.toml").read_text())["project"]["version"]
    p = run(["--version"])
    assert p.returncode == 0 and p.stdout.strip() == f"skerro {version}", p.stdout + p.stderr


@pytest.mark.parametrize("args", [["-h"], ["--help"], ["sim", "-h"]])
def test_help(args):
    p = run(args)
    assert p.returncode == 0 and p.stdout.startswith("Usage: skerro"), p.stderr
    if args == ["-h"]:
        assert all(c in p.stdout for c in ("build", "drc", "lvs", "sim", "char", "block"))


def test_sim_corner_all(tree):
    rc, out, err = finish(start(tree, ["sim", CELL, "--corner", "all"]))
    assert rc == 0, err
    assert re.search(rf"{CELL}\s+\S+\s+\S+\s+\S+\s+\S+\s+agrees with Verilog", out), out
    assert all(f"at {c}" in err for c in ("typ", "slow", "fast")), err


def test_sim_corner_unknown_one_line(tree):
    rc, out, err = finish(start(tree, ["sim", CELL, "--corner", "wet"]))
    assert rc == 1 and len(one_line(err)) == 1 and "wet" in err, err


def test_block_without_name_lists_blocks():
    from skerro.flow.block import BLOCKS
    t0 = time.time()
    p = run(["block"])
    assert p.returncode == 0 and p.stderr == "", p.stderr
    assert [l.split()[0] for l in p.stdout.splitlines()] == list(BLOCKS)
    assert time.time() - t0 < 10
