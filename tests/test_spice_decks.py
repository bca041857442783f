# ============================================================================
# test_spice_decks.py  Deck rendering, windows and kit cell runs
# ============================================================================
from pathlib import Path

import pytest

from sortarc import kit
from sortarc.pending import listed_misses
from sortarc.spice import decks, measure, ngspice
from sortarc.spice.decks import DeckError, render, settle_run, spice_number
from sortarc.spice.jobs.arc import ArcJob
from sortarc.spice.jobs.pin_cap import PinCapJob
from sortarc.spice.measure import MeasureError
from sortarc.spice.ngspice import Session, SpiceError
from sortarc.spice.pool import RunStats, run_jobs
from sortarc.thresholds import Thresholds

from batch_ngspice import batch_measure

CASES = Path(__file__).parent / "cases" / "spice"
PENDING = Path(__file__).parents[1] / "signoff" / "pending"
LIBERTY = Thresholds(0.5, 0.5, 0.5, 0.5, 0.2, 0.8, 0.2, 0.8, 1.0)
CORNER = kit.corner("tt_100C_1v80")
INV_PORTS = ["A", "VGND", "VNB", "VPB", "VPWR", "Y"]
XNOR_PORTS = ["A", "B", "VGND", "VNB", "VPB", "VPWR", "Y"]


def xnor_job(**changes) -> ArcJob:
    fields = dict(cell=kit.full_name("xnor2_2"), corner=CORNER, netlist=kit.cell_spice(),
                  ports=XNOR_PORTS, related_pin="A", output="Y", outputs=["Y"], side={"B": 1},
                  slews=[0.01, 1.5], loads=[0.0005, 0.126353], thresholds=LIBERTY)
    fields.update(changes)
    return ArcJob(**fields)


# ----------------------------------------------------------------------------
# Templates
# ----------------------------------------------------------------------------
RC_VALUES = {"start_level": "0", "end_level": "1.8", "input_delay": "50p", "ramp": "100p",
             "resistance": "10k", "capacitance": "10f"}


def test_render_needs_every_value_and_no_other():
    assert render("ramp_rc", RC_VALUES, CASES).splitlines()[0].startswith("* sortarc")
    with pytest.raises(DeckError, match="no value for capacitance"):
        render("ramp_rc", {k: v for k, v in RC_VALUES.items() if k != "capacitance"}, CASES)
    with pytest.raises(DeckError, match="no place for inductance"):
        render("ramp_rc", dict(RC_VALUES, inductance="1n"), CASES)
    with pytest.raises(DeckError, match="missing"):
        render("nodeck", RC_VALUES, CASES)


def test_arc_deck_text():
    lines = xnor_job().deck_text().splitlines()
    assert lines[0] == "* sortarc arc deck sky130_fd_sc_hd__xnor2_2 A to Y"
    assert lines[-1] == ".end"
    assert not any(line.startswith(".lib") for line in lines)
    models = kit.model_library().parent / "continuous"
    assert f'.include "{models / "parameters_fet_tt.spice"}"' in lines
    assert f'.include "{models / "models_fet.spice"}"' in lines
    assert f'.include "{kit.cell_spice()}"' in lines
    assert ".temp 100" in lines
    assert "vside_b b 0 1.8" in lines
    assert "xdut a b 0 0 vpwr vpwr y sky130_fd_sc_hd__xnor2_2" in lines
    assert "cload y 0 5e-16" in lines


def test_pin_cap_deck_text():
    job = PinCapJob(kit.full_name("xnor2_2"), CORNER, kit.cell_spice(), XNOR_PORTS, "B",
                    {"A": 0}, ["Y"], 0.1, LIBERTY)
    lines = job.deck_text().splitlines()
    assert lines[0] == "* sortarc pin capacitance deck sky130_fd_sc_hd__xnor2_2 B"
    assert "vside_a a 0 0" in lines
    assert not any(line.startswith("cload") for line in lines)


def test_pins_must_match_ports():
    with pytest.raises(DeckError, match="do not match"):
        xnor_job(side={})
    with pytest.raises(DeckError, match="do not match"):
        xnor_job(side={"B": 0, "C": 1})
    with pytest.raises(DeckError, match="not among"):
        xnor_job(output="X")
    with pytest.raises(DeckError, match="0 or 1"):
        xnor_job(side={"B": 2}).deck_text()


def test_step_check_bound():
    # 1% of 100 ps is above the 0.5 ps floor, 1% of 10 ps below it
    decks.check_step(0.100, 0.100 + 0.00099)
    decks.check_step(0.100, 0.100 - 0.00099)
    with pytest.raises(MeasureError, match="step halved"):
        decks.check_step(0.100, 0.100 + 0.00101)
    decks.check_step(0.010, 0.010 + 0.00049)
    with pytest.raises(MeasureError, match="step halved"):
        decks.check_step(0.010, 0.010 - 0.00051)
    with pytest.raises(MeasureError):
        decks.check_step(0.010, float("nan"))


# ----------------------------------------------------------------------------
# Windows that never settle
# ----------------------------------------------------------------------------
def rc_session(capacitance: float) -> Session:
    session = Session()
    session.load(render("ramp_rc", dict(RC_VALUES, capacitance=spice_number(capacitance)),
                        CASES).splitlines())
    return session


def test_slow_load_fails_after_four_doublings():
    # tau of 10 ns leaves the node near 80% at the last 16 ns window
    with rc_session(1e-12) as session:
        with pytest.raises(MeasureError, match="does not settle .* after 4 doublings"):
            settle_run(session, 1.0, "in", ["out"], 1.8, "rc slow")
        assert session.transients == 5


def test_stopped_driver_fails_after_four_doublings():
    with rc_session(1e-3) as session:
        with pytest.raises(MeasureError, match="does not switch after 4 doublings"):
            settle_run(session, 1.0, "in", ["out"], 1.8, "rc stopped")
        assert session.transients == 5


def test_fast_load_settles_without_doubling():
    with rc_session(10e-15) as session:
        run = settle_run(session, 1.0, "in", ["out"], 1.8, "rc fast")
    assert run["doublings"] == 0 and run["tstop"] == 1.0


# ----------------------------------------------------------------------------
# Early stop
# ----------------------------------------------------------------------------
THRESHOLDS_50 = Thresholds(0.5, 0.5, 0.5, 0.5, 0.2, 0.8, 0.2, 0.8, 1.0)

# Output rises at 0.3 V of the input, falls at 0.9 V and rises again at 1.5 V,
# all within a 2 ns ramp
RECROSS_IN_RAMP = {"input_delay": "50p", "ramp": "2n", "first": "0.3", "second_node": "in",
                   "second": "0.9", "third_node": "in", "third": "1.5",
                   "late_resistance": "1", "later_resistance": "1"}

# Output rises within a 100 ps ramp, then falls and rises again on copies of
# the input delayed by 300 ps and 600 ps time constants
RECROSS_AFTER_RAMP = {"input_delay": "50p", "ramp": "100p", "first": "0.9",
                      "second_node": "late", "second": "0.9", "third_node": "later",
                      "third": "0.9", "late_resistance": "300", "later_resistance": "600"}


def rise_delay(run: dict) -> float:
    return measure.delay(run["time"], run["input"], run["outputs"]["out"], 1.8, "rise", "rise",
                         THRESHOLDS_50)


def whole_and_early(session, stop: float, quiet_after: float) -> tuple[dict, dict]:
    whole = settle_run(session, stop, "in", ["out"], 1.8, "whole", quiet_after=quiet_after)
    early = settle_run(session, stop, "in", ["out"], 1.8, "early", quiet_after=quiet_after,
                       finals=whole["finals"])
    return whole, early


def test_early_stop_keeps_the_whole_window_record():
    with rc_session(10e-15) as session:
        whole, early = whole_and_early(session, 1.0, 0.15)
    assert whole["finals"] == {"out": 1}
    assert whole["stopped"] == pytest.approx(1.0)
    # 1% of the rail is 4.6 time constants of 100 ps past the ramp
    assert 0.55 < early["stopped"] < 0.65 and early["tstop"] == 1.0
    assert early["outputs"]["out"][-1] >= 1.8 * 0.99
    assert rise_delay(early) == rise_delay(whole)
    count = len(early["time"])
    assert list(early["time"]) == list(whole["time"][:count])


def test_early_stop_waits_for_the_end_of_the_ramp():
    with rc_session(10e-15) as session:
        early = settle_run(session, 1.0, "in", ["out"], 1.8, "early", finals={"out": 1},
                           quiet_after=0.7)
    assert 0.7 < early["stopped"] < 0.75


def test_early_stop_still_fails_after_four_doublings():
    with rc_session(1e-12) as session:
        with pytest.raises(MeasureError, match="does not settle .* after 4 doublings"):
            settle_run(session, 1.0, "in", ["out"], 1.8, "rc slow", finals={"out": 1},
                       quiet_after=0.15)
        assert session.transients == 5


def test_early_stop_refuses_a_final_rail_the_output_starts_at():
    with rc_session(10e-15) as session:
        with pytest.raises(MeasureError, match="an earlier run of this edge ended at"):
            settle_run(session, 1.0, "in", ["out"], 1.8, "rc", finals={"out": 0})


def test_early_stop_needs_a_rail_for_each_output():
    with rc_session(10e-15) as session:
        with pytest.raises(MeasureError, match="do not name each output"):
            settle_run(session, 1.0, "in", ["out"], 1.8, "rc", finals={"in": 1})
        with pytest.raises(MeasureError, match="do not name each output"):
            settle_run(session, 1.0, "in", ["out"], 1.8, "rc", finals={"out": 2})


def test_consecutive_early_stops_each_run_a_whole_transient():
    # A breakpoint met on a last time point would stop the next run at once
    with rc_session(10e-15) as session:
        runs = [settle_run(session, 1.0, "in", ["out"], 1.8, "rc", finals={"out": 1},
                           quiet_after=0.15) for _ in range(3)]
    assert [len(run["time"]) for run in runs] == [len(runs[0]["time"])] * 3


def test_stop_condition_lies_inside_the_settling_band():
    text = decks.stop_condition({"y": 1, "x": 0}, 1.8, 0.2, 1.0)
    parts = text.split(" when ")
    assert parts[0].startswith("v(x) >= -0.0179999") and parts[1].startswith("v(x) <= 0.0179999")
    assert parts[2].startswith("v(y) >= 1.7820000") and parts[3].startswith("v(y) <= 1.8179999")
    assert parts[4:] == ["time > 2e-10", "time < 1e-09"]
    for part in parts[:4]:
        level = float(part.split()[-1])
        assert measure.rail(level, 1.8) is not None


def test_recross_within_the_ramp_is_measured_at_its_last_crossing():
    with Session() as session:
        session.load(render("recross", RECROSS_IN_RAMP, CASES).splitlines())
        whole, early = whole_and_early(session, 2.5, 2.05)
    assert len(measure.crossings(early["time"], early["outputs"]["out"], 0.9, "rise")) == 2
    assert early["stopped"] < whole["stopped"]
    assert rise_delay(early) == rise_delay(whole)


def test_recross_after_the_ramp_is_measured_at_its_last_crossing():
    with Session() as session:
        session.load(render("recross", RECROSS_AFTER_RAMP, CASES).splitlines())
        whole, early = whole_and_early(session, 1.0, 0.15)
    assert rise_delay(whole) == pytest.approx(0.425, abs=0.005)

    # The early stop cannot see a crossing that starts after it, so this
    # case stands on the open-item list while it misses.
    row = listed_misses(PENDING, "", kind="test").get("early-stop-recross")
    figures = (f"stopped early {rise_delay(early) * 1e3:.1f} ps, whole window "
               f"{rise_delay(whole) * 1e3:.1f} ps")
    if rise_delay(early) == rise_delay(whole):
        assert row is None, f"{figures}: the case passes, so its row must go"
    else:
        assert row is not None, f"{figures}: miss:test:early-stop-recross is not listed"


def test_arc_points_stopped_early_equal_whole_windows():
    job = ArcJob(kit.full_name("inv_1"), CORNER, kit.cell_spice(), INV_PORTS, "A", "Y", ["Y"],
                 {}, [0.01, 0.5], [0.0005, 0.05], LIBERTY)
    with Session() as session:
        session.load(job.deck_text().splitlines())
        record = job.run(session)
        early = [point for point in record["points"] if point["stopped"] < point["tstop"]]
        assert len(early) == len(record["points"]) - 2
        for point in record["points"]:
            whole = job._point(session, point["slew"], point["load"], point["in_edge"],
                               stop=point["tstop"])
            assert whole["stopped"] == pytest.approx(point["tstop"], rel=1e-5)
            assert (whole["delay"], whole["transition"]) == (point["delay"],
                                                             point["transition"])


# ----------------------------------------------------------------------------
# Session errors
# ----------------------------------------------------------------------------
def test_session_counts_iterations_and_refuses_a_garbled_count(monkeypatch):
    with rc_session(10e-15) as session:
        assert session.counters() == {"iterations": 0, "time_points": 0,
                                      "rejected_points": 0}
        session.tran(2e-12, 1e-9)
        first = session.counters()
        session.tran(2e-12, 1e-9)
        second = session.counters()
        assert second["iterations"] > first["iterations"] > 0
        assert second["time_points"] == 2 * first["time_points"]

        real = session.command
        monkeypatch.setattr(session, "command", lambda text, check=True: ["stdout nothing"]
                            if text.startswith("rusage") else real(text, check))
        with pytest.raises(SpiceError, match="printed no count"):
            session.counters()


def test_session_reports_ngspice_errors():
    with pytest.raises(SpiceError, match="unknown subckt"):
        Session().load(["* sortarc broken deck", "x1 a b nosuchcell", ".end"])
    with pytest.raises(SpiceError, match=r"\.end"):
        Session().load(["* sortarc deck without end", "r1 a 0 1k"])
    with rc_session(10e-15) as session:
        session.tran(2e-12, 1e-9)
        with pytest.raises(SpiceError, match="no vector"):
            session.vector("v(nothere)")
        with pytest.raises(SpiceError, match="TSTOP"):
            session.tran(2e-12, 0.0)


def test_session_counts_parse_and_transient_cpu():
    with rc_session(10e-15) as session:
        parsed = session.parse_seconds
        assert parsed > 0 and session.transient_seconds == 0
        session.tran(2e-12, 1e-9)
        first = session.transient_seconds
        assert first > 0 and session.parse_seconds == parsed
        session.tran(2e-12, 2e-9)
        assert session.transient_seconds > first

        # a refused analysis still costs its time
        spent = session.transient_seconds
        with pytest.raises(SpiceError, match="TSTOP"):
            session.tran(2e-12, 0.0)
        assert session.transient_seconds > spent and session.parse_seconds == parsed

    broken = Session()
    with pytest.raises(SpiceError, match="unknown subckt"):
        broken.load(["* sortarc broken deck", "x1 a b nosuchcell", ".end"])
    assert broken.parse_seconds > 0 and broken.transient_seconds == 0


def test_library_override_must_exist(monkeypatch, tmp_path):
    monkeypatch.setenv("SORTARC_LIBNGSPICE", str(tmp_path / "libnone.so"))
    with pytest.raises(SpiceError, match="missing file"):
        ngspice.library_path()


def test_point_deck_needs_a_whole_point():
    job = xnor_job()
    point = {"slew": 0.01, "load": 0.0005, "in_edge": "rise", "out_edge": "rise", "tstop": 1.2}
    text = job.point_deck(point)
    assert text.splitlines()[-1] == ".end"
    assert ".meas tran delay trig v(a) val=0.9 rise=1 targ v(y) val=0.9 rise=last" in text
    assert ".tran 2e-11 1.2e-09" in text

    # a falling output is timed from its upper slew threshold down
    falling = job.point_deck(dict(point, in_edge="fall", out_edge="fall"))
    assert "trig v(y) val=1.44 fall=last targ v(y) val=0.36 fall=last" in falling
    with pytest.raises(DeckError, match="lacks"):
        job.point_deck({key: value for key, value in point.items() if key != "tstop"})
    with pytest.raises(DeckError, match="not rise or fall"):
        job.point_deck(dict(point, out_edge="up"))
