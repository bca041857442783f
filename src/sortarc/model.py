# ============================================================================
# model.py  Cell timing model from analysis and records
# ============================================================================
from __future__ import annotations

import math

from sortarc import kit, tables
from sortarc.characterise import CharacteriseError, pin_cap_sides
from sortarc.header import cell_area, kit_grid
from sortarc.tables import EDGES, SENSES


class ModelError(Exception):
    pass


# ----------------------------------------------------------------------------
# Record lookup
# ----------------------------------------------------------------------------
def arc_record(records: list[dict], arc: dict, state: dict) -> dict:
    found = [record for record in records
             if record.get("kind") == "arc"
             and record.get("related_pin") == arc["related_pin"]
             and record.get("output") == arc["output"]
             and record.get("side") == state["side"]]
    if len(found) != 1:
        raise ModelError(
            f"{len(found)} arc records for {arc['related_pin']} to {arc['output']} "
            f"side {state['side']}, expected 1")
    return found[0]


def _side_text(side: dict) -> str:
    return " ".join(f"{pin}={level}" for pin, level in side.items()) or "-"


def pin_capacitance(analysis: dict, records: list[dict], pin: str) -> dict:
    """Largest rise and fall capacitance of an input over its sensitising side states."""
    cell = analysis["cell"]
    try:
        sides = pin_cap_sides(analysis, pin)
    except CharacteriseError as error:
        raise ModelError(str(error)) from None
    mine = [record for record in records
            if record.get("kind") == "pin_cap" and record.get("pin") == pin]
    stray = [record.get("side") for record in mine if record.get("side") not in sides]
    if stray:
        raise ModelError(f"{cell} {pin}: pin capacitance record for side {stray[0]} "
                         f"matches no sensitising state")

    values = {"rise_capacitance": [], "fall_capacitance": []}
    for side in sides:
        found = [record for record in mine if record.get("side") == side]
        if len(found) != 1:
            raise ModelError(f"{cell} {pin}: {len(found)} pin capacitance records for side "
                             f"{_side_text(side)}, expected 1")
        for key, column in values.items():
            value = found[0].get(key)
            if isinstance(value, bool) or not isinstance(value, (int, float)) \
                    or not math.isfinite(value) or value <= 0:
                raise ModelError(f"{cell} {pin}: {key} {value!r} pF at side "
                                 f"{_side_text(side)} is not positive")
            column.append(value)

    rise = max(values["rise_capacitance"])
    fall = max(values["fall_capacitance"])
    return {"capacitance": (rise + fall) / 2, "rise_capacitance": rise, "fall_capacitance": fall}


# ----------------------------------------------------------------------------
# Timing groups of one pin pair
# ----------------------------------------------------------------------------
def _group(arc: dict, sense: str, grid: tuple, source: dict, when=None, sdf_cond=None) -> dict:
    slews, loads = grid
    group = {
        "output": arc["output"],
        "related_pin": arc["related_pin"],
        "timing_type": arc["timing_type"],
        "timing_sense": sense,
        "when": when,
        "sdf_cond": sdf_cond,
        "index_1": list(slews),
        "index_2": list(loads),
    }
    for edge in EDGES:
        table = tables.subset(source[edge], slews, loads)
        group[f"cell_{edge}"] = table["delay"]
        group[f"{edge}_transition"] = table["transition"]
    return group


def pin_pair_groups(arc: dict, records: list[dict], base_grid: tuple) -> tuple[list[dict], dict]:
    """Default groups (one per sense) and one `when` group per state.

    At every grid point the default takes the delay and transition of the
    state that is slowest there, per output edge. Where one state is slowest
    everywhere the default equals its tables. A single rule for the whole
    table missed crossings between loads (maj3_1 B to X rise at ss_150C_1v60).
    """
    states = arc["states"]
    measured = []
    for state in states:
        record = arc_record(records, arc, state)
        tables.confirm_sense(record, state["sense"])
        measured.append(tables.state_tables(record))

    # one refined grid for the pin pair
    grid = tables.refine(base_grid[0], base_grid[1],
                         [table[edge] for table in measured for edge in EDGES])

    groups = []
    choice = {}
    for sense in SENSES:
        members = [index for index, state in enumerate(states) if state["sense"] == sense]
        if not members:
            continue
        source = {}
        for edge in EDGES:
            envelope, owners = tables.slowest_envelope([measured[index][edge] for index in members])
            source[edge] = envelope
            choice[(sense, edge)] = _owner_counts(envelope, owners, grid,
                                                  [states[index]["side"] for index in members])
        groups.append(_group(arc, sense, grid, source))

    # conditional groups
    if len(states) > 1:
        for state, table in zip(states, measured):
            groups.append(_group(arc, state["sense"], grid, table,
                                 when=state["when"], sdf_cond=state["sdf_cond"]))
    return groups, choice


def _owner_counts(envelope: dict, owners: list[list[int]], grid: tuple, sides: list[dict]):
    """How many written points of the default come from each state."""
    slews, loads = grid
    rows = [tables.grid_index(envelope["index_1"], slew, "slew") for slew in slews]
    columns = [tables.grid_index(envelope["index_2"], load, "load") for load in loads]
    counts = {}
    for i in rows:
        for j in columns:
            counts[owners[i][j]] = counts.get(owners[i][j], 0) + 1
    return [{"side": sides[index], "points": counts[index]} for index in sorted(counts)]


# ----------------------------------------------------------------------------
# Whole cell
# ----------------------------------------------------------------------------
def cell_model(analysis: dict, records: list[dict], corner: kit.Corner) -> tuple[dict, list[dict]]:
    cell = analysis["cell"]
    grid_source = kit.grid_liberty(corner.name)

    pins = {}
    for pin in analysis["inputs"]:
        pins[pin] = {"direction": "input", **pin_capacitance(analysis, records, pin)}
    for output in analysis["outputs"]:
        pins[output] = {"direction": "output", "function": analysis["functions"][output]}
        if output in analysis.get("three_state", {}):
            pins[output]["three_state"] = analysis["three_state"][output]

    timing = []
    choices = []
    for arc in analysis["arcs"]:
        base_grid = kit_grid(cell, grid_source, arc["output"])
        groups, choice = pin_pair_groups(arc, records, base_grid)
        timing.extend(groups)
        for (sense, edge), owners in sorted(choice.items()):
            choices.append({"related_pin": arc["related_pin"], "output": arc["output"],
                            "sense": sense, "edge": edge, "states": owners})

    model = {
        "cell": cell,
        "area": cell_area(cell),
        "pg_pins": dict(analysis["pg_pins"]),
        "pins": pins,
        "timing": timing,
    }
    return model, choices
