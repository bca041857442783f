# ============================================================================
# test_bus.py  Bus wires, ladder runs, classes and the worst class
# ============================================================================
import math
from pathlib import Path

import numpy as np
import pytest

from sortarc import bus
from sortarc.bus import BusError, Conductor, Layer, Line
from sortarc.pending import listed_misses
from sortarc.spice import measure
from sortarc.spice.decks import render, spice_number
from sortarc.spice.jobs.bus import BusJob, ladder_cards
from sortarc.spice.ngspice import Session
from sortarc.spice.pool import run_jobs

CASES = Path(__file__).parent / "cases"
PENDING = Path(__file__).parents[1] / "signoff" / "pending"
LAYER = Layer(0.0285, 1.26, 5.3711, 6.32, 38.85, "sheet", "magic")
LIGHT = 299792458.0
BOUND = 0.02


# ----------------------------------------------------------------------------
# Layer values
# ----------------------------------------------------------------------------
def test_per_micrometre_values_by_hand():
    values = bus.bus_values(LAYER)
    signal, rail = values.line.signals[0], values.line.conductors[0]

    # resistivity 0.0285 x 1.26 = 0.03591 ohm um; over 2 x 0.8 um2 and 2 x 2 um2
    assert signal.resistance == pytest.approx(0.02244375, rel=1e-9)
    assert rail.resistance == pytest.approx(0.0089775, rel=1e-9)

    # e = 6.32 aF/um2 x 5.3711 um = 33.945 aF/um, so er = 33.945 / 8.8542 = 3.8338
    assert values.permittivity == pytest.approx(3.8338, rel=1e-4)

    # W/H = 0.14895, T/H = 0.37236, (T/H)^0.222 = 0.80307
    # C1/e = 1.15 x 0.14895 + 2.80 x 0.80307 = 2.41989, C1 = 82.144 aF/um
    assert values.signal_ground == pytest.approx(82.144e-18, rel=1e-4)
    assert signal.capacitance == values.signal_ground

    # C21/e = (0.03 x 0.14895 + 0.83 x 0.37236 - 0.07 x 0.80307) (1.2 / 5.3711)^-1.34
    #       = 0.25731 x 7.4504 = 1.91708, C21 = 65.077 aF/um; at 1.1 um, x 8.3718
    assert values.signal_coupling == pytest.approx(65.077e-18, rel=1e-4)
    assert values.rail_coupling == pytest.approx(0.25731 * 8.3718 * 33.945e-18, rel=1e-4)

    # Lp = 0.2 pH/um x 2000 um x (ln(4000 / 2.8) + 0.5 + 0.2235 x 2.8 / 2000)
    #    = 400 pH x (7.26443 + 0.5 + 0.00031) = 3105.9 pH
    # M(2 um) = 400 pH x (ln(1000 + sqrt(1000001)) - sqrt(1.000001) + 0.001)
    #         = 400 pH x (7.60090 - 1.0000005 + 0.001) = 2640.8 pH
    matrix = values.line.inductance
    assert matrix[3][3] == pytest.approx(3105.9e-12, rel=1e-4)
    assert matrix[3][2] == matrix[3][4] == pytest.approx(2640.8e-12, rel=1e-4)

    # sqrt(3105.9 pH / 2000 um / (82.144 + 2 x 65.077) aF/um) = 85.53 ohm
    assert values.source_resistance == pytest.approx(85.53, rel=1e-4)

    # kit terms: 6.32 x 0.8 + 2 x 38.85 = 82.756 aF/um
    assert values.kit_ground == pytest.approx(82.756e-18, rel=1e-9)


def test_kit_layer_values():
    layer = bus.read_layer()
    assert (layer.sheet_resistance, layer.kit_thickness, layer.height,
            layer.area_capacitance, layer.perimeter_capacitance) == (0.0285, 1.26, 5.3711,
                                                                     6.32, 38.85)


def test_garbled_kit_values_fail():
    with pytest.raises(BusError, match="sets rm5 2 times"):
        bus.read_layer(CASES / "bus" / "kit_twice")
    with pytest.raises(BusError, match="no height allm5 line"):
        bus.read_layer(CASES / "bus" / "kit_no_height")
    with pytest.raises(BusError, match="kit file missing"):
        bus.read_layer(CASES / "bus")


def test_inductance_matrix_must_be_positive_definite():
    conductor = Conductor("w1", 0.0, 0.8, False, 0.02, 80e-18)
    other = Conductor("w2", 2.0, 0.8, False, 0.02, 80e-18)
    line = Line(2000.0, (conductor, other), (60e-18,), ((3e-9, 3.1e-9), (3.1e-9, 3e-9)))
    with pytest.raises(BusError, match="not positive definite"):
        line.coupling_factors()
    with pytest.raises(BusError, match="not positive definite"):
        ladder_cards(line, "rlc")


# ----------------------------------------------------------------------------
# Single wires
# ----------------------------------------------------------------------------
def single_wire(model, resistance, capacitance, source_resistance, ramp, step, stop):
    """Far-end and source waveforms of one bus wire, in s and V."""
    inductance = bus.self_inductance(bus.LENGTH, bus.WIDTH, bus.THICKNESS)
    line = Line(bus.LENGTH, (Conductor("w1", 0.0, bus.WIDTH, False, resistance, capacitance),),
                (), ((inductance,),))
    text = render("bus_wire", {"delay": "1p", "ramp": spice_number(ramp),
                               "source_resistance": spice_number(source_resistance),
                               "ladder": ladder_cards(line, model)}, CASES / "spice")
    with Session() as session:
        session.load(text.splitlines())
        session.tran(step, stop)
        return session.vector("time"), session.vector("v(sw1)"), session.vector("v(w1_20)")


def test_rc_wire_against_the_distributed_line():
    values = bus.bus_values(LAYER)
    signal = values.line.signals[0]
    total_r = signal.resistance * bus.LENGTH
    total_c = signal.capacitance * bus.LENGTH
    product = total_r * total_c
    ramp = 0.1e-12
    time, source, far = single_wire("rc", signal.resistance, signal.capacitance, 1e-3, ramp,
                                    0.01e-12, 20 * product)

    # 50% point (Sakurai, Approximation of Wiring Delay in MOSFET LSI)
    half = (measure.crossing(time, far, 0.5, "rise")
            - measure.crossing(time, source, 0.5, "rise"))
    assert half == pytest.approx(0.377 * product, rel=BOUND)

    # Elmore delay, the area above the normalised response, less half the ramp
    after = time >= 1e-12
    area = np.trapezoid(1 - far[after], time[after]) - ramp / 2
    assert area == pytest.approx(product / 2, rel=BOUND)


def test_time_of_flight():
    values = bus.bus_values(LAYER)
    capacitance = values.signal_ground
    inductance = values.signal_inductance / bus.LENGTH
    matched = math.sqrt(inductance / capacitance)
    time, source, far = single_wire("rlc", 0.0, capacitance, matched, 10e-12, 0.05e-12,
                                    200e-12)
    flight = (measure.crossing(time, far, 0.5, "rise")
              - measure.crossing(time, source, 0.5, "rise"))

    model = bus.LENGTH * math.sqrt(inductance * capacitance)
    assert flight == pytest.approx(model, rel=BOUND)

    # The partial self inductance has its return far away, so the line is a
    # slow-wave line; a miss against the dielectric's own speed must stand
    # on the open-item list with its figures.
    light = bus.LENGTH * 1e-6 * math.sqrt(values.permittivity) / LIGHT
    agrees = abs(flight - light) <= BOUND * light
    row = listed_misses(PENDING, "", kind="test").get("bus-time-of-flight")
    figures = (f"measured {flight * 1e12:.2f} ps, l sqrt(er)/c {light * 1e12:.2f} ps, "
               f"l sqrt(LC) {model * 1e12:.2f} ps")
    if agrees:
        assert row is None, f"{figures}: the comparison passes, so its row must go"
    else:
        assert row is not None, f"{figures}: miss:test:bus-time-of-flight is not listed"


# ----------------------------------------------------------------------------
# Patterns and classes
# ----------------------------------------------------------------------------
def test_reduction_gives_ten_classes():
    full = bus.full_patterns()
    assert len(full) == len(set(full)) == 32
    classes = {}
    for pattern in full:
        classes.setdefault(bus.class_of(pattern), []).append(pattern)
    assert sorted(classes) == ["ffrff", "ffrfr", "ffrrf", "ffrrr", "frrfr", "frrrf",
                               "frrrr", "rfrfr", "rfrrr", "rrrrr"]
    assert sorted(len(members) for members in classes.values()) == [2] * 4 + [4] * 6
    assert bus.class_of("rrrff") == bus.class_of("ffrrr") == bus.class_of("fffrr") \
        == bus.class_of("rrfff")
    assert len(bus.quiet_patterns()) == 65 and all(
        "0" in pattern and pattern[2] == "r" for pattern in bus.quiet_patterns())
    with pytest.raises(BusError, match="leaves the centre wire quiet"):
        bus.class_of("rr0rr")
    with pytest.raises(BusError, match="is not 5 edges"):
        bus.class_of("rrxrr")


def test_mirrored_patterns_give_equal_delays(tmp_path):
    values = bus.bus_values(LAYER)
    members = ["ffrrr", "rrrff", "rrfff", "fffrr"]
    jobs = [BusJob("rc", values.line, values.source_resistance, bus.full_patterns()),
            BusJob("rlc", values.line, values.source_resistance, members)]
    records = run_jobs(jobs, workers=2, build_dir=tmp_path)

    delays = bus.record_delays(records[0], bus.full_patterns())
    for name, group in bus.class_delays(delays).items():
        assert bus.tied(max(group), min(group)), name
    assert bus.worst_class(delays).name == "ffrff"

    inductive = bus.record_delays(records[1], members)
    assert all(bus.tied(delay, inductive["ffrrr"]) for delay in inductive.values())


# ----------------------------------------------------------------------------
# Worst class
# ----------------------------------------------------------------------------
def test_worst_class_in_both_orders():
    assert bus.worst_class({"ffrff": 0.064, "rrrrr": 0.027}).name == "ffrff"
    assert bus.worst_class({"ffrff": 0.027, "rrrrr": 0.064}).name == "rrrrr"
    assert bus.worst_class({"rrrrr": 0.064, "ffrff": 0.027}).name == "rrrrr"
    assert bus.worst_class({"rrfrr": 0.064, "rrrrr": 0.027}).name == "ffrff"


def test_worst_class_ties_within_half_a_percent():
    tied = bus.worst_class({"ffrff": 1.000, "rrrrr": 0.996})
    assert tied.name == "ffrff" and tied.tied == ("ffrff", "rrrrr")
    apart = bus.worst_class({"ffrff": 1.000, "rrrrr": 0.9949})
    assert apart.tied == ("ffrff",)

    full = bus.worst_class({"ffrff": 1.000, "rrrrr": 0.996})
    assert bus.reduced_holds(full, bus.worst_class({"rrrrr": 0.996}))
    assert not bus.reduced_holds(full, bus.worst_class({"rrrrr": 0.9949}))


def record(entries):
    return {"kind": "bus", "patterns": entries}


@pytest.mark.parametrize("entries, message", [
    ([{"pattern": "ffrff", "delay": 0.06}], "lacks patterns rrrrr"),
    ([{"pattern": "ffrff", "delay": 0.06}, {"pattern": "rrrrr", "delay": "fast"}],
     "rrrrr has no usable delay"),
    ([{"pattern": "ffrff", "delay": 0.06}, {"pattern": "rrrrr", "delay": float("nan")}],
     "rrrrr has no usable delay"),
    ([{"pattern": "ffrff", "delay": 0.06}, {"pattern": "rrrrr", "delay": -0.01}],
     "rrrrr has no usable delay"),
    ([{"pattern": "ffrff", "delay": 0.06}, {"pattern": "rrr", "delay": 0.02}],
     "is not 5 edges"),
    ([{"pattern": "ffrff", "delay": 0.06}, {"pattern": "ffrff", "delay": 0.06},
      {"pattern": "rrrrr", "delay": 0.02}], "appears twice"),
])
def test_missing_or_garbled_record_fails(entries, message):
    with pytest.raises(BusError, match=message):
        bus.record_delays(record(entries), ["ffrff", "rrrrr"])


def test_record_of_another_kind_or_no_delays_fails():
    with pytest.raises(BusError, match="not a bus record"):
        bus.record_delays({"kind": "arc", "patterns": []}, ["ffrff"])
    with pytest.raises(BusError, match="no delays"):
        bus.worst_class({})
    with pytest.raises(BusError, match="no usable delay"):
        bus.worst_class({"ffrff": None})


# ----------------------------------------------------------------------------
# Criteria and listed misses
# ----------------------------------------------------------------------------
def criteria(**passed):
    return {item: {"passed": passed.get(item.replace("-", "_"), True)}
            for item in bus.CRITERIA}


def test_listed_misses_must_match_the_criteria():
    listed = listed_misses(CASES / "bus" / "pending", bus.STUDY, kind="study")
    assert listed == {"rlc-worst": "made-up reason"}

    assert bus.judge(criteria(rlc_worst=False), listed)[1]
    lines, good = bus.judge(criteria(rlc_worst=False, rc_worst=False), listed)
    assert not good and "rc-worst: miss, not listed" in lines
    lines, good = bus.judge(criteria(), listed)
    assert not good and "rlc-worst: passes but is listed as a miss; remove its row" in lines
    lines, good = bus.judge(criteria(rlc_worst=False), dict(listed, other="reason"))
    assert not good and any(line.startswith("other: listed") for line in lines)

    with pytest.raises(Exception, match="needs an item and a reason"):
        listed_misses(CASES / "bus" / "pending_bare", bus.STUDY, kind="study")


def test_study_runs():
    runs = bus.study_runs()
    assert len(runs) == 26
    assert [(run.group, run.model, len(run.patterns)) for run in runs[:4]] == [
        ("reduced", "rc", 10), ("reduced", "rlc", 10), ("rest", "rc", 22), ("rest", "rlc", 22)]
    assert all(len(run.patterns) == 65 for run in runs if run.group == "quiet")
    sweeps = [run for run in runs if run.group in ("capacitance", "rise")]
    assert len(sweeps) == 16 and all(run.model == "rlc" and len(run.patterns) == 11
                                     for run in sweeps)
