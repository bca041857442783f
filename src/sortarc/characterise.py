# ============================================================================
# characterise.py  Arc and pin-capacitance jobs for a cell and corner
# ============================================================================
from __future__ import annotations

import json
from pathlib import Path

from sortarc import kit
from sortarc.header import KitHeader, kit_grid
from sortarc.spice.decks import ArcJob, PinCapJob
from sortarc.tables import midpoint_grid

RECORD_VERSION = 1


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
    path.parent.mkdir(parents=True, exist_ok=True)
    body = {"version": RECORD_VERSION, "cell": cell, "corner": corner_name,
            "records": records}
    temporary = path.with_suffix(".tmp")
    temporary.write_text(json.dumps(body, indent=1, sort_keys=True))
    temporary.replace(path)


def read_records(path: Path) -> list[dict]:
    path = Path(path)
    if not path.is_file():
        raise CharacteriseError(f"measurement records missing: {path}")
    try:
        body = json.loads(path.read_text())
        version = body["version"]
        records = body["records"]
    except (json.JSONDecodeError, UnicodeDecodeError, KeyError, TypeError) as error:
        raise CharacteriseError(f"measurement records unreadable: {path}: {error}") from None
    if version != RECORD_VERSION:
        raise CharacteriseError(f"{path}: record version {version}, expected {RECORD_VERSION}")
    return records
