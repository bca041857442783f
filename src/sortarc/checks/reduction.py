# ============================================================================
# reduction.py  Dropped side states against their class's simulated state
# ============================================================================
from __future__ import annotations

import math
import sys
from dataclasses import dataclass

from sortarc import header, kit, reduction
from sortarc.characterise import arc_jobs, disable_jobs, enable_jobs
from sortarc.checks import harness
from sortarc.model import RECORD_KINDS

TOOL   = "reduction"
MODULE = "sortarc.checks.reduction"

# A `when` group takes its class's tables, and is held to its own state's
# behaviour, slower or faster, by the bound signoff applies to every table.
BOUND_RELATIVE = 0.05
BOUND_NS       = 0.002

POINT_KEYS = ("slew", "load", "in_edge", "out_edge")
COMPARED   = ("delay", "transition")

CHECK_ERRORS = harness.CHECK_ERRORS + (reduction.ReductionError,)


class ReductionCheckError(harness.CheckError):
    pass


def margin(own: float) -> float:
    """5% of the dropped state's own value or 2 ps, whichever is larger (ns)."""
    return max(BOUND_RELATIVE * abs(own), BOUND_NS)


# ----------------------------------------------------------------------------
# Point comparison
# ----------------------------------------------------------------------------
@dataclass
class Comparison:
    arc: str
    side: dict
    source: dict
    reduction: str
    points: int
    worst_quantity: str
    worst_point: dict
    own: float
    taken: float
    share: float

    @property
    def passed(self) -> bool:
        return self.share <= 1.0

    @property
    def difference(self) -> float:
        return self.taken - self.own


def _number(value, where: str) -> float:
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ReductionCheckError(f"{where} is not a finite number: {value!r}")
    return float(value)


def _keyed_points(record: dict, where: str) -> dict[tuple, dict]:
    points = record.get("points")
    if not isinstance(points, list) or not points:
        raise ReductionCheckError(f"{where}: record has no points")
    keyed = {}
    for point in points:
        if not isinstance(point, dict):
            raise ReductionCheckError(f"{where}: point {point!r} is garbled")
        key = tuple((name, point[name]) for name in POINT_KEYS if name in point)
        if key in keyed:
            raise ReductionCheckError(f"{where}: point {dict(key)} appears twice")
        keyed[key] = point
    return keyed


def compare_records(own: dict, taken: dict, where: str) -> tuple[int, str, dict, float, float, float]:
    """The point and quantity where the taken record lies farthest from the own one.

    The distance is given as a share of the bound at that point, so that 1
    is exactly on it. Both records must hold the same points.
    """
    mine = _keyed_points(own, f"{where}, own state")
    theirs = _keyed_points(taken, f"{where}, simulated state")
    if set(mine) != set(theirs):
        extra = sorted(map(str, set(mine) ^ set(theirs)))[:3]
        raise ReductionCheckError(f"{where}: the two records hold different points "
                                  f"({', '.join(extra)})")

    worst = None
    for key in sorted(mine, key=str):
        quantities = [name for name in COMPARED if name in mine[key] or name in theirs[key]]
        if "delay" not in quantities:
            raise ReductionCheckError(f"{where}: point {dict(key)} has no delay")
        for name in quantities:
            label = f"{where}: {name} at {dict(key)}"
            value = _number(mine[key].get(name), label + " (own state)")
            other = _number(theirs[key].get(name), label + " (simulated state)")
            share = abs(other - value) / margin(value)
            if worst is None or share > worst[4]:
                worst = (name, dict(key), value, other, share)
    name, point, value, other, share = worst
    return len(mine), name, point, value, other, share


# ----------------------------------------------------------------------------
# Jobs of a cell
# ----------------------------------------------------------------------------
JOB_BUILDERS = {
    "combinational":       arc_jobs,
    "three_state_enable":  enable_jobs,
    "three_state_disable": disable_jobs,
}


def _job_key(job) -> tuple:
    return (job.kind, job.related_pin, job.output, tuple(sorted(job.side.items())))


def cell_plan(analysis: dict, corner: kit.Corner, thresholds: header.KitHeader):
    """Every state's job and the (arc, state, source, reduction) of each dropped state."""
    jobs = []
    for builder in JOB_BUILDERS.values():
        jobs += builder(analysis, corner, thresholds, every_state=True)
    dropped = []
    for arc in analysis["arcs"]:
        if arc["timing_type"] not in JOB_BUILDERS:
            raise ReductionCheckError(f"{analysis['cell']}: {arc['timing_type']} arcs have "
                                      f"no deck")
        for state, source, how in reduction.dropped_states(arc):
            dropped.append((arc, state, source, how))
    return jobs, dropped


def evaluate(analysis: dict, jobs: list, records: list[dict], dropped: list) -> list[Comparison]:
    by_key = {_job_key(job): record for job, record in zip(jobs, records)}
    results = []
    for arc, state, source, how in dropped:
        kind = RECORD_KINDS[arc["timing_type"]]
        name = f"{arc['related_pin']} to {arc['output']} {arc['timing_type']}"
        found = []
        for side in (state["side"], source["side"]):
            key = (kind, arc["related_pin"], arc["output"], tuple(sorted(side.items())))
            if key not in by_key:
                raise ReductionCheckError(f"{analysis['cell']} {name}: no record for side "
                                          f"{harness.state_text(side)}")
            found.append(by_key[key])
        where = f"{analysis['cell']} {name} {harness.state_text(state['side'])}"
        count, quantity, point, own, taken, share = compare_records(found[0], found[1], where)
        results.append(Comparison(arc=name, side=dict(state["side"]), source=dict(source["side"]),
                                  reduction=how, points=count, worst_quantity=quantity,
                                  worst_point=point, own=own, taken=taken, share=share))
    return results


# ----------------------------------------------------------------------------
# Report
# ----------------------------------------------------------------------------
def state_counts(analysis: dict) -> tuple[int, int]:
    """States of every timed arc, and those simulated after reduction."""
    every = sum(len(arc["states"]) for arc in analysis["arcs"])
    kept = sum(len(reduction.checked_classes(arc)) for arc in analysis["arcs"])
    return every, kept


def point_text(point: dict) -> str:
    parts = []
    if "slew" in point:
        parts.append(f"slew {point['slew'] * 1e3:.4g} ps")
    if "load" in point:
        parts.append(f"load {point['load'] * 1e3:.4g} fF")
    if "in_edge" in point and "out_edge" in point:
        parts.append(f"{point['in_edge']} to {point['out_edge']}")
    return ", ".join(parts)


def result_line(cell: str, result: Comparison) -> str:
    return (f"{TOOL}: {kit.short_name(cell)} {result.arc} "
            f"{harness.state_text(result.side)} from {harness.state_text(result.source)} "
            f"({result.reduction}): {result.worst_quantity} {result.own * 1e3:.2f} ps own, "
            f"{result.taken * 1e3:.2f} ps taken, {100 * result.share:.0f}% of the bound, "
            f"{'pass' if result.passed else 'miss'}")


def report(corner: kit.Corner, command: str, counts: dict, checked: list, failures: list) -> str:
    lines = [f"# Side-state reduction at {corner.name}", "",
             f"Made by `{command}`. Every state of every timed arc was simulated, and each "
             "state that the reduction drops was compared with its class's simulated state "
             "at every point of its record, in delay and in transition. A dropped state "
             f"fails when the two differ by more than {100 * BOUND_RELATIVE:g}% of its own "
             f"value and by more than {BOUND_NS * 1e3:g} ps, slower or faster. The worst "
             "point of each state is listed, as a share of that bound.", "",
             "The states of each cell, before and after reduction, are counted below.", "",
             "| Cell | States | Simulated |", "|---|---|---|"]
    for cell, (every, kept) in counts.items():
        lines.append(f"| {kit.short_name(cell)} | {every} | {kept} |")
    lines.append("")

    if checked:
        lines += ["Each dropped state is compared below.", "",
                  "| Cell | Arc | State | Tables of | Reduction | Points | Worst | Point "
                  "| Own (ps) | Taken (ps) | Share of bound | Result |",
                  "|---|---|---|---|---|---|---|---|---|---|---|---|"]
        for cell, result in checked:
            point = point_text(result.worst_point)
            lines.append(
                f"| {kit.short_name(cell)} | {result.arc} | {harness.state_text(result.side)} "
                f"| {harness.state_text(result.source)} | {result.reduction} | {result.points} "
                f"| {result.worst_quantity} | {point} | {result.own * 1e3:.2f} "
                f"| {result.taken * 1e3:.2f} | {100 * result.share:.0f}% "
                f"| {'pass' if result.passed else 'miss'} |")
        lines.append("")
    else:
        lines += ["No state was dropped, so nothing was compared, which fails the check.", ""]
    lines += harness.failure_lines(failures)
    return "\n".join(lines)


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------
USAGE = f"usage: python -m {MODULE} --corner CORNER [--build DIR] [-j N] CELL ..."


def main(argv=None) -> int:
    arguments = list(sys.argv[1:] if argv is None else argv)
    options = harness.open_run(TOOL, USAGE, arguments, "reduction", workers=True)
    if options is None:
        return 1
    corner, build, cells, workers = options.corner, options.build, options.cells, options.workers
    try:
        kit_header = header.read_kit_header(kit.grid_liberty(corner.name))
    except (kit.KitError, header.HeaderError) as error:
        print(f"{TOOL}: {error}")
        return 1

    plans, counts, failures = {}, {}, []
    for cell in cells:
        try:
            analysis = harness.read_analysis(build, cell)
            counts[analysis["cell"]] = state_counts(analysis)
            plans[analysis["cell"]] = (analysis, *cell_plan(analysis, corner, kit_header))
        except CHECK_ERRORS as error:
            print(f"{TOOL}: {kit.short_name(cell)} at {corner.name} cannot be checked: {error}")
            failures.append((cell, str(error)))

    checked = harness.judge_cells(
        TOOL, corner, plans, lambda plan: plan[1],
        lambda plan, records: evaluate(plan[0], plan[1], records, plan[2]),
        result_line, workers, build, CHECK_ERRORS, failures)

    return harness.close_run(
        TOOL, MODULE, arguments, build, "reduction", corner,
        lambda command: report(corner, command, counts, checked, failures),
        checked, failures, "dropped states")


if __name__ == "__main__":
    sys.exit(main())
