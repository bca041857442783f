# ============================================================================
# report.py  Per-arc state ranks under the lumped load
# ============================================================================
from __future__ import annotations

from sortarc import kit, tables
from sortarc.model import arc_record
from sortarc.tables import EDGES

TIE_PCT = 5.0
TIE_PS = 2.0

EXTRAPOLATED = ("Extrapolated: {temp:g} C lies beyond the temperature range of the device "
                "models, so every figure at this corner is extrapolated.")


class ReportError(Exception):
    pass


# ----------------------------------------------------------------------------
# Ranking
# ----------------------------------------------------------------------------
def tied(slower: float, faster: float) -> bool:
    """Two delays (ns) within 5% or 2 ps, whichever is larger."""
    margin = max(TIE_PCT / 100 * abs(slower), TIE_PS / 1000)
    return abs(slower - faster) <= margin


def lumped_delays(table: dict, slews: list[float], load: float) -> list[float]:
    return [tables.interpolate(table["index_1"], table["index_2"], table["delay"], slew, load)
            for slew in slews]


def rank_states(delays: list[list[float]]) -> list[int]:
    """Rank (1 = slowest) by the mean delay; a state tied with the one above shares its rank."""
    if not delays:
        raise ReportError("no state to rank")
    means = [sum(row) / len(row) for row in delays]
    order = sorted(range(len(means)), key=lambda index: (-means[index], index))
    ranks = [0] * len(means)
    rank = 0
    previous = None
    for position, index in enumerate(order):
        if previous is None or not tied(means[previous], means[index]):
            rank = position + 1
        ranks[index] = rank
        previous = index
    return ranks


# ----------------------------------------------------------------------------
# Markdown
# ----------------------------------------------------------------------------
def _default_mark(owners: list[dict], side: dict) -> str:
    total = sum(owner["points"] for owner in owners)
    for owner in owners:
        if owner["side"] == side:
            if owner["points"] == total:
                return " (default)"
            return f" (default at {owner['points']} of {total} points)"
    return ""


def arc_section(analysis: dict, arc: dict, records: list[dict], base_grid: tuple,
                choices: list[dict]) -> list[str]:
    base_slews, base_loads = base_grid
    slews = [base_slews[0], base_slews[len(base_slews) // 2], base_slews[-1]]
    load = base_loads[-1]

    measured = [tables.state_tables(arc_record(records, arc, state)) for state in arc["states"]]
    lines = [f"### {arc['related_pin']} to {arc['output']}", "",
             f"Slews {slews[0] * 1000:.4g}, {slews[1] * 1000:.4g} and {slews[2] * 1000:.4g} ps, "
             f"load {load * 1000:.4g} fF.", "",
             "| State | Sense | Rise delays (ps) | Rise rank | Fall delays (ps) | Fall rank |",
             "|---|---|---|---|---|---|"]

    columns = {}
    for edge in EDGES:
        delays = [lumped_delays(table[edge], slews, load) for table in measured]
        columns[edge] = (delays, rank_states(delays))

    defaults = {(choice["edge"], choice["sense"]): choice["states"] for choice in choices
                if choice["related_pin"] == arc["related_pin"]
                and choice["output"] == arc["output"]}

    for index, state in enumerate(arc["states"]):
        cells = [state["when"] or "(none)", state["sense"]]
        for edge in EDGES:
            delays, ranks = columns[edge]
            mark = _default_mark(defaults.get((edge, state["sense"]), []), state["side"])
            cells.append(" / ".join(f"{value * 1000:.1f}" for value in delays[index]))
            cells.append(f"{ranks[index]}{mark}")
        lines.append("| " + " | ".join(cells) + " |")
    lines.append("")
    return lines


def corner_report(corner: kit.Corner, cells: list[tuple[dict, list[dict], dict, list[dict]]],
                  run: str) -> str:
    lines = [f"# Arc states at {corner.name}", "",
             f"Model section {corner.section}, {corner.vdd:g} V, {corner.temp:g} C. "
             f"Made by `sortarc report` from the records of `{run}`. "
             "Each state's delays are read from its own tables at the first, middle and last "
             "slew of the kit grid and at its last load. Rank 1 is the slowest state by the mean "
             f"of the three, and states within {TIE_PCT:g}% or {TIE_PS:g} ps share a rank. "
             "At every grid point the default arc of each sense and edge takes the tables of "
             "the state that is slowest there, and each state that it draws on is marked. "
             "States are ranked under the lumped load only, because the pi ranking is not "
             "built yet.", ""]
    if corner.extrapolated:
        lines += [EXTRAPOLATED.format(temp=corner.temp), ""]
    for analysis, records, grids, choices in cells:
        lines += [f"## {analysis['cell']}", ""]
        for arc in analysis["arcs"]:
            lines += arc_section(analysis, arc, records, grids[arc["output"]], choices)
    return "\n".join(lines).rstrip() + "\n"
