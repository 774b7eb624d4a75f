"""pytest plugin: print the wall and CPU time of each stage (test file) at the end.

Wall is the sum of the stage's test durations (setup, call, teardown), as the
reports carry them, so it also works under pytest-xdist where stages run side
by side.  CPU is the process running the test plus every finished child tool
(ngspice, klayout, kpex, openroad), measured where the test ran and carried to
the controller in the report: on n cores a stage needs at least CPU / n of
wall time, which is how a two-core budget is read off a run on more cores.
"""
import resource
from pathlib import Path
import time
from collections import defaultdict

import pytest

_wall = defaultdict(float)
_cpu = defaultdict(float)
_t0 = time.time()
_CPU0 = pytest.StashKey[float]()


def _cpu_now() -> float:
    s = resource.getrusage(resource.RUSAGE_SELF)
    c = resource.getrusage(resource.RUSAGE_CHILDREN)
    return s.ru_utime + s.ru_stime + c.ru_utime + c.ru_stime


@pytest.hookimpl(hookwrapper=True)
def pytest_runtest_setup(item):
    item.stash[_CPU0] = _cpu_now()
    yield


@pytest.hookimpl(hookwrapper=True)
def pytest_runtest_makereport(item, call):
    outcome = yield
    if call.when == "teardown" and _CPU0 in item.stash:
        outcome.get_result().user_properties.append(("stage_cpu_s", _cpu_now() - item.stash[_CPU0]))


def pytest_runtest_logreport(report):
    stage = report.nodeid.split("::")[0]
    _wall[stage] += report.duration
    for k, v in getattr(report, "user_properties", []):
        if k == "stage_cpu_s":
            _cpu[stage] += v


def pytest_sessionfinish(session, exitstatus):
    """Each stage's CPU goes into build/figures.json (`ci_stage_cpu_s:<file>`), where
    the per-stage budgets of targets.toml are compared with it (on the controller only)."""
    if hasattr(session.config, "workerinput") or not _cpu:
        return
    from skerro.targets import record_many
    record_many({f"ci_stage_cpu_s:{Path(stage).name}": round(cpu, 1) for stage, cpu in _cpu.items()},
                by="tests/stage_timer.py", cores=1)


def pytest_terminal_summary(terminalreporter):
    tr = terminalreporter
    tr.write_sep("-", "stage times (wall as the tests' durations, CPU where they ran)")
    for stage, sec in sorted(_wall.items(), key=lambda kv: -kv[1]):
        tr.write_line(f"{sec:8.1f} s  {_cpu[stage]:8.1f} s CPU  {stage}")
    tr.write_line(f"{sum(_wall.values()):8.1f} s  {sum(_cpu.values()):8.1f} s CPU  sum over stages; "
                  f"{time.time() - _t0:.1f} s wall for the whole run")
