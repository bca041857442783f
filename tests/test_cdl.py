# ============================================================================
# test_cdl.py  CDL reader and its check against the SPICE reader
# ============================================================================
from pathlib import Path

import pytest

from sortarc import cdl, kit, netlist, switch
from sortarc.checks import cdl_spice

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases" / "netlists"
TWINS_SPICE = CASES / "twins.spice"
TWINS_CDL = CASES / "twins.cdl"
ERRORS = CASES / "errors.cdl"
CELLS = kit.read_cell_list(ROOT / "cells.txt")


def _check(cell):
    return cdl_spice.check_cell(cell, TWINS_SPICE, TWINS_CDL)


# ----------------------------------------------------------------------------
# Every listed cell
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("cell", CELLS)
def test_cell_agrees_with_spice(cell):
    assert cdl_spice.check_cell(cell) == []


def test_cell_list_passes(capsys):
    assert cdl_spice.main(["--cell-list", str(ROOT / "cells.txt")]) == 0
    assert capsys.readouterr().out.splitlines()[-1] == f"cdl-spice: {len(CELLS)} cells, 0 mismatches"


# ----------------------------------------------------------------------------
# Reader
# ----------------------------------------------------------------------------
def test_kit_inverter_from_cdl():
    cell = cdl.read_subcircuit("inv_1")
    assert cell.name == "sky130_fd_sc_hd__inv_1"
    assert cell.ports == ("A", "VGND", "VNB", "VPB", "VPWR", "Y")
    devices = {device.name: (device.kind, device.width, device.length) for device in cell.devices}
    assert devices == {"MMIN1": ("nmos", 0.65, 0.15), "MMIP1": ("pmos", 1.0, 0.15)}


def test_kit_ebufn_8_multiplier():
    cell = cdl.read_subcircuit("ebufn_8")
    enable = sorted(device.width for device in cell.devices
                    if device.gate == "TE_B" and device.kind == "pmos")
    assert enable == [1.0, 7.52]


def test_m_and_mult_multiply_width():
    cell = cdl.read_subcircuit("case_multiplier", CASES / "reader.cdl")
    widths = {device.name: device.width for device in cell.devices}
    assert widths["MMN1"] == 2 * widths["MMN0"] == 0.84
    assert widths["MMP0"] == 0.84
    assert widths["MMP1"] == 0.79


def test_comments_and_stress_terms_are_dropped():
    cell = cdl.read_subcircuit("case_twin", TWINS_CDL)
    devices = {device.name: (device.gate, device.width) for device in cell.devices}
    assert devices == {"MMP0": ("A", 1.0), "MMP1": ("B", 1.0),
                       "MMN0": ("A", 0.65), "MMN1": ("B", 0.65)}


def test_dollar_inside_a_name_is_kept(tmp_path):
    path = tmp_path / "dollar.cdl"
    path.write_text(".SUBCKT sky130_fd_sc_hd__dollar A VGND VNB VPB VPWR Y\n"
                    "MMIN1 Y A n$1 VNB nfet_01v8 m=1 w=0.65 $ drawn w=wide\n"
                    "+ l=0.15 $ second half\n"
                    "MMIN2 n$1 A VGND VNB nfet_01v8 m=1 w=0.65 l=0.15\n"
                    "MMIP1 Y A VPWR VPB pfet_01v8_hvt m=1 w=1.0 l=0.15\n"
                    ".ENDS\n")
    cell = cdl.read_subcircuit("dollar", path)
    assert [(device.source, device.length) for device in cell.devices] == [
        ("n$1", 0.15), ("VGND", 0.15), ("VPWR", 0.15)]


def test_analyse_reads_cdl():
    analysis = switch.analyse("case_tristate", TWINS_CDL, source="cdl")
    assert analysis["truth"] == {"Z": "ZZ10"}
    assert analysis["three_state"] == {"Z": "!TE_B"}


def test_analyse_refuses_unknown_source():
    with pytest.raises(switch.AnalysisError, match="unknown netlist source 'edif'"):
        switch.analyse("inv_1", source="edif")


# ----------------------------------------------------------------------------
# Reader errors
# ----------------------------------------------------------------------------
def test_garbled_card_gives_line():
    with pytest.raises(netlist.NetlistError,
                       match=r"errors\.cdl:7: cannot parse device card: MMIP1 Y A VPWR VPB m=1"):
        cdl.read_subcircuit("case_garbled", ERRORS)


def test_unknown_card_gives_line():
    with pytest.raises(netlist.NetlistError, match=r"errors\.cdl:13: cannot parse card: XI1 "):
        cdl.read_subcircuit("case_instance", ERRORS)


def test_unknown_parameter_gives_line():
    with pytest.raises(netlist.NetlistError,
                       match=r"errors\.cdl:17: device MMIN1 has unknown parameter delvto"):
        cdl.read_subcircuit("case_unknown_parameter", ERRORS)


def test_bad_width_gives_line():
    with pytest.raises(netlist.NetlistError, match=r"errors\.cdl:22: cannot parse device card"):
        cdl.read_subcircuit("case_bad_width", ERRORS)


def test_ends_of_another_cell_raises():
    with pytest.raises(netlist.NetlistError, match=r"errors\.cdl:29: .* does not close"):
        cdl.read_subcircuit("case_wrong_ends", ERRORS)


def test_stray_continuation_raises(tmp_path):
    path = tmp_path / "stray.cdl"
    path.write_text("+ sb=0.265\n")
    with pytest.raises(netlist.NetlistError, match=r"stray\.cdl:1: continuation with no card"):
        cdl.read_subcircuit("inv_1", path)


def test_missing_ends_raises(tmp_path):
    path = tmp_path / "open.cdl"
    path.write_text(".SUBCKT sky130_fd_sc_hd__open A VGND VNB VPB VPWR Y\n"
                    "MMIN1 Y A VGND VNB nfet_01v8 m=1 w=0.65 l=0.15\n")
    with pytest.raises(netlist.NetlistError, match=r"(?i)has no \.ends"):
        cdl.read_subcircuit("open", path)


def test_missing_file_raises(tmp_path):
    with pytest.raises(netlist.NetlistError, match="CDL missing"):
        cdl.read_subcircuit("inv_1", tmp_path / "absent.cdl")


def test_nokit_cell_missing_from_kit_cdl():
    with pytest.raises(netlist.NetlistError, match="subcircuit sky130_fd_sc_hd__nokit not found"):
        cdl.read_subcircuit("nokit")


# ----------------------------------------------------------------------------
# Cross-check
# ----------------------------------------------------------------------------
def test_twin_agrees():
    assert _check("case_twin") == []


def test_wider_cdl_is_reported():
    assert _check("case_wide_cdl") == [
        "cdl-spice: sky130_fd_sc_hd__case_wide_cdl A pmos width 1 um (spice) against 1.5 um (cdl)"]


def test_wider_spice_is_reported():
    assert _check("case_wide_spice") == [
        "cdl-spice: sky130_fd_sc_hd__case_wide_spice A pmos width 1.5 um (spice) against 1 um (cdl)"]


def test_width_tolerance_in_both_orders():
    within = {"A": {"nmos": 0.65, "pmos": 1.0 + 0.5e-9}}
    past = {"A": {"nmos": 0.65 + 1.5e-9, "pmos": 1.0}}
    equal = {"A": {"nmos": 0.65, "pmos": 1.0}}
    assert cdl_spice.compare_widths("cell", equal, within) == []
    assert cdl_spice.compare_widths("cell", within, equal) == []
    assert cdl_spice.compare_widths("cell", equal, past) == [
        "cdl-spice: cell A nmos width 0.65 um (spice) against 0.6500000015 um (cdl)"]
    assert cdl_spice.compare_widths("cell", past, equal) == [
        "cdl-spice: cell A nmos width 0.6500000015 um (spice) against 0.65 um (cdl)"]


def test_pin_in_one_width_table_only():
    assert cdl_spice.compare_widths("cell", {}, {"B": {"nmos": 0.42, "pmos": 0.0}}) == [
        "cdl-spice: cell B nmos width 0 um (spice) against 0.42 um (cdl)"]


def test_other_function_is_reported():
    assert _check("case_nand_nor") == [
        "cdl-spice: sky130_fd_sc_hd__case_nand_nor Y at A=1 B=0: 1 (spice) against 0 (cdl)",
        "cdl-spice: sky130_fd_sc_hd__case_nand_nor Y at A=0 B=1: 1 (spice) against 0 (cdl)",
    ]


def test_enable_polarity_is_reported():
    assert _check("case_tristate") == [
        "cdl-spice: sky130_fd_sc_hd__case_tristate Z at A=0 TE_B=0: 1 (spice) against Z (cdl)",
        "cdl-spice: sky130_fd_sc_hd__case_tristate Z at A=1 TE_B=0: 0 (spice) against Z (cdl)",
        "cdl-spice: sky130_fd_sc_hd__case_tristate Z at A=0 TE_B=1: Z (spice) against 1 (cdl)",
        "cdl-spice: sky130_fd_sc_hd__case_tristate Z at A=1 TE_B=1: Z (spice) against 0 (cdl)",
        "cdl-spice: sky130_fd_sc_hd__case_tristate Z three_state TE_B (spice) against !TE_B (cdl)",
    ]


def test_port_order_alone_is_one_line():
    assert _check("case_port_order") == [
        "cdl-spice: sky130_fd_sc_hd__case_port_order ports A B VGND VNB VPB VPWR Y (spice) "
        "against B A VGND VNB VPB VPWR Y (cdl)"]


def test_other_inputs_stop_the_comparison():
    spice = switch.analyse("case_twin", TWINS_SPICE)
    other = {**spice, "inputs": ["A"]}
    assert cdl_spice.compare_functions(spice, other) == [
        "cdl-spice: sky130_fd_sc_hd__case_twin inputs A B (spice) against A (cdl)"]
    assert cdl_spice.compare_functions(other, spice) == [
        "cdl-spice: sky130_fd_sc_hd__case_twin inputs A (spice) against A B (cdl)"]


# ----------------------------------------------------------------------------
# Cells that cannot be checked
# ----------------------------------------------------------------------------
def test_cell_missing_from_cdl_raises():
    with pytest.raises(netlist.NetlistError, match="case_only_spice not found in .*twins.cdl"):
        _check("case_only_spice")


def test_cell_missing_from_spice_raises():
    with pytest.raises(netlist.NetlistError, match="case_only_cdl not found in .*twins.spice"):
        _check("case_only_cdl")


def test_main_fails_on_missing_cell(capsys):
    arguments = ["--spice", str(TWINS_SPICE), "--cdl", str(TWINS_CDL), "case_twin", "case_only_spice"]
    assert cdl_spice.main(arguments) == 1
    assert capsys.readouterr().out.splitlines()[-1] == "cdl-spice: 2 cells, 0 mismatches, 1 not checked"


def test_main_fails_on_mismatch(capsys):
    arguments = ["--spice", str(TWINS_SPICE), "--cdl", str(TWINS_CDL), "case_wide_cdl"]
    assert cdl_spice.main(arguments) == 1
    assert capsys.readouterr().out.splitlines()[-1] == "cdl-spice: 1 cells, 1 mismatches"


def test_main_fails_on_other_library(capsys):
    assert cdl_spice.main(["nokit__inv_1"]) == 1
    assert "'nokit__inv_1' is not in sky130_fd_sc_hd" in capsys.readouterr().out


def test_main_fails_on_missing_cell_list(tmp_path, capsys):
    assert cdl_spice.main(["--cell-list", str(tmp_path / "absent.txt")]) == 1
    assert "cell list missing" in capsys.readouterr().out


def test_main_fails_without_cells(capsys):
    assert cdl_spice.main([]) == 1
    assert "no cell given" in capsys.readouterr().out
