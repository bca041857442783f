# ============================================================================
# characterise.py  Arc and pin-capacitance jobs for a cell and corner
# ============================================================================
from __future__ import annotations

import json
from pathlib import Path

from sortarc import kit
from sortarc.files import FileError, seal, unseal, write_json
from sortarc.header import KitHeader, kit_grid
from sortarc.spice.jobs.arc import ArcJob
from sortarc.spice.jobs.pin_cap import PinCapJob
from sortarc.tables import midpoint_grid

RECORD_VERSION = 2


class CharacteriseError(Exception):
    pass


# ----------------------------------------------------------------------------
# Job lists
# ----------------------------------------------------------------------------
def timed_arcs(analysis: dict) -> list[dict]:
    arcs = [arc for arc in analysis["arcs"] if arc["timing_type"] == "combinational"]
    others = [arc for arc in analysis["arcs"] if arc["timing_type"] != "combinational"]
    if others:
        kinds = sorted({arc["timing_type"] for arc in others})
        raise CharacteriseError(
            f"{analysis['cell']}: {', '.join(kinds)} arcs have no deck yet")
    if not arcs:
        raise CharacteriseError(f"{analysis['cell']}: no timing arc found")
    return arcs


def pin_cap_sides(analysis: dict, pin: str) -> list[dict]:
    """Distinct side states of every arc from the pin, in the order of the arcs."""
    sides = []
    for arc in analysis["arcs"]:
        if arc["related_pin"] != pin:
            continue
        for state in arc["states"]:
            if state["side"] not in sides:
                sides.append(dict(state["side"]))
    if not sides:
        raise CharacteriseError(f"{analysis['cell']}: input {pin} has no sensitising state")
    return sides


def _cell_fields(analysis: dict, corner: kit.Corner, header: KitHeader) -> dict:
    return {
        "cell":       analysis["cell"],
        "corner":     corner,
        "netlist":    kit.cell_spice(),
        "ports":      list(analysis["ports"]),
        "outputs":    list(analysis["outputs"]),
        "thresholds": header.thresholds(),
    }


def arc_jobs(analysis: dict, corner: kit.Corner, header: KitHeader) -> list[ArcJob]:
    fields = _cell_fields(analysis, corner, header)
    jobs = []
    for arc in timed_arcs(analysis):
        slews, loads = kit_grid(analysis["cell"], kit.grid_liberty(corner.name), arc["output"])
        for state in arc["states"]:
            jobs.append(ArcJob(related_pin=arc["related_pin"], output=arc["output"],
                               side=dict(state["side"]), slews=midpoint_grid(slews),
                               loads=midpoint_grid(loads), **fields))
    return jobs


def pin_cap_jobs(analysis: dict, corner: kit.Corner, header: KitHeader) -> list[PinCapJob]:
    fields = _cell_fields(analysis, corner, header)
    slews, _ = kit_grid(analysis["cell"], kit.grid_liberty(corner.name))

    # middle of the kit's slew grid
    slew = slews[len(slews) // 2]
    return [PinCapJob(pin=pin, side=side, slew=slew, **fields)
            for pin in analysis["inputs"] for side in pin_cap_sides(analysis, pin)]


# ----------------------------------------------------------------------------
# Record files
# ----------------------------------------------------------------------------
def records_path(build: Path, corner_name: str, cell: str) -> Path:
    return Path(build) / "records" / corner_name / f"{cell}.json"


def write_records(path: Path, cell: str, corner_name: str, records: list[dict]) -> None:
    body = {"version": RECORD_VERSION, "cell": cell, "corner": corner_name,
            "records": [seal(record) for record in records]}
    write_json(path, body, indent=1, sort_keys=True)


def read_records(path: Path) -> list[dict]:
    path = Path(path)
    clear = (f"delete {path} and run sortarc characterise again, which rebuilds it from "
             f"the cache")
    if not path.is_file():
        raise CharacteriseError(f"measurement records missing: {path}; run sortarc "
                                f"characterise first")
    try:
        body = json.loads(path.read_text())
        version = body["version"]
        entries = body["records"]
    except (OSError, UnicodeDecodeError, json.JSONDecodeError, KeyError, TypeError) as error:
        raise CharacteriseError(f"measurement records unreadable: {path} ({error}); "
                                f"{clear}") from None
    if version != RECORD_VERSION:
        raise CharacteriseError(f"{path}: record version {version}, expected "
                                f"{RECORD_VERSION}; {clear}")
    if not isinstance(entries, list):
        raise CharacteriseError(f"measurement records unreadable: {path}; {clear}")
    try:
        return [unseal(entry, f"record {number} of {path}", clear)
                for number, entry in enumerate(entries, 1)]
    except FileError as error:
        raise CharacteriseError(str(error)) from None
