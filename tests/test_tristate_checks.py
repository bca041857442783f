# ============================================================================
# test_tristate_checks.py  Three-state disable and output capacitance checks
# ============================================================================
import copy
import json
from pathlib import Path

import pytest

from sortarc import header, kit, liberty, switch
from sortarc.characterise import read_records, records_path, write_records
from sortarc.checks import batch, harness, tristate, tristate_cap, tristate_disable, written_liberty
from sortarc.checks.batch import BatchError
from sortarc.checks.tristate import TristateError
from sortarc.checks.written_liberty import LibertyReadError
from sortarc.pending import PendingError, listed_misses
from sortarc.spice.decks import spice_number

CASES = Path(__file__).parent / "cases" / "tristate"
CELL = kit.full_name("ebufn_8")
CORNER = kit.corner("tt_100C_1v80")
MIDDLE_SLEW = 0.122474
FF = 1e-3


@pytest.fixture(scope="module")
def analysis():
    return switch.analyse(CELL)


def model(disable: dict, z_caps=(0.0097, 0.0098, 0.0096)) -> dict:
    """The case model with middle-slew disable values {table: ns} in every group."""
    body = json.loads((CASES / "ebufn_8_model.json").read_text())
    z_pin = body["pins"]["Z"]
    z_pin["capacitance"], z_pin["rise_capacitance"], z_pin["fall_capacitance"] = z_caps
    for timing in body["timing"]:
        if timing["timing_type"] != "three_state_disable":
            continue
        tables = {None: ("cell_rise", "cell_fall"), "!A": ("cell_rise",), "A": ("cell_fall",)}
        for kind in tables[timing["when"]]:
            timing[kind][1] = [disable[kind]] * len(timing["index_2"])
    return body


def write_build(folder: Path, analysis: dict, cell_model: dict | None) -> Path:
    build = folder / "build"
    switch.write_analysis(analysis, build / "analysis" / f"{CELL}.json")
    if cell_model is not None:
        kit_header = header.read_kit_header(kit.grid_liberty(CORNER.name))
        liberty.write_cell_library(written_liberty.liberty_path(build, CORNER.name), kit_header,
                                   CORNER, cell_model, "test_tristate_checks")
    return build


# ----------------------------------------------------------------------------
# Bounds
# ----------------------------------------------------------------------------
def test_delay_bound_five_percent():
    assert harness.delay_agrees(0.1049, 0.100)
    assert harness.delay_agrees(0.0951, 0.100)
    assert not harness.delay_agrees(0.1051, 0.100)
    assert not harness.delay_agrees(0.0949, 0.100)


def test_delay_bound_two_picosecond_floor():
    # 5% of 20 ps is 1 ps, so the 2 ps floor applies
    assert harness.delay_agrees(0.0219, 0.020)
    assert harness.delay_agrees(0.0181, 0.020)
    assert not harness.delay_agrees(0.0221, 0.020)
    assert not harness.delay_agrees(0.0179, 0.020)
    assert not harness.delay_agrees(float("nan"), 0.020)


def test_capacitance_bound_five_percent():
    assert harness.capacitance_agrees(0.01049, 0.010)
    assert harness.capacitance_agrees(0.00951, 0.010)
    assert not harness.capacitance_agrees(0.01051, 0.010)
    assert not harness.capacitance_agrees(0.00949, 0.010)


# ----------------------------------------------------------------------------
# States from the analysis
# ----------------------------------------------------------------------------
def test_disable_states_of_ebufn_8(analysis):
    states = tristate.disable_states(analysis, "Z")
    assert [(s.label, s.edge, s.table, s.when) for s in states] == [
        ("A=0", "rise", "cell_rise", "!A"), ("A=1", "rise", "cell_fall", "A")]
    assert tristate.floating_states(analysis, "Z") == [{"A": 0, "TE_B": 1}, {"A": 1, "TE_B": 1}]


def test_disabling_edge_comes_from_the_truth_table(analysis):
    # an enable that is active high disables on a falling edge
    flipped = copy.deepcopy(analysis)
    flipped["truth"]["Z"] = "ZZ01"
    with pytest.raises(TristateError, match="disables on a fall of TE_B, but the state's "
                                            "sense is positive_unate"):
        tristate.disable_states(flipped, "Z")
    for arc in flipped["arcs"]:
        if arc["timing_type"] == "three_state_disable":
            for state in arc["states"]:
                state["sense"] = "negative_unate"
    assert {s.edge for s in tristate.disable_states(flipped, "Z")} == {"fall"}


def test_cell_without_three_state_output_is_an_error():
    with pytest.raises(TristateError, match="no three-state output"):
        tristate.three_state_outputs(switch.analyse(kit.full_name("inv_1")))


# ----------------------------------------------------------------------------
# Printed results
# ----------------------------------------------------------------------------
GOOD_MEAS = """\
edge_time           =  1.520615e-10
initial_current     =  -1.113153e-03
final_current       =  6.603905e-08
release_time        =  2.386511e-10
"""


def test_measurements_are_read_once_each():
    found = batch.measurements(GOOD_MEAS, tristate_disable.MEASUREMENTS)
    assert found["release_time"] == 2.386511e-10


@pytest.mark.parametrize("garbled, message", [
    (GOOD_MEAS + "release_time        =  1.0e-10\n", "printed twice"),
    (GOOD_MEAS.replace("2.386511e-10", "2.38x511e-10"), "not a number"),
    (GOOD_MEAS.replace("=  2.386511e-10", "=  nan"), "not finite"),
    (GOOD_MEAS.replace("release_time        =  2.386511e-10",
                       "release_time        =  2.386511e-10 s"), "unparsed line"),
    (GOOD_MEAS.replace("release_time        =  2.386511e-10\n",
                       " meas tran release_time when i(vhold)=-1.1e-04 rise=last failed!\n"),
     "failed"),
    (GOOD_MEAS.replace("final_current", "finalcurrent"), "no result printed for final_current"),
])
def test_garbled_measurements_fail(garbled, message):
    with pytest.raises(BatchError, match=message):
        batch.measurements(garbled, tristate_disable.MEASUREMENTS)


def test_current_that_does_not_fit_the_state_fails(analysis):
    low, high = tristate.disable_states(analysis, "Z")
    assert tristate_disable.read_deck_output(GOOD_MEAS, low)["delay"] == pytest.approx(0.0865896)
    with pytest.raises(TristateError, match="does not drive Z toward 1"):
        tristate_disable.read_deck_output(GOOD_MEAS, high)
    unsettled = GOOD_MEAS.replace("6.603905e-08", "-2.0e-05")
    with pytest.raises(TristateError, match="more than 1%"):
        tristate_disable.read_deck_output(unsettled, low)


# ----------------------------------------------------------------------------
# Disable check
# ----------------------------------------------------------------------------
@pytest.fixture(scope="module")
def deck_results(analysis, tmp_path_factory):
    """Standalone deck of each disable state at the middle slew, run once."""
    folder = tmp_path_factory.mktemp("disable")
    thresholds = header.read_kit_header(kit.grid_liberty(CORNER.name)).thresholds()
    return {state.table: tristate_disable.measure(analysis, state, CORNER, thresholds,
                                                  MIDDLE_SLEW, folder / state.table)
            for state in tristate.disable_states(analysis, "Z")}


@pytest.fixture
def cached_decks(monkeypatch, deck_results):
    monkeypatch.setattr(tristate_disable, "measure_points",
                        lambda analysis, points, *rest: [deck_results[state.table]
                                                         for state, _ in points])


def deck_delays(deck_results) -> dict:
    return {table: result["delay"] for table, result in deck_results.items()}


def test_disable_deck_own_result_passes(tmp_path, analysis, deck_results, capsys):
    assert deck_results["cell_rise"]["delay"] == pytest.approx(0.0866, abs=0.002)
    assert deck_results["cell_fall"]["delay"] == pytest.approx(0.0310, abs=0.002)
    build = write_build(tmp_path, analysis, model(deck_delays(deck_results)))
    status = tristate_disable.main(["--build", str(build), "--corner", CORNER.name, "ebufn_8"])
    output = capsys.readouterr().out
    assert status == 0, output
    assert output.count(" pass\n") == 4
    report = harness.report_path(build, "tristate_disable", CORNER.name).read_text()
    assert report.startswith("# Three-state disable check at tt_100C_1v80")
    assert "--corner tt_100C_1v80 ebufn_8`" in report


def test_disable_deck_of_both_points_gives_each_its_own_result(tmp_path, analysis,
                                                               deck_results):
    thresholds = header.read_kit_header(kit.grid_liberty(CORNER.name)).thresholds()
    states = tristate.disable_states(analysis, "Z")
    for order in (states, states[::-1]):
        found = tristate_disable.measure_points(analysis, [(state, MIDDLE_SLEW) for state in order],
                                                CORNER, thresholds, tmp_path / order[0].table)
        assert found == [deck_results[state.table] for state in order]


def test_failing_disable_point_is_named(tmp_path, analysis):
    thresholds = header.read_kit_header(kit.grid_liberty(CORNER.name)).thresholds()
    low, high = tristate.disable_states(analysis, "Z")
    # a falling TE_B enables the driver, so the current never falls away
    wrong = tristate.DisableState("Z", "TE_B", {"A": 1}, "fall", 1, "")
    with pytest.raises(TristateError, match=r"point TE_B->Z at A=1 slew 122\.5 ps: "):
        tristate_disable.measure_points(analysis, [(low, MIDDLE_SLEW), (wrong, MIDDLE_SLEW)],
                                        CORNER, thresholds, tmp_path)


SECTIONS = f"section A0_slew_0.1\n{GOOD_MEAS}section A1_slew_0.1\n{GOOD_MEAS}"


@pytest.mark.parametrize("garbled, message", [
    (SECTIONS.replace("section A1_slew_0.1\n", "release_time = 1.0e-10\nsection A1_slew_0.1\n"),
     "release_time is printed twice"),
    (SECTIONS.replace("section A1_slew_0.1", "section A2_slew_0.1"), "unparsed line"),
    (SECTIONS.replace("section A1_slew_0.1", "section"), "unparsed line"),
    (SECTIONS.split("section A1")[0], "no results printed for point A1_slew_0.1"),
    (SECTIONS + "section A0_slew_0.1\n", "point A0_slew_0.1 is printed twice"),
    ("section A1_slew_0.1\n" + GOOD_MEAS + "section A0_slew_0.1\n" + GOOD_MEAS,
     "in the order A1_slew_0.1, A0_slew_0.1"),
])
def test_garbled_sections_fail(garbled, message):
    names = ["A0_slew_0.1", "A1_slew_0.1"]
    assert list(batch.sections(SECTIONS, names)) == names
    with pytest.raises(BatchError, match=message):
        found = batch.sections(garbled, names)
        for name in names:
            batch.measurements(found[name], tristate_disable.MEASUREMENTS)


def test_failed_run_names_the_first_point_without_results(tmp_path, analysis, monkeypatch):
    thresholds = header.read_kit_header(kit.grid_liberty(CORNER.name)).thresholds()
    low, high = tristate.disable_states(analysis, "Z")
    printed = (f"section {tristate_disable.point_name(low, MIDDLE_SLEW)}\n{GOOD_MEAS}"
               f"section {tristate_disable.point_name(high, MIDDLE_SLEW)}\n")

    def failed_run(text, folder):
        raise BatchError("ngspice failed on deck.sp (status 1):\ntimestep too small", printed)

    monkeypatch.setattr(batch, "run_deck", failed_run)
    with pytest.raises(TristateError, match="timestep too small \\(the first point without "
                                            "its results is TE_B->Z at A=1 slew 122.5 ps\\)"):
        tristate_disable.measure_points(analysis, [(low, MIDDLE_SLEW), (high, MIDDLE_SLEW)],
                                        CORNER, thresholds, tmp_path)


def run_disable(tmp_path, analysis, cell_model):
    build = write_build(tmp_path, analysis, cell_model)
    return tristate_disable.check_cell(analysis, CORNER, written_liberty.liberty_path(build, CORNER.name),
                                       tmp_path / "run")


def test_doubled_disable_value_fails(tmp_path, analysis, deck_results, cached_decks):
    doubled = {table: 2 * value for table, value in deck_delays(deck_results).items()}
    results = run_disable(tmp_path, analysis, model(doubled))
    assert len(results) == 4 and not any(result.passed for result in results)


def test_swapped_disable_tables_fail(tmp_path, analysis, deck_results, cached_decks):
    delays = deck_delays(deck_results)
    swapped = {"cell_rise": delays["cell_fall"], "cell_fall": delays["cell_rise"]}
    results = run_disable(tmp_path, analysis, model(swapped))
    assert not any(result.passed for result in results)


def test_missing_liberty_fails(tmp_path, analysis, capsys):
    build = write_build(tmp_path, analysis, None)
    assert tristate_disable.main(["--build", str(build), "--corner", CORNER.name, "ebufn_8"]) == 1
    assert "written Liberty missing" in capsys.readouterr().out


def test_liberty_in_other_units_fails(tmp_path, analysis):
    build = write_build(tmp_path, analysis, model({"cell_rise": 0.1, "cell_fall": 0.03}))
    path = written_liberty.liberty_path(build, CORNER.name)
    path.write_text(path.read_text().replace('time_unit : "1ns"', 'time_unit : "1ps"'))
    with pytest.raises(LibertyReadError, match="units '1ps'"):
        written_liberty.read_cell(path, CELL)

def test_missing_disable_group_fails(tmp_path, analysis, deck_results, cached_decks):
    cell_model = model(deck_delays(deck_results))
    cell_model["timing"] = [timing for timing in cell_model["timing"]
                            if timing["timing_type"] != "three_state_disable" or timing["when"]]
    with pytest.raises(TristateError, match="0 three_state_disable groups from TE_B without when"):
        run_disable(tmp_path, analysis, cell_model)


@pytest.mark.parametrize("change, message", [
    (lambda body: body.update(cell=kit.full_name("ebufn_4")),
     "cell sky130_fd_sc_hd__ebufn_8 appears 0 times"),
    (lambda body: body["timing"][4].update(when="A&!TE_B"),
     "when 'A&!TE_B' names no disable state"),
])
def test_missing_cell_or_state_fails(tmp_path, analysis, deck_results, cached_decks, change,
                                     message):
    cell_model = model(deck_delays(deck_results))
    change(cell_model)
    with pytest.raises(harness.CheckError, match=message):
        run_disable(tmp_path, analysis, cell_model)


def test_table_not_flat_along_load_fails(tmp_path, analysis, deck_results, cached_decks):
    cell_model = model(deck_delays(deck_results))
    cell_model["timing"][2]["cell_fall"][2] = [0.07, 0.0701]
    with pytest.raises(TristateError, match="cell_fall is not flat along the load axis at "
                                            "slew 1.5 ns"):
        run_disable(tmp_path, analysis, cell_model)


def test_no_three_state_output_fails_the_command(tmp_path, capsys):
    build = tmp_path / "build"
    inverter = kit.full_name("inv_1")
    switch.write_analysis(switch.analyse(inverter), build / "analysis" / f"{inverter}.json")
    assert tristate_disable.main(["--build", str(build), "--corner", CORNER.name, "inv_1"]) == 1
    assert "inv_1 has no three-state output" in capsys.readouterr().out


# ----------------------------------------------------------------------------
# Capacitance check
# ----------------------------------------------------------------------------
def test_integral_of_constant_capacitance():
    biases = tristate_cap.bias_points(1.8)
    assert len(biases) == 13 and biases[0] == 0 and biases[-1] == pytest.approx(1.8)
    assert tristate_cap.swing_mean(biases, [0.0105] * 13) == pytest.approx(0.0105, rel=1e-12)
    # a line integrates to its value at mid swing
    line = [0.010 + 0.002 * bias for bias in biases]
    assert tristate_cap.swing_mean(biases, line) == pytest.approx(0.010 + 0.002 * 0.9)
    with pytest.raises(TristateError):
        tristate_cap.swing_mean(biases, [0.0105] * 12)


def test_garbled_ac_output_fails():
    words = [spice_number(bias) for bias in tristate_cap.bias_points(1.8)]
    good = "".join(f"point {word} capacitance 1.1E-14 1.0E-14 1.0E-14\n" for word in words)
    assert tristate_cap.read_deck_output(good, 1.8)[tristate_cap.FREQUENCY][0] == \
        pytest.approx(0.010)
    for garbled, message in [
        (good.replace(f"point {words[3]} ", "point 0.44 "), "unparsed"),
        (good.replace("1.0E-14 1.0E-14\n", "1.0E-14\n", 1), "unparsed"),
        (good + f"point {words[5]} capacitance 1E-14 1E-14 1E-14\n", "printed twice"),
        (good.replace(f"point {words[7]} capacitance", f"pointx {words[7]} capacitance"),
         f"no point line for {words[7]}"),
    ]:
        with pytest.raises(BatchError, match=message):
            tristate_cap.read_deck_output(garbled, 1.8)
    with pytest.raises(TristateError, match="not positive"):
        tristate_cap.read_deck_output(good.replace("1.1E-14", "-1.1E-14", 1), 1.8)


@pytest.fixture(scope="module")
def curves(analysis, tmp_path_factory):
    folder = tmp_path_factory.mktemp("ac")
    return [tristate_cap.measure(analysis, "Z", state, CORNER, folder / str(state["A"]))
            for state in tristate.floating_states(analysis, "Z")]


def test_ac_deck_of_both_states_gives_each_its_own_curve(tmp_path, analysis, curves):
    states = tristate.floating_states(analysis, "Z")
    for order in (states, states[::-1]):
        found = tristate_cap.measure_states(analysis, "Z", order, CORNER,
                                            tmp_path / tristate.folder_name(order[0]))
        own = {tristate.folder_name(curve.state): curve for curve in curves}
        assert [(curve.state, curve.capacitances) for curve in found] == \
            [(state, own[tristate.folder_name(state)].capacitances) for state in order]


def test_ac_state_without_its_rows_is_named(tmp_path, analysis, monkeypatch):
    words = [spice_number(bias) for bias in tristate_cap.bias_points(CORNER.vdd)]
    rows = "".join(f"point {word} capacitance 1.1E-14 1.0E-14 1.0E-14\n" for word in words)
    printed = f"section A0_TE_B1\n{rows}section A1_TE_B1\n{rows[:-60]}\n"
    monkeypatch.setattr(batch, "run_deck", lambda text, folder: printed)
    with pytest.raises(TristateError, match="state A=1 TE_B=1: unparsed line"):
        tristate_cap.measure_states(analysis, "Z", tristate.floating_states(analysis, "Z"),
                                    CORNER, tmp_path)


def test_ac_integrals_of_ebufn_8_near_the_trial(curves):
    # trial: 10.86 fF at A=0 and 13.49 fF at A=1
    low, high = (curve.integral() for curve in curves)
    assert 9.5 * FF < low < 12.0 * FF
    assert 12.0 * FF < high < 15.0 * FF


def output_cap_records(curves, scale=1.0) -> list[dict]:
    return [{"kind": "output_cap", "cell": CELL, "corner": CORNER.name, "pin": "Z",
             "side": dict(curve.state), "rise_capacitance": curve.integral() * scale,
             "fall_capacitance": curve.integral()} for curve in curves]


def test_records_at_the_ac_integral_pass_and_doubled_fail(tmp_path, curves):
    path = tmp_path / "records.json"
    write_records(path, CELL, CORNER.name, output_cap_records(curves))
    comparisons = tristate_cap.record_comparisons(read_records(path), curves)
    assert len(comparisons) == 4 and all(item.passed for item in comparisons)

    doubled = tristate_cap.record_comparisons(output_cap_records(curves, 2.0), curves)
    assert [item.passed for item in doubled] == [False, True, False, True]


def test_missing_record_fails(curves):
    with pytest.raises(TristateError, match="0 output_cap records for Z at A=1 TE_B=1"):
        tristate_cap.record_comparisons(output_cap_records(curves)[:1], curves)


def test_liberty_takes_the_largest_state_in_either_order(tmp_path, analysis, curves):
    largest = max(curve.integral() for curve in curves)
    build = write_build(tmp_path, analysis, model({"cell_rise": 0.1, "cell_fall": 0.03},
                                                  (largest, largest, largest)))
    cell_group = written_liberty.read_cell(written_liberty.liberty_path(build, CORNER.name), CELL)
    for order in (curves, curves[::-1]):
        comparisons = tristate_cap.liberty_comparisons(cell_group, order)
        assert [item.name for item in comparisons] == list(tristate_cap.LIBERTY_KEYS)
        assert all(item.passed and item.state == "A=1 TE_B=1" for item in comparisons)


def test_doubled_liberty_capacitance_fails(tmp_path, analysis, curves):
    largest = max(curve.integral() for curve in curves)
    build = write_build(tmp_path, analysis, model({"cell_rise": 0.1, "cell_fall": 0.03},
                                                  (largest, 2 * largest, largest)))
    cell_group = written_liberty.read_cell(written_liberty.liberty_path(build, CORNER.name), CELL)
    comparisons = tristate_cap.liberty_comparisons(cell_group, curves)
    assert [item.passed for item in comparisons] == [False, True, True]


def test_cap_command_passes_and_fails_without_records(tmp_path, analysis, curves, capsys):
    largest = max(curve.integral() for curve in curves)
    build = write_build(tmp_path, analysis, model({"cell_rise": 0.1, "cell_fall": 0.03},
                                                  (largest, largest, largest)))
    pending = tmp_path / "pending"
    pending.write_text("# no rows\n")
    arguments = ["--build", str(build), "--corner", CORNER.name, "--pending", str(pending),
                 "ebufn_8"]
    assert tristate_cap.main(arguments) == 1
    assert "measurement records missing" in capsys.readouterr().out

    write_records(records_path(build, CORNER.name, CELL), CELL, CORNER.name,
                  output_cap_records(curves))
    status = tristate_cap.main(arguments)
    output = capsys.readouterr().out
    assert status == 0, output
    assert output.count(" pass\n") == 7
    assert "# Three-state output capacitance check at tt_100C_1v80" in output



# ----------------------------------------------------------------------------
# Listed misses
# ----------------------------------------------------------------------------
LOW_FALL = "ebufn_8/Z/records/fall_capacitance/A=1,TE_B=1/tt_100C_1v80"


def cap_run(tmp_path, analysis, curves, rows: str, fall_scale: float) -> tuple[int, str]:
    """The capacitance command with the A=1 record's fall scaled, against a list of rows."""
    largest = max(curve.integral() for curve in curves)
    build = write_build(tmp_path, analysis, model({"cell_rise": 0.1, "cell_fall": 0.03},
                                                  (largest, largest, largest)))
    records = output_cap_records(curves)
    records[1]["fall_capacitance"] *= fall_scale
    write_records(records_path(build, CORNER.name, CELL), CELL, CORNER.name, records)
    pending = tmp_path / "pending"
    pending.write_text(rows)
    return tristate_cap.main(["--build", str(build), "--corner", CORNER.name,
                              "--pending", str(pending), "ebufn_8"]), str(pending)


def test_listed_miss_does_not_fail(tmp_path, analysis, curves, capsys):
    status, pending = cap_run(tmp_path, analysis, curves,
                              f"miss:check:three-state-capacitance:{LOW_FALL}  6% low\n", 0.94)
    output = capsys.readouterr().out
    assert status == 0, output
    assert f"{LOW_FALL} misses and is listed in {pending}" in output


def test_unlisted_miss_fails(tmp_path, analysis, curves, capsys):
    other = LOW_FALL.replace("tt_100C_1v80", "ss_125C_1v60")
    status, _ = cap_run(tmp_path, analysis, curves,
                        f"miss:check:three-state-capacitance:{other}  at another corner\n", 0.94)
    output = capsys.readouterr().out
    assert status == 1
    assert f"{LOW_FALL} misses and is not listed" in output


def test_listed_item_that_passes_fails(tmp_path, analysis, curves, capsys):
    status, _ = cap_run(tmp_path, analysis, curves,
                        f"miss:check:three-state-capacitance:{LOW_FALL}  6% low\n", 0.96)
    assert status == 1
    assert "does not miss; remove its row" in capsys.readouterr().out


@pytest.mark.parametrize("rows, match", [
    ("miss:check:three-state-capacitance:{item}\n", "needs an item and a reason"),
    ("miss:check:three-state-capacitance:  no item\n", "needs an item and a reason"),
    ("miss:check:three-state-capacitance:{item}  a\nmiss:check:three-state-capacitance:{item}  b\n",
     "listed twice"),
])
def test_garbled_miss_rows_fail(tmp_path, rows, match):
    path = tmp_path / "pending"
    path.write_text(rows.format(item=LOW_FALL))
    with pytest.raises(PendingError, match=match):
        listed_misses(path, "three-state-capacitance")


def test_missing_miss_list_fails(tmp_path):
    with pytest.raises(PendingError, match="open-item list missing"):
        listed_misses(tmp_path / "none", "three-state-capacitance")
