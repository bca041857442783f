# ============================================================================
# decks.py  Deck templates, arc and pin capacitance drivers
# ============================================================================
from __future__ import annotations

import string
from dataclasses import asdict, dataclass, field
from pathlib import Path

from sortarc import kit
from sortarc.kit import Corner
from sortarc.spice import measure, models
from sortarc.spice.measure import MeasureError
from sortarc.thresholds import Thresholds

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


def _port_list(ports: list[str], signals: set[str]) -> str:
    nodes = []
    for port in ports:
        if port in SUPPLY_NODES:
            nodes.append(SUPPLY_NODES[port])
        elif port in signals:
            nodes.append(node(port))
        else:
            raise DeckError(f"port {port} is neither a supply nor a known pin")
    return " ".join(nodes)


def _side_sources(side: dict[str, int], vdd: float) -> str:
    lines = []
    for pin, bit in sorted(side.items()):
        if bit not in (0, 1):
            raise DeckError(f"side input {pin} must be 0 or 1, not {bit!r}")
        lines.append(f"vside_{node(pin)} {node(pin)} 0 {spice_number(vdd * bit)}")
    return "\n".join(lines) if lines else "* none"


def _check_pins(ports: list[str], driven: list[str], side: dict, outputs: list[str]) -> None:
    signals = [port for port in ports if port not in SUPPLY_NODES]
    expected = set(driven) | set(side) | set(outputs)
    if set(signals) != expected or len(signals) != len(expected):
        raise DeckError(f"pins {sorted(expected)} do not match the signal ports {signals}")


def _pulse(edge: str, vdd: float, ramp: float) -> dict:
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


def _pulse_vector(edge: str, vdd: float, ramp: float) -> str:
    values = _pulse(edge, vdd, ramp)
    order = ("start_level", "end_level", "input_delay", "ramp", "ramp", "width", "period")
    return "[ " + " ".join(values[key] for key in order) + " ]"


def _common(cell: str, corner: Corner, netlist: Path) -> dict:
    return {
        "cell":          cell,
        "models":        "\n".join(models.cell_model_lines(corner.section, cell, netlist)),
        "netlist":       Path(netlist).resolve(),
        "temp":          spice_number(corner.temp),
        "vdd":           spice_number(corner.vdd),
    }


def _default_max_step(step: float, stop: float) -> float:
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
               max_step: float | None = None) -> dict:
    """Run `tran`, doubling TSTOP until every output rests within 1% of VDD of a rail.

    With `must_switch` the rail must be the one opposite the output's starting level.
    Waveform times are returned in ns.
    """
    for doublings in range(MAX_DOUBLINGS + 1):
        if doublings:
            stop *= 2
        session.tran(step * NS, stop * NS, None if max_step is None else max_step * NS)
        time = session.vector("time") / NS
        waves = {name: session.vector(f"v({node(name)})") for name in outputs}

        done = True
        for name, values in waves.items():
            start = measure.rail(values[0], vdd)
            if start is None:
                raise MeasureError(f"{label}: output {name} starts at {values[0]:.4g} V, "
                                   f"not at a rail")
            target = ("fall" if start else "rise") if must_switch else None
            done = done and measure.settled(values, vdd, target)
        if done:
            return {"time": time, "input": session.vector(f"v({node(input_pin)})"),
                    "outputs": waves, "tstop": stop, "doublings": doublings}

    finals = ", ".join(f"{name} {values[0]:.4g} V to {values[-1]:.4g} V"
                       for name, values in waves.items())
    stuck = must_switch and all(measure.rail(values[-1], vdd) == measure.rail(values[0], vdd)
                                for values in waves.values())
    problem = "output does not switch" if stuck else "output does not settle within 1% of its rail"
    raise MeasureError(f"{label}: {problem} after {MAX_DOUBLINGS} doublings "
                       f"(TSTOP {stop:.4g} ns, {finals})")


# ----------------------------------------------------------------------------
# Arc job
# ----------------------------------------------------------------------------
@dataclass
class ArcJob:
    cell: str
    corner: Corner
    netlist: Path
    ports: list[str]
    related_pin: str
    output: str
    outputs: list[str]
    side: dict[str, int]
    slews: list[float]
    loads: list[float]
    thresholds: Thresholds
    kind: str = field(default="arc", init=False)

    def __post_init__(self):
        if self.output not in self.outputs:
            raise DeckError(f"output {self.output} is not among {self.outputs}")
        if not self.slews or not self.loads:
            raise DeckError("an arc job needs at least one slew and one load")
        if min(self.slews) <= 0 or min(self.loads) < 0:
            raise DeckError("slews must be positive and loads not negative")
        _check_pins(self.ports, [self.related_pin], self.side, self.outputs)

    def label(self) -> str:
        side = " ".join(f"{pin}={bit}" for pin, bit in sorted(self.side.items())) or "-"
        return (f"arc {kit.short_name(self.cell)} {self.related_pin}->{self.output} "
                f"side {side} {self.corner.name}")

    def check_point(self) -> tuple[float, float, str]:
        return self.slews[len(self.slews) // 2], self.loads[len(self.loads) // 2], "rise"

    def deck_text(self, slew: float | None = None, load: float | None = None,
                  edge: str = "rise") -> str:
        vdd = self.corner.vdd
        slew = self.slews[0] if slew is None else slew
        load = self.loads[0] if load is None else load
        signals = {self.related_pin, *self.side, *self.outputs}
        values = _common(self.cell, self.corner, self.netlist)
        values.update(_pulse(edge, vdd, self.thresholds.ramp_time(slew, edge)))
        values.update({
            "related_pin":  self.related_pin,
            "output":       self.output,
            "side_sources": _side_sources(self.side, vdd),
            "input_node":   node(self.related_pin),
            "output_node":  node(self.output),
            "ports":        _port_list(self.ports, signals),
            "load":         spice_number(load * PF),
        })
        return render("arc", values)

    def point_deck(self, point: dict) -> str:
        """The deck of one recorded point with `.tran` and `.meas`, for batch ngspice alone."""
        try:
            slew, load = float(point["slew"]), float(point["load"])
            in_edge, out_edge = point["in_edge"], point["out_edge"]
            stop = float(point["tstop"])
        except (KeyError, TypeError, ValueError) as exc:
            raise DeckError(f"{self.label()}: point lacks its slew, load, edges or "
                            f"window ({exc})") from None
        if in_edge not in measure.EDGES or out_edge not in measure.EDGES:
            raise DeckError(f"{self.label()}: edges {in_edge!r} and {out_edge!r} are not "
                            f"rise or fall")
        vdd = self.corner.vdd
        limits = self.thresholds
        in_level = vdd * (limits.input_rise if in_edge == "rise" else limits.input_fall)
        out_level = vdd * (limits.output_rise if out_edge == "rise" else limits.output_fall)
        if out_edge == "rise":
            first, second = limits.slew_lower_rise * vdd, limits.slew_upper_rise * vdd
        else:
            first, second = limits.slew_upper_fall * vdd, limits.slew_lower_fall * vdd
        pin, out = node(self.related_pin), node(self.output)
        analysis = [
            "",
            "* one point: slew %s ns, load %s pF, input %s" % (slew, load, in_edge),
            f".tran {spice_number(PRINT_STEP * NS)} {spice_number(stop * NS)}",
            f".meas tran delay trig v({pin}) val={spice_number(in_level)} {in_edge}=1 "
            f"targ v({out}) val={spice_number(out_level)} {out_edge}=last",
            f".meas tran slew_time trig v({out}) val={spice_number(first)} {out_edge}=last "
            f"targ v({out}) val={spice_number(second)} {out_edge}=last",
            f".meas tran transition param='slew_time/{spice_number(limits.slew_derate)}'",
        ]
        lines = self.deck_text(slew, load, in_edge).splitlines()
        if not lines or lines[-1].strip().lower() != ".end":
            raise DeckError(f"{self.label()}: rendered deck does not end with .end")
        return "\n".join(lines[:-1] + analysis + [".end"]) + "\n"

    def program(self) -> dict:
        slew, load, edge = self.check_point()
        return {
            "kind":        "arc",
            "slews":       list(self.slews),
            "loads":       list(self.loads),
            "edges":       ["rise", "fall"],
            "thresholds":  asdict(self.thresholds),
            "print_step":  PRINT_STEP,
            "step_check":  {"slew": slew, "load": load, "in_edge": edge, "step": CHECK_STEP},
        }

    def estimate(self, slew: float, load: float, edge: str) -> float:
        ramp = self.thresholds.ramp_time(slew, edge)
        return INPUT_DELAY + ramp + WINDOW_BASE + WINDOW_PER_PF * load

    def _point(self, session, slew: float, load: float, edge: str, stop: float | None = None,
               **step) -> dict:
        vdd = self.corner.vdd
        label = f"{self.label()} slew {slew} ns load {load} pF input {edge}"
        ramp = self.thresholds.ramp_time(slew, edge)
        session.alter("@vin[pulse]", _pulse_vector(edge, vdd, ramp))
        session.alter("cload", spice_number(load * PF))

        stop = stop or self.estimate(slew, load, edge)
        run = settle_run(session, stop, self.related_pin, [self.output], vdd, label, **step)
        output = run["outputs"][self.output]
        try:
            out_edge = measure.output_edge(output, vdd)
            delay = measure.delay(run["time"], run["input"], output, vdd, edge, out_edge,
                                  self.thresholds)
            transition = measure.transition(run["time"], output, vdd, out_edge, self.thresholds)
        except MeasureError as exc:
            raise MeasureError(f"{label}: {exc}") from None
        return {"slew": slew, "load": load, "in_edge": edge, "out_edge": out_edge,
                "delay": delay, "transition": transition, "tstop": run["tstop"],
                "doublings": run["doublings"]}

    def run(self, session) -> dict:
        # A window that had to double stays stretched for the later points of
        # that edge, because at a slow corner nearly every point would
        # otherwise run twice.
        stretch = {"rise": 1.0, "fall": 1.0}
        points = []
        for slew in self.slews:
            for load in self.loads:
                for edge in ("rise", "fall"):
                    stop = self.estimate(slew, load, edge) * stretch[edge]
                    point = self._point(session, slew, load, edge, stop=stop)
                    stretch[edge] *= 2 ** point["doublings"]
                    points.append(point)

        # step check
        slew, load, edge = self.check_point()
        base = next(point for point in points
                    if (point["slew"], point["load"], point["in_edge"]) == (slew, load, edge))
        half = _default_max_step(PRINT_STEP, base["tstop"]) / 2
        fine = self._point(session, slew, load, edge, stop=base["tstop"], step=CHECK_STEP,
                           max_step=half)
        try:
            check_step(base["delay"], fine["delay"])
        except MeasureError as exc:
            raise MeasureError(f"{self.label()} slew {slew} ns load {load} pF: {exc}") from None

        return {
            "kind":        "arc",
            "cell":        self.cell,
            "corner":      self.corner.name,
            "related_pin": self.related_pin,
            "output":      self.output,
            "side":        dict(self.side),
            "points":      points,
            "step_check":  {"slew": slew, "load": load, "in_edge": edge,
                            "delay": base["delay"], "delay_half_step": fine["delay"]},
        }


# ----------------------------------------------------------------------------
# Pin capacitance job
# ----------------------------------------------------------------------------
@dataclass
class PinCapJob:
    cell: str
    corner: Corner
    netlist: Path
    ports: list[str]
    pin: str
    side: dict[str, int]
    outputs: list[str]
    slew: float
    thresholds: Thresholds
    kind: str = field(default="pin_cap", init=False)

    def __post_init__(self):
        if self.slew <= 0:
            raise DeckError(f"slew {self.slew} ns is not positive")
        if not self.outputs:
            raise DeckError("a pin capacitance job needs the cell outputs")
        _check_pins(self.ports, [self.pin], self.side, self.outputs)

    def label(self) -> str:
        side = " ".join(f"{pin}={bit}" for pin, bit in sorted(self.side.items())) or "-"
        return f"pin_cap {kit.short_name(self.cell)} {self.pin} side {side} {self.corner.name}"

    def deck_text(self) -> str:
        vdd = self.corner.vdd
        signals = {self.pin, *self.side, *self.outputs}
        values = _common(self.cell, self.corner, self.netlist)
        values.update(_pulse("rise", vdd, self.thresholds.ramp_time(self.slew, "rise")))
        values.update({
            "pin":          self.pin,
            "side_sources": _side_sources(self.side, vdd),
            "pin_node":     node(self.pin),
            "ports":        _port_list(self.ports, signals),
        })
        return render("pin_cap", values)

    def program(self) -> dict:
        return {
            "kind":       "pin_cap",
            "slew":       self.slew,
            "edges":      ["rise", "fall"],
            "thresholds": asdict(self.thresholds),
            "print_step": PRINT_STEP,
        }

    def run(self, session) -> dict:
        vdd = self.corner.vdd
        result = {}
        for edge in ("rise", "fall"):
            label = f"{self.label()} input {edge}"
            ramp = self.thresholds.ramp_time(self.slew, edge)
            session.alter("@vpin[pulse]", _pulse_vector(edge, vdd, ramp))

            # An output may keep its level when this pin toggles
            stop = INPUT_DELAY + ramp + WINDOW_BASE
            run = settle_run(session, stop, self.pin, self.outputs, vdd, label,
                             must_switch=False)
            drawn = -session.vector("i(vpin)")
            swing = vdd if edge == "rise" else -vdd
            try:
                # ngspice may end a sample short of TSTOP by rounding
                farads = measure.capacitance(run["time"] * NS, drawn, INPUT_DELAY * NS,
                                             run["time"][-1] * NS, swing)
            except MeasureError as exc:
                raise MeasureError(f"{label}: {exc}") from None
            result[f"{edge}_capacitance"] = farads / PF

        return {
            "kind":             "pin_cap",
            "cell":             self.cell,
            "corner":           self.corner.name,
            "pin":              self.pin,
            "side":             dict(self.side),
            "rise_capacitance": result["rise_capacitance"],
            "fall_capacitance": result["fall_capacitance"],
        }
