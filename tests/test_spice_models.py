# ============================================================================
# test_spice_models.py  Model subsets against the whole section
# ============================================================================
import shutil
from dataclasses import dataclass
from pathlib import Path

import pytest

from sortarc import kit
from sortarc.netlist import NetlistError
from sortarc.spice.jobs.arc import ArcJob
from sortarc.spice.models import ModelError, cell_model_lines, model_lines
from sortarc.spice.pool import run_jobs
from sortarc.thresholds import Thresholds

CASES = Path(__file__).parent / "cases"
NETLIST = CASES / "netlists" / "models.spice"
LIBERTY = Thresholds(0.5, 0.5, 0.5, 0.5, 0.2, 0.8, 0.2, 0.8, 1.0)
INV_PORTS = ["A", "VGND", "VNB", "VPB", "VPWR", "Y"]

SECTION_PARAMS = [
    ".param MC_MM_SWITCH=0",
    ".param MC_PR_SWITCH=0",
    ".param corner_factor=1",
    ".param process_mc_factor=1",
    ".param mismatch_factor=1",
]


def included(lines) -> list[str]:
    folder = kit.model_library().parent.resolve()
    names = []
    for line in lines:
        if line.startswith(".include"):
            names.append(Path(line.split('"')[1]).relative_to(folder).as_posix())
    return names


def fake_kit(tmp_path: Path, monkeypatch) -> Path:
    """A kit holding copies of the case model library, nothing linked."""
    folder = tmp_path / "sky130A" / "libs.tech" / "combined"
    shutil.copytree(CASES / "models", folder)
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    monkeypatch.setenv("PDK", "sky130A")
    return folder


# ----------------------------------------------------------------------------
# Subsets of the kit sections
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("section", ["tt", "ss"])
def test_hd_devices_take_the_parameter_files_and_the_fet_models(section):
    for cell in ("inv_1", "xnor2_2"):
        lines = cell_model_lines(section, kit.full_name(cell), kit.cell_spice())
        assert [line for line in lines if line.startswith(".param")] == SECTION_PARAMS
        assert included(lines) == [
            f"continuous/parameters_fet_{section}.spice",
            "continuous/parameters_res_nom.spice",
            "continuous/parameters_cap_nom.spice",
            "continuous/models_global.spice",
            "continuous/models_fet.spice",
        ]
        assert len(lines) == 10


def test_model_names_ignore_case():
    assert (model_lines("tt", ["SKY130_FD_PR__NFET_01V8"])
            == model_lines("tt", ["sky130_fd_pr__nfet_01v8"]))


def test_made_up_model_fails():
    with pytest.raises(ModelError, match="sky130_fd_pr__pfet_01v8_madeup is defined by no "
                                         "file of section tt"):
        cell_model_lines("tt", "case_madeup", NETLIST)


def test_model_outside_the_subset_fails():
    with pytest.raises(ModelError, match=r"sky130_fd_pr__pfet_01v8_mvt of section ss is "
                                         r"defined in .*corners/ss.spice, outside"):
        cell_model_lines("ss", "case_legacy", NETLIST)
    with pytest.raises(ModelError, match="res_generic_po .* outside the loadable subset"):
        model_lines("tt", ["sky130_fd_pr__nfet_01v8", "sky130_fd_pr__res_generic_po"])

    # models_diodes and the legacy corner files both define this diode
    with pytest.raises(ModelError, match="diode_pd2nw_11v0 is defined by more than one file"):
        model_lines("tt", ["sky130_fd_pr__diode_pd2nw_11v0"])


def test_netlist_errors_pass_through():
    with pytest.raises(NetlistError, match="case_none not found"):
        cell_model_lines("tt", "case_none", NETLIST)


def test_unknown_section_fails():
    for section in ("ff", "TT", ""):
        with pytest.raises(ModelError, match=f"unknown model section '{section}'"):
            model_lines(section, ["sky130_fd_pr__nfet_01v8"])


def test_missing_model_library_fails(tmp_path, monkeypatch):
    (tmp_path / "sky130A").mkdir()
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    monkeypatch.setenv("PDK", "sky130A")
    with pytest.raises(kit.KitError, match="kit file missing: .*sky130.lib.spice"):
        model_lines("tt", ["sky130_fd_pr__nfet_01v8"])
    monkeypatch.setenv("PDK", "nokit")
    with pytest.raises(kit.KitError, match="process kit not found"):
        model_lines("tt", ["sky130_fd_pr__nfet_01v8"])


# ----------------------------------------------------------------------------
# Case model library
# ----------------------------------------------------------------------------
def test_case_library_subset(tmp_path, monkeypatch):
    folder = fake_kit(tmp_path, monkeypatch).resolve()
    assert model_lines("tt", ["sky130_fd_pr__nfet_01v8"]) == [
        ".param corner_factor=1",
        ".param mismatch_factor=1",
        f'.include "{folder / "continuous" / "parameters_fet_tt.spice"}"',
        f'.include "{folder / "continuous" / "models_fet.spice"}"',
    ]
    assert model_lines("tt", []) == model_lines("tt", ["sky130_fd_pr__nfet_01v8"])[:3]


def test_case_library_faults(tmp_path, monkeypatch):
    folder = fake_kit(tmp_path, monkeypatch)
    library = folder / "sky130.lib.spice"
    fet = ["sky130_fd_pr__nfet_01v8"]

    with pytest.raises(ModelError, match=r"cannot read '\.option scale=1e-6' in section ss"):
        model_lines("ss", fet)

    original = library.read_text()
    library.write_text(original.replace(".endl tt\n", ""))
    with pytest.raises(ModelError, match="cannot read '.lib ss' in section tt"):
        model_lines("tt", fet)
    library.write_text(original.split(".lib ss")[0].replace(".endl tt\n", ""))
    with pytest.raises(ModelError, match="section tt of .* has no .endl"):
        model_lines("tt", fet)
    library.write_text(original.split(".lib ss")[0])
    with pytest.raises(ModelError, match="has no section ss"):
        model_lines("ss", fet)
    library.write_text(original.replace(".endl tt", ".endl ss", 1))
    with pytest.raises(ModelError, match="does not close section tt"):
        model_lines("tt", fet)
    library.write_text(original)

    # a model file that pulls in a library section is not followed
    models_fet = folder / "continuous" / "models_fet.spice"
    models_fet.write_text(models_fet.read_text() + '.lib "other.lib" tt\n')
    with pytest.raises(ModelError, match="cannot follow '.lib other.lib tt'"):
        model_lines("tt", fet)
    models_fet.unlink()
    with pytest.raises(ModelError, match="model file missing: .*models_fet.spice"):
        model_lines("tt", fet)


# ----------------------------------------------------------------------------
# Subset against the whole section
# ----------------------------------------------------------------------------
@dataclass
class WholeSectionArc(ArcJob):
    def deck_text(self) -> str:
        text = super().deck_text()
        block = "\n".join(cell_model_lines(self.corner.section, self.cell, self.netlist))
        whole = f'.lib "{kit.model_library()}" {self.corner.section}'
        assert text.count(block) == 1
        return text.replace(block, whole)


def inv_arc(job_class, corner: str) -> ArcJob:
    return job_class(kit.full_name("inv_1"), kit.corner(corner), kit.cell_spice(), INV_PORTS,
                     "A", "Y", ["Y"], {}, [0.1], [0.01], LIBERTY)


def test_subset_delays_equal_the_whole_section(tmp_path):
    # Exact equality is asked for, because both decks hold the same devices
    # with the same parameter values, so ngspice does the same arithmetic.
    # Any difference at all means that a model or parameter differs.
    corners = ["tt_100C_1v80", "ss_125C_1v60", "ss_150C_1v60"]
    subset = [inv_arc(ArcJob, corner) for corner in corners]
    whole = [inv_arc(WholeSectionArc, corner) for corner in corners]
    assert ".lib " not in subset[0].deck_text() and ".lib " in whole[0].deck_text()

    records = run_jobs(subset + whole, workers=2, build_dir=tmp_path)
    for corner, own, full in zip(corners, records[:3], records[3:]):
        assert own["corner"] == full["corner"] == corner
        assert len(own["points"]) == len(full["points"]) == 2
        for point, reference in zip(own["points"], full["points"]):
            assert point["in_edge"] == reference["in_edge"]
            assert point["delay"] > 0 and point["transition"] > 0
            assert (point["delay"], point["transition"]) == (reference["delay"],
                                                             reference["transition"])
        assert own["step_check"] == full["step_check"]
