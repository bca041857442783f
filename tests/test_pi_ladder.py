# ============================================================================
# test_pi_ladder.py  Sign-off loads, slowest states and pi against ladder
# ============================================================================
from pathlib import Path

import pytest

from sortarc import kit, loads, spef
from sortarc.checks import pi_ladder as check
from sortarc.checks.pi_ladder import (PiLadderError, Result, Row, record_rows,
                                      slowest_states, unannotated_drivers)
from sortarc.checks.harness import delay_bound as margin
from sortarc.thresholds import Thresholds

SAMPLE = Path(__file__).parents[1] / "samples" / "tt_100C_1v80" / "sky130_fd_sc_hd__inv_1.lib"
CORNER = kit.corner("tt_100C_1v80")
LIBERTY = Thresholds(0.5, 0.5, 0.5, 0.5, 0.2, 0.8, 0.2, 0.8, 1.0)


def row(ladder_delay, pi_delay, ladder_transition=0.1, pi_transition=0.1, slew=0.01):
    values = {"ladder": {"delay": ladder_delay, "transition": ladder_transition,
                         "far_delay": 2 * ladder_delay},
              "pi": {"delay": pi_delay, "transition": pi_transition, "far_delay": pi_delay},
              "lumped": {"delay": 1.5 * ladder_delay, "transition": 0.1,
                         "far_delay": 1.5 * ladder_delay}}
    return Row(slew=slew, in_edge="rise", out_edge="fall", values=values)


# ----------------------------------------------------------------------------
# Bound and worst point
# ----------------------------------------------------------------------------
def test_margin_is_five_percent_or_two_ps():
    assert margin(0.1) == pytest.approx(0.005)
    assert margin(0.02) == pytest.approx(0.002)


@pytest.mark.parametrize("ladder", [0.1, 0.02])
@pytest.mark.parametrize("sign", [1, -1])
def test_just_past_the_bound_misses(ladder, sign):
    for factor, passed in ((0.999, True), (1.001, False)):
        result = Result("A to Y combinational", {}, ["fall"],
                        [row(ladder, ladder + sign * factor * margin(ladder))])
        assert result.passed == passed, (ladder, sign, factor)


@pytest.mark.parametrize("flip", [False, True])
def test_worst_row_in_either_order(flip):
    rows = [row(0.1, 0.103, slew=0.01), row(0.2, 0.202, slew=1.5)]
    if flip:
        rows = rows[::-1]
    worst, quantity, share = Result("arc", {}, ["fall"], rows).worst()
    assert (worst.slew, quantity) == (0.01, "delay")
    assert share == pytest.approx(0.6)
    assert worst.error("delay") == pytest.approx(0.03)


@pytest.mark.parametrize("flip", [False, True])
def test_transition_can_be_the_worst(flip):
    rows = [row(0.1, 0.1, 0.1, 0.104), row(0.1, 0.101, 0.1, 0.1)]
    if flip:
        rows = rows[::-1]
    worst, quantity, share = Result("arc", {}, ["fall"], rows).worst()
    assert quantity == "transition" and share == pytest.approx(0.8)


# ----------------------------------------------------------------------------
# Slowest states
# ----------------------------------------------------------------------------
def arc_record(side, delays, out_edge="fall"):
    """Two slews by two loads, delay rising with load by the given end values."""
    points = []
    for slew in (0.01, 1.5):
        for load, delay in zip((0.001, 0.1), delays):
            points.append({"slew": slew, "load": load, "in_edge": "rise", "out_edge": out_edge,
                           "delay": delay + slew / 10, "transition": 0.05})
    return {"kind": "arc", "related_pin": "A", "output": "Y", "side": side, "points": points}


def two_state_arc():
    states = [{"side": {"B": 0}, "sense": "negative_unate", "when": "!B", "sdf_cond": "B == 1'b0"},
              {"side": {"B": 1}, "sense": "negative_unate", "when": "B", "sdf_cond": "B == 1'b1"}]
    classes = [{"states": [0], "representative": 0, "reduction": None},
               {"states": [1], "representative": 1, "reduction": None}]
    return {"cell": "case", "arcs": [{"related_pin": "A", "output": "Y",
                                      "timing_type": "combinational", "states": states,
                                      "classes": classes}]}


@pytest.mark.parametrize("flip", [False, True])
def test_slowest_state_in_either_order(flip):
    analysis = two_state_arc()
    delays = [(0.010, 0.200), (0.010, 0.300)]
    if flip:
        delays = delays[::-1]
    records = [arc_record({"B": 0}, delays[0]), arc_record({"B": 1}, delays[1])]
    chosen = slowest_states(analysis, records, "Y", 0.05, [0.01, 1.5])
    assert len(chosen) == 1
    assert chosen[0].state["side"] == ({"B": 0} if flip else {"B": 1})
    assert chosen[0].edges == ["fall"]


def test_slowest_state_follows_the_load():
    # B=0 is slower at light loads, B=1 at heavy ones
    analysis = two_state_arc()
    records = [arc_record({"B": 0}, (0.050, 0.150)), arc_record({"B": 1}, (0.010, 0.200))]
    light = slowest_states(analysis, records, "Y", 0.002, [0.01])
    heavy = slowest_states(analysis, records, "Y", 0.09, [0.01])
    assert [entry.state["side"] for entry in light] == [{"B": 0}]
    assert [entry.state["side"] for entry in heavy] == [{"B": 1}]


def test_a_missing_record_fails():
    analysis = two_state_arc()
    with pytest.raises(Exception, match="records"):
        slowest_states(analysis, [arc_record({"B": 0}, (0.01, 0.2))], "Y", 0.05, [0.01])


# ----------------------------------------------------------------------------
# Records of the ladder job
# ----------------------------------------------------------------------------
class FakeJob:
    slews = [0.01]

    @staticmethod
    def edges():
        return ("rise",)


def ladder_points(**changes):
    points = []
    for name in ("ladder", "pi", "lumped"):
        points.append({"load": name, "slew": 0.01, "in_edge": "rise", "out_edge": "fall",
                       "delay": 0.1, "transition": 0.2, "far_delay": 0.3})
    points[0].update(changes)
    return {"points": points}


def test_record_rows_group_the_loads():
    rows = record_rows(ladder_points(delay=0.12), FakeJob, "case")
    assert len(rows) == 1
    assert rows[0].error("delay") == pytest.approx((0.1 - 0.12) / 0.12)


@pytest.mark.parametrize("record, message", [
    ({"points": []}, "no points"),
    (ladder_points(delay=None), "not a positive number"),
    (ladder_points(far_delay=-1.0), "not a positive number"),
    (ladder_points(load="pi"), "appears twice"),
    (ladder_points(load="star"), "not ladder, pi, lumped"),
    (ladder_points(slew=1.5), "holds slews and edges"),
    (ladder_points(out_edge="rise"), "differ between loads"),
])
def test_garbled_records_fail(record, message):
    with pytest.raises(PiLadderError, match=message):
        record_rows(record, FakeJob, "case")


# ----------------------------------------------------------------------------
# Sign-off loads and their SPEF
# ----------------------------------------------------------------------------
def test_signoff_load_of_ebufn_8():
    load = check.signoff_load(kit.full_name("ebufn_8"), "Z", 0.411, CORNER)
    assert load.length == pytest.approx(0.411 / 1.72375e-4, rel=1e-9)
    assert load.resistance == pytest.approx(0.8929 * load.length * 1.224046, rel=1e-6)
    assert load.pi_model.c1 == pytest.approx(0.0689, rel=0.01)
    assert load.pi_model.r == pytest.approx(1253, rel=0.01)
    assert load.pi_model.c2 == pytest.approx(0.3421, rel=0.01)

    # the driver at the root and the port at the far end, read back alike
    assert load.ladder.tree.root == "u_ebufn_8_ladder:Z"
    assert load.ladder.tree.far_end() == "ebufn_8_Z_ladder"
    text = spef.write_spef("case", [load.ladder, load.pi])
    read = spef.read_spef(text, "case")
    for net in (load.ladder, load.pi):
        assert read[net.name].tree.capacitance == pytest.approx(net.tree.capacitance)
        assert read[net.name].tree.resistors == net.tree.resistors


def first_resistor_zeroed(text, net, last):
    """The net's first resistor set to 0 ohm, in its place or moved to the end of
    its *RES."""
    lines = text.splitlines()
    start = lines.index(f"*D_NET {net.name} {net.total_capacitance!r}")
    first = lines.index("*RES", start) + 1
    end = lines.index("*END", first)
    zero = " ".join(lines[first].split()[:3] + ["0.0"])
    rest = lines[first + 1:end]
    resistors = rest + [zero] if last else [zero] + rest
    return "\n".join(lines[:first] + resistors + lines[end:])


def test_zero_first_resistor_listed_last_keeps_the_load_joined():
    load = check.signoff_load(kit.full_name("ebufn_8"), "Z", 0.411, CORNER)
    text = spef.write_spef("case", [load.ladder, load.pi])
    decks = {}
    for last in (False, True):
        read = spef.read_spef(first_resistor_zeroed(text, load.ladder, last), "case.spef")
        decks[last] = check.deck_loads(load, read)[0]
    assert decks[True] == decks[False]

    deck = decks[True]
    assert (deck.root, deck.far) == ("u_ebufn_8_ladder:Z", "ebufn_8_Z_ladder")
    assert len(deck.capacitors) == 20 and len(deck.resistors) == 19
    reached = {deck.root}
    for parent, child, _ in deck.resistors:
        assert parent in reached
        reached.add(child)
    assert {name for name, _ in deck.capacitors} == reached
    assert deck.total_capacitance == pytest.approx(0.411, rel=1e-12)


def test_a_pi_without_resistance_keeps_its_port():
    tree = loads.Pi(c1=0.4, r=0.0, c2=0.0).tree()
    net = check._net(kit.full_name("ebufn_8"), "Z", "pi", tree)
    assert [connection.name for connection in net.connections] == \
        ["u_ebufn_8_pi:Z", "ebufn_8_Z_pi"]
    assert net.tree.nodes == ["u_ebufn_8_pi:Z", "ebufn_8_Z_pi"]


@pytest.mark.parametrize("edit, message", [
    (lambda text: text.replace("*C_UNIT 1 PF", "*C_UNIT 1 FF"),
     r"net ebufn_8_Z_ladder has a total capacitance of 0.000411 pF read back and 0.411 pF"),
    (lambda text: text[:text.index("*D_NET ebufn_8_Z_pi")],
     r"net ebufn_8_Z_pi was written but not read back"),
])
def test_spef_read_back_unlike_the_loads_fails_naming_the_file(tmp_path, monkeypatch, edit,
                                                                 message):
    cell = kit.full_name("ebufn_8")
    signoff = {(cell, "Z"): check.signoff_load(cell, "Z", 0.411, CORNER)}
    write = spef.write_spef
    monkeypatch.setattr(spef, "write_spef", lambda design, nets: edit(write(design, nets)))
    monkeypatch.setattr(check, "sta_read", lambda *arguments: [])
    path = tmp_path / "sta" / CORNER.name / f"signoff_loads_{CORNER.name}.spef"
    with pytest.raises(spef.SpefError, match=f"^{path}: {message}"):
        check.write_loads(tmp_path, CORNER, {cell: {"inputs": ["A", "TE_B"]}}, signoff,
                          tmp_path / "none.lib")


def test_written_limit_is_read_and_a_missing_one_fails(tmp_path):
    analysis = {"cell": kit.full_name("inv_1"), "outputs": ["Y"]}
    limits = check.written_limits(SAMPLE, analysis)
    assert 0.05 < limits["Y"] < 0.2

    bare = tmp_path / "bare.lib"
    bare.write_text("\n".join(line for line in SAMPLE.read_text().splitlines()
                              if "max_capacitance" not in line) + "\n")
    with pytest.raises(Exception, match="max_capacitance"):
        check.written_limits(bare, analysis)


# ----------------------------------------------------------------------------
# OpenSTA annotation report
# ----------------------------------------------------------------------------
REPORT = ["Found 2 unannotated drivers.", " A", " TE_B",
          "Found 0 partially unannotated drivers."]


def test_unannotated_inputs_are_listed():
    assert unannotated_drivers(REPORT, "case") == ["A", "TE_B"]


@pytest.mark.parametrize("lines, message", [
    (REPORT[:3], "missing"),
    (REPORT[:2] + REPORT[3:], "counted"),
    (REPORT[:3] + ["Found 1 partially unannotated drivers.", " u1/Z"], "partly annotated"),
    (REPORT + REPORT[3:], "printed twice"),
])
def test_bad_annotation_reports_fail(lines, message):
    with pytest.raises(PiLadderError, match=message):
        unannotated_drivers(lines, "case")
