# ============================================================================
# test_tables.py  Interpolation, refinement, sense and worst-state tests
# ============================================================================
import pytest

from sortarc.tables import (SenseError, TableError, confirm_sense, interpolate,
                            midpoint_grid, refine, slowest_envelope, state_tables,
                            subset)

# ----------------------------------------------------------------------------
# Interpolation
# ----------------------------------------------------------------------------
SLEWS  = [0.1, 0.2, 0.4]
LOADS  = [1.0, 2.0, 5.0]
VALUES = [[1.0, 2.0,  4.0],
          [3.0, 7.0,  8.0],
          [5.0, 6.0, 20.0]]


def test_midpoint_grid():
    assert midpoint_grid([1.0, 2.0, 4.0]) == [1.0, 1.5, 2.0, 3.0, 4.0]
    assert len(midpoint_grid(range(1, 8))) == 13
    with pytest.raises(TableError):
        midpoint_grid([1.0, 1.0, 2.0])


def test_interpolate_first_interval():
    # u = 0.5, v = 0.25 on corners 1, 3, 2, 7:
    # 0.5*0.75*1 + 0.5*0.75*3 + 0.5*0.25*2 + 0.5*0.25*7 = 2.625
    assert interpolate(SLEWS, LOADS, VALUES, 0.15, 1.25) == pytest.approx(2.625, rel=1e-12)


def test_interpolate_last_interval():
    # u = 0.75, v = 0.7 on corners 7, 6, 8, 20:
    # 0.25*0.3*7 + 0.75*0.3*6 + 0.25*0.7*8 + 0.75*0.7*20 = 13.775
    assert interpolate(SLEWS, LOADS, VALUES, 0.35, 4.1) == pytest.approx(13.775, rel=1e-12)


def test_interpolate_on_grid_points():
    assert interpolate(SLEWS, LOADS, VALUES, 0.4, 5.0) == 20.0
    assert interpolate(SLEWS, LOADS, VALUES, 0.1, 1.0) == 1.0


@pytest.mark.parametrize("x, y", [(0.05, 2.0), (0.41, 2.0), (0.2, 0.99), (0.2, 5.01)])
def test_interpolate_outside_raises(x, y):
    with pytest.raises(TableError):
        interpolate(SLEWS, LOADS, VALUES, x, y)


def test_interpolate_garbled_table_raises():
    with pytest.raises(TableError):
        interpolate(SLEWS, LOADS, VALUES[:2], 0.15, 1.5)


# ----------------------------------------------------------------------------
# Refinement
# ----------------------------------------------------------------------------
BASE_SLEWS = [0.01, 0.02, 0.04]
BASE_LOADS = [0.001, 0.002, 0.004]


def sampled(function):
    return [[function(s, c) for c in midpoint_grid(BASE_LOADS)] for s in midpoint_grid(BASE_SLEWS)]


def bilinear(s, c):
    return 0.1 + 2.0 * s + 30.0 * c + 100.0 * s * c


def constant(level):
    return sampled(lambda s, c: level)


def test_refine_bilinear_table_adds_nothing():
    assert refine(BASE_SLEWS, BASE_LOADS, [sampled(bilinear)]) == (BASE_SLEWS, BASE_LOADS)


def test_refine_slew_bend_adds_that_midpoint_only():
    table = sampled(bilinear)
    for column in (0, 2, 4):
        table[3][column] += 0.05
    slews, loads = refine(BASE_SLEWS, BASE_LOADS, [table])
    assert slews == [0.01, 0.02, 0.03, 0.04]
    assert loads == BASE_LOADS


def test_refine_load_bend_adds_that_midpoint_only():
    table = sampled(bilinear)
    for row in (0, 2, 4):
        table[row][1] -= 0.05
    slews, loads = refine(BASE_SLEWS, BASE_LOADS, [table])
    assert slews == BASE_SLEWS
    assert loads == [0.001, 0.0015, 0.002, 0.004]


def test_refine_failing_centre_adds_both():
    table = sampled(bilinear)
    table[3][1] += 0.05
    assert refine(BASE_SLEWS, BASE_LOADS, [table]) == ([0.01, 0.02, 0.03, 0.04],
                                                       [0.001, 0.0015, 0.002, 0.004])


@pytest.mark.parametrize("midpoint, added", [(1.021, True), (1.020, False),
                                             (0.979, True), (0.981, False)])
def test_refine_relative_limit(midpoint, added):
    table = constant(1.0)
    table[1][0] = midpoint
    slews, _ = refine(BASE_SLEWS, BASE_LOADS, [table])
    assert (0.015 in slews) is added


@pytest.mark.parametrize("step, added", [(0.0011, True), (0.0009, False)])
def test_refine_absolute_floor(step, added):
    table = constant(0.01)
    table[0][3] = 0.01 + step
    _, loads = refine(BASE_SLEWS, BASE_LOADS, [table])
    assert (0.003 in loads) is added


def test_refine_tests_every_table_of_the_list():
    bent = sampled(bilinear)
    for column in (0, 2, 4):
        bent[1][column] += 0.05
    grid = {"index_1": midpoint_grid(BASE_SLEWS), "index_2": midpoint_grid(BASE_LOADS),
            "delay": sampled(bilinear), "transition": bent}
    slews, _ = refine(BASE_SLEWS, BASE_LOADS, [sampled(bilinear), grid])
    assert slews == [0.01, 0.015, 0.02, 0.04]


def test_refine_garbled_input_raises():
    with pytest.raises(TableError):
        refine(BASE_SLEWS, BASE_LOADS, [constant(1.0)[:-1]])
    with pytest.raises(TableError):
        refine(BASE_SLEWS, BASE_LOADS, [{"index_1": BASE_SLEWS, "index_2": BASE_LOADS,
                                         "delay": [[1.0] * 3] * 3}])
    with pytest.raises(TableError):
        refine(BASE_SLEWS, BASE_LOADS, [])


def test_subset_picks_rows_and_columns():
    table = {"index_1": midpoint_grid(BASE_SLEWS), "index_2": midpoint_grid(BASE_LOADS),
             "delay": sampled(bilinear)}
    slews = [0.01, 0.03 * (1 + 1e-13), 0.04]
    picked = subset(table, slews, BASE_LOADS)
    assert picked["index_1"] == [0.01, 0.03, 0.04]
    assert picked["index_2"] == BASE_LOADS
    assert picked["delay"][1][2] == pytest.approx(bilinear(0.03, 0.004), rel=1e-12)
    with pytest.raises(TableError):
        subset(table, [0.01, 0.031], BASE_LOADS)


# ----------------------------------------------------------------------------
# Records
# ----------------------------------------------------------------------------
def record(sense="negative_unate", slews=(0.01, 0.1), loads=(0.0005, 0.005), scale=1.0):
    points = []
    for slew in slews:
        for load in loads:
            for in_edge in ("rise", "fall"):
                same = sense == "positive_unate"
                out_edge = in_edge if same else ("fall" if in_edge == "rise" else "rise")
                delay = scale * (0.02 + slew + 10 * load + (0.005 if out_edge == "rise" else 0.0))
                points.append({"slew": slew, "load": load, "in_edge": in_edge,
                               "out_edge": out_edge, "delay": delay,
                               "transition": 2 * delay, "tstop": 5.0, "doublings": 0})
    return {"kind": "arc", "cell": "test_xnor2", "corner": "tt_100C_1v80",
            "related_pin": "A", "output": "Y", "side": {"B": 0}, "points": points}


def test_state_tables_keyed_by_output_edge():
    tables = state_tables(record("negative_unate"))
    assert set(tables) == {"rise", "fall"}
    rise = tables["rise"]
    assert rise["index_1"] == [0.01, 0.1]
    assert rise["index_2"] == [0.0005, 0.005]
    assert rise["delay"][1][0] == pytest.approx(0.02 + 0.1 + 0.005 + 0.005)
    assert rise["transition"][1][0] == pytest.approx(2 * rise["delay"][1][0])
    assert tables["fall"]["delay"][0][1] == pytest.approx(0.02 + 0.01 + 0.05)


def test_state_tables_missing_point_raises():
    data = record()
    data["points"] = data["points"][:-1]
    with pytest.raises(TableError):
        state_tables(data)


def test_state_tables_duplicate_point_raises():
    data = record()
    data["points"].append(dict(data["points"][0]))
    with pytest.raises(TableError):
        state_tables(data)


def test_confirm_sense_accepts_matching_edges():
    confirm_sense(record("negative_unate"), "negative_unate")
    confirm_sense(record("positive_unate"), "positive_unate")


def test_confirm_sense_swapped_edge_raises():
    data = record("negative_unate")
    data["points"][5]["out_edge"] = data["points"][5]["in_edge"]
    with pytest.raises(SenseError, match=r"test_xnor2 A->Y \[B=0\].*slew 0.1 load 0.0005"):
        confirm_sense(data, "negative_unate")
    with pytest.raises(SenseError):
        confirm_sense(record("negative_unate"), "positive_unate")


# ----------------------------------------------------------------------------
# Slowest envelope
# ----------------------------------------------------------------------------
def edge_table(delay, transition=None):
    return {"index_1": [0.01, 0.1], "index_2": [0.0005, 0.005], "delay": delay,
            "transition": transition or [[0.01, 0.02], [0.03, 0.04]]}


def test_envelope_unequal_both_orders():
    slow = edge_table([[0.3, 0.4], [0.5, 0.6]], [[0.1, 0.1], [0.1, 0.1]])
    fast = edge_table([[0.2, 0.3], [0.4, 0.5]], [[0.9, 0.9], [0.9, 0.9]])
    table, owners = slowest_envelope([slow, fast])
    assert table["delay"] == slow["delay"] and table["transition"] == slow["transition"]
    assert owners == [[0, 0], [0, 0]]
    table, owners = slowest_envelope([fast, slow])
    assert table["delay"] == slow["delay"] and table["transition"] == slow["transition"]
    assert owners == [[1, 1], [1, 1]]


def test_envelope_follows_a_crossing_point_by_point():
    # first state slower at the small load, second at the large load
    first = edge_table([[0.30, 0.40], [0.50, 0.60]], [[0.11, 0.12], [0.13, 0.14]])
    second = edge_table([[0.20, 0.45], [0.40, 0.70]], [[0.21, 0.22], [0.23, 0.24]])
    table, owners = slowest_envelope([first, second])
    assert table["delay"] == [[0.30, 0.45], [0.50, 0.70]]
    assert table["transition"] == [[0.11, 0.22], [0.13, 0.24]]
    assert owners == [[0, 1], [0, 1]]


def test_envelope_tie_takes_lower_index():
    _, owners = slowest_envelope([edge_table([[0.2, 0.2], [0.2, 0.2]]),
                                  edge_table([[0.2, 0.2], [0.2, 0.2]])])
    assert owners == [[0, 0], [0, 0]]


def test_envelope_empty_or_mixed_grids_raise():
    with pytest.raises(TableError):
        slowest_envelope([])
    other = edge_table([[0.1, 0.2], [0.2, 0.3]])
    other["index_2"] = [0.0005, 0.006]
    with pytest.raises(TableError):
        slowest_envelope([edge_table([[0.1, 0.2], [0.2, 0.3]]), other])


def test_envelope_of_delays_alone():
    first = {"index_1": [0.01, 0.1], "index_2": [0.0005, 0.005], "delay": [[0.3, 0.3], [0.2, 0.2]]}
    second = {**first, "delay": [[0.1, 0.1], [0.4, 0.4]]}
    table, owners = slowest_envelope([first, second])
    assert table["delay"] == [[0.3, 0.3], [0.4, 0.4]]
    assert "transition" not in table
    assert owners == [[0, 0], [1, 1]]


def test_envelope_of_mixed_tables_raises():
    delays = {"index_1": [0.01, 0.1], "index_2": [0.0005, 0.005], "delay": [[0.3, 0.3], [0.2, 0.2]]}
    with pytest.raises(TableError, match="candidate 1 does not hold"):
        slowest_envelope([delays, edge_table([[0.1, 0.2], [0.2, 0.3]])])
    with pytest.raises(TableError, match="candidate 0 holds no delay table"):
        slowest_envelope([{"index_1": [0.01, 0.1], "index_2": [0.0005, 0.005]}])
