# ============================================================================
# kit.py  Process kit paths, cell names and corners
# ============================================================================
from __future__ import annotations

import os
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


# The ss corners take their index grids and header from the kit's
# ss_100C_1v60 Liberty, because at 1.6 V the outputs' own transitions run far
# past the tt grid's last slew of 1.5 ns (inv_1 fell in 2.6 ns at
# ss_125C_1v60 and its tt last load in the first make lib). The thresholds of
# the two headers are equal, and the ss driver waveform reaches 5 ns.
CORNERS = {
    "tt_100C_1v80": Corner("tt_100C_1v80", "tt", 1.80, 100.0, True,  False, "tt_100C_1v80"),
    "ss_125C_1v60": Corner("ss_125C_1v60", "ss", 1.60, 125.0, False, False, "ss_100C_1v60"),
    "ss_150C_1v60": Corner("ss_150C_1v60", "ss", 1.60, 150.0, False, True,  "ss_100C_1v60"),
}

REFERENCE_CORNER = "tt_100C_1v80"


def corner(name: str) -> Corner:
    try:
        return CORNERS[name]
    except KeyError:
        raise KitError(f"unknown corner '{name}' (known: {', '.join(CORNERS)})") from None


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


def kit_liberty(corner_name: str = REFERENCE_CORNER) -> Path:
    return _existing(library_dir() / "lib" / f"{LIBRARY}__{corner_name}.lib")


def model_library() -> Path:
    return _existing(pdk_root() / "libs.tech" / "combined" / "sky130.lib.spice")


def spinit() -> Path:
    return _existing(pdk_root() / "libs.tech" / "combined" / "spinit")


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
