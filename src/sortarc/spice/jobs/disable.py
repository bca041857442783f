# ============================================================================
# disable.py  Three-state disable timed on the output current
# ============================================================================
from __future__ import annotations

from dataclasses import asdict, dataclass
from pathlib import Path
from typing import ClassVar

import numpy as np

from sortarc import kit
from sortarc.kit import Corner
from sortarc.spice import measure
from sortarc.spice.decks import (CHECK_STEP, INPUT_DELAY, MAX_DOUBLINGS, NS, PF, PRINT_STEP,
                                 WINDOW_BASE, DeckError, check_pins, check_step, common_values,
                                 default_max_step, node, port_list, pulse, pulse_vector, render,
                                 side_sources, spice_number, with_analysis)
from sortarc.spice.jobs.base import Job, register
from sortarc.spice.measure import MeasureError
from sortarc.thresholds import Thresholds

# ----------------------------------------------------------------------------
# Held output and current levels
# ----------------------------------------------------------------------------
HOLD_FRACTION    = 0.5
CURRENT_FRACTION = 0.10
MA               = 1e-3

# Currents are in mA. The 10% level of a current near zero lies among leakage
# and the solver's current tolerance, so its crossing would time noise rather
# than the cell. A cell that drives less than 1 uA before the edge is refused.
CURRENT_FLOOR    = 1e-3


@register
@dataclass
class DisableJob(Job):
    """Output held at half the supply, timed from the disabling edge until the
    current the cell drives into it has fallen to 10% of its initial value.

    `driven_level` is the level the cell drives before the edge, and sets the
    sign of that current. `load` is the index capacitor beside the holding
    source, which carries no current and so leaves the delay unchanged.
    """

    kind: ClassVar[str] = "tristate_disable"

    cell: str
    corner: Corner
    netlist: Path
    ports: list[str]
    related_pin: str
    output: str
    outputs: list[str]
    side: dict[str, int]
    slews: list[float]
    load: float
    thresholds: Thresholds
    disable_edge: str
    driven_level: int

    def __post_init__(self):
        if self.output not in self.outputs:
            raise DeckError(f"output {self.output} is not among {self.outputs}")
        if not self.slews:
            raise DeckError("a disable job needs at least one slew")
        if min(self.slews) <= 0 or not self.load >= 0:
            raise DeckError("slews must be positive and the load not negative")
        if self.disable_edge not in measure.EDGES:
            raise DeckError(f"disabling edge must be rise or fall, not {self.disable_edge!r}")
        if isinstance(self.driven_level, bool) or self.driven_level not in (0, 1):
            raise DeckError(f"driven level must be 0 or 1, not {self.driven_level!r}")
        check_pins(self.ports, [self.related_pin], self.side, self.outputs)

    def label(self) -> str:
        side = " ".join(f"{pin}={bit}" for pin, bit in sorted(self.side.items())) or "-"
        return (f"{self.kind} {kit.short_name(self.cell)} {self.related_pin}->{self.output} "
                f"side {side} {self.corner.name}")

    def edges(self) -> tuple[str, ...]:
        return (self.disable_edge,)

    def out_edge(self) -> str:
        # Liberty names a disable edge by the level the output leaves
        return "rise" if self.driven_level == 0 else "fall"

    # ----- deck
    def deck_text(self, slew: float | None = None) -> str:
        vdd = self.corner.vdd
        slew = self.slews[0] if slew is None else slew
        edge = self.disable_edge
        signals = {self.related_pin, *self.side, *self.outputs}
        values = common_values(self.cell, self.corner, self.netlist)
        values.update(pulse(edge, vdd, self.thresholds.ramp_time(slew, edge)))
        values.update({
            "related_pin":  self.related_pin,
            "output":       self.output,
            "side_sources": side_sources(self.side, vdd),
            "input_node":   node(self.related_pin),
            "output_node":  node(self.output),
            "ports":        port_list(self.ports, signals),
            "hold_level":   spice_number(HOLD_FRACTION * vdd),
            "load":         spice_number(self.load * PF),
        })
        return render("tristate_disable", values)

    def point_deck(self, point: dict) -> str:
        """The deck of one recorded point with `.tran` and `.meas`, for batch ngspice alone."""
        try:
            slew = float(point["slew"])
            in_edge, out_edge = point["in_edge"], point["out_edge"]
            stop = float(point["tstop"])
            initial = float(point["current_initial"])
        except (KeyError, TypeError, ValueError) as exc:
            raise DeckError(f"{self.label()}: point lacks its slew, edges, window or "
                            f"initial current ({exc})") from None
        if (in_edge, out_edge) != (self.disable_edge, self.out_edge()):
            raise DeckError(f"{self.label()}: edges {in_edge!r} and {out_edge!r} are not "
                            f"this job's {self.disable_edge} and {self.out_edge()}")
        if not abs(initial) >= CURRENT_FLOOR:
            raise DeckError(f"{self.label()}: initial current {initial!r} mA is below the "
                            f"{CURRENT_FLOOR} mA floor")
        vdd = self.corner.vdd
        limits = self.thresholds
        in_level = vdd * (limits.input_rise if in_edge == "rise" else limits.input_fall)
        level = CURRENT_FRACTION * initial * MA
        toward_zero = "fall" if initial > 0 else "rise"
        pin = node(self.related_pin)
        analysis = [
            "",
            "* one point: slew %s ns, input %s" % (slew, in_edge),
            f".tran {spice_number(PRINT_STEP * NS)} {spice_number(stop * NS)}",
            ".meas tran current_initial find i(vz) at=0",
            f".meas tran delay trig v({pin}) val={spice_number(in_level)} {in_edge}=1 "
            f"targ i(vz) val={spice_number(level)} {toward_zero}=last",
        ]
        return with_analysis(self.deck_text(slew), analysis, self.label())

    def program(self) -> dict:
        return {
            "kind":         self.kind,
            "slews":        list(self.slews),
            "load":         self.load,
            "edges":        [self.disable_edge],
            "driven_level": self.driven_level,
            "thresholds":   asdict(self.thresholds),
            "print_step":   PRINT_STEP,
            "fraction":     CURRENT_FRACTION,
            "step_check":   {"slew": self.check_slew(), "step": CHECK_STEP},
        }

    # ----- simulation
    def check_slew(self) -> float:
        return self.slews[len(self.slews) // 2]

    def estimate(self, slew: float) -> float:
        return INPUT_DELAY + self.thresholds.ramp_time(slew, self.disable_edge) + WINDOW_BASE

    def _point(self, session, slew: float, stop: float, step: float = PRINT_STEP,
               max_step: float | None = None) -> dict:
        vdd = self.corner.vdd
        edge = self.disable_edge
        label = f"{self.label()} slew {slew} ns input {edge}"
        session.alter("@vin[pulse]",
                      pulse_vector(edge, vdd, self.thresholds.ramp_time(slew, edge)))

        for doublings in range(MAX_DOUBLINGS + 1):
            if doublings:
                stop *= 2
            session.tran(step * NS, stop * NS, None if max_step is None else max_step * NS)
            time = session.vector("time") / NS
            current = session.vector("i(vz)") / MA
            initial = float(current[0])
            self._check_initial(initial, label)
            level = CURRENT_FRACTION * initial
            if abs(current[-1]) < abs(level):
                break
        else:
            raise MeasureError(
                f"{label}: the cell still drives {current[-1] * 1e3:.4g} uA into "
                f"{self.output}, above 10% of its initial {initial * 1e3:.4g} uA, after "
                f"{MAX_DOUBLINGS} doublings (TSTOP {stop:.4g} ns)")

        limits = self.thresholds
        in_level = vdd * (limits.input_rise if edge == "rise" else limits.input_fall)
        try:
            start = measure.crossing(time, session.vector(f"v({node(self.related_pin)})"),
                                     in_level, edge)
            end = measure.crossing(time, current, level, "fall" if initial > 0 else "rise",
                                   last=True)
        except MeasureError as exc:
            raise MeasureError(f"{label}: {exc}") from None
        return {"slew": slew, "in_edge": edge, "out_edge": self.out_edge(),
                "delay": end - start, "current_initial": initial,
                "current_final": float(current[-1]), "tstop": stop, "doublings": doublings}

    def _check_initial(self, initial: float, label: str) -> None:
        if not np.isfinite(initial) or abs(initial) < CURRENT_FLOOR:
            raise MeasureError(f"{label}: the cell drives {initial * 1e3:.4g} uA into "
                               f"{self.output} before the edge, below the "
                               f"{CURRENT_FLOOR * 1e3:g} uA floor")
        # Driving 1 the cell pushes current into the held output, driving 0 it pulls
        if (initial > 0) != (self.driven_level == 1):
            raise MeasureError(f"{label}: the cell drives {initial * 1e3:.4g} uA into "
                               f"{self.output}, which does not match its driven level "
                               f"{self.driven_level}")

    def run(self, session) -> dict:
        stretch = 1.0
        points = []
        for slew in self.slews:
            point = self._point(session, slew, self.estimate(slew) * stretch)
            stretch *= 2 ** point["doublings"]
            points.append(point)

        # step check
        slew = self.check_slew()
        base = next(point for point in points if point["slew"] == slew)
        half = default_max_step(PRINT_STEP, base["tstop"]) / 2
        fine = self._point(session, slew, base["tstop"], step=CHECK_STEP, max_step=half)
        try:
            check_step(base["delay"], fine["delay"])
        except MeasureError as exc:
            raise MeasureError(f"{self.label()} slew {slew} ns: {exc}") from None

        return {
            "kind":        self.kind,
            "cell":        self.cell,
            "corner":      self.corner.name,
            "related_pin": self.related_pin,
            "output":      self.output,
            "side":        dict(self.side),
            "load":        self.load,
            "points":      points,
            "step_check":  {"slew": slew, "in_edge": self.disable_edge,
                            "delay": base["delay"], "delay_half_step": fine["delay"]},
        }
