# ============================================================================
# tables.py  NLDM tables from arc records, grid refinement
# ============================================================================
from __future__ import annotations

import math
from bisect import bisect_right

EDGES = ("rise", "fall")
SENSES = ("positive_unate", "negative_unate")
INDEX_KEYS = ("index_1", "index_2")
VALUE_KEYS = ("delay", "transition", "values")
MATCH_REL = 1e-12


class TableError(Exception):
    pass


class SenseError(TableError):
    pass


# ----------------------------------------------------------------------------
# Grids
# ----------------------------------------------------------------------------
def _axis(values, name: str = "axis") -> list[float]:
    axis = [float(v) for v in values]
    if len(axis) < 2:
        raise TableError(f"{name} needs at least two points, has {len(axis)}")
    if any(not math.isfinite(v) for v in axis):
        raise TableError(f"{name} holds a non-finite value")
    if any(b <= a for a, b in zip(axis, axis[1:])):
        raise TableError(f"{name} is not strictly increasing: {axis}")
    return axis


def midpoint_grid(values) -> list[float]:
    axis = _axis(values)
    grid = [axis[0]]
    for low, high in zip(axis, axis[1:]):
        grid += [(low + high) / 2.0, high]
    return grid


def same(a: float, b: float) -> bool:
    return a == b or abs(a - b) <= MATCH_REL * max(abs(a), abs(b))


def _same_axis(a, b) -> bool:
    return len(a) == len(b) and all(same(x, y) for x, y in zip(a, b))


def grid_index(axis: list[float], value: float, name: str) -> int:
    for k, point in enumerate(axis):
        if same(point, value):
            return k
    raise TableError(f"{name} {value!r} is not a grid point of {axis}")


# ----------------------------------------------------------------------------
# Interpolation
# ----------------------------------------------------------------------------
def _interval(axis: list[float], value: float, name: str) -> int:
    if not axis[0] <= value <= axis[-1]:
        raise TableError(f"{name} {value!r} lies outside the grid [{axis[0]}, {axis[-1]}]")
    return min(bisect_right(axis, value) - 1, len(axis) - 2)


def _matrix(values, rows: int, columns: int, name: str = "values") -> list[list[float]]:
    matrix = [[float(v) for v in row] for row in values]
    if len(matrix) != rows or any(len(row) != columns for row in matrix):
        raise TableError(f"{name} is not {rows}x{columns}")
    if any(not math.isfinite(v) for row in matrix for v in row):
        raise TableError(f"{name} holds a non-finite value")
    return matrix


def checked_table(index_1, index_2, values, name: str = "values"):
    """Slew axis, load axis and value rows of a table, each checked."""
    slews = _axis(index_1, "index_1")
    loads = _axis(index_2, "index_2")
    return slews, loads, _matrix(values, len(slews), len(loads), name)


def interpolate(index_1, index_2, values, x: float, y: float) -> float:
    slews, loads, table = checked_table(index_1, index_2, values)
    i = _interval(slews, x, "slew")
    j = _interval(loads, y, "load")

    u = (x - slews[i]) / (slews[i + 1] - slews[i])
    v = (y - loads[j]) / (loads[j + 1] - loads[j])
    return ((1 - u) * (1 - v) * table[i][j]
            + u * (1 - v) * table[i + 1][j]
            + (1 - u) * v * table[i][j + 1]
            + u * v * table[i + 1][j + 1])


# ----------------------------------------------------------------------------
# Tables from arc records
# ----------------------------------------------------------------------------
def _points(record: dict) -> list[dict]:
    points = record.get("points")
    if not points:
        raise TableError(f"record {_label(record)} has no points")
    return points


def _label(record: dict) -> str:
    side = " ".join(f"{pin}={value}" for pin, value in sorted(record.get("side", {}).items()))
    return (f"{record.get('cell', '?')} {record.get('related_pin', '?')}->"
            f"{record.get('output', '?')} [{side or 'no side inputs'}]")


def state_tables(record: dict) -> dict:
    points = _points(record)
    try:
        slews = sorted({float(p["slew"]) for p in points})
        loads = sorted({float(p["load"]) for p in points})
    except (KeyError, TypeError, ValueError) as error:
        raise TableError(f"record {_label(record)} has a point without slew or load") from error

    cells: dict[str, dict[tuple[int, int], tuple[float, float]]] = {}
    for point in points:
        edge = point.get("out_edge")
        if edge not in EDGES:
            raise TableError(f"record {_label(record)}: out_edge {edge!r}")
        key = (slews.index(float(point["slew"])), loads.index(float(point["load"])))
        found = cells.setdefault(edge, {})
        if key in found:
            raise TableError(f"record {_label(record)}: {edge} point at slew "
                             f"{point['slew']} load {point['load']} appears twice")
        try:
            found[key] = (float(point["delay"]), float(point["transition"]))
        except (KeyError, TypeError, ValueError) as error:
            raise TableError(f"record {_label(record)}: point at slew {point['slew']} "
                             f"load {point['load']} lacks delay or transition") from error

    tables = {}
    for edge in EDGES:
        if edge not in cells:
            continue
        delay = []
        transition = []
        for i, slew in enumerate(slews):
            delay_row, transition_row = [], []
            for j, load in enumerate(loads):
                if (i, j) not in cells[edge]:
                    raise TableError(f"record {_label(record)}: no {edge} point at slew "
                                     f"{slew} load {load}")
                measured_delay, measured_transition = cells[edge][(i, j)]
                delay_row.append(measured_delay)
                transition_row.append(measured_transition)
            delay.append(delay_row)
            transition.append(transition_row)
        tables[edge] = {"index_1": list(slews), "index_2": list(loads),
                        "delay": delay, "transition": transition}
    return tables


# ----------------------------------------------------------------------------
# Grid refinement
# ----------------------------------------------------------------------------
def _fine_matrices(table, rows: list[float], columns: list[float]) -> list[list[list[float]]]:
    if isinstance(table, dict):
        if not (_same_axis(_axis(table.get("index_1", []), "index_1"), rows)
                and _same_axis(_axis(table.get("index_2", []), "index_2"), columns)):
            raise TableError("table is not sampled on the midpoint grid")
        keys = [key for key in VALUE_KEYS if key in table]
        if not keys:
            raise TableError("table holds no delay, transition or values")
        return [_matrix(table[key], len(rows), len(columns), key) for key in keys]
    return [_matrix(table, len(rows), len(columns))]


def _misses(simulated: float, linear: float, rel: float, abs_ns: float) -> bool:
    return abs(linear - simulated) > max(rel * abs(simulated), abs_ns)


def refine(base_slews, base_loads, tables_list, rel: float = 0.02,
           abs_ns: float = 0.001) -> tuple[list[float], list[float]]:
    slews = _axis(base_slews, "base slews")
    loads = _axis(base_loads, "base loads")
    fine_slews = midpoint_grid(slews)
    fine_loads = midpoint_grid(loads)
    if not tables_list:
        raise TableError("refine needs at least one table")

    matrices = []
    for table in tables_list:
        matrices += _fine_matrices(table, fine_slews, fine_loads)

    add_slew = set()
    add_load = set()
    for m in matrices:
        for i in range(len(slews) - 1):
            for j in range(len(loads)):
                linear = (m[2 * i][2 * j] + m[2 * i + 2][2 * j]) / 2.0
                if _misses(m[2 * i + 1][2 * j], linear, rel, abs_ns):
                    add_slew.add(i)
        for i in range(len(slews)):
            for j in range(len(loads) - 1):
                linear = (m[2 * i][2 * j] + m[2 * i][2 * j + 2]) / 2.0
                if _misses(m[2 * i][2 * j + 1], linear, rel, abs_ns):
                    add_load.add(j)
        for i in range(len(slews) - 1):
            for j in range(len(loads) - 1):
                corners = (m[2 * i][2 * j] + m[2 * i + 2][2 * j]
                           + m[2 * i][2 * j + 2] + m[2 * i + 2][2 * j + 2])
                if _misses(m[2 * i + 1][2 * j + 1], corners / 4.0, rel, abs_ns):
                    add_slew.add(i)
                    add_load.add(j)

    refined_slews = sorted(slews + [fine_slews[2 * i + 1] for i in add_slew])
    refined_loads = sorted(loads + [fine_loads[2 * j + 1] for j in add_load])
    return refined_slews, refined_loads


def subset(table: dict, slews, loads) -> dict:
    rows_axis = _axis(table.get("index_1", []), "index_1")
    columns_axis = _axis(table.get("index_2", []), "index_2")
    rows = [grid_index(rows_axis, float(s), "slew") for s in slews]
    columns = [grid_index(columns_axis, float(c), "load") for c in loads]

    picked = {"index_1": [rows_axis[i] for i in rows],
              "index_2": [columns_axis[j] for j in columns]}
    for key, value in table.items():
        if key in INDEX_KEYS:
            continue
        if isinstance(value, (list, tuple)):
            matrix = _matrix(value, len(rows_axis), len(columns_axis), key)
            picked[key] = [[matrix[i][j] for j in columns] for i in rows]
        else:
            picked[key] = value
    return picked


# ----------------------------------------------------------------------------
# Sense and worst state
# ----------------------------------------------------------------------------
def confirm_sense(record: dict, sense: str) -> None:
    if sense not in SENSES:
        raise SenseError(f"record {_label(record)}: sense {sense!r} cannot be confirmed")
    for point in _points(record):
        in_edge = point.get("in_edge")
        out_edge = point.get("out_edge")
        if in_edge not in EDGES or out_edge not in EDGES:
            raise SenseError(f"record {_label(record)}: point edges {in_edge!r}/{out_edge!r}")
        same = in_edge == out_edge
        if same != (sense == "positive_unate"):
            raise SenseError(
                f"{_label(record)}: {sense} but input {in_edge} gave output {out_edge} "
                f"at slew {point.get('slew')} load {point.get('load')}")


def slowest_envelope(candidates: list[dict]) -> tuple[dict, list[list[int]]]:
    """At every grid point, the delay and transition of the slowest candidate.

    Each candidate is one state's table for one output edge. Returns the
    table and, per point, the index of the candidate it came from; equal
    delays go to the lower index. Candidates without a transition (the
    three-state disable delays) give an envelope of delays alone.
    """
    if not candidates:
        raise TableError("no candidate states to pick from")
    first = candidates[0]
    for k, table in enumerate(candidates[1:], start=1):
        if not (_same_axis(table["index_1"], first["index_1"])
                and _same_axis(table["index_2"], first["index_2"])):
            raise TableError(f"candidate {k} has a different grid from candidate 0")
    carried = [key for key in ("delay", "transition") if key in first]
    if "delay" not in carried:
        raise TableError("candidate 0 holds no delay table")
    for k, table in enumerate(candidates[1:], start=1):
        if [key for key in ("delay", "transition") if key in table] != carried:
            raise TableError(f"candidate {k} does not hold the tables of candidate 0 "
                             f"({', '.join(carried)})")

    rows = len(first["index_1"])
    columns = len(first["index_2"])
    matrices = {key: [_matrix(table[key], rows, columns, key) for table in candidates]
                for key in carried}
    delays = matrices["delay"]

    envelope = {"index_1": list(first["index_1"]), "index_2": list(first["index_2"])}
    envelope.update({key: [] for key in carried})
    owners = []
    for i in range(rows):
        owner_row = []
        for j in range(columns):
            worst = 0
            for k in range(1, len(candidates)):
                if delays[k][i][j] > delays[worst][i][j]:
                    worst = k
            owner_row.append(worst)
        owners.append(owner_row)
        for key in carried:
            envelope[key].append([matrices[key][worst][i][j]
                                  for j, worst in enumerate(owner_row)])
    return envelope, owners
