# ============================================================================
# test_spice_measure.py  Waveform measurements and the RC ramp case
# ============================================================================
import math
from pathlib import Path

import numpy as np
import pytest
from scipy.optimize import brentq

from sortarc.spice import measure
from sortarc.spice.decks import render, spice_number
from sortarc.spice.measure import MeasureError
from sortarc.spice.ngspice import Session
from sortarc.thresholds import Thresholds

CASES = Path(__file__).parent / "cases" / "spice"

LIBERTY = Thresholds(0.5, 0.5, 0.5, 0.5, 0.2, 0.8, 0.2, 0.8, 1.0)
SKEWED = Thresholds(0.4, 0.6, 0.45, 0.55, 0.2, 0.8, 0.3, 0.7, 0.5)


# ----------------------------------------------------------------------------
# Crossings
# ----------------------------------------------------------------------------
def test_crossing_interpolates_between_samples():
    time = [0.0, 1.0, 2.0, 3.0]
    values = [0.0, 1.0, 3.0, 1.0]
    assert measure.crossing(time, values, 2.0, "rise") == pytest.approx(1.5)
    assert measure.crossing(time, values, 2.0, "fall") == pytest.approx(2.5)
    assert measure.crossing(time, values, 0.25, "rise") == pytest.approx(0.25)


def test_crossing_first_last_and_window():
    time = [0.0, 1.0, 2.0, 3.0, 4.0]
    values = [0.0, 2.0, 0.0, 2.0, 2.0]
    assert measure.crossing(time, values, 1.0, "rise") == pytest.approx(0.5)
    assert measure.crossing(time, values, 1.0, "rise", last=True) == pytest.approx(2.5)
    assert measure.crossing(time, values, 1.0, "rise", after=1.0) == pytest.approx(2.5)
    assert measure.crossing(time, values, 1.0, "rise", before=2.0, last=True) == pytest.approx(0.5)


def test_missing_crossing_raises():
    time = [0.0, 1.0, 2.0]
    with pytest.raises(MeasureError, match="no fall crossing"):
        measure.crossing(time, [0.0, 1.0, 2.0], 1.5, "fall")
    with pytest.raises(MeasureError, match="no rise crossing"):
        measure.crossing(time, [0.0, 1.0, 2.0], 1.5, "rise", after=1.6)


@pytest.mark.parametrize("time, values", [
    ([0.0, 1.0, 2.0], [0.0, 1.0]),
    ([0.0, 1.0, 2.0], [0.0, float("nan"), 2.0]),
    ([0.0, 2.0, 1.0], [0.0, 1.0, 2.0]),
    ([0.0], [0.0]),
])
def test_garbled_waveform_raises(time, values):
    with pytest.raises(MeasureError):
        measure.crossing(time, values, 0.5, "rise")


def test_unknown_edge_raises():
    with pytest.raises(MeasureError):
        measure.crossing([0.0, 1.0], [0.0, 1.0], 0.5, "up")


# ----------------------------------------------------------------------------
# Transition, delay, edges
# ----------------------------------------------------------------------------
def test_transition_of_a_falling_edge():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    values = np.array([1.8, 1.8, 0.0, 0.0])
    assert measure.transition(time, values, 1.8, "fall", LIBERTY) == pytest.approx(0.6)

    # fall thresholds 70% to 30% with derate 0.5
    assert measure.transition(time, values, 1.8, "fall", SKEWED) == pytest.approx(0.8)
    with pytest.raises(MeasureError):
        measure.transition(time, values, 1.8, "rise", LIBERTY)


def test_transition_of_a_rising_edge_uses_rise_thresholds():
    time = np.array([0.0, 1.0, 3.0, 4.0])
    values = np.array([0.0, 0.0, 1.8, 1.8])
    assert measure.transition(time, values, 1.8, "rise", SKEWED) == pytest.approx(2.4)


def test_delay_uses_edge_thresholds():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    rising_input = np.array([0.0, 0.0, 1.8, 1.8, 1.8])
    falling_output = np.array([1.8, 1.8, 1.8, 0.0, 0.0])
    # input at 40% is 1.4, output at 55% of a fall is 2.45
    assert measure.delay(time, rising_input, falling_output, 1.8, "rise", "fall",
                         SKEWED) == pytest.approx(1.05)
    assert measure.delay(time, rising_input, falling_output, 1.8, "rise", "fall",
                         LIBERTY) == pytest.approx(1.0)


def test_delay_can_be_negative():
    time = np.array([0.0, 1.0, 3.0])
    slow_input = np.array([0.0, 0.0, 1.8])
    early_output = np.array([1.8, 0.0, 0.0])
    assert measure.delay(time, slow_input, early_output, 1.8, "rise", "fall",
                         LIBERTY) == pytest.approx(-1.5)


def test_output_edge():
    assert measure.output_edge([0.0, 0.9, 1.8], 1.8) == "rise"
    assert measure.output_edge([1.8, 0.9, 0.0], 1.8) == "fall"
    with pytest.raises(MeasureError, match="does not switch"):
        measure.output_edge([0.0, 0.9, 0.0], 1.8)
    with pytest.raises(MeasureError, match="not at a rail"):
        measure.output_edge([0.0, 0.9, 1.7], 1.8)
    with pytest.raises(MeasureError, match="not at a rail"):
        measure.output_edge([0.9, 1.8], 1.8)


def test_settle_limit_is_one_percent_of_vdd():
    assert measure.settled([0.0, 1.8 - 0.0179], 1.8, "rise")
    assert not measure.settled([0.0, 1.8 - 0.0181], 1.8, "rise")
    assert measure.settled([1.8, 0.0179], 1.8, "fall")
    assert not measure.settled([1.8, 0.0181], 1.8, "fall")
    assert not measure.settled([0.0, 1.8], 1.8, "fall")
    assert measure.settled([1.8, 0.0], 1.8)
    with pytest.raises(MeasureError):
        measure.settled([], 1.8)


# ----------------------------------------------------------------------------
# Charge
# ----------------------------------------------------------------------------
def test_charge_trapezoid_with_partial_window():
    time = [0.0, 1.0, 2.0, 3.0]
    current = [0.0, 2.0, 2.0, 0.0]
    assert measure.charge(time, current, 0.0, 3.0) == pytest.approx(4.0)
    assert measure.charge(time, current, 0.5, 1.5) == pytest.approx(1.75)
    with pytest.raises(MeasureError, match="outside"):
        measure.charge(time, current, 0.0, 3.5)


def test_capacitance_sign():
    time = [0.0, 1.0]
    assert measure.capacitance(time, [2.0, 2.0], 0.0, 1.0, 1.0) == pytest.approx(2.0)
    assert measure.capacitance(time, [-2.0, -2.0], 0.0, 1.0, -1.0) == pytest.approx(2.0)
    with pytest.raises(MeasureError, match="wrong sign"):
        measure.capacitance(time, [2.0, 2.0], 0.0, 1.0, -1.0)
    with pytest.raises(MeasureError):
        measure.capacitance(time, [2.0, 2.0], 0.0, 1.0, 0.0)


# ----------------------------------------------------------------------------
# RC ramp in ngspice against the closed form
# ----------------------------------------------------------------------------
VDD = 1.8
RESISTANCE = 10e3
CAPACITANCE = 10e-15
RAMP = 100e-12
START = 50e-12
TAU = RESISTANCE * CAPACITANCE


def rc_rise(t: float) -> float:
    """Exact response of the RC node to a 0 to VDD ramp starting at START."""
    s = t - START
    if s <= 0:
        return 0.0
    if s <= RAMP:
        return VDD / RAMP * (s - TAU * (1 - math.exp(-s / TAU)))
    return VDD - VDD / RAMP * TAU * (math.exp(RAMP / TAU) - 1) * math.exp(-s / TAU)


def rc_time(fraction: float) -> float:
    return brentq(lambda t: rc_rise(t) - fraction * VDD, START, START + 20 * TAU, xtol=1e-18)


def simulate_rc(edge: str):
    start, end = (0.0, VDD) if edge == "rise" else (VDD, 0.0)
    text = render("ramp_rc", {
        "start_level": spice_number(start),
        "end_level":   spice_number(end),
        "input_delay": spice_number(START),
        "ramp":        spice_number(RAMP),
        "resistance":  spice_number(RESISTANCE),
        "capacitance": spice_number(CAPACITANCE),
    }, CASES)
    with Session() as session:
        session.load(text.splitlines())
        session.tran(2e-12, 2e-9)
        return session.vector("time"), session.vector("v(in)"), session.vector("v(out)")


@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_rc_ramp_matches_closed_form(edge):
    time, source, node = simulate_rc(edge)
    out_edge = measure.output_edge(node, VDD)
    assert out_edge == edge

    # a linear network falls exactly as it rises
    expected_delay = rc_time(0.5) - (START + RAMP / 2)
    expected_slew = rc_time(0.8) - rc_time(0.2)
    delay = measure.delay(time, source, node, VDD, edge, out_edge, LIBERTY)
    slew = measure.transition(time, node, VDD, out_edge, LIBERTY)
    assert delay == pytest.approx(expected_delay, rel=0.01)
    assert slew == pytest.approx(expected_slew, rel=0.01)
