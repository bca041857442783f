# ============================================================================
# test_load_limit.py  Output max_capacitance from transition tables
# ============================================================================
import pytest

from sortarc.load_limit import LoadLimitError, max_capacitance, table_limit

SLEWS = [0.01, 0.5, 1.5]
LOADS = [0.01, 0.1, 0.2]
LIMIT = 1.5

# last row passes the limit just past 0.1 pF:
# 0.1 + 0.1 * (1.5 - 1.0) / (1.52 - 1.0) = 0.196154 pF
JUST_PAST = [[0.05, 0.6, 1.2], [0.1, 0.7, 1.3], [0.3, 1.0, 1.52]]
JUST_PAST_LOAD = 0.1 + 0.1 * 0.5 / 0.52

# last row passes half way: 0.1 + 0.1 * (1.5 - 1.2) / (1.8 - 1.2) = 0.15 pF
HALF_WAY = [[0.05, 0.6, 1.2], [0.1, 0.7, 1.3], [0.3, 1.2, 1.8]]

NEVER = [[0.05, 0.3, 0.6], [0.1, 0.4, 0.7], [0.3, 0.8, 1.4]]


def group(rise, fall, when=None, timing_type="combinational", slews=SLEWS):
    return {"related_pin": "A", "output": "Y", "timing_type": timing_type,
            "timing_sense": "negative_unate", "when": when, "index_1": slews, "index_2": LOADS,
            "cell_rise": rise, "cell_fall": fall, "rise_transition": rise,
            "fall_transition": fall}


# ----------------------------------------------------------------------------
# One table
# ----------------------------------------------------------------------------
def test_just_past_a_load_gives_a_value_just_below_it():
    assert table_limit(SLEWS, LOADS, JUST_PAST, LIMIT, "case") == pytest.approx(0.1961538, rel=1e-6)


def test_never_reaching_the_limit_gives_the_last_load():
    assert table_limit(SLEWS, LOADS, NEVER, LIMIT, "case") == 0.2


def test_limit_at_the_first_load_gives_the_first_load():
    table = [row[:] for row in NEVER]
    table[2] = [1.5, 1.6, 1.7]
    assert table_limit(SLEWS, LOADS, table, LIMIT, "case") == 0.01


def test_past_the_limit_at_the_first_load_fails():
    table = [row[:] for row in NEVER]
    table[2][0] = 1.5001
    with pytest.raises(LoadLimitError, match=r"case_cell Y A to Y .* rise_transition: "
                                             r"transition 1.5001 ns at slew 1.5 ns already passes"):
        max_capacitance([group(table, NEVER)], LIMIT, "case_cell Y")


def test_limit_row_between_two_grid_slews():
    # rows at 1.0 and 2.0 ns; the 1.5 ns row is their mean, [0.5, 1.4, 2.2], and
    # passes the limit at 0.1 + 0.1 * 0.1 / 0.8 = 0.1125 pF. The 2.0 ns row
    # would give 0.0723 pF and lies beyond the limit.
    slews = [0.01, 1.0, 2.0]
    table = [[0.2, 0.6, 1.0], [0.4, 0.9, 1.4], [0.6, 1.9, 3.0]]
    assert table_limit(slews, LOADS, table, LIMIT, "case") == pytest.approx(0.1125, rel=1e-12)


def test_slews_beyond_the_limit_are_not_read():
    slews = [0.01, 1.5, 5.0]
    table = [[0.05, 0.3, 0.6], [0.3, 0.8, 1.4], [2.0, 3.0, 4.0]]
    assert table_limit(slews, LOADS, table, LIMIT, "case") == 0.2


@pytest.mark.parametrize("slews", [[0.01, 0.5, 1.0], [1.6, 2.0, 5.0]])
def test_limit_outside_the_slew_grid_fails(slews):
    with pytest.raises(LoadLimitError, match="lies outside the slew grid"):
        table_limit(slews, LOADS, NEVER, LIMIT, "case")


@pytest.mark.parametrize("table", [NEVER[:2], [NEVER[0], NEVER[1], [0.3, 0.8]],
                                   [NEVER[0], NEVER[1], [0.3, float("nan"), 1.4]]])
def test_garbled_table_fails(table):
    with pytest.raises(LoadLimitError, match="case"):
        table_limit(SLEWS, LOADS, table, LIMIT, "case")


# ----------------------------------------------------------------------------
# Groups and edges of one output
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("order", [0, 1])
def test_least_of_two_states_in_either_order(order):
    groups = [group(JUST_PAST, NEVER, when="B"), group(HALF_WAY, NEVER, when="!B")]
    if order:
        groups.reverse()
    assert max_capacitance(groups, LIMIT, "case_cell Y") == pytest.approx(0.15, rel=1e-12)


@pytest.mark.parametrize("rise, fall", [(JUST_PAST, HALF_WAY), (HALF_WAY, JUST_PAST)])
def test_least_of_rise_and_fall(rise, fall):
    assert max_capacitance([group(rise, fall)], LIMIT, "case_cell Y") == pytest.approx(0.15)


def test_disable_delays_are_not_read():
    disable = group(HALF_WAY, HALF_WAY, timing_type="three_state_disable")
    del disable["rise_transition"], disable["fall_transition"]
    assert max_capacitance([group(JUST_PAST, NEVER), disable], LIMIT, "case_cell Y") == \
        pytest.approx(JUST_PAST_LOAD)


def test_delay_without_transition_fails():
    broken = group(NEVER, NEVER)
    del broken["fall_transition"]
    with pytest.raises(LoadLimitError, match="cell_fall without fall_transition"):
        max_capacitance([broken], LIMIT, "case_cell Y")


def test_output_without_transition_table_fails():
    disable = group(NEVER, NEVER, timing_type="three_state_disable")
    del disable["rise_transition"], disable["fall_transition"]
    with pytest.raises(LoadLimitError, match="case_cell Y: no transition table"):
        max_capacitance([disable], LIMIT, "case_cell Y")
    with pytest.raises(LoadLimitError, match="no transition table"):
        max_capacitance([], LIMIT, "case_cell Y")
