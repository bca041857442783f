# ============================================================================
# load_limit.py  Output max_capacitance from written transition tables
# ============================================================================
from __future__ import annotations

from bisect import bisect_right
from dataclasses import dataclass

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


def table_point(index_1, index_2, values, limit: float, where: str) -> tuple[float, float]:
    """Largest load at which the transition stays within the limit for every slew
    up to it, and the slew row that sets it.

    Bilinear interpolation is linear in slew between two rows, so no slew
    between them passes the limit at a smaller load than both rows do. The
    least over the grid rows and the limit row is therefore exact. Of equal
    rows the first, at the lower slew, is kept. Where no row reaches the limit,
    the row with the largest transition at the last load is the one returned.
    """
    return _table_point(index_1, index_2, values, limit, where)[:2]


def _table_point(index_1, index_2, values, limit: float, where: str):
    """As table_point, with the transition of the returned row at the returned load."""
    try:
        slews, loads, matrix = tables.checked_table(index_1, index_2, values)
    except TableError as error:
        raise LoadLimitError(f"{where}: {error}") from None

    rows = _limit_rows(slews, matrix, limit, where)
    least, limiting_slew = loads[-1], None
    for slew, row in rows:
        if row[0] > limit:
            raise LoadLimitError(
                f"{where}: transition {row[0]:.6g} ns at slew {slew:g} ns already passes "
                f"the {limit:g} ns limit at the first load {loads[0]:g} pF")
        for j in range(1, len(loads)):
            if row[j] > limit:
                share = (limit - row[j - 1]) / (row[j] - row[j - 1])
                load = loads[j - 1] + share * (loads[j] - loads[j - 1])
                if limiting_slew is None or load < least:
                    least, limiting_slew = load, slew
                break

    if limiting_slew is not None:
        return least, limiting_slew, limit

    # no row reaches the limit, so the last load holds, and the row nearest the limit there
    worst_slew, worst_row = rows[0]
    for slew, row in rows[1:]:
        if row[-1] > worst_row[-1]:
            worst_slew, worst_row = slew, row
    return least, worst_slew, worst_row[-1]


def table_limit(index_1, index_2, values, limit: float, where: str) -> float:
    """Largest load at which the transition stays within the limit for every slew up to it."""
    return table_point(index_1, index_2, values, limit, where)[0]


# ----------------------------------------------------------------------------
# One output
# ----------------------------------------------------------------------------
def group_name(group: dict) -> str:
    name = f"{group.get('related_pin')} to {group.get('output')} {group.get('timing_type')}"
    if group.get("when"):
        return f"{name} when {group['when']}"
    return f"{name} default {group.get('timing_sense')}"


@dataclass
class LimitPoint:
    group: dict
    edge: str
    slew: float
    load: float
    transition: float


def limiting_point(groups: list[dict], limit: float, where: str) -> LimitPoint:
    """The group, output edge and slew row at which the least table limit of one
    output is reached, with the transition there. Of equal limits the one with the
    larger transition is kept, and of equal transitions the first group and edge."""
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
            load, slew, transition = _table_point(
                group.get("index_1", []), group.get("index_2", []), group[transition_key],
                limit, f"{name} {transition_key}")

            # Tables that never reach the limit tie at their last load, and the one
            # with the largest transition there is the point worth simulating.
            if least is None or load < least.load \
                    or (load == least.load and transition > least.transition):
                least = LimitPoint(group, edge, slew, load, transition)

    if least is None:
        raise LoadLimitError(f"{where}: no transition table to take max_capacitance from")
    return least


def max_capacitance(groups: list[dict], limit: float, where: str) -> float:
    """Least table limit over every transition table of the groups of one output."""
    return limiting_point(groups, limit, where).load
