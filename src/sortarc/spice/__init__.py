# ============================================================================
# __init__.py  ngspice sessions, decks and measurement
# ============================================================================
import os


def default_workers() -> int:
    """Three quarters of the cores this process may use, rounded up."""
    cores = len(os.sched_getaffinity(0))
    return max(1, cores - cores // 4)


def deck_count(text: str) -> int:
    """A -j value: a whole number of decks run at once, at least one."""
    try:
        count = int(text)
    except ValueError:
        raise ValueError(f"deck count {text!r} is not a whole number") from None
    if count < 1:
        raise ValueError(f"deck count {count} is not positive")
    return count
