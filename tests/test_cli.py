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
