# ============================================================================
# compare_records.py  Characterisation records of two builds compared
# ============================================================================
from __future__ import annotations

import argparse
import math
import shlex
import sys
from dataclasses import dataclass, field
from pathlib import Path

from sortarc.characterise import CharacteriseError, read_records
from sortarc.files import FileError, write_atomic

TOOL   = "compare-records"
MODULE = "sortarc.compare_records"

# ----------------------------------------------------------------------------
# Bounds (ns, pF)
# ----------------------------------------------------------------------------
TIME_RELATIVE = 0.005
TIME_FLOOR    = 0.0002
CAP_RELATIVE  = 0.005

TIMES        = ("delay", "transition")
CAPACITANCES = ("rise_capacitance", "fall_capacitance")
QUANTITIES   = TIMES + CAPACITANCES

# ----------------------------------------------------------------------------
# Record layout
# ----------------------------------------------------------------------------
ROOTS = {"plain": Path("records"), "extracted": Path("extracted") / "records"}


@dataclass(frozen=True)
class Kind:
    identity: tuple[str, ...]
    values: tuple[str, ...] = ()
    point_values: tuple[str, ...] = ()

    @property
    def has_points(self) -> bool:
        return bool(self.point_values)


KINDS = {
    "arc":              Kind(("related_pin", "output", "side"), point_values=TIMES),
    "tristate_enable":  Kind(("related_pin", "output", "side"), point_values=TIMES),
    "tristate_disable": Kind(("related_pin", "output", "side", "load"),
                             point_values=("delay",)),
    "pin_cap":          Kind(("pin", "side"), values=CAPACITANCES),
    "output_cap":       Kind(("pin", "side"), values=CAPACITANCES),
}

# These move with the step control, the host or the cache, not with the
# result, so they are read past. Any field outside both lists fails, because
# it could be a result that nothing compares.
RECORD_SKIPPED = ("run", "step_check")
POINT_SKIPPED  = ("tstop", "stopped", "doublings", "current_initial", "current_final")

RECORD_NAMING = ("cell", "corner", "kind")


class RecordError(Exception):
    pass


# ----------------------------------------------------------------------------
# Differences
# ----------------------------------------------------------------------------
def bound(quantity: str, old: float) -> float:
    if quantity in TIMES:
        return max(TIME_RELATIVE * abs(old), TIME_FLOOR)
    return CAP_RELATIVE * abs(old)


@dataclass
class Difference:
    quantity: str
    where: str
    old: float
    new: float

    @property
    def absolute(self) -> float:
        return self.new - self.old

    @property
    def relative(self) -> float:
        if self.old:
            return self.absolute / abs(self.old)
        return math.copysign(math.inf, self.absolute) if self.absolute else 0.0

    @property
    def passed(self) -> bool:
        return abs(self.absolute) <= bound(self.quantity, self.old)


@dataclass
class Comparison:
    files: int = 0
    records: int = 0
    points: int = 0
    counts: dict = field(default_factory=lambda: dict.fromkeys(QUANTITIES, 0))
    differing: dict = field(default_factory=lambda: dict.fromkeys(QUANTITIES, 0))
    largest_absolute: dict = field(default_factory=dict)
    largest_relative: dict = field(default_factory=dict)
    failures: list = field(default_factory=list)

    def add(self, difference: Difference) -> None:
        quantity = difference.quantity
        self.counts[quantity] += 1
        self.differing[quantity] += difference.absolute != 0
        held = self.largest_absolute.get(quantity)
        if held is None or abs(difference.absolute) > abs(held.absolute):
            self.largest_absolute[quantity] = difference
        held = self.largest_relative.get(quantity)
        if held is None or abs(difference.relative) > abs(held.relative):
            self.largest_relative[quantity] = difference
        if not difference.passed:
            self.failures.append(
                f"{difference.where}: {quantity} moved from {value_text(quantity, difference.old)} "
                f"to {value_text(quantity, difference.new)} "
                f"({signed_text(quantity, difference.absolute)}, "
                f"{percent_text(difference.relative)}), beyond "
                f"{value_text(quantity, bound(quantity, difference.old))}")

    @property
    def compared(self) -> int:
        return sum(self.counts.values())

    @property
    def passed(self) -> bool:
        return not self.failures and self.compared > 0


# ----------------------------------------------------------------------------
# Field reading
# ----------------------------------------------------------------------------
def number(container: dict, name: str, where: str) -> float:
    if name not in container:
        raise RecordError(f"{where} has no {name}")
    value = container[name]
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise RecordError(f"{where} has {name} {value!r}, which is not a number")
    if not math.isfinite(value):
        raise RecordError(f"{where} has {name} {value!r}, which is not finite")
    return float(value)


def word(container: dict, name: str, where: str) -> str:
    if name not in container:
        raise RecordError(f"{where} has no {name}")
    value = container[name]
    if not isinstance(value, str) or not value:
        raise RecordError(f"{where} has {name} {value!r}, which is not a name")
    return value


def side_state(container: dict, where: str) -> tuple:
    if "side" not in container:
        raise RecordError(f"{where} has no side")
    side = container["side"]
    if not isinstance(side, dict) or not all(
            isinstance(pin, str) and level in (0, 1) and not isinstance(level, bool)
            for pin, level in side.items()):
        raise RecordError(f"{where} has side {side!r}, which is not a set of pin levels")
    return tuple(sorted(side.items()))


def check_fields(container: dict, required, skipped, where: str) -> None:
    missing = [name for name in required if name not in container]
    if missing:
        raise RecordError(f"{where} has no {', '.join(missing)}")
    unknown = sorted(set(container) - set(required) - set(skipped))
    if unknown:
        raise RecordError(f"{where} has {', '.join(unknown)}, which this comparison does "
                          f"not know")


# ----------------------------------------------------------------------------
# Names
# ----------------------------------------------------------------------------
def state_text(side: tuple) -> str:
    return " ".join(f"{pin}={level}" for pin, level in side) or "no side pins"


def identity_text(identity: tuple) -> str:
    kind, *fields = identity
    if KINDS[kind].has_points:
        text = f"{kind} {fields[0]} to {fields[1]} ({state_text(fields[2])})"
        if len(fields) > 3:
            text += f" at {fields[3] * 1e3:.6g} fF"
        return text
    return f"{kind} {fields[0]} ({state_text(fields[1])})"


def point_text(key: tuple) -> str:
    slew, load, edge = key
    return f"slew {slew * 1e3:.6g} ps, load {load * 1e3:.6g} fF, input {edge}"


def value_text(quantity: str, value: float) -> str:
    if quantity in TIMES:
        return f"{value * 1e3:.4f} ps"
    return f"{value * 1e3:.5f} fF"


def signed_text(quantity: str, value: float) -> str:
    if quantity in TIMES:
        return f"{value * 1e3:+.4f} ps"
    return f"{value * 1e3:+.5f} fF"


def percent_text(value: float) -> str:
    return f"{100 * value:+.4f}%" if math.isfinite(value) else "no old value"


# ----------------------------------------------------------------------------
# Records of one file
# ----------------------------------------------------------------------------
def record_identity(record, corner: str, cell: str, where: str) -> tuple:
    if not isinstance(record, dict):
        raise RecordError(f"{where} is not a record")
    kind = word(record, "kind", where)
    if kind not in KINDS:
        raise RecordError(f"{where} has kind {kind!r}, which this comparison does not know")
    for name, expected in (("cell", cell), ("corner", corner)):
        if word(record, name, where) != expected:
            raise RecordError(f"{where} names {name} {record[name]!r}, not its file's "
                              f"{expected}")

    identity = [kind]
    for name in KINDS[kind].identity:
        if name == "side":
            identity.append(side_state(record, where))
        elif name == "load":
            identity.append(number(record, name, where))
        else:
            identity.append(word(record, name, where))
    return tuple(identity)


def index_records(records: list, corner: str, cell: str, path: Path,
                  failures: list) -> dict:
    """Each record of a file by its identity; a garbled or repeated record is a failure."""
    indexed = {}
    for number_in_file, record in enumerate(records, 1):
        where = f"record {number_in_file} of {path}"
        try:
            identity = record_identity(record, corner, cell, where)
        except RecordError as error:
            failures.append(str(error))
            continue
        if identity in indexed:
            failures.append(f"{where} repeats {identity_text(identity)}")
            continue
        indexed[identity] = (where, record)
    return indexed


def index_points(record: dict, kind: Kind, where: str) -> dict:
    points = record["points"]
    if not isinstance(points, list) or not points:
        raise RecordError(f"{where} has points {points!r}, which is not a list of points")

    indexed = {}
    record_load = "load" in kind.identity
    required = ("slew", "in_edge", "out_edge") + kind.point_values
    if not record_load:
        required += ("load",)
    for number_in_record, point in enumerate(points, 1):
        named = f"{where}, point {number_in_record}"
        if not isinstance(point, dict):
            raise RecordError(f"{named} is not a point")
        check_fields(point, required, POINT_SKIPPED, named)
        load = number(record, "load", where) if record_load else number(point, "load", named)
        key = (number(point, "slew", named), load, word(point, "in_edge", named))
        if key in indexed:
            raise RecordError(f"{named} repeats {point_text(key)}")
        indexed[key] = point
    return indexed


# ----------------------------------------------------------------------------
# Pairing
# ----------------------------------------------------------------------------
def compare_value(comparison: Comparison, quantity: str, where: str, old: dict, new: dict,
                  old_where: str, new_where: str) -> None:
    comparison.add(Difference(quantity, where, number(old, quantity, old_where),
                              number(new, quantity, new_where)))


def unpaired(old: dict, new: dict, text, old_where, new_where) -> list[str]:
    """A failure for each key found in one build alone, named by `text(key)` and
    placed by `old_where(key)` or `new_where(key)`."""
    return ([f"{text(key)}: only in the old build ({old_where(key)})"
             for key in old if key not in new]
            + [f"{text(key)}: only in the new build ({new_where(key)})"
               for key in new if key not in old])


def compare_points(comparison: Comparison, kind: Kind, name: str, old: tuple, new: tuple
                   ) -> None:
    (old_where, old_record), (new_where, new_record) = old, new
    old_points = index_points(old_record, kind, old_where)
    new_points = index_points(new_record, kind, new_where)
    comparison.failures += unpaired(old_points, new_points,
                                    lambda key: f"{name}, {point_text(key)}",
                                    lambda key: old_where, lambda key: new_where)

    for key, old_point in old_points.items():
        if key not in new_points:
            continue
        new_point = new_points[key]
        where = f"{name}, {point_text(key)}"
        comparison.points += 1
        old_edge = word(old_point, "out_edge", old_where)
        new_edge = word(new_point, "out_edge", new_where)
        if old_edge != new_edge:
            comparison.failures.append(f"{where}: output edge {old_edge} in the old build, "
                                       f"{new_edge} in the new")
            continue
        for quantity in kind.point_values:
            compare_value(comparison, quantity, where, old_point, new_point,
                         f"{old_where}, {point_text(key)}", f"{new_where}, {point_text(key)}")


def compare_record(comparison: Comparison, name: str, identity: tuple, old: tuple,
                    new: tuple) -> None:
    kind = KINDS[identity[0]]
    required = RECORD_NAMING + kind.identity + kind.values + (("points",) * kind.has_points)
    for where, record in (old, new):
        check_fields(record, required, RECORD_SKIPPED, where)

    comparison.records += 1
    where = f"{name} {identity_text(identity)}"
    for quantity in kind.values:
        compare_value(comparison, quantity, where, old[1], new[1], old[0], new[0])
    if kind.has_points:
        compare_points(comparison, kind, where, old, new)


def read_file(path: Path, failures: list) -> list | None:
    try:
        return read_records(path)
    except CharacteriseError as error:
        failures.append(f"{path}: {error}")
        return None


def compare_files(comparison: Comparison, root: str, corner: str, cell: str, old_path: Path,
                  new_path: Path) -> None:
    name = f"{root} {corner} {cell}"
    old_records = read_file(old_path, comparison.failures)
    new_records = read_file(new_path, comparison.failures)
    if old_records is None or new_records is None:
        return
    comparison.files += 1

    old = index_records(old_records, corner, cell, old_path, comparison.failures)
    new = index_records(new_records, corner, cell, new_path, comparison.failures)
    comparison.failures += unpaired(old, new,
                                    lambda identity: f"{name} {identity_text(identity)}",
                                    lambda identity: old[identity][0],
                                    lambda identity: new[identity][0])

    for identity, old_entry in old.items():
        if identity not in new:
            continue
        try:
            compare_record(comparison, name, identity, old_entry, new[identity])
        except RecordError as error:
            comparison.failures.append(str(error))


def record_files(build: Path) -> dict:
    """Every record file of a build by root, corner and cell."""
    found = {}
    for root, folder in ROOTS.items():
        for path in sorted((build / folder).glob("*/*.json")):
            found[(root, path.parent.name, path.stem)] = path
    return found


def compare_builds(old_build: Path, new_build: Path) -> Comparison:
    comparison = Comparison()
    missing = [build for build in (old_build, new_build) if not build.is_dir()]
    for build in missing:
        comparison.failures.append(f"build folder {build} does not exist")
    if missing:
        return comparison

    old_files, new_files = record_files(old_build), record_files(new_build)
    if not old_files and not new_files:
        comparison.failures.append(f"no record files under {old_build} or {new_build}")
    for key in sorted(old_files.keys() | new_files.keys()):
        root, corner, cell = key
        if key not in new_files:
            comparison.failures.append(f"{root} {corner} {cell}: {old_files[key]} has no "
                                       f"counterpart in {new_build}")
        elif key not in old_files:
            comparison.failures.append(f"{root} {corner} {cell}: {new_files[key]} has no "
                                       f"counterpart in {old_build}")
        else:
            compare_files(comparison, root, corner, cell, old_files[key], new_files[key])

    if not comparison.compared:
        comparison.failures.append("no value was compared")
    return comparison


# ----------------------------------------------------------------------------
# Report
# ----------------------------------------------------------------------------
def verdict(comparison: Comparison) -> str:
    return (f"{TOOL}: {'PASS' if comparison.passed else 'FAIL'}, {comparison.compared} "
            f"values compared, {len(comparison.failures)} failures")


def largest_row(quantity: str, pick: str, difference: Difference | None) -> str:
    if difference is None:
        return f"| {quantity} | {pick} | | | | | none compared |"
    if difference.absolute == 0:
        return f"| {quantity} | {pick} | | | 0 | 0 | every value equal |"
    return (f"| {quantity} | {pick} | {value_text(quantity, difference.old)} "
            f"| {value_text(quantity, difference.new)} "
            f"| {signed_text(quantity, difference.absolute)} "
            f"| {percent_text(difference.relative)} | {difference.where} |")


def report(comparison: Comparison, command: str) -> str:
    skipped = ", ".join(f"`{name}`" for name in RECORD_SKIPPED + POINT_SKIPPED)
    lines = [
        "# Record comparison", "",
        f"Made by `{command}`. Every record file of the plain and extracted roots of the "
        "old build was paired with the new build's by corner and cell, the records of a "
        "file by kind, pins, side state and the load of a disable record, and the points "
        "of a record by slew, load and input edge. A file, record or point on one side "
        "only fails, as does a changed output edge.", "",
        "## 1. Bounds", "",
        f"Delay and transition pass within {100 * TIME_RELATIVE:g}% of the old value or "
        f"{TIME_FLOOR * 1e3:g} ps, whichever is larger. Rise and fall capacitance of "
        f"`pin_cap` and `output_cap` records pass within {100 * CAP_RELATIVE:g}%. "
        f"The fields {skipped} change with the step control, the host or the cache and "
        "are not compared. Every other field must be known, so a new field fails until it "
        "is placed in one list or the other.", "",
        "## 2. Largest differences", "",
        f"The old and new builds held {comparison.files} paired record files, "
        f"{comparison.records} paired records and {comparison.points} paired points. "
        "The values compared of each quantity, and those that differ at all, are counted "
        "below.", "",
        "| Quantity | Compared | Differing |", "|---|---|---|"]
    lines += [f"| {quantity} | {comparison.counts[quantity]} | {comparison.differing[quantity]} |"
              for quantity in QUANTITIES]
    lines += ["", "The largest absolute and the largest relative difference of each quantity, "
              "each new minus old, are given in the table below.",
              "", "| Quantity | Largest | Old | New | Difference | Relative | Record and point |",
              "|---|---|---|---|---|---|---|"]
    for quantity in QUANTITIES:
        lines.append(largest_row(quantity, "absolute", comparison.largest_absolute.get(quantity)))
        lines.append(largest_row(quantity, "relative", comparison.largest_relative.get(quantity)))
    lines += ["", "## 3. Failures", ""]
    if comparison.failures:
        lines += ["Each failure below fails the comparison.", ""]
        lines += [f"- {failure}" for failure in comparison.failures]
    else:
        lines.append("None.")
    lines += ["", verdict(comparison), ""]
    return "\n".join(lines)


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------
def main(argv=None) -> int:
    arguments = list(sys.argv[1:] if argv is None else argv)
    parser = argparse.ArgumentParser(
        prog=f"python -m {MODULE}",
        description="Compare the characterisation records of two builds.")
    parser.add_argument("old", type=Path, metavar="OLD_BUILD")
    parser.add_argument("new", type=Path, metavar="NEW_BUILD")
    parser.add_argument("--out", type=Path, metavar="FILE",
                        help="also write the report to FILE as Markdown")
    options = parser.parse_args(arguments)

    comparison = compare_builds(options.old, options.new)
    text = report(comparison, shlex.join(["python", "-m", MODULE, *arguments]))
    print(text, end="")
    if options.out is not None:
        try:
            write_atomic(options.out, text)
        except FileError as error:
            print(f"{TOOL}: {error}")
            return 1
    return 0 if comparison.passed else 1


if __name__ == "__main__":
    sys.exit(main())
