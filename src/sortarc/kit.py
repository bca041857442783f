# ============================================================================
# kit.py  Process kit paths, cell names and corners
# ============================================================================
from __future__ import annotations

import functools
import math
import os
import re
import tomllib
from dataclasses import dataclass
from pathlib import Path

LIBRARY = "sky130_fd_sc_hd"
PREFIX = LIBRARY + "__"


class KitError(Exception):
    pass


# ----------------------------------------------------------------------------
# Text files
# ----------------------------------------------------------------------------
def read_text(path, what: str) -> str:
    """A file as UTF-8 text; a binary file fails with its path."""
    path = Path(path)
    data = path.read_bytes()
    if b"\0" in data:
        offset = data.index(b"\0")
        raise KitError(f"{what} {path} is not a text file (NUL byte at offset {offset})")
    try:
        return data.decode("utf-8")
    except UnicodeDecodeError as error:
        raise KitError(f"{what} {path} is not a text file (byte 0x{data[error.start]:02x} "
                       f"at offset {error.start} is not UTF-8)") from None


# ----------------------------------------------------------------------------
# Corners
# ----------------------------------------------------------------------------
@dataclass(frozen=True)
class Corner:
    name: str
    section: str
    vdd: float
    temp: float
    reference: bool
    extrapolated: bool
    grid_corner: str


CORNER_TABLE = Path(__file__).resolve().parents[2] / "corners.toml"

CORNER_FIELDS = {
    "name":         str,
    "section":      str,
    "vdd":          float,
    "temp":         float,
    "reference":    bool,
    "extrapolated": bool,
    "grid_corner":  str,
}

WORD = re.compile(r"^[A-Za-z0-9_]+$")


def _corner_field(where: str, key: str, value):
    kind = CORNER_FIELDS[key]
    if kind is float:
        # TOML gives 100 as an integer, and a bool is an int to Python
        if isinstance(value, bool) or not isinstance(value, (int, float)) \
                or not math.isfinite(value):
            raise KitError(f"{where}: {key} must be a number, not {value!r}")
        return float(value)
    if not isinstance(value, kind):
        raise KitError(f"{where}: {key} must be a {kind.__name__}, not {value!r}")
    if kind is str and not WORD.match(value):
        raise KitError(f"{where}: {key} {value!r} is not a plain name")
    return value


def read_toml(path, what: str) -> dict:
    path = Path(path)
    if not path.is_file():
        raise KitError(f"{what} missing: {path}")
    try:
        return tomllib.loads(read_text(path, what))
    except tomllib.TOMLDecodeError as error:
        raise KitError(f"{what} {path} is not valid TOML: {error}") from None


def read_corners(path=CORNER_TABLE) -> dict[str, Corner]:
    path = Path(path)
    table = read_toml(path, "corner table")

    unknown = sorted(set(table) - {"corner"})
    if unknown:
        raise KitError(f"corner table {path}: unknown key {', '.join(unknown)}")
    rows = table.get("corner")
    if not isinstance(rows, list) or not rows:
        raise KitError(f"corner table {path} has no [[corner]] rows")

    found = {}
    for number, row in enumerate(rows, start=1):
        where = f"corner table {path}, corner {number}"
        if not isinstance(row, dict):
            raise KitError(f"{where} is not a table")
        missing = [key for key in CORNER_FIELDS if key not in row]
        extra = sorted(set(row) - set(CORNER_FIELDS))
        if missing:
            raise KitError(f"{where} lacks {', '.join(missing)}")
        if extra:
            raise KitError(f"{where}: unknown key {', '.join(extra)}")
        fields = {key: _corner_field(where, key, row[key]) for key in CORNER_FIELDS}
        if fields["vdd"] <= 0:
            raise KitError(f"{where}: vdd must be positive, not {fields['vdd']:g}")
        if fields["name"] in found:
            raise KitError(f"{where}: corner {fields['name']} is listed twice")
        found[fields["name"]] = Corner(**fields)

    references = [name for name, row in found.items() if row.reference]
    if len(references) != 1:
        raise KitError(f"corner table {path} must mark exactly one reference corner, "
                       f"not {len(references)}")
    return found


@functools.cache
def corners() -> dict[str, Corner]:
    return read_corners()


def reference_corner() -> Corner:
    return next(corner for corner in corners().values() if corner.reference)


def corner(name: str | None = None) -> Corner:
    """The named corner of the table, or the reference corner."""
    if name is None:
        return reference_corner()
    table = corners()
    if name not in table:
        raise KitError(f"unknown corner '{name}' (known: {', '.join(table)}, from {CORNER_TABLE})")
    return table[name]


def locked_corner_mismatches(table: dict[str, Corner], limits_path) -> list[str]:
    """Differences between the corner table and the locked corners of the limits."""
    limits_path = Path(limits_path)
    limits = read_toml(limits_path, "limits")
    locked = limits.get("corner")
    if not isinstance(locked, list) or not locked:
        raise KitError(f"limits {limits_path} have no [[corner]] rows")

    lines = []
    for row in locked:
        if not isinstance(row, dict) or not all(key in row for key in ("name", "process", "vdd", "temp")):
            raise KitError(f"limits {limits_path}: corner row {row!r} lacks name, process, vdd or temp")
        name = row["name"]
        if name not in table:
            lines.append(f"{name}: locked corner missing from the corner table")
            continue
        ours = table[name]
        for key, mine in (("process", ours.section), ("vdd", ours.vdd), ("temp", ours.temp)):
            if mine != row[key]:
                lines.append(f"{name}: {key} {mine!r} in the corner table, {row[key]!r} locked")
    return lines


# ----------------------------------------------------------------------------
# Paths
# ----------------------------------------------------------------------------
def pdk_root() -> Path:
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise KitError("PDK_ROOT is not set")
    path = Path(root) / os.environ.get("PDK", "sky130A")
    if not path.is_dir():
        raise KitError(f"process kit not found at {path}")
    return path


def _existing(path: Path) -> Path:
    if not path.is_file():
        raise KitError(f"kit file missing: {path}")
    return path


def library_dir() -> Path:
    return pdk_root() / "libs.ref" / LIBRARY


def cell_spice() -> Path:
    return _existing(library_dir() / "spice" / f"{LIBRARY}.spice")


def cell_cdl() -> Path:
    return _existing(library_dir() / "cdl" / f"{LIBRARY}.cdl")


def cell_verilog() -> Path:
    return _existing(library_dir() / "verilog" / f"{LIBRARY}.v")


def verilog_primitives() -> Path:
    return _existing(library_dir() / "verilog" / "primitives.v")


def cell_lef() -> Path:
    return _existing(library_dir() / "lef" / f"{LIBRARY}.lef")


def grid_liberty(corner_name: str) -> Path:
    """The kit Liberty whose header and index grids the corner uses."""
    return kit_liberty(corner(corner_name).grid_corner)


def kit_liberty(corner_name: str | None = None) -> Path:
    """The kit Liberty of a kit corner, by default that of the reference corner."""
    if corner_name is None:
        corner_name = reference_corner().grid_corner
    return _existing(library_dir() / "lib" / f"{LIBRARY}__{corner_name}.lib")


def cell_layout(cell: str) -> Path:
    """The kit's Magic layout of a cell; a cell with none fails with its name."""
    path = library_dir() / "mag" / f"{full_name(cell)}.mag"
    if not path.is_file():
        raise KitError(f"{full_name(cell)} has no layout: {path} is missing")
    return path


def magic_rc() -> Path:
    return _existing(pdk_root() / "libs.tech" / "magic" / f"{pdk_root().name}.magicrc")


def model_library() -> Path:
    return _existing(pdk_root() / "libs.tech" / "combined" / "sky130.lib.spice")


# ----------------------------------------------------------------------------
# Cell names
# ----------------------------------------------------------------------------
def full_name(cell: str) -> str:
    if cell.startswith(PREFIX):
        return cell
    if "__" in cell:
        raise KitError(f"cell '{cell}' is not in {LIBRARY}")
    return PREFIX + cell


def short_name(cell: str) -> str:
    return full_name(cell)[len(PREFIX):]


def read_cell_lines(path) -> list[tuple[int, str]]:
    """(line number, full cell name) for each cell of a list; a repeated cell fails."""
    path = Path(path)
    if not path.is_file():
        raise KitError(f"cell list missing: {path}")
    rows, first = [], {}
    for number, line in enumerate(read_text(path, "cell list").splitlines(), start=1):
        line = line.split("#", 1)[0].strip()
        if not line:
            continue
        cell = full_name(line)
        if cell in first:
            raise KitError(f"{path}:{number}: {cell} is listed twice (first at line {first[cell]})")
        first[cell] = number
        rows.append((number, cell))
    if not rows:
        raise KitError(f"cell list {path} names no cell")
    return rows


def read_cell_list(path) -> list[str]:
    return [cell for _, cell in read_cell_lines(path)]


def select_cells(names, list_path=None) -> list[str]:
    """Cells named on a command line followed by those of a cell list, each once."""
    cells = []
    for name in names:
        cell = full_name(name)
        if cell in cells:
            raise KitError(f"{cell} is given twice on the command line")
        cells.append(cell)
    if list_path is not None:
        for number, cell in read_cell_lines(list_path):
            if cell in cells:
                raise KitError(f"{list_path}:{number}: {cell} is also given on the command line")
            cells.append(cell)
    if not cells:
        raise KitError("no cell given")
    return cells
