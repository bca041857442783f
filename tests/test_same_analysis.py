# ============================================================================
# test_same_analysis.py  The extracted netlist's analysis against the plain one's
# ============================================================================
import copy
import json
from pathlib import Path

import pytest

from sortarc import kit, switch
from sortarc.checks import same_analysis

CASES = Path(__file__).parent / "cases" / "netlists"
XNOR2 = kit.full_name("xnor2_2")


def write(build: Path, analysis: dict) -> None:
    switch.write_analysis(analysis, build / "analysis" / f"{analysis['cell']}.json")


@pytest.fixture(scope="module")
def plain():
    return switch.analyse("xnor2_2")


def test_the_other_function_copy_fails_the_comparison(tmp_path, plain, capsys):
    write(tmp_path / "plain", plain)
    write(tmp_path / "extracted",
          switch.analyse("xnor2_2", CASES / "xnor2_2_other_function.spice"))
    status = same_analysis.main([str(tmp_path / "plain"), str(tmp_path / "extracted"), "xnor2_2"])
    printed = capsys.readouterr().out
    assert status == 1
    assert f"same-analysis: {XNOR2} functions differ: plain" in printed
    assert '"Y": "A | !B"' in printed
    assert f"{XNOR2} truth differ" in printed
    assert "same-analysis: 1 cells," in printed and "0 mismatches" not in printed


def test_the_same_cell_passes(tmp_path, plain, capsys):
    extracted = copy.deepcopy(plain)
    extracted["netlist"].update(capacitors=3, capacitance_ff=1.5)
    extracted["stages"] = []   # stage texts name internal nets and are not compared
    write(tmp_path / "plain", plain)
    write(tmp_path / "extracted", extracted)
    status = same_analysis.main([str(tmp_path / "plain"), str(tmp_path / "extracted"), "xnor2_2"])
    assert status == 0
    assert "same-analysis: 1 cells, 0 mismatches" in capsys.readouterr().out


@pytest.mark.parametrize("change, line", [
    (lambda a: a["arcs"][0]["states"][0].update(sense="positive_unate"), "arc A to Y (combinational) differs"),
    (lambda a: a["arcs"].pop(), "arc B to Y (combinational) is missing from the extracted analysis"),
    (lambda a: a["arcs"].reverse(), "arcs are listed in another order"),
    (lambda a: a["ports"].reverse(), "ports differ"),
])
def test_each_difference_is_named(plain, change, line):
    extracted = copy.deepcopy(plain)
    change(extracted)
    lines = same_analysis.compare(plain, extracted)
    assert any(line in text for text in lines), lines


def test_an_extracted_analysis_with_no_capacitor_fails(tmp_path, plain, capsys):
    write(tmp_path / "plain", plain)
    write(tmp_path / "extracted", plain)
    assert same_analysis.main([str(tmp_path / "plain"), str(tmp_path / "extracted"),
                               "xnor2_2"]) == 1
    assert "which holds no capacitor" in capsys.readouterr().out


def test_a_missing_or_garbled_analysis_fails(tmp_path, plain, capsys):
    write(tmp_path / "plain", plain)
    assert same_analysis.main([str(tmp_path / "plain"), str(tmp_path / "extracted"),
                               "xnor2_2"]) == 1
    assert "cannot be checked: analysis missing" in capsys.readouterr().out
    garbled = tmp_path / "extracted" / "analysis" / f"{XNOR2}.json"
    garbled.parent.mkdir(parents=True)
    garbled.write_text('{"cell": ')
    assert same_analysis.main([str(tmp_path / "plain"), str(tmp_path / "extracted"),
                               "xnor2_2"]) == 1
    assert "is not valid JSON" in capsys.readouterr().out


def test_too_few_arguments_fail(capsys):
    assert same_analysis.main(["build"]) == 1
    assert "usage" in capsys.readouterr().out
