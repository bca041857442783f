# ============================================================================
# test_switch.py  Switch-level analysis tests
# ============================================================================
import json
import subprocess
import sys
from pathlib import Path

import pytest

from sortarc import switch
from sortarc.files import seal, write_json

CASES = Path(__file__).parent / "cases" / "netlists"


def _levels(inputs, vector):
    return {pin: (vector >> index) & 1 for index, pin in enumerate(inputs)}


def _evaluate_function(text, levels):
    """Evaluate a Liberty sum of products with Python operators."""
    expression = text.replace("!", " not ").replace("&", " and ").replace("|", " or ")
    return int(bool(eval(expression, {}, dict(levels))))


@pytest.fixture(scope="module")
def xnor2_2():
    return switch.analyse("xnor2_2")


@pytest.fixture(scope="module")
def maj3_1():
    return switch.analyse("maj3_1")


# ----------------------------------------------------------------------------
# Schema
# ----------------------------------------------------------------------------
def test_schema_of_xnor2_2(xnor2_2):
    assert sorted(xnor2_2) == sorted(switch.ANALYSIS_KEYS)
    assert xnor2_2["cell"] == "sky130_fd_sc_hd__xnor2_2"
    assert xnor2_2["ports"] == ["A", "B", "VGND", "VNB", "VPB", "VPWR", "Y"]
    assert xnor2_2["inputs"] == ["A", "B"]
    assert xnor2_2["outputs"] == ["Y"]
    assert xnor2_2["pg_pins"] == {"VGND": "primary_ground", "VNB": "pwell",
                                  "VPB": "nwell", "VPWR": "primary_power"}
    assert xnor2_2["functions"] == {"Y": "(!A&!B) | (A&B)"}
    assert xnor2_2["truth"] == {"Y": "1001"}
    assert xnor2_2["three_state"] == {}
    assert xnor2_2["contention"] == []
    assert [stage["output"] for stage in xnor2_2["stages"]] == ["a_27_297#", "Y"]


def test_xnor2_2_gate_widths(xnor2_2):
    # A drives NMOS X7, X9, X15, X18 (4 x 0.65 um) and PMOS X2, X4, X5, X8 (4 x 1 um)
    assert xnor2_2["gate_width_um"]["A"] == {"nmos": 2.6, "pmos": 4.0}


def test_xnor2_2_states_of_both_senses(xnor2_2):
    arcs = [arc for arc in xnor2_2["arcs"] if arc["related_pin"] == "A" and arc["output"] == "Y"]
    assert len(arcs) == 1
    assert arcs[0]["timing_type"] == "combinational"
    assert arcs[0]["states"] == [
        {"side": {"B": 0}, "when": "!B", "sdf_cond": "B == 1'b0", "sense": "negative_unate"},
        {"side": {"B": 1}, "when": "B",  "sdf_cond": "B == 1'b1", "sense": "positive_unate"},
    ]


def test_inv_1_single_state_has_no_condition():
    analysis = switch.analyse("inv_1")
    assert analysis["arcs"] == [{
        "related_pin": "A", "output": "Y", "timing_type": "combinational",
        "states": [{"side": {}, "when": None, "sdf_cond": None, "sense": "negative_unate"}],
        "classes": [{"states": [0], "representative": 0, "reduction": None}],
    }]


def test_when_joins_side_in_input_order():
    analysis = switch.analyse("a2bb2oi_1")
    arc = next(arc for arc in analysis["arcs"] if arc["related_pin"] == "B1")
    assert [state["when"] for state in arc["states"]] == [
        "A1_N&!A2_N&B2", "!A1_N&A2_N&B2", "A1_N&A2_N&B2"]
    assert arc["states"][0]["sdf_cond"] == "A1_N == 1'b1 && A2_N == 1'b0 && B2 == 1'b1"


# ----------------------------------------------------------------------------
# Multi-stage and three-state cells
# ----------------------------------------------------------------------------
def test_mux2i_1_is_not_three_state():
    analysis = switch.analyse("mux2i_1")
    assert analysis["three_state"] == {}
    assert set(analysis["truth"]["Y"]) == {"0", "1"}
    assert analysis["functions"] == {"Y": "(!A0&!S) | (!A1&S)"}


def test_ebufn_8_three_state_arcs():
    analysis = switch.analyse("ebufn_8")
    assert analysis["three_state"] == {"Z": "TE_B"}
    assert analysis["functions"] == {"Z": "A"}
    assert analysis["truth"] == {"Z": "01ZZ"}

    arcs = {(arc["related_pin"], arc["timing_type"]): arc for arc in analysis["arcs"]}
    assert sorted(arcs) == [("A", "combinational"), ("TE_B", "three_state_disable"),
                            ("TE_B", "three_state_enable")]
    assert [state["side"] for state in arcs["A", "combinational"]["states"]] == [{"TE_B": 0}]
    for timing_type, sense in (("three_state_enable", "negative_unate"),
                               ("three_state_disable", "positive_unate")):
        states = arcs["TE_B", timing_type]["states"]
        assert [state["side"] for state in states] == [{"A": 0}, {"A": 1}]
        assert {state["sense"] for state in states} == {sense}


def test_active_high_enable_mirrors_three_state_senses():
    analysis = switch.analyse("case_ebuf_te", CASES / "enable_high.spice")
    assert analysis["three_state"] == {"Z": "!TE"}
    assert analysis["functions"] == {"Z": "A"}
    assert analysis["truth"] == {"Z": "ZZ01"}

    arcs = {(arc["related_pin"], arc["timing_type"]): arc for arc in analysis["arcs"]}
    assert sorted(arcs) == [("A", "combinational"), ("TE", "three_state_disable"),
                            ("TE", "three_state_enable")]
    assert [state["side"] for state in arcs["A", "combinational"]["states"]] == [{"TE": 1}]
    for timing_type, sense in (("three_state_enable", "positive_unate"),
                               ("three_state_disable", "negative_unate")):
        states = arcs["TE", timing_type]["states"]
        assert [state["side"] for state in states] == [{"A": 0}, {"A": 1}]
        assert {state["sense"] for state in states} == {sense}


def test_fa_1_two_outputs():
    analysis = switch.analyse("fa_1")
    assert analysis["outputs"] == ["COUT", "SUM"]
    assert analysis["truth"] == {"COUT": "00010111", "SUM": "01101001"}
    assert analysis["functions"]["COUT"] == "(A&B) | (A&CIN) | (B&CIN)"


# ----------------------------------------------------------------------------
# Case netlists
# ----------------------------------------------------------------------------
def test_bridge_function():
    analysis = switch.analyse("case_bridge", CASES / "bridge.spice")
    inputs = analysis["inputs"]
    assert inputs == ["A", "B", "C", "D", "E"]

    expected = ""
    for vector in range(32):
        a, b, c, d, e = (_levels(inputs, vector)[pin] for pin in inputs)
        expected += "0" if (a and d) or (b and e) or (a and c and e) or (b and c and d) else "1"
    assert analysis["truth"] == {"Y": expected}
    assert analysis["functions"] == {"Y": "(!A&!B) | (!A&!C&!E) | (!B&!C&!D) | (!D&!E)"}
    for vector in range(32):
        assert _evaluate_function(analysis["functions"]["Y"], _levels(inputs, vector)) == int(expected[vector])

    # Every path of the bridge appears once
    assert analysis["stages"][0]["pull_down"] == "(A&D) | (B&E) | (A&C&E) | (B&C&D)"


def test_bridge_left_unreduced():
    graph = switch.network_graph(
        switch.netlist.read_subcircuit("case_bridge", CASES / "bridge.spice").devices, "nmos", "VPWR")
    expression = switch.reduce_network(graph, "Y", "VGND")
    assert expression[0] == "or" and len(expression[1]) == 4


def test_fingers_analysis_widths():
    analysis = switch.analyse("case_fingers", CASES / "fingers.spice")
    assert analysis["functions"] == {"X": "A"}
    assert analysis["gate_width_um"] == {"A": {"nmos": 1.26, "pmos": 1.28}}


def test_contention_recorded_with_vector():
    analysis = switch.analyse("case_contention", CASES / "errors.spice")
    assert analysis["truth"] == {"Y": "1ZX0"}
    assert analysis["contention"] == [{"output": "Y", "vector": {"A": 0, "B": 1},
                                       "node": "Y", "cause": "contention"}]
    assert switch.contention_lines(analysis) == ["contention on Y at A=0 B=1"]
    assert analysis["three_state"] == {}
    assert analysis["arcs"] == []


def test_feedback_loop_raises():
    with pytest.raises(switch.AnalysisError, match=r"case_latch: structure not supported "
                       r"\(pass-transistor or feedback stages\), loop through Q, QN$"):
        switch.analyse("case_latch", CASES / "errors.spice")


def test_xor3_1_pass_transistor_stages_refused():
    with pytest.raises(switch.AnalysisError, match=r"xor3_1: structure not supported "
                       r"\(pass-transistor or feedback stages\), loop through a_931_365#$"):
        switch.analyse("xor3_1")


def test_pass_gate_to_output_refused():
    with pytest.raises(switch.AnalysisError, match=r"case_pass_output: structure not supported "
                       r"\(pass-transistor stage\), no channel path from A, Y to VPWR or "
                       r"VGND through X2, X3$"):
        switch.analyse("case_pass_output", CASES / "pass_gate.spice")


def test_pass_gate_to_stage_node_refused():
    with pytest.raises(switch.AnalysisError, match=r"case_pass_node: structure not supported "
                       r"\(pass-transistor stage\), no channel path from A, N to VPWR or "
                       r"VGND through X2, X3$"):
        switch.analyse("case_pass_node", CASES / "pass_gate.spice")


def test_pass_gate_onto_driven_node_refused():
    with pytest.raises(switch.AnalysisError, match=r"case_pass_driven: structure not supported "
                       r"\(pass-transistor stage\), A reaches VPWR or VGND only through Y, "
                       r"from the channels of X2, X3$"):
        switch.analyse("case_pass_driven", CASES / "pass_gate.spice")


# ----------------------------------------------------------------------------
# Contention
# ----------------------------------------------------------------------------
def test_contended_output_has_no_function():
    clean = switch.analyse("case_maj3", CASES / "contention.spice")
    assert clean["truth"] == {"X": "00010111"}
    assert clean["functions"] == {"X": "(A&B) | (A&C) | (B&C)"}

    analysis = switch.analyse("case_maj3_contention", CASES / "contention.spice")
    assert analysis["truth"] == {"X": "00XX0111"}
    assert analysis["contention"] == [
        {"output": "X", "vector": {"A": 0, "B": 1, "C": 0}, "node": "mn", "cause": "floating"},
        {"output": "X", "vector": {"A": 1, "B": 1, "C": 0}, "node": "mn", "cause": "contention"}]
    assert analysis["functions"] == {}
    assert switch.contention_lines(analysis) == [
        "mn floats at A=0 B=1 C=0 and leaves X unknown",
        "contention on mn at A=1 B=1 C=0 leaves X unknown"]


def test_wrong_kind_device_conducts_by_its_own_kind():
    # X7 is an NMOS in the !B&!C pull-up branch, so at A=1 B=0 C=1 the branch
    # conducts against the A&C pull-down
    analysis = switch.analyse("maj3_1", CASES / "maj3_1_wrong_kind.spice")
    assert analysis["truth"] == {"X": "0X010X11"}
    assert analysis["truth"]["X"][0b101] == "X"
    assert {"output": "X", "vector": {"A": 1, "B": 0, "C": 1},
            "node": "a_27_47#", "cause": "contention"} in analysis["contention"]
    assert analysis["functions"] == {}


def test_wrong_kind_float_told_from_fight():
    # a_27_47# has no path to either rail at A=1 B=0 C=0, and at A=1 B=0 C=1
    # the B and X7 pull-up fights the A&C pull-down
    analysis = switch.analyse("maj3_1", CASES / "maj3_1_wrong_kind.spice")
    assert analysis["contention"] == [
        {"output": "X", "vector": {"A": 1, "B": 0, "C": 0},
         "node": "a_27_47#", "cause": "floating"},
        {"output": "X", "vector": {"A": 1, "B": 0, "C": 1},
         "node": "a_27_47#", "cause": "contention"}]
    assert switch.contention_lines(analysis) == [
        "a_27_47# floats at A=1 B=0 C=0 and leaves X unknown",
        "contention on a_27_47# at A=1 B=0 C=1 leaves X unknown"]


def test_fight_that_no_output_shows_is_contention():
    analysis = switch.analyse("case_inner_fight", CASES / "inner_fight.spice")
    assert analysis["truth"] == {"Y": "0010"}
    assert analysis["functions"] == {"Y": "!A&B"}
    assert analysis["contention"] == [{"output": None, "vector": {"A": 1, "B": 0},
                                       "node": "N", "cause": "contention"}]
    assert switch.contention_lines(analysis) == ["contention on N at A=1 B=0"]


def test_read_contended_analysis_names_vector(tmp_path):
    path = tmp_path / "contended.json"
    analysis = switch.analyse("case_maj3_contention", CASES / "contention.spice")
    switch.write_analysis(analysis, path)
    with pytest.raises(switch.AnalysisError, match=r"contended\.json: mn floats at A=0 B=1 C=0 "
                       r"and leaves X unknown; contention on mn at A=1 B=1 C=0 leaves X unknown$"):
        switch.read_analysis(path)
    assert switch.read_analysis(path, contention_allowed=True) == analysis


def test_read_old_contended_analysis_refused(tmp_path):
    # written before contended outputs lost their function
    path = tmp_path / "old.json"
    analysis = switch.analyse("case_maj3_contention", CASES / "contention.spice")
    write_json(path, seal({**analysis, "contention": [],
                           "functions": {"X": "(A&B) | (A&C) | (B&C)"}}))
    with pytest.raises(switch.AnalysisError, match="X unknown at A=0 B=1 C=0, no cause recorded"):
        switch.read_analysis(path)


@pytest.mark.parametrize("entry", [
    {"output": "X", "vector": {"A": 0, "B": 1, "C": 0}},
    {"output": "X", "vector": {"A": 0, "B": 1}, "node": "mn", "cause": "floating"},
    {"output": "X", "vector": {"A": 0, "B": 1, "C": 0}, "node": "mn", "cause": "shorted"},
    {"output": "X", "vector": {"A": 1, "B": 1, "C": 1}, "node": "mn", "cause": "contention"},
    {"output": None, "vector": {"A": 0, "B": 1, "C": 0}, "node": "mn", "cause": "floating"},
    "contention on X",
])
def test_read_bad_contention_entry_refused(tmp_path, entry):
    path = tmp_path / "entry.json"
    analysis = switch.analyse("case_maj3_contention", CASES / "contention.spice")
    write_json(path, seal({**analysis, "contention": [entry]}))
    with pytest.raises(switch.AnalysisError, match="bad contention entry"):
        switch.read_analysis(path, contention_allowed=True)


def test_read_analysis_without_function_refused(tmp_path, xnor2_2):
    path = tmp_path / "nofunction.json"
    write_json(path, seal({**xnor2_2, "functions": {}}))
    with pytest.raises(switch.AnalysisError, match="no function for Y"):
        switch.read_analysis(path)


def test_edited_analysis_refused(tmp_path, maj3_1):
    path = tmp_path / "sky130_fd_sc_hd__maj3_1.json"
    switch.write_analysis(maj3_1, path)
    assert switch.read_analysis(path) == maj3_1

    # one state's condition edited, its digest left as written
    text = path.read_text()
    assert text.count('"when": "B&!C"') == 1
    path.write_text(text.replace('"when": "B&!C"', '"when": "B&C"'))
    with pytest.raises(switch.AnalysisError, match=r"maj3_1\.json does not match its SHA-256"):
        switch.read_analysis(path)

    # a bare body, as files were written before they were sealed
    path.write_text(json.dumps(maj3_1))
    with pytest.raises(switch.AnalysisError, match="is not a sealed record; run sortarc "
                                                   "analyse sky130_fd_sc_hd__maj3_1"):
        switch.read_analysis(path)


@pytest.mark.parametrize("folder, netlist, command", [
    ("build", None, "sortarc analyse sky130_fd_sc_hd__maj3_1"),
    ("other", None, "sortarc --build {root}/other analyse sky130_fd_sc_hd__maj3_1"),
    ("other", "x/maj3_1.spice",
     "sortarc --build {root}/other analyse --netlist x/maj3_1.spice sky130_fd_sc_hd__maj3_1"),
])
def test_edited_analysis_names_the_command_that_writes_it(tmp_path, monkeypatch, maj3_1,
                                                          folder, netlist, command):
    monkeypatch.chdir(tmp_path)
    root = Path(folder) if folder == "build" else tmp_path / folder
    path = root / "analysis" / "sky130_fd_sc_hd__maj3_1.json"
    body = maj3_1 if netlist is None else {**maj3_1, "netlist": {**maj3_1["netlist"],
                                                                  "path": netlist}}
    switch.write_analysis(body, path)
    path.write_text(path.read_text().replace('"when": "B&!C"', '"when": "B&C"'))
    with pytest.raises(switch.AnalysisError) as refused:
        switch.read_analysis(path)
    assert f"run {command.format(root=tmp_path)} to write it again" in str(refused.value)


def test_garbled_netlist_raises():
    with pytest.raises(switch.netlist.NetlistError, match=r"errors\.spice:7: cannot parse device card"):
        switch.analyse("case_garbled", CASES / "errors.spice")


def test_nokit_raises():
    with pytest.raises(switch.kit.KitError, match="sky130_fd_sc_hd__nokit not found"):
        switch.analyse("nokit")


# ----------------------------------------------------------------------------
# Rails and levels
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("cell, change, rail", [
    ("case_pull_down_only", "rise", "VPWR"),
    ("case_pull_up_only", "fall", "VGND"),
    ("case_pull_up_blocked", "rise", "VPWR"),
])
def test_output_held_off_one_rail_refused(cell, change, rail):
    with pytest.raises(switch.AnalysisError, match=rf"{cell}: output Y can never {change}, no "
                       rf"input vector turns on a channel path between it and {rail}$"):
        switch.analyse(cell, CASES / "one_rail.spice")


def test_output_rising_at_one_vector_kept():
    analysis = switch.analyse("case_ebuf_te", CASES / "enable_high.spice")
    assert analysis["truth"]["Z"].count("1") == 1
    assert analysis["three_state"] == {"Z": "!TE"}


@pytest.mark.parametrize("cell, pulled, device, vector", [
    ("case_nmos_pull_up", "up to VPWR", "NMOS X2", "A=1"),
    ("case_pmos_pull_down", "down to VGND", "PMOS X3", "A=0"),
])
def test_level_through_wrong_kind_refused(cell, pulled, device, vector):
    with pytest.raises(switch.AnalysisError, match=rf"{cell}: structure not supported \(degraded "
                       rf"level\), Y is pulled {pulled} only through {device} at {vector}$"):
        switch.analyse(cell, CASES / "wrong_level.spice")


def test_wrong_kind_beside_own_kind_kept():
    analysis = switch.analyse("case_nmos_beside_pmos", CASES / "wrong_level.spice")
    assert analysis["functions"] == {"Y": "A"}
    assert analysis["contention"] == []


# ----------------------------------------------------------------------------
# Minimisation
# ----------------------------------------------------------------------------
def test_minimise_cyclic_cover_takes_least():
    # Six primes of two literals each, and three of them cover every minterm
    cubes = switch.minimise([0, 1, 2, 5, 6, 7], [], 3)
    assert len(cubes) == 3
    assert all(sum(value is not None for value in cube) == 2 for cube in cubes)
    covered = {term for term in range(8) if any(switch._covers(cube, term) for cube in cubes)}
    assert covered == {0, 1, 2, 5, 6, 7}


def test_minimise_takes_cheaper_of_equal_size_covers():
    # Two five-cube covers exist, with 13 and 12 literals
    ones = [0, 1, 5, 6, 8, 9, 11, 12, 13, 14]
    for order in (ones, ones[::-1]):
        cubes = switch.minimise(order, [], 4)
        assert len(cubes) == 5
        assert sum(sum(value is not None for value in cube) for cube in cubes) == 12
        covered = {term for term in range(16) if any(switch._covers(cube, term) for cube in cubes)}
        assert covered == set(ones)


def test_minimise_uses_dont_cares():
    assert switch.render_cubes(switch.minimise([2], [1, 3], 2), ["A", "TE_B"]) == "TE_B"
    assert switch.render_cubes(switch.minimise([], [], 2), ["A", "B"]) == "0"
    assert switch.render_cubes(switch.minimise([0, 1, 2, 3], [], 2), ["A", "B"]) == "1"


# ----------------------------------------------------------------------------
# Analysis files
# ----------------------------------------------------------------------------
def test_analysis_round_trip(tmp_path, xnor2_2):
    path = tmp_path / "analysis" / "xnor2_2.json"
    switch.write_analysis(xnor2_2, path)
    assert switch.read_analysis(path) == xnor2_2
    assert path.read_text() == json.dumps(seal(xnor2_2), sort_keys=True, indent=1) + "\n"


def test_analysis_imports_no_check():
    command = ("import sys, sortarc.switch; "
               "print(sorted(name for name in sys.modules if name.startswith('sortarc.checks')))")
    run = subprocess.run([sys.executable, "-c", command], capture_output=True, text=True, check=True)
    assert run.stdout.strip() == "[]"


def test_read_missing_analysis_raises(tmp_path):
    with pytest.raises(switch.AnalysisError, match="analysis missing"):
        switch.read_analysis(tmp_path / "absent.json")


def test_read_garbled_analysis_raises(tmp_path):
    path = tmp_path / "garbled.json"
    path.write_text('{"cell": "sky130_fd_sc_hd__inv_1", ')
    with pytest.raises(switch.AnalysisError, match="not valid JSON"):
        switch.read_analysis(path)


def test_read_incomplete_analysis_raises(tmp_path, xnor2_2):
    path = tmp_path / "short.json"
    short = {key: value for key, value in xnor2_2.items() if key != "arcs"}
    write_json(path, seal(short))
    with pytest.raises(switch.AnalysisError, match="lacks arcs"):
        switch.read_analysis(path)


def test_read_bad_truth_raises(tmp_path, xnor2_2):
    path = tmp_path / "truth.json"
    write_json(path, seal({**xnor2_2, "truth": {"Y": "100"}}))
    with pytest.raises(switch.AnalysisError, match="bad truth table for Y"):
        switch.read_analysis(path)
