"""pytest plugin: print the wall time of each stage (test file) at the end."""
import time
from collections import defaultdict

_t = defaultdict(float)
_start = {}


def pytest_runtest_logstart(nodeid, location):
    _start[nodeid] = time.time()


def pytest_runtest_logfinish(nodeid, location):
    _t[nodeid.split("::")[0]] += time.time() - _start.pop(nodeid, time.time())


def pytest_terminal_summary(terminalreporter):
    tr = terminalreporter
    tr.write_sep("-", "stage times")
    for stage, sec in sorted(_t.items(), key=lambda kv: -kv[1]):
        tr.write_line(f"{sec:8.1f} s  {stage}")
    tr.write_line(f"{sum(_t.values()):8.1f} s  total")
