# ============================================================================
# max_capacitance.py  Written max_capacitance against one arc simulation
# ============================================================================
from __future__ import annotations

import math
import sys
from dataclasses import dataclass
from pathlib import Path

from sortarc import header, kit, load_limit
from sortarc.characterise import _three_state_edges, simulated_netlist
from sortarc.checks import harness, written_liberty
from sortarc.load_limit import LimitPoint, LoadLimitError
from sortarc.spice.jobs.arc import ArcJob
from sortarc.spice.jobs.enable import EnableJob
from sortarc.spice.jobs.session import SessionJob, share, spread
from sortarc.spice.pool import run_jobs
from sortarc import tables
from sortarc.tables import EDGES, SENSES

TOOL   = "max-capacitance"
MODULE = "sortarc.checks.max_capacitance"

# ----------------------------------------------------------------------------
# Bounds
# ----------------------------------------------------------------------------
TRANSITION_RELATIVE = 0.05

# The written value has seven significant digits, so the rule on the written
# tables must give it back to well within this.
RULE_RELATIVE = 1e-5

TIMED_TYPES = ("combinational", "three_state_enable")


class MaxCapacitanceError(harness.CheckError):
    pass


CHECK_ERRORS = harness.CHECK_ERRORS + (LoadLimitError,)


def transition_agrees(simulated: float, limit: float) -> bool:
    return abs(simulated - limit) <= TRANSITION_RELATIVE * limit


# ----------------------------------------------------------------------------
# Written Liberty
# ----------------------------------------------------------------------------
def header_limit(path) -> float:
    """default_max_transition of a written library header, in ns."""
    path = Path(path)
    if not path.is_file():
        raise MaxCapacitanceError(f"written Liberty missing: {path}")
    text = kit.read_text(path, "written Liberty")
    try:
        library = written_liberty.parse_group(header.header_text(text), f"header of {path}")
    except header.HeaderError as error:
        raise MaxCapacitanceError(f"{path}: {error}") from None
    limit = written_liberty.number(library, "default_max_transition", f"header of {path}")
    if not limit > 0:
        raise MaxCapacitanceError(f"{path}: default_max_transition {limit:g} is not positive")
    return limit


def _text(group, name: str, where: str, required: bool = True) -> str | None:
    if not group.get_attributes(name) and not required:
        return None
    return str(written_liberty.attribute(group, name, where)).strip('"')


def timing_groups(pin_group, output: str, where: str) -> list[dict]:
    """The timed groups of one output pin in the form that load_limit reads.

    Disable groups are left out, because their scalar zero transitions are
    not output transitions.
    """
    groups = []
    for number, timing in enumerate(pin_group.get_groups("timing"), 1):
        label = f"{where} timing group {number}"
        kind = _text(timing, "timing_type", label)
        if kind == "three_state_disable":
            continue
        if kind not in TIMED_TYPES:
            raise MaxCapacitanceError(f"{label}: timing_type {kind!r}")
        group = {
            "related_pin":  _text(timing, "related_pin", label),
            "output":       output,
            "timing_type":  kind,
            "timing_sense": _text(timing, "timing_sense", label),
            "when":         _text(timing, "when", label, required=False),
        }
        axes = None
        for edge in EDGES:
            for name in (f"cell_{edge}", f"{edge}_transition"):
                if not timing.get_groups(name):
                    continue
                slews, loads, values = written_liberty.table(timing, name, label)
                if axes is None:
                    axes = (slews, loads)
                elif axes != (slews, loads):
                    raise MaxCapacitanceError(f"{label}: {name} is not on the grid of the "
                                              f"group's other tables")
                group[name] = values
        if axes is None:
            raise MaxCapacitanceError(f"{label}: no delay or transition table")
        group["index_1"], group["index_2"] = axes
        groups.append(group)
    return groups


@dataclass
class Point:
    output: str
    limit: float
    written: float
    found: LimitPoint

    @property
    def group(self) -> dict:
        return self.found.group

    @property
    def rule_agrees(self) -> bool:
        return abs(self.found.load - self.written) <= RULE_RELATIVE * self.written

    @property
    def at_last_load(self) -> bool:
        return tables.same(self.found.load, self.group["index_2"][-1])

    @property
    def table_transition(self) -> float:
        """The group's written transition at the limiting slew and the written load."""
        group, found = self.group, self.found
        load = min(self.written, group["index_2"][-1])
        return tables.interpolate(group["index_1"], group["index_2"],
                                  group[f"{found.edge}_transition"], found.slew, load)


def written_points(cell_group, analysis: dict, limit: float) -> list[Point]:
    cell = analysis["cell"]
    points = []
    for output in analysis["outputs"]:
        where = f"{kit.short_name(cell)} {output}"
        pin = written_liberty.pin_group(cell_group, output, where)
        written = written_liberty.number(pin, "max_capacitance", f"{where} pin")
        if not written > 0:
            raise MaxCapacitanceError(f"{where}: max_capacitance {written:g} is not positive")
        found = load_limit.limiting_point(timing_groups(pin, output, where), limit, where)
        points.append(Point(output, limit, written, found))
    if not points:
        raise MaxCapacitanceError(f"{cell} has no output")
    return points


# ----------------------------------------------------------------------------
# Simulated states
# ----------------------------------------------------------------------------
@dataclass
class Run:
    job: ArcJob
    side: dict
    in_edge: str


def _arc(analysis: dict, group: dict) -> dict:
    arcs = [arc for arc in analysis["arcs"]
            if (arc["related_pin"], arc["output"], arc["timing_type"])
            == (group["related_pin"], group["output"], group["timing_type"])]
    if len(arcs) != 1:
        raise MaxCapacitanceError(f"{analysis['cell']} {load_limit.group_name(group)}: "
                                  f"{len(arcs)} arcs in the analysis, not one")
    return arcs[0]


def _sense_edge(sense: str, out_edge: str) -> str:
    if sense not in SENSES:
        raise MaxCapacitanceError(f"timing_sense {sense!r} gives no input edge")
    if sense == "positive_unate":
        return out_edge
    return "fall" if out_edge == "rise" else "rise"


def simulation_runs(analysis: dict, corner: kit.Corner, point: Point) -> list[Run]:
    """One run per state that can set the written transition at the limiting point.

    A `when` group names its own state. A default group takes every state of
    its sense (combinational) or of its output edge (enable), and the largest
    transition of them is compared.
    """
    group, edge = point.group, point.found.edge
    arc = _arc(analysis, group)
    name = f"{analysis['cell']} {load_limit.group_name(group)}"
    states = arc["states"]
    if group["when"]:
        states = [state for state in states if state.get("when") == group["when"]]
        if len(states) != 1:
            raise MaxCapacitanceError(f"{name}: {len(states)} analysis states, not one")

    fields = {
        "cell":        analysis["cell"],
        "corner":      corner,
        "netlist":     simulated_netlist(analysis),
        "ports":       list(analysis["ports"]),
        "related_pin": group["related_pin"],
        "output":      group["output"],
        "outputs":     list(analysis["outputs"]),
        "slews":       [point.found.slew],
        "loads":       [point.written],
        "thresholds":  header.read_kit_header(kit.grid_liberty(corner.name)).thresholds(),
    }
    runs = []
    for state in states:
        if state["sense"] != group["timing_sense"]:
            if group["when"]:
                raise MaxCapacitanceError(f"{name}: the analysis state is "
                                          f"{state['sense']}")
            continue
        side = dict(state["side"])
        if group["timing_type"] == "combinational":
            in_edge = _sense_edge(state["sense"], edge)
            runs.append(Run(ArcJob(side=side, **fields), side, in_edge))
            continue
        enable_edge, _, driven = _three_state_edges(analysis, arc, state)
        if ("rise" if driven else "fall") != edge:
            if group["when"]:
                raise MaxCapacitanceError(f"{name}: the state drives {driven}, which is "
                                          f"no {edge} output edge")
            continue
        runs.append(Run(EnableJob(side=side, enable_edge=enable_edge, driven_level=driven,
                                  **fields), side, enable_edge))
    if not runs:
        raise MaxCapacitanceError(f"{name}: no analysis state gives a {edge} output edge")
    return runs


def run_transition(run: Run, record: dict, edge: str) -> float:
    points = [point for point in record.get("points", [])
              if point.get("in_edge") == run.in_edge]
    if len(points) != 1:
        raise MaxCapacitanceError(f"{run.job.label()}: {len(points)} points with input "
                                  f"{run.in_edge}, not one")
    found = points[0]
    if found.get("out_edge") != edge:
        raise MaxCapacitanceError(f"{run.job.label()}: input {run.in_edge} gave output "
                                  f"{found.get('out_edge')}, not {edge}")
    transition = float(found["transition"])
    if not math.isfinite(transition) or transition <= 0:
        raise MaxCapacitanceError(f"{run.job.label()}: transition {transition!r}")
    return transition


# ----------------------------------------------------------------------------
# Cell check
# ----------------------------------------------------------------------------
@dataclass
class Result:
    point: Point
    side: dict
    simulated: float

    @property
    def target(self) -> float:
        """The limit, or for an output held at the last grid load its table transition."""
        return self.point.table_transition if self.point.at_last_load else self.point.limit

    @property
    def error(self) -> float:
        return (self.simulated - self.target) / self.target

    @property
    def transition_passed(self) -> bool:
        # At the last grid load no table reaches the limit, so the written value
        # claims only that the worst transition there stays within it.
        if self.point.at_last_load:
            return self.simulated <= self.point.limit \
                and transition_agrees(self.simulated, self.target)
        return transition_agrees(self.simulated, self.point.limit)

    @property
    def passed(self) -> bool:
        return self.point.rule_agrees and self.transition_passed


def plan_cell(analysis: dict, corner: kit.Corner, liberty_path) -> list[tuple[Point, list[Run]]]:
    limit = header_limit(liberty_path)
    cell_group = written_liberty.read_cell(liberty_path, analysis["cell"])
    return [(point, simulation_runs(analysis, corner, point))
            for point in written_points(cell_group, analysis, limit)]


def plan_jobs(plan) -> list[ArcJob]:
    return [run.job for _, runs in plan for run in runs]


def plan_sessions(plan) -> list[SessionJob]:
    return share(plan_jobs(plan))


def evaluate(plan, records: list[dict]) -> list[Result]:
    results = []
    records = iter(records)
    for point, runs in plan:
        measured = [(run_transition(run, next(records), point.found.edge), run)
                    for run in runs]
        # largest transition, first state on a tie
        simulated, run = max(measured, key=lambda pair: pair[0])
        results.append(Result(point, run.side, simulated))
    return results


def evaluate_sessions(plan, records: list[dict]) -> list[Result]:
    jobs = plan_jobs(plan)
    return evaluate(plan, spread(jobs, share(jobs), records))


def check_cell(analysis: dict, corner: kit.Corner, liberty_path, build,
               workers: int | None = 1) -> list[Result]:
    plan = plan_cell(analysis, corner, liberty_path)
    return evaluate_sessions(plan, run_jobs(plan_sessions(plan), workers=workers,
                                            build_dir=build))


def result_line(cell: str, result: Result) -> str:
    point, found = result.point, result.point.found
    rule = "" if point.rule_agrees else f" (rule gives {found.load * 1e3:.4f} fF)"
    if point.at_last_load:
        rule += " (last grid load)"
    return (f"{TOOL}: {kit.short_name(cell)} {point.output}: "
            f"{load_limit.group_name(point.group)} {found.edge} at slew "
            f"{found.slew * 1e3:.1f} ps, state {harness.state_text(result.side) or 'none'}: "
            f"max_capacitance {point.written * 1e3:.4f} fF{rule}, transition "
            f"{result.simulated * 1e3:.1f} ps (table {point.table_transition * 1e3:.1f} ps) "
            f"against {result.target * 1e3:.1f} ps, error "
            f"{harness.percent(result.error)} {'pass' if result.passed else 'MISS'}")


# ----------------------------------------------------------------------------
# Report
# ----------------------------------------------------------------------------
def report(corner: kit.Corner, command: str, liberty_path, checked: list, failures: list) -> str:
    lines = [
        f"# Output max_capacitance check at {corner.name}",
        "",
        f"Model section {corner.section}, {corner.vdd:g} V, {corner.temp:g} C. Made by "
        f"`{command}` from `{liberty_path}`. The limiting point of each output (group, "
        f"output edge and slew row) is found on the written transition tables by the rule of "
        f"the datasheet, Section 4, and must give back the written max_capacitance within "
        f"{RULE_RELATIVE:g} of it. That one point is then simulated at the written "
        f"max_capacitance, in one deck shared by the states of the output, for the `when` "
        f"group's own state or, for a default group, for every state of its sense or output "
        f"edge, taking the largest transition. The "
        f"simulated transition must lie within {TRANSITION_RELATIVE:.0%} of the header's "
        f"default_max_transition. The written table's own transition at that point is "
        f"listed beside it. A max_capacitance marked (last) is the last load of the grid, "
        f"which no transition table of the output reaches the limit within. Its point is "
        f"the table and slew row with the largest transition at that load, and the "
        f"simulated transition there must stay within the limit and lie within "
        f"{TRANSITION_RELATIVE:.0%} of the table's, against which its error is given.",
        "",
    ]
    if checked:
        lines += [
            "The outputs compared are listed below.",
            "",
            "| Cell | Output | Group | Edge | Slew (ps) | State | max_capacitance (fF) "
            "| Transition (ps) | Table (ps) | Limit (ps) | Error | Result |",
            "|---|---|---|---|---|---|---|---|---|---|---|---|",
        ]
        for cell, result in checked:
            point, found = result.point, result.point.found
            written = f"{point.written * 1e3:.4f}"
            if not point.rule_agrees:
                written += f" (rule {found.load * 1e3:.4f})"
            if point.at_last_load:
                written += " (last)"
            lines.append(
                f"| {kit.short_name(cell)} | {point.output} "
                f"| {load_limit.group_name(point.group)} | {found.edge} "
                f"| {found.slew * 1e3:.1f} | {harness.state_text(result.side) or '-'} "
                f"| {written} | {result.simulated * 1e3:.1f} | {point.table_transition * 1e3:.1f} "
                f"| {point.limit * 1e3:.1f} "
                f"| {harness.percent(result.error)} | {'pass' if result.passed else 'miss'} |")
        lines.append("")
    lines += harness.failure_lines(failures)
    return "\n".join(lines)


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------
USAGE = (f"usage: python -m {MODULE} --corner CORNER [--build DIR] [--library NAME] [-j N] "
         f"CELL ...")


def main(argv=None) -> int:
    arguments = list(sys.argv[1:] if argv is None else argv)
    options = harness.open_run(TOOL, USAGE, arguments, "max_capacitance", library=True,
                               workers=True)
    if options is None:
        return 1
    corner, build, cells, workers = options.corner, options.build, options.cells, options.workers

    liberty_path = written_liberty.liberty_path(build, corner.name, options.library)
    plans, failures = {}, []
    for cell in cells:
        try:
            analysis = harness.read_analysis(build, cell)
            plans[cell] = plan_cell(analysis, corner, liberty_path)
        except CHECK_ERRORS as error:
            print(f"{TOOL}: {kit.short_name(cell)} at {corner.name} cannot be checked: {error}")
            failures.append((cell, str(error)))

    checked = harness.judge_cells(TOOL, corner, plans, plan_sessions, evaluate_sessions,
                                   result_line, workers, build, CHECK_ERRORS, failures)

    return harness.close_run(
        TOOL, MODULE, arguments, build, "max_capacitance", corner,
        lambda command: report(corner, command, liberty_path, checked, failures),
        checked, failures, "outputs")

if __name__ == "__main__":
    sys.exit(main())
