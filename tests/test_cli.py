# ============================================================================
# test_cli.py  Command line on bad input
# ============================================================================
from sortarc import cli


def run(tmp_path, *words):
    return cli.main(["--build", str(tmp_path / "build"), *words])


# ----------------------------------------------------------------------------
# Cell lists
# ----------------------------------------------------------------------------
def test_binary_cell_list_refused(tmp_path, capsys):
    cells = tmp_path / "cells.txt"
    cells.write_bytes(b"\x1f\x8b\x08\x00")
    assert run(tmp_path, "analyse", "--cell-list", str(cells)) == 1
    assert f"cell list {cells} is not a text file" in capsys.readouterr().err
