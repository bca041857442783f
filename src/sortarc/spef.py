# ============================================================================
# spef.py  SPEF writer and reader for RC tree nets
# ============================================================================
from __future__ import annotations

import math
import re
from collections import deque
from dataclasses import dataclass

from sortarc import __version__
from sortarc.loads import LoadError, RCTree

# ----------------------------------------------------------------------------
# Keywords and units
# ----------------------------------------------------------------------------
KINDS           = ("I", "P")
DIRECTIONS      = ("I", "O", "B")
TOTAL_TOLERANCE = 1e-6

# Header units to ns, pF, ohm and H
TIME_UNITS        = {"NS": 1.0, "PS": 1e-3, "US": 1e3}
CAPACITANCE_UNITS = {"PF": 1.0, "FF": 1e-3}
RESISTANCE_UNITS  = {"OHM": 1.0, "KOHM": 1e3}
INDUCTANCE_UNITS  = {"HENRY": 1.0, "MH": 1e-3, "UH": 1e-6}

UNIT_KEYWORDS = {
    "*T_UNIT": TIME_UNITS,
    "*C_UNIT": CAPACITANCE_UNITS,
    "*R_UNIT": RESISTANCE_UNITS,
    "*L_UNIT": INDUCTANCE_UNITS,
}
TEXT_KEYWORDS   = ("*SPEF", "*DESIGN", "*DATE", "*VENDOR", "*PROGRAM", "*VERSION")
CHAR_KEYWORDS   = ("*DIVIDER", "*DELIMITER")
HEADER_KEYWORDS = TEXT_KEYWORDS + ("*DESIGN_FLOW",) + CHAR_KEYWORDS \
    + ("*BUS_DELIMITER",) + tuple(UNIT_KEYWORDS)
REQUIRED_KEYWORDS = ("*SPEF", "*DESIGN", "*DIVIDER", "*DELIMITER", "*BUS_DELIMITER") \
    + tuple(UNIT_KEYWORDS)

# Standard keywords not read
NOT_READ = {
    "*NAME_MAP":             "name maps are not read",
    "*POWER_NETS":           "power net lists are not read",
    "*GROUND_NETS":          "ground net lists are not read",
    "*DEFINE":               "hierarchical definitions are not read",
    "*PDEFINE":              "hierarchical definitions are not read",
    "*PHYSICAL_PORTS":       "physical ports are not read",
    "*VARIATION_PARAMETERS": "process variation is not read",
    "*R_NET":                "reduced nets are not read",
    "*R_PNET":               "reduced nets are not read",
    "*D_PNET":               "physical nets are not read",
    "*INDUC":                "inductances are not read",
}

# Written in place of the date so that the same nets always give the same text
FIXED_DATE = "not recorded"

NUMBER = re.compile(r"^[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?$")


class SpefError(Exception):
    pass


# ----------------------------------------------------------------------------
# Nets
# ----------------------------------------------------------------------------
@dataclass
class Connection:
    kind:      str             # "I" instance pin, "P" port
    name:      str             # u1:Y or out
    direction: str             # "I", "O" or "B"
    cell:      str | None = None

    @property
    def drives(self) -> bool:
        # A port's direction is that of the design, so an input port drives its net.
        return (self.kind, self.direction) in (("I", "O"), ("P", "I"))


@dataclass
class Net:
    name:              str
    connections:       list[Connection]
    tree:              RCTree
    total_capacitance: float | None = None     # pF

    def __post_init__(self):
        if self.total_capacitance is None:
            self.total_capacitance = self.tree.total_capacitance
        where = f"net {self.name}"

        # connections
        names = [connection.name for connection in self.connections]
        repeated = sorted({name for name in names if names.count(name) > 1})
        if repeated:
            raise SpefError(f"{where}: connection {', '.join(repeated)} is listed twice")
        for connection in self.connections:
            if connection.kind not in KINDS:
                raise SpefError(f"{where}: connection {connection.name} has kind "
                                f"{connection.kind!r}, not I or P")
            if connection.direction not in DIRECTIONS:
                raise SpefError(f"{where}: connection {connection.name} has direction "
                                f"{connection.direction!r}, not I, O or B")
            if connection.kind == "P" and connection.cell is not None:
                raise SpefError(f"{where}: port {connection.name} cannot name a cell")
            if connection.name not in self.tree.capacitance:
                raise SpefError(f"{where}: connection {connection.name} is not a node "
                                f"of the tree")

        # driver at the root
        drivers = [connection.name for connection in self.connections if connection.drives]
        if len(drivers) != 1:
            raise SpefError(f"{where} needs one driver, not {len(drivers)} "
                            f"({', '.join(drivers) or 'none'})")
        if self.tree.root != drivers[0]:
            raise SpefError(f"{where}: the tree's root {self.tree.root} is not the "
                            f"driver {drivers[0]}")

        # total
        total = self.tree.total_capacitance
        if not isinstance(self.total_capacitance, (int, float)) \
                or not math.isfinite(self.total_capacitance) \
                or abs(self.total_capacitance - total) > TOTAL_TOLERANCE * max(
                    abs(self.total_capacitance), total):
            raise SpefError(f"{where}: total capacitance {self.total_capacitance!r} pF "
                            f"differs from the {total:.9g} pF of its tree")

    @property
    def driver(self) -> Connection:
        return next(connection for connection in self.connections if connection.drives)


# ----------------------------------------------------------------------------
# Writer
# ----------------------------------------------------------------------------
def _value(number: float) -> str:
    return repr(float(number))


def _spef_names(net: Net) -> dict[str, str]:
    """Tree node to SPEF node name. Nodes other than connections become net:k."""
    joined = {connection.name for connection in net.connections}
    names, k = {}, 0
    for node in net.tree.nodes:
        if node in joined:
            names[node] = node
            continue
        k += 1
        names[node] = f"{net.name}:{k}"
        if names[node] in joined:
            raise SpefError(f"net {net.name}: internal node {names[node]} would take the "
                            f"name of a connection")
    return names


def write_spef(design: str, nets: list[Net], program: str = "sortarc") -> str:
    lines = [
        '*SPEF "IEEE 1481-1998"',
        f'*DESIGN "{design}"',
        f'*DATE "{FIXED_DATE}"',
        '*VENDOR "sortarc"',
        f'*PROGRAM "{program}"',
        f'*VERSION "{__version__}"',
        '*DESIGN_FLOW "NETLIST_TYPE_VERILOG"',
        "*DIVIDER /",
        "*DELIMITER :",
        "*BUS_DELIMITER [ ]",
        "*T_UNIT 1 NS",
        "*C_UNIT 1 PF",
        "*R_UNIT 1 OHM",
        "*L_UNIT 1 HENRY",
        "",
    ]

    # ports
    ports: dict[str, str] = {}
    for net in nets:
        for connection in net.connections:
            if connection.kind != "P":
                continue
            if ports.get(connection.name, connection.direction) != connection.direction:
                raise SpefError(f"port {connection.name} has directions "
                                f"{ports[connection.name]} and {connection.direction}")
            ports[connection.name] = connection.direction
    if ports:
        lines.append("*PORTS")
        lines += [f"{name} {direction}" for name, direction in ports.items()]
        lines.append("")

    # nets
    seen = set()
    for net in nets:
        if net.name in seen:
            raise SpefError(f"net {net.name} is given twice")
        seen.add(net.name)
        names = _spef_names(net)

        lines.append(f"*D_NET {net.name} {_value(net.total_capacitance)}")
        lines.append("*CONN")
        for connection in net.connections:
            line = f"*{connection.kind} {connection.name} {connection.direction}"
            if connection.cell is not None:
                line += f" *D {connection.cell}"
            lines.append(line)

        # ground capacitors and resistors
        lines.append("*CAP")
        for k, (node, value) in enumerate(net.tree.capacitance.items(), start=1):
            lines.append(f"{k} {names[node]} {_value(value)}")

        if net.tree.resistors:
            lines.append("*RES")
            for k, (parent, child, value) in enumerate(net.tree.resistors, start=1):
                lines.append(f"{k} {names[parent]} {names[child]} {_value(value)}")
        lines += ["*END", ""]

    return "\n".join(lines)


# ----------------------------------------------------------------------------
# Reader
# ----------------------------------------------------------------------------
class _NetText:
    def __init__(self, name: str, total: float, line: int):
        self.name = name
        self.total = total
        self.line = line
        self.section = "*D_NET"
        self.connections: list[Connection] = []
        self.capacitance: dict[str, float] = {}
        self.first_seen: dict[str, int] = {}
        self.resistors: list[tuple[str, str, float, int]] = []
        self.ids = {"*CAP": set(), "*RES": set()}


class _Reader:
    def __init__(self, source: str):
        self.source = source
        self.header: dict[str, str] = {}
        self.units: dict[str, float] = {}
        self.ports: dict[str, str] = {}
        self.section = "header"
        self.net: _NetText | None = None
        self.nets: dict[str, Net] = {}
        self.number = 0

    def fail(self, message: str, line: int | None = None):
        raise SpefError(f"{self.source}:{line or self.number or 1}: {message}")

    def value(self, text: str, what: str) -> float:
        if not NUMBER.match(text):
            self.fail(f"{what} {text!r} is not a number")
        number = float(text)
        if not math.isfinite(number):
            self.fail(f"{what} {text!r} is not finite")
        return number

    # ------------------------------------------------------------------------
    # Lines
    # ------------------------------------------------------------------------
    def read(self, text: str) -> dict[str, Net]:
        for self.number, line in enumerate(text.splitlines(), start=1):
            words = line.split("//", 1)[0].split()
            if words:
                self.take(words, line.split("//", 1)[0].strip())
        if self.net is not None:
            self.fail(f"net {self.net.name} from line {self.net.line} has no *END")
        if self.section == "header":
            self.check_header()
        return self.nets

    def take(self, words: list[str], text: str):
        key = words[0]
        if key in HEADER_KEYWORDS:
            self.header_line(key, text)
        elif key == "*PORTS":
            self.start_ports(words)
        elif key == "*D_NET":
            self.start_net(words)
        elif key in ("*CONN", "*CAP", "*RES"):
            self.start_section(key, words)
        elif key == "*END":
            self.end_net(words)
        elif key in NOT_READ:
            self.fail(f"{key}: {NOT_READ[key]}")
        elif self.net is not None and self.net.section == "*CONN" and key in ("*I", "*P"):
            self.connection(words)
        elif key.startswith("*"):
            self.fail(f"unknown keyword {key}")
        elif self.section == "*PORTS" and self.net is None:
            self.port(words)
        elif self.net is not None and self.net.section == "*CAP":
            self.capacitor(words)
        elif self.net is not None and self.net.section == "*RES":
            self.resistor(words)
        else:
            where = self.net.section if self.net is not None else self.section
            self.fail(f"line not understood in {where}: {text}")

    # ------------------------------------------------------------------------
    # Header
    # ------------------------------------------------------------------------
    def header_line(self, key: str, text: str):
        if self.section != "header":
            self.fail(f"{key} after the header")
        if key in self.header:
            self.fail(f"{key} is given twice")
        rest = text[len(key):].strip()

        if key in TEXT_KEYWORDS:
            match = re.fullmatch(r'"([^"]*)"', rest)
            if not match:
                self.fail(f"{key} needs one quoted text, not {rest!r}")
            if key == "*SPEF" and not match.group(1).startswith("IEEE 1481"):
                self.fail(f"*SPEF names {match.group(1)!r}, not IEEE 1481")
        elif key == "*DESIGN_FLOW":
            if not re.fullmatch(r'(?:"[^"]*"\s*)+', rest):
                self.fail(f"*DESIGN_FLOW needs quoted texts, not {rest!r}")
        elif key in CHAR_KEYWORDS:
            if len(rest) != 1:
                self.fail(f"{key} needs one character, not {rest!r}")
        elif key == "*BUS_DELIMITER":
            if not re.fullmatch(r"\S(?:\s+\S)?", rest):
                self.fail(f"*BUS_DELIMITER needs one or two characters, not {rest!r}")
        else:
            words = rest.split()
            units = UNIT_KEYWORDS[key]
            if len(words) != 2:
                self.fail(f"{key} needs a number and a unit, not {rest!r}")
            scale = self.value(words[0], key)
            if scale <= 0:
                self.fail(f"{key} scale {words[0]} is not positive")
            if words[1].upper() not in units:
                self.fail(f"{key} unit {words[1]} is not one of {', '.join(units)}")
            self.units[key] = scale * units[words[1].upper()]
        self.header[key] = rest

    def check_header(self):
        missing = [key for key in REQUIRED_KEYWORDS if key not in self.header]
        if missing:
            self.fail(f"header lacks {', '.join(missing)}")
        self.section = "body"

    def start_ports(self, words: list[str]):
        if self.section == "header":
            self.check_header()
        if len(words) != 1 or self.section != "body" or self.nets or self.net is not None:
            self.fail("*PORTS must stand alone on its line, once, before the first net")
        self.section = "*PORTS"

    def port(self, words: list[str]):
        if len(words) != 2:
            self.fail(f"port line needs a name and a direction, not {' '.join(words)}"
                      + (" (port attributes are not read)" if len(words) > 2 else ""))
        name, direction = words
        if direction not in DIRECTIONS:
            self.fail(f"port {name} has direction {direction}, not I, O or B")
        if name in self.ports:
            self.fail(f"port {name} is listed twice")
        self.ports[name] = direction

    # ------------------------------------------------------------------------
    # Nets
    # ------------------------------------------------------------------------
    def start_net(self, words: list[str]):
        if self.section == "header":
            self.check_header()
        if self.net is not None:
            self.fail(f"*D_NET before the *END of net {self.net.name} from line "
                      f"{self.net.line}")
        if len(words) != 3:
            self.fail(f"*D_NET needs a net name and a total capacitance, not "
                      f"{' '.join(words[1:])!r}")
        name = words[1]
        if name in self.nets:
            self.fail(f"net {name} is given twice")
        total = self.value(words[2], "total capacitance") * self.units["*C_UNIT"]
        self.section = "nets"
        self.net = _NetText(name, total, self.number)

    def start_section(self, key: str, words: list[str]):
        order = {"*CONN": ("*D_NET",), "*CAP": ("*CONN",), "*RES": ("*CONN", "*CAP")}
        if self.net is None:
            self.fail(f"{key} outside a *D_NET")
        if len(words) != 1:
            self.fail(f"{key} must stand alone on its line")
        if self.net.section not in order[key]:
            self.fail(f"{key} after {self.net.section} in net {self.net.name}")
        self.net.section = key

    def connection(self, words: list[str]):
        net = self.net
        kind = words[0][1:]
        if len(words) < 3:
            self.fail(f"*{kind} needs a name and a direction")
        name, direction = words[1], words[2]
        if direction not in DIRECTIONS:
            self.fail(f"connection {name} has direction {direction}, not I, O or B")

        cell = None
        attributes = words[3:]
        if kind == "I":
            delimiter = self.header["*DELIMITER"]
            if delimiter not in name or name.startswith(delimiter) or name.endswith(delimiter):
                self.fail(f"instance pin {name} is not instance{delimiter}pin")
            if attributes[:1] == ["*D"]:
                if len(attributes) < 2 or attributes[1].startswith("*"):
                    self.fail(f"*D of {name} names no cell")
                cell = attributes[1]
                attributes = attributes[2:]
        else:
            if name not in self.ports:
                self.fail(f"port {name} is not listed under *PORTS")
            if self.ports[name] != direction:
                self.fail(f"port {name} is {direction} here and {self.ports[name]} "
                          f"under *PORTS")
        if attributes:
            self.fail(f"connection attribute {attributes[0]} of {name} is not read")
        if any(connection.name == name for connection in net.connections):
            self.fail(f"connection {name} is listed twice in net {net.name}")
        net.connections.append(Connection(kind, name, direction, cell))

    def node(self, name: str) -> str:
        net = self.net
        internal = name.startswith(net.name + self.header["*DELIMITER"]) \
            and len(name) > len(net.name) + 1
        if not internal and all(connection.name != name for connection in net.connections):
            self.fail(f"node {name} is neither a connection of net {net.name} nor one of "
                      f"its internal nodes")
        net.first_seen.setdefault(name, self.number)
        net.capacitance.setdefault(name, 0.0)
        return name

    def element_id(self, text: str):
        ids = self.net.ids[self.net.section]
        if not re.fullmatch(r"\d+", text):
            self.fail(f"element id {text!r} is not a whole number")
        if text in ids:
            self.fail(f"element id {text} is used twice in {self.net.section}")
        ids.add(text)

    def capacitor(self, words: list[str]):
        if len(words) == 4:
            self.fail(f"coupling capacitor {words[0]} between {words[1]} and {words[2]} "
                      f"is not read")
        if len(words) != 3:
            self.fail(f"capacitor line needs an id, a node and a value, not "
                      f"{' '.join(words)}")
        self.element_id(words[0])
        node = self.node(words[1])
        value = self.value(words[2], "capacitance") * self.units["*C_UNIT"]
        if value < 0:
            self.fail(f"capacitance {words[2]} at {node} is negative")
        self.net.capacitance[node] += value

    def resistor(self, words: list[str]):
        if len(words) != 4:
            self.fail(f"resistor line needs an id, two nodes and a value, not "
                      f"{' '.join(words)}")
        self.element_id(words[0])
        first, second = self.node(words[1]), self.node(words[2])
        value = self.value(words[3], "resistance") * self.units["*R_UNIT"]
        if value < 0:
            self.fail(f"resistance {words[3]} between {first} and {second} is negative")
        self.net.resistors.append((first, second, value, self.number))

    def end_net(self, words: list[str]):
        net = self.net
        if net is None:
            self.fail("*END outside a *D_NET")
        if len(words) != 1:
            self.fail("*END must stand alone on its line")
        if net.section == "*D_NET":
            self.fail(f"net {net.name} has no *CONN section")

        # driver
        drivers = [connection for connection in net.connections if connection.drives]
        if len(drivers) != 1:
            self.fail(f"net {net.name} has {len(drivers)} drivers, not one", net.line)
        root = drivers[0].name
        capacitance = dict(net.capacitance)
        for connection in net.connections:
            capacitance.setdefault(connection.name, 0.0)
            net.first_seen.setdefault(connection.name, net.line)

        # tree and total
        resistors = self.orient(root, capacitance)
        self.check_zero_resistors(capacitance)
        try:
            tree = RCTree(root, capacitance, resistors)
            self.nets[net.name] = Net(net.name, net.connections, tree, net.total)
        except LoadError as error:
            self.fail(f"net {net.name}: {error}", net.line)
        except SpefError as error:
            self.fail(str(error), net.line)
        self.net = None

    def orient(self, root: str, capacitance: dict[str, float]) -> list[tuple[str, str, float]]:
        """Resistors as (parent, child, ohm) away from the driver, in the order read."""
        net = self.net
        joined: dict[str, list[tuple[int, str]]] = {node: [] for node in capacitance}
        for index, (first, second, _, _) in enumerate(net.resistors):
            joined[first].append((index, second))
            joined[second].append((index, first))

        # breadth first from the driver
        parent_of: dict[int, str] = {}
        reached, queue = {root}, deque([root])
        while queue:
            node = queue.popleft()
            for index, other in joined[node]:
                if index in parent_of:
                    continue
                parent_of[index] = node
                if other in reached:
                    self.fail(f"net {net.name}: resistor {net.resistors[index][0]} to "
                              f"{net.resistors[index][1]} closes a loop",
                              net.resistors[index][3])
                reached.add(other)
                queue.append(other)

        for node in capacitance:
            if node not in reached:
                self.fail(f"net {net.name}: node {node} is not joined to the driver "
                          f"{root} by resistors", net.first_seen[node])

        oriented = []
        for index, (first, second, value, _) in enumerate(net.resistors):
            child = second if parent_of[index] == first else first
            oriented.append((parent_of[index], child, value))
        return oriented

    def check_zero_resistors(self, capacitance: dict[str, float]):
        """A deck joins the two nodes of a zero resistor into one, which can keep
        only one name, so no chain of zero resistors may join two driven pins."""
        net = self.net
        driven = {connection.name for connection in net.connections if not connection.drives}
        group = {node: node for node in capacitance}
        members = {node: [node] for node in capacitance}
        pins = {node: {node} & driven for node in capacitance}
        for first, second, value, line in net.resistors:
            if value != 0:
                continue
            kept, merged = group[first], group[second]
            both = pins[kept] | pins[merged]
            if len(both) > 1:
                self.fail(f"net {net.name}: zero resistor {first} to {second} joins the "
                          f"driven pins {' and '.join(sorted(both))} into one node", line)
            for node in members[merged]:
                group[node] = kept
            members[kept] += members.pop(merged)
            pins[kept] = both
            del pins[merged]


def read_spef(text: str, source: str = "<spef>") -> dict[str, Net]:
    return _Reader(source).read(text)


# ----------------------------------------------------------------------------
# Read back
# ----------------------------------------------------------------------------
# Values are written with all their digits, so only rounding may part them
READ_BACK_TOLERANCE = 1e-9


def check_read_back(written: list[Net], read_back: dict[str, Net], source: str):
    """Fail unless the file gave back the nets written, each tree with the node
    count, total resistance and total capacitance it was written with."""
    names = [net.name for net in written]
    missing = [name for name in names if name not in read_back]
    if missing:
        raise SpefError(f"{source}: net {', '.join(missing)} was written but not read back")
    extra = [name for name in read_back if name not in names]
    if extra:
        raise SpefError(f"{source}: net {', '.join(extra)} was read back but not written")

    for net in written:
        tree, back = net.tree, read_back[net.name].tree
        if len(back.nodes) != len(tree.nodes):
            raise SpefError(f"{source}: net {net.name} has {len(back.nodes)} nodes read back "
                            f"and {len(tree.nodes)} written")
        for what, unit, wrote, read in (
                ("resistance",  "ohm", tree.total_resistance,  back.total_resistance),
                ("capacitance", "pF",  tree.total_capacitance, back.total_capacitance)):
            if abs(read - wrote) > READ_BACK_TOLERANCE * max(abs(read), abs(wrote)):
                raise SpefError(f"{source}: net {net.name} has a total {what} of {read:.9g} "
                                f"{unit} read back and {wrote:.9g} {unit} written")


# ----------------------------------------------------------------------------
# Verilog
# ----------------------------------------------------------------------------
def verilog_top(design: str, instances, ports) -> str:
    """Flat module. instances are (cell, name, {pin: net}), ports (name, "input" or
    "output")."""
    port_names = [name for name, _ in ports]
    wires = []
    for _, _, pins in instances:
        for net in pins.values():
            if net not in port_names and net not in wires:
                wires.append(net)

    lines = [f"module {design} ({', '.join(port_names)});"]
    for name, direction in ports:
        if direction not in ("input", "output", "inout"):
            raise SpefError(f"port {name} has direction {direction!r}")
        lines.append(f"  {direction} {name};")
    lines += [f"  wire {name};" for name in wires]
    for cell, name, pins in instances:
        joined = ", ".join(f".{pin}({net})" for pin, net in pins.items())
        lines.append(f"  {cell} {name} ({joined});")
    lines += ["endmodule", ""]
    return "\n".join(lines)
