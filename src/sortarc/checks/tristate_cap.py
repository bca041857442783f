# ============================================================================
# tristate_cap.py  Floating output capacitance against small-signal AC
# ============================================================================
from __future__ import annotations

import sys
from dataclasses import dataclass, field
from pathlib import Path

from sortarc import kit
from sortarc.characterise import read_records, records_path, simulated_netlist
from sortarc import pending
from sortarc.checks import batch, harness, tristate, written_liberty
from sortarc.checks.tristate import TristateError
from sortarc.spice import models
from sortarc.spice.decks import render, spice_number

TOOL   = "tristate-cap"
MODULE = "sortarc.checks.tristate_cap"
DECK   = "check_output_cap"

BIAS_POINTS = 13

# At 1 MHz the output channels are far from roll-off (the ebufn_8 half-supply
# point moved by under 0.01% from 100 kHz to 10 MHz). Bias points where an
# internal node reaches the output only through a channel near cut-off still
# depend on frequency, so the integral is also reported a decade either side.
FREQUENCY = 1.0e6
FREQUENCIES = (FREQUENCY / 10, FREQUENCY, FREQUENCY * 10)

PF = 1e-12
FF = 1e-15

RECORD_KEYS = ("rise_capacitance", "fall_capacitance")
LIBERTY_KEYS = ("rise_capacitance", "fall_capacitance", "capacitance")


@dataclass
class Curve:
    output: str
    state: dict
    biases: list[float]
    capacitances: dict[float, list[float]]

    def integral(self, frequency: float = FREQUENCY) -> float:
        return swing_mean(self.biases, self.capacitances[frequency])

    @property
    def half_supply(self) -> float:
        return self.capacitances[FREQUENCY][len(self.biases) // 2]


@dataclass
class Comparison:
    source: str
    output: str
    state: str
    name: str
    written: float
    measured: float

    @property
    def passed(self) -> bool:
        return harness.capacitance_agrees(self.written, self.measured)


@dataclass
class CellResult:
    cell: str
    curves: list[Curve] = field(default_factory=list)
    comparisons: list[Comparison] = field(default_factory=list)
    problems: list[str] = field(default_factory=list)


# ----------------------------------------------------------------------------
# Integral
# ----------------------------------------------------------------------------
def swing_mean(biases: list[float], values: list[float]) -> float:
    """Trapezoid integral of `values` over `biases`, divided by the swing."""
    if len(biases) != len(values) or len(biases) < 2:
        raise TristateError(f"{len(values)} values on {len(biases)} bias points")
    swing = biases[-1] - biases[0]
    if not swing > 0 or any(b <= a for a, b in zip(biases, biases[1:])):
        raise TristateError(f"bias points {biases} do not rise")
    area = sum((low + high) / 2 * (right - left)
               for left, right, low, high in zip(biases, biases[1:], values, values[1:]))
    return area / swing


def bias_points(vdd: float) -> list[float]:
    return [vdd * index / (BIAS_POINTS - 1) for index in range(BIAS_POINTS)]


# ----------------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------------
def state_commands(state: dict, vdd: float) -> list[str]:
    """Control lines of one floating state: its name, its input levels and the
    AC sweep over the bias points."""
    biases = " ".join(spice_number(bias) for bias in bias_points(vdd))
    lines = [f"echo {batch.SECTION} {tristate.folder_name(state)}"]
    lines += [f"alter {tristate.input_source(pin)} dc = {spice_number(vdd * level)}"
              for pin, level in sorted(state.items())]
    return lines + [
        f"foreach bias {biases}",
        "  alter vbias dc = $bias",
        f"  ac dec 1 {spice_number(FREQUENCIES[0])} {spice_number(FREQUENCIES[-1])}",
        "  let capacitance = -imag(i(vbias)) / (2 * pi * frequency)",
        "  echo point $bias capacitance $&capacitance",
        "end",
    ]


def deck_text(analysis: dict, output: str, states: list[dict], corner: kit.Corner) -> str:
    """One deck for the floating states of one output, each swept in turn."""
    cell = analysis["cell"]
    if not states:
        raise TristateError(f"{cell} {output}: an AC deck needs at least one state")
    first = states[0]
    if any(sorted(state) != sorted(first) for state in states):
        raise TristateError(f"{cell} {output}: the states set different inputs")
    vdd = corner.vdd
    values = {
        "cell":          cell,
        "output":        output,
        "models":        "\n".join(models.cell_model_lines(corner.section, cell,
                                                           simulated_netlist(analysis))),
        "netlist":       simulated_netlist(analysis).resolve(),
        "temp":          spice_number(corner.temp),
        "vdd":           spice_number(vdd),
        "input_sources": tristate.input_sources(first, vdd),
        "output_node":   tristate.node(output),
        "ports":         tristate.port_nodes(analysis["ports"], {output, *first}),
        "states":        "\n".join(line for state in states
                                   for line in state_commands(state, vdd)),
    }
    return render(DECK, values)


def read_deck_output(text: str, vdd: float) -> dict[float, list[float]]:
    """Capacitance in pF at every bias point, per frequency."""
    biases = bias_points(vdd)
    words = [spice_number(bias) for bias in biases]
    rows = batch.echoed_rows(text, "point", words, "capacitance", len(FREQUENCIES))
    for word, row in rows.items():
        if not all(value > 0 for value in row):
            raise TristateError(f"capacitance at {word} V is not positive: {row}")
    return {frequency: [rows[word][column] / PF for word in words]
            for column, frequency in enumerate(FREQUENCIES)}


def measure_states(analysis: dict, output: str, states: list[dict], corner: kit.Corner,
                   folder) -> list[Curve]:
    """Each state's curve, in state order, from one deck of them all."""
    text = deck_text(analysis, output, states, corner)
    named = {tristate.folder_name(state): (corner.vdd, harness.state_text(state))
             for state in states}
    if len(named) != len(states):
        raise TristateError(f"{analysis['cell']} {output}: a floating state appears twice")
    try:
        found = batch.run_sections(text, folder, named, read_deck_output, noun="state")
    except batch.BatchError as error:
        raise TristateError(f"{analysis['cell']} deck in {folder}: {error}") from None
    return [Curve(output, dict(state), bias_points(corner.vdd), capacitances)
            for state, capacitances in zip(states, found)]


def measure(analysis: dict, output: str, state: dict, corner: kit.Corner, folder) -> Curve:
    """One state in a deck of its own."""
    return measure_states(analysis, output, [state], corner, folder)[0]


# ----------------------------------------------------------------------------
# Comparisons
# ----------------------------------------------------------------------------
def record_comparisons(records: list[dict], curves: list[Curve]) -> list[Comparison]:
    """Each state's charge capacitances in the records against its AC integral."""
    comparisons = []
    for curve in curves:
        label = harness.state_text(curve.state)
        found = [record for record in records
                 if record.get("kind") == "output_cap" and record.get("pin") == curve.output
                 and record.get("side") == curve.state]
        if len(found) != 1:
            raise TristateError(f"{len(found)} output_cap records for {curve.output} at "
                                f"{label}, not one")
        for key in RECORD_KEYS:
            value = found[0].get(key)
            if isinstance(value, bool) or not isinstance(value, (int, float)):
                raise TristateError(f"output_cap record for {curve.output} at {label} has "
                                    f"{key} {value!r}")
            comparisons.append(Comparison("records", curve.output, label, key, float(value),
                                          curve.integral()))
    return comparisons


def liberty_comparisons(cell_group, curves: list[Curve]) -> list[Comparison]:
    """Each output's written capacitances against its largest AC integral."""
    comparisons = []
    for output in dict.fromkeys(curve.output for curve in curves):
        where = f"{written_liberty.group_name(cell_group)} pin {output}"
        pin = written_liberty.pin_group(cell_group, output, where)
        largest = max((curve for curve in curves if curve.output == output),
                      key=lambda curve: curve.integral())
        label = harness.state_text(largest.state)
        for key in LIBERTY_KEYS:
            comparisons.append(Comparison("Liberty", output, label, key,
                                          written_liberty.number(pin, key, where), largest.integral()))
    return comparisons


def check_cell(analysis: dict, corner: kit.Corner, records_file, liberty_path,
               run_folder) -> CellResult:
    """AC curves of every floating state, then both comparisons. A missing record
    or Liberty value is a problem of the result, so the curves are still reported."""
    result = CellResult(analysis["cell"])
    for output in tristate.three_state_outputs(analysis):
        result.curves += measure_states(analysis, output,
                                        tristate.floating_states(analysis, output), corner,
                                        Path(run_folder) / output)

    try:
        result.comparisons += record_comparisons(read_records(records_file), result.curves)
    except harness.CHECK_ERRORS as error:
        result.problems.append(f"records: {error}")
    try:
        cell_group = written_liberty.read_cell(liberty_path, analysis["cell"])
        result.comparisons += liberty_comparisons(cell_group, result.curves)
    except harness.CHECK_ERRORS as error:
        result.problems.append(f"Liberty: {error}")
    return result


def _femto(value_pf: float) -> str:
    return f"{value_pf * PF / FF:.3f}"


def comparison_line(cell: str, comparison: Comparison) -> str:
    return (f"{TOOL}: {kit.short_name(cell)} {comparison.output} {comparison.source} "
            f"{comparison.name} against AC at {comparison.state}: written "
            f"{_femto(comparison.written)} fF, AC {_femto(comparison.measured)} fF, "
            f"error {harness.percent(harness.relative_error(comparison.written, comparison.measured))} "
            f"{'pass' if comparison.passed else 'MISS'}")


# ----------------------------------------------------------------------------
# Report
# ----------------------------------------------------------------------------
def report(corner: kit.Corner, command: str, records_files: list, liberty_path,
           results: list[CellResult], failures: list) -> str:
    low, middle, high = FREQUENCIES
    lines = [
        f"# Three-state output capacitance check at {corner.name}",
        "",
        f"Model section {corner.section}, {corner.vdd:g} V, {corner.temp:g} C. Made by "
        f"`{command}` from `{liberty_path}` and the records "
        f"{', '.join(f'`{path}`' for path in records_files) or 'of no cell'}. For every "
        f"input vector that leaves an output floating, batch ngspice biases the output at "
        f"{BIAS_POINTS} points from 0 to {corner.vdd:g} V and takes the capacitance as the "
        f"imaginary part of its small-signal current over 2 pi f, at {middle / 1e6:g} MHz. "
        f"The trapezoid integral over the swing, divided by the swing, is compared within "
        f"{harness.CAP_RELATIVE:.0%} with the rise and fall charge capacitance of the same "
        f"state in the records, and the largest integral of an output with its written "
        f"`rise_capacitance`, `fall_capacitance` and `capacitance`.",
        "",
    ]
    curves = [(result.cell, curve) for result in results for curve in result.curves]
    if curves:
        lines += [
            "The AC figures of each floating state are listed below, with the integral at "
            f"{low / 1e3:g} kHz and {high / 1e6:g} MHz to show its frequency dependence.",
            "",
            f"| Cell | Output | State | Integral (fF) | At {low / 1e3:g} kHz (fF) "
            f"| At {high / 1e6:g} MHz (fF) | At half supply (fF) | Half supply against integral |",
            "|---|---|---|---|---|---|---|---|",
        ]
        for cell, curve in curves:
            lines.append(
                f"| {kit.short_name(cell)} | {curve.output} | {harness.state_text(curve.state)} "
                f"| {_femto(curve.integral())} | {_femto(curve.integral(low))} "
                f"| {_femto(curve.integral(high))} | {_femto(curve.half_supply)} "
                f"| {harness.percent(harness.relative_error(curve.half_supply, curve.integral()))} |")
        lines.append("")

    comparisons = [(result.cell, item) for result in results for item in result.comparisons]
    if comparisons:
        lines += [
            "The comparisons are listed below.",
            "",
            "| Cell | Output | Source | Attribute | AC state | Written (fF) | AC (fF) | Error "
            "| Result |",
            "|---|---|---|---|---|---|---|---|---|",
        ]
        for cell, item in comparisons:
            lines.append(
                f"| {kit.short_name(cell)} | {item.output} | {item.source} | {item.name} "
                f"| {item.state} | {_femto(item.written)} | {_femto(item.measured)} "
                f"| {harness.percent(harness.relative_error(item.written, item.measured))} "
                f"| {'pass' if item.passed else 'miss'} |")
        lines.append("")

    problems = [(result.cell, problem) for result in results for problem in result.problems]
    problems += failures
    if problems:
        lines += ["The inputs below were missing or unreadable, which fails the check.", ""]
        lines += [f"- {kit.short_name(cell)}: {problem}" for cell, problem in problems]
        lines.append("")
    return "\n".join(lines)


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------
USAGE = (f"usage: python -m {MODULE} --corner CORNER [--build DIR] [--pending FILE] "
         f"CELL ...")
CHECK = "three-state-capacitance"


def main(argv=None) -> int:
    arguments = list(sys.argv[1:] if argv is None else argv)
    options = harness.open_run(TOOL, USAGE, arguments, "tristate_cap", pending=True)
    if options is None:
        return 1
    corner, build, cells, open_items = options.corner, options.build, options.cells, options.pending

    liberty_path = written_liberty.liberty_path(build, corner.name)
    results, failures, records_files = [], [], []
    for cell in cells:
        records_file = records_path(build, corner.name, cell)
        records_files.append(records_file)
        try:
            analysis = harness.read_analysis(build, cell)
            run_folder = build / "check" / "tristate_cap" / corner.name / cell
            result = check_cell(analysis, corner, records_file, liberty_path, run_folder)
        except harness.CHECK_ERRORS as error:
            print(f"{TOOL}: {kit.short_name(cell)} at {corner.name} cannot be checked: {error}")
            failures.append((cell, str(error)))
            continue
        for comparison in result.comparisons:
            print(comparison_line(cell, comparison))
        for problem in result.problems:
            print(f"{TOOL}: {kit.short_name(cell)} at {corner.name} cannot be checked: {problem}")
        results.append(result)

    command = harness.command_text(MODULE, arguments)
    try:
        harness.write_report(harness.report_path(build, "tristate_cap", corner.name),
                              report(corner, command, records_files, liberty_path, results,
                                     failures))
    except harness.CHECK_ERRORS as error:
        print(f"{TOOL}: {error}")
        return 1

    compared = [(result.cell, item) for result in results for item in result.comparisons]
    misses = {miss_key(cell, item, corner): item for cell, item in compared if not item.passed}
    try:
        listed = {key for key in pending.listed_misses(open_items, CHECK)
                  if key.endswith(f"/{corner.name}")
                  and key.split("/")[0] in {kit.short_name(cell) for cell in cells}}
    except harness.CHECK_ERRORS as error:
        print(f"{TOOL}: {error}")
        return 1

    shown, unlisted, stale = pending.sort_misses(misses, listed)
    for key in shown:
        print(f"{TOOL}: {key} misses and is listed in {open_items}")
    for key in unlisted:
        print(f"{TOOL}: {key} misses and is not listed in {open_items}")
    for key in stale:
        print(f"{TOOL}: {key} is listed in {open_items} but does not miss; remove its row")

    unchecked = len(failures) + sum(len(result.problems) for result in results)
    summary = (f"{TOOL}: {corner.name}: {len(compared)} comparisons, {len(misses)} misses, "
               f"{len(misses) - len(unlisted)} of them listed")
    if unchecked:
        summary += f", {unchecked} inputs not checked"
    print(summary)
    return 1 if unlisted or stale or unchecked or not compared else 0


def miss_key(cell: str, comparison: Comparison, corner: kit.Corner) -> str:
    """Item of a `miss:check:three-state-capacitance:` row for one comparison."""
    state = comparison.state.replace(" ", ",")
    return (f"{kit.short_name(cell)}/{comparison.output}/{comparison.source}/"
            f"{comparison.name}/{state}/{corner.name}")


if __name__ == "__main__":
    sys.exit(main())
