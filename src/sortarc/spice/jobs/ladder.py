# ============================================================================
# ladder.py  Arc state driving RC trees, one cell copy each
# ============================================================================
from __future__ import annotations

import math
import re
from collections import deque
from dataclasses import asdict, dataclass
from pathlib import Path
from typing import ClassVar

from sortarc import kit
from sortarc.kit import Corner
from sortarc.spice import measure
from sortarc.spice.decks import (CHECK_STEP, INPUT_DELAY, NS, OWN_DECK, PF, PRINT_STEP,
                                 SUPPLY_NODES, WINDOW_BASE, WINDOW_PER_PF, Bench, DeckError,
                                 check_pins, check_step, common_values, default_max_step,
                                 meas_lines, node, pulse, render, settle_run, side_sources,
                                 spice_number, with_analysis)
from sortarc.spice.jobs.base import Job, register
from sortarc.spice.measure import MeasureError
from sortarc.thresholds import Thresholds

LOAD_NAME = re.compile(r"^[a-z][a-z0-9]*$")

# Extra window per ohm*pF of the tree (ns), about three Elmore delays of a line
WINDOW_PER_RC = 3e-3


# ----------------------------------------------------------------------------
# Loads as deck elements
# ----------------------------------------------------------------------------
@dataclass(frozen=True)
class DeckLoad:
    """An RC tree on one cell copy's output: capacitors to ground in pF and
    resistors in ohm, between the tree's own node names."""

    name: str
    root: str
    far: str
    capacitors: tuple[tuple[str, float], ...]
    resistors: tuple[tuple[str, str, float], ...]

    def __post_init__(self):
        if not LOAD_NAME.match(self.name):
            raise DeckError(f"load name {self.name!r} must be a lower-case word")
        names = [name for name, _ in self.capacitors]
        if len(set(names)) != len(names):
            raise DeckError(f"load {self.name}: a node carries two capacitors")
        known = set(names) | {self.root}
        for first, second, _ in self.resistors:
            known |= {first, second}
        if self.far not in known:
            raise DeckError(f"load {self.name}: far node {self.far!r} is not in the tree")
        for name, value in self.capacitors:
            if not math.isfinite(value) or value < 0:
                raise DeckError(f"load {self.name}: capacitance {value!r} pF at {name}")
        for first, second, value in self.resistors:
            if not math.isfinite(value) or value <= 0:
                raise DeckError(f"load {self.name}: resistance {value!r} ohm from {first} "
                                f"to {second}")

    @classmethod
    def from_tree(cls, name: str, tree) -> "DeckLoad":
        """From an RC tree with `root`, `capacitance`, `resistors` and `far_end()`.

        Zero resistors join their two nodes, because ngspice refuses a
        resistor of zero ohm. A joined node keeps the root's name if it holds
        the root, else the far end's if it holds that, else the name of its
        node nearest the root.
        """
        below: dict[str, list[tuple[str, float]]] = {}
        for parent, child, value in tree.resistors:
            below.setdefault(parent, []).append((child, value))

        # Walk from the root so that a zero resistor listed after the ones
        # below it still joins them to its parent.
        top = {tree.root: tree.root}
        walked = []
        queue = deque([tree.root])
        while queue:
            parent = queue.popleft()
            for child, value in below.get(parent, []):
                top[child] = top[parent] if value == 0 else child
                walked.append((parent, child, float(value)))
                queue.append(child)

        # names of joined nodes
        far = tree.far_end()
        kept = {group: group for group in top.values()}
        if top[far] != tree.root:
            kept[top[far]] = far
        joined = {node: kept[group] for node, group in top.items()}

        resistors = [(joined[parent], joined[child], value)
                     for parent, child, value in walked if value != 0]
        capacitance = {}
        for node_name, value in tree.capacitance.items():
            target = joined[node_name]
            capacitance[target] = capacitance.get(target, 0.0) + float(value)
        return cls(name=name, root=tree.root, far=joined[far],
                   capacitors=tuple(capacitance.items()), resistors=tuple(resistors))

    @property
    def total_capacitance(self) -> float:
        return sum(value for _, value in self.capacitors)

    @property
    def total_resistance(self) -> float:
        return sum(value for _, _, value in self.resistors)

    def node_names(self) -> dict[str, str]:
        """Deck node of every tree node: the root is the copy's output."""
        order = [self.root] + [name for name, _ in self.capacitors]
        for first, second, _ in self.resistors:
            order += [first, second]
        names = {}
        for tree_node in order:
            if tree_node not in names:
                names[tree_node] = (f"{self.name}_out" if tree_node == self.root
                                    else f"{self.name}_{len(names)}")
        return names

    @property
    def output_node(self) -> str:
        return f"{self.name}_out"

    @property
    def far_node(self) -> str:
        return self.node_names()[self.far]

    def elements(self) -> list[str]:
        names = self.node_names()
        lines = [f"* {self.name}: {self.total_capacitance:.6g} pF, "
                 f"{self.total_resistance:.6g} ohm"]
        for index, (first, second, value) in enumerate(self.resistors):
            lines.append(f"r{self.name}_{index} {names[first]} {names[second]} "
                         f"{spice_number(value)}")
        for index, (name, value) in enumerate(self.capacitors):
            if value > 0:
                lines.append(f"c{self.name}_{index} {names[name]} 0 {spice_number(value * PF)}")
        return lines


# ----------------------------------------------------------------------------
# Job
# ----------------------------------------------------------------------------
@register
@dataclass
class LadderJob(Job):
    """One state of an arc at a few input slews, with a copy of the cell on
    each load. With `enable_edge` the arc is a three-state enable, timed on
    that edge alone, every node of every load starting at the rail opposite
    `driven_level`."""

    kind: ClassVar[str] = "ladder"
    template: ClassVar[str] = "ladder"

    cell: str
    corner: Corner
    netlist: Path
    ports: list[str]
    related_pin: str
    output: str
    outputs: list[str]
    side: dict[str, int]
    slews: list[float]
    loads: list[DeckLoad]
    thresholds: Thresholds
    enable_edge: str | None = None
    driven_level: int | None = None

    def __post_init__(self):
        if self.output not in self.outputs:
            raise DeckError(f"output {self.output} is not among {self.outputs}")
        if not self.slews or min(self.slews) <= 0:
            raise DeckError(f"{self.label()}: needs at least one slew, each positive")
        if not self.loads:
            raise DeckError(f"{self.label()}: needs at least one load")
        names = [load.name for load in self.loads]
        if len(set(names)) != len(names):
            raise DeckError(f"{self.label()}: load names {names} repeat")
        if (self.enable_edge is None) != (self.driven_level is None):
            raise DeckError(f"{self.label()}: an enable edge needs a driven level")
        if self.enable_edge is not None and self.enable_edge not in measure.EDGES:
            raise DeckError(f"{self.label()}: enabling edge must be rise or fall, "
                            f"not {self.enable_edge!r}")
        if self.driven_level is not None and (isinstance(self.driven_level, bool)
                                              or self.driven_level not in (0, 1)):
            raise DeckError(f"{self.label()}: driven level must be 0 or 1, "
                            f"not {self.driven_level!r}")
        check_pins(self.ports, [self.related_pin], self.side, self.outputs)

    def edges(self) -> tuple[str, ...]:
        return measure.EDGES if self.enable_edge is None else (self.enable_edge,)

    def start_level(self) -> int | None:
        return None if self.driven_level is None else 1 - self.driven_level

    def label(self) -> str:
        side = " ".join(f"{pin}={bit}" for pin, bit in sorted(self.side.items())) or "-"
        loads = ",".join(load.name for load in self.loads)
        return (f"{self.kind} {kit.short_name(self.cell)} {self.related_pin}->{self.output} "
                f"side {side} loads {loads} {self.corner.name}")

    # ----- deck
    def _copy_line(self, load: DeckLoad) -> str:
        nodes = []
        for port in self.ports:
            if port in SUPPLY_NODES:
                nodes.append(SUPPLY_NODES[port])
            elif port == self.output:
                nodes.append(load.output_node)
            elif port in self.outputs:
                nodes.append(f"{load.name}_{node(port)}")
            elif port == self.related_pin or port in self.side:
                nodes.append(node(port))
            else:
                raise DeckError(f"port {port} is neither a supply nor a known pin")
        return f"x{load.name} {' '.join(nodes)} {self.cell}"

    def _initial_conditions(self) -> str:
        level = self.start_level()
        if level is None:
            return "* none"

        # A disabled output floats, so every node of every load is held at
        # the rail opposite its driven level until the transient starts.
        value = spice_number(self.corner.vdd * level)
        nodes = [name for load in self.loads for name in load.node_names().values()]
        return ".ic " + " ".join(f"v({name})={value}" for name in nodes)

    def deck_text(self, slew: float | None = None, edge: str | None = None) -> str:
        vdd = self.corner.vdd
        slew = self.slews[0] if slew is None else slew
        edge = self.edges()[0] if edge is None else edge
        values = common_values(self.cell, self.corner, self.netlist)
        values.update(pulse(edge, vdd, self.thresholds.ramp_time(slew, edge)))
        values.update({
            "related_pin":        self.related_pin,
            "output":             self.output,
            "side_sources":       side_sources(self.side, vdd),
            "input_node":         node(self.related_pin),
            "copies":             "\n".join(self._copy_line(load) for load in self.loads),
            "load_elements":      "\n".join(line for load in self.loads
                                            for line in load.elements()),
            "initial_conditions": self._initial_conditions(),
        })
        return render(self.template, values)

    # ----- shared deck
    def session_key(self) -> tuple:
        """Jobs with equal keys differ only in what `run` alters, so they can share a deck."""
        return (self.kind, self.cell, self.corner.name, str(self.netlist), tuple(self.ports),
                self.output, tuple(self.outputs), tuple(self.slews), tuple(self.loads),
                self.edges(), self.start_level())

    def shared_deck(self, pins: list[str]) -> str:
        """A deck for several states of the cell on these loads, every input pin
        driven by its own source and set at this job's first point."""
        vdd = self.corner.vdd
        slew, edge = self.slews[0], self.edges()[0]
        values = common_values(self.cell, self.corner, self.netlist)
        values.update({
            "kind":               self.kind,
            "output":             self.output,
            "input_sources":      Bench(pins).source_lines(
                self.related_pin, self.side, edge, vdd, self.thresholds.ramp_time(slew, edge)),
            "copies":             "\n".join(self._copy_line(load) for load in self.loads),
            "load_elements":      "\n".join(line for load in self.loads
                                            for line in load.elements()),
            "initial_conditions": self._initial_conditions(),
        })
        return render("shared_ladder", values)

    def point_deck(self, point: dict) -> str:
        """The deck of one recorded point, with `.tran` and `.meas` at the driving
        point and the far end of the point's load, for batch ngspice alone."""
        try:
            slew, stop = float(point["slew"]), float(point["tstop"])
            in_edge, out_edge, name = point["in_edge"], point["out_edge"], point["load"]
        except (KeyError, TypeError, ValueError) as exc:
            raise DeckError(f"{self.label()}: point lacks its slew, edges, load or "
                            f"window ({exc})") from None
        if in_edge not in self.edges() or out_edge not in measure.EDGES:
            raise DeckError(f"{self.label()}: edges {in_edge!r} to {out_edge!r} are not "
                            f"timed by this job")
        found = [load for load in self.loads if load.name == name]
        if not found:
            raise DeckError(f"{self.label()}: no load named {name!r}")
        load = found[0]

        analysis = ["", f"* one point: slew {slew} ns, input {in_edge}, load {name}",
                    f".tran {spice_number(PRINT_STEP * NS)} {spice_number(stop * NS)}"]
        for prefix, target in (("", load.output_node), ("far_", load.far_node)):
            analysis += meas_lines(self.thresholds, self.corner.vdd, node(self.related_pin),
                                   in_edge, target, out_edge, prefix)
        return with_analysis(self.deck_text(slew, in_edge), analysis, self.label())

    def program(self) -> dict:
        return {
            "kind":        self.kind,
            "slews":       list(self.slews),
            "edges":       list(self.edges()),
            "loads":       [asdict(load) for load in self.loads],
            "thresholds":  asdict(self.thresholds),
            "print_step":  PRINT_STEP,
            "step_check":  {"slew": self.check_point()[0], "in_edge": self.check_point()[1],
                            "step": CHECK_STEP},
            "start_level": self.start_level(),
        }

    def check_point(self) -> tuple[float, str]:
        return self.slews[len(self.slews) // 2], self.edges()[0]

    # ----- simulation
    def estimate(self, slew: float, edge: str) -> float:
        ramp = self.thresholds.ramp_time(slew, edge)
        heaviest = max(self.loads, key=lambda load: load.total_capacitance)
        rc = max(load.total_resistance * load.total_capacitance for load in self.loads)
        return (INPUT_DELAY + ramp + WINDOW_BASE + WINDOW_PER_PF * heaviest.total_capacitance
                + WINDOW_PER_RC * rc)

    def _point(self, session, slew: float, edge: str, stop: float, finals: dict | None = None,
               bench: Bench = OWN_DECK, **step) -> tuple[list[dict], dict]:
        vdd = self.corner.vdd
        label = f"{self.label()} slew {slew} ns input {edge}"
        ramp = self.thresholds.ramp_time(slew, edge)
        bench.drive(session, self.related_pin, self.side, edge, vdd, ramp)

        watched = [name for load in self.loads for name in (load.output_node, load.far_node)]
        run = settle_run(session, stop, self.related_pin, watched, vdd, label,
                         start_level=self.start_level(), finals=finals,
                         quiet_after=INPUT_DELAY + ramp, **step)
        points = []
        for load in self.loads:
            waves = run["outputs"]
            try:
                out_edge = measure.output_edge(waves[load.output_node], vdd)
                values = {}
                for key, name in (("", load.output_node), ("far_", load.far_node)):
                    values[f"{key}delay"] = measure.delay(
                        run["time"], run["input"], waves[name], vdd, edge, out_edge,
                        self.thresholds)
                    values[f"{key}transition"] = measure.transition(
                        run["time"], waves[name], vdd, out_edge, self.thresholds)
            except MeasureError as exc:
                raise MeasureError(f"{label} load {load.name}: {exc}") from None
            points.append({"load": load.name, "slew": slew, "in_edge": edge,
                           "out_edge": out_edge, **values, "tstop": run["tstop"],
                           "doublings": run["doublings"], "stopped": run["stopped"]})
        return points, run["finals"]

    def run(self, session, bench: Bench = OWN_DECK) -> dict:
        # The first slew of each edge runs its whole window, and the rails it
        # ends at let the later slews of that edge stop early.
        finals = {}
        points = []
        for slew in self.slews:
            for edge in self.edges():
                found, finals[edge] = self._point(session, slew, edge,
                                                  self.estimate(slew, edge), finals.get(edge),
                                                  bench)
                points += found

        # step check
        slew, edge = self.check_point()
        base = [point for point in points if (point["slew"], point["in_edge"]) == (slew, edge)]
        stop = base[0]["tstop"]
        half = default_max_step(PRINT_STEP, stop) / 2
        fine, _ = self._point(session, slew, edge, stop, finals[edge], bench,
                              step=CHECK_STEP, max_step=half)
        for coarse, finer in zip(base, fine):
            try:
                check_step(coarse["delay"], finer["delay"])
            except MeasureError as exc:
                raise MeasureError(f"{self.label()} slew {slew} ns load {coarse['load']}: "
                                   f"{exc}") from None

        return {
            "kind":        self.kind,
            "cell":        self.cell,
            "corner":      self.corner.name,
            "related_pin": self.related_pin,
            "output":      self.output,
            "side":        dict(self.side),
            "loads":       {load.name: {"capacitance": load.total_capacitance,
                                        "resistance": load.total_resistance,
                                        "far": load.far}
                            for load in self.loads},
            "points":      points,
            "step_check":  {"slew": slew, "in_edge": edge,
                            "delay": {point["load"]: point["delay"] for point in base},
                            "delay_half_step": {point["load"]: point["delay"]
                                                for point in fine}},
        }
