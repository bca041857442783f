# ============================================================================
# written_liberty.py  Cells, pins and tables of a written library
# ============================================================================
from __future__ import annotations

from pathlib import Path

from liberty.parser import parse_liberty
from liberty.types import EscapedString, Group

from sortarc import header, kit
from sortarc.checks.harness import CheckError

TIME_UNIT = "1ns"
LOAD_UNIT = (1.0, "pf")


class LibertyReadError(CheckError):
    pass


def liberty_path(build, corner_name: str, library: str = "sortarc") -> Path:
    return Path(build) / "lib" / f"{library}__{corner_name}.lib"


def parse_group(text: str, what: str) -> Group:
    try:
        return parse_liberty(text)
    except Exception as error:
        raise LibertyReadError(f"{what} does not parse: {error}") from None


def attribute(group: Group, name: str, where: str):
    values = group.get_attributes(name)
    if len(values) != 1:
        raise LibertyReadError(f"{where}: {len(values)} '{name}' attributes, not one")
    value = values[0]
    return value.value if isinstance(value, EscapedString) else value


def number(group: Group, name: str, where: str) -> float:
    value = attribute(group, name, where)
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise LibertyReadError(f"{where}: '{name}' is not a number: {value!r}")
    return float(value)


def _numbers(item, what: str) -> list[float]:
    try:
        return header.split_numbers(item, what)
    except header.HeaderError as error:
        raise LibertyReadError(str(error)) from None


def table(timing: Group, kind: str, where: str) -> tuple[list[float], list[float], list[list[float]]]:
    """index_1, index_2 and values of the one `kind` table of a timing group."""
    found = timing.get_groups(kind)
    if len(found) != 1:
        raise LibertyReadError(f"{where}: {len(found)} {kind} tables, not one")
    group = found[0]
    axes = []
    for name in ("index_1", "index_2"):
        value = group.get_attributes(name)
        if len(value) != 1 or not isinstance(value[0], list) or len(value[0]) != 1:
            raise LibertyReadError(f"{where}: {kind} has no single {name}")
        axes.append(_numbers(value[0][0], f"{where}: {kind} {name}"))
    rows = group.get_attributes("values")
    if len(rows) != 1 or not isinstance(rows[0], list):
        raise LibertyReadError(f"{where}: {kind} has no single values")
    values = [_numbers(row, f"{where}: {kind} values") for row in rows[0]]
    if len(values) != len(axes[0]) or any(len(row) != len(axes[1]) for row in values):
        raise LibertyReadError(f"{where}: {kind} values are not {len(axes[0])}x{len(axes[1])}")
    return axes[0], axes[1], values


def group_name(group: Group) -> str:
    return str(group.args[0]).strip('"') if group.args else ""


def read_cell(path, cell: str) -> Group:
    """The cell group of a written library, whose units must be ns and pF."""
    path = Path(path)
    if not path.is_file():
        raise LibertyReadError(f"written Liberty missing: {path}")
    text = kit.read_text(path, "written Liberty")
    try:
        _, start, end = header.library_span(text)
        groups = header.child_groups(text, start, end)
    except header.HeaderError as error:
        raise LibertyReadError(f"{path}: {error}") from None

    library = parse_group(header.header_text(text), f"header of {path}")
    time_unit = attribute(library, "time_unit", str(path))
    load_unit = attribute(library, "capacitive_load_unit", str(path))
    if isinstance(load_unit, list) and len(load_unit) == 2:
        scale, unit = load_unit
        unit = unit.value if isinstance(unit, EscapedString) else str(unit)
        if isinstance(scale, (int, float)) and not isinstance(scale, bool):
            load_unit = (float(scale), unit.lower())
    if time_unit != TIME_UNIT or load_unit != LOAD_UNIT:
        raise LibertyReadError(f"{path}: units {time_unit!r} and {load_unit!r}, "
                            f"not {TIME_UNIT} and {LOAD_UNIT[0]:g} {LOAD_UNIT[1]}")

    name = kit.full_name(cell)
    spans = [(first, last) for kind, argument, first, last in groups
             if kind == "cell" and argument == name]
    if len(spans) != 1:
        raise LibertyReadError(f"cell {name} appears {len(spans)} times in {path}")
    first, last = spans[0]
    sliced = parse_group("library (slice) {\n" + text[first:last] + "\n}\n", f"cell {name} in {path}")
    return sliced.get_groups("cell")[0]


def pin_group(cell_group: Group, pin: str, where: str) -> Group:
    pins = [group for group in cell_group.get_groups("pin") if group_name(group) == pin]
    if len(pins) != 1:
        raise LibertyReadError(f"{where}: {len(pins)} pin groups named {pin}, not one")
    return pins[0]
