# ============================================================================
# decks.py  Deck templates and helpers shared by the jobs
# ============================================================================
from __future__ import annotations

import string
from pathlib import Path

from sortarc.kit import Corner
from sortarc.spice import measure, models
from sortarc.spice.measure import MeasureError

DECK_DIR = Path(__file__).resolve().parents[3] / "decks"

# ----------------------------------------------------------------------------
# Simulation settings (ns, pF)
# ----------------------------------------------------------------------------
PRINT_STEP     = 0.020
CHECK_STEP     = 0.010
INPUT_DELAY    = 0.050
WINDOW_BASE    = 0.30
WINDOW_PER_PF  = 30.0
MAX_DOUBLINGS  = 4
CHECK_RELATIVE = 0.01
CHECK_ABSOLUTE = 0.0005
HOLD_TIME      = 1.0e9

NS = 1e-9
PF = 1e-12

SUPPLY_NODES = {"VPWR": "vpwr", "VPB": "vpwr", "VGND": "0", "VNB": "0"}


class DeckError(Exception):
    pass


# ----------------------------------------------------------------------------
# Templates
# ----------------------------------------------------------------------------
def render(name: str, values: dict, folder: Path = DECK_DIR) -> str:
    path = Path(folder) / f"{name}.sp"
    if not path.is_file():
        raise DeckError(f"deck template missing: {path}")
    template = string.Template(path.read_text())
    if not template.is_valid():
        raise DeckError(f"deck template {path} has a malformed placeholder")
    wanted = set(template.get_identifiers())
    missing = sorted(wanted - set(values))
    unused = sorted(set(values) - wanted)
    if missing:
        raise DeckError(f"deck {name}: no value for {', '.join(missing)}")
    if unused:
        raise DeckError(f"deck {name}: template has no place for {', '.join(unused)}")
    return template.substitute({key: str(value) for key, value in values.items()})


def spice_number(value: float) -> str:
    return f"{value:.9g}"


def node(pin: str) -> str:
    return pin.lower()


def port_list(ports: list[str], signals: set[str]) -> str:
    nodes = []
    for port in ports:
        if port in SUPPLY_NODES:
            nodes.append(SUPPLY_NODES[port])
        elif port in signals:
            nodes.append(node(port))
        else:
            raise DeckError(f"port {port} is neither a supply nor a known pin")
    return " ".join(nodes)


def side_sources(side: dict[str, int], vdd: float) -> str:
    lines = []
    for pin, bit in sorted(side.items()):
        if bit not in (0, 1):
            raise DeckError(f"side input {pin} must be 0 or 1, not {bit!r}")
        lines.append(f"vside_{node(pin)} {node(pin)} 0 {spice_number(vdd * bit)}")
    return "\n".join(lines) if lines else "* none"


def check_pins(ports: list[str], driven: list[str], side: dict, outputs: list[str]) -> None:
    signals = [port for port in ports if port not in SUPPLY_NODES]
    expected = set(driven) | set(side) | set(outputs)
    if set(signals) != expected or len(signals) != len(expected):
        raise DeckError(f"pins {sorted(expected)} do not match the signal ports {signals}")


def pulse(edge: str, vdd: float, ramp: float) -> dict:
    if edge not in measure.EDGES:
        raise DeckError(f"edge must be rise or fall, not {edge!r}")
    start, end = (0.0, vdd) if edge == "rise" else (vdd, 0.0)
    return {
        "start_level": spice_number(start),
        "end_level":   spice_number(end),
        "input_delay": spice_number(INPUT_DELAY * NS),
        "ramp":        spice_number(ramp * NS),
        "width":       spice_number(HOLD_TIME * NS),
        "period":      spice_number(2 * HOLD_TIME * NS),
    }


def pulse_numbers(edge: str, vdd: float, ramp: float, held: int | None = None) -> list[str]:
    """The seven numbers of the pulse of `pulse`. With `held` (0 or 1) both
    levels are that rail, and the corners stay where the edge has its own."""
    values = pulse(edge, vdd, ramp)
    if held is not None:
        if held not in (0, 1):
            raise DeckError(f"held level must be 0 or 1, not {held!r}")
        values["start_level"] = values["end_level"] = spice_number(vdd * held)
    order = ("start_level", "end_level", "input_delay", "ramp", "ramp", "width", "period")
    return [values[key] for key in order]


def pulse_vector(edge: str, vdd: float, ramp: float) -> str:
    return "[ " + " ".join(pulse_numbers(edge, vdd, ramp)) + " ]"


def common_values(cell: str, corner: Corner, netlist: Path) -> dict:
    return {
        "cell":          cell,
        "models":        "\n".join(models.cell_model_lines(corner.section, cell, netlist)),
        "netlist":       Path(netlist).resolve(),
        "temp":          spice_number(corner.temp),
        "vdd":           spice_number(corner.vdd),
    }


# ----------------------------------------------------------------------------
# Sources that a job sets per point
# ----------------------------------------------------------------------------
class Bench:
    """The sources that a job alters in the loaded deck.

    A job's own deck drives its related pin from `vin` and loads its output
    with `cload`, its side inputs being DC sources. A deck shared by several
    states of a cell gives every input pin a pulse source of its own
    (`vin_<pin>`), and the pulse of a side input stays at its level.
    """

    def __init__(self, inputs: list[str] | None = None):
        self.inputs = None if inputs is None else sorted(inputs)

    def pulses(self, related_pin: str, side: dict[str, int], edge: str, vdd: float,
               ramp: float) -> dict[str, list[str]]:
        """Pulse numbers of each input source, by source name."""
        if self.inputs is None:
            return {"vin": pulse_numbers(edge, vdd, ramp)}
        if related_pin in side or set(self.inputs) != {related_pin, *side}:
            raise DeckError(f"related pin {related_pin} and side inputs "
                            f"{', '.join(sorted(side)) or 'none'} are not the deck's inputs "
                            f"{', '.join(self.inputs)}")
        return {input_source(pin): pulse_numbers(edge, vdd, ramp,
                                                 None if pin == related_pin else side[pin])
                for pin in self.inputs}

    def drive(self, session, related_pin: str, side: dict[str, int], edge: str, vdd: float,
              ramp: float) -> None:
        for source, numbers in self.pulses(related_pin, side, edge, vdd, ramp).items():
            session.alter(f"@{source}[pulse]", "[ " + " ".join(numbers) + " ]")

    def load(self, session, value: float) -> None:
        session.alter("cload", spice_number(value * PF))

    def source_lines(self, related_pin: str, side: dict[str, int], edge: str, vdd: float,
                     ramp: float) -> str:
        """The input sources of a shared deck, set at one point."""
        pulses = self.pulses(related_pin, side, edge, vdd, ramp)
        return "\n".join(f"{input_source(pin)} {node(pin)} 0 "
                         f"pulse({' '.join(pulses[input_source(pin)])})"
                         for pin in self.inputs)


OWN_DECK = Bench()


def input_source(pin: str) -> str:
    return f"vin_{node(pin)}"


# ----------------------------------------------------------------------------
# Point decks for batch ngspice
# ----------------------------------------------------------------------------
def meas_lines(thresholds, vdd: float, input_node: str, in_edge: str, target: str,
               out_edge: str, prefix: str = "") -> list[str]:
    """`.meas` lines of delay, slew time and transition at one node, by the
    library's thresholds."""
    in_level = vdd * (thresholds.input_rise if in_edge == "rise" else thresholds.input_fall)
    out_level = vdd * (thresholds.output_rise if out_edge == "rise" else thresholds.output_fall)
    if out_edge == "rise":
        first, second = thresholds.slew_lower_rise * vdd, thresholds.slew_upper_rise * vdd
    else:
        first, second = thresholds.slew_upper_fall * vdd, thresholds.slew_lower_fall * vdd
    return [
        f".meas tran {prefix}delay trig v({input_node}) val={spice_number(in_level)} "
        f"{in_edge}=1 targ v({target}) val={spice_number(out_level)} {out_edge}=last",
        f".meas tran {prefix}slew_time trig v({target}) val={spice_number(first)} "
        f"{out_edge}=last targ v({target}) val={spice_number(second)} {out_edge}=last",
        f".meas tran {prefix}transition "
        f"param='{prefix}slew_time/{spice_number(thresholds.slew_derate)}'",
    ]


def with_analysis(deck: str, analysis: list[str], label: str) -> str:
    """The rendered deck with analysis lines placed before its `.end`."""
    lines = deck.splitlines()
    if not lines or lines[-1].strip().lower() != ".end":
        raise DeckError(f"{label}: rendered deck does not end with .end")
    return "\n".join(lines[:-1] + analysis + [".end"]) + "\n"


def default_max_step(step: float, stop: float) -> float:
    return min(step, stop / 50.0)


def check_step(delay: float, delay_half_step: float) -> None:
    moved = abs(delay_half_step - delay)
    bound = max(CHECK_RELATIVE * abs(delay), CHECK_ABSOLUTE)
    if not moved <= bound:
        raise MeasureError(f"delay moves {moved * 1e3:.3f} ps with the step halved "
                           f"(bound {bound * 1e3:.3f} ps)")


# ----------------------------------------------------------------------------
# Settling transient
# ----------------------------------------------------------------------------
def settle_run(session, stop: float, input_pin: str, outputs: list[str], vdd: float,
               label: str, must_switch: bool = True, step: float = PRINT_STEP,
               max_step: float | None = None, start_level: int | None = None,
               finals: dict[str, int] | None = None, quiet_after: float = 0.0) -> dict:
    """Run `tran`, doubling TSTOP until every output rests within 1% of VDD of a rail.

    With `must_switch` the rail must be the one opposite the output's starting level.
    With `start_level` every output must start at that rail (0 or 1), as an
    initial condition in the deck sets it. Once the final rail of each output is
    known, from `start_level` or from `finals` (what an earlier run of the same
    edge returned), a breakpoint ends the transient as soon as every output lies
    within 1% of VDD of its final rail after `quiet_after`, the end of the input
    ramp. Waveform times are returned in ns.
    """
    if start_level not in (None, 0, 1):
        raise MeasureError(f"{label}: start level must be 0 or 1, not {start_level!r}")
    if must_switch and finals is None and start_level is not None:
        finals = {name: 1 - start_level for name in outputs}
    if finals is not None and (set(finals) != set(outputs)
                               or any(rail not in (0, 1) for rail in finals.values())):
        raise MeasureError(f"{label}: final rails {finals} do not name each output once "
                           f"with 0 or 1")
    early = must_switch and finals is not None

    for doublings in range(MAX_DOUBLINGS + 1):
        if doublings:
            stop *= 2
        session.clear_stops()
        if early:
            session.stop_when(stop_condition(finals, vdd, quiet_after, stop - step / 2))
        session.tran(step * NS, stop * NS, None if max_step is None else max_step * NS)
        time = session.vector("time") / NS
        waves = {name: session.vector(f"v({node(name)})") for name in outputs}

        done = True
        ended = {}
        for name, values in waves.items():
            start = measure.rail(values[0], vdd)
            if start is None:
                raise MeasureError(f"{label}: output {name} starts at {values[0]:.4g} V, "
                                   f"not at a rail")
            if start_level is not None and start != start_level:
                raise MeasureError(f"{label}: output {name} starts at {values[0]:.4g} V, "
                                   f"not at the {vdd * start_level:.4g} V rail that its "
                                   f"initial condition sets")
            if early and start == finals[name]:
                raise MeasureError(f"{label}: output {name} starts at {values[0]:.4g} V, "
                                   f"the rail that an earlier run of this edge ended at")
            target = ("fall" if start else "rise") if must_switch else None
            done = done and measure.settled(values, vdd, target)
            ended[name] = measure.rail(values[-1], vdd)
        if done:
            session.clear_stops()
            return {"time": time, "input": session.vector(f"v({node(input_pin)})"),
                    "outputs": waves, "tstop": stop, "doublings": doublings,
                    "stopped": float(time[-1]), "finals": ended}

    session.clear_stops()
    swings = ", ".join(f"{name} {values[0]:.4g} V to {values[-1]:.4g} V"
                       for name, values in waves.items())
    stuck = must_switch and all(measure.rail(values[-1], vdd) == measure.rail(values[0], vdd)
                                for values in waves.values())
    problem = "output does not switch" if stuck else "output does not settle within 1% of its rail"
    raise MeasureError(f"{label}: {problem} after {MAX_DOUBLINGS} doublings "
                       f"(TSTOP {stop:.4g} ns, {swings})")


def stop_condition(finals: dict[str, int], vdd: float, after: float, before: float) -> str:
    """ngspice breakpoint: every output within 1% of VDD of its final rail,
    between `after` and `before` (ns).

    A condition met at the last time point leaves a pause request behind that
    stops the next transient at its first point, so `before` must lie short of
    TSTOP.
    """
    # A hair inside the band that `measure.rail` accepts, so that a sample on
    # its edge stops no transient that the settling check then refuses
    band = measure.SETTLE_FRACTION * vdd * (1 - 1e-6)
    parts = []
    for name, rail in sorted(finals.items()):
        level = vdd * rail
        parts.append(f"v({node(name)}) >= {spice_number(level - band)}")
        parts.append(f"v({node(name)}) <= {spice_number(level + band)}")
    parts.append(f"time > {spice_number(after * NS)}")
    parts.append(f"time < {spice_number(before * NS)}")
    return " when ".join(parts)
