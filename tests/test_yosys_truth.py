# ============================================================================
# test_yosys_truth.py  Yosys-derived truth tables against analysis
# ============================================================================
import json
from pathlib import Path

import pytest

from sortarc import switch
from sortarc.checks import yosys_truth
from sortarc.checks.yosys_truth import TruthCheckError, check_library, parse_simulation

CASES = Path(__file__).parent / "cases"
GOOD  = CASES / "truth_good.lib"
WRONG = CASES / "truth_wrong.lib"
AND2  = CASES / "truth_and2.json"
EBUF  = CASES / "truth_ebuf.json"


def analysis(path):
    return json.loads(path.read_text())


def test_matching_library_passes():
    assert check_library(GOOD, [analysis(AND2), analysis(EBUF)]) == []


def test_three_state_output_is_z():
    cells = [("test_ebuf", ["A", "TE_B"], ["Z"])]
    assert yosys_truth.simulate_library(GOOD, cells) == [{"Z": "01ZZ"}]


def test_wrong_function_prints_vectors():
    assert check_library(WRONG, [analysis(AND2)]) == [
        "yosys-truth: test_and2 Y at A=1 B=0: liberty 1, analysis 0",
        "yosys-truth: test_and2 Y at A=0 B=1: liberty 1, analysis 0",
    ]


def test_analysis_expecting_drive_where_liberty_gives_z():
    driven = analysis(EBUF)
    driven["truth"]["Z"] = "0101"
    assert check_library(GOOD, [driven]) == [
        "yosys-truth: test_ebuf Z at A=0 TE_B=1: liberty Z, analysis 0",
        "yosys-truth: test_ebuf Z at A=1 TE_B=1: liberty Z, analysis 1",
    ]


def analysis_file(folder, case) -> str:
    """The case as an analysis file, with the parts this check does not read left empty."""
    body = {"ports": [], "pg_pins": {}, "stages": [], "contention": [], "arcs": [],
            "gate_width_um": {}, "netlist": {}, "reduction": {}, **analysis(case)}
    path = folder / case.name
    switch.write_analysis(body, path)
    return str(path)


def test_main_exit_codes(tmp_path, capsys):
    and2, ebuf = analysis_file(tmp_path, AND2), analysis_file(tmp_path, EBUF)
    assert yosys_truth.main([str(GOOD), and2, ebuf]) == 0
    assert yosys_truth.main([str(WRONG), and2]) == 1
    assert "A=1 B=0" in capsys.readouterr().out


def test_edited_analysis_file_fails(tmp_path, capsys):
    path = Path(analysis_file(tmp_path, AND2))
    path.write_text(path.read_text().replace('"0001"', '"0111"'))
    assert yosys_truth.main([str(GOOD), str(path)]) == 1
    assert "does not match its SHA-256" in capsys.readouterr().out


def test_cell_missing_from_library_fails(tmp_path):
    with pytest.raises(TruthCheckError, match="test_ebuf"):
        check_library(WRONG, [analysis(EBUF)])
    assert yosys_truth.main([str(WRONG), analysis_file(tmp_path, EBUF)]) == 1


def test_garbled_analysis_raises():
    short = analysis(AND2)
    short["truth"]["Y"] = "001"
    with pytest.raises(TruthCheckError):
        check_library(GOOD, [short])
    no_function = analysis(AND2)
    no_function["functions"] = {}
    with pytest.raises(TruthCheckError):
        check_library(GOOD, [no_function])


def test_missing_library_fails(tmp_path):
    with pytest.raises(TruthCheckError):
        check_library(tmp_path / "absent.lib", [analysis(AND2)])


@pytest.mark.parametrize("text", [
    "truth 0 0 0\ntruth 0 1 0\ntruth 0 2 0\n",
    "truth 0 0 0\ntruth 0 1 0\ntruth 0 2 0\ntruth 0 3 q\n",
    "truth 0 0 0\ntruth 0 1 0\ntruth 0 2 0\ntruth 0 3 1\nVCD warning\n",
    "truth 0 0 0\ntruth 0 0 0\ntruth 0 2 0\ntruth 0 3 1\n",
])
def test_unparsed_simulator_output_raises(text):
    with pytest.raises(TruthCheckError):
        parse_simulation(text, [("test_and2", ["A", "B"], ["Y"])])


def test_binary_analysis_names_its_file(tmp_path, capsys):
    binary = tmp_path / "cell.json"
    binary.write_bytes(b"\x1f\x8b\x08\x00\xff")
    assert yosys_truth.main([str(GOOD), str(binary)]) == 1
    assert f"analysis {binary} is not a text file" in capsys.readouterr().out
