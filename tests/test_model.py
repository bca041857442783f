# ============================================================================
# test_model.py  Default and conditional timing groups
# ============================================================================
import json

import pytest

from sortarc.characterise import (CharacteriseError, pin_cap_jobs, pin_cap_sides, read_records,
                                  timed_arcs, write_records)
from sortarc.header import read_kit_header
from sortarc.kit import corner, grid_liberty
from sortarc.model import (ModelError, cell_model, disable_groups, enable_groups,
                           output_capacitance, pin_capacitance, pin_pair_groups)
from sortarc.switch import analyse, side_state
from sortarc.tables import SenseError, TableError, midpoint_grid

BASE = ([0.01, 0.05, 0.25], [0.001, 0.005, 0.025])


# ----------------------------------------------------------------------------
# Synthetic records
# ----------------------------------------------------------------------------
def record(side, rise_scale, fall_scale, sense="positive_unate"):
    """Linear tables, so that refinement adds no point."""
    points = []
    for slew in midpoint_grid(BASE[0]):
        for load in midpoint_grid(BASE[1]):
            for in_edge in ("rise", "fall"):
                if sense == "positive_unate":
                    out_edge = in_edge
                else:
                    out_edge = "fall" if in_edge == "rise" else "rise"
                scale = rise_scale if out_edge == "rise" else fall_scale
                points.append({"slew": slew, "load": load, "in_edge": in_edge,
                               "out_edge": out_edge,
                               "delay": scale * (0.02 + 0.3 * slew + 4.0 * load),
                               "transition": scale * (0.01 + 0.1 * slew + 8.0 * load),
                               "tstop": 2.0, "doublings": 0})
    return {"kind": "arc", "cell": "case_cell", "corner": "tt_100C_1v80",
            "related_pin": "A", "output": "Y", "side": side, "points": points}


def conditions(side, when):
    state = side_state(side)
    assert state["when"] == when
    return state


def single_classes(count):
    return [{"states": [index], "representative": index, "reduction": None}
            for index in range(count)]


def arc(states):
    return {"related_pin": "A", "output": "Y", "timing_type": "combinational",
            "states": [{**conditions(side, when), "sense": sense} for side, when, sense in states],
            "classes": single_classes(len(states))}


TWO_STATES = [({"B": 0}, "!B", "positive_unate"), ({"B": 1}, "B", "positive_unate")]


# ----------------------------------------------------------------------------
# Default group per edge
# ----------------------------------------------------------------------------
def test_default_takes_slowest_state_per_edge():
    # B=0 is slower on rise, B=1 on fall
    records = [record({"B": 0}, 1.3, 1.0), record({"B": 1}, 1.0, 1.2)]
    groups, choice = pin_pair_groups(arc(TWO_STATES), records, BASE)
    default = [group for group in groups if group["when"] is None]
    assert len(default) == 1
    points = len(default[0]["index_1"]) * len(default[0]["index_2"])
    assert choice[("positive_unate", "rise")] == [{"side": {"B": 0}, "points": points}]
    assert choice[("positive_unate", "fall")] == [{"side": {"B": 1}, "points": points}]

    conditional = {group["when"]: group for group in groups if group["when"]}
    assert default[0]["cell_rise"] == conditional["!B"]["cell_rise"]
    assert default[0]["rise_transition"] == conditional["!B"]["rise_transition"]
    assert default[0]["cell_fall"] == conditional["B"]["cell_fall"]
    assert default[0]["fall_transition"] == conditional["B"]["fall_transition"]


def test_default_choice_in_other_order():
    records = [record({"B": 0}, 1.0, 1.2), record({"B": 1}, 1.3, 1.0)]
    _, choice = pin_pair_groups(arc(TWO_STATES), records, BASE)
    assert [owner["side"] for owner in choice[("positive_unate", "rise")]] == [{"B": 1}]
    assert [owner["side"] for owner in choice[("positive_unate", "fall")]] == [{"B": 0}]


def test_default_follows_a_crossing_between_states():
    # B=1 overtakes B=0 on rise once the load passes 0.005 pF
    crossing = record({"B": 1}, 1.0, 0.5)
    for point in crossing["points"]:
        if point["out_edge"] == "rise":
            point["delay"] = 0.02 + 0.3 * point["slew"] + (2.0 if point["load"] < 0.005 else 8.0) * point["load"]
    records = [record({"B": 0}, 1.0, 1.0), crossing]
    groups, choice = pin_pair_groups(arc(TWO_STATES), records, BASE)
    default = next(group for group in groups if group["when"] is None)
    conditional = {group["when"]: group for group in groups if group["when"]}
    for i, _ in enumerate(default["index_1"]):
        for j, _ in enumerate(default["index_2"]):
            assert default["cell_rise"][i][j] == max(conditional["!B"]["cell_rise"][i][j],
                                                     conditional["B"]["cell_rise"][i][j])
    owners = {tuple(owner["side"].items()): owner["points"]
              for owner in choice[("positive_unate", "rise")]}
    assert set(owners) == {(("B", 0),), (("B", 1),)}


def test_one_default_per_sense():
    states = [({"B": 0}, "!B", "negative_unate"), ({"B": 1}, "B", "positive_unate")]
    records = [record({"B": 0}, 1.0, 1.0, "negative_unate"), record({"B": 1}, 1.1, 1.1)]
    groups, _ = pin_pair_groups(arc(states), records, BASE)
    senses = sorted(group["timing_sense"] for group in groups if group["when"] is None)
    assert senses == ["negative_unate", "positive_unate"]
    assert len(groups) == 4


def test_single_state_writes_no_when_group():
    states = [({}, None, "negative_unate")]
    groups, _ = pin_pair_groups(arc(states), [record({}, 1.0, 1.0, "negative_unate")], BASE)
    assert len(groups) == 1 and groups[0]["when"] is None


@pytest.mark.parametrize("key, value", [("when", "B"), ("sdf_cond", "B == 1'b1"),
                                        ("when", None)])
def test_condition_that_contradicts_its_side_fails(key, value):
    states = arc(TWO_STATES)
    states["states"][0][key] = value
    records = [record({"B": 0}, 1.3, 1.0), record({"B": 1}, 1.0, 1.2)]
    with pytest.raises(ModelError, match=f"state {{'B': 0}} has {key} "):
        pin_pair_groups(states, records, BASE)


def test_sense_against_simulation_fails():
    records = [record({"B": 0}, 1.0, 1.0, "negative_unate"), record({"B": 1}, 1.0, 1.0)]
    with pytest.raises(SenseError):
        pin_pair_groups(arc(TWO_STATES), records, BASE)


def test_missing_record_fails():
    with pytest.raises(ModelError, match="0 arc records"):
        pin_pair_groups(arc(TWO_STATES), [record({"B": 0}, 1.0, 1.0)], BASE)


# ----------------------------------------------------------------------------
# Jobs and record files
# ----------------------------------------------------------------------------
def test_only_unknown_timing_types_are_refused():
    enable = {"related_pin": "TE_B", "output": "Z", "timing_type": "three_state_enable",
              "states": []}
    analysis = {"cell": "case_cell", "arcs": [arc(TWO_STATES), enable]}
    assert timed_arcs(analysis) == analysis["arcs"]
    assert timed_arcs(analysis, "three_state_enable") == [enable]
    assert timed_arcs(analysis, "three_state_disable") == []

    clock = {**enable, "timing_type": "rising_edge"}
    with pytest.raises(CharacteriseError, match="rising_edge arcs have no deck"):
        timed_arcs({"cell": "case_cell", "arcs": [arc(TWO_STATES), clock]})
    with pytest.raises(CharacteriseError, match="no timing arc"):
        timed_arcs({"cell": "case_cell", "arcs": []})


def test_pin_cap_sides_are_every_sensitising_state():
    analysis = {"cell": "case_cell", "arcs": [arc(TWO_STATES)]}
    assert pin_cap_sides(analysis, "A") == [{"B": 0}, {"B": 1}]
    with pytest.raises(CharacteriseError, match="input B has no sensitising state"):
        pin_cap_sides(analysis, "B")


def test_pin_cap_sides_merge_arcs_of_two_outputs():
    first = arc(TWO_STATES)
    second = {**arc([({"B": 1}, "B", "negative_unate"), ({"B": 0}, "!B", "negative_unate")]),
              "output": "Z"}
    analysis = {"cell": "case_cell", "arcs": [first, second]}
    assert pin_cap_sides(analysis, "A") == [{"B": 0}, {"B": 1}]


def test_mux2i_1_gets_a_pin_cap_job_per_state():
    analysis = analyse("mux2i_1")
    tt = corner("tt_100C_1v80")
    jobs = pin_cap_jobs(analysis, tt, read_kit_header(grid_liberty(tt.name)))
    sides = [(job.pin, job.side) for job in jobs]
    assert sides == [
        ("A0", {"A1": 0, "S": 0}), ("A0", {"A1": 1, "S": 0}),
        ("A1", {"A0": 0, "S": 1}), ("A1", {"A0": 1, "S": 1}),
        ("S",  {"A0": 1, "A1": 0}), ("S",  {"A0": 0, "A1": 1}),
    ]


def test_records_round_trip(tmp_path):
    path = tmp_path / "cell.json"
    write_records(path, "case_cell", "tt_100C_1v80", [{"kind": "pin_cap"}])
    assert read_records(path) == [{"kind": "pin_cap"}]


def test_records_missing_or_garbled_fail(tmp_path):
    with pytest.raises(CharacteriseError, match="missing"):
        read_records(tmp_path / "none.json")
    path = tmp_path / "bad.json"
    path.write_text('{"version": 1, "records": [')
    with pytest.raises(CharacteriseError, match="unreadable"):
        read_records(path)
    path.write_text(json.dumps({"version": 0, "records": []}))
    with pytest.raises(CharacteriseError, match="version"):
        read_records(path)
    path.write_bytes(b"\x1f\x8b\x08\x00\xff")
    with pytest.raises(CharacteriseError, match=r"unreadable: .*bad\.json"):
        read_records(path)


def test_edited_record_file_is_refused(tmp_path):
    path = tmp_path / "cell.json"
    write_records(path, "case_cell", "tt_100C_1v80",
                  [{"kind": "arc"}, {"kind": "pin_cap", "rise_capacitance": 0.00714}])
    path.write_text(path.read_text().replace("0.00714", "0.714"))
    with pytest.raises(CharacteriseError,
                       match=f"record 2 of {path} does not match its SHA-256.*delete {path}"):
        read_records(path)


# ----------------------------------------------------------------------------
# Pin capacitance over the side states
# ----------------------------------------------------------------------------
S_STATES = [({"A0": 1, "A1": 0}, "A0&!A1", "positive_unate"),
            ({"A0": 0, "A1": 1}, "!A0&A1", "negative_unate")]


def pin_cap(side, rise, fall, pin="A"):
    return {"kind": "pin_cap", "cell": "case_cell", "corner": "tt_100C_1v80", "pin": pin,
            "side": side, "rise_capacitance": rise, "fall_capacitance": fall}


def cap_analysis(states=S_STATES):
    return {"cell": "case_cell", "arcs": [arc(states)]}


@pytest.mark.parametrize("states", [S_STATES, S_STATES[::-1]])
@pytest.mark.parametrize("flip", [False, True])
def test_largest_capacitance_wins_in_either_order(states, flip):
    # rise is largest at the first side state and fall at the second, then the other way
    records = [pin_cap({"A0": 1, "A1": 0}, 0.00398, 0.00430),
               pin_cap({"A0": 0, "A1": 1}, 0.00419, 0.00402)]
    if flip:
        records = records[::-1]
    values = pin_capacitance(cap_analysis(states), records, "A")
    assert values["rise_capacitance"] == 0.00419
    assert values["fall_capacitance"] == 0.00430
    assert values["capacitance"] == pytest.approx((0.00419 + 0.00430) / 2)


def test_missing_pin_cap_record_fails():
    records = [pin_cap({"A0": 1, "A1": 0}, 0.004, 0.004)]
    with pytest.raises(ModelError, match="case_cell A: 0 pin capacitance records for side A0=0 A1=1"):
        pin_capacitance(cap_analysis(), records, "A")


def test_twice_measured_state_fails():
    records = [pin_cap({"A0": 1, "A1": 0}, 0.004, 0.004), pin_cap({"A0": 0, "A1": 1}, 0.004, 0.004),
               pin_cap({"A0": 0, "A1": 1}, 0.005, 0.004)]
    with pytest.raises(ModelError, match="2 pin capacitance records for side A0=0 A1=1"):
        pin_capacitance(cap_analysis(), records, "A")


def test_record_of_unknown_state_fails():
    records = [pin_cap({"A0": 1, "A1": 0}, 0.004, 0.004), pin_cap({"A0": 0, "A1": 1}, 0.004, 0.004),
               pin_cap({"A0": 1, "A1": 1}, 0.004, 0.004)]
    with pytest.raises(ModelError, match="matches no sensitising state"):
        pin_capacitance(cap_analysis(), records, "A")


@pytest.mark.parametrize("key", ["rise", "fall"])
@pytest.mark.parametrize("value", [0.0, -1e-6, None, float("nan"), "0.004"])
def test_non_positive_capacitance_fails(key, value):
    good = pin_cap({"A0": 1, "A1": 0}, 0.004, 0.004)
    bad = pin_cap({"A0": 0, "A1": 1}, 0.004, 0.004)
    bad[f"{key}_capacitance"] = value
    with pytest.raises(ModelError, match=f"{key}_capacitance .* at side A0=0 A1=1 is not positive"):
        pin_capacitance(cap_analysis(), [good, bad], "A")


def test_smallest_positive_capacitance_is_taken():
    records = [pin_cap({"A0": 1, "A1": 0}, 1e-9, 1e-9), pin_cap({"A0": 0, "A1": 1}, 1e-9, 2e-9)]
    values = pin_capacitance(cap_analysis(), records, "A")
    assert (values["rise_capacitance"], values["fall_capacitance"]) == (1e-9, 2e-9)


# ----------------------------------------------------------------------------
# Three-state enable
# ----------------------------------------------------------------------------
def enable_record(side, out_edge, scale, related_pin="TE_B", output="Z", base=BASE):
    """One output edge per record; the enabling edge of TE_B falls."""
    points = []
    for slew in midpoint_grid(base[0]):
        for load in midpoint_grid(base[1]):
            points.append({"slew": slew, "load": load, "in_edge": "fall", "out_edge": out_edge,
                           "delay": scale * (0.02 + 0.3 * slew + 4.0 * load),
                           "transition": scale * (0.01 + 0.1 * slew + 8.0 * load),
                           "tstop": 2.0, "doublings": 0})
    return {"kind": "tristate_enable", "cell": "case_cell", "corner": "tt_100C_1v80",
            "related_pin": related_pin, "output": output, "side": side, "points": points}


def three_state_arc(timing_type, states, sense="negative_unate"):
    return {"related_pin": "TE_B", "output": "Z", "timing_type": timing_type,
            "states": [{**conditions(side, when), "sense": sense} for side, when in states],
            "classes": single_classes(len(states))}


A_STATES = [({"A": 0}, "!A"), ({"A": 1}, "A")]


def linear(scale, slew, load, transition=False):
    if transition:
        return scale * (0.01 + 0.1 * slew + 8.0 * load)
    return scale * (0.02 + 0.3 * slew + 4.0 * load)


@pytest.mark.parametrize("states", [A_STATES, A_STATES[::-1]])
@pytest.mark.parametrize("flip", [False, True])
def test_enable_default_takes_each_edge_from_its_state(states, flip):
    # A=1 rises and is the faster state, A=0 falls and is the slower one
    records = [enable_record({"A": 1}, "rise", 1.0), enable_record({"A": 0}, "fall", 1.4)]
    if flip:
        records.reverse()
    groups, choice = enable_groups(three_state_arc("three_state_enable", states), records, BASE)
    assert len(groups) == 1
    default = groups[0]
    assert (default["timing_type"], default["timing_sense"], default["when"]) == \
        ("three_state_enable", "negative_unate", None)
    slew, load = default["index_1"][1], default["index_2"][2]
    assert default["cell_rise"][1][2] == pytest.approx(linear(1.0, slew, load))
    assert default["rise_transition"][1][2] == pytest.approx(linear(1.0, slew, load, True))
    assert default["cell_fall"][1][2] == pytest.approx(linear(1.4, slew, load))
    assert default["fall_transition"][1][2] == pytest.approx(linear(1.4, slew, load, True))
    points = len(default["index_1"]) * len(default["index_2"])
    assert choice[("negative_unate", "rise")] == [{"side": {"A": 1}, "points": points}]
    assert choice[("negative_unate", "fall")] == [{"side": {"A": 0}, "points": points}]


def test_enable_sense_is_not_checked_against_edges():
    # the TE_B fall that enables Z is followed by a fall at A=0
    records = [enable_record({"A": 1}, "rise", 1.0), enable_record({"A": 0}, "fall", 1.0)]
    groups, _ = enable_groups(three_state_arc("three_state_enable", A_STATES), records, BASE)
    assert groups[0]["timing_sense"] == "negative_unate"


@pytest.mark.parametrize("edge, missing", [("rise", "fall"), ("fall", "rise")])
def test_enable_without_an_edge_fails(edge, missing):
    records = [enable_record({"A": 1}, edge, 1.0), enable_record({"A": 0}, edge, 1.4)]
    with pytest.raises(ModelError, match=f"TE_B to Z three_state_enable: no state gives a "
                                         f"{missing} output edge"):
        enable_groups(three_state_arc("three_state_enable", A_STATES), records, BASE)


def test_enable_record_with_two_edges_fails():
    mixed = enable_record({"A": 1}, "rise", 1.0)
    mixed["points"][3]["out_edge"] = "fall"
    records = [mixed, enable_record({"A": 0}, "fall", 1.4)]
    with pytest.raises(ModelError, match=r"side A=1: output edges \['fall', 'rise'\]"):
        enable_groups(three_state_arc("three_state_enable", A_STATES), records, BASE)


def test_enable_missing_record_fails():
    with pytest.raises(ModelError, match="0 tristate_enable records for TE_B to Z side {'A': 0}"):
        enable_groups(three_state_arc("three_state_enable", A_STATES),
                      [enable_record({"A": 1}, "rise", 1.0)], BASE)


@pytest.mark.parametrize("flip", [False, True])
def test_shared_enable_edge_gets_when_groups(flip):
    states = [({"A": 0, "B": 0}, "!A&!B"), ({"A": 1, "B": 0}, "A&!B"), ({"A": 1, "B": 1}, "A&B")]
    records = [enable_record({"A": 0, "B": 0}, "fall", 1.0),
               enable_record({"A": 1, "B": 0}, "rise", 1.1),
               enable_record({"A": 1, "B": 1}, "rise", 1.3)]
    if flip:
        records.reverse()
    groups, _ = enable_groups(three_state_arc("three_state_enable", states), records, BASE)
    default = groups[0]
    conditional = {group["when"]: group for group in groups[1:]}
    assert sorted(conditional) == ["A&!B", "A&B"]
    for group in conditional.values():
        assert "cell_fall" not in group and "fall_transition" not in group
    assert default["cell_rise"] == conditional["A&B"]["cell_rise"]
    assert default["cell_rise"] != conditional["A&!B"]["cell_rise"]


# ----------------------------------------------------------------------------
# Three-state disable
# ----------------------------------------------------------------------------
def disable_record(side, out_edge, delays, base=BASE):
    """Delay per slew of the midpoint grid; no load axis."""
    slews = midpoint_grid(base[0])
    points = [{"slew": slew, "in_edge": "rise", "out_edge": out_edge, "delay": delay,
               "current_initial": 1e-3, "current_final": 1e-4, "tstop": 2.0, "doublings": 0}
              for slew, delay in zip(slews, delays)]
    return {"kind": "tristate_disable", "cell": "case_cell", "corner": "tt_100C_1v80",
            "related_pin": "TE_B", "output": "Z", "side": side, "points": points}


LEAVING_0 = [0.050, 0.060, 0.070, 0.090, 0.110]
LEAVING_1 = [0.030, 0.032, 0.034, 0.038, 0.042]


@pytest.mark.parametrize("states", [A_STATES, A_STATES[::-1]])
def test_disable_rise_is_z_leaving_0(states):
    records = [disable_record({"A": 1}, "fall", LEAVING_1),
               disable_record({"A": 0}, "rise", LEAVING_0)]
    arc = three_state_arc("three_state_disable", states, "positive_unate")
    groups, choice = disable_groups(arc, records, BASE)
    assert len(groups) == 1
    group = groups[0]
    assert group["index_1"] == BASE[0] and group["index_2"] == BASE[1]
    assert group["cell_rise"] == [[value] * 3 for value in LEAVING_0[::2]]
    assert group["cell_fall"] == [[value] * 3 for value in LEAVING_1[::2]]
    assert "rise_transition" not in group and "fall_transition" not in group
    assert choice[("positive_unate", "rise")] == [{"side": {"A": 0}, "points": 9}]


def test_disable_slew_bend_adds_no_load_point():
    bent = [0.050, 0.080, 0.070, 0.090, 0.110]
    records = [disable_record({"A": 0}, "rise", bent),
               disable_record({"A": 1}, "fall", LEAVING_1)]
    arc = three_state_arc("three_state_disable", A_STATES, "positive_unate")
    group = disable_groups(arc, records, BASE)[0][0]
    assert group["index_1"] == pytest.approx([0.01, 0.03, 0.05, 0.25])
    assert group["index_2"] == BASE[1]
    assert group["cell_rise"][1] == [0.080] * 3


def test_disable_missing_record_fails():
    arc = three_state_arc("three_state_disable", A_STATES, "positive_unate")
    with pytest.raises(ModelError, match="0 tristate_disable records for TE_B to Z side {'A': 1}"):
        disable_groups(arc, [disable_record({"A": 0}, "rise", LEAVING_0)], BASE)


def test_disable_on_the_kit_slews_alone_fails():
    records = [disable_record({"A": 0}, "rise", LEAVING_0),
               disable_record({"A": 1}, "fall", LEAVING_1)]
    records[0]["points"] = records[0]["points"][::2]
    arc = three_state_arc("three_state_disable", A_STATES, "positive_unate")
    with pytest.raises(TableError, match="not sampled on the midpoint grid"):
        disable_groups(arc, records, BASE)


@pytest.mark.parametrize("field, value", [("delay", None), ("delay", float("nan")),
                                          ("slew", "fast")])
def test_disable_garbled_point_fails(field, value):
    records = [disable_record({"A": 0}, "rise", LEAVING_0),
               disable_record({"A": 1}, "fall", LEAVING_1)]
    records[1]["points"][2][field] = value
    arc = three_state_arc("three_state_disable", A_STATES, "positive_unate")
    with pytest.raises(ModelError, match="TE_B to Z three_state_disable side A=1"):
        disable_groups(arc, records, BASE)


def test_three_state_states_of_two_senses_fail():
    arc = three_state_arc("three_state_disable", A_STATES, "positive_unate")
    arc["states"][1]["sense"] = "negative_unate"
    with pytest.raises(ModelError, match="states give senses"):
        disable_groups(arc, [], BASE)


# ----------------------------------------------------------------------------
# Three-state output capacitance
# ----------------------------------------------------------------------------
EBUF = {"cell": "case_ebuf", "inputs": ["A", "TE_B"], "outputs": ["Z"], "truth": {"Z": "01ZZ"}}


def output_cap(side, rise, fall):
    return {"kind": "output_cap", "cell": "case_ebuf", "corner": "tt_100C_1v80", "pin": "Z",
            "side": side, "rise_capacitance": rise, "fall_capacitance": fall}


@pytest.mark.parametrize("flip", [False, True])
def test_output_capacitance_is_largest_floating_state(flip):
    records = [output_cap({"A": 0, "TE_B": 1}, 0.0105, 0.0131),
               output_cap({"A": 1, "TE_B": 1}, 0.0137, 0.0109)]
    if flip:
        records.reverse()
    values = output_capacitance(EBUF, records, "Z")
    assert (values["rise_capacitance"], values["fall_capacitance"]) == (0.0137, 0.0131)
    assert values["capacitance"] == pytest.approx(0.0134)


def test_output_capacitance_missing_record_fails():
    with pytest.raises(ModelError, match="case_ebuf Z: 0 output capacitance records for side "
                                         "A=1 TE_B=1"):
        output_capacitance(EBUF, [output_cap({"A": 0, "TE_B": 1}, 0.01, 0.01)], "Z")


def test_output_capacitance_duplicate_or_stray_record_fails():
    good = [output_cap({"A": 0, "TE_B": 1}, 0.01, 0.01), output_cap({"A": 1, "TE_B": 1}, 0.01, 0.01)]
    with pytest.raises(ModelError, match="2 output capacitance records for side A=0 TE_B=1"):
        output_capacitance(EBUF, good + [output_cap({"A": 0, "TE_B": 1}, 0.02, 0.01)], "Z")
    with pytest.raises(ModelError, match="matches no floating state"):
        output_capacitance(EBUF, good + [output_cap({"A": 0, "TE_B": 0}, 0.02, 0.01)], "Z")


@pytest.mark.parametrize("value", [0.0, -1e-6, None, float("nan")])
def test_output_capacitance_not_positive_fails(value):
    records = [output_cap({"A": 0, "TE_B": 1}, 0.01, 0.01), output_cap({"A": 1, "TE_B": 1}, 0.01, value)]
    with pytest.raises(ModelError, match="fall_capacitance .* at side A=1 TE_B=1 is not positive"):
        output_capacitance(EBUF, records, "Z")


# ----------------------------------------------------------------------------
# Whole three-state cell on its kit grid
# ----------------------------------------------------------------------------
TT = "tt_100C_1v80"


def ebufn_records(grid):
    """Made-up linear records of every job of ebufn_8."""
    slews, loads = midpoint_grid(grid[0]), midpoint_grid(grid[1])
    arc_points = [{"slew": slew, "load": load, "in_edge": edge, "out_edge": edge,
                   "delay": linear(1.0, slew, load), "transition": linear(1.0, slew, load, True),
                   "tstop": 2.0, "doublings": 0}
                  for slew in slews for load in loads for edge in ("rise", "fall")]
    records = [{"kind": "arc", "cell": "sky130_fd_sc_hd__ebufn_8", "corner": TT,
                "related_pin": "A", "output": "Z", "side": {"TE_B": 0}, "points": arc_points},
               enable_record({"A": 1}, "rise", 1.0, base=grid),
               enable_record({"A": 0}, "fall", 1.4, base=grid),
               disable_record({"A": 0}, "rise", [0.05 + 0.06 * slew for slew in slews], grid),
               disable_record({"A": 1}, "fall", [0.03 + 0.02 * slew for slew in slews], grid),
               output_cap({"A": 0, "TE_B": 1}, 0.0105, 0.0131),
               output_cap({"A": 1, "TE_B": 1}, 0.0137, 0.0109)]
    for pin, side in (("A", {"TE_B": 0}), ("TE_B", {"A": 0}), ("TE_B", {"A": 1})):
        records.append(pin_cap(side, 0.004, 0.005, pin=pin))
    return records


@pytest.fixture(scope="module")
def ebufn_8(tmp_path_factory):
    from sortarc.header import kit_grid
    from sortarc.liberty import write_cell_library

    analysis = analyse("ebufn_8")
    grid = kit_grid("ebufn_8", grid_liberty(TT), "Z")
    model, choices = cell_model(analysis, ebufn_records(grid), corner(TT))
    path = tmp_path_factory.mktemp("ebufn_8") / "ebufn_8.lib"
    write_cell_library(path, read_kit_header(grid_liberty(TT)), corner(TT), model, "pytest")
    return model, choices, path, grid


def test_ebufn_8_max_capacitance_from_the_enable_fall(ebufn_8):
    # The enable fall (scale 1.4) reaches 1.5 ns first, at the 1.5 ns slew row:
    # 1.4 * (0.01 + 0.1 * 1.5 + 8 * c) = 1.5 gives c = (1.5 / 1.4 - 0.16) / 8.
    model, _, _, _ = ebufn_8
    assert model["pins"]["Z"]["max_capacitance"] == pytest.approx((1.5 / 1.4 - 0.16) / 8, rel=1e-9)
    assert model["pins"]["Z"]["rise_capacitance"] == 0.0137
    assert model["pins"]["Z"]["fall_capacitance"] == 0.0131


def test_ebufn_8_choices_name_the_timing_type(ebufn_8):
    _, choices, _, _ = ebufn_8
    keys = [(choice["timing_type"], choice["edge"], choice["states"][0]["side"])
            for choice in choices if choice["related_pin"] == "TE_B"]
    assert keys == [("three_state_enable", "fall", {"A": 0}),
                    ("three_state_enable", "rise", {"A": 1}),
                    ("three_state_disable", "fall", {"A": 1}),
                    ("three_state_disable", "rise", {"A": 0})]


def test_ebufn_8_liberty_parses_back(ebufn_8):
    from liberty.parser import parse_liberty

    _, _, path, grid = ebufn_8
    cell = parse_liberty(path.read_text()).get_group("cell", "sky130_fd_sc_hd__ebufn_8")
    pin_z = cell.get_group("pin", "Z")
    assert pin_z["three_state"].value == "TE_B"
    timings = pin_z.get_groups("timing")
    assert [t["timing_type"] for t in timings] == ["combinational", "three_state_enable",
                                                   "three_state_disable"]
    disable = timings[2]
    assert [group.group_name for group in disable.groups] == [
        "cell_rise", "cell_fall", "rise_transition", "fall_transition"]
    rise = disable.get_group("cell_rise").get_array("values").tolist()
    fall = disable.get_group("cell_fall").get_array("values").tolist()
    assert [row[0] for row in rise] == pytest.approx([0.05 + 0.06 * slew for slew in grid[0]])
    assert [row[0] for row in fall] == pytest.approx([0.03 + 0.02 * slew for slew in grid[0]])
    assert all(len(set(row)) == 1 and len(row) == len(grid[1]) for row in rise + fall)


def test_ebufn_8_liberty_read_by_opensta_without_warning(ebufn_8):
    from test_liberty import sta_messages

    messages = sta_messages(ebufn_8[2])
    assert "Warning" not in messages and "Error" not in messages, messages
