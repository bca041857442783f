# ============================================================================
# test_pool.py  Worker count
# ============================================================================
import pytest

from sortarc.spice import pool


@pytest.mark.parametrize("cores, workers", [(8, 6), (4, 3), (2, 2), (1, 1)])
def test_default_workers(monkeypatch, cores, workers):
    monkeypatch.setattr(pool.os, "sched_getaffinity", lambda pid: set(range(cores)))
    assert pool.default_workers() == workers
