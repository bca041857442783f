# ============================================================================
# test_reduction.py  Side-input state classes
# ============================================================================
from pathlib import Path

import pytest

from sortarc import reduction, switch
from sortarc.characterise import CharacteriseError, arc_states
from sortarc.model import ModelError, arc_record

CASES = Path(__file__).parent / "cases" / "netlists"


def arc_of(analysis, pin):
    return next(arc for arc in analysis["arcs"] if arc["related_pin"] == pin)


def classes_by_when(arc):
    return [[arc["states"][index]["when"] for index in entry["states"]] for entry in arc["classes"]]


# ----------------------------------------------------------------------------
# Exact symmetry
# ----------------------------------------------------------------------------
def test_mirrored_inputs_give_one_class():
    analysis = switch.analyse("case_mirrored", CASES / "symmetry.spice")
    assert analysis["reduction"]["input_symmetries"] == [{"A": "A", "B": "C", "C": "B"}]
    arc = arc_of(analysis, "A")
    assert classes_by_when(arc) == [["B&!C", "!B&C"], ["B&C"]]
    assert [entry["reduction"] for entry in arc["classes"]] == ["symmetry", None]


@pytest.mark.parametrize("cell", ["case_ordered", "case_unequal"])
def test_ordered_stack_or_unequal_width_gives_no_class(cell):
    analysis = switch.analyse(cell, CASES / "symmetry.spice")
    assert analysis["reduction"]["input_symmetries"] == []
    assert classes_by_when(arc_of(analysis, "A")) == [["B&!C"], ["!B&C"], ["B&C"]]


def test_symmetry_must_hold_the_related_pin():
    swap = [{"A": "B", "B": "A", "C": "C"}]
    assert not reduction.symmetric({"B": 1, "C": 0}, {"B": 0, "C": 1}, "A", swap)
    assert reduction.symmetric({"A": 1, "B": 0}, {"A": 0, "B": 1}, "C", swap)
    assert not reduction.symmetric({"A": 1, "B": 1}, {"A": 0, "B": 1}, "C", swap)


def test_kit_cells_of_the_first_set_have_no_symmetry():
    for cell in ("maj3_1", "fa_1", "xnor2_2", "mux2i_1"):
        assert switch.analyse(cell)["reduction"]["input_symmetries"] == [], cell


def test_extracted_netlist_is_not_searched():
    analysis = switch.analyse("case_rc", CASES / "parasitics.spice")
    assert analysis["reduction"]["symmetry"].startswith("not searched: the netlist holds")
    assert analysis["reduction"]["input_symmetries"] == []


# ----------------------------------------------------------------------------
# Stage inputs
# ----------------------------------------------------------------------------
def test_a2bb2oi_1_b1_holds_one_stage_input_class():
    analysis = switch.analyse("a2bb2oi_1")
    arc = arc_of(analysis, "B1")
    assert classes_by_when(arc) == [["A1_N&!A2_N&B2", "!A1_N&A2_N&B2", "A1_N&A2_N&B2"]]
    assert arc["classes"][0]["reduction"] == "stage inputs"

    # the first stage switches with A1_N, so B1 and B2 reach the output stage
    assert [len(entry["states"]) for entry in arc_of(analysis, "A1_N")["classes"]] == [1, 1, 1]


def test_states_of_other_senses_never_join():
    states = [{"side": {"B": 0}, "sense": "positive_unate"},
              {"side": {"B": 1}, "sense": "negative_unate"}]
    views = [("same",), ("same",)]
    assert [entry["states"] for entry in reduction.arc_classes(states, "A", [], views)] == [[0], [1]]


def test_stage_view_lists_switching_stages_with_their_inputs():
    stages = [{"outputs": ["n1"], "inputs": ["A", "B"]}, {"outputs": ["Y"], "inputs": ["n1", "C"]}]
    before = {"A": 0, "B": 1, "C": 1, "n1": 1, "Y": 0}
    after = {"A": 1, "B": 1, "C": 1, "n1": 0, "Y": 1}
    assert reduction.stage_view(stages, before, after) == (
        (("n1",), (("A", 0, 1), ("B", 1, 1))), (("Y",), (("n1", 1, 0), ("C", 1, 1))))
    held = dict(after, n1=1, Y=0)
    assert reduction.stage_view(stages, before, held) == ()


def test_class_made_by_both_reductions_is_named_so():
    states = [{"side": {"B": level, "C": other}, "sense": "negative_unate"}
              for level, other in ((1, 0), (0, 1), (1, 1))]
    swap = [{"A": "A", "B": "C", "C": "B"}]
    views = [("x",), ("y",), ("y",)]
    classes = reduction.arc_classes(states, "A", swap, views)
    assert classes == [{"states": [0, 1, 2], "representative": 0,
                        "reduction": "symmetry and stage inputs"}]


# ----------------------------------------------------------------------------
# Classes as read back
# ----------------------------------------------------------------------------
def three_state_arc(classes):
    return {"related_pin": "B1", "output": "Y", "timing_type": "combinational",
            "states": [{"side": {"A": level}, "sense": "negative_unate", "when": None}
                       for level in (0, 1, 2)],
            "classes": classes}


GOOD = [{"states": [0, 2], "representative": 0, "reduction": "stage inputs"},
        {"states": [1], "representative": 1, "reduction": None}]


def test_simulated_and_dropped_states():
    arc = three_state_arc(GOOD)
    assert [state["side"] for state in reduction.simulated_states(arc)] == [{"A": 0}, {"A": 1}]
    assert [(state["side"], source["side"], how)
            for state, source, how in reduction.dropped_states(arc)] == [
        ({"A": 2}, {"A": 0}, "stage inputs")]
    assert reduction.source_state(arc, {"side": {"A": 2}})["side"] == {"A": 0}


@pytest.mark.parametrize("classes, message", [
    (None, "has no state classes"),
    ([], "has no state classes"),
    ([{"states": [0, 2], "representative": 2, "reduction": "stage inputs"},
      {"states": [1], "representative": 1, "reduction": None}], "is garbled"),
    ([{"states": [0, 2], "representative": 0, "reduction": None},
      {"states": [1], "representative": 1, "reduction": None}], "is garbled"),
    ([{"states": [0, 2], "representative": 0, "reduction": "mirror"},
      {"states": [1], "representative": 1, "reduction": None}], "is garbled"),
    ([{"states": [0, 1], "representative": 0, "reduction": "symmetry"},
      {"states": [1], "representative": 1, "reduction": None}], "do not cover"),
    ([{"states": [0, 2], "representative": 0, "reduction": "symmetry"}], "do not cover"),
    ([{"states": ["0", 2], "representative": "0", "reduction": "symmetry"},
      {"states": [1], "representative": 1, "reduction": None}], "is garbled"),
])
def test_missing_or_garbled_classes_fail(classes, message):
    arc = three_state_arc(classes)
    if classes is None:
        del arc["classes"]
    with pytest.raises(reduction.ReductionError, match=message):
        reduction.simulated_states(arc)


def test_class_of_two_senses_fails():
    arc = three_state_arc(GOOD)
    arc["states"][2]["sense"] = "positive_unate"
    with pytest.raises(reduction.ReductionError, match="mixes senses"):
        reduction.dropped_states(arc)


def test_characterisation_simulates_one_state_a_class():
    arc = three_state_arc(GOOD)
    analysis = {"cell": "case_cell", "arcs": [arc]}
    assert [state["side"] for state in arc_states(analysis, arc)] == [{"A": 0}, {"A": 1}]
    assert len(arc_states(analysis, arc, every_state=True)) == 3
    del arc["classes"]
    with pytest.raises(CharacteriseError, match="case_cell: B1 to Y combinational has no"):
        arc_states(analysis, arc)


def test_dropped_state_takes_its_class_record():
    arc = three_state_arc(GOOD)
    records = [{"kind": "arc", "related_pin": "B1", "output": "Y", "side": {"A": level}}
               for level in (0, 1)]
    assert arc_record(records, arc, arc["states"][2]) is records[0]
    with pytest.raises(ModelError, match=r"side \{'A': 0\} \(standing for side \{'A': 2\}\)"):
        arc_record(records[1:], arc, arc["states"][2])


# ----------------------------------------------------------------------------
# Exactness by simulation
# ----------------------------------------------------------------------------
def test_mirrored_states_simulate_alike_and_ordered_ones_do_not(tmp_path):
    """The two states that symmetry joins give the same delays; in the
    ordered cell the same two states differ by more than the solver does."""
    from sortarc import kit
    from sortarc.spice.jobs.arc import ArcJob
    from sortarc.spice.pool import run_jobs
    from sortarc.thresholds import Thresholds

    thresholds = Thresholds(0.5, 0.5, 0.5, 0.5, 0.2, 0.8, 0.2, 0.8, 1.0)
    ports = ["A", "B", "C", "VGND", "VNB", "VPB", "VPWR", "Y"]
    jobs = [ArcJob(kit.full_name(cell), kit.corner("tt_100C_1v80"), CASES / "symmetry.spice",
                   ports, "A", "Y", ["Y"], side, [0.05], [0.005], thresholds)
            for cell in ("case_mirrored", "case_ordered")
            for side in ({"B": 1, "C": 0}, {"B": 0, "C": 1})]
    records = run_jobs(jobs, workers=2, build_dir=tmp_path)
    delays = [{point["in_edge"]: point["delay"] for point in record["points"]}
              for record in records]

    mirrored, ordered = delays[:2], delays[2:]
    for edge in ("rise", "fall"):
        assert mirrored[0][edge] == pytest.approx(mirrored[1][edge], rel=1e-3, abs=1e-5)
    assert max(abs(ordered[0][edge] - ordered[1][edge]) for edge in ("rise", "fall")) > 1e-3
