# ============================================================================
# test_model.py  Default and conditional timing groups
# ============================================================================
import json

import pytest

from sortarc.characterise import (CharacteriseError, pin_cap_jobs, pin_cap_sides, read_records,
                                  timed_arcs, write_records)
from sortarc.header import read_kit_header
from sortarc.kit import corner, grid_liberty
from sortarc.model import ModelError, pin_capacitance, pin_pair_groups
from sortarc.switch import analyse
from sortarc.tables import SenseError, midpoint_grid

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


def arc(states):
    return {"related_pin": "A", "output": "Y", "timing_type": "combinational",
            "states": [{"side": side, "when": when, "sdf_cond": when, "sense": sense}
                       for side, when, sense in states]}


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
