# ============================================================================
# header.py  Kit Liberty header, index grids and LEF areas
# ============================================================================
from __future__ import annotations

import re
from dataclasses import dataclass
from functools import lru_cache
from pathlib import Path

from liberty.parser import parse_liberty
from liberty.types import EscapedString, Group

from sortarc import kit
from sortarc.thresholds import Thresholds


class HeaderError(Exception):
    pass


# ----------------------------------------------------------------------------
# Header record
# ----------------------------------------------------------------------------
@dataclass(frozen=True)
class DriverWaveform:
    template: str
    variable_1: str
    variable_2: str
    index_1: tuple[float, ...]
    index_2: tuple[float, ...]
    values: tuple[tuple[float, ...], ...]
    driver_waveform_name: str


@dataclass(frozen=True)
class KitHeader:
    delay_model: str
    time_unit: str
    voltage_unit: str
    current_unit: str
    leakage_power_unit: str
    pulling_resistance_unit: str
    capacitive_load_unit: tuple[float, str]
    input_threshold_pct_rise: float
    input_threshold_pct_fall: float
    output_threshold_pct_rise: float
    output_threshold_pct_fall: float
    slew_lower_threshold_pct_rise: float
    slew_lower_threshold_pct_fall: float
    slew_upper_threshold_pct_rise: float
    slew_upper_threshold_pct_fall: float
    slew_derate_from_library: float
    default_max_transition: float
    voltage_map: tuple[tuple[str, float], ...]
    normalized_driver_waveform: DriverWaveform

    @property
    def voltage_names(self) -> list[str]:
        return [name for name, _ in self.voltage_map]

    def thresholds(self) -> Thresholds:
        return Thresholds(
            input_rise=self.input_threshold_pct_rise / 100.0,
            input_fall=self.input_threshold_pct_fall / 100.0,
            output_rise=self.output_threshold_pct_rise / 100.0,
            output_fall=self.output_threshold_pct_fall / 100.0,
            slew_lower_rise=self.slew_lower_threshold_pct_rise / 100.0,
            slew_upper_rise=self.slew_upper_threshold_pct_rise / 100.0,
            slew_lower_fall=self.slew_lower_threshold_pct_fall / 100.0,
            slew_upper_fall=self.slew_upper_threshold_pct_fall / 100.0,
            slew_derate=self.slew_derate_from_library,
        )


UNIT_ATTRIBUTES = (
    "time_unit",
    "voltage_unit",
    "current_unit",
    "leakage_power_unit",
    "pulling_resistance_unit",
)

NUMBER_ATTRIBUTES = (
    "input_threshold_pct_rise",
    "input_threshold_pct_fall",
    "output_threshold_pct_rise",
    "output_threshold_pct_fall",
    "slew_lower_threshold_pct_rise",
    "slew_lower_threshold_pct_fall",
    "slew_upper_threshold_pct_rise",
    "slew_upper_threshold_pct_fall",
    "slew_derate_from_library",
    "default_max_transition",
)


# ----------------------------------------------------------------------------
# Text slicing
# ----------------------------------------------------------------------------
# liberty-parser needs about 8 s for the whole kit file, so only the library
# attributes and single cell groups are cut out and handed to it.

_FIRST_CELL = re.compile(r"^[ \t]*cell\s*\(", re.M)
_GROUP_HEAD = re.compile(r"([A-Za-z_][\w]*)\s*\(([^)]*)\)\s*$", re.S)


def _structure(text: str, start: int, end: int):
    """Yield (index, char) of braces and semicolons outside strings and comments."""
    i = start
    while i < end:
        c = text[i]
        if c == '"':
            i += 1
            while i < end and text[i] != '"':
                i += 2 if text[i] == "\\" else 1
        elif text.startswith("/*", i):
            close = text.find("*/", i + 2, end)
            if close < 0:
                raise HeaderError("unterminated comment in Liberty text")
            i = close + 1
        elif c in "{};":
            yield i, c
        i += 1


def group_end(text: str, open_brace: int) -> int:
    """Index just past the brace that closes the group opened at open_brace."""
    if text[open_brace] != "{":
        raise HeaderError(f"no group opens at offset {open_brace}")
    depth = 0
    for i, c in _structure(text, open_brace, len(text)):
        if c == "{":
            depth += 1
        elif c == "}":
            depth -= 1
            if depth == 0:
                return i + 1
    raise HeaderError("unbalanced braces in Liberty text")


def child_groups(text: str, start: int, end: int) -> list[tuple[str, str, int, int]]:
    """Groups directly inside text[start:end] as (kind, argument, start, end)."""
    groups = []
    depth = 0
    item_start = start
    for i, c in _structure(text, start, end):
        if c == "{":
            if depth == 0:
                head = text[item_start:i]
                head = re.sub(r"/\*.*?\*/", "", head, flags=re.S).strip()
                match = _GROUP_HEAD.search(head)
                if not match:
                    raise HeaderError(f"unreadable group head {head[-60:]!r}")
                kind = match.group(1)
                argument = match.group(2).strip().strip('"')
                raw = text[item_start:i]
                group_start = item_start + len(raw) - len(raw.lstrip())
                groups.append((kind, argument, group_start, group_end(text, i)))
            depth += 1
        elif c == "}":
            depth -= 1
            if depth < 0:
                raise HeaderError("unbalanced braces in Liberty text")
            if depth == 0:
                item_start = i + 1
        elif c == ";" and depth == 0:
            item_start = i + 1
    if depth != 0:
        raise HeaderError("unbalanced braces in Liberty text")
    return groups


def library_span(text: str) -> tuple[str, int, int]:
    """Library name and the span of its body (between its braces)."""
    match = re.search(r"\blibrary\s*\(\s*\"?([^\")]*)\"?\s*\)\s*\{", text)
    if not match:
        raise HeaderError("no library group")
    close = group_end(text, match.end() - 1)
    return match.group(1), match.end(), close - 1


def header_text(text: str) -> str:
    """Library group with every cell group cut away, closed again."""
    match = _FIRST_CELL.search(text)
    if match is None:
        return text
    return text[: match.start()] + "\n}\n"


def cell_text(text: str, cell: str) -> str:
    pattern = re.compile(r"^[ \t]*cell\s*\(\s*\"?" + re.escape(cell) + r"\"?\s*\)\s*\{", re.M)
    match = pattern.search(text)
    if match is None:
        raise HeaderError(f"cell {cell} not in the kit Liberty")
    return text[match.start(): group_end(text, match.end() - 1)]


@lru_cache(maxsize=4)
def _liberty_text(path: Path) -> str:
    if not path.is_file():
        raise HeaderError(f"Liberty file missing: {path}")
    return kit.read_text(path, "Liberty file")


def _kit_path(path) -> Path:
    return Path(path) if path is not None else kit.kit_liberty()


# ----------------------------------------------------------------------------
# Attribute access
# ----------------------------------------------------------------------------
def _only(group: Group, name: str):
    values = group.get_attributes(name)
    if len(values) != 1:
        where = f"{group.group_name} {group.args[0] if group.args else ''}".strip()
        raise HeaderError(f"{where}: expected one '{name}', found {len(values)}")
    return values[0]


def _string(group: Group, name: str) -> str:
    value = _only(group, name)
    if isinstance(value, EscapedString):
        value = value.value
    if not isinstance(value, str) or not value:
        raise HeaderError(f"'{name}' is not a string: {value!r}")
    return value


def _number(group: Group, name: str) -> float:
    value = _only(group, name)
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise HeaderError(f"'{name}' is not a number: {value!r}")
    return float(value)


def _number_list(group: Group, name: str) -> list[float]:
    value = _only(group, name)
    if not isinstance(value, list) or len(value) != 1:
        raise HeaderError(f"'{name}' is not one quoted list")
    return split_numbers(value[0], name)


def split_numbers(item, name: str) -> list[float]:
    text = item.value if isinstance(item, EscapedString) else str(item)
    try:
        return [float(part) for part in text.split(",")]
    except ValueError:
        raise HeaderError(f"'{name}' holds a non-number: {text!r}") from None


def _matrix(group: Group, name: str) -> list[list[float]]:
    value = _only(group, name)
    if not isinstance(value, list) or not value:
        raise HeaderError(f"'{name}' is not a list of rows")
    return [split_numbers(row, name) for row in value]


def _one_group(group: Group, kind: str, argument: str | None = None) -> Group:
    found = group.get_groups(kind, argument)
    if len(found) != 1:
        label = f"{kind} ({argument})" if argument else kind
        raise HeaderError(f"expected one {label} group, found {len(found)}")
    return found[0]


def _parse(text: str, what: str) -> Group:
    try:
        return parse_liberty(text)
    except Exception as error:
        raise HeaderError(f"{what} does not parse: {error}") from error


# ----------------------------------------------------------------------------
# Public readers
# ----------------------------------------------------------------------------
def read_kit_header(path=None) -> KitHeader:
    return _read_header(_kit_path(path))


@lru_cache(maxsize=4)
def _read_header(path: Path) -> KitHeader:
    library = _parse(header_text(_liberty_text(path)), f"header of {path}")

    load_unit = _only(library, "capacitive_load_unit")
    if not isinstance(load_unit, list) or len(load_unit) != 2:
        raise HeaderError(f"capacitive_load_unit is not (value, unit): {load_unit!r}")
    load_scale, load_name = load_unit
    if isinstance(load_name, EscapedString):
        load_name = load_name.value
    if not isinstance(load_scale, (int, float)) or not isinstance(load_name, str):
        raise HeaderError(f"capacitive_load_unit is not (value, unit): {load_unit!r}")

    voltage_map = []
    for entry in library.get_attributes("voltage_map"):
        if len(entry) != 2:
            raise HeaderError(f"voltage_map entry {entry!r} is not (name, value)")
        name, value = entry
        name = name.value if isinstance(name, EscapedString) else str(name)
        voltage_map.append((name, float(value)))
    if not voltage_map:
        raise HeaderError("no voltage_map in the header")

    waveform = _one_group(library, "normalized_driver_waveform")
    if not waveform.args:
        raise HeaderError("normalized_driver_waveform names no template")
    template_name = str(waveform.args[0]).strip('"')
    template = _one_group(library, "lu_table_template", template_name)
    index_1 = _number_list(waveform, "index_1")
    index_2 = _number_list(waveform, "index_2")
    values = _matrix(waveform, "values")
    if len(values) != len(index_1) or any(len(row) != len(index_2) for row in values):
        raise HeaderError("normalized_driver_waveform values do not fit its indices")
    driver = DriverWaveform(
        template=template_name,
        variable_1=_string(template, "variable_1"),
        variable_2=_string(template, "variable_2"),
        index_1=tuple(index_1),
        index_2=tuple(index_2),
        values=tuple(tuple(row) for row in values),
        driver_waveform_name=_string(waveform, "driver_waveform_name"),
    )

    fields = {name: _string(library, name) for name in UNIT_ATTRIBUTES}
    fields.update({name: _number(library, name) for name in NUMBER_ATTRIBUTES})
    return KitHeader(
        delay_model=_string(library, "delay_model"),
        capacitive_load_unit=(float(load_scale), load_name),
        voltage_map=tuple(voltage_map),
        normalized_driver_waveform=driver,
        **fields,
    )


def read_cell_group(cell: str, path=None) -> Group:
    name = kit.full_name(cell)
    text = cell_text(_liberty_text(_kit_path(path)), name)
    library = _parse("library (slice) {\n" + text + "\n}\n", f"cell {name}")
    return _one_group(library, "cell", name)


def kit_grid(cell: str, path=None, output: str | None = None) -> tuple[list[float], list[float]]:
    """Index grid of the first cell_rise table of the cell, or of one output pin."""
    return _kit_grid(kit.full_name(cell), _kit_path(path), output)


def _pin_name(pin) -> str:
    return str(pin.args[0]).strip('"') if pin.args else ""


@lru_cache(maxsize=64)
def _kit_grid(cell: str, path: Path, output: str | None) -> tuple[list[float], list[float]]:
    group = read_cell_group(cell, path)
    for pin in group.get_groups("pin"):
        if output is not None and _pin_name(pin) != output:
            continue
        for timing in pin.get_groups("timing"):
            for table in timing.get_groups("cell_rise"):
                slews = _number_list(table, "index_1")
                loads = _number_list(table, "index_2")
                return list(slews), list(loads)
    where = f"pin {output} of cell {cell}" if output is not None else f"cell {cell}"
    raise HeaderError(f"{where} has no cell_rise table in {path}")


# ----------------------------------------------------------------------------
# LEF area
# ----------------------------------------------------------------------------
@lru_cache(maxsize=2)
def _lef_sizes(path: Path) -> dict[str, tuple[float, float]]:
    sizes = {}
    macro = None
    for line in kit.read_text(path, "LEF file").splitlines():
        words = line.split()
        if len(words) >= 2 and words[0] == "MACRO":
            macro = words[1]
        elif macro and len(words) >= 4 and words[0] == "SIZE" and words[2] == "BY":
            sizes[macro] = (float(words[1]), float(words[3]))
        elif macro and len(words) == 2 and words[0] == "END" and words[1] == macro:
            macro = None
    return sizes


def cell_area(cell: str) -> float:
    name = kit.full_name(cell)
    sizes = _lef_sizes(kit.cell_lef())
    if name not in sizes:
        raise HeaderError(f"macro {name} not in the kit LEF (or it has no SIZE)")
    width, height = sizes[name]
    return width * height
