# ============================================================================
# test_tristate_runs.py  Three-state jobs simulated on ebufn_8 and case cells
# ============================================================================
import re
from pathlib import Path

import pytest

from sortarc import kit, tables
from sortarc.spice.decks import render, settle_run, spice_number
from sortarc.spice.jobs.disable import DisableJob
from sortarc.spice.jobs.enable import EnableJob
from sortarc.spice.jobs.output_cap import OutputCapJob
from sortarc.spice.jobs.pin_cap import PinCapJob
from sortarc.spice.measure import MeasureError
from sortarc.spice.ngspice import Session
from sortarc.spice.pool import RunStats, SimulationError, run_jobs
from sortarc.thresholds import Thresholds

from batch_ngspice import batch_measure

CASES = Path(__file__).parent / "cases" / "spice"
LIBERTY = Thresholds(0.5, 0.5, 0.5, 0.5, 0.2, 0.8, 0.2, 0.8, 1.0)
CORNER = kit.corner("tt_100C_1v80")
EBUFN = kit.full_name("ebufn_8")
PORTS = ["A", "TE_B", "VGND", "VNB", "VPB", "VPWR", "Z"]
SLEWS = [0.01, 1.5]
LOADS = [0.0101671, 0.410678]

POINT_KEYS = {"slew", "load", "in_edge", "out_edge", "delay", "transition", "tstop", "stopped",
              "doublings"}
DISABLE_POINT_KEYS = {"slew", "in_edge", "out_edge", "delay", "current_initial",
                      "current_final", "tstop", "doublings"}
RECORD_KEYS = {"kind", "cell", "corner", "related_pin", "output", "side", "points",
               "step_check", "run"}


def enable_job(side_level: int, driven_level: int) -> EnableJob:
    return EnableJob(EBUFN, CORNER, kit.cell_spice(), PORTS, "TE_B", "Z", ["Z"],
                     {"A": side_level}, SLEWS, LOADS, LIBERTY, "fall", driven_level)


def disable_job(side_level: int, load: float) -> DisableJob:
    # ebufn_8 drives Z to the level of A
    return DisableJob(EBUFN, CORNER, kit.cell_spice(), PORTS, "TE_B", "Z", ["Z"],
                      {"A": side_level}, SLEWS, load, LIBERTY, "rise", side_level)


# ----------------------------------------------------------------------------
# Start level
# ----------------------------------------------------------------------------
def test_settle_run_holds_an_output_to_its_start_level():
    values = {"start_level": "0", "end_level": "1.8", "input_delay": "50p", "ramp": "100p",
              "resistance": "10k", "capacitance": spice_number(10e-15)}
    with Session() as session:
        session.load(render("ramp_rc", values, CASES).splitlines())
        assert settle_run(session, 1.0, "in", ["out"], 1.8, "rc", start_level=0)["doublings"] == 0
        with pytest.raises(MeasureError, match="out starts at 0 V, not at the 1.8 V rail"):
            settle_run(session, 1.0, "in", ["out"], 1.8, "rc", start_level=1)
        with pytest.raises(MeasureError, match="start level must be 0 or 1"):
            settle_run(session, 1.0, "in", ["out"], 1.8, "rc", start_level=2)


# ----------------------------------------------------------------------------
# Enable
# ----------------------------------------------------------------------------
def test_enable_crosses_only_from_the_opposite_rail(tmp_path):
    # Z driven to 1 at A=1. A job that claims it is driven to 0 sets Z to 1
    # with its initial condition, where Z then stays, with no 50% crossing.
    right, wrong = enable_job(1, 1), enable_job(1, 0)
    wrong.slews, wrong.loads = SLEWS[:1], LOADS[:1]
    with pytest.raises(SimulationError) as failed:
        run_jobs([right, wrong], workers=2, build_dir=tmp_path)
    text = str(failed.value)
    assert "1 of 2 jobs failed" in text
    assert re.search(r"tristate_enable ebufn_8 TE_B->Z side A=1 .* output does not switch "
                     r"after 4 doublings .* Z 1\.8 V to 1\.8 V", text)

    stats = RunStats()
    [record] = run_jobs([right], workers=1, build_dir=tmp_path, stats=stats)
    assert stats.cache_hits == 1
    assert set(record) == RECORD_KEYS and record["kind"] == "tristate_enable"
    assert len(record["points"]) == 4
    for point in record["points"]:
        assert set(point) == POINT_KEYS
        assert (point["in_edge"], point["out_edge"]) == ("fall", "rise")
        assert point["delay"] > 0 and point["transition"] > 0
    by_point = {(p["slew"], p["load"]): p for p in record["points"]}
    assert by_point[(0.01, LOADS[1])]["delay"] > by_point[(0.01, LOADS[0])]["delay"]
    check = record["step_check"]
    assert (check["slew"], check["load"], check["in_edge"]) == (1.5, LOADS[1], "fall")

    # the arc tables read an enable record as one output edge
    table = tables.state_tables(record)
    assert list(table) == ["rise"] and table["rise"]["index_2"] == LOADS

    # the same point in batch ngspice, with the initial condition of the deck
    point = by_point[(0.01, LOADS[0])]
    measured = batch_measure(right.point_deck(point), tmp_path / "batch",
                             {"delay", "transition"})
    assert measured["delay"] == pytest.approx(point["delay"] * 1e-9, rel=0.01)
    assert measured["transition"] == pytest.approx(point["transition"] * 1e-9, rel=0.01)


# ----------------------------------------------------------------------------
# Disable
# ----------------------------------------------------------------------------
def test_disable_delay_ignores_the_load_index(tmp_path):
    jobs = [disable_job(level, load) for level in (0, 1) for load in LOADS]
    records = run_jobs(jobs, workers=2, build_dir=tmp_path)

    for record in records:
        assert set(record) == RECORD_KEYS | {"load"} and record["kind"] == "tristate_disable"
        assert [point["slew"] for point in record["points"]] == SLEWS
        for point in record["points"]:
            assert set(point) == DISABLE_POINT_KEYS
            assert abs(point["current_final"]) < 0.1 * abs(point["current_initial"])
        assert record["step_check"]["slew"] == 1.5

    # Z leaves 0 at A=0, where the cell sinks current, and leaves 1 at A=1
    for record, edge, sign in [(records[0], "rise", -1), (records[2], "fall", 1)]:
        for point in record["points"]:
            assert point["out_edge"] == edge and point["in_edge"] == "rise"
            assert point["current_initial"] * sign > 0.001

    # the index capacitor beside the holding source carries no current
    for small, large in [(records[0], records[1]), (records[2], records[3])]:
        for one, other in zip(small["points"], large["points"]):
            assert one["delay"] > 0
            assert other["delay"] == pytest.approx(one["delay"], rel=1e-9)

    # the same point in batch ngspice
    point = records[0]["points"][1]
    measured = batch_measure(jobs[0].point_deck(point), tmp_path / "batch",
                             {"delay", "current_initial"})
    assert measured["delay"] == pytest.approx(point["delay"] * 1e-9, rel=0.01)
    assert measured["current_initial"] == pytest.approx(point["current_initial"] * 1e-3,
                                                        rel=1e-3)


def test_disable_current_that_stays_up_fails_with_its_deck(tmp_path):
    # case_einv_pull keeps an always-on PMOS from Z to VPWR, so about 49 uA of
    # its 74 uA still flows into Z after TE_B turns the inverter off
    job = DisableJob("sky130_fd_sc_hd__case_einv_pull", CORNER, CASES / "tristate.spice",
                     PORTS, "TE_B", "Z", ["Z"], {"A": 0}, SLEWS[:1], 0.01, LIBERTY, "rise", 1)
    with pytest.raises(SimulationError) as failed:
        run_jobs([job], workers=1, build_dir=tmp_path)
    text = str(failed.value)
    assert re.search(r"the cell still drives [\d.]+ uA into Z, above 10% of its initial "
                     r"[\d.]+ uA, after 4 doublings", text)
    deck = re.search(r"\(deck (\S+\.sp), log (\S+\.log)\)", text)
    assert deck and Path(deck.group(1)).is_file() and Path(deck.group(2)).is_file()


# ----------------------------------------------------------------------------
# Output capacitance
# ----------------------------------------------------------------------------
def test_output_cap_finds_a_known_capacitor(tmp_path):
    # The off drains at Z of case_einv, and the node that its conducting
    # device joins to Z, added 0.73 to 0.83 fF in a run of the cell without
    # the capacitor at this corner. 100 fF puts that under 1%, inside the 2%
    # asked, where 20 fF would have put it near 4%.
    known = 0.100
    netlist = CASES / "tristate_known_cap.spice"
    jobs = [OutputCapJob("sky130_fd_sc_hd__case_einv", CORNER, netlist, PORTS, "Z",
                         {"A": level, "TE_B": 1}, ["Z"], 0.122474, LIBERTY) for level in (0, 1)]
    for record in run_jobs(jobs, workers=2, build_dir=tmp_path):
        for edge in ("rise", "fall"):
            assert record[f"{edge}_capacitance"] == pytest.approx(known, rel=0.02)
            assert record[f"{edge}_capacitance"] > known


def test_output_cap_refuses_a_driven_output(tmp_path):
    job = OutputCapJob("sky130_fd_sc_hd__case_einv", CORNER, CASES / "tristate.spice", PORTS,
                       "Z", {"A": 0, "TE_B": 0}, ["Z"], 0.122474, LIBERTY)
    with pytest.raises(SimulationError, match="Z draws -?[\\d.]+ uA at rest, so the cell "
                                              "drives it in this state"):
        run_jobs([job], workers=1, build_dir=tmp_path)


def test_ebufn_8_output_cap_and_enable_pin_cap(tmp_path):
    caps = [OutputCapJob(EBUFN, CORNER, kit.cell_spice(), PORTS, "Z", {"A": level, "TE_B": 1},
                         ["Z"], 0.122474, LIBERTY) for level in (0, 1)]
    pins = [PinCapJob(EBUFN, CORNER, kit.cell_spice(), PORTS, "TE_B", {"A": level}, ["Z"],
                      0.122474, LIBERTY, three_state=["Z"]) for level in (0, 1)]
    records = run_jobs(caps + pins, workers=2, build_dir=tmp_path)
    for record, level in zip(records[:2], (0, 1)):
        assert set(record) == {"kind", "cell", "corner", "pin", "side", "rise_capacitance",
                               "fall_capacitance", "run"}
        assert (record["kind"], record["pin"]) == ("output_cap", "Z")
        assert record["side"] == {"A": level, "TE_B": 1}
        assert 0.005 < record["rise_capacitance"] < 0.02
        assert 0.005 < record["fall_capacitance"] < 0.02
    for record in records[2:]:
        assert record["kind"] == "pin_cap" and record["rise_capacitance"] > 0

    # Held to the rail check, Z fails the job: once TE_B has turned the
    # driver off, the edge couples the floating Z below ground.
    strict = PinCapJob(EBUFN, CORNER, kit.cell_spice(), PORTS, "TE_B", {"A": 0}, ["Z"],
                       0.122474, LIBERTY)
    with pytest.raises(SimulationError, match=r"input rise: output does not settle within 1% "
                                              r"of its rail .* Z \S+ V to -0\.\d+ V"):
        run_jobs([strict], workers=1, build_dir=tmp_path)
