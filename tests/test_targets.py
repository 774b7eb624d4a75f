"""The targets list (targets.toml + build/figures.json) and the rule that
nothing in the suite is skipped.  Each check has a damaged input it must catch."""
from __future__ import annotations

import ast
import json
import subprocess
import sys
from pathlib import Path

import pytest

from skerro import ROOT
from skerro.errors import SkerroError
from skerro.targets import Target, evaluate, load_targets, record

SKERRO = [str(Path(sys.executable).parent / "skerro")]
TESTS = Path(__file__).parent


def test_targets_file_form():
    rows = load_targets()
    assert len({r.id for r in rows}) == len(rows)
    for r in rows:
        assert r.bound == r.bound and r.op in ("<=", ">=")


@pytest.mark.parametrize("text, words", [
    ('[[target]]\nid = "a"\nfigure = "f"\nlimit = "< 3"\nunit = "ps"\ncorner = "typ"\n'
     'bench = "b"\ncommand = "c"\nsource = "s"\n', "limit"),
    ('[[target]]\nid = "a"\nfigure = "f"\nlimit = "<= 3"\nunit = "ps"\ncorner = "typ"\n'
     'bench = "b"\ncommand = "c"\n', "lacks source"),
    ('[[target]\n', "not valid TOML"),
])
def test_targets_file_damage_caught(tmp_path, text, words):
    p = tmp_path / "targets.toml"
    p.write_text(text)
    with pytest.raises(SkerroError, match=words):
        load_targets(p)


def _t(limit, cores=0):
    return Target("x", "x", limit, "ps", "typ", "b", "c", "s", cores)


def test_met_unmet_unmeasured_not_comparable(tmp_path):
    figs = tmp_path / "figures.json"
    record("x", 70.0, by="test", cores=2, path=figs)
    data = json.loads(figs.read_text())
    assert data["x"]["value"] == 70.0 and data["x"]["cores"] == 2
    assert [r.status for r in evaluate([_t("<= 65")], data)] == ["UNMET"]
    assert [r.status for r in evaluate([_t("<= 75")], data)] == ["met"]
    assert [r.status for r in evaluate([_t(">= 75")], data)] == ["UNMET"]
    assert [r.status for r in evaluate([_t("<= 75")], {})] == ["unmeasured"]
    record("x", 70.0, by="test", cores=8, path=figs)
    data = json.loads(figs.read_text())
    assert [r.status for r in evaluate([_t("<= 75", cores=2)], data)] == ["not comparable"]


def test_cli_prints_unmet_rows(tmp_path):
    """`skerro targets --unmet` lists every unmet row with its measured value
    (read from a figures file of the test's own: one target met, one not)."""
    import os
    rows = load_targets()
    met, unmet = rows[0], rows[1]
    good = met.bound - 1 if met.op == "<=" else met.bound + 1
    bad = unmet.bound + 1 if unmet.op == "<=" else unmet.bound - 1
    figs = tmp_path / "figures.json"
    record(met.id, good, by="test", cores=1, path=figs)
    record(unmet.id, bad, by="test", cores=1, path=figs)
    env = dict(os.environ, SKERRO_FIGURES=str(figs))
    p = subprocess.run(SKERRO + ["targets", "--unmet"], capture_output=True, text=True, timeout=60, env=env)
    assert p.returncode == 0, p.stderr
    assert f"{len(rows) - 1} not met" in p.stdout
    assert met.id not in p.stdout.split()
    assert unmet.id in p.stdout.split() and f"{bad:.4g}" in p.stdout
    for r in rows[2:]:
        assert r.id in p.stdout.split()              # unmeasured: listed too


# ------------------------------------------------------- nothing is skipped
_FORBIDDEN = ("skip", "skipif", "xfail", "importorskip", "deselect")


def skip_uses(source: str) -> list[str]:
    """Every way a test file could skip, xfail or deselect a test: pytest.skip(...),
    @pytest.mark.skip/skipif/xfail, pytest.importorskip, a deselecting hook."""
    found = []
    for node in ast.walk(ast.parse(source)):
        if isinstance(node, ast.Attribute) and node.attr in _FORBIDDEN:
            found.append(f"line {node.lineno}: .{node.attr}")
        elif isinstance(node, ast.FunctionDef) and node.name in ("pytest_collection_modifyitems",
                                                                 "pytest_deselected"):
            found.append(f"line {node.lineno}: {node.name}")
        elif isinstance(node, ast.Constant) and isinstance(node.value, str) and \
                node.value.strip().startswith(("-k", "--deselect")):
            found.append(f"line {node.lineno}: {node.value!r}")
    return found


def test_nothing_in_the_suite_is_skipped():
    bad = {}
    for f in sorted(TESTS.rglob("*.py")):
        rel = f.relative_to(TESTS).parts
        if f.name == Path(__file__).name or rel[0] in ("cases", "fixtures"):
            continue                   # this scanner; inputs pytest does not collect (norecursedirs)
        uses = skip_uses(f.read_text())
        if uses:
            bad[f.name] = uses
    assert set(_config_norecurse()) <= {"cases", "fixtures"}
    for cfg in (ROOT / "pyproject.toml", ROOT / "Makefile", ROOT / ".ci" / "run"):
        text = cfg.read_text()
        for word in ("--deselect", " -k ", "-m not", "--ignore"):
            assert word not in text, f"{cfg.name} deselects tests ({word.strip()})"
    assert not bad, bad


def _config_norecurse() -> list[str]:
    import tomllib
    return tomllib.loads((ROOT / "pyproject.toml").read_text())["tool"]["pytest"]["ini_options"].get(
        "norecursedirs", [])


def test_skip_scan_catches_damaged_copies():
    damaged = (TESTS / "cases" / "skipping_tests.py").read_text()
    uses = skip_uses(damaged)
    assert len(uses) == 5, uses
