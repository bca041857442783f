# ============================================================================
# loads.py  Wire layers, RC trees and their pi models
# ============================================================================
from __future__ import annotations

import math
import os
import re
import sys
from collections import deque
from dataclasses import dataclass
from pathlib import Path

from sortarc import kit

# ----------------------------------------------------------------------------
# Layer files
# ----------------------------------------------------------------------------
# The OpenROAD flow's sky130hd platform layer table (setRC.tcl), relative to FLOW_HOME
PLATFORM_FILE = Path("platforms/sky130hd/setRC.tcl")
MODEL_FILE    = Path("libs.tech/ngspice/sky130_fd_pr__model__r+c.model.spice")

LAYER_MODELS = {
    "li1":  "sky130_fd_pr__res_generic_l1",
    "met1": "sky130_fd_pr__res_generic_m1",
    "met2": "sky130_fd_pr__res_generic_m2",
    "met3": "sky130_fd_pr__res_generic_m3",
    "met4": "sky130_fd_pr__res_generic_m4",
    "met5": "sky130_fd_pr__res_generic_m5",
}

# OpenROAD takes set_layer_rc values in the units of the first Liberty read,
# which for sky130hd are pF and kohm, so the resistance is scaled to ohm here.
PLATFORM_OHM = 1e3

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
WHOLE_NUMBER = re.compile(rf"^{NUMBER}$")


class LoadError(Exception):
    pass


@dataclass(frozen=True)
class Layer:
    name:           str
    resistance:     float              # ohm/um at reference_temp
    capacitance:    float              # pF/um
    reference_temp: float              # C
    tc1:            float              # 1/C
    tc2:            float              # 1/C^2
    sources:        tuple[str, ...]


def _number(text: str, where: str, what: str) -> float:
    if not WHOLE_NUMBER.match(text):
        raise LoadError(f"{where}: {what} {text!r} is not a number")
    value = float(text)
    if not math.isfinite(value):
        raise LoadError(f"{where}: {what} {text!r} is not finite")
    return value


def _read(path: Path, what: str) -> str:
    if not path.is_file():
        raise LoadError(f"{what} missing: {path}")
    try:
        return kit.read_text(path, what)
    except kit.KitError as error:
        raise LoadError(str(error)) from None


# ----------------------------------------------------------------------------
# Platform layer table
# ----------------------------------------------------------------------------
def _platform_root(platform) -> Path:
    if platform is not None:
        return Path(platform)
    root = os.environ.get("FLOW_HOME")
    if not root:
        raise LoadError("FLOW_HOME is not set, so the platform layer table cannot be found")
    return Path(root)


def read_platform_rc(name: str, path: Path) -> tuple[float, float]:
    """(ohm/um, pF/um) of one routing layer from a set_layer_rc table."""
    found = []
    for number, line in enumerate(_read(path, "platform layer table").splitlines(), start=1):
        words = line.split("#", 1)[0].split()
        if not words or words[0] != "set_layer_rc" or "-via" in words:
            continue

        # option pairs
        where = f"{path}:{number}"
        options = words[1:]
        if len(options) % 2:
            raise LoadError(f"{where}: set_layer_rc options do not come in pairs")
        pairs = dict(zip(options[::2], options[1::2]))
        if len(pairs) != len(options) // 2 or set(pairs) != {"-layer", "-capacitance",
                                                              "-resistance"}:
            raise LoadError(f"{where}: set_layer_rc needs -layer, -capacitance and "
                            f"-resistance once each, not {' '.join(options[::2])}")
        if pairs["-layer"] != name:
            continue

        capacitance = _number(pairs["-capacitance"], where, "capacitance")
        resistance = _number(pairs["-resistance"], where, "resistance")
        if capacitance <= 0 or resistance <= 0:
            raise LoadError(f"{where}: {name} resistance and capacitance must be positive")
        found.append((number, resistance * PLATFORM_OHM, capacitance))

    if not found:
        raise LoadError(f"{path} has no set_layer_rc line for layer {name}")
    if len(found) > 1:
        lines = ", ".join(str(row[0]) for row in found)
        raise LoadError(f"{path} sets layer {name} {len(found)} times (lines {lines})")
    return found[0][1], found[0][2]


# ----------------------------------------------------------------------------
# Kit resistor models
# ----------------------------------------------------------------------------
def _joined_lines(text: str) -> list[tuple[int, str]]:
    """SPICE lines with their '+' continuations, each under its first line number."""
    lines = []
    for number, line in enumerate(text.splitlines(), start=1):
        if line.startswith("+") and lines:
            first, body = lines[-1]
            lines[-1] = (first, body + " " + line[1:])
        else:
            lines.append((number, line))
    return lines


def read_temperature_terms(model: str, path: Path) -> tuple[float, float, float]:
    """(tc1, tc2, tnom) of one resistor model, its parameters resolved from .param lines."""
    lines = _joined_lines(_read(path, "kit resistor models"))

    # parameters
    params: dict[str, tuple[int, str]] = {}
    for number, line in lines:
        match = re.match(r"^\.param\s+(\w+)\s*=\s*(\S+)\s*$", line, re.IGNORECASE)
        if not match:
            continue
        key = match.group(1).lower()
        if key in params:
            raise LoadError(f"{path}:{number}: parameter {key} is also set at line "
                            f"{params[key][0]}")
        params[key] = (number, match.group(2))

    # model line
    models = [(number, line) for number, line in lines
              if re.match(rf"^\.model\s+{re.escape(model)}\s", line, re.IGNORECASE)]
    if not models:
        raise LoadError(f"{path} has no .model line for {model}")
    if len(models) > 1:
        raise LoadError(f"{path} defines {model} {len(models)} times")
    number, line = models[0]
    where = f"{path}:{number}"

    def term(key: str) -> float:
        found = re.findall(rf"\b{key}\s*=\s*(\{{[^}}]*\}}|[^\s{{}}]+)", line, re.IGNORECASE)
        if len(found) != 1:
            raise LoadError(f"{where}: {model} sets {key} {len(found)} times, not once")
        text = found[0].strip("{}").strip()
        if WHOLE_NUMBER.match(text):
            return _number(text, where, key)
        if not re.match(r"^\w+$", text):
            raise LoadError(f"{where}: {model} {key} is the expression {text!r}, "
                            f"not a number or a parameter")
        if text.lower() not in params:
            raise LoadError(f"{where}: {model} {key} names parameter {text}, "
                            f"which no .param line sets")
        param_line, value = params[text.lower()]
        return _number(value, f"{path}:{param_line}", text)

    return term("tc1r"), term("tc2r"), term("tnom")


# ----------------------------------------------------------------------------
# Layers
# ----------------------------------------------------------------------------
def read_layer(name: str = "met1", platform=None, models=None) -> Layer:
    """A routing layer. platform is the flow root (default FLOW_HOME) and models the
    kit root (default the kit of PDK_ROOT and PDK)."""
    if name not in LAYER_MODELS:
        raise LoadError(f"unknown layer {name!r} (known: {', '.join(LAYER_MODELS)})")
    platform_root = _platform_root(platform)
    if models is not None:
        kit_root = Path(models)
    else:
        try:
            kit_root = kit.pdk_root()
        except kit.KitError as error:
            raise LoadError(str(error)) from None

    resistance, capacitance = read_platform_rc(name, platform_root / PLATFORM_FILE)
    tc1, tc2, tnom = read_temperature_terms(LAYER_MODELS[name], kit_root / MODEL_FILE)
    return Layer(name, resistance, capacitance, tnom, tc1, tc2,
                 (str(PLATFORM_FILE), str(MODEL_FILE)))


def resistance_factor(layer: Layer, temp: float) -> float:
    delta = temp - layer.reference_temp
    return 1 + layer.tc1 * delta + layer.tc2 * delta ** 2


# ----------------------------------------------------------------------------
# RC trees
# ----------------------------------------------------------------------------
@dataclass
class RCTree:
    root:        str
    capacitance: dict[str, float]                 # pF to ground
    resistors:   list[tuple[str, str, float]]     # parent, child, ohm

    def __post_init__(self):
        self.capacitance = dict(self.capacitance)
        self.resistors = [tuple(resistor) for resistor in self.resistors]

        # values
        for resistor in self.resistors:
            if len(resistor) != 3:
                raise LoadError(f"resistor {resistor!r} is not (parent, child, ohm)")
        if self.root not in self.capacitance:
            raise LoadError(f"root {self.root} has no capacitance entry")
        for node, value in self.capacitance.items():
            if not _finite(value) or value < 0:
                raise LoadError(f"node {node}: capacitance {value!r} pF is not a finite "
                                f"value of zero or more")

        # one parent a node
        parents: dict[str, str] = {}
        for parent, child, value in self.resistors:
            for node in (parent, child):
                if node not in self.capacitance:
                    raise LoadError(f"resistor {parent} to {child} names unknown node {node}")
            if not _finite(value) or value < 0:
                raise LoadError(f"resistor {parent} to {child}: {value!r} ohm is not a "
                                f"finite value of zero or more")
            if child == parent or child == self.root:
                raise LoadError(f"resistor {parent} to {child} closes a loop at {child}")
            if child in parents:
                raise LoadError(f"node {child} is the child of two resistors "
                                f"(from {parents[child]} and from {parent})")
            parents[child] = parent

        # reached from the root
        for node in self.capacitance:
            if node != self.root and node not in parents:
                raise LoadError(f"node {node} is not reached from root {self.root}: "
                                f"no resistor leads to it")

        reached = set(self._order())
        for node in self.capacitance:
            if node not in reached:
                chain, step = [], node
                while step not in chain:
                    chain.append(step)
                    step = parents[step]
                loop = chain[chain.index(step):]
                raise LoadError(f"node {node} is not reached from root {self.root}: "
                                f"resistors form a loop through {', '.join(loop)}")

    def _order(self) -> list[str]:
        """Nodes reached from the root, each parent before its children."""
        below: dict[str, list[str]] = {}
        for parent, child, _ in self.resistors:
            below.setdefault(parent, []).append(child)
        order, queue = [], deque([self.root])
        while queue:
            node = queue.popleft()
            order.append(node)
            queue.extend(below.get(node, []))
        return order

    def _downstream(self, weight: dict[str, float]) -> dict[str, float]:
        totals = dict(weight)
        for parent, child, _ in reversed(self._sorted_resistors()):
            totals[parent] += totals[child]
        return totals

    def _sorted_resistors(self) -> list[tuple[str, str, float]]:
        position = {node: index for index, node in enumerate(self._order())}
        return sorted(self.resistors, key=lambda resistor: position[resistor[1]])

    def _path_sum(self, weight: dict[str, float], factor: float = 1.0) -> dict[str, float]:
        """Root to node sums of R times the downstream weight, scaled by factor."""
        downstream = self._downstream(weight)
        values = {self.root: 0.0}
        for parent, child, ohm in self._sorted_resistors():
            values[child] = values[parent] + factor * ohm * downstream[child]
        return {node: values[node] for node in self.capacitance}

    @property
    def nodes(self) -> list[str]:
        return list(self.capacitance)

    @property
    def total_capacitance(self) -> float:
        return math.fsum(self.capacitance.values())

    @property
    def total_resistance(self) -> float:
        return math.fsum(value for _, _, value in self.resistors)

    def children(self, node: str) -> list[str]:
        return [child for parent, child, _ in self.resistors if parent == node]

    def elmore(self) -> dict[str, float]:
        """ohm pF from the root to every node"""
        return self._path_sum(self.capacitance)

    def far_end(self) -> str:
        delays = self.elmore()
        far, longest = self.root, 0.0
        for node in self.nodes:
            if delays[node] > longest:
                far, longest = node, delays[node]
        return far

    def renamed(self, names: dict[str, str]) -> RCTree:
        """The same tree with nodes renamed. Nodes left out of names keep theirs."""
        new = [names.get(node, node) for node in self.nodes]
        if len(set(new)) != len(new):
            raise LoadError(f"renaming joins two nodes into one ({', '.join(new)})")
        unknown = sorted(set(names) - set(self.capacitance))
        if unknown:
            raise LoadError(f"cannot rename unknown node {', '.join(unknown)}")
        return RCTree(names.get(self.root, self.root),
                      {names.get(node, node): value for node, value in self.capacitance.items()},
                      [(names.get(parent, parent), names.get(child, child), value)
                       for parent, child, value in self.resistors])


def _finite(value) -> bool:
    return isinstance(value, (int, float)) and not isinstance(value, bool) \
        and math.isfinite(value)


# ----------------------------------------------------------------------------
# Moments and the pi model
# ----------------------------------------------------------------------------
def moments(tree: RCTree) -> tuple[float, float, float]:
    """y1, y2, y3 of the driving-point admittance Y(s) = y1 s + y2 s^2 + y3 s^3 + ..."""
    first = tree._path_sum(tree.capacitance, factor=-1.0)
    weighted = {node: tree.capacitance[node] * first[node] for node in tree.nodes}
    second = tree._path_sum(weighted, factor=-1.0)

    y1 = tree.total_capacitance
    y2 = math.fsum(weighted.values())
    y3 = math.fsum(tree.capacitance[node] * second[node] for node in tree.nodes)
    return y1, y2, y3


@dataclass(frozen=True)
class Pi:
    c1: float     # pF at the driver
    r:  float     # ohm
    c2: float     # pF at the far end

    @property
    def total(self) -> float:
        return self.c1 + self.c2

    def tree(self, root: str = "d", far: str = "p") -> RCTree:
        return RCTree(root, {root: self.c1, far: self.c2}, [(root, far, self.r)])


# C1 below this share of the total is rounding, as in a single series R and C
C1_FLOOR = 1e-9

# Moments below the smallest normal float have lost their digits
NORMAL_FLOOR = sys.float_info.min

ORDINALS = ("first", "second", "third")


def _extent(tree: RCTree) -> str:
    # plain sums, which give inf rather than raise where fsum would
    resistance = sum(value for _, _, value in tree.resistors)
    capacitance = sum(tree.capacitance.values())
    return f"total resistance {resistance:.6g} ohm, capacitance {capacitance:.6g} pF"


def pi_model(tree: RCTree) -> Pi:
    """Pi whose admittance matches the tree's first three moments."""
    try:
        values = moments(tree)
    except (OverflowError, ValueError):
        raise LoadError(f"admittance moments overflow the float range ({_extent(tree)}), "
                        f"so the tree has no pi model") from None
    for ordinal, value in zip(ORDINALS, values):
        if not math.isfinite(value):
            raise LoadError(f"{ordinal} admittance moment {value!r} is beyond the float "
                            f"range ({_extent(tree)}), so the tree has no pi model")
    y1, y2, y3 = values

    # no resistance
    if y2 == 0:
        return Pi(c1=y1, r=0.0, c2=0.0)
    if y3 < 0:
        raise LoadError(f"third admittance moment {y3:.6g} is negative, "
                        f"so the tree has no pi model")

    # vanishing resistance
    # y2 scales with R and y3 with its square. Below the normal float range their
    # digits are lost, and a resistance that small is nil against any driver, so
    # the lumped capacitance is given.
    if abs(y2) < NORMAL_FLOOR or y3 < NORMAL_FLOOR:
        return Pi(c1=y1, r=0.0, c2=0.0)

    # moment match
    # Taken through the time constant y3 / y2, so that no square of a moment
    # leaves the float range on its own.
    beyond = LoadError(f"pi model of y1 {y1:.6g}, y2 {y2:.6g} and y3 {y3:.6g} is beyond "
                       f"the float range ({_extent(tree)})")
    time = y3 / y2
    if time == 0 or not math.isfinite(time):
        raise beyond
    c2 = y2 / time
    r  = -(time / y2) * time
    c1 = y1 - c2
    if not all(math.isfinite(value) for value in (c1, r, c2)):
        raise beyond
    if abs(c1) < C1_FLOOR * y1:
        c1 = 0.0
    if c1 < 0:
        raise LoadError(f"pi model has negative C1 {c1:.6g} pF (y1 {y1:.6g}, "
                        f"C2 {c2:.6g} pF)")
    return Pi(c1=c1, r=r, c2=c2)


# ----------------------------------------------------------------------------
# Builders
# ----------------------------------------------------------------------------
def _check_length(length, what: str):
    if not _finite(length) or length <= 0:
        raise LoadError(f"{what} length {length!r} um must be a positive number")


def _add_receivers(capacitance: dict[str, float], receivers, node_of):
    for name, value in (receivers or {}).items():
        if not _finite(value) or value < 0:
            raise LoadError(f"receiver {name}: {value!r} pF is not a finite value of "
                            f"zero or more")
        node = node_of(name)
        capacitance[node] += value


def ladder(layer: Layer, length: float, segments: int, temp: float, receivers=None,
           root: str = "d", prefix: str = "n") -> RCTree:
    """Uniform line of pi sections from root to prefixN. The receivers (name to pF)
    are added at the far node."""
    _check_length(length, "ladder")
    if isinstance(segments, bool) or not isinstance(segments, int) or segments < 1:
        raise LoadError(f"ladder needs a whole number of segments, not {segments!r}")

    ohm  = layer.resistance * length / segments * resistance_factor(layer, temp)
    half = layer.capacitance * length / segments / 2
    names = [root] + [f"{prefix}{k}" for k in range(1, segments + 1)]
    if len(set(names)) != len(names):
        raise LoadError(f"ladder root {root} repeats a node name of prefix {prefix}")

    # pi sections
    capacitance = {name: 0.0 for name in names}
    resistors = []
    for parent, child in zip(names, names[1:]):
        capacitance[parent] += half
        capacitance[child] += half
        resistors.append((parent, child, ohm))

    _add_receivers(capacitance, receivers, lambda name: names[-1])
    return RCTree(root, capacitance, resistors)


def branched(layer: Layer, temp: float, segments, root: str = "d",
             receivers=None) -> RCTree:
    """Tree of (parent, child, um) segments. The receivers (node to pF) are added
    at their own nodes."""
    factor = resistance_factor(layer, temp)
    capacitance = {root: 0.0}
    resistors = []
    for parent, child, length in segments:
        _check_length(length, f"segment {parent} to {child}")
        half = layer.capacitance * length / 2
        for node in (parent, child):
            capacitance[node] = capacitance.get(node, 0.0) + half
        resistors.append((parent, child, layer.resistance * length * factor))

    def node_of(name):
        if name not in capacitance:
            raise LoadError(f"receiver {name} is not a node of the tree")
        return name

    _add_receivers(capacitance, receivers, node_of)
    return RCTree(root, capacitance, resistors)


def signoff_ladder(max_capacitance: float, temp: float, layer: Layer | None = None,
                   segments: int = 20) -> RCTree:
    """met1 line whose wire capacitance is max_capacitance (pF)."""
    if not _finite(max_capacitance) or max_capacitance <= 0:
        raise LoadError(f"max_capacitance {max_capacitance!r} pF must be positive")
    layer = layer if layer is not None else read_layer("met1")
    return ladder(layer, max_capacitance / layer.capacitance, segments, temp)
