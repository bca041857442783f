# ============================================================================
# pi_ladder.py  Sign-off pi against its ladder in ngspice
# ============================================================================
from __future__ import annotations

import math
import re
import shutil
import subprocess
import sys
from dataclasses import dataclass, field
from pathlib import Path

from sortarc import header, kit, loads, reduction, spef, tables
from sortarc.characterise import (_cell_fields, _three_state_edges, read_records,
                                  records_path)
from sortarc.checks import harness, written_liberty
from sortarc.files import FileError, write_atomic
from sortarc.header import kit_grid
from sortarc.model import RECORD_KINDS, ModelError, arc_record
from sortarc.spice.jobs.ladder import DeckLoad, LadderJob
from sortarc.spice.jobs.session import SessionJob, share, spread
from sortarc.tables import EDGES, TableError

TOOL   = "pi-ladder"
MODULE = "sortarc.checks.pi_ladder"

TIMED_TYPES = ("combinational", "three_state_enable")
COMPARED    = ("delay", "transition")
LOAD_NAMES  = ("ladder", "pi", "lumped")
STA_TIMEOUT = 300
ANNOTATION  = re.compile(r"^Found (\d+) (unannotated|partially unannotated) drivers\.$")

CHECK_ERRORS = harness.CHECK_ERRORS + (loads.LoadError, spef.SpefError, ModelError,
                                        TableError, reduction.ReductionError)


class PiLadderError(harness.CheckError):
    pass


# ----------------------------------------------------------------------------
# Sign-off loads
# ----------------------------------------------------------------------------
@dataclass
class SignoffLoad:
    """The sign-off ladder of one output and its pi, as SPEF nets."""

    cell: str
    output: str
    max_capacitance: float
    length: float
    ladder: spef.Net
    pi: spef.Net
    pi_model: loads.Pi

    @property
    def resistance(self) -> float:
        return self.ladder.tree.total_resistance


def net_name(cell: str, output: str, load: str) -> str:
    return f"{kit.short_name(cell)}_{output}_{load}"


def instance_name(cell: str, load: str) -> str:
    """One instance per cell and load kind, so that every output of it is loaded."""
    return f"u_{kit.short_name(cell)}_{load}"


def _net(cell: str, output: str, load: str, tree: loads.RCTree) -> spef.Net:
    """The tree as a net from the cell's output pin to a port of the net's own name
    at the tree's far end, its other nodes numbered as SPEF names them. A tree
    without resistance takes the port on its last node."""
    name = net_name(cell, output, load)
    driver = f"{instance_name(cell, load)}:{output}"
    far = tree.far_end()
    if far == tree.root and len(tree.nodes) > 1:
        far = tree.nodes[-1]
    names = {tree.root: driver, far: name}
    for node_name in tree.nodes:
        if node_name not in names:
            names[node_name] = f"{name}:{len(names) - 1}"
    tree = tree.renamed(names)
    connections = [spef.Connection(kind="I", name=driver, direction="O", cell=cell),
                   spef.Connection(kind="P", name=name, direction="O")]
    return spef.Net(name=name, connections=connections, tree=tree)


def signoff_load(cell: str, output: str, max_capacitance: float,
                 corner: kit.Corner) -> SignoffLoad:
    layer = loads.read_layer("met1")
    ladder = loads.signoff_ladder(max_capacitance, corner.temp, layer)
    model = loads.pi_model(ladder)
    return SignoffLoad(cell=cell, output=output, max_capacitance=max_capacitance,
                       length=max_capacitance / layer.capacitance,
                       ladder=_net(cell, output, "ladder", ladder),
                       pi=_net(cell, output, "pi", model.tree()), pi_model=model)


def written_limits(liberty_path, analysis: dict) -> dict[str, float]:
    """max_capacitance of every output of the cell in the written library (pF)."""
    cell_group = written_liberty.read_cell(liberty_path, analysis["cell"])
    limits = {}
    for output in analysis["outputs"]:
        where = f"{kit.short_name(analysis['cell'])} {output} in {liberty_path}"
        pin = written_liberty.pin_group(cell_group, output, where)
        value = written_liberty.number(pin, "max_capacitance", where)
        if not value > 0:
            raise PiLadderError(f"{where}: max_capacitance {value!r} pF is not positive")
        limits[output] = value
    return limits


# ----------------------------------------------------------------------------
# SPEF and netlist of a corner's sign-off loads
# ----------------------------------------------------------------------------
def verilog_text(design: str, analyses: dict[str, dict], nets: list[spef.Net]) -> str:
    """An instance per cell and load kind, its inputs on shared ports and each
    output on the port of its own net."""
    inputs = sorted({pin for analysis in analyses.values() for pin in analysis["inputs"]})
    instances = {}
    for net in nets:
        instance, output = net.driver.name.split(":")
        cell = net.driver.cell
        if instance not in instances:
            instances[instance] = (cell, {pin: pin for pin in analyses[cell]["inputs"]})
        instances[instance][1][output] = net.name
    ports = [(pin, "input") for pin in inputs] + [(net.name, "output") for net in nets]
    return f"// written by {MODULE}\n" + spef.verilog_top(
        design, [(cell, instance, pins) for instance, (cell, pins) in instances.items()], ports)


def sta_script(liberty: Path, verilog: Path, spef_path: Path, design: str) -> str:
    return "\n".join([
        f"read_liberty {liberty}",
        f"read_verilog {verilog}",
        f"link_design {design}",
        f"read_spef {spef_path}",
        "report_parasitic_annotation -report_unannotated",
        "exit",
    ]) + "\n"


def sta_read(liberty: Path, verilog: Path, spef_path: Path, design: str, inputs: list[str],
             folder: Path) -> list[str]:
    """OpenSTA reads the library, netlist and SPEF. Any warning or error fails, and
    so does a driver left unannotated other than the input ports, which carry no
    parasitics of their own."""
    program = shutil.which("sta")
    if program is None:
        raise PiLadderError("OpenSTA (sta) is not on PATH")
    script = folder / "read_spef.tcl"
    write_atomic(script, sta_script(liberty.resolve(), verilog.resolve(),
                                    spef_path.resolve(), design))
    try:
        done = subprocess.run([program, "-no_init", "-no_splash", "-exit", str(script)],
                              capture_output=True, text=True, timeout=STA_TIMEOUT)
    except subprocess.TimeoutExpired:
        raise PiLadderError(f"OpenSTA did not finish {script} in {STA_TIMEOUT} s") from None
    text = done.stdout + done.stderr
    write_atomic(folder / "read_spef.out", text)
    lines = text.splitlines()
    problems = [line for line in lines if "warning" in line.lower() or "error" in line.lower()]
    if done.returncode != 0 or problems:
        shown = "; ".join(problems[:3]) or f"exit status {done.returncode}"
        raise PiLadderError(f"OpenSTA on {spef_path}: {shown}")
    unannotated = unannotated_drivers(lines, f"OpenSTA on {spef_path}")
    stray = sorted(set(unannotated) - set(inputs))
    if stray:
        raise PiLadderError(f"OpenSTA on {spef_path} left {', '.join(stray)} unannotated")
    return lines


def unannotated_drivers(lines: list[str], where: str) -> list[str]:
    """Drivers that report_parasitic_annotation lists as unannotated, which must
    be none when partly annotated."""
    counts = {}
    listed, current = {}, None
    for line in lines:
        match = ANNOTATION.match(line.strip())
        if match:
            current = match.group(2)
            if current in counts:
                raise PiLadderError(f"{where}: the {current} count is printed twice")
            counts[current] = int(match.group(1))
            listed[current] = []
        elif current is not None and line.strip():
            listed[current].append(line.strip())
    if set(counts) != {"unannotated", "partially unannotated"}:
        raise PiLadderError(f"{where}: the annotation report is missing")
    for kind, count in counts.items():
        if count != len(listed[kind]):
            raise PiLadderError(f"{where}: {count} {kind} drivers counted, "
                                f"{len(listed[kind])} listed")
    if counts["partially unannotated"]:
        raise PiLadderError(f"{where}: {', '.join(listed['partially unannotated'])} "
                            f"partly annotated")
    return listed["unannotated"]


# ----------------------------------------------------------------------------
# Slowest states
# ----------------------------------------------------------------------------
@dataclass
class Chosen:
    """A state that is slowest for one or more output edges of its arc."""

    arc: dict
    state: dict
    edges: list[str] = field(default_factory=list)

    @property
    def name(self) -> str:
        return f"{self.arc['related_pin']} to {self.arc['output']} {self.arc['timing_type']}"


def slowest_states(analysis: dict, records: list[dict], output: str, load: float,
                   slews: list[float]) -> list[Chosen]:
    """Per arc, timing sense and output edge, the simulated state whose lumped
    delay at `load` is largest at any of `slews`. Of equal delays the first
    state is kept."""
    chosen: dict[tuple, Chosen] = {}
    for arc in analysis["arcs"]:
        if arc["output"] != output or arc["timing_type"] not in TIMED_TYPES:
            continue
        kind = RECORD_KINDS[arc["timing_type"]]
        slowest: dict[tuple, tuple[float, dict]] = {}
        for state in reduction.simulated_states(arc):
            state_tables = tables.state_tables(arc_record(records, arc, state, kind))
            for edge, table in state_tables.items():
                for slew in slews:
                    delay = tables.interpolate(table["index_1"], table["index_2"],
                                               table["delay"], slew, load)
                    key = (state["sense"], edge, slew)
                    if key not in slowest or delay > slowest[key][0]:
                        slowest[key] = (delay, state)
        for (_, edge, _), (_, state) in slowest.items():
            entry = chosen.setdefault((id(arc), tuple(sorted(state["side"].items()))),
                                      Chosen(arc, state))
            if edge not in entry.edges:
                entry.edges.append(edge)
    return list(chosen.values())


# ----------------------------------------------------------------------------
# Plan
# ----------------------------------------------------------------------------
@dataclass
class Planned:
    chosen: Chosen
    load: SignoffLoad
    job: LadderJob


def grid_slews(cell: str, corner: kit.Corner, output: str) -> list[float]:
    """First, middle and last slew of the output's grid."""
    slews, _ = kit_grid(cell, kit.grid_liberty(corner.name), output)
    return sorted({slews[0], slews[len(slews) // 2], slews[-1]})


def deck_loads(load: SignoffLoad, read_back: dict[str, spef.Net]) -> list[DeckLoad]:
    """Ladder and pi as read back from the SPEF, and the ladder's capacitance lumped."""
    found = []
    for name, net in (("ladder", load.ladder), ("pi", load.pi)):
        if net.name not in read_back:
            raise PiLadderError(f"net {net.name} is missing from the SPEF read back")
        found.append(DeckLoad.from_tree(name, read_back[net.name].tree))
    lumped = loads.RCTree(root="d", capacitance={"d": load.ladder.tree.total_capacitance},
                          resistors=[])
    found.append(DeckLoad.from_tree("lumped", lumped))
    return found


def plan_cell(analysis: dict, corner: kit.Corner, kit_header, records: list[dict],
              signoff: dict[str, SignoffLoad], read_back: dict[str, spef.Net]) -> list[Planned]:
    fields = _cell_fields(analysis, corner, kit_header)
    planned = []
    for output, load in signoff.items():
        slews = grid_slews(analysis["cell"], corner, output)
        deck = deck_loads(load, read_back)
        for chosen in slowest_states(analysis, records, output, load.max_capacitance, slews):
            arc, state = chosen.arc, chosen.state
            extra = {}
            if arc["timing_type"] == "three_state_enable":
                edge, _, driven = _three_state_edges(analysis, arc, state)
                extra = {"enable_edge": edge, "driven_level": driven}
            job = LadderJob(related_pin=arc["related_pin"], output=output,
                            side=dict(state["side"]), slews=slews, loads=deck, **extra,
                            **fields)
            planned.append(Planned(chosen, load, job))
    if not planned:
        raise PiLadderError(f"{analysis['cell']}: no timed arc to check")
    return planned


# ----------------------------------------------------------------------------
# Comparison
# ----------------------------------------------------------------------------
@dataclass
class Row:
    """One slew and edge of a state, on the three loads."""

    slew: float
    in_edge: str
    out_edge: str
    values: dict[str, dict[str, float]]

    def error(self, quantity: str) -> float:
        ladder = self.values["ladder"][quantity]
        return (self.values["pi"][quantity] - ladder) / abs(ladder)

    def share(self, quantity: str) -> float:
        ladder = self.values["ladder"][quantity]
        return abs(self.values["pi"][quantity] - ladder) / harness.delay_bound(ladder)


@dataclass
class Result:
    arc: str
    side: dict
    edges: list[str]
    rows: list[Row]

    def worst(self) -> tuple[Row, str, float]:
        """The row and quantity farthest from the ladder, as a share of the bound.
        Of equal shares the first row and quantity are kept."""
        best = None
        for row in self.rows:
            for quantity in COMPARED:
                share = row.share(quantity)
                if best is None or share > best[2]:
                    best = (row, quantity, share)
        return best

    @property
    def passed(self) -> bool:
        return self.worst()[2] <= 1.0


def _value(point: dict, key: str, where: str) -> float:
    value = point.get(key)
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) \
            or value <= 0:
        raise PiLadderError(f"{where}: {key} {value!r} is not a positive number")
    return float(value)


def record_rows(record: dict, job: LadderJob, where: str) -> list[Row]:
    """The record's points, grouped by slew and input edge, each on every load."""
    points = record.get("points")
    if not isinstance(points, list) or not points:
        raise PiLadderError(f"{where}: record has no points")
    grouped: dict[tuple, dict] = {}
    for point in points:
        if not isinstance(point, dict):
            raise PiLadderError(f"{where}: point {point!r} is garbled")
        key = (point.get("slew"), point.get("in_edge"))
        name = point.get("load")
        values = grouped.setdefault(key, {})
        if name in values:
            raise PiLadderError(f"{where}: load {name} appears twice at slew {key[0]} "
                                f"input {key[1]}")
        label = f"{where} load {name} slew {key[0]} input {key[1]}"
        values[name] = {"out_edge": point.get("out_edge"),
                        "delay": _value(point, "delay", label),
                        "transition": _value(point, "transition", label),
                        "far_delay": _value(point, "far_delay", label)}

    wanted = {(slew, edge) for slew in job.slews for edge in job.edges()}
    if set(grouped) != wanted:
        raise PiLadderError(f"{where}: record holds slews and edges {sorted(grouped, key=str)}, "
                            f"not {sorted(wanted, key=str)}")
    rows = []
    for (slew, in_edge), values in sorted(grouped.items(), key=lambda item: str(item[0])):
        if set(values) != set(LOAD_NAMES):
            raise PiLadderError(f"{where}: loads {sorted(map(str, values))} at slew {slew} "
                                f"input {in_edge}, not {', '.join(LOAD_NAMES)}")
        edges = {entry["out_edge"] for entry in values.values()}
        if len(edges) != 1 or not edges <= set(EDGES):
            raise PiLadderError(f"{where}: output edges {sorted(map(str, edges))} at slew "
                                f"{slew} input {in_edge} differ between loads")
        rows.append(Row(slew=float(slew), in_edge=in_edge, out_edge=edges.pop(),
                        values=values))
    return rows


def evaluate(planned: list[Planned], records: list[dict]) -> list[Result]:
    results = []
    for entry, record in zip(planned, records):
        chosen = entry.chosen
        where = (f"{kit.short_name(entry.job.cell)} {chosen.name} "
                 f"{harness.state_text(chosen.state['side'])}")
        results.append(Result(arc=chosen.name, side=dict(chosen.state["side"]),
                              edges=list(chosen.edges),
                              rows=record_rows(record, entry.job, where)))
    return results


def plan_sessions(planned: list[Planned]) -> list[SessionJob]:
    return share([entry.job for entry in planned])


def evaluate_sessions(planned: list[Planned], records: list[dict]) -> list[Result]:
    jobs = [entry.job for entry in planned]
    return evaluate(planned, spread(jobs, share(jobs), records))


# ----------------------------------------------------------------------------
# Report
# ----------------------------------------------------------------------------
def _ps(value: float) -> str:
    return f"{value * 1e3:.1f}"


def _percent(value: float) -> str:
    return f"{100 * value:+.2f}%"


def miss_line(cell: str, corner: kit.Corner, result: Result) -> str:
    return (f"{TOOL}: miss: {kit.short_name(cell)} {result.arc} "
            f"{harness.state_text(result.side)} at {corner.name}")


def result_line(cell: str, result: Result) -> str:
    row, quantity, share = result.worst()
    return (f"{TOOL}: {kit.short_name(cell)} {result.arc} {harness.state_text(result.side)}: "
            f"worst {quantity} {_percent(row.error(quantity))} at slew "
            f"{row.slew * 1e3:g} ps {row.in_edge} to {row.out_edge}, "
            f"{100 * share:.0f}% of the bound, {'pass' if result.passed else 'miss'}")


def report(corner: kit.Corner, command: str, signoff: dict, checked: list, failures: list,
           spef_path: Path | None, layer: loads.Layer | None) -> str:
    extrapolated = " (extrapolated beyond the models)" if corner.extrapolated else ""
    lines = [f"# Sign-off pi against its ladder at {corner.name}{extrapolated}", "",
             f"Made by `{command}`. Each output drives a met1 line of 20 segments whose "
             "capacitance equals its written max_capacitance, and the pi that matches the "
             "line's first three admittance moments. For every arc, timing sense and output "
             "edge, the state with the largest lumped delay at that capacitance was "
             "simulated on the ladder, on its pi and on the capacitance lumped, at the "
             "first, middle and last slew of the grid. The pi's delay and 20 to 80% "
             f"transition at the driving point must lie within {100 * harness.DELAY_RELATIVE:g}% or "
             f"{harness.DELAY_FLOOR * 1e3:g} ps of the ladder's, whichever is larger. The lumped and "
             "far-end figures are given as measured and are not judged. Three-state disable "
             "arcs are not run, because their delay is measured with the output held at "
             "half the supply and the load has no effect.", ""]
    if layer is not None:
        lines += [f"The met1 values are {layer.resistance:.6g} ohm/um at "
                  f"{layer.reference_temp:g} C and {layer.capacitance * 1e3:.6g} fF/um, and "
                  f"resistance is scaled by {loads.resistance_factor(layer, corner.temp):.6f} "
                  f"at {corner.temp:g} C.", ""]
    if spef_path is not None:
        lines += [f"The loads were written to `{spef_path}` and read back for the decks. "
                  "OpenSTA read them with the written library and no warning, and every "
                  "output driver was annotated.", ""]

    if signoff:
        lines += ["The sign-off loads are listed below.", "",
                  "| Cell | Output | max_capacitance (pF) | Length (um) | Ladder R (ohm) "
                  "| C1 (pF) | R (ohm) | C2 (pF) |", "|---|---|---|---|---|---|---|---|"]
        for load in signoff.values():
            model = load.pi_model
            lines.append(f"| {kit.short_name(load.cell)} | {load.output} "
                         f"| {load.max_capacitance:.5f} | {load.length:.1f} "
                         f"| {load.resistance:.1f} | {model.c1:.5f} | {model.r:.1f} "
                         f"| {model.c2:.5f} |")
        lines.append("")

    if checked:
        lines += ["Each point is listed below, with the pi's error against the ladder.", "",
                  "| Cell | Arc | State | Slowest for | Slew (ps) | Edges "
                  "| Ladder delay (ps) | Pi delay | Ladder transition (ps) | Pi transition "
                  "| Lumped delay (ps) | Far-end delay (ps) | Result |",
                  "|---|---|---|---|---|---|---|---|---|---|---|---|---|"]
        for cell, result in checked:
            for row in result.rows:
                ladder, lumped = row.values["ladder"], row.values["lumped"]
                passed = max(row.share(quantity) for quantity in COMPARED) <= 1.0
                lines.append(
                    f"| {kit.short_name(cell)} | {result.arc} "
                    f"| {harness.state_text(result.side)} | {', '.join(result.edges)} "
                    f"| {row.slew * 1e3:g} | {row.in_edge} to {row.out_edge} "
                    f"| {_ps(ladder['delay'])} | {_percent(row.error('delay'))} "
                    f"| {_ps(ladder['transition'])} "
                    f"| {_percent(row.error('transition'))} "
                    f"| {_ps(lumped['delay'])} | {_ps(ladder['far_delay'])} "
                    f"| {'pass' if passed else 'miss'} |")
        lines.append("")
    else:
        lines += ["No state was simulated, which fails the check.", ""]
    lines += harness.failure_lines(failures)
    return "\n".join(lines)


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------
USAGE = (f"usage: python -m {MODULE} --corner CORNER [--build DIR] [--library NAME] [-j N] "
         f"CELL ...")


def write_loads(build: Path, corner: kit.Corner, analyses: dict, signoff: dict,
                liberty_path: Path) -> tuple[Path, dict[str, spef.Net]]:
    """The corner's SPEF and netlist, read back, and read by OpenSTA."""
    folder = Path(build) / "sta" / corner.name
    design = f"signoff_loads_{corner.name}"
    nets = [net for load in signoff.values() for net in (load.ladder, load.pi)]
    spef_path = folder / f"{design}.spef"
    verilog_path = folder / f"{design}.v"
    try:
        write_atomic(spef_path, spef.write_spef(design, nets))
        write_atomic(verilog_path, verilog_text(design, analyses, nets))
    except FileError as error:
        raise PiLadderError(str(error)) from None
    read_back = spef.read_spef(spef_path.read_text(), str(spef_path))
    spef.check_read_back(nets, read_back, str(spef_path))
    inputs = sorted({pin for analysis in analyses.values() for pin in analysis["inputs"]})
    sta_read(liberty_path, verilog_path, spef_path, design, inputs, folder)
    return spef_path, read_back


def main(argv=None) -> int:
    arguments = list(sys.argv[1:] if argv is None else argv)
    options = harness.open_run(TOOL, USAGE, arguments, "pi_ladder", library=True, workers=True)
    if options is None:
        return 1
    corner, build, cells, workers = options.corner, options.build, options.cells, options.workers
    try:
        kit_header = header.read_kit_header(kit.grid_liberty(corner.name))
    except (kit.KitError, header.HeaderError) as error:
        print(f"{TOOL}: {error}")
        return 1

    liberty_path = written_liberty.liberty_path(build, corner.name, options.library)
    failures = []
    analyses, records, signoff = {}, {}, {}
    for cell in cells:
        try:
            analysis = harness.read_analysis(build, cell)
            limits = written_limits(liberty_path, analysis)
            records[analysis["cell"]] = read_records(
                records_path(build, corner.name, analysis["cell"]))
            for output, limit in limits.items():
                signoff[(analysis["cell"], output)] = signoff_load(analysis["cell"], output,
                                                                   limit, corner)
            analyses[analysis["cell"]] = analysis
        except CHECK_ERRORS as error:
            print(f"{TOOL}: {kit.short_name(cell)} at {corner.name} cannot be checked: {error}")
            failures.append((cell, str(error)))

    # loads through SPEF and OpenSTA
    spef_path, layer, plans = None, None, {}
    try:
        layer = loads.read_layer("met1")
        if signoff:
            spef_path, read_back = write_loads(build, corner, analyses, signoff, liberty_path)
            for cell, analysis in analyses.items():
                mine = {output: load for (owner, output), load in signoff.items()
                        if owner == cell}
                try:
                    plans[cell] = plan_cell(analysis, corner, kit_header, records[cell],
                                            mine, read_back)
                except CHECK_ERRORS as error:
                    print(f"{TOOL}: {kit.short_name(cell)} at {corner.name} cannot be "
                          f"checked: {error}")
                    failures.append((cell, str(error)))
    except CHECK_ERRORS as error:
        print(f"{TOOL}: the loads of {corner.name} cannot be written or read: {error}")
        failures += [(cell, str(error)) for cell in analyses if cell not in plans]

    checked = harness.judge_cells(TOOL, corner, plans, plan_sessions, evaluate_sessions,
                                  result_line, workers, build, CHECK_ERRORS, failures)
    for cell, result in checked:
        if not result.passed:
            print(miss_line(cell, corner, result))

    return harness.close_run(
        TOOL, MODULE, arguments, build, "pi_ladder", corner,
        lambda command: report(corner, command, signoff, checked, failures, spef_path, layer),
        checked, failures, "states")


if __name__ == "__main__":
    sys.exit(main())
