# ============================================================================
# test_kit.py  Cell lists and the corner table
# ============================================================================
from pathlib import Path

import pytest

from sortarc import kit

ROOT = Path(__file__).resolve().parents[1]
LIMITS = ROOT / "signoff" / "sortarc.limits.toml"

TT_ROW = """
[[corner]]
name         = "tt_100C_1v80"
section      = "tt"
vdd          = 1.80
temp         = 100
reference    = true
extrapolated = false
grid_corner  = "tt_100C_1v80"
"""


def table(tmp_path, text):
    path = tmp_path / "corners.toml"
    path.write_text(text)
    return path


# ----------------------------------------------------------------------------
# Cell lists
# ----------------------------------------------------------------------------
def test_cell_list_duplicate_gives_line(tmp_path):
    path = tmp_path / "cells.txt"
    path.write_text("# sample\ninv_1\nsky130_fd_sc_hd__buf_1\n\nsky130_fd_sc_hd__inv_1  # again\n")
    with pytest.raises(kit.KitError, match=r"cells\.txt:5: sky130_fd_sc_hd__inv_1 is listed twice "
                       r"\(first at line 2\)"):
        kit.read_cell_list(path)


def test_cell_on_command_line_and_in_list(tmp_path):
    path = tmp_path / "cells.txt"
    path.write_text("buf_1\ninv_1\n")
    with pytest.raises(kit.KitError, match=r"cells\.txt:2: sky130_fd_sc_hd__inv_1 is also given "
                       "on the command line"):
        kit.select_cells(["sky130_fd_sc_hd__inv_1"], path)
    assert kit.select_cells(["maj3_1"], path) == [
        "sky130_fd_sc_hd__maj3_1", "sky130_fd_sc_hd__buf_1", "sky130_fd_sc_hd__inv_1"]


def test_cell_twice_on_command_line():
    with pytest.raises(kit.KitError, match="sky130_fd_sc_hd__inv_1 is given twice on the command line"):
        kit.select_cells(["inv_1", "buf_1", "sky130_fd_sc_hd__inv_1"])


def test_binary_cell_list_names_file(tmp_path):
    path = tmp_path / "cells.bin"
    path.write_bytes(b"inv_1\n\xff\xfe\x00\x01")
    with pytest.raises(kit.KitError, match=r"cell list .*cells\.bin is not a text file"):
        kit.read_cell_list(path)


def test_project_cell_list_has_no_duplicate():
    cells = kit.read_cell_list(ROOT / "cells.txt")
    assert len(cells) == len(set(cells))


# ----------------------------------------------------------------------------
# Corner table
# ----------------------------------------------------------------------------
def test_corner_table_holds_every_locked_corner():
    assert kit.locked_corner_mismatches(kit.corners(), LIMITS) == []


def test_project_corners():
    assert list(kit.corners()) == ["tt_100C_1v80", "ss_125C_1v60", "ss_150C_1v60"]
    assert kit.corner().name == "tt_100C_1v80"
    assert kit.corner("ss_150C_1v60").extrapolated
    assert kit.corner("ss_125C_1v60").grid_corner == "ss_100C_1v60"


def test_unknown_corner_names_table():
    with pytest.raises(kit.KitError, match=r"unknown corner 'nokit_100C_1v80' .*corners\.toml"):
        kit.corner("nokit_100C_1v80")


@pytest.mark.parametrize("key, value, message", [
    ("vdd",     "1.81",  "vdd 1.81 in the corner table, 1.8 locked"),
    ("vdd",     "1.79",  "vdd 1.79 in the corner table, 1.8 locked"),
    ("temp",    "101",   "temp 101.0 in the corner table, 100 locked"),
    ("temp",    "99",    "temp 99.0 in the corner table, 100 locked"),
    ("section", '"ss"',  "process 'ss' in the corner table, 'tt' locked"),
])
def test_locked_corner_differences_reported(tmp_path, key, value, message):
    rows = [f"{key} = {value}" if line.startswith(f"{key} ") else line
            for line in TT_ROW.splitlines()]
    corners = kit.read_corners(table(tmp_path, "\n".join(rows)))
    assert kit.locked_corner_mismatches(corners, LIMITS) == [
        f"tt_100C_1v80: {message}",
        "ss_125C_1v60: locked corner missing from the corner table",
        "ss_150C_1v60: locked corner missing from the corner table",
    ]


def test_garbled_limits_fail(tmp_path):
    path = tmp_path / "limits.toml"
    path.write_text("[[corner]\nname = ")
    with pytest.raises(kit.KitError, match=r"limits .*limits\.toml is not valid TOML"):
        kit.locked_corner_mismatches(kit.corners(), path)
    path.write_text('[[corner]]\nname = "tt_100C_1v80"\n')
    with pytest.raises(kit.KitError, match="lacks name, process, vdd or temp"):
        kit.locked_corner_mismatches(kit.corners(), path)
    with pytest.raises(kit.KitError, match="limits missing"):
        kit.locked_corner_mismatches(kit.corners(), tmp_path / "none.toml")


@pytest.mark.parametrize("text, message", [
    ("[[corner]\nname = ",                       "is not valid TOML"),
    ("",                                         r"has no \[\[corner\]\] rows"),
    (TT_ROW.replace('grid_corner  = "tt_100C_1v80"\n', ""), "corner 1 lacks grid_corner"),
    (TT_ROW + "derate = 1.0\n",                  "corner 1: unknown key derate"),
    ("process = 1\n" + TT_ROW,                   "unknown key process"),
    ("corner = [1, 2]\n",                      "corner 1 is not a table"),
    (TT_ROW.replace("1.80", '"1.80"'),           "vdd must be a number"),
    (TT_ROW.replace("1.80", "0.0"),              "vdd must be positive"),
    (TT_ROW.replace("1.80", "true"),             "vdd must be a number"),
    (TT_ROW.replace("= true", '= "yes"'),        "reference must be a bool"),
    (TT_ROW.replace('"tt"', '"t t"'),            "section 't t' is not a plain name"),
    (TT_ROW + TT_ROW,                            "corner 2: corner tt_100C_1v80 is listed twice"),
    (TT_ROW.replace("= true", "= false"),        "exactly one reference corner, not 0"),
    (TT_ROW + TT_ROW.replace("tt_100C_1v80", "tt_025C_1v80"), "exactly one reference corner, not 2"),
])
def test_bad_corner_table_fails_with_path(tmp_path, text, message):
    with pytest.raises(kit.KitError, match=r"corner table .*corners\.toml.*" + message):
        kit.read_corners(table(tmp_path, text))


def test_missing_or_binary_corner_table_fails(tmp_path):
    with pytest.raises(kit.KitError, match=r"corner table missing: .*none\.toml"):
        kit.read_corners(tmp_path / "none.toml")
    path = tmp_path / "corners.toml"
    path.write_bytes(b"\x00\x01")
    with pytest.raises(kit.KitError, match=r"corner table .*corners\.toml is not a text file"):
        kit.read_corners(path)


def test_vdd_just_above_zero_is_read(tmp_path):
    corners = kit.read_corners(table(tmp_path, TT_ROW.replace("1.80", "0.001")))
    assert corners["tt_100C_1v80"].vdd == 0.001
