# ============================================================================
# test_netlist.py  SPICE reader tests
# ============================================================================
from pathlib import Path

import pytest

from sortarc import cdl, kit, netlist

CASES = Path(__file__).parent / "cases" / "netlists"


# ----------------------------------------------------------------------------
# Values and device cards
# ----------------------------------------------------------------------------
def test_micro_suffix_gives_um():
    assert netlist.parse_value("1e+06u") == 1.0
    assert netlist.parse_value("150000u") == 0.15
    assert netlist.parse_value("650000u") == 0.65


def test_bad_value_raises():
    with pytest.raises(ValueError, match="not a number"):
        netlist.parse_value("wide")


def test_kit_cell_ports_and_devices():
    cell = netlist.read_subcircuit("inv_1")
    assert cell.name == "sky130_fd_sc_hd__inv_1"
    assert cell.ports == ("A", "VGND", "VNB", "VPB", "VPWR", "Y")
    kinds = {device.name: (device.kind, device.width, device.length) for device in cell.devices}
    assert kinds == {"X0": ("nmos", 0.65, 0.15), "X1": ("pmos", 1.0, 0.15)}


# ----------------------------------------------------------------------------
# Finger merging
# ----------------------------------------------------------------------------
def test_fingers_merge_in_either_orientation():
    cell = netlist.read_subcircuit("case_fingers", CASES / "fingers.spice")
    merged = {device.names: (device.kind, device.width) for device in cell.devices}
    assert merged == {
        ("X0", "X1", "X2"): ("nmos", 1.26),
        ("X3", "X4"):       ("pmos", 1.28),
        ("X5",):            ("nmos", 0.65),
        ("X6",):            ("pmos", 1.0),
    }


def test_fingers_kept_apart_without_merge():
    cell = netlist.read_subcircuit("case_fingers", CASES / "fingers.spice", merge=False)
    assert len(cell.devices) == 7


def test_ebufn_8_fingers_merge():
    cell = netlist.read_subcircuit("ebufn_8")
    assert len(cell.devices) == 8
    enable = [device for device in cell.devices if device.gate == "TE_B" and device.kind == "pmos"]
    widths = sorted(device.width for device in enable)
    assert widths == [1.0, 7.52]


# ----------------------------------------------------------------------------
# Errors
# ----------------------------------------------------------------------------
def test_garbled_card_gives_line_and_text():
    with pytest.raises(netlist.NetlistError, match=r"errors\.spice:7: cannot parse device card: X1 VPWR A Y VPB"):
        netlist.read_subcircuit("case_garbled", CASES / "errors.spice")


def test_unknown_model_raises():
    with pytest.raises(netlist.NetlistError, match="unknown model sky130_fd_pr__res_generic_po"):
        netlist.read_subcircuit("case_unknown_model", CASES / "errors.spice")


def test_missing_subcircuit_names_cell():
    with pytest.raises(netlist.NetlistError, match="subcircuit sky130_fd_sc_hd__case_absent not found"):
        netlist.read_subcircuit("case_absent", CASES / "errors.spice")


def test_nokit_cell_missing_from_kit():
    with pytest.raises(netlist.NetlistError, match="subcircuit sky130_fd_sc_hd__nokit not found"):
        netlist.read_subcircuit("nokit")


def test_other_library_prefix_refused():
    with pytest.raises(kit.KitError, match="'nokit__inv_1' is not in sky130_fd_sc_hd"):
        netlist.read_subcircuit("nokit__inv_1", CASES / "errors.spice")


def test_missing_file_raises(tmp_path):
    with pytest.raises(netlist.NetlistError, match="netlist missing"):
        netlist.read_subcircuit("inv_1", tmp_path / "absent.spice")


def test_missing_ends_raises(tmp_path):
    path = tmp_path / "open.spice"
    path.write_text(".subckt sky130_fd_sc_hd__open A VGND VNB VPB VPWR Y\n"
                    "X0 VGND A Y VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u\n")
    with pytest.raises(netlist.NetlistError, match="has no .ends"):
        netlist.read_subcircuit("open", path)


def test_stray_continuation_raises(tmp_path):
    path = tmp_path / "stray.spice"
    path.write_text("+ w=1u\n")
    with pytest.raises(netlist.NetlistError, match="stray.spice:1: continuation with no card"):
        netlist.read_subcircuit("inv_1", path)


def test_binary_netlist_names_file(tmp_path):
    path = tmp_path / "binary.spice"
    path.write_bytes(b".subckt sky130_fd_sc_hd__inv_1 A Y\n\x89PNG\r\n")
    with pytest.raises(kit.KitError, match=r"netlist .*binary\.spice is not a text file "
                       r"\(byte 0x89 at offset 35 is not UTF-8\)"):
        netlist.read_subcircuit("inv_1", path)


def test_netlist_with_nul_names_file(tmp_path):
    path = tmp_path / "nul.cdl"
    path.write_bytes(b"* header\n\x00\x00")
    with pytest.raises(kit.KitError, match=r"netlist .*nul\.cdl is not a text file \(NUL byte at offset 9\)"):
        cdl.read_subcircuit("inv_1", path)


# ----------------------------------------------------------------------------
# Parasitic cards of an extracted netlist
# ----------------------------------------------------------------------------
def test_resistors_join_split_nets_and_capacitors_are_summed():
    cell = netlist.read_subcircuit("case_rc", CASES / "parasitics.spice")
    assert {device.name: (device.drain, device.gate, device.source) for device in cell.devices} \
        == {"X0": ("Y", "A", "VGND"), "X1": ("Y", "A", "VPWR")}
    assert (cell.capacitors, cell.resistors) == (3, 6)
    assert cell.capacitance == pytest.approx(2.0e-15, rel=1e-12)


def test_an_internal_net_in_two_parts_takes_its_shortest_name():
    cell = netlist.read_subcircuit("case_internal", CASES / "parasitics.spice")
    gates = {device.name: device.gate for device in cell.devices}
    assert gates["X2"] == gates["X3"] == "mid"
    assert {cell.devices[0].drain, cell.devices[1].drain} == {"mid"}


def test_plain_kit_netlist_has_no_parasitics():
    cell = netlist.read_subcircuit("xnor2_2")
    assert (cell.capacitors, cell.resistors, cell.capacitance) == (0, 0, 0.0)


@pytest.mark.parametrize("name, message", [
    ("case_joined", "ports A and Y are joined by resistors"),
    ("case_garbled_c", r"parasitics\.spice:\d+: cannot parse parasitic card: C0 Y VNB c=1f"),
    ("case_negative_r", r"parasitics\.spice:\d+: negative value in parasitic card: R0 Y Y.n0 -5"),
])
def test_bad_parasitic_cards_fail(name, message):
    with pytest.raises(netlist.NetlistError, match=message):
        netlist.read_subcircuit(name, CASES / "parasitics.spice")
