# ============================================================================
# test_report.py  Tie margin, ranks and the extrapolation mark
# ============================================================================
import pytest

from sortarc import kit
from sortarc.report import ReportError, corner_report, rank_states, tied


# ----------------------------------------------------------------------------
# Tie margin: 5% or 2 ps, whichever is larger (times in ns)
# ----------------------------------------------------------------------------
def test_tie_percent_limit():
    assert tied(1.000, 0.951)
    assert not tied(1.000, 0.949)


def test_tie_picosecond_floor():
    assert tied(0.0200, 0.0181)
    assert not tied(0.0200, 0.0179)


# ----------------------------------------------------------------------------
# Ranks
# ----------------------------------------------------------------------------
def test_rank_unequal_both_orders():
    assert rank_states([[0.30, 0.40], [0.10, 0.20]]) == [1, 2]
    assert rank_states([[0.10, 0.20], [0.30, 0.40]]) == [2, 1]


def test_rank_ties_share():
    assert rank_states([[0.100], [0.300], [0.299]]) == [3, 1, 1]


def test_rank_empty_fails():
    with pytest.raises(ReportError):
        rank_states([])


# ----------------------------------------------------------------------------
# Extrapolation mark
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("name, marked", [("ss_150C_1v60", True), ("ss_125C_1v60", False),
                                          ("tt_100C_1v80", False)])
def test_extrapolated_corner_is_marked(name, marked):
    text = corner_report(kit.corner(name), [], "make sample")
    assert ("Extrapolated: 150 C" in text) is marked
    assert "`make sample`" in text
