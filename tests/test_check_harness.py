# ============================================================================
# test_check_harness.py  Shared deck runs and reports of the checks
# ============================================================================
from dataclasses import dataclass

import pytest

from sortarc import kit, switch
from sortarc.checks import (harness, max_capacitance, pi_ladder, reduction, tristate_cap,
                            tristate_disable, written_liberty)
from sortarc.spice.cache import CacheError

CORNER = kit.corner("tt_100C_1v80")
EDITED = "cache record build/cache/ab/ab12.json does not match its SHA-256"

CHECKS = [(max_capacitance, "max_capacitance"), (pi_ladder, "pi_ladder"),
          (reduction, "reduction"), (tristate_cap, "tristate_cap"),
          (tristate_disable, "tristate_disable")]


@dataclass
class Verdict:
    cell: str
    passed: bool = True


def run(plans):
    failures = []
    checked = harness.judge_cells(
        "case", CORNER, plans, lambda plan: plan, lambda plan, records: [Verdict(plan[0])],
        lambda cell, result: f"case: {cell} pass", None, "build", harness.CHECK_ERRORS,
        failures)
    return checked, failures


# ----------------------------------------------------------------------------
# Pool runner
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("bad", ["first", "second"])
def test_edited_record_fails_its_own_cell_alone(monkeypatch, capsys, bad):
    def pool(jobs, **options):
        if bad in jobs or len(jobs) > 1:
            raise CacheError(EDITED)
        return [{} for _ in jobs]

    monkeypatch.setattr(harness, "run_jobs", pool)
    checked, failures = run({"first": ["first"], "second": ["second"]})
    good = "second" if bad == "first" else "first"
    assert [cell for cell, _ in checked] == [good]
    assert failures == [(bad, EDITED)]
    lines = capsys.readouterr().out.splitlines()
    assert lines == ([f"case: {bad} at {CORNER.name} cannot be checked: {EDITED}",
                      f"case: {good} pass"] if bad == "first" else
                     [f"case: {good} pass",
                      f"case: {bad} at {CORNER.name} cannot be checked: {EDITED}"])


def test_other_errors_of_the_pool_are_not_swallowed(monkeypatch):
    def pool(jobs, **options):
        raise RuntimeError("worker crashed")

    monkeypatch.setattr(harness, "run_jobs", pool)
    with pytest.raises(RuntimeError, match="worker crashed"):
        run({"first": ["first"]})


def test_reduction_check_reports_an_edited_record(monkeypatch, tmp_path, capsys):
    analysis = switch.analyse(kit.full_name("inv_1"))
    switch.write_analysis(analysis, tmp_path / "analysis" / f"{analysis['cell']}.json")

    def pool(jobs, **options):
        raise CacheError(EDITED)

    monkeypatch.setattr(harness, "run_jobs", pool)
    status = reduction.main(["--corner", CORNER.name, "--build", str(tmp_path), "inv_1"])
    out = capsys.readouterr().out
    assert status == 1
    assert f"reduction: inv_1 at {CORNER.name} cannot be checked: {EDITED}" in out.splitlines()
    assert "Traceback" not in out
    assert "could not be checked" in harness.report_path(tmp_path, "reduction",
                                                          CORNER.name).read_text()


# ----------------------------------------------------------------------------
# Reports of earlier runs
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("module, check", CHECKS)
def test_a_run_that_stops_leaves_no_earlier_report(monkeypatch, tmp_path, module, check):
    report = harness.report_path(tmp_path, check, CORNER.name)
    report.parent.mkdir(parents=True)
    report.write_text("| inv_1 | pass |\n")

    def stop(build, cell):
        raise RuntimeError("stopped while reading the analysis")

    monkeypatch.setattr(harness, "read_analysis", stop)
    with pytest.raises(RuntimeError, match="stopped while reading"):
        module.main(["--corner", CORNER.name, "--build", str(tmp_path), "inv_1"])
    assert not report.exists()


def test_a_report_that_cannot_be_removed_stops_the_check(tmp_path, capsys):
    report = harness.report_path(tmp_path, "reduction", CORNER.name)
    report.mkdir(parents=True)
    (report / "inside").write_text("")
    assert reduction.main(["--corner", CORNER.name, "--build", str(tmp_path), "inv_1"]) == 1
    assert "cannot remove the earlier report" in capsys.readouterr().out


# ----------------------------------------------------------------------------
# Written tables
# ----------------------------------------------------------------------------
TIMING = """library (case) { cell (c) { pin (Y) { timing () {
    cell_rise (t) { index_1 ("0.01, 0.1"); index_2 ("0.001, 0.01");
                    values ("0.02, 0.03", "%s"); }
} } } }"""


def timing_group(second_row: str):
    library = written_liberty.parse_group(TIMING % second_row, "case")
    return library.get_groups("cell")[0].get_groups("pin")[0].get_groups("timing")[0]


def test_written_table_is_read():
    assert written_liberty.table(timing_group("0.04, 0.05"), "cell_rise", "c Y") == (
        [0.01, 0.1], [0.001, 0.01], [[0.02, 0.03], [0.04, 0.05]])


@pytest.mark.parametrize("row, match", [("0.04, x", "c Y: cell_rise values' holds a non-number"),
                                        ("0.04", "cell_rise values are not 2x2")])
def test_garbled_written_table_fails(row, match):
    with pytest.raises(written_liberty.LibertyReadError, match=match):
        written_liberty.table(timing_group(row), "cell_rise", "c Y")
