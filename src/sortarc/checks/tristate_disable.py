# ============================================================================
# tristate_disable.py  Written disable times against a batch deck
# ============================================================================
from __future__ import annotations

import sys
from dataclasses import dataclass
from pathlib import Path

from sortarc import kit
from sortarc.characterise import simulated_netlist
from sortarc.checks import batch, harness, tristate, written_liberty
from sortarc.checks.tristate import DisableState, TristateError
from sortarc.header import read_kit_header
from sortarc.spice import models
from sortarc.spice.decks import render, spice_number
from sortarc.thresholds import Thresholds

TOOL   = "tristate-disable"
MODULE = "sortarc.checks.tristate_disable"
DECK   = "check_disable"

# ----------------------------------------------------------------------------
# Deck settings (ns)
# ----------------------------------------------------------------------------
INPUT_DELAY      = 0.05
WINDOW           = 2.0
HOLD_TIME        = 1.0e6
FINAL_MARGIN     = 0.01
RELEASE_FRACTION = 0.1
SETTLED_FRACTION = 0.01

# Halving the 1 ps step moved the ebufn_8 disable time by 0.01 ps. With a
# 20 ps step under ngspice's own step control it moved by 4 ps (4.7%).
STEP = 0.001

NS = 1e-9

MEASUREMENTS = ("edge_time", "initial_current", "final_current", "release_time")


@dataclass
class Point:
    state: DisableState
    group: str
    slew: float
    written: float


@dataclass
class Result:
    point: Point
    deck: dict

    @property
    def error(self) -> float:
        return self.point.written - self.deck["delay"]

    @property
    def passed(self) -> bool:
        return harness.delay_agrees(self.point.written, self.deck["delay"])


# ----------------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------------
def point_name(state: DisableState, slew: float) -> str:
    """A word naming the point in the deck's printed output."""
    return f"{tristate.folder_name(state.side)}_slew_{slew:g}"


def point_label(state: DisableState, slew: float) -> str:
    return f"{state.enable_pin}->{state.output} at {state.label} slew {slew * 1e3:.1f} ps"


def _enable_pulse(state: DisableState, vdd: float, ramp: float) -> list[str]:
    start, end = (0.0, vdd) if state.edge == "rise" else (vdd, 0.0)
    return [spice_number(value) for value in
            (start, end, INPUT_DELAY * NS, ramp * NS, ramp * NS, HOLD_TIME * NS,
             2 * HOLD_TIME * NS)]


def point_commands(state: DisableState, corner: kit.Corner, thresholds: Thresholds,
                   slew: float) -> list[str]:
    """Control lines of one point: its name, its input levels and enable edge, its
    transient and its measurements."""
    vdd = corner.vdd
    ramp = thresholds.ramp_time(slew, state.edge)
    fraction = thresholds.input_rise if state.edge == "rise" else thresholds.input_fall
    stop = INPUT_DELAY + ramp + WINDOW
    enable = tristate.node(state.enable_pin)

    # the current into a low output is negative and rises toward zero
    direction = "rise" if state.driven == 0 else "fall"
    lines = [f"echo {batch.SECTION} {point_name(state, slew)}"]
    lines += [f"alter {tristate.input_source(pin)} dc = {spice_number(vdd * level)}"
              for pin, level in sorted(state.side.items())]
    lines += [
        f"alter @venable[pulse] = [ {' '.join(_enable_pulse(state, vdd, ramp))} ]",
        f"tran {spice_number(STEP * NS)} {spice_number(stop * NS)} 0 {spice_number(STEP * NS)}",
        f"meas tran edge_time when v({enable})={spice_number(fraction * vdd)} {state.edge}=1",
        "meas tran initial_current find i(vhold) at=0",
        # ngspice may end a sample short of TSTOP, and a find there fails
        f"meas tran final_current find i(vhold) at={spice_number((stop - FINAL_MARGIN) * NS)}",
        f"let release_level = {spice_number(RELEASE_FRACTION)} * initial_current",
        f"meas tran release_time when i(vhold)=$&release_level {direction}=last",
    ]
    return lines


def deck_text(analysis: dict, points: list[tuple[DisableState, float]], corner: kit.Corner,
              thresholds: Thresholds) -> str:
    """One deck for the points of one output, each (state, slew) run in turn."""
    if not points:
        raise TristateError(f"{analysis['cell']}: a disable deck needs at least one point")
    first, slew = points[0]
    for state, _ in points:
        if (state.output, state.enable_pin, sorted(state.side)) != \
                (first.output, first.enable_pin, sorted(first.side)):
            raise TristateError(f"{analysis['cell']}: {point_label(state, slew)} has other "
                                f"pins than {point_label(first, slew)}")
    vdd = corner.vdd
    cell = analysis["cell"]
    pulse = _enable_pulse(first, vdd, thresholds.ramp_time(slew, first.edge))
    values = {
        "cell":          cell,
        "enable_pin":    first.enable_pin,
        "output":        first.output,
        "models":        "\n".join(models.cell_model_lines(corner.section, cell,
                                                           simulated_netlist(analysis))),
        "netlist":       simulated_netlist(analysis).resolve(),
        "temp":          spice_number(corner.temp),
        "vdd":           spice_number(vdd),
        "input_sources": tristate.input_sources(first.side, vdd),
        "enable_node":   tristate.node(first.enable_pin),
        "enable_pulse":  " ".join(pulse),
        "output_node":   tristate.node(first.output),
        "hold_level":    spice_number(vdd / 2),
        "ports":         tristate.port_nodes(analysis["ports"],
                                             {first.enable_pin, first.output, *first.side}),
        "points":        "\n".join(line for state, slew in points
                                   for line in point_commands(state, corner, thresholds, slew)),
    }
    return render(DECK, values)


def read_deck_output(output: str, state: DisableState) -> dict:
    """Disable time in ns and the currents in A from a deck's printed results."""
    found = batch.measurements(output, MEASUREMENTS)
    initial, final = found["initial_current"], found["final_current"]
    where = f"{state.enable_pin}->{state.output} at {state.label}"

    # Current into the output is negative while the cell pulls it low
    sign = -1.0 if state.driven == 0 else 1.0
    if not sign * initial > 0:
        raise TristateError(f"{where}: initial current {initial:.4g} A does not drive "
                            f"{state.output} toward {state.driven}")
    if not abs(final) <= SETTLED_FRACTION * abs(initial):
        raise TristateError(f"{where}: current {final:.4g} A at the end of the window is more "
                            f"than {SETTLED_FRACTION:.0%} of the initial {initial:.4g} A")
    return {
        "delay":           (found["release_time"] - found["edge_time"]) / NS,
        "initial_current": initial,
        "final_current":   final,
    }


def measure_points(analysis: dict, points: list[tuple[DisableState, float]],
                   corner: kit.Corner, thresholds: Thresholds, folder) -> list[dict]:
    """Each point's result, in point order, from one deck of them all."""
    text = deck_text(analysis, points, corner, thresholds)
    named = {point_name(state, slew): (state, point_label(state, slew))
             for state, slew in points}
    if len(named) != len(points):
        raise TristateError(f"{analysis['cell']}: a disable point appears twice")
    try:
        return batch.run_sections(text, folder, named, read_deck_output)
    except batch.BatchError as error:
        raise TristateError(f"{analysis['cell']} deck in {folder}: {error}") from None


def measure(analysis: dict, state: DisableState, corner: kit.Corner, thresholds: Thresholds,
            slew: float, folder) -> dict:
    """One point in a deck of its own."""
    return measure_points(analysis, [(state, slew)], corner, thresholds, folder)[0]


# ----------------------------------------------------------------------------
# Written points
# ----------------------------------------------------------------------------
def _flat_middle(timing, kind: str, where: str) -> tuple[float, float]:
    """Middle slew of a table flat along its load axis, and its value there."""
    slews, _, values = written_liberty.table(timing, kind, where)
    for slew, row in zip(slews, values):
        if any(value != row[0] for value in row):
            raise TristateError(f"{where}: {kind} is not flat along the load axis at slew "
                                f"{slew:g} ns ({', '.join(f'{value:g}' for value in row)})")
    middle = len(slews) // 2
    return slews[middle], values[middle][0]


def written_points(cell_group, states: list[DisableState]) -> list[Point]:
    """One point per state from the default disable group, and one from each
    `when` group for the state that it names."""
    first = states[0]
    where = f"{written_liberty.group_name(cell_group)} pin {first.output}"
    pin = written_liberty.pin_group(cell_group, first.output, where)

    groups = []
    for timing in pin.get_groups("timing"):
        kind = timing.get_attributes("timing_type")
        related = timing.get_attributes("related_pin")
        if kind == ["three_state_disable"] and \
                [str(value).strip('"') for value in related] == [first.enable_pin]:
            groups.append(timing)
    defaults = [timing for timing in groups if not timing.get_attributes("when")]
    if len(defaults) != 1:
        raise TristateError(f"{where}: {len(defaults)} three_state_disable groups from "
                            f"{first.enable_pin} without when, not one")

    points = []
    label = f"{where} default three_state_disable"
    for state in states:
        slew, value = _flat_middle(defaults[0], state.table, label)
        points.append(Point(state, "default", slew, value))
    for timing in groups:
        if not timing.get_attributes("when"):
            continue
        when = str(written_liberty.attribute(timing, "when", where))
        owners = [state for state in states if state.when == when]
        if len(owners) != 1:
            raise TristateError(f"{where}: three_state_disable when {when!r} names no "
                                f"disable state")
        state = owners[0]
        slew, value = _flat_middle(timing, state.table, f"{where} three_state_disable {when}")
        points.append(Point(state, when, slew, value))
    return points


# ----------------------------------------------------------------------------
# Cell check
# ----------------------------------------------------------------------------
def check_cell(analysis: dict, corner: kit.Corner, liberty_path, run_folder) -> list[Result]:
    outputs = tristate.three_state_outputs(analysis)
    thresholds = read_kit_header(kit.grid_liberty(corner.name)).thresholds()
    cell_group = written_liberty.read_cell(liberty_path, analysis["cell"])

    # one deck for the points of each output
    results = []
    for output in outputs:
        points = written_points(cell_group, tristate.disable_states(analysis, output))
        wanted = {}
        for point in points:
            wanted.setdefault((point.state.label, point.slew), (point.state, point.slew))
        found = measure_points(analysis, list(wanted.values()), corner, thresholds,
                               Path(run_folder) / output)
        measured = dict(zip(wanted, found))
        results += [Result(point, measured[(point.state.label, point.slew)])
                    for point in points]
    return results


def result_line(cell: str, result: Result) -> str:
    point, deck = result.point, result.deck
    state = point.state
    return (f"{TOOL}: {kit.short_name(cell)} {state.enable_pin}->{state.output} {state.table} "
            f"at {state.label} ({point.group}) slew {point.slew * 1e3:.1f} ps: written "
            f"{point.written * 1e3:.2f} ps, deck {deck['delay'] * 1e3:.2f} ps, error "
            f"{harness.percent(harness.relative_error(point.written, deck['delay']))} "
            f"({result.error * 1e3:+.2f} ps) {'pass' if result.passed else 'MISS'}")


# ----------------------------------------------------------------------------
# Report
# ----------------------------------------------------------------------------
def report(corner: kit.Corner, command: str, liberty_path, checked: list, failures: list) -> str:
    lines = [
        f"# Three-state disable check at {corner.name}",
        "",
        f"Model section {corner.section}, {corner.vdd:g} V, {corner.temp:g} C. Made by "
        f"`{command}` from `{liberty_path}`. Each written disable time is read at the middle "
        f"slew of its table, which must be flat along the load axis, and compared with "
        f"batch ngspice, in one deck per output that runs each point in a section of its "
        f"own. In the deck the output is held "
        f"at half the supply, and ngspice's own measurements time the enable pin at its input "
        f"threshold and the last crossing of the output current through "
        f"{RELEASE_FRACTION:.0%} of its initial value, with a {STEP * 1e3:g} ps step. A point "
        f"passes within {harness.DELAY_RELATIVE:.0%} or {harness.DELAY_FLOOR * 1e3:g} ps, "
        f"whichever is larger.",
        "",
    ]
    if checked:
        lines += [
            "The points compared are listed below.",
            "",
            "| Cell | Arc | Table | State | Group | Slew (ps) | Written (ps) | Deck (ps) "
            "| Error | Result |",
            "|---|---|---|---|---|---|---|---|---|---|",
        ]
        for cell, result in checked:
            point, state = result.point, result.point.state
            lines.append(
                f"| {kit.short_name(cell)} | {state.enable_pin} to {state.output} "
                f"| {state.table} | {state.label} | {point.group} | {point.slew * 1e3:.1f} "
                f"| {point.written * 1e3:.2f} | {result.deck['delay'] * 1e3:.2f} "
                f"| {harness.percent(harness.relative_error(point.written, result.deck['delay']))}"
                f" ({result.error * 1e3:+.2f} ps) | {'pass' if result.passed else 'miss'} |")
        lines.append("")
    lines += harness.failure_lines(failures)
    return "\n".join(lines)


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------
USAGE = f"usage: python -m {MODULE} --corner CORNER [--build DIR] CELL ..."


def main(argv=None) -> int:
    arguments = list(sys.argv[1:] if argv is None else argv)
    options = harness.open_run(TOOL, USAGE, arguments, "tristate_disable")
    if options is None:
        return 1
    corner, build, cells = options.corner, options.build, options.cells

    liberty_path = written_liberty.liberty_path(build, corner.name)
    checked, failures = [], []
    for cell in cells:
        try:
            analysis = harness.read_analysis(build, cell)
            run_folder = build / "check" / "tristate_disable" / corner.name / cell
            results = check_cell(analysis, corner, liberty_path, run_folder)
        except harness.CHECK_ERRORS as error:
            print(f"{TOOL}: {kit.short_name(cell)} at {corner.name} cannot be checked: {error}")
            failures.append((cell, str(error)))
            continue
        for result in results:
            print(result_line(cell, result))
            checked.append((cell, result))

    return harness.close_run(
        TOOL, MODULE, arguments, build, "tristate_disable", corner,
        lambda command: report(corner, command, liberty_path, checked, failures),
        checked, failures, "points")

if __name__ == "__main__":
    sys.exit(main())
