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


# ----------------------------------------------------------------------------
# Three-state arcs and output load limits
# ----------------------------------------------------------------------------
@pytest.fixture(scope="module")
def ebufn_8():
    from test_model import TT, ebufn_records

    from sortarc.header import kit_grid
    from sortarc.model import cell_model
    from sortarc.switch import analyse

    analysis = analyse("ebufn_8")
    grid = kit_grid("ebufn_8", kit.grid_liberty(TT), "Z")
    records = ebufn_records(grid)
    model, choices = cell_model(analysis, records, kit.corner(TT))
    written = {"defaults": choices, "max_capacitance": {"Z": model["pins"]["Z"]["max_capacitance"]}}
    return analysis, records, {"Z": grid}, written


def section(text, title):
    start = text.index(title)
    end = text.find("\n### ", start + 1)
    return text[start:] if end < 0 else text[start:end]


def test_enable_section_lists_each_state_with_its_edge(ebufn_8):
    text = corner_report(kit.corner("tt_100C_1v80"), [ebufn_8], "make lib")
    enable = section(text, "### TE_B to Z, three-state enable")
    # made-up delays 0.02 + 0.3 * slew + 4 * load at 410.678 fF, times 1.4 for the fall:
    # 1.665712, 1.699454 and 2.112712 ns at 10, 122.474 and 1500 ps
    assert "| !A | fall (default) | 2332.0 / 2379.2 / 2957.8 |" in enable
    assert "| A | rise (default) | 1665.7 / 1699.5 / 2112.7 |" in enable
    assert "rank" not in enable


def test_disable_section_lists_delays_per_slew(ebufn_8):
    text = corner_report(kit.corner("tt_100C_1v80"), [ebufn_8], "make lib")
    disable = section(text, "### TE_B to Z, three-state disable")
    assert "| Slew (ps) | !A, rise (default) | A, fall (default) |" in disable
    # 0.05 + 0.06 * slew and 0.03 + 0.02 * slew at 1.5 ns
    assert "| 1500 | 140.0 | 60.0 |" in disable
    assert disable.count("\n| ") == 1 + 7


def test_report_lists_max_capacitance(ebufn_8):
    text = corner_report(kit.corner("tt_100C_1v80"), [ebufn_8], "make lib")
    assert "| Z | 113.9 |" in text


def test_report_without_max_capacitance_fails(ebufn_8):
    analysis, records, grids, written = ebufn_8
    with pytest.raises(ReportError, match="Z: no max_capacitance"):
        corner_report(kit.corner("tt_100C_1v80"),
                      [(analysis, records, grids, {**written, "max_capacitance": {}})], "make lib")


def test_report_without_a_default_choice_fails(ebufn_8):
    analysis, records, grids, written = ebufn_8
    defaults = [choice for choice in written["defaults"]
                if choice["timing_type"] != "three_state_disable"]
    with pytest.raises(ReportError, match="TE_B to Z three_state_disable: no default choice"):
        corner_report(kit.corner("tt_100C_1v80"),
                      [(analysis, records, grids, {**written, "defaults": defaults})], "make lib")
