# ============================================================================
# arc.py  Arc state over its slew and load grid
# ============================================================================
from __future__ import annotations

from dataclasses import asdict, dataclass
from pathlib import Path
from typing import ClassVar

from sortarc import kit
from sortarc.kit import Corner
from sortarc.spice import measure
from sortarc.spice.decks import (CHECK_STEP, INPUT_DELAY, NS, OWN_DECK, PF, PRINT_STEP,
                                 WINDOW_BASE, WINDOW_PER_PF, Bench, DeckError, check_pins,
                                 check_step, common_values, default_max_step, meas_lines, node,
                                 port_list, pulse, render, settle_run, side_sources,
                                 spice_number, with_analysis)
from sortarc.spice.jobs.base import Job, register
from sortarc.spice.measure import MeasureError
from sortarc.thresholds import Thresholds


@register
@dataclass
class ArcJob(Job):
    kind: ClassVar[str] = "arc"
    template: ClassVar[str] = "arc"

    cell: str
    corner: Corner
    netlist: Path
    ports: list[str]
    related_pin: str
    output: str
    outputs: list[str]
    side: dict[str, int]
    slews: list[float]
    loads: list[float]
    thresholds: Thresholds

    def __post_init__(self):
        if self.output not in self.outputs:
            raise DeckError(f"output {self.output} is not among {self.outputs}")
        if not self.slews or not self.loads:
            raise DeckError(f"a {self.kind} job needs at least one slew and one load")
        if min(self.slews) <= 0 or min(self.loads) < 0:
            raise DeckError("slews must be positive and loads not negative")
        check_pins(self.ports, [self.related_pin], self.side, self.outputs)

    # ----- variant hooks
    def edges(self) -> tuple[str, ...]:
        return measure.EDGES

    def start_level(self) -> int | None:
        return None

    def deck_values(self) -> dict:
        return {}

    def initial_conditions(self) -> str:
        return "* none"

    def program_values(self) -> dict:
        return {}

    # ----- deck
    def label(self) -> str:
        side = " ".join(f"{pin}={bit}" for pin, bit in sorted(self.side.items())) or "-"
        return (f"{self.kind} {kit.short_name(self.cell)} {self.related_pin}->{self.output} "
                f"side {side} {self.corner.name}")

    def check_point(self) -> tuple[float, float, str]:
        return self.slews[len(self.slews) // 2], self.loads[len(self.loads) // 2], self.edges()[0]

    def deck_text(self, slew: float | None = None, load: float | None = None,
                  edge: str | None = None) -> str:
        vdd = self.corner.vdd
        slew = self.slews[0] if slew is None else slew
        load = self.loads[0] if load is None else load
        edge = self.edges()[0] if edge is None else edge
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
            "load":         spice_number(load * PF),
        })
        values.update(self.deck_values())
        return render(self.template, values)

    # ----- shared deck
    def session_key(self) -> tuple:
        """Jobs with equal keys differ only in what `run` alters, so they can share a deck."""
        return (self.kind, self.cell, self.corner.name, str(self.netlist), tuple(self.ports),
                self.output, tuple(self.outputs), self.initial_conditions())

    def shared_deck(self, pins: list[str]) -> str:
        """A deck for several states of the cell, every input pin driven by its own
        source and set at this job's first point."""
        vdd = self.corner.vdd
        slew, load, edge = self.slews[0], self.loads[0], self.edges()[0]
        values = common_values(self.cell, self.corner, self.netlist)
        values.update({
            "kind":               self.kind,
            "input_sources":      Bench(pins).source_lines(
                self.related_pin, self.side, edge, vdd, self.thresholds.ramp_time(slew, edge)),
            "ports":              port_list(self.ports, {*pins, *self.outputs}),
            "output_node":        node(self.output),
            "output":             self.output,
            "load":               spice_number(load * PF),
            "initial_conditions": self.initial_conditions(),
        })
        return render("shared_arc", values)

    def point_deck(self, point: dict) -> str:
        """The deck of one recorded point with `.tran` and `.meas`, for batch ngspice alone."""
        try:
            slew, load = float(point["slew"]), float(point["load"])
            in_edge, out_edge = point["in_edge"], point["out_edge"]
            stop = float(point["tstop"])
        except (KeyError, TypeError, ValueError) as exc:
            raise DeckError(f"{self.label()}: point lacks its slew, load, edges or "
                            f"window ({exc})") from None
        if in_edge not in measure.EDGES or out_edge not in measure.EDGES:
            raise DeckError(f"{self.label()}: edges {in_edge!r} and {out_edge!r} are not "
                            f"rise or fall")
        if in_edge not in self.edges():
            raise DeckError(f"{self.label()}: input edge {in_edge} is not timed by this job")
        analysis = [
            "",
            "* one point: slew %s ns, load %s pF, input %s" % (slew, load, in_edge),
            f".tran {spice_number(PRINT_STEP * NS)} {spice_number(stop * NS)}",
            *meas_lines(self.thresholds, self.corner.vdd, node(self.related_pin), in_edge,
                        node(self.output), out_edge),
        ]
        return with_analysis(self.deck_text(slew, load, in_edge), analysis, self.label())

    def program(self) -> dict:
        slew, load, edge = self.check_point()
        return {
            "kind":        self.kind,
            "slews":       list(self.slews),
            "loads":       list(self.loads),
            "edges":       list(self.edges()),
            "thresholds":  asdict(self.thresholds),
            "print_step":  PRINT_STEP,
            "step_check":  {"slew": slew, "load": load, "in_edge": edge, "step": CHECK_STEP},
            **self.program_values(),
        }

    # ----- simulation
    def estimate(self, slew: float, load: float, edge: str) -> float:
        ramp = self.thresholds.ramp_time(slew, edge)
        return INPUT_DELAY + ramp + WINDOW_BASE + WINDOW_PER_PF * load

    def _point(self, session, slew: float, load: float, edge: str, stop: float | None = None,
               finals: dict | None = None, bench: Bench = OWN_DECK, **step) -> dict:
        vdd = self.corner.vdd
        label = f"{self.label()} slew {slew} ns load {load} pF input {edge}"
        ramp = self.thresholds.ramp_time(slew, edge)
        bench.drive(session, self.related_pin, self.side, edge, vdd, ramp)
        bench.load(session, load)

        stop = stop or self.estimate(slew, load, edge)
        run = settle_run(session, stop, self.related_pin, [self.output], vdd, label,
                         start_level=self.start_level(), finals=finals,
                         quiet_after=INPUT_DELAY + ramp, **step)
        output = run["outputs"][self.output]
        try:
            out_edge = measure.output_edge(output, vdd)
            delay = measure.delay(run["time"], run["input"], output, vdd, edge, out_edge,
                                  self.thresholds)
            transition = measure.transition(run["time"], output, vdd, out_edge, self.thresholds)
        except MeasureError as exc:
            raise MeasureError(f"{label}: {exc}") from None
        return {"slew": slew, "load": load, "in_edge": edge, "out_edge": out_edge,
                "delay": delay, "transition": transition, "tstop": run["tstop"],
                "doublings": run["doublings"], "stopped": run["stopped"],
                "finals": run["finals"]}

    def run(self, session, bench: Bench = OWN_DECK) -> dict:
        # A window that had to double stays stretched for the later points of
        # that edge, because at a slow corner nearly every point would
        # otherwise run twice.
        stretch = {edge: 1.0 for edge in self.edges()}

        # The first point of each edge runs its whole window, and the rails
        # it ends at let the later points of that edge stop early.
        finals = {}
        points = []
        for slew in self.slews:
            for load in self.loads:
                for edge in self.edges():
                    stop = self.estimate(slew, load, edge) * stretch[edge]
                    point = self._point(session, slew, load, edge, stop=stop,
                                        finals=finals.get(edge), bench=bench)
                    stretch[edge] *= 2 ** point["doublings"]
                    finals[edge] = point.pop("finals")
                    points.append(point)

        # step check
        slew, load, edge = self.check_point()
        base = next(point for point in points
                    if (point["slew"], point["load"], point["in_edge"]) == (slew, load, edge))
        half = default_max_step(PRINT_STEP, base["tstop"]) / 2
        fine = self._point(session, slew, load, edge, stop=base["tstop"],
                           finals=finals[edge], bench=bench, step=CHECK_STEP, max_step=half)
        try:
            check_step(base["delay"], fine["delay"])
        except MeasureError as exc:
            raise MeasureError(f"{self.label()} slew {slew} ns load {load} pF: {exc}") from None

        return {
            "kind":        self.kind,
            "cell":        self.cell,
            "corner":      self.corner.name,
            "related_pin": self.related_pin,
            "output":      self.output,
            "side":        dict(self.side),
            "points":      points,
            "step_check":  {"slew": slew, "load": load, "in_edge": edge,
                            "delay": base["delay"], "delay_half_step": fine["delay"]},
        }
