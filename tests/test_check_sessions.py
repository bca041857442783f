# ============================================================================
# test_check_sessions.py  Check jobs of one cell sharing one deck
# ============================================================================
import pytest

from sortarc import header, kit, switch
from sortarc.characterise import _cell_fields
from sortarc.spice.decks import Bench, DeckError
from sortarc.spice.jobs.arc import ArcJob
from sortarc.spice.jobs.enable import EnableJob
from sortarc.spice.jobs.ladder import LadderJob
from sortarc.spice.jobs.session import SessionJob, share, spread
from sortarc.loads import RCTree
from sortarc.spice.jobs.ladder import DeckLoad
from sortarc.spice.pool import SimulationError, run_jobs

CORNER = kit.corner("tt_100C_1v80")


def loads(capacitance: float, resistance: float) -> list[DeckLoad]:
    """A two-section line, its pi and its capacitance lumped."""
    line = RCTree(root="d", capacitance={"d": capacitance / 4, "m": capacitance / 2,
                                         "e": capacitance / 4},
                  resistors=[("d", "m", resistance / 2), ("m", "e", resistance / 2)])
    pi = RCTree(root="d", capacitance={"d": capacitance / 6, "p": 5 * capacitance / 6},
                resistors=[("d", "p", resistance / 2)])
    lumped = RCTree(root="d", capacitance={"d": capacitance}, resistors=[])
    return [DeckLoad.from_tree("ladder", line), DeckLoad.from_tree("pi", pi),
            DeckLoad.from_tree("lumped", lumped)]


def cell_fields(cell: str) -> dict:
    analysis = switch.analyse(kit.full_name(cell))
    return _cell_fields(analysis, CORNER, header.read_kit_header(kit.grid_liberty(CORNER.name)))


@pytest.fixture(scope="module")
def a2bb2oi():
    return cell_fields("a2bb2oi_1")


def b1_job(fields: dict, side: dict, slew: float = 0.3, load: float = 0.02) -> ArcJob:
    return ArcJob(related_pin="B1", output="Y", side=side, slews=[slew], loads=[load],
                  **fields)


# the three states of B1 to Y, as max_capacitance simulates a default group
B1_STATES = [{"A1_N": 1, "A2_N": 0, "B2": 1}, {"A1_N": 0, "A2_N": 1, "B2": 1},
             {"A1_N": 1, "A2_N": 1, "B2": 1}]


def bare(records: list[dict]) -> list[dict]:
    """Records without their run counters, which differ between decks."""
    return [{key: value for key, value in record.items() if key != "run"}
            for record in records]


def own_and_shared(jobs: list, tmp_path) -> tuple[list[dict], list[dict], list[SessionJob]]:
    own = run_jobs(jobs, workers=2, build_dir=tmp_path / "own")
    sessions = share(jobs)
    shared = spread(jobs, sessions, run_jobs(sessions, workers=2,
                                             build_dir=tmp_path / "shared"))
    return bare(own), bare(shared), sessions


# ----------------------------------------------------------------------------
# Records equal to those of a deck of their own
# ----------------------------------------------------------------------------
def test_arc_session_gives_each_state_its_own_deck_record(tmp_path, a2bb2oi):
    # The last state's related pin B1 sorts between its side inputs, so its
    # nodes are numbered in another order than in its own deck.
    jobs = [b1_job(a2bb2oi, side) for side in B1_STATES]
    own, shared, sessions = own_and_shared(jobs, tmp_path)
    assert len(sessions) == 1
    assert shared == own


def test_enable_job_in_a_session_gives_its_own_deck_record(tmp_path):
    # TE_B, the related pin, and A, a DC source in the job's own deck, are both
    # pulse sources in the shared deck.
    job = EnableJob(related_pin="TE_B", output="Z", side={"A": 1}, slews=[0.5],
                    loads=[0.1], enable_edge="fall", driven_level=1,
                    **cell_fields("ebufn_8"))
    own, shared, _ = own_and_shared([job], tmp_path)
    assert shared == own


def test_ladder_session_gives_each_state_its_own_deck_record(tmp_path):
    fields = cell_fields("xnor2_2")
    trees = loads(0.05, 2000.0)
    jobs = [LadderJob(related_pin="A", output="Y", side={"B": 0}, slews=[0.1], loads=trees,
                      **fields),
            LadderJob(related_pin="B", output="Y", side={"A": 1}, slews=[0.1], loads=trees,
                      **fields)]
    own, shared, sessions = own_and_shared(jobs, tmp_path)
    assert len(sessions) == 1
    assert shared == own


# ----------------------------------------------------------------------------
# A failing state
# ----------------------------------------------------------------------------
def test_failing_state_is_named_and_the_session_stores_no_record(tmp_path, a2bb2oi):
    # With B2 low, B1 does not reach Y, so that state's output never switches.
    jobs = [b1_job(a2bb2oi, B1_STATES[0], 0.05, 0.005),
            b1_job(a2bb2oi, {"A1_N": 1, "A2_N": 0, "B2": 0}, 0.05, 0.005)]
    build = tmp_path / "build"
    with pytest.raises(SimulationError) as failure:
        run_jobs(share(jobs), workers=1, build_dir=build)
    message = str(failure.value)
    assert "job 2 of 2, arc a2bb2oi_1 B1->Y side A1_N=1 A2_N=0 B2=0 tt_100C_1v80" in message
    assert "output does not switch" in message
    assert not list((build / "cache").rglob("*.json"))


# ----------------------------------------------------------------------------
# Grouping and garbled records
# ----------------------------------------------------------------------------
@pytest.fixture(scope="module")
def xnor2():
    return cell_fields("xnor2_2")


def test_interleaved_cells_share_by_cell_and_come_back_in_job_order(a2bb2oi, xnor2):
    jobs = [b1_job(a2bb2oi, B1_STATES[0]),
            ArcJob(related_pin="A", output="Y", side={"B": 1}, slews=[0.3], loads=[0.02],
                   **xnor2),
            b1_job(a2bb2oi, B1_STATES[1])]
    sessions = share(jobs)
    assert [len(session.members) for session in sessions] == [2, 1]
    records = [{"kind": "session", "records": [
                    {"kind": "arc", "related_pin": member.related_pin, "side": member.side,
                     "tag": member.label()} for member in session.members]}
               for session in sessions]
    assert [record["tag"] for record in spread(jobs, sessions, records)] == \
        [job.label() for job in jobs]


def test_jobs_that_differ_in_more_than_their_state_do_not_share(a2bb2oi):
    other_corner = b1_job(dict(a2bb2oi, corner=kit.corner("ss_150C_1v60")), B1_STATES[1])
    with pytest.raises(DeckError, match="cannot share one deck"):
        SessionJob([b1_job(a2bb2oi, B1_STATES[0]), other_corner])
    with pytest.raises(DeckError, match="appears twice"):
        SessionJob([b1_job(a2bb2oi, B1_STATES[0]), b1_job(a2bb2oi, B1_STATES[0])])


@pytest.mark.parametrize("garble, message", [
    (lambda record: record["records"].pop(), "one record for each of 2 jobs"),
    (lambda record: record.update(kind="arc"), "one record for each of 2 jobs"),
    (lambda record: record.pop("records"), "one record for each of 2 jobs"),
    (lambda record: record["records"].reverse(), "is out of place"),
    (lambda record: record["records"][1].update(kind="ladder"), "is out of place"),
])
def test_garbled_session_record_fails(a2bb2oi, garble, message):
    session = SessionJob([b1_job(a2bb2oi, side) for side in B1_STATES[:2]])
    record = {"kind": "session", "records": [
        {"kind": "arc", "related_pin": "B1", "side": side} for side in B1_STATES[:2]]}
    assert len(session.split(record)) == 2
    garble(record)
    with pytest.raises(DeckError, match=message):
        session.split(record)


def test_missing_session_record_fails(a2bb2oi):
    jobs = [b1_job(a2bb2oi, side) for side in B1_STATES[:2]]
    sessions = share(jobs)
    with pytest.raises(ValueError):
        spread(jobs, sessions, [])


def test_state_that_is_not_the_deck_inputs_fails():
    bench = Bench(["A1_N", "A2_N", "B1", "B2"])
    pulses = bench.pulses("B1", {"A1_N": 1, "A2_N": 0, "B2": 1}, "rise", 1.8, 0.5)
    assert pulses["vin_b2"][:2] == ["1.8", "1.8"] and pulses["vin_b1"][:2] == ["0", "1.8"]
    with pytest.raises(DeckError, match="not the deck's inputs"):
        bench.pulses("B1", {"A1_N": 1, "A2_N": 0}, "rise", 1.8, 0.5)
    with pytest.raises(DeckError, match="held level must be 0 or 1"):
        bench.pulses("B1", {"A1_N": 1, "A2_N": 0, "B2": 2}, "rise", 1.8, 0.5)
