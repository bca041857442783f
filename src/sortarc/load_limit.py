# ============================================================================
# load_limit.py  Output max_capacitance from written transition tables
# ============================================================================
from __future__ import annotations

from bisect import bisect_right

from sortarc import tables
from sortarc.tables import EDGES, TableError


class LoadLimitError(Exception):
    pass


# ----------------------------------------------------------------------------
# One table
# ----------------------------------------------------------------------------
def _limit_rows(slews: list[float], matrix: list[list[float]], limit: float, where: str):
    if not slews[0] <= limit <= slews[-1]:
        raise LoadLimitError(f"{where}: the {limit:g} ns limit lies outside the slew grid "
                             f"[{slews[0]:g}, {slews[-1]:g}] ns")
    rows = [(slew, row) for slew, row in zip(slews, matrix)
            if slew <= limit or tables.same(slew, limit)]
    if any(tables.same(slew, limit) for slew in slews):
        return rows

    # limit row between two grid slews
    i = bisect_right(slews, limit) - 1
    u = (limit - slews[i]) / (slews[i + 1] - slews[i])
    rows.append((limit, [(1 - u) * low + u * high
                         for low, high in zip(matrix[i], matrix[i + 1])]))
    return rows


def table_limit(index_1, index_2, values, limit: float, where: str) -> float:
    """Largest load at which the transition stays within the limit for every slew up to it.

    Bilinear interpolation is linear in slew between two rows, so no slew
    between them passes the limit at a smaller load than both rows do. The
    least over the grid rows and the limit row is therefore exact.
    """
    try:
        slews, loads, matrix = tables.checked_table(index_1, index_2, values)
    except TableError as error:
        raise LoadLimitError(f"{where}: {error}") from None

    least = loads[-1]
    for slew, row in _limit_rows(slews, matrix, limit, where):
        if row[0] > limit:
            raise LoadLimitError(
                f"{where}: transition {row[0]:.6g} ns at slew {slew:g} ns already passes "
                f"the {limit:g} ns limit at the first load {loads[0]:g} pF")
        for j in range(1, len(loads)):
            if row[j] > limit:
                share = (limit - row[j - 1]) / (row[j] - row[j - 1])
                least = min(least, loads[j - 1] + share * (loads[j] - loads[j - 1]))
                break
    return least


# ----------------------------------------------------------------------------
# One output
# ----------------------------------------------------------------------------
def group_name(group: dict) -> str:
    name = f"{group.get('related_pin')} to {group.get('output')} {group.get('timing_type')}"
    if group.get("when"):
        return f"{name} when {group['when']}"
    return f"{name} default {group.get('timing_sense')}"


def max_capacitance(groups: list[dict], limit: float, where: str) -> float:
    """Least table limit over every transition table of the groups of one output."""
    least = None
    for group in groups:
        name = f"{where} {group_name(group)}"
        for edge in EDGES:
            delay_key = f"cell_{edge}"
            transition_key = f"{edge}_transition"
            if group.get(transition_key) is None:
                # Disable groups carry delays alone, because the output leaves its rail
                # into a floating net and has no transition of its own.
                if group.get(delay_key) is not None \
                        and group.get("timing_type") != "three_state_disable":
                    raise LoadLimitError(f"{name}: {delay_key} without {transition_key}")
                continue
            value = table_limit(group.get("index_1", []), group.get("index_2", []),
                                group[transition_key], limit, f"{name} {transition_key}")
            least = value if least is None else min(least, value)

    if least is None:
        raise LoadLimitError(f"{where}: no transition table to take max_capacitance from")
    return least
