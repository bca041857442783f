# ============================================================================
# test_compare_records.py  Records of two builds held to each other
# ============================================================================
import copy
import json
import math

import pytest

from sortarc import compare_records
from sortarc.characterise import records_path, write_records
from sortarc.compare_records import compare_builds

CELL   = "sky130_fd_sc_hd__ebufn_8"
CORNER = "tt_100C_1v80"
RUN    = {"cpu_s": 1.5, "parse_cpu_s": 0.2, "transient_cpu_s": 1.2, "transients": 4}


def point(slew, load, in_edge, out_edge, delay, transition):
    return {"slew": slew, "load": load, "in_edge": in_edge, "out_edge": out_edge,
            "delay": delay, "transition": transition, "tstop": 0.4, "doublings": 0}


def cell_records() -> list[dict]:
    named = {"cell": CELL, "corner": CORNER, "run": RUN}
    return [
        {**named, "kind": "arc", "related_pin": "A", "output": "Z", "side": {"TE_B": 0},
         "points": [point(0.01, 0.0005, "rise", "rise", 0.1, 0.05),
                    point(0.01, 0.0005, "fall", "fall", 0.01, 0.02),
                    point(0.05, 0.0005, "rise", "rise", 0.2, 0.06)],
         "step_check": {"delay": 0.15, "delay_half_step": 0.15, "in_edge": "rise",
                        "load": 0.006, "slew": 0.12}},
        {**named, "kind": "tristate_enable", "related_pin": "TE_B", "output": "Z",
         "side": {"A": 0}, "points": [point(0.01, 0.0101671, "fall", "fall", 0.094, 0.028)]},
        {**named, "kind": "tristate_disable", "related_pin": "TE_B", "output": "Z",
         "side": {"A": 0}, "load": 0.0101671,
         "points": [{"slew": 0.01, "in_edge": "rise", "out_edge": "rise", "delay": 0.049,
                     "current_initial": -1.1, "current_final": 0.0015, "tstop": 0.37,
                     "doublings": 0}]},
        {**named, "kind": "pin_cap", "pin": "A", "side": {"TE_B": 0},
         "rise_capacitance": 0.002, "fall_capacitance": 0.0021},
        {**named, "kind": "output_cap", "pin": "Z", "side": {"A": 0, "TE_B": 1},
         "rise_capacitance": 0.0103, "fall_capacitance": 0.011},
    ]


def write_build(build, records, cell=CELL, extracted=False):
    root = build / "extracted" if extracted else build
    path = records_path(root, CORNER, cell)
    write_records(path, cell, CORNER, records)
    return path


@pytest.fixture
def builds(tmp_path):
    old, new = tmp_path / "old", tmp_path / "new"
    for build in (old, new):
        write_build(build, cell_records())
        write_build(build, cell_records(), extracted=True)
    return old, new


def changed(build, change, extracted=False):
    """Rewrite one file of `build`, sealed, with `change` applied to its records."""
    records = copy.deepcopy(cell_records())
    change(records)
    return write_build(build, records, extracted=extracted)


def failures_of(old, new) -> list[str]:
    comparison = compare_builds(old, new)
    assert comparison.passed == (not comparison.failures)
    return comparison.failures


# ----------------------------------------------------------------------------
# Equal records
# ----------------------------------------------------------------------------
def test_equal_records_pass(builds, capsys):
    old, new = builds
    assert compare_records.main([str(old), str(new)]) == 0
    printed = capsys.readouterr().out
    assert printed.splitlines()[-1] == "compare-records: PASS, 26 values compared, 0 failures"
    assert "| delay | 10 | 0 |" in printed
    assert "| transition | 8 | 0 |" in printed
    assert "| rise_capacitance | 4 | 0 |" in printed


def test_skipped_fields_may_change(builds):
    old, new = builds

    def change(records):
        records[0]["run"] = {"cpu_s": 9.0}
        records[0]["step_check"]["delay"] = 0.3
        records[0]["points"][0].update(tstop=0.8, stopped=0.3, doublings=2)
        records[2]["points"][0].update(current_initial=-1.0, current_final=0.002)

    changed(new, change)
    assert failures_of(old, new) == []


# ----------------------------------------------------------------------------
# Bounds
# ----------------------------------------------------------------------------
# (record, point or None, quantity, old value, new value, passes)
BOUND_CASES = [
    # 0.5% of 100 ps is 0.5 ps, above the floor
    (0, 0, "delay", 0.1, 0.1 * 1.0051, False),
    (0, 0, "delay", 0.1, 0.1 * 1.0049, True),
    (0, 0, "delay", 0.1, 0.1 * 0.9949, False),
    (0, 0, "transition", 0.05, 0.05 * 1.0051, False),
    (0, 0, "transition", 0.05, 0.05 * 0.9951, True),
    # 0.5% of 10 ps is 0.05 ps, so the 0.2 ps floor holds
    (0, 1, "delay", 0.01, 0.01 + 0.00021, False),
    (0, 1, "delay", 0.01, 0.01 + 0.00019, True),
    (0, 1, "delay", 0.01, 0.01 - 0.00021, False),
    (0, 1, "transition", 0.02, 0.02 + 0.00021, False),
    (0, 1, "transition", 0.02, 0.02 - 0.00019, True),
    (2, 0, "delay", 0.049, 0.049 * 1.0051, False),
    (2, 0, "delay", 0.049, 0.049 * 1.0049, True),
    (1, 0, "transition", 0.028, 0.028 + 0.00021, False),
    # capacitance has no floor
    (3, None, "rise_capacitance", 0.002, 0.002 * 1.0051, False),
    (3, None, "rise_capacitance", 0.002, 0.002 * 1.0049, True),
    (3, None, "fall_capacitance", 0.0021, 0.0021 * 0.9949, False),
    (4, None, "fall_capacitance", 0.011, 0.011 * 1.0049, True),
    (4, None, "rise_capacitance", 0.0103, 0.0103 * 1.0051, False),
]


@pytest.mark.parametrize("record, index, quantity, before, after, passes", BOUND_CASES)
def test_a_difference_passes_within_its_bound_alone(builds, record, index, quantity, before,
                                                     after, passes):
    old, new = builds

    def change(records):
        target = records[record] if index is None else records[record]["points"][index]
        assert target[quantity] == before
        target[quantity] = after

    changed(new, change)
    failures = failures_of(old, new)
    if passes:
        assert failures == []
    else:
        assert len(failures) == 1
        assert f": {quantity} moved from " in failures[0]
        assert failures[0].startswith(f"plain {CORNER} {CELL} ")


def test_a_difference_in_the_extracted_root_fails_with_its_root(builds):
    old, new = builds
    changed(new, lambda records: records[0]["points"][0].update(delay=0.11), extracted=True)
    failures = failures_of(old, new)
    assert len(failures) == 1
    assert failures[0].startswith(f"extracted {CORNER} {CELL} arc A to Z (TE_B=0), "
                                  f"slew 10 ps, load 0.5 fF, input rise: delay moved from "
                                  f"100.0000 ps to 110.0000 ps")


def test_a_changed_output_edge_fails(builds):
    old, new = builds
    changed(new, lambda records: records[0]["points"][1].update(out_edge="rise"))
    failures = failures_of(old, new)
    assert len(failures) == 1
    assert "input fall: output edge fall in the old build, rise in the new" in failures[0]


# ----------------------------------------------------------------------------
# Missing files, records and points
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("side", ["old", "new"])
def test_a_file_on_one_side_only_fails(builds, side):
    old, new = builds
    builds_by_side = {"old": old, "new": new}
    path = records_path(builds_by_side[side], CORNER, CELL)
    path.unlink()
    other = new if side == "old" else old
    failures = failures_of(old, new)
    assert failures == [f"plain {CORNER} {CELL}: {records_path(other, CORNER, CELL)} has no "
                        f"counterpart in {builds_by_side[side]}"]


def test_a_missing_record_fails(builds):
    old, new = builds
    changed(new, lambda records: records.pop(3))
    failures = failures_of(old, new)
    assert len(failures) == 1
    assert failures[0].startswith(f"plain {CORNER} {CELL} pin_cap A (TE_B=0): only in the "
                                  f"old build (record 4 of {records_path(old, CORNER, CELL)})")


def test_a_disable_record_at_another_load_is_another_record(builds):
    old, new = builds
    changed(new, lambda records: records[2].update(load=0.02))
    failures = failures_of(old, new)
    assert len(failures) == 2
    assert "tristate_disable TE_B to Z (A=0) at 10.1671 fF: only in the old build" in failures[0]
    assert "tristate_disable TE_B to Z (A=0) at 20 fF: only in the new build" in failures[1]


def test_a_missing_point_fails(builds):
    old, new = builds
    changed(new, lambda records: records[0]["points"].pop(2))
    failures = failures_of(old, new)
    assert len(failures) == 1
    assert "arc A to Z (TE_B=0), slew 50 ps, load 0.5 fF, input rise: only in the old" \
        in failures[0]


def test_a_point_at_another_slew_fails_on_both_sides(builds):
    old, new = builds
    changed(new, lambda records: records[0]["points"][2].update(slew=0.06))
    failures = failures_of(old, new)
    assert len(failures) == 2
    assert "slew 50 ps, load 0.5 fF, input rise: only in the old build" in failures[0]
    assert "slew 60 ps, load 0.5 fF, input rise: only in the new build" in failures[1]


def test_a_missing_build_folder_fails(builds):
    old, new = builds
    gone = new.parent / "gone"
    assert failures_of(old, gone) == [f"build folder {gone} does not exist"]


def test_builds_without_records_fail(tmp_path):
    (tmp_path / "old").mkdir()
    (tmp_path / "new").mkdir()
    failures = failures_of(tmp_path / "old", tmp_path / "new")
    assert failures[0].startswith("no record files under")
    assert failures[-1] == "no value was compared"


# ----------------------------------------------------------------------------
# Garbled records
# ----------------------------------------------------------------------------
def test_a_garbled_file_fails_with_its_name(builds, capsys):
    old, new = builds
    path = records_path(new, CORNER, CELL)
    path.write_text(path.read_text()[:-40])
    assert compare_records.main([str(old), str(new)]) == 1
    printed = capsys.readouterr().out
    assert f"- {path}: measurement records unreadable: {path}" in printed
    assert printed.splitlines()[-1].startswith("compare-records: FAIL, 13 values compared")


def test_a_broken_seal_fails(builds):
    old, new = builds
    path = records_path(new, CORNER, CELL)
    body = json.loads(path.read_text())
    body["records"][0]["body"]["points"][0]["delay"] = 0.1001
    path.write_text(json.dumps(body))
    failures = failures_of(old, new)
    assert len(failures) == 1
    assert f"record 1 of {path} does not match its SHA-256" in failures[0]


def test_a_number_out_of_the_json_range_fails(builds):
    old, new = builds
    path = records_path(new, CORNER, CELL)
    path.write_text(path.read_text().replace('"delay": 0.1,', '"delay": NaN,', 1))
    assert "NaN" in path.read_text()
    failures = failures_of(old, new)
    assert len(failures) == 1
    assert failures[0].startswith(f"{path}: ")


@pytest.mark.parametrize("change, message", [
    (lambda records: records[0]["points"][0].pop("transition"),
     "record 1 of {path}, point 1 has no transition"),
    (lambda records: records[3].pop("fall_capacitance"),
     "record 4 of {path} has no fall_capacitance"),
    (lambda records: records[0]["points"][0].update(delay="0.1"),
     "has delay '0.1', which is not a number"),
    (lambda records: records[0]["points"][0].update(delay=True),
     "has delay True, which is not a number"),
    (lambda records: records[1].pop("side"), "record 2 of {path} has no side"),
    (lambda records: records[1].update(side={"A": 2}), "which is not a set of pin levels"),
    (lambda records: records[0]["points"][0].update(newton=541),
     "record 1 of {path}, point 1 has newton, which this comparison does not know"),
    (lambda records: records[3].update(capacitance=0.002),
     "record 4 of {path} has capacitance, which this comparison does not know"),
    (lambda records: records[4].update(kind="output_load"),
     "record 5 of {path} has kind 'output_load', which this comparison does not know"),
    (lambda records: records[4].update(cell="sky130_fd_sc_hd__inv_1"),
     f"record 5 of {{path}} names cell 'sky130_fd_sc_hd__inv_1', not its file's {CELL}"),
    (lambda records: records.append(copy.deepcopy(records[3])),
     "record 6 of {path} repeats pin_cap A (TE_B=0)"),
    (lambda records: records[0]["points"].append(copy.deepcopy(records[0]["points"][0])),
     "record 1 of {path}, point 4 repeats slew 10 ps, load 0.5 fF, input rise"),
    (lambda records: records[0].update(points=[]), "record 1 of {path} has points []"),
])
def test_a_garbled_record_fails_with_its_file_and_record(builds, change, message):
    old, new = builds
    path = changed(new, change)
    failures = failures_of(old, new)
    assert any(message.format(path=path) in failure for failure in failures), failures


@pytest.mark.parametrize("value", [math.inf, -math.inf, math.nan])
def test_a_number_that_is_not_finite_fails(value):
    with pytest.raises(compare_records.RecordError, match="which is not finite"):
        compare_records.number({"delay": value}, "delay", "record 1 of case")


# ----------------------------------------------------------------------------
# Largest differences
# ----------------------------------------------------------------------------
# The first delay moves 0.4 ps on 200 ps (0.2%), the second 0.15 ps on 10 ps
# (1.5%, inside the floor), so each is the largest of one kind. The transitions
# move by -0.2 ps (-0.33%) and +0.1 ps (+0.5%).
@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_the_largest_differences_are_picked_in_either_order(builds, order):
    old, new = builds
    wide = point(0.05, 0.0005, "rise", "rise", 0.2, 0.06)
    narrow = point(0.01, 0.0005, "fall", "fall", 0.01, 0.02)
    pair = [wide, narrow]
    changed(old, lambda records: records[0].update(points=[pair[order[0]], pair[order[1]]]))

    moved_wide = {**wide, "delay": 0.2004, "transition": 0.0598}
    moved_narrow = {**narrow, "delay": 0.01015, "transition": 0.0201}
    moved = [moved_wide, moved_narrow]
    changed(new, lambda records: records[0].update(points=[moved[order[0]], moved[order[1]]]))

    comparison = compare_builds(old, new)
    assert comparison.passed, comparison.failures
    assert "slew 50 ps" in comparison.largest_absolute["delay"].where
    assert comparison.largest_absolute["delay"].absolute == pytest.approx(0.0004)
    assert "slew 10 ps" in comparison.largest_relative["delay"].where
    assert comparison.largest_relative["delay"].relative == pytest.approx(0.015)
    # a larger fall counts ahead of a smaller rise
    assert "slew 50 ps" in comparison.largest_absolute["transition"].where
    assert comparison.largest_absolute["transition"].absolute == pytest.approx(-0.0002)
    assert "slew 10 ps" in comparison.largest_relative["transition"].where
    assert comparison.differing["delay"] == 2


@pytest.mark.parametrize("first, second", [(1.003, 1.004), (1.004, 1.003)])
def test_the_largest_capacitance_is_picked_in_either_order(builds, first, second):
    old, new = builds

    def change(records):
        records[3]["rise_capacitance"] *= first
        records[4]["rise_capacitance"] *= second

    changed(new, change)
    comparison = compare_builds(old, new)
    assert comparison.passed, comparison.failures
    largest = comparison.largest_relative["rise_capacitance"]
    assert largest.relative == pytest.approx(0.004)
    assert ("pin_cap A" if first > second else "output_cap Z") in largest.where


def test_the_report_names_the_largest_difference_and_is_written(builds, capsys, tmp_path):
    old, new = builds
    changed(new, lambda records: records[0]["points"][0].update(delay=0.1003))
    out = tmp_path / "report" / "compare.md"
    assert compare_records.main([str(old), str(new), "--out", str(out)]) == 0
    printed = capsys.readouterr().out
    assert out.read_text() == printed
    assert (f"| delay | absolute | 100.0000 ps | 100.3000 ps | +0.3000 ps | +0.3000% "
            f"| plain {CORNER} {CELL} arc A to Z (TE_B=0), slew 10 ps, load 0.5 fF, "
            f"input rise |") in printed
    assert "| delay | 10 | 1 |" in printed
