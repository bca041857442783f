# ============================================================================
# same_analysis.py  The extracted netlist's analysis against the plain one's
# ============================================================================
"""An extracted netlist is the same cell as the plain one, so its analysis
must give the same ports, functions, truth tables, arcs and side states. A
difference means the extraction or its reading changed the circuit, and the
extracted build stops before it is characterised.

    python -m sortarc.checks.same_analysis PLAIN_BUILD EXTRACTED_BUILD CELL ...
"""
from __future__ import annotations

import json
import sys
from pathlib import Path

from sortarc import kit, switch
from sortarc.checks.harness import run_checks

TOOL = "same-analysis"

# What the two analyses must share. Stage texts name internal nets, which
# Magic names by position, so they are not compared.
COMPARED = ("ports", "inputs", "outputs", "functions", "three_state", "truth", "arcs")


def _text(value) -> str:
    return json.dumps(value, sort_keys=True)


def _arc_lines(cell: str, plain: list, extracted: list) -> list[str]:
    def keyed(arcs):
        return {(arc.get("related_pin"), arc.get("output"), arc.get("timing_type")): arc
                for arc in arcs}

    lines = []
    ours, theirs = keyed(plain), keyed(extracted)
    for key in sorted(set(ours) | set(theirs), key=str):
        name = f"{key[0]} to {key[1]} ({key[2]})"
        if key not in theirs:
            lines.append(f"{TOOL}: {cell} arc {name} is missing from the extracted analysis")
        elif key not in ours:
            lines.append(f"{TOOL}: {cell} arc {name} is only in the extracted analysis")
        elif _text(ours[key]) != _text(theirs[key]):
            lines.append(f"{TOOL}: {cell} arc {name} differs: plain {_text(ours[key])}, "
                         f"extracted {_text(theirs[key])}")
    if not lines and _text(plain) != _text(extracted):
        lines.append(f"{TOOL}: {cell} arcs are listed in another order")
    return lines


def compare(plain: dict, extracted: dict) -> list[str]:
    """A line for each compared part that differs; none when the cell is the same."""
    cell = plain["cell"]
    if extracted["cell"] != cell:
        return [f"{TOOL}: cells differ: plain {cell}, extracted {extracted['cell']}"]
    lines = []
    for key in COMPARED:
        if key == "arcs":
            lines += _arc_lines(cell, plain["arcs"], extracted["arcs"])
        elif _text(plain[key]) != _text(extracted[key]):
            lines.append(f"{TOOL}: {cell} {key} differ: plain {_text(plain[key])}, "
                         f"extracted {_text(extracted[key])}")
    return lines


def check_cell(plain_build: Path, extracted_build: Path, cell: str) -> list[str]:
    cell = kit.full_name(cell)
    plain = switch.read_analysis(plain_build / "analysis" / f"{cell}.json")
    extracted = switch.read_analysis(extracted_build / "analysis" / f"{cell}.json")
    if extracted["netlist"]["capacitors"] == 0:
        return [f"{TOOL}: {cell} extracted analysis was read from "
                f"{extracted['netlist']['path']}, which holds no capacitor"]
    return compare(plain, extracted)


def main(argv=None) -> int:
    words = list(sys.argv[1:] if argv is None else argv)
    if len(words) < 3:
        print(f"{TOOL}: usage: python -m sortarc.checks.same_analysis PLAIN_BUILD "
              f"EXTRACTED_BUILD CELL ...")
        return 1
    plain_build, extracted_build = Path(words[0]), Path(words[1])
    return run_checks(TOOL, words[2:], lambda cell: check_cell(plain_build, extracted_build,
                                                               cell))


if __name__ == "__main__":
    sys.exit(main())
