# ============================================================================
# cli.py  sortarc command line
# ============================================================================
from __future__ import annotations

import argparse
import json
import signal
import sys
from contextlib import contextmanager
from pathlib import Path

from sortarc import __version__, kit
from sortarc.files import build_lock, write_atomic, write_json

GENERATOR = f"sortarc {__version__}"
DEFAULT_BUILD = Path("build")


class Interrupted(BaseException):
    """SIGINT, SIGTERM or SIGHUP; a BaseException, so that no handler of errors swallows it."""

    def __init__(self, number: int):
        super().__init__(signal.Signals(number).name)
        self.number = number


def _interrupt(number, frame):
    raise Interrupted(number)


def _cells(arguments) -> list[str]:
    return kit.select_cells(arguments.cells, arguments.cell_list)


def _generator(corner: kit.Corner) -> str:
    if corner.extrapolated:
        return (f"{GENERATOR}. Extrapolated: {corner.temp:g} C lies beyond the temperature "
                "range of the device models")
    return GENERATOR


def _analysis_path(build: Path, cell: str) -> Path:
    return build / "analysis" / f"{cell}.json"


def _corner_lock(arguments, corner: kit.Corner):
    """The build folder's lock of one corner, held by characterise, write and report."""
    return build_lock(arguments.build, f"corner.{corner.name}")


def _command(arguments, text: str) -> str:
    """A sortarc command line for a hint, with the build folder when it is not the default."""
    build = "" if arguments.build == DEFAULT_BUILD else f"--build {arguments.build} "
    return f"sortarc {build}{text}"


def _read_analysis(arguments, cell: str) -> dict:
    from sortarc.switch import read_analysis

    path = _analysis_path(arguments.build, cell)
    if not path.is_file():
        raise kit.KitError(f"analysis missing: {path}; "
                           f"run {_command(arguments, f'analyse {cell}')} first")
    return read_analysis(path)


def _read_records(arguments, corner: kit.Corner, cell: str) -> list[dict]:
    from sortarc.characterise import read_records, records_path

    path = records_path(arguments.build, corner.name, cell)
    if not path.is_file():
        command = f"characterise --corner {corner.name} {cell}"
        raise kit.KitError(f"measurement records missing: {path}; "
                           f"run {_command(arguments, command)} first")
    return read_records(path)


# ----------------------------------------------------------------------------
# Commands
# ----------------------------------------------------------------------------
def command_analyse(arguments) -> int:
    from sortarc.switch import analyse, contention_lines, write_analysis

    cells = _cells(arguments)
    failed = 0
    for cell in cells:
        # Remove the last run's file first, so that no check reads a stale
        # analysis of a cell that fails now.
        path = _analysis_path(arguments.build, cell)
        path.unlink(missing_ok=True)
        netlist = arguments.netlist
        if netlist is not None:
            netlist = Path(str(netlist).replace("{cell}", cell))
        try:
            analysis = analyse(cell, netlist)
        except kit.KitError as error:
            print(f"analyse: {cell}: error: {error}")
            failed += 1
            continue

        # A contended cell is written for the kit-Verilog check to report
        write_analysis(analysis, path)
        states = sum(len(arc["states"]) for arc in analysis["arcs"])
        simulated = sum(len(arc["classes"]) for arc in analysis["arcs"])
        print(f"analyse: {cell}: {len(analysis['arcs'])} pin pairs, {states} states, "
              f"{simulated} simulated")
        contention = contention_lines(analysis)
        for line in contention:
            print(f"analyse: {cell}: {line}")
        failed += bool(contention)

    if failed:
        print(f"sortarc analyse: error: {failed} of {len(cells)} cells failed", file=sys.stderr)
        return 1
    return 0


def command_extract(arguments) -> int:
    from sortarc.extract import extract_cell

    for cell in _cells(arguments):
        out = extract_cell(cell, arguments.parasitics, arguments.build / "netlist",
                           arguments.build / "run" / "extract" / cell, GENERATOR)
        print(f"extract: {out} (parasitics {arguments.parasitics})")
    return 0


def command_characterise(arguments) -> int:
    from sortarc.characterise import cell_jobs, records_path, write_records
    from sortarc.header import read_kit_header
    from sortarc.spice.pool import RunStats, run_jobs

    corner = kit.corner(arguments.corner)
    header = read_kit_header(kit.grid_liberty(corner.name))
    cells = _cells(arguments)

    analyses = {cell: _read_analysis(arguments, cell) for cell in cells}
    with _corner_lock(arguments, corner):
        jobs, owners = [], []
        for cell, analysis in analyses.items():
            for job in cell_jobs(analysis, corner, header):
                jobs.append(job)
                owners.append(cell)

        stats = RunStats()
        with _run_summary(f"characterise: {corner.name}: {len(cells)} cells", stats):
            records = run_jobs(jobs, workers=arguments.jobs, build_dir=arguments.build,
                               stats=stats, progress=f"characterise: {corner.name}")

        for cell in cells:
            mine = [record for record, owner in zip(records, owners) if owner == cell]
            write_records(records_path(arguments.build, corner.name, cell), cell, corner.name,
                          mine)
    return 0


def command_write(arguments) -> int:
    from sortarc.header import read_kit_header
    from sortarc.liberty import write_cell_library
    from sortarc.model import cell_model

    corner = kit.corner(arguments.corner)
    header = read_kit_header(kit.grid_liberty(corner.name))
    choices = {}
    analyses = {cell: _read_analysis(arguments, cell) for cell in _cells(arguments)}
    with _corner_lock(arguments, corner):
        for cell, analysis in analyses.items():
            records = _read_records(arguments, corner, cell)
            model, chosen = cell_model(analysis, records, corner)
            path = arguments.build / "lib" / corner.name / f"{cell}.lib"
            write_cell_library(path, header, corner, model, _generator(corner))
            choices[cell] = {"defaults": chosen,
                             "max_capacitance": {output: model["pins"][output]["max_capacitance"]
                                                 for output in analysis["outputs"]}}
            print(f"write: {path}")

        report = arguments.build / "report" / f"defaults.{corner.name}.json"
        previous = _read_json(report) if report.is_file() else {}
        previous.update(choices)
        write_json(report, previous, indent=1, sort_keys=True)
    return 0


@contextmanager
def _run_summary(label: str, stats):
    """Print the run's counts once decks were looked up or run; a refusal is printed alone."""
    from sortarc.spice.pool import SimulationError

    try:
        yield
    except SimulationError:
        print(f"{label}: {stats.summary()}")
        raise
    except Interrupted as stop:
        print(f"{label}: stopped by {stop} after {stats.decks} decks run and "
              f"{stats.cache_hits} found in the cache, of {stats.jobs} jobs")
        raise
    print(f"{label}: {stats.summary()}")


def _read_json(path: Path):
    try:
        return json.loads(path.read_text())
    except (OSError, UnicodeDecodeError, json.JSONDecodeError) as error:
        raise kit.KitError(f"{path} does not parse ({error}); delete it and run again") from None


def command_merge(arguments) -> int:
    from sortarc.liberty import merge_libraries

    corner = kit.corner(arguments.corner)
    paths = [arguments.build / "lib" / corner.name / f"{cell}.lib" for cell in _cells(arguments)]
    name = f"{arguments.library}__{corner.name}"
    out = arguments.build / "lib" / f"{name}.lib"
    merge_libraries(paths, out, name, _generator(corner))
    print(f"merge: {out} ({len(paths)} cells)")
    return 0


def command_report(arguments) -> int:
    corner = kit.corner(arguments.corner)
    with _corner_lock(arguments, corner):
        return _report(arguments, corner)


def _report(arguments, corner: kit.Corner) -> int:
    from sortarc.header import kit_grid
    from sortarc.report import corner_report

    defaults_path = arguments.build / "report" / f"defaults.{corner.name}.json"
    if not defaults_path.is_file():
        raise kit.KitError(f"{defaults_path} is missing; run "
                           f"{_command(arguments, f'write --corner {corner.name}')} first")
    defaults = _read_json(defaults_path)

    cells = []
    for cell in _cells(arguments):
        if cell not in defaults:
            raise kit.KitError(f"{cell} has no default choice in {defaults_path}")
        analysis = _read_analysis(arguments, cell)
        written = defaults[cell]
        if not isinstance(written, dict) or not isinstance(written.get("defaults"), list) \
                or not isinstance(written.get("max_capacitance"), dict):
            raise kit.KitError(f"{cell} in {defaults_path} lacks its defaults or "
                               f"max_capacitance; run "
                               f"{_command(arguments, f'write --corner {corner.name} {cell}')} "
                               f"again")
        records = _read_records(arguments, corner, cell)
        grids = {output: kit_grid(cell, kit.grid_liberty(corner.name), output)
                 for output in analysis["outputs"]}
        cells.append((analysis, records, grids, written))

    path = arguments.build / "report" / f"arcs.{corner.name}.md"
    write_atomic(path, corner_report(corner, cells, arguments.run))
    print(f"report: {path}")
    return 0


DECK_TYPES = {"arc": "arc", "enable": "tristate_enable", "disable": "tristate_disable"}


def command_deck(arguments) -> int:
    from sortarc.characterise import arc_jobs, disable_jobs, enable_jobs
    from sortarc.header import read_kit_header
    from sortarc.spice.ngspice import INIT_LINES

    side = _side(arguments.side)
    corner = kit.corner(arguments.corner)
    cell = kit.full_name(arguments.cell)
    analysis = _read_analysis(arguments, cell)
    header = read_kit_header(kit.grid_liberty(corner.name))

    # job of the arc
    jobs = [job for build in (arc_jobs, enable_jobs, disable_jobs)
            for job in build(analysis, corner, header)
            if (job.related_pin, job.output, job.side) == (arguments.pin, arguments.output, side)]
    if arguments.type:
        jobs = [job for job in jobs if job.kind == DECK_TYPES[arguments.type]]
    arc_name = (f"{arguments.type or 'arc'} {arguments.pin} to {arguments.output} with "
                f"side state {' '.join(arguments.side) or '-'}")
    if not jobs:
        raise kit.KitError(f"{kit.short_name(cell)} has no {arc_name}")
    if len(jobs) > 1:
        kinds = [name for name, kind in DECK_TYPES.items() if kind in {job.kind for job in jobs}]
        raise kit.KitError(f"{kit.short_name(cell)} {arc_name} is timed as "
                           f"{' and '.join(kinds)}; choose one with --type")
    job = jobs[0]

    # recorded point
    records = _read_records(arguments, corner, cell)
    found = [record for record in records
             if record.get("kind") == job.kind and record.get("related_pin") == job.related_pin
             and record.get("output") == job.output and record.get("side") == side]
    if len(found) != 1:
        raise kit.KitError(f"{len(found)} {job.kind} records for {kit.short_name(cell)} "
                           f"{arc_name}, expected 1")
    point = _point(found[0], job, arguments)

    folder = Path(arguments.out)
    write_atomic(folder / "deck.sp", job.point_deck(point))
    write_atomic(folder / ".spiceinit", "\n".join(INIT_LINES) + "\n")
    print(f"deck: {folder / 'deck.sp'} (run: cd {folder} && ngspice -b deck.sp)")
    if job.kind == "tristate_disable":
        print(f"deck: record delay {point['delay']:.6g} ns, initial current "
              f"{point['current_initial']:.6g} mA")
    else:
        print(f"deck: record delay {point['delay']:.6g} ns, transition "
              f"{point['transition']:.6g} ns")
    return 0


def _point(record: dict, job, arguments) -> dict:
    """The record's point at the asked slew, load and input edge."""
    from sortarc.tables import grid_index

    edge = arguments.edge or job.edges()[0]
    points = record.get("points") or []
    try:
        slews = sorted({point["slew"] for point in points})
        slew = slews[grid_index(slews, arguments.slew, "slew")]
        wanted = {"slew": slew, "in_edge": edge}
        if job.kind == "tristate_disable":
            if arguments.load is not None:
                raise kit.KitError("a disable record has no load axis; leave out --load")
        else:
            if arguments.load is None:
                raise kit.KitError(f"a {job.kind} record needs --load")
            loads = sorted({point["load"] for point in points})
            wanted["load"] = loads[grid_index(loads, arguments.load, "load")]
    except (KeyError, TypeError) as error:
        raise kit.KitError(f"{job.label()}: record point without {error}") from None
    chosen = [point for point in points
              if all(point.get(key) == value for key, value in wanted.items())]
    if len(chosen) != 1:
        raise kit.KitError(f"{job.label()}: {len(chosen)} points at slew {arguments.slew}, "
                           f"load {arguments.load}, input {edge}")
    return chosen[0]


def _side(words: list[str]) -> dict[str, int]:
    side = {}
    for word in words:
        pin, _, bit = word.partition("=")
        if not pin or bit not in ("0", "1") or pin in side:
            raise kit.KitError(f"side input '{word}' is not PIN=0 or PIN=1, once per pin")
        side[pin] = int(bit)
    return side


def command_histogram(arguments) -> int:
    from sortarc.histogram import report

    text = report(Path(arguments.csv), kit.corner(arguments.corner).name, arguments.run)
    out = Path(arguments.out)
    write_atomic(out, text)
    print(f"histogram: {out}")
    return 0


BUS_TARGETS = {"base": "make study-bus-base", "whole": "make study-bus"}


def command_study(arguments) -> int:
    from sortarc import bus
    from sortarc.pending import listed_misses
    from sortarc.spice.jobs.bus import study_jobs
    from sortarc.spice.pool import RunStats, run_jobs

    scope = arguments.scope
    values = bus.bus_values(bus.read_layer())
    runs = bus.study_runs(scope)
    jobs = study_jobs(values, runs)
    listed = listed_misses(arguments.pending, bus.STUDY, kind="study")
    run = arguments.run or BUS_TARGETS[scope]
    name = "bus" if scope == "whole" else f"bus-{scope}"

    stats = RunStats()
    # The study may start a build folder of its own
    arguments.build.mkdir(parents=True, exist_ok=True)
    with build_lock(arguments.build, "study.bus"):
        with _run_summary(f"study bus: {scope}", stats):
            records = run_jobs(jobs, workers=arguments.jobs, build_dir=arguments.build,
                               stats=stats, progress=f"study bus: {scope}")
        results = bus.study_results(values, runs, records, scope)
        verdict, good = bus.judge(results["criteria"], listed, scope)
        results = {"generator": GENERATOR, "run": run, **results, "verdict": verdict}

        data = arguments.build / "study" / f"{name}.json"
        report = arguments.build / "report" / f"{name}.md"
        write_json(data, results, indent=1)
        write_atomic(report, bus.report_text(results, run, verdict, str(arguments.pending)))
    print(f"study bus: {data}")
    print(f"study bus: {report}")
    for line in verdict:
        print(f"study bus: {line}")
    if not good:
        print(f"sortarc study: error: the bus study's {scope} criteria and the "
              f"miss:study:{bus.STUDY} rows of {arguments.pending} disagree", file=sys.stderr)
        return 1
    return 0


def command_corners(arguments) -> int:
    if arguments.reference:
        print(kit.reference_corner().name)
        return 0
    for name in kit.corners():
        print(name)
    return 0


# ----------------------------------------------------------------------------
# Entry
# ----------------------------------------------------------------------------
CELL_COMMANDS = {
    "analyse": (command_analyse, "derive functions, arcs and side states from the netlist",
                "Reads the kit SPICE netlist (or --netlist) and writes "
                "BUILD/analysis/CELL.json. A cell with contention or a floating node is "
                "written with its vectors and nodes, and fails."),
    "extract": (command_extract, "extract kit cell layouts with Magic",
                "Runs Magic in batch with extract/extract.tcl on the kit layout of each "
                "cell and writes BUILD/netlist/CELL.spice, a flat subcircuit in the kit "
                "SPICE's port order, with its run folder BUILD/run/extract/CELL. A cell "
                "with no layout fails with its name."),
    "characterise": (command_characterise, "simulate every state and pin in ngspice",
                     "Reads BUILD/analysis/CELL.json, the kit Liberty that gives the corner "
                     "its header and grids, and the kit models. Writes one record per deck "
                     "under BUILD/cache, BUILD/records/CORNER/CELL.json, and run folders "
                     "BUILD/run/worker-N, where a failed deck keeps its text and log."),
    "write": (command_write, "write the Liberty of each cell",
              "Reads BUILD/analysis/CELL.json, BUILD/records/CORNER/CELL.json, the kit "
              "Liberty header and the kit LEF. Writes BUILD/lib/CORNER/CELL.lib and "
              "BUILD/report/defaults.CORNER.json (default choices and max_capacitance)."),
    "merge": (command_merge, "merge the cells of a corner into one library",
              "Reads BUILD/lib/CORNER/CELL.lib and writes BUILD/lib/LIBRARY__CORNER.lib "
              "(LIBRARY is sortarc unless --library names another)."),
    "report": (command_report, "write the per-arc state report",
               "Reads BUILD/analysis, BUILD/records and BUILD/report/defaults.CORNER.json, and "
               "writes BUILD/report/arcs.CORNER.md."),
}


def _deck_count(text: str) -> int:
    from sortarc.spice import deck_count

    try:
        return deck_count(text)
    except ValueError as error:
        raise argparse.ArgumentTypeError(str(error)) from None


def _library_name(text: str) -> str:
    if not kit.WORD.match(text):
        raise argparse.ArgumentTypeError(f"library name {text!r} is not a plain name")
    return text


def _corner_help() -> str:
    try:
        names = ", ".join(kit.corners())
        reference = kit.reference_corner().name
    except kit.KitError as error:
        return f"a corner of corners.toml (unreadable: {error})"
    return f"one of {names} (corners.toml); default {reference}"


def main(argv=None) -> int:
    from sortarc.spice import default_workers

    parser = argparse.ArgumentParser(
        prog="sortarc", description="Timing-arc characteriser for sky130_fd_sc_hd cells.")
    # --build may stand before or after the command, but not twice with two folders
    build = argparse.ArgumentParser(add_help=False)
    build.add_argument("--build", type=Path, dest="build_after", default=argparse.SUPPRESS,
                       help=f"build folder, BUILD below (default {DEFAULT_BUILD})")
    parser.add_argument("--build", type=Path, default=None,
                        help=f"build folder, BUILD below (default {DEFAULT_BUILD})")
    commands = parser.add_subparsers(dest="command", required=True)
    corner_help = _corner_help()

    for name, (function, summary, description) in CELL_COMMANDS.items():
        sub = commands.add_parser(name, help=summary, description=description,
                                  parents=[build])
        sub.add_argument("cells", nargs="*", help="cell names, with or without the library prefix")
        sub.add_argument("--cell-list", help="file of cell names, one a line")
        if name == "analyse":
            sub.add_argument("--netlist", type=Path,
                             help="SPICE file in place of the kit's; {cell} in it is the "
                                  "full cell name")
        elif name == "extract":
            sub.add_argument("--parasitics", choices=("c", "rc"), default="c",
                             help="capacitance only, or resistance and capacitance "
                                  "(default c)")
        else:
            sub.add_argument("--corner", help=corner_help)
        if name == "characterise":
            sub.add_argument("-j", "--jobs", type=_deck_count, default=None,
                             help=f"decks run at once (default {default_workers()}, three "
                                  f"quarters of the cores this process may use)")
        if name == "report":
            sub.add_argument("--run", default="make lib", help="the run named in the report")
        if name == "merge":
            sub.add_argument("--library", default="sortarc", type=_library_name,
                             help="library name, before __CORNER (default sortarc)")
        sub.set_defaults(function=function)

    deck = commands.add_parser(
        "deck", parents=[build],
        help="write the deck of one recorded arc point for batch ngspice",
        description="Reads BUILD/analysis/CELL.json and BUILD/records/CORNER/CELL.json, and "
                    "writes OUT/deck.sp with .tran and .meas lines and OUT/.spiceinit with "
                    "the session's init lines. The slew and load must be grid points of "
                    "the record. A disable record has no load, and a three-state pin pair "
                    "needs --type.")
    deck.add_argument("cell")
    deck.add_argument("--corner", help=corner_help)
    deck.add_argument("--pin", required=True, help="related input pin")
    deck.add_argument("--output", required=True)
    deck.add_argument("--side", nargs="*", default=[], metavar="PIN=BIT")
    deck.add_argument("--type", choices=tuple(DECK_TYPES),
                      help="timing type, when the pin pair has more than one")
    deck.add_argument("--slew", type=float, required=True, help="input slew, ns")
    deck.add_argument("--load", type=float, help="load, pF (not for disable)")
    deck.add_argument("--edge", choices=("rise", "fall"),
                      help="input edge (default rise, or the one edge a three-state arc has)")
    deck.add_argument("--out", required=True, help="folder for the deck")
    deck.set_defaults(function=command_deck)

    histogram = commands.add_parser(
        "histogram", parents=[build],
        help="histograms of the error against the kit's tables",
        description="Reads the reference table that signoff run writes and writes the "
                    "histogram report named by --out.")
    histogram.add_argument("csv", help="the reference table that signoff writes")
    histogram.add_argument("--corner", help=corner_help)
    histogram.add_argument("--run", required=True, help="the run named in the report")
    histogram.add_argument("--out", required=True)
    histogram.set_defaults(function=command_histogram)

    study = commands.add_parser(
        "study", parents=[build], help="run a study of the reference documents",
        description="bus: the five-wire RC and RLC switching-pattern study. Reads the kit's "
                    "met5 values and the miss:study:bus-rc-rlc rows of --pending, and writes "
                    "a record per deck under BUILD/cache, BUILD/study/bus.json (every delay) "
                    "and BUILD/report/bus.md. The base scope runs the ten representatives "
                    "under RC and RLC at the base point alone, judges the base- criteria and "
                    "writes BUILD/study/bus-base.json and BUILD/report/bus-base.md; the rows "
                    "of the other criteria are left to the whole scope. A missed criterion "
                    "without its row, or a row whose criterion passes, fails the command.")
    study.add_argument("name", choices=("bus",))
    study.add_argument("--scope", choices=("base", "whole"), default="whole",
                       help="base: the ten representatives at the base point; whole: every "
                            "pattern and sweep (default whole)")
    study.add_argument("-j", "--jobs", type=_deck_count, default=None,
                       help=f"decks run at once (default {default_workers()})")
    study.add_argument("--run", default=None,
                       help="the run named in the report (default make study-bus, or make "
                            "study-bus-base for the base scope)")
    study.add_argument("--pending", type=Path, default=Path("signoff/pending"),
                       help="the open-item list (default signoff/pending)")
    study.set_defaults(function=command_study)

    corners = commands.add_parser("corners", parents=[build],
                                  help="names of the corners of corners.toml",
                                  description="Reads corners.toml and prints its corner names.")
    corners.add_argument("--reference", action="store_true", help="the reference corner alone")
    corners.set_defaults(function=command_corners)

    arguments = parser.parse_args(argv)
    after = vars(arguments).pop("build_after", None)
    if arguments.build is not None and after is not None and arguments.build != after:
        parser.error(f"--build {arguments.build} before the command and --build {after} "
                     f"after it name two folders")
    arguments.build = after or arguments.build or DEFAULT_BUILD
    handlers = {number: signal.signal(number, _interrupt)
                for number in (signal.SIGINT, signal.SIGTERM, signal.SIGHUP)}
    try:
        return arguments.function(arguments)
    except Interrupted as stop:
        kept = "; finished decks stay in the cache and a rerun resumes from them" \
            if arguments.command in ("characterise", "study") else ""
        print(f"sortarc {arguments.command}: stopped by {stop}{kept}", file=sys.stderr)
        return 128 + stop.number
    except Exception as error:  # noqa: BLE001  every failure ends the command
        print(f"sortarc {arguments.command}: error: {error}", file=sys.stderr)
        return 1
    finally:
        for number, handler in handlers.items():
            signal.signal(number, handler)


if __name__ == "__main__":
    sys.exit(main())
