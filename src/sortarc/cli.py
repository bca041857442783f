# ============================================================================
# cli.py  sortarc command line
# ============================================================================
from __future__ import annotations

import argparse
import json
import sys
from pathlib import Path

from sortarc import __version__, kit

GENERATOR = f"sortarc {__version__}"
DEFAULT_BUILD = Path("build")


def _cells(arguments) -> list[str]:
    return kit.select_cells(arguments.cells, arguments.cell_list)


def _generator(corner: kit.Corner) -> str:
    if corner.extrapolated:
        return (f"{GENERATOR}. Extrapolated: {corner.temp:g} C lies beyond the temperature "
                "range of the device models")
    return GENERATOR


def _analysis_path(build: Path, cell: str) -> Path:
    return build / "analysis" / f"{cell}.json"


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
        try:
            analysis = analyse(cell, arguments.netlist)
        except kit.KitError as error:
            print(f"analyse: {cell}: error: {error}")
            failed += 1
            continue

        # A contended cell is written for the kit-Verilog check to report
        write_analysis(analysis, path)
        arcs = sum(len(arc["states"]) for arc in analysis["arcs"])
        print(f"analyse: {cell}: {len(analysis['arcs'])} pin pairs, {arcs} states")
        contention = contention_lines(analysis)
        for line in contention:
            print(f"analyse: {cell}: {line}")
        failed += bool(contention)

    if failed:
        print(f"sortarc analyse: error: {failed} of {len(cells)} cells failed", file=sys.stderr)
        return 1
    return 0


def command_characterise(arguments) -> int:
    from sortarc.characterise import arc_jobs, pin_cap_jobs, records_path, write_records
    from sortarc.header import read_kit_header
    from sortarc.spice.pool import RunStats, run_jobs

    corner = kit.corner(arguments.corner)
    header = read_kit_header(kit.grid_liberty(corner.name))
    cells = _cells(arguments)

    jobs, owners = [], []
    for cell in cells:
        analysis = _read_analysis(arguments, cell)
        for job in arc_jobs(analysis, corner, header) + pin_cap_jobs(analysis, corner, header):
            jobs.append(job)
            owners.append(cell)

    stats = RunStats()
    try:
        records = run_jobs(jobs, workers=arguments.jobs, build_dir=arguments.build, stats=stats)
    finally:
        print(f"characterise: {corner.name}: {len(cells)} cells: {stats.summary()}")

    for cell in cells:
        mine = [record for record, owner in zip(records, owners) if owner == cell]
        write_records(records_path(arguments.build, corner.name, cell), cell, corner.name, mine)
    return 0


def command_write(arguments) -> int:
    from sortarc.header import read_kit_header
    from sortarc.liberty import write_cell_library
    from sortarc.model import cell_model

    corner = kit.corner(arguments.corner)
    header = read_kit_header(kit.grid_liberty(corner.name))
    choices = {}
    for cell in _cells(arguments):
        analysis = _read_analysis(arguments, cell)
        records = _read_records(arguments, corner, cell)
        model, chosen = cell_model(analysis, records, corner)
        path = arguments.build / "lib" / corner.name / f"{cell}.lib"
        path.parent.mkdir(parents=True, exist_ok=True)
        write_cell_library(path, header, corner, model, _generator(corner))
        choices[cell] = chosen
        print(f"write: {path}")

    report = arguments.build / "report" / f"defaults.{corner.name}.json"
    report.parent.mkdir(parents=True, exist_ok=True)
    previous = json.loads(report.read_text()) if report.is_file() else {}
    previous.update(choices)
    report.write_text(json.dumps(previous, indent=1, sort_keys=True))
    return 0


def command_merge(arguments) -> int:
    from sortarc.liberty import merge_libraries

    corner = kit.corner(arguments.corner)
    paths = [arguments.build / "lib" / corner.name / f"{cell}.lib" for cell in _cells(arguments)]
    out = arguments.build / "lib" / f"sortarc__{corner.name}.lib"
    merge_libraries(paths, out, f"sortarc__{corner.name}", _generator(corner))
    print(f"merge: {out} ({len(paths)} cells)")
    return 0


def command_report(arguments) -> int:
    from sortarc.header import kit_grid
    from sortarc.report import corner_report

    corner = kit.corner(arguments.corner)
    defaults_path = arguments.build / "report" / f"defaults.{corner.name}.json"
    if not defaults_path.is_file():
        raise kit.KitError(f"{defaults_path} is missing; run sortarc write first")
    defaults = json.loads(defaults_path.read_text())

    cells = []
    for cell in _cells(arguments):
        if cell not in defaults:
            raise kit.KitError(f"{cell} has no default choice in {defaults_path}")
        analysis = _read_analysis(arguments, cell)
        records = _read_records(arguments, corner, cell)
        grids = {output: kit_grid(cell, kit.grid_liberty(corner.name), output)
                 for output in analysis["outputs"]}
        cells.append((analysis, records, grids, defaults[cell]))

    path = arguments.build / "report" / f"arcs.{corner.name}.md"
    path.write_text(corner_report(corner, cells, arguments.run))
    print(f"report: {path}")
    return 0


def command_histogram(arguments) -> int:
    from sortarc.histogram import report

    text = report(Path(arguments.csv), kit.corner(arguments.corner).name, arguments.run)
    out = Path(arguments.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(text)
    print(f"histogram: {out}")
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
def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="sortarc")
    parser.add_argument("--build", type=Path, default=DEFAULT_BUILD)
    commands = parser.add_subparsers(dest="command", required=True)

    for name, function in (("analyse", command_analyse),
                           ("characterise", command_characterise),
                           ("write", command_write),
                           ("merge", command_merge),
                           ("report", command_report)):
        sub = commands.add_parser(name)
        sub.add_argument("cells", nargs="*")
        sub.add_argument("--cell-list")
        if name == "analyse":
            sub.add_argument("--netlist", type=Path, help="SPICE file in place of the kit's")
        else:
            sub.add_argument("--corner", help="a corner of corners.toml; the reference by default")
        if name == "characterise":
            sub.add_argument("-j", "--jobs", type=int, default=None)
        if name == "report":
            sub.add_argument("--run", default="make lib", help="the run named in the report")
        sub.set_defaults(function=function)

    histogram = commands.add_parser("histogram")
    histogram.add_argument("csv", help="the reference table that signoff writes")
    histogram.add_argument("--corner")
    histogram.add_argument("--run", required=True, help="the run named in the report")
    histogram.add_argument("--out", required=True)
    histogram.set_defaults(function=command_histogram)

    corners = commands.add_parser("corners", help="names of the corners of corners.toml")
    corners.add_argument("--reference", action="store_true", help="the reference corner alone")
    corners.set_defaults(function=command_corners)

    arguments = parser.parse_args(argv)
    try:
        return arguments.function(arguments)
    except Exception as error:  # noqa: BLE001  every failure ends the command
        print(f"sortarc {arguments.command}: error: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
