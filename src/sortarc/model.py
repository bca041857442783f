# ============================================================================
# model.py  Cell timing model from analysis and records
# ============================================================================
from __future__ import annotations

import math

from sortarc import kit, load_limit, reduction, switch, tables
from sortarc.characterise import CharacteriseError, pin_cap_sides
from sortarc.header import cell_area, kit_grid, read_kit_header
from sortarc.tables import EDGES, SENSES

RECORD_KINDS = {
    "combinational":       "arc",
    "three_state_enable":  "tristate_enable",
    "three_state_disable": "tristate_disable",
}


class ModelError(Exception):
    pass


# ----------------------------------------------------------------------------
# Record lookup
# ----------------------------------------------------------------------------
def arc_record(records: list[dict], arc: dict, state: dict, kind: str = "arc") -> dict:
    """The record of the state, or of its class's simulated state when it was dropped."""
    try:
        source = reduction.source_state(arc, state)
    except reduction.ReductionError as error:
        raise ModelError(str(error)) from None
    found = [record for record in records
             if record.get("kind") == kind
             and record.get("related_pin") == arc["related_pin"]
             and record.get("output") == arc["output"]
             and record.get("side") == source["side"]]
    if len(found) != 1:
        taken = "" if source["side"] == state["side"] else f" (standing for side {state['side']})"
        raise ModelError(
            f"{len(found)} {kind} records for {arc['related_pin']} to {arc['output']} "
            f"side {source['side']}{taken}, expected 1")
    return found[0]


def _side_text(side: dict) -> str:
    return " ".join(f"{pin}={level}" for pin, level in side.items()) or "-"


# ----------------------------------------------------------------------------
# Pin capacitance
# ----------------------------------------------------------------------------
def _largest_capacitance(where: str, sides: list[dict], mine: list[dict], what: str,
                         states: str) -> dict:
    stray = [record.get("side") for record in mine if record.get("side") not in sides]
    if stray:
        raise ModelError(f"{where}: {what} record for side {stray[0]} matches no {states}")

    values = {"rise_capacitance": [], "fall_capacitance": []}
    for side in sides:
        found = [record for record in mine if record.get("side") == side]
        if len(found) != 1:
            raise ModelError(f"{where}: {len(found)} {what} records for side "
                             f"{_side_text(side)}, expected 1")
        for key, column in values.items():
            value = found[0].get(key)
            if isinstance(value, bool) or not isinstance(value, (int, float)) \
                    or not math.isfinite(value) or value <= 0:
                raise ModelError(f"{where}: {key} {value!r} pF at side "
                                 f"{_side_text(side)} is not positive")
            column.append(value)

    rise = max(values["rise_capacitance"])
    fall = max(values["fall_capacitance"])
    return {"capacitance": (rise + fall) / 2, "rise_capacitance": rise, "fall_capacitance": fall}


def pin_capacitance(analysis: dict, records: list[dict], pin: str) -> dict:
    """Largest rise and fall capacitance of an input over its sensitising side states."""
    cell = analysis["cell"]
    try:
        sides = pin_cap_sides(analysis, pin)
    except CharacteriseError as error:
        raise ModelError(str(error)) from None
    mine = [record for record in records
            if record.get("kind") == "pin_cap" and record.get("pin") == pin]
    return _largest_capacitance(f"{cell} {pin}", sides, mine, "pin capacitance",
                                "sensitising state")


def floating_sides(analysis: dict, output: str) -> list[dict]:
    """Input vectors at which the output floats, in truth-table order."""
    inputs = analysis["inputs"]
    return [{pin: (vector >> index) & 1 for index, pin in enumerate(inputs)}
            for vector, level in enumerate(analysis["truth"][output]) if level == "Z"]


def output_capacitance(analysis: dict, records: list[dict], output: str) -> dict:
    """Largest rise and fall capacitance of a three-state output over its floating states."""
    cell = analysis["cell"]
    sides = floating_sides(analysis, output)
    if not sides:
        raise ModelError(f"{cell} {output}: the output never floats")
    mine = [record for record in records
            if record.get("kind") == "output_cap" and record.get("pin") == output]
    return _largest_capacitance(f"{cell} {output}", sides, mine, "output capacitance",
                                "floating state")


# ----------------------------------------------------------------------------
# Timing groups of one pin pair
# ----------------------------------------------------------------------------
def _conditions(arc: dict, state: dict) -> tuple[str, str]:
    """The state's `when` and `sdf_cond`, which must say exactly its side inputs."""
    expected = switch.side_state(state["side"])
    for key in ("when", "sdf_cond"):
        if state.get(key) != expected[key]:
            raise ModelError(f"{_arc_name(arc)}: state {state.get('side')} has {key} "
                             f"{state.get(key)!r}, but its side inputs give "
                             f"{expected[key]!r}")
    return expected["when"], expected["sdf_cond"]


def _group(arc: dict, sense: str, grid: tuple, source: dict, state=None) -> dict:
    """A timing group holding the tables of the edges in `source`, under `state` if given."""
    when, sdf_cond = _conditions(arc, state) if state is not None else (None, None)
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
        if edge not in source:
            continue
        table = tables.subset(source[edge], slews, loads)
        group[f"cell_{edge}"] = table["delay"]
        if "transition" in table:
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
            groups.append(_group(arc, state["sense"], grid, table, state=state))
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
# Three-state groups
# ----------------------------------------------------------------------------
def _arc_name(arc: dict) -> str:
    return f"{arc['related_pin']} to {arc['output']} {arc['timing_type']}"


def _three_state_sense(arc: dict) -> str:
    # The output edge of a three-state arc is set by the initial condition,
    # so the sense is taken from the analysis and not from the records.
    senses = {state["sense"] for state in arc["states"]}
    if len(senses) != 1 or not senses <= set(SENSES):
        raise ModelError(f"{_arc_name(arc)}: states give senses {sorted(senses)}, "
                         f"expected one of {', '.join(SENSES)}")
    return senses.pop()


def record_edge(record: dict, arc: dict, state: dict) -> str:
    edges = {point.get("out_edge") for point in record.get("points") or []}
    if len(edges) != 1 or not edges <= set(EDGES):
        raise ModelError(f"{_arc_name(arc)} side {_side_text(state['side'])}: output edges "
                         f"{sorted(map(str, edges))}, expected one of {', '.join(EDGES)}")
    return edges.pop()


def disable_delays(record: dict, arc: dict, state: dict) -> dict[float, float]:
    """Delay of a disable record per input slew."""
    where = f"{_arc_name(arc)} side {_side_text(state['side'])}"
    delays = {}
    for point in record.get("points") or []:
        try:
            slew, delay = float(point["slew"]), float(point["delay"])
        except (KeyError, TypeError, ValueError):
            raise ModelError(f"{where}: point {point!r} lacks a slew or delay") from None
        if not math.isfinite(delay):
            raise ModelError(f"{where}: delay {delay!r} at slew {slew:g} ns")
        if slew in delays:
            raise ModelError(f"{where}: slew {slew:g} ns appears twice")
        delays[slew] = delay
    if not delays:
        raise ModelError(f"{where}: no points")
    return delays


def _disable_table(record: dict, arc: dict, state: dict, loads: list[float]) -> dict:
    """The record's delay per slew, repeated along the load axis."""
    delays = disable_delays(record, arc, state)
    slews = sorted(delays)
    return {"index_1": slews, "index_2": list(loads),
            "delay": [[delays[slew]] * len(loads) for slew in slews]}


def _edge_groups(arc: dict, sense: str, grid: tuple, by_edge: dict) -> tuple[list[dict], dict]:
    """Default group and shared-edge `when` groups of a three-state arc."""
    missing = [edge for edge in EDGES if not by_edge[edge]]
    if missing:
        raise ModelError(f"{_arc_name(arc)}: no state gives a {' or '.join(missing)} "
                         f"output edge, so the default group would lack "
                         f"{', '.join('cell_' + edge for edge in missing)}")

    source = {}
    choice = {}
    for edge in EDGES:
        envelope, owners = tables.slowest_envelope([table for _, table in by_edge[edge]])
        source[edge] = envelope
        choice[(sense, edge)] = _owner_counts(envelope, owners, grid,
                                              [state["side"] for state, _ in by_edge[edge]])
    groups = [_group(arc, sense, grid, source)]

    # A state gets a `when` group only for an edge that it shares with another
    # state, because the default already holds a lone state's own tables
    # (ebufn_8 has none, as in the kit's own cell).
    for edge in EDGES:
        if len(by_edge[edge]) < 2:
            continue
        for state, table in by_edge[edge]:
            groups.append(_group(arc, sense, grid, {edge: table}, state=state))
    return groups, choice


def enable_groups(arc: dict, records: list[dict], base_grid: tuple) -> tuple[list[dict], dict]:
    """cell_rise and rise_transition from states that rise, fall from those that fall."""
    sense = _three_state_sense(arc)
    by_edge = {edge: [] for edge in EDGES}
    for state in arc["states"]:
        record = arc_record(records, arc, state, RECORD_KINDS[arc["timing_type"]])
        edge = record_edge(record, arc, state)
        by_edge[edge].append((state, tables.state_tables(record)[edge]))

    grid = tables.refine(base_grid[0], base_grid[1],
                         [table for pairs in by_edge.values() for _, table in pairs])
    return _edge_groups(arc, sense, grid, by_edge)


def disable_groups(arc: dict, records: list[dict], base_grid: tuple) -> tuple[list[dict], dict]:
    """cell_rise (Z leaving 0) and cell_fall (Z leaving 1), flat along the load axis."""
    sense = _three_state_sense(arc)
    base_slews, base_loads = base_grid
    by_edge = {edge: [] for edge in EDGES}
    for state in arc["states"]:
        record = arc_record(records, arc, state, RECORD_KINDS[arc["timing_type"]])
        edge = record_edge(record, arc, state)
        table = _disable_table(record, arc, state, tables.midpoint_grid(base_loads))
        by_edge[edge].append((state, table))

    # The midpoint rule's centre test adds a load point wherever it adds a
    # slew point. A flat table is exact along the load axis, so the slews of
    # the rule are taken and the kit's loads kept.
    slews, _ = tables.refine(base_slews, base_loads,
                             [table for pairs in by_edge.values() for _, table in pairs])
    return _edge_groups(arc, sense, (slews, list(base_loads)), by_edge)


GROUP_BUILDERS = {
    "combinational":       pin_pair_groups,
    "three_state_enable":  enable_groups,
    "three_state_disable": disable_groups,
}


# ----------------------------------------------------------------------------
# Whole cell
# ----------------------------------------------------------------------------
def cell_model(analysis: dict, records: list[dict], corner: kit.Corner) -> tuple[dict, list[dict]]:
    cell = analysis["cell"]
    grid_source = kit.grid_liberty(corner.name)
    limit = read_kit_header(grid_source).default_max_transition

    pins = {}
    for pin in analysis["inputs"]:
        pins[pin] = {"direction": "input", **pin_capacitance(analysis, records, pin)}
    for output in analysis["outputs"]:
        pins[output] = {"direction": "output", "function": analysis["functions"][output]}
        if output in analysis.get("three_state", {}):
            pins[output]["three_state"] = analysis["three_state"][output]
            pins[output].update(output_capacitance(analysis, records, output))

    timing = []
    choices = []
    for arc in analysis["arcs"]:
        builder = GROUP_BUILDERS.get(arc["timing_type"])
        if builder is None:
            raise ModelError(f"{cell} {_arc_name(arc)}: no timing groups for this type")
        base_grid = kit_grid(cell, grid_source, arc["output"])
        try:
            groups, choice = builder(arc, records, base_grid)
        except ModelError as error:
            raise ModelError(f"{cell}: {error}") from None
        timing.extend(groups)
        for (sense, edge), owners in sorted(choice.items()):
            choices.append({"related_pin": arc["related_pin"], "output": arc["output"],
                            "timing_type": arc["timing_type"], "sense": sense, "edge": edge,
                            "states": owners})

    # output load limits
    for output in analysis["outputs"]:
        groups = [group for group in timing if group["output"] == output]
        try:
            pins[output]["max_capacitance"] = load_limit.max_capacitance(
                groups, limit, f"{cell} {output}")
        except load_limit.LoadLimitError as error:
            raise ModelError(str(error)) from None

    model = {
        "cell": cell,
        "area": cell_area(cell),
        "pg_pins": dict(analysis["pg_pins"]),
        "pins": pins,
        "timing": timing,
    }
    return model, choices
