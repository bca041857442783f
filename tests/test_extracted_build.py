# ============================================================================
# test_extracted_build.py  The extracted build root leaves the plain one alone
# ============================================================================
"""inv_1 at the reference corner is built plain, then extracted with
`make extracted` in the same build folder, then rewritten plain with `make
write-sample`. The plain library must be written from the plain records
each time, and the extracted one must sit in its own root with tables of
its own."""
import re
import subprocess
import sys
from pathlib import Path

import pytest

from sortarc import kit

ROOT = Path(__file__).resolve().parents[1]
CORNER = kit.reference_corner().name
INV = kit.full_name("inv_1")


def run(*words, build: Path) -> None:
    command = list(words)
    if command[0] == "make":
        # The venv target is taken as made, because a stamp older than
        # pyproject.toml would reinstall the tree's own .venv from inside the
        # test, and from two tests at once under pytest-xdist.
        command += ["-o", ".venv/.installed", f"BUILD={build}", f"PYTHON={sys.executable}",
                    "JOBS=2"]
    else:
        command = [sys.executable, "-m", "sortarc.cli", "--build", str(build)] + command
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout[-3000:] + result.stderr[-3000:]


def tables(text: str) -> list[str]:
    """The value rows of every table in a Liberty text."""
    return re.findall(r"values \(([^;]*)\);", text)


@pytest.fixture(scope="module")
def builds(tmp_path_factory):
    build = tmp_path_factory.mktemp("build")
    run("analyse", "inv_1", build=build)
    run("characterise", "-j", "2", "--corner", CORNER, "inv_1", build=build)
    run("write", "--corner", CORNER, "inv_1", build=build)
    run("merge", "--corner", CORNER, "inv_1", build=build)
    plain = (build / "lib" / f"sortarc__{CORNER}.lib").read_text()
    run("make", "extracted", "EXTRACTED_CELLS=inv_1", f"EXTRACTED_CORNERS={CORNER}",
        build=build)
    after_extracted = (build / "lib" / f"sortarc__{CORNER}.lib").read_text()
    extracted = (build / "extracted" / "lib" / f"sortarc_extracted__{CORNER}.lib").read_text()
    run("make", "write-sample", "SAMPLE_CELLS=inv_1", f"SAMPLE_CORNERS={CORNER}", build=build)
    rewritten = (build / "lib" / f"sortarc__{CORNER}.lib").read_text()
    return build, plain, after_extracted, extracted, rewritten


def test_the_extracted_build_leaves_the_plain_library(builds):
    _, plain, after_extracted, _, _ = builds
    assert after_extracted == plain


def test_a_plain_rewrite_after_the_extracted_build_writes_the_plain_tables(builds):
    _, plain, _, extracted, rewritten = builds
    assert tables(rewritten) == tables(plain)
    assert tables(extracted) != tables(plain)


def test_the_extracted_root_holds_its_own_netlist_and_library(builds):
    build, _, _, extracted, _ = builds
    netlist = build / "extracted" / "netlist" / f"{INV}.spice"
    assert "parasitics c" in netlist.read_text()
    assert 'library ("sortarc_extracted__' in extracted or \
        "library (sortarc_extracted__" in extracted
    assert not (build / "netlist").exists()
    # the extracted cell is slower at the smallest load: its wiring and
    # junctions load the output
    assert first_value(extracted, "cell_fall") > first_value(builds[1], "cell_fall")


def first_value(text: str, table: str) -> float:
    match = re.search(table + r" \([^)]*\) \{[^}]*?values \([\s\\]*\"([-0-9.e]+)", text)
    assert match, f"no {table} table"
    return float(match.group(1))
