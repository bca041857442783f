# ============================================================================
# test_kit.py  Cell lists
# ============================================================================
import pytest

from sortarc import kit


# ----------------------------------------------------------------------------
# Cell lists
# ----------------------------------------------------------------------------
def test_binary_cell_list_names_file(tmp_path):
    path = tmp_path / "cells.bin"
    path.write_bytes(b"inv_1\n\xff\xfe\x00\x01")
    with pytest.raises(kit.KitError, match=r"cell list .*cells\.bin is not a text file"):
        kit.read_cell_list(path)
