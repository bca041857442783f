# ============================================================================
# pin_cap.py  Charge drawn by one input pin over a ramp
# ============================================================================
from __future__ import annotations

from dataclasses import asdict, dataclass, field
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


@register
@dataclass
class PinCapJob(Job):
    kind: ClassVar[str] = "pin_cap"

    cell: str
    corner: Corner
    netlist: Path
    ports: list[str]
    pin: str
    side: dict[str, int]
    outputs: list[str]
    slew: float
    thresholds: Thresholds
    three_state: list[str] = field(default_factory=list)

    def __post_init__(self):
        if self.slew <= 0:
            raise DeckError(f"slew {self.slew} ns is not positive")
        if not self.outputs:
            raise DeckError("a pin capacitance job needs the cell outputs")
        stray = sorted(set(self.three_state) - set(self.outputs))
        if stray:
            raise DeckError(f"three-state output {', '.join(stray)} is not among "
                            f"{self.outputs}")
        check_pins(self.ports, [self.pin], self.side, self.outputs)

    def label(self) -> str:
        side = " ".join(f"{pin}={bit}" for pin, bit in sorted(self.side.items())) or "-"
        return f"pin_cap {kit.short_name(self.cell)} {self.pin} side {side} {self.corner.name}"

    def deck_text(self) -> str:
        vdd = self.corner.vdd
        signals = {self.pin, *self.side, *self.outputs}
        values = common_values(self.cell, self.corner, self.netlist)
        values.update(pulse("rise", vdd, self.thresholds.ramp_time(self.slew, "rise")))
        values.update({
            "pin":          self.pin,
            "side_sources": side_sources(self.side, vdd),
            "pin_node":     node(self.pin),
            "ports":        port_list(self.ports, signals),
        })
        return render("pin_cap", values)

    def program(self) -> dict:
        return {
            "kind":        "pin_cap",
            "slew":        self.slew,
            "edges":       ["rise", "fall"],
            "thresholds":  asdict(self.thresholds),
            "print_step":  PRINT_STEP,
            "three_state": sorted(self.three_state),
        }

    def run(self, session) -> dict:
        vdd = self.corner.vdd

        # A three-state output floats while its enable pin toggles, so it
        # rests at no rail and is left out of the settling check.
        checked = [output for output in self.outputs if output not in self.three_state]

        result = {}
        for edge in measure.EDGES:
            label = f"{self.label()} input {edge}"
            ramp = self.thresholds.ramp_time(self.slew, edge)
            session.alter("@vpin[pulse]", pulse_vector(edge, vdd, ramp))

            # An output may keep its level when this pin toggles
            stop = INPUT_DELAY + ramp + WINDOW_BASE
            run = settle_run(session, stop, self.pin, checked, vdd, label, must_switch=False)
            drawn = -session.vector("i(vpin)")
            swing = vdd if edge == "rise" else -vdd
            try:
                # ngspice may end a sample short of TSTOP by rounding
                farads = measure.capacitance(run["time"] * NS, drawn, INPUT_DELAY * NS,
                                             run["time"][-1] * NS, swing)
            except MeasureError as exc:
                raise MeasureError(f"{label}: {exc}") from None
            result[f"{edge}_capacitance"] = farads / PF

        return {
            "kind":             "pin_cap",
            "cell":             self.cell,
            "corner":           self.corner.name,
            "pin":              self.pin,
            "side":             dict(self.side),
            "rise_capacitance": result["rise_capacitance"],
            "fall_capacitance": result["fall_capacitance"],
        }
