# ============================================================================
# test_pool.py  Worker count
# ============================================================================
import pytest

from sortarc import spice


@pytest.mark.parametrize("cores, workers", [(8, 6), (4, 3), (2, 2), (1, 1)])
def test_default_workers(monkeypatch, cores, workers):
    monkeypatch.setattr(spice.os, "sched_getaffinity", lambda pid: set(range(cores)))
    assert spice.default_workers() == workers
