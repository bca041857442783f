# ============================================================================
# kit_verilog.py  Truth tables against the kit Verilog models
# ============================================================================
from __future__ import annotations

import re
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

from sortarc import kit, switch
from sortarc.checks.harness import run_checks
from sortarc.vectors import vector_text

TOOL = "kit-verilog"

# FUNCTIONAL selects the zero-delay models. USE_POWER_PINS stays undefined so
# the module has signal ports only. UNIT_DELAY is defined empty because the
# sequential models expand it and iverilog warns when it is missing.
IVERILOG_FLAGS = ["-g2012", "-DFUNCTIONAL", "-DUNIT_DELAY="]

TESTBENCH = """\
`timescale 1ns / 1ps
module sortarc_tb;
  reg  [{width}:0] vector;
{wires}
  {cell} dut ({connections});
  integer index;
  initial begin
    for (index = 0; index < {count}; index = index + 1) begin
      vector = index;
      #10;
      $display("vector %0d{fields}", index{values});
    end
    $finish(0);
  end
endmodule
"""

LINE = re.compile(r"^vector (\d+)((?: \S+=[01xz])+)$")


class KitVerilogError(kit.KitError):
    pass


# ----------------------------------------------------------------------------
# Testbench
# ----------------------------------------------------------------------------
def _validate(analysis: dict) -> None:
    for key in ("cell", "inputs", "outputs", "truth"):
        if key not in analysis:
            raise KitVerilogError(f"analysis lacks '{key}'")
    if not analysis["inputs"] or not analysis["outputs"]:
        raise KitVerilogError(f"{analysis['cell']}: analysis has no inputs or no outputs")
    count = 1 << len(analysis["inputs"])
    for output in analysis["outputs"]:
        table = analysis["truth"].get(output)
        if not isinstance(table, str) or len(table) != count or set(table) - set("01ZX"):
            raise KitVerilogError(f"{analysis['cell']}: bad truth table for {output}")


def testbench(analysis: dict) -> str:
    inputs, outputs = analysis["inputs"], analysis["outputs"]
    connections = [f".{pin}(vector[{index}])" for index, pin in enumerate(inputs)]
    connections += [f".{pin}(out_{pin})" for pin in outputs]
    return TESTBENCH.format(
        width=len(inputs) - 1,
        wires="\n".join(f"  wire out_{pin};" for pin in outputs),
        cell=analysis["cell"],
        connections=", ".join(connections),
        count=1 << len(inputs),
        fields="".join(f" {pin}=%b" for pin in outputs),
        values="".join(f", out_{pin}" for pin in outputs),
    )


def _run(command, cwd) -> subprocess.CompletedProcess:
    return subprocess.run(command, cwd=cwd, capture_output=True, text=True)


def simulate(analysis: dict) -> str:
    """Standard output of the kit model driven through every input vector."""
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise KitVerilogError(f"{tool} not found on PATH")
    primitives, models = kit.verilog_primitives(), kit.cell_verilog()

    with tempfile.TemporaryDirectory(prefix="sortarc-kit-verilog-") as folder:
        bench = Path(folder) / "sortarc_tb.v"
        bench.write_text(testbench(analysis))
        compiled = _run(["iverilog", *IVERILOG_FLAGS, "-s", "sortarc_tb", "-o", "sortarc_tb.vvp",
                         str(primitives), str(models), bench.name], folder)
        if compiled.returncode != 0:
            detail = (compiled.stderr or compiled.stdout).strip().splitlines()
            raise KitVerilogError(f"{analysis['cell']}: iverilog failed: {' / '.join(detail[-3:])}")

        run = _run(["vvp", "-n", "sortarc_tb.vvp"], folder)
        if run.returncode != 0:
            raise KitVerilogError(f"{analysis['cell']}: vvp failed: {run.stderr.strip()}")
        return run.stdout


def parse_output(analysis: dict, text: str) -> dict:
    """Map each output to its kit value per vector, as a string of 0 1 z x."""
    outputs = analysis["outputs"]
    count = 1 << len(analysis["inputs"])
    levels = {output: [None] * count for output in outputs}

    for line in text.splitlines():
        match = LINE.match(line.strip())
        if not match:
            raise KitVerilogError(f"{analysis['cell']}: unparsed simulator line: {line!r}")
        vector = int(match.group(1))
        fields = dict(field.split("=") for field in match.group(2).split())
        if vector >= count or sorted(fields) != sorted(outputs):
            raise KitVerilogError(f"{analysis['cell']}: unexpected simulator line: {line!r}")
        for output, level in fields.items():
            levels[output][vector] = level

    for output, column in levels.items():
        if None in column:
            missing = column.index(None)
            raise KitVerilogError(f"{analysis['cell']}: no kit value for {output} at vector {missing}")
    return {output: "".join(column) for output, column in levels.items()}


# ----------------------------------------------------------------------------
# Comparison
# ----------------------------------------------------------------------------
def compare(analysis: dict, kit_truth: dict) -> list[str]:
    lines = []
    for output in analysis["outputs"]:
        for vector, (ours, theirs) in enumerate(zip(analysis["truth"][output], kit_truth[output])):
            # Contention is a mismatch even when the kit model also gives x
            if ours == "X" or ours.lower() != theirs:
                lines.append(f"{TOOL}: {analysis['cell']} {output} mismatch at "
                             f"{vector_text(analysis['inputs'], vector)}: "
                             f"analysis {ours}, kit {theirs}")
    return lines


def check_cell(analysis: dict) -> list[str]:
    _validate(analysis)
    return compare(analysis, parse_output(analysis, simulate(analysis)))


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------
def main(argv=None) -> int:
    paths = list(sys.argv[1:] if argv is None else argv)
    if not paths:
        print(f"{TOOL}: usage: python -m sortarc.checks.kit_verilog ANALYSIS.json ...")
        return 1

    # contention is read, so that its vectors are printed as mismatches
    return run_checks(TOOL, paths, lambda path: check_cell(
        switch.read_analysis(path, contention_allowed=True)))


if __name__ == "__main__":
    sys.exit(main())
