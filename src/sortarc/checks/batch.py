# ============================================================================
# batch.py  Batch ngspice runs and their printed results
# ============================================================================
from __future__ import annotations

import math
import os
import re
import shutil
import subprocess
from pathlib import Path

from sortarc import kit
from sortarc.spice.ngspice import ERROR_MARKERS, INIT_LINES

TIMEOUT_SECONDS = 600

RESULT_LINE = re.compile(r"^(\w+)\s*=\s*(\S+)$")

# A deck of several points echoes this word and the point's name before the
# point's own results.
SECTION = "section"


class BatchError(kit.KitError):
    """A failed run or unreadable results; `output` holds what ngspice printed."""

    def __init__(self, message: str, output: str = ""):
        super().__init__(message)
        self.output = output


# ----------------------------------------------------------------------------
# Run
# ----------------------------------------------------------------------------
def run_deck(text: str, folder) -> str:
    """Run `text` in batch ngspice inside `folder`; its standard output."""
    if shutil.which("ngspice") is None:
        raise BatchError("ngspice not found on PATH")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / "deck.sp"
    deck.write_text(text)

    # The folder is also HOME, so that no user .spiceinit joins the session's
    # own init lines.
    (folder / ".spiceinit").write_text("\n".join(INIT_LINES) + "\n")
    environment = dict(os.environ, OMP_NUM_THREADS="1", HOME=str(folder.resolve()))
    try:
        run = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True,
                             text=True, timeout=TIMEOUT_SECONDS, env=environment)
    except subprocess.TimeoutExpired:
        raise BatchError(f"ngspice ran past {TIMEOUT_SECONDS} s on {deck}") from None
    (folder / "ngspice.out").write_text(run.stdout)
    (folder / "ngspice.err").write_text(run.stderr)

    problems = [line for line in run.stderr.splitlines()
                if any(marker in line.lower() for marker in ERROR_MARKERS)]
    if run.returncode != 0 or problems:
        detail = "\n".join(problems or run.stderr.strip().splitlines()[-5:])
        raise BatchError(f"ngspice failed on {deck} (status {run.returncode}):\n{detail}",
                         run.stdout)
    return run.stdout


# ----------------------------------------------------------------------------
# Printed results
# ----------------------------------------------------------------------------
def _number(text: str, what: str) -> float:
    try:
        value = float(text)
    except ValueError:
        raise BatchError(f"{what}: {text!r} is not a number") from None
    if not math.isfinite(value):
        raise BatchError(f"{what}: {text!r} is not finite")
    return value


def sections(output: str, names, partial: bool = False) -> dict[str, str]:
    """The printed output of each named point, from its section line to the next.

    Every name must head exactly one section, in the order given, and no other
    section may appear. With `partial`, a missing name gives an empty section.
    """
    names = list(names)
    found: dict[str, list[str]] = {}
    current = None
    for line in output.splitlines():
        words = line.split()
        if words and words[0] == SECTION:
            if len(words) != 2 or words[1] not in names:
                raise BatchError(f"unparsed line: {line.strip()!r}")
            if words[1] in found:
                raise BatchError(f"point {words[1]} is printed twice")
            current = words[1]
            found[current] = []
        elif current is not None:
            found[current].append(line)

    if partial:
        return {name: "\n".join(found.get(name, [])) for name in names}
    missing = [name for name in names if name not in found]
    if missing:
        raise BatchError(f"no results printed for point {', '.join(missing)}")
    if list(found) != names:
        raise BatchError(f"points printed in the order {', '.join(found)}, not "
                         f"{', '.join(names)}")
    return {name: "\n".join(lines) for name, lines in found.items()}


def run_sections(text: str, folder, points: dict, read, noun: str = "point") -> list:
    """Run a deck of several points and read each one's section with
    `read(printed, value)`, in the order of `points`, which maps a section
    name to the point's value and label.

    A failed run names the first point that printed no readable results,
    where that can be told.
    """
    try:
        output = run_deck(text, folder)
    except BatchError as error:
        raise BatchError(f"{error}{_first_failed(error.output, points, read, noun)}",
                         error.output) from None
    printed = sections(output, list(points))
    results = []
    for name, (value, label) in points.items():
        try:
            results.append(read(printed[name], value))
        except kit.KitError as error:
            raise BatchError(f"{noun} {label}: {error}", output) from None
    return results


def _first_failed(output: str, points: dict, read, noun: str) -> str:
    try:
        printed = sections(output, list(points), partial=True)
    except BatchError:
        return ""
    for name, (value, label) in points.items():
        try:
            read(printed[name], value)
        except kit.KitError:
            return f" (the first {noun} without its results is {label})"
    return ""


def measurements(output: str, names) -> dict[str, float]:
    """The `name = value` line of each measurement in `names`, each exactly once."""
    names = list(names)
    found: dict[str, float] = {}
    for line in output.splitlines():
        text = line.strip()
        if "failed" in text.lower():
            raise BatchError(f"a measurement failed: {text}")
        word = re.match(r"\w+", text)
        if word is None or word.group(0) not in names:
            continue
        name = word.group(0)
        match = RESULT_LINE.match(text)
        if match is None:
            raise BatchError(f"unparsed line for {name}: {text!r}")
        if name in found:
            raise BatchError(f"{name} is printed twice")
        found[name] = _number(match.group(2), name)

    missing = [name for name in names if name not in found]
    if missing:
        raise BatchError(f"no result printed for {', '.join(missing)}")
    return found


def echoed_rows(output: str, keyword: str, keys, label: str,
                columns: int) -> dict[str, list[float]]:
    """Rows `keyword KEY label VALUE...` echoed by a control loop, one per key,
    each with exactly `columns` numbers."""
    keys = list(keys)
    rows: dict[str, list[float]] = {}
    for line in output.splitlines():
        words = line.split()
        if not words or words[0] != keyword:
            continue
        if len(words) != 3 + columns or words[1] not in keys or words[2] != label:
            raise BatchError(f"unparsed line: {line.strip()!r}")
        if words[1] in rows:
            raise BatchError(f"{keyword} {words[1]} is printed twice")
        rows[words[1]] = [_number(word, f"{keyword} {words[1]}") for word in words[3:]]

    missing = [key for key in keys if key not in rows]
    if missing:
        raise BatchError(f"no {keyword} line for {', '.join(missing)}")
    return rows
