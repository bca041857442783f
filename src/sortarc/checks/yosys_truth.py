# ============================================================================
# yosys_truth.py  Liberty logic through Yosys against analysis truth
# ============================================================================
from __future__ import annotations

import re
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

from sortarc import kit, switch
from sortarc.vectors import vector_text

TOOLS = ("yosys", "iverilog", "vvp")
LEVELS = "01ZX"
PREFIX = "yosys-truth:"


class TruthCheckError(Exception):
    pass


# ----------------------------------------------------------------------------
# Analysis records
# ----------------------------------------------------------------------------
def _validate(analysis: dict) -> tuple[str, list[str], list[str]]:
    cell = analysis.get("cell")
    inputs = analysis.get("inputs")
    outputs = analysis.get("outputs")
    if not cell or not inputs or not outputs:
        raise TruthCheckError(f"analysis {cell or '?'} lacks cell, inputs or outputs")
    vectors = 1 << len(inputs)
    truth = analysis.get("truth") or {}
    functions = analysis.get("functions") or {}
    for output in outputs:
        if output not in functions:
            raise TruthCheckError(f"analysis {cell}: no function for {output}")
        table = truth.get(output)
        if not isinstance(table, str) or len(table) != vectors:
            raise TruthCheckError(f"analysis {cell}: truth of {output} is not {vectors} characters")
        if any(level not in LEVELS for level in table):
            raise TruthCheckError(f"analysis {cell}: truth of {output} holds {table!r}")
    return cell, list(inputs), list(outputs)


# ----------------------------------------------------------------------------
# Yosys and Icarus runs
# ----------------------------------------------------------------------------
def _run(command: list[str], workdir: Path) -> str:
    result = subprocess.run(command, cwd=workdir, capture_output=True, text=True)
    if result.returncode != 0:
        raise TruthCheckError(f"{command[0]} failed ({result.returncode}): "
                              f"{(result.stderr or result.stdout).strip()[-400:]}")
    return result.stdout


def _module_ports(verilog: str, cell: str) -> list[str]:
    match = re.search(r"^module\s+" + re.escape(cell) + r"\s*\(([^)]*)\)\s*;", verilog, re.M)
    if match is None:
        raise TruthCheckError(f"cell {cell} is not in the library that Yosys read")
    return [port.strip() for port in match.group(1).split(",") if port.strip()]


def testbench(cells: list[tuple[str, list[str], list[str]]]) -> str:
    lines = ["module truth_tb;", "  integer v;"]
    for k, (cell, inputs, outputs) in enumerate(cells):
        for pin in inputs:
            lines.append(f"  reg c{k}_{pin};")
        for pin in outputs:
            lines.append(f"  wire c{k}_{pin};")
        ports = ", ".join(f".{pin}(c{k}_{pin})" for pin in inputs + outputs)
        lines.append(f"  {cell} c{k} ({ports});")

    lines.append("  initial begin")
    for k, (cell, inputs, outputs) in enumerate(cells):
        lines.append(f"    for (v = 0; v < {1 << len(inputs)}; v = v + 1) begin")
        for i, pin in enumerate(inputs):
            lines.append(f"      c{k}_{pin} = (v >> {i}) & 1;")
        formats = " ".join("%b" for _ in outputs)
        values = ", ".join(f"c{k}_{pin}" for pin in outputs)
        lines.append(f'      #1 $display("truth {k} %0d {formats}", v, {values});')
        lines.append("    end")
    lines.append("  end")
    lines.append("endmodule")
    return "\n".join(lines) + "\n"


def parse_simulation(text: str, cells: list[tuple[str, list[str], list[str]]]) -> list[dict]:
    """Per cell, {output: levels} in vector order, from the testbench output."""
    seen = [dict() for _ in cells]
    for line in text.splitlines():
        if not line.strip():
            continue
        words = line.split()
        if len(words) < 3 or words[0] != "truth" or not words[1].isdigit() or not words[2].isdigit():
            raise TruthCheckError(f"unparsed simulator line: {line!r}")
        k, vector = int(words[1]), int(words[2])
        if k >= len(cells):
            raise TruthCheckError(f"unparsed simulator line: {line!r}")
        cell, inputs, outputs = cells[k]
        levels = [level.upper() for level in words[3:]]
        if (len(levels) != len(outputs) or any(level not in LEVELS for level in levels)
                or vector >= 1 << len(inputs) or vector in seen[k]):
            raise TruthCheckError(f"unparsed simulator line: {line!r}")
        seen[k][vector] = levels

    results = []
    for k, (cell, inputs, outputs) in enumerate(cells):
        if len(seen[k]) != 1 << len(inputs):
            raise TruthCheckError(f"cell {cell}: simulator printed {len(seen[k])} of "
                                  f"{1 << len(inputs)} vectors")
        results.append({pin: "".join(seen[k][v][n] for v in range(1 << len(inputs)))
                        for n, pin in enumerate(outputs)})
    return results


def simulate_library(lib_path, cells: list[tuple[str, list[str], list[str]]]) -> list[dict]:
    missing = [tool for tool in TOOLS if shutil.which(tool) is None]
    if missing:
        raise TruthCheckError(f"cannot run: {', '.join(missing)} not on PATH")
    lib_path = Path(lib_path)
    if not lib_path.is_file():
        raise TruthCheckError(f"library missing: {lib_path}")

    with tempfile.TemporaryDirectory(prefix="yosys_truth_") as folder:
        workdir = Path(folder)
        shutil.copyfile(lib_path, workdir / "library.lib")
        _run(["yosys", "-q", "-p", "read_liberty library.lib; write_verilog -noattr derived.v"],
             workdir)
        verilog = (workdir / "derived.v").read_text()

        for cell, inputs, outputs in cells:
            ports = _module_ports(verilog, cell)
            if sorted(ports) != sorted(inputs + outputs):
                raise TruthCheckError(f"cell {cell}: Yosys ports {sorted(ports)} differ from "
                                      f"the analysis pins {sorted(inputs + outputs)}")

        (workdir / "truth_tb.v").write_text(testbench(cells))
        _run(["iverilog", "-g2012", "-o", "truth.vvp", "derived.v", "truth_tb.v"], workdir)
        output = _run(["vvp", "-n", "truth.vvp"], workdir)
    return parse_simulation(output, cells)


# ----------------------------------------------------------------------------
# Comparison
# ----------------------------------------------------------------------------
def check_library(lib_path, analyses: list[dict]) -> list[str]:
    if not analyses:
        raise TruthCheckError("no analysis to check")
    cells = [_validate(analysis) for analysis in analyses]
    names = [cell for cell, _, _ in cells]
    if len(set(names)) != len(names):
        raise TruthCheckError("an analysis appears twice")

    simulated = simulate_library(lib_path, cells)
    mismatches = []
    for analysis, (cell, inputs, outputs), liberty in zip(analyses, cells, simulated):
        for output in outputs:
            expected = analysis["truth"][output]
            for vector, (got, want) in enumerate(zip(liberty[output], expected)):
                if got != want:
                    mismatches.append(f"{PREFIX} {cell} {output} at {vector_text(inputs, vector)}: "
                                      f"liberty {got}, analysis {want}")
    return mismatches


def _read_analysis(name: str) -> dict:
    return switch.read_analysis(name, contention_allowed=True)


def main(argv=None) -> int:
    args = list(sys.argv[1:] if argv is None else argv)
    if len(args) < 2:
        print("usage: python -m sortarc.checks.yosys_truth LIB ANALYSIS.json...", file=sys.stderr)
        return 2
    try:
        analyses = [_read_analysis(name) for name in args[1:]]
        mismatches = check_library(args[0], analyses)
    except (OSError, ValueError, TruthCheckError, kit.KitError) as error:
        print(f"{PREFIX} cannot check: {error}")
        return 1

    for line in mismatches:
        print(line)
    if mismatches:
        print(f"{PREFIX} {len(mismatches)} mismatches")
        return 1
    print(f"{PREFIX} {len(analyses)} cells match")
    return 0


if __name__ == "__main__":
    sys.exit(main())
