# ============================================================================
# output_cap.py  Charge drawn by a disabled output over a ramp
# ============================================================================
from __future__ import annotations

from dataclasses import asdict, dataclass
from pathlib import Path
from typing import ClassVar

from sortarc import kit
from sortarc.kit import Corner
from sortarc.spice import measure
from sortarc.spice.decks import (INPUT_DELAY, NS, PF, PRINT_STEP, WINDOW_BASE, DeckError,
                                 check_pins, common_values, node, port_list, pulse,
                                 pulse_vector, render, settle_run, side_sources)
from sortarc.spice.jobs.base import Job, register
from sortarc.spice.measure import MeasureError
from sortarc.thresholds import Thresholds

# An output that is off draws only leakage at rest, far below this (A)
REST_CURRENT = 1e-6


@register
@dataclass
class OutputCapJob(Job):
    """`side` sets every input, at a vector where the output `pin` is off."""

    kind: ClassVar[str] = "output_cap"

    cell: str
    corner: Corner
    netlist: Path
    ports: list[str]
    pin: str
    side: dict[str, int]
    outputs: list[str]
    slew: float
    thresholds: Thresholds

    def __post_init__(self):
        if self.slew <= 0:
            raise DeckError(f"slew {self.slew} ns is not positive")
        if self.pin not in self.outputs:
            raise DeckError(f"output {self.pin} is not among {self.outputs}")
        check_pins(self.ports, [], self.side, self.outputs)

    def label(self) -> str:
        side = " ".join(f"{pin}={bit}" for pin, bit in sorted(self.side.items()))
        return f"output_cap {kit.short_name(self.cell)} {self.pin} side {side} {self.corner.name}"

    def deck_text(self) -> str:
        vdd = self.corner.vdd
        signals = {*self.side, *self.outputs}
        values = common_values(self.cell, self.corner, self.netlist)
        values.update(pulse("rise", vdd, self.thresholds.ramp_time(self.slew, "rise")))
        values.update({
            "pin":          self.pin,
            "side_sources": side_sources(self.side, vdd),
            "pin_node":     node(self.pin),
            "ports":        port_list(self.ports, signals),
        })
        return render("tristate_cap", values)

    def program(self) -> dict:
        return {
            "kind":       self.kind,
            "slew":       self.slew,
            "edges":      list(measure.EDGES),
            "thresholds": asdict(self.thresholds),
            "print_step": PRINT_STEP,
        }

    def run(self, session) -> dict:
        vdd = self.corner.vdd
        others = [output for output in self.outputs if output != self.pin]
        result = {}
        for edge in measure.EDGES:
            label = f"{self.label()} output {edge}"
            ramp = self.thresholds.ramp_time(self.slew, edge)
            session.alter("@vz[pulse]", pulse_vector(edge, vdd, ramp))

            stop = INPUT_DELAY + ramp + WINDOW_BASE
            run = settle_run(session, stop, self.pin, others, vdd, label, must_switch=False)
            drawn = -session.vector("i(vz)")
            if not abs(drawn[0]) < REST_CURRENT:
                raise MeasureError(f"{label}: {self.pin} draws {drawn[0] * 1e6:.4g} uA at "
                                   f"rest, so the cell drives it in this state")
            swing = vdd if edge == "rise" else -vdd
            try:
                farads = measure.capacitance(run["time"] * NS, drawn, INPUT_DELAY * NS,
                                             run["time"][-1] * NS, swing)
            except MeasureError as exc:
                raise MeasureError(f"{label}: {exc}") from None
            result[f"{edge}_capacitance"] = farads / PF

        return {
            "kind":             self.kind,
            "cell":             self.cell,
            "corner":           self.corner.name,
            "pin":              self.pin,
            "side":             dict(self.side),
            "rise_capacitance": result["rise_capacitance"],
            "fall_capacitance": result["fall_capacitance"],
        }
