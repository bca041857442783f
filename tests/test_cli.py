# ============================================================================
# test_cli.py  Command line on bad input
# ============================================================================
from sortarc import cli


def run(tmp_path, *words):
    return cli.main(["--build", str(tmp_path / "build"), *words])


def analysis_path(tmp_path, cell):
    return tmp_path / "build" / "analysis" / f"{cell}.json"


# ----------------------------------------------------------------------------
# Order of commands and cell lists
# ----------------------------------------------------------------------------
def test_characterise_before_analyse_names_command(tmp_path, capsys):
    assert run(tmp_path, "characterise", "mux2i_1") == 1
    path = analysis_path(tmp_path, "sky130_fd_sc_hd__mux2i_1")
    assert capsys.readouterr().err.strip() == (
        f"sortarc characterise: error: analysis missing: {path}; "
        f"run sortarc --build {tmp_path / 'build'} analyse sky130_fd_sc_hd__mux2i_1 first")


def test_default_build_hint_has_no_build_option(tmp_path, capsys, monkeypatch):
    monkeypatch.chdir(tmp_path)
    assert cli.main(["write", "mux2i_1"]) == 1
    assert capsys.readouterr().err.strip() == (
        "sortarc write: error: analysis missing: build/analysis/sky130_fd_sc_hd__mux2i_1.json; "
        "run sortarc analyse sky130_fd_sc_hd__mux2i_1 first")


def test_write_before_characterise_names_command(tmp_path, capsys):
    run(tmp_path, "analyse", "inv_1")
    assert run(tmp_path, "write", "--corner", "ss_125C_1v60", "inv_1") == 1
    assert capsys.readouterr().err.strip().endswith(
        "; run sortarc --build " + str(tmp_path / "build")
        + " characterise --corner ss_125C_1v60 sky130_fd_sc_hd__inv_1 first")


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
