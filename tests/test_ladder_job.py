# ============================================================================
# test_ladder_job.py  Cell copies on RC trees: decks, records, batch reruns
# ============================================================================
import pytest

from sortarc import kit
from sortarc.loads import RCTree
from sortarc.spice.decks import DeckError
from sortarc.spice.jobs.arc import ArcJob
from sortarc.spice.jobs.ladder import DeckLoad, LadderJob
from sortarc.spice.pool import run_jobs
from sortarc.thresholds import Thresholds

from batch_ngspice import batch_measure

LIBERTY = Thresholds(0.5, 0.5, 0.5, 0.5, 0.2, 0.8, 0.2, 0.8, 1.0)
CORNER = kit.corner("tt_100C_1v80")
INV_PORTS = ["A", "VGND", "VNB", "VPB", "VPWR", "Y"]
EBUFN_PORTS = ["A", "TE_B", "VGND", "VNB", "VPB", "VPWR", "Z"]


def line(capacitance: float, resistance: float, segments: int) -> RCTree:
    """A uniform line of pi sections from node d."""
    nodes = ["d"] + [f"n{index}" for index in range(1, segments + 1)]
    share = capacitance / segments
    caps = {name: share for name in nodes}
    caps["d"] = caps[nodes[-1]] = share / 2
    resistors = [(nodes[index], nodes[index + 1], resistance / segments)
                 for index in range(segments)]
    return RCTree(root="d", capacitance=caps, resistors=resistors)


def three_loads(capacitance: float, resistance: float) -> list[DeckLoad]:
    pi = RCTree(root="d", capacitance={"d": capacitance / 6, "p": 5 * capacitance / 6},
                resistors=[("d", "p", resistance / 2)])
    lumped = RCTree(root="d", capacitance={"d": capacitance}, resistors=[])
    return [DeckLoad.from_tree("ladder", line(capacitance, resistance, 5)),
            DeckLoad.from_tree("pi", pi), DeckLoad.from_tree("lumped", lumped)]


def inv_job(**changes) -> LadderJob:
    fields = dict(cell=kit.full_name("inv_1"), corner=CORNER, netlist=kit.cell_spice(),
                  ports=INV_PORTS, related_pin="A", output="Y", outputs=["Y"], side={},
                  slews=[0.05], loads=three_loads(0.05, 2000.0), thresholds=LIBERTY)
    fields.update(changes)
    return LadderJob(**fields)


# ----------------------------------------------------------------------------
# Loads
# ----------------------------------------------------------------------------
def test_deck_load_keeps_the_tree():
    load = DeckLoad.from_tree("ladder", line(0.05, 2000.0, 5))
    assert load.total_capacitance == pytest.approx(0.05, rel=1e-12)
    assert load.total_resistance == pytest.approx(2000.0, rel=1e-12)
    assert load.far == "n5" and load.far_node == "ladder_5"
    assert load.output_node == "ladder_out"
    text = "\n".join(load.elements())
    assert "rladder_0 ladder_out ladder_1 400" in text
    assert "cladder_5 ladder_5 0 5e-15" in text


def test_zero_resistance_joins_its_nodes():
    tree = RCTree(root="d", capacitance={"d": 0.01, "p": 0.02}, resistors=[("d", "p", 0.0)])
    load = DeckLoad.from_tree("pi", tree)
    assert load.resistors == ()
    assert load.capacitors == (("d", pytest.approx(0.03)),)
    assert load.far_node == "pi_out"


def joined_to_the_root(load: DeckLoad) -> set[str]:
    reached, grown = {load.root}, True
    while grown:
        grown = False
        for first, second, _ in load.resistors:
            if (first in reached) != (second in reached):
                reached |= {first, second}
                grown = True
    return reached


# d -0- a -0- b -100- c -0- e -200- f, with the zero resistors in either order
CHAIN = [("d", "a", 0.0), ("a", "b", 0.0), ("b", "c", 100.0), ("c", "e", 0.0),
         ("e", "f", 200.0)]
CHAIN_CAPACITANCE = {"d": 0.001, "a": 0.002, "b": 0.004, "c": 0.008, "e": 0.016, "f": 0.032}


@pytest.mark.parametrize("order", [[0, 1, 2, 3, 4], [4, 3, 2, 1, 0], [1, 0, 3, 2, 4]])
def test_zero_resistor_chains_join_in_any_order(order):
    tree = RCTree(root="d", capacitance=CHAIN_CAPACITANCE,
                  resistors=[CHAIN[index] for index in order])
    load = DeckLoad.from_tree("ladder", tree)
    assert load.capacitors == (("d", pytest.approx(0.007)), ("c", pytest.approx(0.024)),
                               ("f", pytest.approx(0.032)))
    assert load.resistors == (("d", "c", 100.0), ("c", "f", 200.0))
    assert load.far == "f"
    assert joined_to_the_root(load) == {"d", "c", "f"}


@pytest.mark.parametrize("first", ["a", "p"])
def test_zero_resistor_keeps_the_far_end_name(first):
    # a and p have one Elmore delay, so the far end is whichever is listed first.
    capacitance = {"d": 0.0, first: 0.01, {"a": "p", "p": "a"}[first]: 0.02}
    tree = RCTree(root="d", capacitance=capacitance, resistors=[("a", "p", 0.0),
                                                                 ("d", "a", 100.0)])
    load = DeckLoad.from_tree("pi", tree)
    assert load.far == first
    assert load.capacitors == (("d", 0.0), (first, pytest.approx(0.03)))
    assert load.resistors == (("d", first, 100.0),)


@pytest.mark.parametrize("changes, message", [
    ({"name": "Pi"}, "lower-case word"),
    ({"far": "nowhere"}, "far node"),
    ({"capacitors": (("d", -1e-3),)}, "capacitance"),
    ({"capacitors": (("d", float("nan")),)}, "capacitance"),
    ({"capacitors": (("d", 1e-3), ("d", 2e-3))}, "two capacitors"),
    ({"resistors": (("d", "p", 0.0),)}, "resistance"),
])
def test_bad_loads_fail(changes, message):
    fields = dict(name="pi", root="d", far="p", capacitors=(("d", 1e-3), ("p", 2e-3)),
                  resistors=(("d", "p", 100.0),))
    fields.update(changes)
    with pytest.raises(DeckError, match=message):
        DeckLoad(**fields)


# ----------------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------------
def test_deck_has_a_copy_on_each_load():
    text = inv_job().deck_text()
    assert text.startswith("* sortarc ladder deck")
    for name in ("ladder", "pi", "lumped"):
        assert f"x{name} a 0 0 vpwr vpwr {name}_out sky130_fd_sc_hd__inv_1" in text
    assert "* none" in text


def test_enable_deck_starts_every_load_node_at_the_other_rail():
    job = LadderJob(cell=kit.full_name("ebufn_8"), corner=CORNER, netlist=kit.cell_spice(),
                    ports=EBUFN_PORTS, related_pin="TE_B", output="Z", outputs=["Z"],
                    side={"A": 1}, slews=[0.05], loads=three_loads(0.05, 2000.0),
                    thresholds=LIBERTY, enable_edge="fall", driven_level=1)
    assert job.edges() == ("fall",)
    conditions = next(row for row in job.deck_text().splitlines() if row.startswith(".ic"))
    nodes = conditions.split()[1:]
    assert len(nodes) == 6 + 2 + 1
    assert all(entry.endswith("=0") for entry in nodes)
    with pytest.raises(DeckError, match="needs a driven level"):
        LadderJob(**{**job.__dict__, "driven_level": None})


@pytest.mark.parametrize("changes, message", [
    ({"slews": []}, "at least one slew"),
    ({"loads": []}, "at least one load"),
    ({"output": "X"}, "not among"),
    ({"enable_edge": "up", "driven_level": 1}, "rise or fall"),
])
def test_bad_jobs_fail(changes, message):
    with pytest.raises(DeckError, match=message):
        inv_job(**changes)


def test_repeated_load_names_fail():
    loads = three_loads(0.05, 2000.0)
    with pytest.raises(DeckError, match="repeat"):
        inv_job(loads=[loads[0], loads[0]])


# ----------------------------------------------------------------------------
# Simulation
# ----------------------------------------------------------------------------
def test_inv_1_on_ladder_pi_and_lumped(tmp_path):
    job = inv_job()
    arc = ArcJob(kit.full_name("inv_1"), CORNER, kit.cell_spice(), INV_PORTS, "A", "Y", ["Y"],
                 {}, [0.05], [0.05], LIBERTY)
    record, table = run_jobs([job, arc], workers=2, build_dir=tmp_path)
    assert len(record["points"]) == 2 * 3
    by_key = {(point["load"], point["in_edge"]): point for point in record["points"]}

    for edge in ("rise", "fall"):
        ladder, pi, lumped = (by_key[(name, edge)] for name in ("ladder", "pi", "lumped"))

        # The line's resistance shields part of its capacitance, and the far end
        # lags the driving point.
        assert ladder["delay"] < lumped["delay"]
        assert ladder["far_delay"] > ladder["delay"]
        assert lumped["far_delay"] == pytest.approx(lumped["delay"], rel=1e-9)

    # The lumped copy is the arc deck's own load, so the arc deck gives it again.
    for point in table["points"]:
        lumped = by_key[("lumped", point["in_edge"])]
        assert lumped["delay"] == pytest.approx(point["delay"], rel=0.01)
        assert lumped["transition"] == pytest.approx(point["transition"], rel=0.01)

    # the same point in batch ngspice, at the driving point and the far end
    point = by_key[("ladder", "rise")]
    measured = batch_measure(job.point_deck(point), tmp_path / "batch",
                             ("delay", "transition", "far_delay", "far_transition"))
    assert measured["delay"] == pytest.approx(point["delay"] * 1e-9, rel=0.01)
    assert measured["transition"] == pytest.approx(point["transition"] * 1e-9, rel=0.01)
    assert measured["far_delay"] == pytest.approx(point["far_delay"] * 1e-9, rel=0.01)
    assert measured["far_transition"] == pytest.approx(point["far_transition"] * 1e-9, rel=0.01)


def test_point_deck_needs_a_whole_point():
    point = {"load": "pi", "slew": 0.05, "in_edge": "rise", "out_edge": "fall", "tstop": 1.0}
    text = inv_job().point_deck(point)
    assert "far_delay" in text and "v(pi_1)" in text
    with pytest.raises(DeckError, match="no load named"):
        inv_job().point_deck(dict(point, load="star"))
    with pytest.raises(DeckError, match="lacks"):
        inv_job().point_deck({key: value for key, value in point.items() if key != "tstop"})
