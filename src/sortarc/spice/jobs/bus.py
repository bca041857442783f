# ============================================================================
# bus.py  Five-wire RC or RLC bus over a list of patterns
# ============================================================================
from __future__ import annotations

from dataclasses import dataclass
from typing import ClassVar

import numpy as np

from sortarc import bus
from sortarc.bus import FALL_EDGE, QUIET, RISE_EDGE, BusError, Line
from sortarc.spice import measure
from sortarc.spice.decks import NS, DeckError, render, spice_number
from sortarc.spice.jobs.base import Job, register
from sortarc.spice.measure import MeasureError

# ----------------------------------------------------------------------------
# Settings (ns, V)
# ----------------------------------------------------------------------------
MODELS         = ("rc", "rlc")
SWING          = 1.0
SOURCE_DELAY   = 0.05
STEP           = 0.002
SETTLE_TAUS    = 6.0
MAX_DOUBLINGS  = 4
STEP_CHECK     = 0.001
HOLD_TIME      = 1.0e6


# ----------------------------------------------------------------------------
# Ladder cards
# ----------------------------------------------------------------------------
def node(conductor, index: int, segments: int) -> str:
    if conductor.tied and index in (0, segments):
        return "0"
    return f"{conductor.name}_{index}"


def ladder_cards(line: Line, model: str, capacitance_factor: float = 1.0,
                 segments: int = bus.SEGMENTS) -> str:
    """Pi segments of every conductor: series R (and L), half the segment's ground
    and coupling capacitance at each end, and K between every pair of inductors
    of one segment index."""
    if model not in MODELS:
        raise DeckError(f"bus model must be one of {', '.join(MODELS)}, not {model!r}")
    if segments < 1 or not capacitance_factor > 0:
        raise DeckError(f"{segments} segments and capacitance factor {capacitance_factor} "
                        f"make no ladder")
    length = line.length / segments
    conductors = line.conductors
    factors = line.coupling_factors() if model == "rlc" else None
    cards = []

    # series elements
    for number, conductor in enumerate(conductors):
        cards.append(f"* {conductor.name}")
        resistance = conductor.resistance * length
        inductance = line.inductance[number][number]
        for index in range(1, segments + 1):
            start = node(conductor, index - 1, segments)
            end = node(conductor, index, segments)
            name = f"{conductor.name}_{index}"
            if model == "rc":
                cards.append(f"r{name} {start} {end} {spice_number(resistance)}")
                continue
            if resistance > 0:
                middle = f"{conductor.name}_{index}m"
                cards.append(f"r{name} {start} {middle} {spice_number(resistance)}")
                start = middle
            cards.append(f"l{name} {start} {end} {spice_number(inductance / segments)}")

    # ground and coupling capacitance, half a segment's at each end
    cards.append("* capacitance")
    for index in range(segments + 1):
        share = length * capacitance_factor * (0.5 if index in (0, segments) else 1.0)
        for conductor in conductors:
            here = node(conductor, index, segments)
            if here != "0":
                cards.append(f"cg{conductor.name}_{index} {here} 0 "
                             f"{spice_number(conductor.capacitance * share)}")
        for left, right, coupling in zip(conductors, conductors[1:], line.coupling):
            first, second = node(left, index, segments), node(right, index, segments)
            if first == second == "0":
                continue
            cards.append(f"cc{left.name}{right.name}_{index} {first} {second} "
                         f"{spice_number(coupling * share)}")

    # mutual inductance
    if factors is not None:
        cards.append("* mutual inductance")
        for index in range(1, segments + 1):
            for first in range(len(conductors)):
                for second in range(first + 1, len(conductors)):
                    name = f"{conductors[first].name}{conductors[second].name}_{index}"
                    cards.append(f"k{name} l{conductors[first].name}_{index} "
                                 f"l{conductors[second].name}_{index} "
                                 f"{spice_number(factors[first, second])}")
    return "\n".join(cards)


# ----------------------------------------------------------------------------
# Sources
# ----------------------------------------------------------------------------
def levels(edge: str) -> tuple[float, float]:
    if edge == RISE_EDGE:
        return 0.0, SWING
    if edge == FALL_EDGE:
        return SWING, 0.0
    if edge == QUIET:
        return 0.0, 0.0
    raise DeckError(f"edge {edge!r} is not {RISE_EDGE}, {FALL_EDGE} or {QUIET}")


def pulse_vector(edge: str, rise: float) -> str:
    start, end = levels(edge)
    values = (start, end, SOURCE_DELAY * NS, rise * NS, rise * NS, HOLD_TIME * NS,
              2 * HOLD_TIME * NS)
    return "[ " + " ".join(spice_number(value) for value in values) + " ]"


# ----------------------------------------------------------------------------
# Job
# ----------------------------------------------------------------------------
@register
@dataclass
class BusJob(Job):
    kind: ClassVar[str] = "bus"

    model: str
    line: Line
    source_resistance: float       # ohm, before the resistance factor
    patterns: list[str]
    resistance_factor: float = 1.0
    capacitance_factor: float = 1.0
    rise: float = bus.RISE         # ns, 0 to 100%
    receiver: float = bus.RECEIVER

    def __post_init__(self):
        if self.model not in MODELS:
            raise DeckError(f"bus model must be one of {', '.join(MODELS)}, not "
                            f"{self.model!r}")
        if not self.patterns:
            raise DeckError("a bus job needs at least one pattern")
        if len(set(self.patterns)) != len(self.patterns):
            raise DeckError("a bus job lists a pattern twice")
        try:
            for pattern in self.patterns:
                bus.check_pattern(pattern)
        except BusError as error:
            raise DeckError(str(error)) from None
        if [conductor.name for conductor in self.line.signals] != \
                [f"w{index + 1}" for index in range(bus.WIRES)]:
            raise DeckError(f"a bus job needs the signal wires w1 to w{bus.WIRES}")
        for name in ("source_resistance", "resistance_factor", "capacitance_factor", "rise"):
            if not getattr(self, name) > 0:
                raise DeckError(f"bus {name} {getattr(self, name)} is not positive")
        if self.receiver < 0:
            raise DeckError(f"receiver {self.receiver} F is negative")

    @property
    def resistance(self) -> float:
        return self.source_resistance * self.resistance_factor

    def variant(self) -> str:
        return (f"source resistance x{self.resistance_factor:g}, capacitance "
                f"x{self.capacitance_factor:g}, rise {self.rise * 1e3:g} ps")

    def label(self) -> str:
        return f"bus {self.model} {self.variant()}, {len(self.patterns)} patterns"

    def deck_text(self) -> str:
        values = {
            "model":             self.model.upper(),
            "variant":           self.variant(),
            "delay":             spice_number(SOURCE_DELAY * NS),
            "rise":              spice_number(self.rise * NS),
            "width":             spice_number(HOLD_TIME * NS),
            "period":            spice_number(2 * HOLD_TIME * NS),
            "source_resistance": spice_number(self.resistance),
            "ladder":            ladder_cards(self.line, self.model, self.capacitance_factor),
            "far":               bus.SEGMENTS,
            "receiver":          spice_number(self.receiver),
        }
        for index, edge in enumerate(self.patterns[0]):
            start, end = levels(edge)
            values[f"w{index + 1}_start"] = spice_number(start)
            values[f"w{index + 1}_end"] = spice_number(end)
        return render("bus", values)

    def program(self) -> dict:
        return {
            "kind":      self.kind,
            "patterns":  list(self.patterns),
            "step":      STEP,
            "settle":    {"taus": SETTLE_TAUS, "doublings": MAX_DOUBLINGS},
            "step_check": {"pattern": self.patterns[0], "bound": STEP_CHECK},
        }

    # ----- simulation
    def estimate(self) -> float:
        """ns; the window, from the centre wire as a lumped RC with both neighbours
        switching against it, so that its coupling counts twice."""
        signal = self.line.signals[bus.CENTRE]
        length = self.line.length
        per_length = signal.capacitance + 4 * max(self.line.coupling)
        capacitance = per_length * length * self.capacitance_factor + self.receiver
        tau = (self.resistance + signal.resistance * length) * capacitance
        return SOURCE_DELAY + self.rise + SETTLE_TAUS * tau / NS

    def _pattern(self, session, pattern: str, stop: float, step: float) -> dict:
        label = f"{self.label()}: pattern {pattern}"
        far = [f"v(w{index + 1}_{bus.SEGMENTS})" for index in range(bus.WIRES)]
        for doublings in range(MAX_DOUBLINGS + 1):
            if doublings:
                stop *= 2

            # A transient that followed another one in the session sometimes took
            # 30 times the CPU over the same time points, so every transient
            # starts from a reset circuit, which drops the alters as well.
            session.command("reset")
            for index, edge in enumerate(pattern):
                session.alter(f"@vw{index + 1}[pulse]", pulse_vector(edge, self.rise))
            session.tran(step * NS, stop * NS)
            waves = [session.vector(name) for name in far]
            if all(abs(wave[-1] - levels(edge)[1]) <= measure.SETTLE_FRACTION * SWING
                   for wave, edge in zip(waves, pattern)):
                break
        else:
            finals = ", ".join(f"w{index + 1} {wave[-1]:.4g} V"
                               for index, wave in enumerate(waves))
            raise MeasureError(f"{label}: far ends do not settle within 1% after "
                               f"{MAX_DOUBLINGS} doublings (TSTOP {stop:.4g} ns, {finals})")

        time = session.vector("time") / NS
        source = session.vector(f"v(sw{bus.CENTRE + 1})")
        output = waves[bus.CENTRE]
        edge = "rise" if pattern[bus.CENTRE] == RISE_EDGE else "fall"
        try:
            start = measure.crossing(time, source, SWING / 2, edge)
            end = measure.crossing(time, output, SWING / 2, edge, last=True)
        except MeasureError as error:
            raise MeasureError(f"{label}: {error}") from None
        peak = float(np.max(output) if edge == "rise" else np.min(output))
        overshoot = (peak - SWING if edge == "rise" else -peak) / SWING
        return {"pattern": pattern, "delay": end - start, "peak": peak,
                "overshoot": max(overshoot, 0.0), "tstop": stop, "doublings": doublings}

    def run(self, session) -> dict:
        stop = self.estimate()
        results = [self._pattern(session, pattern, stop, STEP) for pattern in self.patterns]

        # step check on the first pattern
        first = results[0]
        fine = self._pattern(session, first["pattern"], first["tstop"], STEP / 2)
        moved = abs(fine["delay"] - first["delay"])
        if not moved <= STEP_CHECK * first["delay"]:
            raise MeasureError(f"{self.label()}: pattern {first['pattern']} delay moves "
                               f"{moved * 1e3:.4f} ps with the step halved (bound "
                               f"{STEP_CHECK * 100:g}%)")

        return {
            "kind":               self.kind,
            "model":              self.model,
            "resistance_factor":  self.resistance_factor,
            "capacitance_factor": self.capacitance_factor,
            "rise":               self.rise,
            "source_resistance":  self.resistance,
            "patterns":           results,
            "step":               STEP,
            "step_check":         {"pattern": first["pattern"], "delay": first["delay"],
                                   "delay_half_step": fine["delay"]},
        }


def study_jobs(values: bus.BusValues, runs: list[bus.StudyRun]) -> list[BusJob]:
    return [BusJob(run.model, values.line, values.source_resistance, list(run.patterns),
                   resistance_factor=run.resistance_factor,
                   capacitance_factor=run.capacitance_factor, rise=run.rise)
            for run in runs]
