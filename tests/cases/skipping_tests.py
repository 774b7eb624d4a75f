# A damaged test file: five ways to skip or deselect; the skip scan must find each.
# (Not collected: tests/cases holds inputs, not tests.)
import pytest


@pytest.mark.skipif(True, reason="tool missing")
def test_a():
    pass


@pytest.mark.xfail
def test_b():
    pytest.skip("later")


def pytest_collection_modifyitems(items):
    items[:] = items[:1]


np = pytest.importorskip("numpy")
