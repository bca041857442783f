# ============================================================================
# test_kit.py  Cell lists
# ============================================================================
from pathlib import Path

import pytest

from sortarc import kit

ROOT = Path(__file__).resolve().parents[1]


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
