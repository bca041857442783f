# ============================================================================
# test_max_capacitance.py  Limiting points and the max_capacitance check
# ============================================================================
import shutil
from pathlib import Path

import pytest

from sortarc import kit, switch
from sortarc.checks import harness, max_capacitance, written_liberty
from sortarc.checks.max_capacitance import Point, Result, Run
from sortarc.checks.written_liberty import LibertyReadError
from sortarc.load_limit import LimitPoint, limiting_point

CASES = Path(__file__).parent / "cases" / "max_capacitance"
CORNER = kit.corner("ss_150C_1v60")
CELL = kit.full_name("inv_1")
WRITTEN = "max_capacitance : 0.109761;"

SLEWS = [0.01, 0.5, 1.5]
LOADS = [0.01, 0.1, 0.2]
LIMIT = 1.5

# last row passes the limit at 0.196154 pF, just past 0.1 pF
JUST_PAST = [[0.05, 0.6, 1.2], [0.1, 0.7, 1.3], [0.3, 1.0, 1.52]]
# last row passes half way, at 0.15 pF
HALF_WAY = [[0.05, 0.6, 1.2], [0.1, 0.7, 1.3], [0.3, 1.2, 1.8]]
# middle row passes at 0.15 pF, before the last row at 0.196154 pF
MIDDLE = [[0.05, 0.6, 1.2], [0.1, 1.2, 1.8], [0.3, 1.0, 1.52]]
NEVER = [[0.05, 0.3, 0.6], [0.1, 0.4, 0.7], [0.3, 0.8, 1.4]]


def group(rise, fall, when=None, slews=SLEWS):
    return {"related_pin": "A", "output": "Y", "timing_type": "combinational",
            "timing_sense": "negative_unate", "when": when, "index_1": slews, "index_2": LOADS,
            "cell_rise": rise, "cell_fall": fall, "rise_transition": rise,
            "fall_transition": fall}


# ----------------------------------------------------------------------------
# Limiting point
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("rise, fall, edge", [(JUST_PAST, HALF_WAY, "fall"),
                                              (HALF_WAY, JUST_PAST, "rise")])
def test_edge_that_limits(rise, fall, edge):
    found = limiting_point([group(rise, fall)], LIMIT, "case_cell Y")
    assert (found.edge, found.slew) == (edge, 1.5)
    assert found.load == pytest.approx(0.15, rel=1e-12)


@pytest.mark.parametrize("order", [0, 1])
def test_group_that_limits_in_either_order(order):
    groups = [group(JUST_PAST, NEVER, when="B"), group(HALF_WAY, NEVER, when="!B")]
    if order:
        groups.reverse()
    found = limiting_point(groups, LIMIT, "case_cell Y")
    assert (found.group["when"], found.edge, found.slew) == ("!B", "rise", 1.5)
    assert found.load == pytest.approx(0.15, rel=1e-12)


def test_grid_row_below_the_limit_can_limit():
    found = limiting_point([group(MIDDLE, NEVER)], LIMIT, "case_cell Y")
    assert (found.edge, found.slew) == ("rise", 0.5)
    assert found.load == pytest.approx(0.15, rel=1e-12)


def test_interpolated_limit_row():
    # rows at 1.0 and 2.0 ns average to [0.5, 1.4, 2.2] at the 1.5 ns limit
    slews = [0.01, 1.0, 2.0]
    table = [[0.2, 0.6, 1.0], [0.4, 0.9, 1.4], [0.6, 1.9, 3.0]]
    found = limiting_point([group(NEVER, table, slews=slews)], LIMIT, "case_cell Y")
    assert (found.edge, found.slew) == ("fall", 1.5)
    assert found.load == pytest.approx(0.1125, rel=1e-12)


def test_table_that_never_reaches_the_limit_gives_the_limit_slew():
    found = limiting_point([group(NEVER, NEVER)], LIMIT, "case_cell Y")
    assert (found.edge, found.slew, found.load) == ("rise", 1.5, 0.2)


# ----------------------------------------------------------------------------
# Bounds and the worst state
# ----------------------------------------------------------------------------
def test_transition_bound_five_percent_of_the_limit():
    assert max_capacitance.transition_agrees(1.5 * 1.049, 1.5)
    assert max_capacitance.transition_agrees(1.5 * 0.951, 1.5)
    assert not max_capacitance.transition_agrees(1.5 * 1.051, 1.5)
    assert not max_capacitance.transition_agrees(1.5 * 0.949, 1.5)
    assert not max_capacitance.transition_agrees(float("nan"), 1.5)


def record(transition):
    return {"points": [{"in_edge": "fall", "out_edge": "rise", "transition": transition},
                       {"in_edge": "rise", "out_edge": "fall", "transition": 9.0}]}


@pytest.mark.parametrize("order", [0, 1])
def test_largest_state_transition_in_either_order(order):
    point = Point("Y", LIMIT, 0.15, LimitPoint(group(HALF_WAY, NEVER), "rise", 1.5, 0.15, LIMIT))
    runs = [Run(None, {"B": 0}, "fall"), Run(None, {"B": 1}, "fall")]
    records = [record(1.40), record(1.52)]
    if order:
        runs.reverse()
        records.reverse()
    result = max_capacitance.evaluate([(point, runs)], records)[0]
    assert (result.side, result.simulated) == ({"B": 1}, 1.52)
    assert result.passed


def test_rule_must_give_back_the_written_value():
    found = LimitPoint(group(HALF_WAY, NEVER), "rise", 1.5, 0.15, LIMIT)
    assert Point("Y", LIMIT, 0.150001, found).rule_agrees
    assert not Point("Y", LIMIT, 0.1502, found).rule_agrees
    assert not Result(Point("Y", LIMIT, 0.1502, found), {}, 1.5).passed


# ----------------------------------------------------------------------------
# Written Liberty of inv_1
# ----------------------------------------------------------------------------
@pytest.fixture(scope="module")
def analysis():
    return switch.analyse(CELL)


def write_build(folder: Path, analysis: dict, text: str | None) -> Path:
    build = folder / "build"
    switch.write_analysis(analysis, build / "analysis" / f"{CELL}.json")
    if text is not None:
        path = written_liberty.liberty_path(build, CORNER.name)
        path.parent.mkdir(parents=True)
        path.write_text(text)
    return build


def case_text() -> str:
    text = (CASES / "inv_1.ss_150C_1v60.lib").read_text()
    assert text.count(WRITTEN) == 1
    return text


def test_missing_max_capacitance_fails(tmp_path, analysis):
    build = write_build(tmp_path, analysis, case_text().replace(WRITTEN, ""))
    with pytest.raises(LibertyReadError, match="0 'max_capacitance' attributes"):
        max_capacitance.plan_cell(analysis, CORNER, written_liberty.liberty_path(build, CORNER.name))


def test_missing_header_limit_fails(tmp_path, analysis):
    text = case_text().replace("default_max_transition : 1.5;", "")
    build = write_build(tmp_path, analysis, text)
    with pytest.raises(LibertyReadError, match="0 'default_max_transition' attributes"):
        max_capacitance.plan_cell(analysis, CORNER, written_liberty.liberty_path(build, CORNER.name))


def test_missing_liberty_fails_the_command(tmp_path, analysis):
    build = write_build(tmp_path, analysis, None)
    assert max_capacitance.main(["--build", str(build), "--corner", CORNER.name, "inv_1"]) == 1
    report = harness.report_path(build, "max_capacitance", CORNER.name).read_text()
    assert "written Liberty missing" in report


def test_the_named_library_is_read(tmp_path, analysis):
    build = write_build(tmp_path, analysis, case_text())
    # the written library is sortarc__CORNER.lib, so another name finds none
    assert max_capacitance.main(["--build", str(build), "--library", "sortarc_extracted",
                                 "--corner", CORNER.name, "inv_1"]) == 1
    report = harness.report_path(build, "max_capacitance", CORNER.name).read_text()
    assert f"sortarc_extracted__{CORNER.name}.lib" in report
    assert "written Liberty missing" in report


@pytest.mark.parametrize("words, message", [
    (["--library"], "--library needs exactly one value"),
    (["--library", "a", "--library", "b"], "--library needs exactly one value"),
    (["--library", "a/b"], "library name 'a/b' is not a plain name"),
    (["-j", "0"], "deck count 0 is not positive"),
    (["-j", "two"], "deck count 'two' is not a whole number"),
])
def test_garbled_options_fail_the_command(words, message, capsys):
    assert max_capacitance.main(["--corner", CORNER.name, "inv_1"] + words) == 1
    assert message in capsys.readouterr().out


def test_inv_1_simulated_at_its_max_capacitance(tmp_path, analysis):
    build = write_build(tmp_path, analysis, case_text())
    path = written_liberty.liberty_path(build, CORNER.name)
    result, = max_capacitance.check_cell(analysis, CORNER, path, build)
    found = result.point.found
    assert (result.point.output, found.edge, found.slew) == ("Y", "rise", 1.5)
    assert result.point.written == 0.109761
    assert result.passed, max_capacitance.result_line(CELL, result)

    # twice the load must miss on the simulated transition itself
    doubled = write_build(tmp_path / "doubled", analysis,
                          case_text().replace(WRITTEN, "max_capacitance : 0.219522;"))
    result, = max_capacitance.check_cell(analysis, CORNER,
                                         written_liberty.liberty_path(doubled, CORNER.name), doubled)
    assert not result.transition_passed
    assert not result.passed
    assert result.error > 0.5


def test_point_at_the_last_grid_load_is_marked():
    capped = Point("Y", LIMIT, 0.2, limiting_point([group(NEVER, NEVER)], LIMIT, "case_cell Y"))
    assert capped.at_last_load
    assert capped.table_transition == pytest.approx(1.4, rel=1e-12)
    inside = Point("Y", LIMIT, 0.15, limiting_point([group(HALF_WAY, NEVER)], LIMIT, "case"))
    assert not inside.at_last_load
    assert inside.table_transition == pytest.approx(1.5, rel=1e-12)


# ----------------------------------------------------------------------------
# Outputs held at the last grid load
# ----------------------------------------------------------------------------
# never reach the limit; the second is largest at the last load in its middle row
NEVER_LOW = [[0.05, 0.3, 0.6], [0.1, 0.4, 0.7], [0.3, 0.8, 1.1]]
NEVER_MIDDLE = [[0.05, 0.3, 0.6], [0.1, 0.9, 1.3], [0.3, 0.8, 1.25]]
NEVER_NEAR = [[0.05, 0.3, 0.6], [0.1, 0.4, 0.7], [0.3, 0.8, 1.45]]


@pytest.mark.parametrize("order", [0, 1])
def test_capped_point_is_the_largest_transition_at_the_last_load(order):
    groups = [group(NEVER_LOW, NEVER_LOW, when="B"), group(NEVER_LOW, NEVER_MIDDLE, when="!B")]
    if order:
        groups.reverse()
    found = limiting_point(groups, LIMIT, "case_cell Y")
    assert (found.group["when"], found.edge, found.slew) == ("!B", "fall", 0.5)
    assert found.load == LOADS[-1]
    assert found.transition == pytest.approx(1.3, rel=1e-12)


def test_capped_output_within_the_limit_and_its_table():
    capped = Point("Y", LIMIT, 0.2,
                   limiting_point([group(NEVER_LOW, NEVER_MIDDLE)], LIMIT, "case_cell Y"))
    assert capped.at_last_load
    assert Result(capped, {}, 1.3 * 1.049).passed
    assert Result(capped, {}, 1.3 * 0.951).passed
    assert not Result(capped, {}, 1.3 * 1.051).passed
    assert not Result(capped, {}, 1.3 * 0.949).passed
    assert Result(capped, {}, 1.25).error == pytest.approx(1.25 / 1.3 - 1, rel=1e-12)

    # within 5% of its table but past the limit
    near = Point("Y", LIMIT, 0.2, limiting_point([group(NEVER_LOW, NEVER_NEAR)], LIMIT, "case"))
    assert Result(near, {}, 1.49).passed
    assert not Result(near, {}, 1.501).passed


# ----------------------------------------------------------------------------
# Records edited in the cache
# ----------------------------------------------------------------------------
def test_edited_cache_record_fails_in_one_line(tmp_path, analysis, capsys):
    build = write_build(tmp_path, analysis, case_text())
    arguments = ["--build", str(build), "--corner", CORNER.name, "inv_1"]
    report = harness.report_path(build, "max_capacitance", CORNER.name)
    assert max_capacitance.main(arguments) == 0
    assert "| pass |" in report.read_text()

    records = sorted((build / "cache").rglob("*.json"))
    assert records, f"no cache record under {build / 'cache'}"
    edited = records[0]
    edited.write_text(edited.read_text().replace('"delay"', '"delay_edited"', 1)
                      .replace("e-", "e+", 1))
    capsys.readouterr()
    assert max_capacitance.main(arguments) == 1
    out = capsys.readouterr().out
    lines = [line for line in out.splitlines()
             if line.startswith("max-capacitance:") and "does not match its SHA-256" in line]
    assert len(lines) == 1 and str(edited) in lines[0], out
    assert "Traceback" not in out
    assert "| pass |" not in report.read_text()
    assert "could not be checked" in report.read_text()
