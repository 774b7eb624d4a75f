"""pytest plugin: print the wall and CPU time of each stage (test file) at the end.

CPU is this process plus every finished child tool (ngspice, klayout, kpex,
openroad): on a machine of n cores a stage needs at least CPU / n of wall
time, which is how the two-core budget is estimated from a run on more cores.
"""
import resource
import time
from collections import defaultdict

_wall = defaultdict(float)
_cpu = defaultdict(float)
_start = {}


def _cpu_now() -> float:
    s = resource.getrusage(resource.RUSAGE_SELF)
    c = resource.getrusage(resource.RUSAGE_CHILDREN)
    return s.ru_utime + s.ru_stime + c.ru_utime + c.ru_stime


def pytest_runtest_logstart(nodeid, location):
    _start[nodeid] = (time.time(), _cpu_now())


def pytest_runtest_logfinish(nodeid, location):
    t, c = _start.pop(nodeid, (time.time(), _cpu_now()))
    stage = nodeid.split("::")[0]
    _wall[stage] += time.time() - t
    _cpu[stage] += _cpu_now() - c


def pytest_terminal_summary(terminalreporter):
    tr = terminalreporter
    tr.write_sep("-", "stage times (wall, CPU)")
    for stage, sec in sorted(_wall.items(), key=lambda kv: -kv[1]):
        tr.write_line(f"{sec:8.1f} s  {_cpu[stage]:8.1f} s CPU  {stage}")
    tr.write_line(f"{sum(_wall.values()):8.1f} s  {sum(_cpu.values()):8.1f} s CPU  total")
