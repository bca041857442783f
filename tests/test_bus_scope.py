# ============================================================================
# test_bus_scope.py  Bus study scopes: plans, shared decks, judging, reports
# ============================================================================
import json
from collections import Counter
from pathlib import Path

import pytest

from sortarc import bus
from sortarc.bus import BusError, Layer
from sortarc.pending import listed_misses
from sortarc.spice.jobs.bus import study_jobs

CASES = Path(__file__).parent / "cases"
LAYER = Layer(0.0285, 1.26, 5.3711, 6.32, 38.85, "sheet", "magic")
TEN = ["ffrff", "ffrfr", "ffrrf", "ffrrr", "frrfr", "frrrf", "frrrr", "rfrfr", "rfrrr", "rrrrr"]


# ----------------------------------------------------------------------------
# Plans
# ----------------------------------------------------------------------------
def points(runs) -> Counter:
    """Every pattern run, with its model and point, counted."""
    return Counter((run.model, run.resistance_factor, run.capacitance_factor, run.rise, pattern)
                   for run in runs for pattern in run.patterns)


def test_base_scope_plans_the_ten_representatives_at_the_base_point():
    runs = bus.study_runs("base")
    assert [run.model for run in runs] == ["rc", "rlc"]
    for run in runs:
        assert list(run.patterns) == TEN
        assert (run.resistance_factor, run.capacitance_factor, run.rise) == (1.0, 1.0, 0.1)


def test_whole_scope_plans_what_the_study_planned_before_the_scopes():
    full = bus.full_patterns()
    sweep = TEN + ["00r00"]
    before = Counter()
    for model in ("rc", "rlc"):
        before += Counter((model, 1.0, 1.0, 0.1, pattern) for pattern in full)
        before += Counter((model, 1.0, 1.0, 0.1, pattern) for pattern in bus.quiet_patterns())
        for factor in (0.5, 2.0):
            before += Counter((model, factor, 1.0, 0.1, pattern) for pattern in full)
    for factor in range(1, 11):
        before += Counter(("rlc", 1.0, float(factor), 0.1, pattern) for pattern in sweep)
    for rise in (0.1, 0.2, 0.3, 0.4, 0.5, 0.6):
        before += Counter(("rlc", 1.0, 1.0, rise, pattern) for pattern in sweep)

    assert points(bus.study_runs("whole")) == before
    assert sum(before.values()) == 498


def test_unknown_scope_fails():
    with pytest.raises(BusError, match="scope 'all' is not one of base, whole"):
        bus.study_runs("all")
    with pytest.raises(BusError, match="scope None"):
        bus.judge({}, {}, None)


def test_shared_decks_are_the_same_in_both_scopes():
    values = bus.bus_values(LAYER)
    base = study_jobs(values, bus.study_runs("base"))
    whole = study_jobs(values, bus.study_runs("whole"))
    shared = [job for job in whole if job.patterns == TEN]
    assert len(base) == len(shared) == 2
    for first, second in zip(base, shared):
        assert first.deck_text() == second.deck_text()
        assert first.program() == second.program()


# ----------------------------------------------------------------------------
# Made-up records
# ----------------------------------------------------------------------------
def delay_against(pattern: str, weights=(1, 3, 0, 3, 1)) -> float:
    """ns, slower for every wire that switches against the centre, so both
    mirrors give one delay."""
    against = bus.inverted(pattern[bus.CENTRE])
    return 0.02 + 0.01 * sum(weight for edge, weight in zip(pattern, weights)
                             if edge == against)


def records(runs, delay=delay_against) -> list[dict]:
    made = []
    for run in runs:
        entries = [{"pattern": pattern, "delay": delay(pattern), "overshoot": 0.0}
                   for pattern in run.patterns]
        first = entries[0]
        made.append({
            "kind": "bus", "model": run.model, "resistance_factor": run.resistance_factor,
            "capacitance_factor": run.capacitance_factor, "rise": run.rise,
            "source_resistance": 85.53 * run.resistance_factor, "patterns": entries,
            "step": 0.002, "step_check": {"pattern": first["pattern"], "delay": first["delay"],
                                          "delay_half_step": first["delay"]}})
    return made


def results(scope: str, delay=delay_against) -> dict:
    runs = bus.study_runs(scope)
    return bus.study_results(bus.bus_values(LAYER), runs, records(runs, delay), scope)


# ----------------------------------------------------------------------------
# Judging
# ----------------------------------------------------------------------------
def test_base_scope_judges_its_own_items_alone():
    found = results("base")
    assert sorted(found["criteria"]) == ["base-rc-worst", "base-rlc-worst"]
    assert found["criteria"]["base-rc-worst"]["passed"]
    assert not found["criteria"]["base-rlc-worst"]["passed"]

    # the whole study's row stays unjudged, and the base miss needs its own row
    listed = listed_misses(CASES / "bus" / "pending", bus.STUDY, kind="study")
    lines, good = bus.judge(found["criteria"], listed, "base")
    assert not good and "base-rlc-worst: miss, not listed" in lines
    assert any(line.startswith("rlc-worst: not judged") and "make lib" in line
               for line in lines)
    for item in bus.WHOLE_CRITERIA:
        assert not any(line.startswith(f"{item}: pass") or line.startswith(f"{item}: miss")
                       for line in lines)

    listed = listed_misses(CASES / "bus" / "pending_base", bus.STUDY, kind="study")
    lines, good = bus.judge(found["criteria"], listed, "base")
    assert good and "base-rlc-worst: miss, listed (made-up reason)" in lines


def test_base_worst_in_both_orders():
    slow_centre = results("base", lambda pattern: delay_against(pattern, (1, 3, 0, 3, 1)))
    assert slow_centre["criteria"]["base-rc-worst"]["passed"]
    assert slow_centre["criteria"]["base-rc-worst"]["reduced"]["class"] == "ffrff"

    # every wire rising slowest: the RC rule misses and the RLC rule holds
    slow_same = results("base", lambda pattern: 0.2 - delay_against(pattern, (1, 3, 0, 3, 1)))
    assert not slow_same["criteria"]["base-rc-worst"]["passed"]
    assert slow_same["criteria"]["base-rlc-worst"]["passed"]
    assert slow_same["criteria"]["base-rlc-worst"]["reduced"]["class"] == "rrrrr"


def test_base_row_that_passes_must_go():
    found = results("base", lambda pattern: 0.2 - delay_against(pattern))
    listed = listed_misses(CASES / "bus" / "pending_base", bus.STUDY, kind="study")
    lines, good = bus.judge(found["criteria"], listed, "base")
    assert not good
    assert "base-rlc-worst: passes but is listed as a miss; remove its row" in lines


def test_whole_row_missing_from_the_list_still_fails():
    found = results("whole")
    assert set(found["criteria"]) == set(bus.CRITERIA)
    assert not found["criteria"]["rlc-worst"]["passed"]

    # pending_base lists the base row alone
    listed = listed_misses(CASES / "bus" / "pending_base", bus.STUDY, kind="study")
    lines, good = bus.judge(found["criteria"], listed, "whole")
    assert not good and "rlc-worst: miss, not listed" in lines

    listed = listed_misses(CASES / "bus" / "pending", bus.STUDY, kind="study")
    lines, good = bus.judge(found["criteria"], listed, "whole")
    assert not good and "base-rlc-worst: miss, not listed" in lines
    listed["base-rlc-worst"] = "made-up reason"
    lines, good = bus.judge(found["criteria"], listed, "whole")
    assert good and "rlc-worst: miss, listed (made-up reason)" in lines


def test_row_of_no_criterion_fails_in_the_base_scope():
    found = results("base")
    lines, good = bus.judge(found["criteria"], {"base-rlc-worst": "reason", "other": "reason"},
                            "base")
    assert not good and any(line.startswith("other: listed, but") for line in lines)


def test_results_without_a_judged_criterion_fail():
    found = results("base")
    with pytest.raises(BusError, match="whole scope's results hold no criterion rc-worst"):
        bus.judge(found["criteria"], {}, "whole")


def test_missing_or_garbled_base_records_fail():
    runs = bus.study_runs("base")
    made = records(runs)
    values = bus.bus_values(LAYER)

    made[1]["patterns"] = made[1]["patterns"][:-1]
    with pytest.raises(BusError, match="lacks patterns rrrrr"):
        bus.study_results(values, runs, made, "base")

    made = records(runs)
    made[0]["patterns"][3]["delay"] = "slow"
    with pytest.raises(BusError, match="ffrrr has no usable delay"):
        bus.study_results(values, runs, made, "base")

    with pytest.raises(BusError, match="1 records for 2 runs"):
        bus.study_results(values, runs, records(runs)[:1], "base")

    # the whole scope needs the rest of the 32 patterns
    with pytest.raises(BusError, match="0 rest runs of rc"):
        bus.study_results(values, runs, records(runs), "whole")


# ----------------------------------------------------------------------------
# Reports
# ----------------------------------------------------------------------------
def report(scope: str, pending: str) -> tuple[str, list[str]]:
    found = results(scope)
    listed = listed_misses(CASES / "bus" / pending, bus.STUDY, kind="study")
    lines, _ = bus.judge(found["criteria"], listed, scope)
    return bus.report_text(found, f"make made-up-{scope}", lines, pending), lines


def table_row(text: str, item: str) -> list[str]:
    [row] = [line for line in text.splitlines() if line.startswith(f"| {item} |")]
    return [cell.strip() for cell in row.strip("|").split("|")]


def test_base_report_names_what_was_not_run():
    text, _ = report("base", "pending")
    assert "Made by `make made-up-base`" in text
    assert "were not run" in text and "## 6. Parts run by make lib" in text
    for part in ("The rest of the 32 patterns, base point | RC and RLC | 2 | 44",
                 "Quiet-neighbour patterns, base point | RC and RLC | 2 | 130",
                 "Source resistance times 0.5 and 2, 32 patterns | RC and RLC | 4 | 128",
                 "Capacitance sweep, 1 to 10 times | RLC | 10 | 110",
                 "Rise-time sweep, 100 to 600 ps | RLC | 6 | 66"):
        assert f"| {part} |" in text
    assert "32 patterns" not in table_row(text, "Model")

    # the whole study's rows are neither judged nor passed
    for item in bus.WHOLE_CRITERIA:
        row = table_row(text, item)
        assert row[2] == "not judged" and "make lib judges it" in row[3]
    assert "its row (made-up reason)" in table_row(text, "rlc-worst")[3]
    assert table_row(text, "base-rc-worst")[2] == "pass"
    assert table_row(text, "base-rlc-worst")[2:] == ["miss", "miss, not listed"]
    assert "Each of the 2 decks" in text


def test_whole_report_judges_every_criterion():
    text, _ = report("whole", "pending")
    assert "This is the whole study, which `make lib` runs" in text
    for item in bus.CRITERIA:
        assert table_row(text, item)[2] in ("pass", "miss")
    assert table_row(text, "rlc-worst")[2:] == ["miss", "miss, listed (made-up reason)"]
    assert "## 8. Capacitance sweep" in text and "Each of the 26 decks" in text
    assert "not judged" not in text


# ----------------------------------------------------------------------------
# Command
# ----------------------------------------------------------------------------
@pytest.fixture
def made_up_decks(monkeypatch):
    from sortarc.spice import pool

    monkeypatch.setattr(pool, "run_jobs", lambda jobs, **options: records(jobs))


def study(tmp_path, scope, pending):
    from sortarc import cli

    return cli.main(["--build", str(tmp_path), "study", "bus", "--scope", scope,
                     "--pending", str(pending)])


def test_base_scope_command_writes_its_own_files(tmp_path, made_up_decks, capsys):
    assert study(tmp_path, "base", CASES / "bus" / "pending_base") == 0
    found = json.loads((tmp_path / "study" / "bus-base.json").read_text())
    assert (found["scope"], found["run"]) == ("base", "make study-bus-base")
    assert (tmp_path / "report" / "bus-base.md").is_file()
    assert not (tmp_path / "report" / "bus.md").exists()
    assert "rlc-worst: not judged in the base scope" in capsys.readouterr().out

    assert study(tmp_path, "base", CASES / "bus" / "pending") == 1
    assert "base criteria and the miss:study:bus-rc-rlc rows" in capsys.readouterr().err


def test_whole_scope_command_needs_every_row(tmp_path, made_up_decks, capsys):
    assert study(tmp_path, "whole", CASES / "bus" / "pending_base") == 1
    assert "rlc-worst: miss, not listed" in capsys.readouterr().out

    both = tmp_path / "pending"
    both.write_text("miss:study:bus-rc-rlc:rlc-worst  made-up reason\n"
                    "miss:study:bus-rc-rlc:base-rlc-worst  made-up reason\n")
    assert study(tmp_path, "whole", both) == 0
    found = json.loads((tmp_path / "study" / "bus.json").read_text())
    assert (found["scope"], found["run"]) == ("whole", "make study-bus")
    assert (tmp_path / "report" / "bus.md").is_file()


def test_unknown_scope_is_refused(tmp_path, capsys):
    with pytest.raises(SystemExit) as done:
        study(tmp_path, "nokit", CASES / "bus" / "pending")
    assert done.value.code == 2
    assert "invalid choice: 'nokit'" in capsys.readouterr().err
