# ============================================================================
# test_fault_patches.py  Planted faults apply and bite
# ============================================================================
import json
import shutil
import subprocess
import sys
from pathlib import Path

from sortarc.kit import read_cell_list

ROOT = Path(__file__).resolve().parents[1]
PATCH = ROOT / "tests" / "faults" / "xnor2_positive_unate.patch"
SERIES_PATCH = ROOT / "tests" / "faults" / "series_pmos_as_parallel.patch"
MODEL = ROOT / "tests" / "cases" / "liberty_model_xnor2.json"

XNOR2_CONTENTION = "kit-verilog: sky130_fd_sc_hd__xnor2_2 Y mismatch at A=1 B=0: analysis X, kit 0"

WRITE = """
import json, sys
from sortarc.header import read_kit_header
from sortarc.kit import corner
from sortarc.liberty import write_cell_library
model = json.load(open(sys.argv[1]))
write_cell_library(sys.argv[2], read_kit_header(), corner("tt_100C_1v80"), model, "test")
"""


def source_copy(tmp_path: Path, patch: Path, patched: bool) -> Path:
    """The sources and corner table in a folder of their own, with the patch applied
    when asked."""
    copy = tmp_path / ("patched" if patched else "clean")
    shutil.copytree(ROOT / "src", copy / "src")
    shutil.copy2(ROOT / "corners.toml", copy)
    if patched:
        subprocess.run(["patch", "-p1", "-i", str(patch)], cwd=copy, check=True,
                       capture_output=True)
    return copy


def write_copy(tmp_path: Path, patched: bool) -> str:
    copy = source_copy(tmp_path, PATCH, patched)

    # test model renamed to the host cell of the fault
    model = json.loads(MODEL.read_text())
    model.pop("note")
    model["cell"] = "sky130_fd_sc_hd__xnor2_2"
    model_path = copy / "model.json"
    model_path.write_text(json.dumps(model))

    out = copy / "cell.lib"
    subprocess.run([sys.executable, "-c", WRITE, str(model_path), str(out)], check=True,
                   env={"PYTHONPATH": str(copy / "src"), **_environment()})
    return out.read_text()


def _environment():
    import os
    return {key: value for key, value in os.environ.items() if key != "PYTHONPATH"}


def test_patch_starts_with_its_purpose():
    assert PATCH.read_text().splitlines()[0].startswith("Deliberate test bug")


def test_clean_copy_keeps_negative_unate(tmp_path):
    assert "timing_sense : negative_unate" in write_copy(tmp_path, patched=False)


def test_patched_copy_writes_only_positive_unate(tmp_path):
    text = write_copy(tmp_path, patched=True)
    assert "negative_unate" not in text
    assert "timing_sense : positive_unate" in text


# ----------------------------------------------------------------------------
# Series PMOS parsed as parallel, judged by make check-kit
# ----------------------------------------------------------------------------
def check_kit(tmp_path: Path, patched: bool) -> subprocess.CompletedProcess:
    copy = tmp_path / ("patched" if patched else "clean")
    shutil.copytree(ROOT, copy, ignore=shutil.ignore_patterns(
        ".git", ".venv", "build", "__pycache__", "*.egg-info", ".pytest_cache"))
    if patched:
        subprocess.run(["patch", "-p1", "-i", str(SERIES_PATCH)], cwd=copy, check=True,
                       capture_output=True)

    # The copy runs its own sources with this interpreter, so its venv target
    # is taken as made.
    return subprocess.run(["make", "--no-print-directory", "-o", ".venv/.installed",
                           f"PYTHON={sys.executable}", "check-kit"],
                          cwd=copy, env=_environment(), capture_output=True, text=True)


def test_series_patch_starts_with_its_purpose():
    assert SERIES_PATCH.read_text().splitlines()[0].startswith("Deliberate test bug")


def test_clean_copy_passes_check_kit(tmp_path):
    result = check_kit(tmp_path, patched=False)
    assert result.returncode == 0, result.stdout + result.stderr
    cells = len(read_cell_list(ROOT / "cells.txt"))
    assert f"kit-verilog: {cells} cells, 0 mismatches" in result.stdout.splitlines()
    assert f"cdl-spice: {cells} cells, 0 mismatches" in result.stdout.splitlines()


def test_patched_copy_fails_check_kit_on_contention(tmp_path):
    result = check_kit(tmp_path, patched=True)
    lines = result.stdout.splitlines()
    assert result.returncode != 0
    assert "Traceback" not in result.stdout + result.stderr
    assert "analyse: sky130_fd_sc_hd__xnor2_2: contention on Y at A=1 B=0" in lines
    assert XNOR2_CONTENTION in lines
    assert any(line.startswith("cdl-spice: ") and " cells, " in line for line in lines)


# ----------------------------------------------------------------------------
# C2 folded into C1, judged by make check-pi
# ----------------------------------------------------------------------------
C2_PATCH = ROOT / "tests" / "faults" / "c2_folded_into_c1.patch"

PI = """
from sortarc import loads
pi = loads.pi_model(loads.signoff_ladder(0.411, 100.0))
print(pi.c1, pi.r, pi.c2)
"""


def patched_pi(tmp_path: Path, patched: bool) -> list[float]:
    copy = source_copy(tmp_path, C2_PATCH, patched)
    result = subprocess.run([sys.executable, "-c", PI], capture_output=True, text=True,
                            check=True, env={**_environment(), "PYTHONPATH": str(copy / "src")})
    return [float(word) for word in result.stdout.split()]


def test_c2_patch_starts_with_its_purpose():
    assert C2_PATCH.read_text().splitlines()[0].startswith("Deliberate test bug")


def test_c2_patch_leaves_a_lumped_pi(tmp_path):
    c1, r, c2 = patched_pi(tmp_path, patched=False)
    assert r > 1000 and c2 > 4 * c1
    c1, r, c2 = patched_pi(tmp_path, patched=True)
    assert (r, c2) == (0.0, 0.0)
    assert abs(c1 - 0.411) < 1e-12
