# ============================================================================
# harness.py  Options, deck runs, bounds and reports of checks
# ============================================================================
from __future__ import annotations

import shlex
from dataclasses import dataclass
from pathlib import Path

from sortarc import header, kit, switch
from sortarc.characterise import CharacteriseError
from sortarc.files import FileError, write_atomic
from sortarc.pending import PENDING
from sortarc.spice import deck_count
from sortarc.spice.cache import CacheError
from sortarc.spice.decks import DeckError
from sortarc.spice.pool import SimulationError, run_jobs

# ----------------------------------------------------------------------------
# Bounds (ns, pF)
# ----------------------------------------------------------------------------
DELAY_RELATIVE = 0.05
DELAY_FLOOR    = 0.002
CAP_RELATIVE   = 0.05


class CheckError(kit.KitError):
    pass


# Errors that leave a cell unchecked, which fails the check
CHECK_ERRORS = (kit.KitError, header.HeaderError, DeckError, CharacteriseError, FileError,
                CacheError, SimulationError)


def delay_bound(measured: float) -> float:
    return max(DELAY_RELATIVE * abs(measured), DELAY_FLOOR)


def delay_agrees(written: float, measured: float) -> bool:
    return abs(written - measured) <= delay_bound(measured)


def capacitance_agrees(written: float, measured: float) -> bool:
    return abs(written - measured) <= CAP_RELATIVE * abs(measured)


def relative_error(written: float, measured: float) -> float:
    return (written - measured) / abs(measured)


def percent(value: float) -> str:
    return f"{100 * value:+.1f}%"


def state_text(levels: dict) -> str:
    return " ".join(f"{pin}={level}" for pin, level in sorted(levels.items()))


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------
def read_options(arguments: list[str], names) -> tuple[dict, list[str]]:
    """Each option of `names` with its one value (None when not given), and the
    other words; an option given twice or without its value, or an unknown
    option, fails."""
    options = dict.fromkeys(names)
    words = []
    arguments = list(arguments)
    while arguments:
        word = arguments.pop(0)
        if word in options:
            if not arguments or options[word] is not None:
                raise kit.KitError(f"{word} needs exactly one value")
            options[word] = arguments.pop(0)
        elif word.startswith("-"):
            raise kit.KitError(f"unknown option {word}")
        else:
            words.append(word)
    return options, words


@dataclass
class Options:
    corner: kit.Corner
    build: Path
    cells: list[str]
    library: str = "sortarc"
    workers: int | None = None
    pending: Path = PENDING


def parse_arguments(arguments: list[str], library: bool = False, workers: bool = False,
                    pending: bool = False) -> Options:
    """Corner, build folder and cells, with the options that a check allows:
    --library (BUILD/lib/NAME__CORNER.lib), -j and --pending."""
    names = ["--corner", "--build"]
    names += ["--library"] * library + ["-j"] * workers + ["--pending"] * pending
    options, cells = read_options(arguments, names)
    if options["--corner"] is None:
        raise kit.KitError("--corner is required")
    chosen = Options(kit.corner(options["--corner"]), Path(options["--build"] or "build"),
                     kit.select_cells(cells))

    name = options.get("--library")
    if name is not None:
        if not kit.WORD.match(name):
            raise kit.KitError(f"library name {name!r} is not a plain name")
        chosen.library = name
    if options.get("-j") is not None:
        try:
            chosen.workers = deck_count(options["-j"])
        except ValueError as error:
            raise kit.KitError(str(error)) from None
    if options.get("--pending") is not None:
        chosen.pending = Path(options["--pending"])
    return chosen


def open_run(tool: str, usage: str, arguments: list[str], check: str,
             **allowed) -> Options | None:
    """The check's options, with its earlier report at that corner removed; None
    after printing the error and the usage line."""
    try:
        options = parse_arguments(arguments, **allowed)
        clear_report(options.build, check, options.corner.name)
    except kit.KitError as error:
        print(f"{tool}: {error}")
        print(usage)
        return None
    return options


def read_analysis(build, cell: str) -> dict:
    path = Path(build) / "analysis" / f"{kit.full_name(cell)}.json"
    if not path.is_file():
        raise CheckError(f"analysis missing: {path}; run make analyse first")
    return switch.read_analysis(path)


# ----------------------------------------------------------------------------
# Deck runs
# ----------------------------------------------------------------------------
def judge_cells(tool: str, corner: kit.Corner, plans: dict, jobs_of, judge, result_line,
                workers, build, errors: tuple, failures: list) -> list:
    """(cell, result) pairs of every planned cell, its decks run in one pool.

    A failure in the shared pool is taken up again cell by cell, where the
    finished decks come from the cache, so that it fails its own cell alone.
    """
    try:
        run_jobs([job for plan in plans.values() for job in jobs_of(plan)],
                 workers=workers, build_dir=build)
    except (SimulationError, CacheError):
        pass

    checked = []
    for cell, plan in plans.items():
        try:
            results = judge(plan, run_jobs(jobs_of(plan), workers=workers, build_dir=build))
        except errors as error:
            print(f"{tool}: {kit.short_name(cell)} at {corner.name} cannot be checked: {error}")
            failures.append((cell, str(error)))
            continue
        for result in results:
            print(result_line(cell, result))
            checked.append((cell, result))
    return checked


# ----------------------------------------------------------------------------
# Reports
# ----------------------------------------------------------------------------
def report_path(build, check: str, corner_name: str) -> Path:
    return Path(build) / "report" / f"{check}.{corner_name}.md"


def clear_report(build, check: str, corner_name: str) -> None:
    """Remove the report of an earlier run before the check starts, so that a
    run that stops early leaves no report of another run's verdict."""
    path = report_path(build, check, corner_name)
    try:
        path.unlink(missing_ok=True)
    except OSError as error:
        raise CheckError(f"cannot remove the earlier report {path}: {error.strerror}") from None


def command_text(module: str, argv: list[str]) -> str:
    return shlex.join(["python", "-m", module, *argv])


def write_report(path, text: str) -> None:
    try:
        write_atomic(path, text)
    except FileError as error:
        raise CheckError(str(error)) from None
    print(text, end="")


def close_run(tool: str, module: str, arguments: list[str], build, check: str,
              corner: kit.Corner, make_report, checked: list, failures: list,
              unit: str) -> int:
    """Write and print a check's report, print its summary, and give its status.

    `make_report(command)` gives the report text; `checked` holds (cell,
    result) pairs whose results have `passed`. A miss, a cell that could
    not be checked, nothing checked and a report that cannot be written
    each fail.
    """
    command = command_text(module, arguments)
    try:
        write_report(report_path(build, check, corner.name), make_report(command))
    except kit.KitError as error:
        print(f"{tool}: {error}")
        return 1

    misses = sum(not result.passed for _, result in checked)
    summary = f"{tool}: {corner.name}: {len(checked)} {unit}, {misses} misses"
    if failures:
        summary += f", {len(failures)} cells not checked"
    print(summary)
    return 1 if misses or failures or not checked else 0


def failure_lines(failures: list) -> list[str]:
    """Report lines naming each cell that could not be checked."""
    if not failures:
        return []
    return (["The cells below could not be checked, which fails the check.", ""]
            + [f"- {kit.short_name(cell)}: {reason}" for cell, reason in failures] + [""])


def run_checks(tool: str, items: list, check) -> int:
    """Print every mismatch line of `check(item)` and a summary; 1 on any failure."""
    mismatches = failures = 0
    for item in items:
        try:
            lines = check(item)
        except kit.KitError as error:
            print(f"{tool}: {item} cannot be checked: {error}")
            failures += 1
            continue
        for line in lines:
            print(line)
        mismatches += len(lines)

    summary = f"{tool}: {len(items)} cells, {mismatches} mismatches"
    if failures:
        summary += f", {failures} not checked"
    print(summary)
    return 1 if mismatches or failures else 0
