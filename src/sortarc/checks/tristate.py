# ============================================================================
# tristate.py  Three-state states and deck pieces for the checks
# ============================================================================
from __future__ import annotations

from dataclasses import dataclass

from sortarc.checks.harness import CheckError, state_text
from sortarc.spice.decks import spice_number

SUPPLY_NODES = {"VPWR": "vpwr", "VPB": "vpwr", "VGND": "0", "VNB": "0"}
TABLES = {0: "cell_rise", 1: "cell_fall"}
SENSE_EDGES = {"positive_unate": "rise", "negative_unate": "fall"}


class TristateError(CheckError):
    pass


# ----------------------------------------------------------------------------
# Analysis states
# ----------------------------------------------------------------------------
def folder_name(levels: dict) -> str:
    return "_".join(f"{pin}{level}" for pin, level in sorted(levels.items())) or "none"


def _vector(inputs: list[str], levels: dict) -> int:
    return sum(levels[pin] << index for index, pin in enumerate(inputs))


def three_state_outputs(analysis: dict) -> list[str]:
    outputs = [pin for pin in analysis["outputs"] if analysis["three_state"].get(pin)]
    if not outputs:
        raise TristateError(f"{analysis['cell']} has no three-state output")
    return outputs


def floating_states(analysis: dict, output: str) -> list[dict]:
    """Every input vector that leaves `output` floating, as {pin: level}."""
    inputs = analysis["inputs"]
    table = analysis["truth"][output]
    states = [{pin: (vector >> index) & 1 for index, pin in enumerate(inputs)}
              for vector in range(1 << len(inputs)) if table[vector] == "Z"]
    if not states:
        raise TristateError(f"{analysis['cell']} {output} floats at no input vector")
    return states


@dataclass
class DisableState:
    output: str
    enable_pin: str
    side: dict
    edge: str
    driven: int
    when: str

    @property
    def table(self) -> str:
        return TABLES[self.driven]

    @property
    def label(self) -> str:
        return state_text(self.side)


def disable_states(analysis: dict, output: str) -> list[DisableState]:
    """The disable states of `output`, each with the enable edge that turns the
    driver off and the level that the output leaves, taken from the truth table."""
    cell = analysis["cell"]
    arcs = [arc for arc in analysis["arcs"]
            if arc["output"] == output and arc["timing_type"] == "three_state_disable"]
    if len(arcs) != 1:
        raise TristateError(f"{cell} {output} has {len(arcs)} three_state_disable arcs, not one")
    arc = arcs[0]
    pin = arc["related_pin"]
    inputs = analysis["inputs"]
    table = analysis["truth"][output]

    states = []
    for state in arc["states"]:
        side = dict(state["side"])
        where = f"{cell} {pin}->{output} at {state_text(side) or 'no side input'}"
        if pin in side or sorted([pin, *side]) != sorted(inputs):
            raise TristateError(f"{where}: the side inputs and {pin} are not the cell inputs")
        levels = {level: table[_vector(inputs, {**side, pin: level})] for level in (0, 1)}
        off = [level for level, value in levels.items() if value == "Z"]
        on = [level for level, value in levels.items() if value in "01"]
        if len(off) != 1 or len(on) != 1:
            raise TristateError(f"{where}: {output} is {levels[0]} and {levels[1]} with {pin} "
                                f"at 0 and 1, not driven at one level and floating at the other")
        edge = "rise" if off[0] == 1 else "fall"
        if SENSE_EDGES.get(state["sense"]) != edge:
            raise TristateError(f"{where}: the truth table disables on a {edge} of {pin}, "
                                f"but the state's sense is {state['sense']}")
        states.append(DisableState(output, pin, side, edge, int(levels[on[0]]),
                                   state.get("when") or ""))

    for name in TABLES.values():
        owners = [state.label for state in states if state.table == name]
        if len(owners) != 1:
            raise TristateError(f"{cell} {pin}->{output}: {len(owners)} disable states "
                                f"({', '.join(owners) or 'none'}) give {name}, not one")
    return states


# ----------------------------------------------------------------------------
# Deck pieces
# ----------------------------------------------------------------------------
def node(pin: str) -> str:
    return pin.lower()


def port_nodes(ports: list[str], signals) -> str:
    nodes = []
    for port in ports:
        if port in SUPPLY_NODES:
            nodes.append(SUPPLY_NODES[port])
        elif port in signals:
            nodes.append(node(port))
        else:
            raise TristateError(f"port {port} is neither a supply nor a pin of the deck")
    return " ".join(nodes)


def input_source(pin: str) -> str:
    return f"vin_{node(pin)}"


def input_sources(levels: dict, vdd: float) -> str:
    lines = [f"{input_source(pin)} {node(pin)} 0 {spice_number(vdd * level)}"
             for pin, level in sorted(levels.items())]
    return "\n".join(lines) if lines else "* none"
