# ============================================================================
# cdl_spice.py  CDL reader against the SPICE reader
# ============================================================================
from __future__ import annotations

import math
import sys

from sortarc import cdl, kit, netlist, switch
from sortarc.checks.harness import read_options, run_checks

TOOL = "cdl-spice"

WIDTH_TOLERANCE_UM = 1e-9

USAGE = (f"{TOOL}: usage: python -m sortarc.checks.cdl_spice "
         "[--spice FILE] [--cdl FILE] (--cell-list FILE | CELL ...)")


# ----------------------------------------------------------------------------
# Gate widths
# ----------------------------------------------------------------------------
def gate_widths(subcircuit, inputs) -> dict:
    """Total NMOS and PMOS width in um on each input, without rounding."""
    widths = {}
    for pin in inputs:
        widths[pin] = {
            kind: math.fsum(device.width for device in subcircuit.devices
                            if device.gate == pin and device.kind == kind)
            for kind in ("nmos", "pmos")
        }
    return widths


def _um(value: float) -> str:
    return f"{value:.10g}"


def compare_widths(cell: str, spice_widths: dict, cdl_widths: dict) -> list[str]:
    lines = []
    pins = list(spice_widths) + [pin for pin in cdl_widths if pin not in spice_widths]
    for pin in pins:
        for kind in ("nmos", "pmos"):
            spice_width = spice_widths.get(pin, {}).get(kind, 0.0)
            cdl_width = cdl_widths.get(pin, {}).get(kind, 0.0)
            if abs(spice_width - cdl_width) > WIDTH_TOLERANCE_UM:
                lines.append(f"{TOOL}: {cell} {pin} {kind} width {_um(spice_width)} um (spice) "
                             f"against {_um(cdl_width)} um (cdl)")
    return lines


# ----------------------------------------------------------------------------
# Functions
# ----------------------------------------------------------------------------
def _levels(inputs, vector: int) -> dict:
    return {pin: (vector >> index) & 1 for index, pin in enumerate(inputs)}


def _vector(inputs, levels: dict) -> int:
    return sum(levels[pin] << index for index, pin in enumerate(inputs))


def compare_functions(spice: dict, cdl_analysis: dict) -> list[str]:
    cell = spice["cell"]
    lines = []
    if spice["ports"] != cdl_analysis["ports"]:
        lines.append(f"{TOOL}: {cell} ports {' '.join(spice['ports'])} (spice) "
                     f"against {' '.join(cdl_analysis['ports'])} (cdl)")

    # Truth tables are compared pin by pin, so a port order difference alone
    # gives one line. Different pin sets leave nothing to compare.
    pin_lines = []
    for key in ("inputs", "outputs"):
        if sorted(spice[key]) != sorted(cdl_analysis[key]):
            pin_lines.append(f"{TOOL}: {cell} {key} {' '.join(spice[key]) or 'none'} (spice) "
                             f"against {' '.join(cdl_analysis[key]) or 'none'} (cdl)")
    if pin_lines:
        return lines + pin_lines

    inputs = spice["inputs"]
    for output in spice["outputs"]:
        spice_table = spice["truth"][output]
        cdl_table = cdl_analysis["truth"][output]
        for vector in range(1 << len(inputs)):
            levels = _levels(inputs, vector)
            ours = spice_table[vector]
            theirs = cdl_table[_vector(cdl_analysis["inputs"], levels)]
            if ours != theirs:
                where = " ".join(f"{pin}={level}" for pin, level in levels.items())
                lines.append(f"{TOOL}: {cell} {output} at {where}: {ours} (spice) against {theirs} (cdl)")

    for output in spice["outputs"]:
        ours = spice["three_state"].get(output)
        theirs = cdl_analysis["three_state"].get(output)
        if ours != theirs:
            lines.append(f"{TOOL}: {cell} {output} three_state {ours or 'none'} (spice) "
                         f"against {theirs or 'none'} (cdl)")
    return lines


# ----------------------------------------------------------------------------
# Cell check
# ----------------------------------------------------------------------------
def check_cell(cell: str, spice_path=None, cdl_path=None) -> list[str]:
    spice_subcircuit = netlist.read_subcircuit(cell, spice_path)
    cdl_subcircuit = cdl.read_subcircuit(cell, cdl_path)
    spice = switch.analyse(cell, spice_path, source="spice")
    cdl_analysis = switch.analyse(cell, cdl_path, source="cdl")

    lines = compare_functions(spice, cdl_analysis)
    if sorted(spice["inputs"]) != sorted(cdl_analysis["inputs"]):
        return lines
    lines += compare_widths(spice["cell"],
                            gate_widths(spice_subcircuit, spice["inputs"]),
                            gate_widths(cdl_subcircuit, spice["inputs"]))
    return lines


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------
def _parse_arguments(arguments):
    options, cells = read_options(arguments, ("--spice", "--cdl", "--cell-list"))
    cells = kit.select_cells(cells, options["--cell-list"])
    return cells, options["--spice"], options["--cdl"]


def main(argv=None) -> int:
    arguments = list(sys.argv[1:] if argv is None else argv)
    try:
        cells, spice_path, cdl_path = _parse_arguments(arguments)
    except kit.KitError as error:
        print(f"{TOOL}: {error}")
        print(USAGE)
        return 1

    return run_checks(TOOL, cells, lambda cell: check_cell(cell, spice_path, cdl_path))


if __name__ == "__main__":
    sys.exit(main())
