# ============================================================================
# test_kit_verilog.py  Analysis against the kit Verilog models
# ============================================================================
import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from sortarc import kit, switch
from sortarc.checks import kit_verilog

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases" / "netlists"
FAULT = Path(__file__).parent / "faults" / "series_pmos_as_parallel.patch"
CELLS = kit.read_cell_list(ROOT / "cells.txt")

XNOR2_CONTENTION = "kit-verilog: sky130_fd_sc_hd__xnor2_2 Y mismatch at A=1 B=0: analysis X, kit 0"


@pytest.fixture(scope="module")
def xnor2_2():
    return switch.analyse("xnor2_2")


# ----------------------------------------------------------------------------
# Every listed cell
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("cell", CELLS)
def test_cell_matches_kit(cell):
    assert kit_verilog.check_cell(switch.analyse(cell)) == []


# ----------------------------------------------------------------------------
# Mismatches
# ----------------------------------------------------------------------------
def test_wrong_truth_is_reported(xnor2_2):
    wrong = {**xnor2_2, "truth": {"Y": "1011"}}
    assert kit_verilog.check_cell(wrong) == [
        "kit-verilog: sky130_fd_sc_hd__xnor2_2 Y mismatch at A=0 B=1: analysis 1, kit 0"]


def test_contention_is_a_mismatch_even_against_x(xnor2_2):
    analysis = {**xnor2_2, "truth": {"Y": "X001"}}
    assert kit_verilog.compare(analysis, {"Y": "x001"}) == [
        "kit-verilog: sky130_fd_sc_hd__xnor2_2 Y mismatch at A=0 B=0: analysis X, kit x"]


def test_kit_x_is_a_mismatch(xnor2_2):
    assert kit_verilog.compare(xnor2_2, {"Y": "100x"}) == [
        "kit-verilog: sky130_fd_sc_hd__xnor2_2 Y mismatch at A=1 B=1: analysis 1, kit x"]


def test_three_state_compares_z():
    analysis = switch.analyse("ebufn_8")
    assert kit_verilog.compare(analysis, {"Z": "01zz"}) == []
    assert kit_verilog.compare(analysis, {"Z": "010z"}) == [
        "kit-verilog: sky130_fd_sc_hd__ebufn_8 Z mismatch at A=0 TE_B=1: analysis Z, kit 0"]


# ----------------------------------------------------------------------------
# Checks that cannot run
# ----------------------------------------------------------------------------
def test_unparsed_line_fails(xnor2_2):
    text = "vector 0 Y=1\nvector 1 Y=0\nwarning: odd\nvector 2 Y=0\nvector 3 Y=1\n"
    with pytest.raises(kit_verilog.KitVerilogError, match="unparsed simulator line"):
        kit_verilog.parse_output(xnor2_2, text)


def test_missing_vector_fails(xnor2_2):
    with pytest.raises(kit_verilog.KitVerilogError, match="no kit value for Y at vector 3"):
        kit_verilog.parse_output(xnor2_2, "vector 0 Y=1\nvector 1 Y=0\nvector 2 Y=0\n")


def test_missing_iverilog_fails(xnor2_2, monkeypatch, tmp_path):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(kit_verilog.KitVerilogError, match="iverilog not found"):
        kit_verilog.check_cell(xnor2_2)


def test_compile_error_fails():
    analysis = switch.analyse("case_bridge", CASES / "bridge.spice")
    with pytest.raises(kit_verilog.KitVerilogError, match="case_bridge: iverilog failed"):
        kit_verilog.check_cell(analysis)


def test_bad_truth_fails(xnor2_2):
    with pytest.raises(kit_verilog.KitVerilogError, match="bad truth table for Y"):
        kit_verilog.check_cell({**xnor2_2, "truth": {"Y": "10"}})


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------
def test_main_passes_clean_cell(tmp_path, xnor2_2, capsys):
    path = tmp_path / "xnor2_2.json"
    switch.write_analysis(xnor2_2, path)
    assert kit_verilog.main([str(path)]) == 0
    assert capsys.readouterr().out.splitlines() == ["kit-verilog: 1 cells, 0 mismatches"]


def test_main_fails_garbled_file(tmp_path, capsys):
    path = tmp_path / "garbled.json"
    path.write_text("{")
    assert kit_verilog.main([str(path)]) == 1
    lines = capsys.readouterr().out.splitlines()
    assert "cannot be checked" in lines[0]
    assert lines[-1] == "kit-verilog: 1 cells, 0 mismatches, 1 not checked"


def test_main_fails_without_files(capsys):
    assert kit_verilog.main([]) == 1
    assert "usage" in capsys.readouterr().out


# ----------------------------------------------------------------------------
# Planted fault
# ----------------------------------------------------------------------------
def test_series_pmos_fault_prints_contention(tmp_path):
    assert FAULT.read_text().startswith("Deliberate test bug:")
    assert shutil.which("patch"), "patch not found on PATH"
    shutil.copytree(ROOT / "src", tmp_path / "src",
                    ignore=shutil.ignore_patterns("*.egg-info", "__pycache__"))
    subprocess.run(["patch", "-p1", "-i", str(FAULT)], cwd=tmp_path, check=True,
                   capture_output=True, text=True)

    environment = {**os.environ, "PYTHONPATH": str(tmp_path / "src")}
    output = tmp_path / "xnor2_2.json"
    script = ("import sortarc, sys\n"
              "from sortarc import switch\n"
              "assert sortarc.__file__.startswith(sys.argv[2]), sortarc.__file__\n"
              "switch.write_analysis(switch.analyse('xnor2_2'), sys.argv[1])\n")
    subprocess.run([sys.executable, "-c", script, str(output), str(tmp_path)],
                   env=environment, check=True, capture_output=True, text=True)
    analysis = switch.read_analysis(output, contention_allowed=True)
    assert {"output": "Y", "vector": {"A": 1, "B": 0},
            "node": "Y", "cause": "contention"} in analysis["contention"]

    check = subprocess.run([sys.executable, "-m", "sortarc.checks.kit_verilog", str(output)],
                           env=environment, capture_output=True, text=True)
    assert check.returncode == 1
    lines = check.stdout.splitlines()
    assert XNOR2_CONTENTION in lines
    assert lines[-1] == "kit-verilog: 1 cells, 2 mismatches"
