# ============================================================================
# test_cli.py  Command line on bad input
# ============================================================================
from sortarc import cli


def run(tmp_path, *words):
    return cli.main(["--build", str(tmp_path / "build"), *words])


# ----------------------------------------------------------------------------
# Cell lists
# ----------------------------------------------------------------------------
def test_duplicate_cell_refused(tmp_path, capsys):
    cells = tmp_path / "cells.txt"
    cells.write_text("inv_1\nbuf_1\ninv_1\n")
    assert run(tmp_path, "analyse", "--cell-list", str(cells)) == 1
    assert "cells.txt:3: sky130_fd_sc_hd__inv_1 is listed twice (first at line 1)" \
        in capsys.readouterr().err
    assert not (tmp_path / "build").exists()

    cells.write_text("inv_1\nbuf_1\n")
    assert run(tmp_path, "analyse", "buf_1", "--cell-list", str(cells)) == 1
    assert "cells.txt:2: sky130_fd_sc_hd__buf_1 is also given on the command line" \
        in capsys.readouterr().err


def test_binary_cell_list_refused(tmp_path, capsys):
    cells = tmp_path / "cells.txt"
    cells.write_bytes(b"\x1f\x8b\x08\x00")
    assert run(tmp_path, "analyse", "--cell-list", str(cells)) == 1
    assert f"cell list {cells} is not a text file" in capsys.readouterr().err
