# ============================================================================
# test_header.py  Kit header, grid and area reader tests
# ============================================================================
import re
from pathlib import Path

import pytest

from sortarc import header, kit
from sortarc.header import HeaderError, kit_grid

CASES = Path(__file__).parent / "cases"


def test_header_values_from_kit():
    kit_header = header.read_kit_header()
    assert kit_header.time_unit == "1ns"
    assert kit_header.capacitive_load_unit == (1.0, "pf")
    assert kit_header.input_threshold_pct_rise == 50.0
    assert kit_header.slew_lower_threshold_pct_rise == 20.0
    assert kit_header.slew_upper_threshold_pct_fall == 80.0
    assert kit_header.slew_derate_from_library == 1.0
    assert kit_header.delay_model == "table_lookup"
    assert {"VPWR", "VGND", "VPB", "VNB"} <= set(kit_header.voltage_names)
    waveform = kit_header.normalized_driver_waveform
    assert waveform.driver_waveform_name == "ramp"
    assert len(waveform.values) == len(waveform.index_1)


def test_thresholds_are_fractions():
    thresholds = header.read_kit_header().thresholds()
    assert thresholds.input_rise == pytest.approx(0.5)
    assert thresholds.slew_lower_fall == pytest.approx(0.2)
    assert thresholds.slew_upper_rise == pytest.approx(0.8)
    assert thresholds.ramp_time(0.6, "rise") == pytest.approx(1.0)


def test_header_missing_attribute_raises():
    with pytest.raises(HeaderError, match="slew_derate_from_library"):
        header.read_kit_header(CASES / "kit_header_no_derate.lib")


@pytest.mark.parametrize("attribute", ["time_unit", "capacitive_load_unit",
                                       "slew_upper_threshold_pct_rise", "default_max_transition",
                                       "driver_waveform_name", "voltage_map"])
def test_header_each_attribute_required(tmp_path, attribute):
    text = header.header_text(kit.kit_liberty().read_text())
    garbled = re.sub(r"^\s*" + attribute + r"\b.*\n", "", text, flags=re.M)
    assert garbled != text
    path = tmp_path / "garbled.lib"
    path.write_text(garbled)
    with pytest.raises(HeaderError):
        header.read_kit_header(path)


def test_kit_grid_xnor2():
    slews, loads = header.kit_grid("sky130_fd_sc_hd__xnor2_2")
    assert len(slews) == 7 and slews[0] == pytest.approx(0.01)
    assert len(loads) == 7 and loads[0] == pytest.approx(0.0005)
    assert slews == sorted(slews) and loads == sorted(loads)


def test_kit_grid_unknown_cell_raises():
    with pytest.raises(HeaderError):
        header.kit_grid("nokit")


def test_cell_area_matches_kit_liberty():
    area = header.cell_area("sky130_fd_sc_hd__xnor2_2")
    assert area == pytest.approx(16.2656, rel=1e-9)
    kit_area = header.read_cell_group("sky130_fd_sc_hd__xnor2_2")["area"]
    assert area == pytest.approx(kit_area, rel=1e-6)


def test_cell_area_missing_macro_raises():
    with pytest.raises(HeaderError):
        header.cell_area("nokit")


def test_grid_per_output_pin():
    # fa_1's two outputs carry different load grids in the kit
    _, sum_loads = kit_grid("sky130_fd_sc_hd__fa_1", output="SUM")
    _, carry_loads = kit_grid("sky130_fd_sc_hd__fa_1", output="COUT")
    assert sum_loads[-1] == pytest.approx(0.162974, rel=1e-5)
    assert carry_loads[-1] == pytest.approx(0.163889, rel=1e-5)
    with pytest.raises(HeaderError, match="pin Q"):
        kit_grid("sky130_fd_sc_hd__fa_1", output="Q")


def test_ss_grid_reaches_five_nanoseconds():
    slews, _ = kit_grid("sky130_fd_sc_hd__xnor2_2", kit.grid_liberty("ss_150C_1v60"))
    assert slews[-1] == pytest.approx(5.0)
    tt_slews, _ = kit_grid("sky130_fd_sc_hd__xnor2_2", kit.grid_liberty("tt_100C_1v80"))
    assert tt_slews[-1] == pytest.approx(1.5)


def test_ss_header_keeps_the_tt_thresholds():
    tt = header.read_kit_header(kit.grid_liberty("tt_100C_1v80"))
    ss = header.read_kit_header(kit.grid_liberty("ss_125C_1v60"))
    assert ss.thresholds() == tt.thresholds()
    assert ss.normalized_driver_waveform.index_1[-1] == pytest.approx(5.0)


def test_binary_kit_liberty_names_its_file(tmp_path):
    binary = tmp_path / "kit.lib"
    binary.write_bytes(b"library (x) {\x00\xff")
    with pytest.raises(kit.KitError, match=f"Liberty file {binary} is not a text file"):
        header.read_kit_header(binary)
