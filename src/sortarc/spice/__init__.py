# ============================================================================
# __init__.py  ngspice sessions, decks and measurement
# ============================================================================
import os


def default_workers() -> int:
    """Three quarters of the cores this process may use, rounded up."""
    cores = len(os.sched_getaffinity(0))
    return max(1, cores - cores // 4)
