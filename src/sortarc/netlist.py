# ============================================================================
# netlist.py  SPICE reader for kit cell subcircuits
# ============================================================================
from __future__ import annotations

import re
from dataclasses import dataclass
from pathlib import Path

from sortarc import kit


class NetlistError(kit.KitError):
    pass


# ----------------------------------------------------------------------------
# Devices
# ----------------------------------------------------------------------------
@dataclass(frozen=True)
class Device:
    names:  tuple[str, ...]
    kind:   str
    drain:  str
    gate:   str
    source: str
    body:   str
    model:  str
    width:  float
    length: float

    @property
    def name(self) -> str:
        return self.names[0]

    @property
    def channel(self) -> frozenset[str]:
        return frozenset((self.drain, self.source))


@dataclass(frozen=True)
class Subcircuit:
    name:    str
    ports:   tuple[str, ...]
    devices: tuple[Device, ...]
    path:    Path
    # Parasitic cards of an extracted netlist: the count of each and the sum
    # of the capacitors, F. Resistors join their nodes into one net.
    capacitors:  int = 0
    resistors:   int = 0
    capacitance: float = 0.0


# Scale factors of SPICE value suffixes. Under the kit's `.option scale=1e-6`
# a value times its factor is a length in um (w=1e+06u is 1 um).
SUFFIXES = {
    "t":   1e12,
    "g":   1e9,
    "meg": 1e6,
    "k":   1e3,
    "m":   1e-3,
    "u":   1e-6,
    "n":   1e-9,
    "p":   1e-12,
    "f":   1e-15,
}

# Geometry parameters that do not change a device's logic
PASSIVE_PARAMETERS = {"ad", "as", "pd", "ps", "nrd", "nrs", "sa", "sb", "sd", "nf"}

NUMBER = re.compile(r"^([+-]?(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?)(meg|[tgkmunpf])?$", re.IGNORECASE)


def parse_value(text: str) -> float:
    match = NUMBER.match(text.strip())
    if not match:
        raise ValueError(f"not a number: {text!r}")
    value = float(match.group(1))
    suffix = match.group(2)
    if suffix:
        value *= SUFFIXES[suffix.lower()]
    return round(value, 9)


def device_kind(model: str) -> str | None:
    base = model.lower().rsplit("__", 1)[-1]
    if base.startswith("nfet_"):
        return "nmos"
    if base.startswith("pfet_"):
        return "pmos"
    return None


# ----------------------------------------------------------------------------
# Logical lines
# ----------------------------------------------------------------------------
def strip_comment(line: str) -> str:
    """The line without a trailing `$` comment (Magic writes `$ **FLOATING`).

    Only a `$` at the start of a word opens a comment, so a net name that
    contains one is kept whole.
    """
    for index, character in enumerate(line):
        if character == "$" and (index == 0 or line[index - 1].isspace()):
            return line[:index].strip()
    return line.strip()


def _logical_lines(path: Path, clean=str.strip):
    """Yield (line number, text) with continuation lines joined onto their card.

    `clean` is applied to each physical line before joining, so that a reader
    can cut comments that may end a line whose card goes on after a `+`.
    """
    number, card = 0, None
    for index, raw in enumerate(kit.read_text(path, "netlist").splitlines(), start=1):
        if raw.lstrip().startswith("*"):
            continue
        line = clean(raw)
        if line.startswith("+"):
            if card is None:
                raise NetlistError(f"{path}:{index}: continuation with no card: {raw.strip()}")
            card = card + " " + line[1:].strip()
            continue
        if not line:
            continue
        if card is not None:
            yield number, card
        number, card = index, line
    if card is not None:
        yield number, card


def _parse_device(path: Path, number: int, card: str) -> Device:
    tokens = card.split()
    positional = [token for token in tokens if "=" not in token]
    assignments = [token for token in tokens if "=" in token]
    if len(positional) != 6 or tokens[:6] != positional:
        raise NetlistError(f"{path}:{number}: cannot parse device card: {card}")

    name, drain, gate, source, body, model = positional
    kind = device_kind(model)
    if kind is None:
        raise NetlistError(f"{path}:{number}: device {name} has unknown model {model}")

    parameters = {}
    for assignment in assignments:
        key, _, value = assignment.partition("=")
        key = key.lower()
        try:
            parameters[key] = parse_value(value)
        except ValueError:
            raise NetlistError(f"{path}:{number}: cannot parse device card: {card}") from None
    for key in parameters:
        if key not in {"w", "l", "m", "mult"} | PASSIVE_PARAMETERS:
            raise NetlistError(f"{path}:{number}: device {name} has unknown parameter {key}")
    if "w" not in parameters or "l" not in parameters:
        raise NetlistError(f"{path}:{number}: device {name} lacks w or l: {card}")

    multiplier = parameters.get("m", 1.0) * parameters.get("mult", 1.0)
    return Device(
        names=(name,),
        kind=kind,
        drain=drain,
        gate=gate,
        source=source,
        body=body,
        model=model,
        width=round(parameters["w"] * multiplier, 9),
        length=parameters["l"],
    )


# ----------------------------------------------------------------------------
# Parasitic cards
# ----------------------------------------------------------------------------
@dataclass(frozen=True)
class Passive:
    name:  str
    kind:  str      # "c" or "r"
    nodes: tuple[str, str]
    value: float    # F or ohm


def _parse_passive(path: Path, number: int, card: str) -> Passive:
    """A capacitor or resistor card of an extracted netlist: NAME N1 N2 VALUE."""
    tokens = card.split()
    if len(tokens) != 4 or "=" in card:
        raise NetlistError(f"{path}:{number}: cannot parse parasitic card: {card}")
    try:
        value = _unrounded(tokens[3])
    except ValueError:
        raise NetlistError(f"{path}:{number}: cannot parse parasitic card: {card}") from None
    if not value >= 0:
        raise NetlistError(f"{path}:{number}: negative value in parasitic card: {card}")
    return Passive(name=tokens[0], kind=tokens[0][0].lower(), nodes=(tokens[1], tokens[2]),
                   value=value)


def _unrounded(text: str) -> float:
    # parse_value rounds to 1e-9 for lengths in um, which would round every
    # capacitance in F to zero
    match = NUMBER.match(text.strip())
    if not match:
        raise ValueError(f"not a number: {text!r}")
    suffix = match.group(2)
    return float(match.group(1)) * (SUFFIXES[suffix.lower()] if suffix else 1.0)


def _net_names(ports, devices, resistors) -> dict[str, str]:
    """Each node joined by resistors, mapped to the one name of its net.

    A net that holds a port takes the port's name; two ports joined by
    resistors fail. Any other net takes the name its nodes share before
    the first dot (Magic splits net a_27_47 into a_27_47.n0, a_27_47.t1 and
    so on), or else its shortest name, the first in sort order among equals.
    """
    parent: dict[str, str] = {}

    def root(node):
        parent.setdefault(node, node)
        while parent[node] != node:
            parent[node] = parent[parent[node]]
            node = parent[node]
        return node

    for resistor in resistors:
        first, second = (root(node) for node in resistor.nodes)
        if first != second:
            parent[max(first, second)] = min(first, second)

    groups: dict[str, list[str]] = {}
    for node in list(parent):
        groups.setdefault(root(node), []).append(node)
    names = {}
    for members in groups.values():
        in_ports = [port for port in ports if port in members]
        if len(in_ports) > 1:
            raise NetlistError(f"ports {' and '.join(in_ports)} are joined by resistors")
        bases = {member.split(".", 1)[0] for member in members}
        if in_ports:
            name = in_ports[0]
        elif len(bases) == 1:
            name = bases.pop()
        else:
            name = min(members, key=lambda node: (len(node), node))
        names.update((member, name) for member in members)
    return names


def _join_nets(devices, names) -> list[Device]:
    return [Device(names=device.names, kind=device.kind,
                   drain=names.get(device.drain, device.drain),
                   gate=names.get(device.gate, device.gate),
                   source=names.get(device.source, device.source),
                   body=names.get(device.body, device.body),
                   model=device.model, width=device.width, length=device.length)
            for device in devices]


# ----------------------------------------------------------------------------
# Finger merging
# ----------------------------------------------------------------------------
def merge_fingers(devices) -> list[Device]:
    merged: list[Device] = []
    for device in devices:
        for index, kept in enumerate(merged):
            if (kept.kind == device.kind and kept.gate == device.gate
                    and kept.channel == device.channel and kept.body == device.body
                    and kept.model == device.model and kept.length == device.length):
                merged[index] = Device(
                    names=kept.names + device.names,
                    kind=kept.kind,
                    drain=kept.drain,
                    gate=kept.gate,
                    source=kept.source,
                    body=kept.body,
                    model=kept.model,
                    width=round(kept.width + device.width, 9),
                    length=kept.length,
                )
                break
        else:
            merged.append(device)
    return merged


# ----------------------------------------------------------------------------
# Subcircuit reader
# ----------------------------------------------------------------------------
def read_cards(path: Path, name: str, cards, device_letter: str, parse_device,
               merge: bool = True, parasitics: bool = False) -> Subcircuit:
    """One subcircuit from (line number, card) pairs; shared by the SPICE and CDL readers.

    With `parasitics`, C and R cards are read too (an extracted netlist):
    capacitors are counted and summed, and resistors join their nodes.
    """
    ports = None
    devices = []
    passives = []
    for number, card in cards:
        words = card.split()
        keyword = words[0].lower()

        if ports is None:
            if keyword == ".subckt" and len(words) > 1 and words[1] == name:
                ports = tuple(words[2:])
                if len(set(ports)) != len(ports) or any("=" in port for port in ports):
                    raise NetlistError(f"{path}:{number}: cannot parse subcircuit card: {card}")
            continue

        if keyword == ".ends":
            if len(words) > 2 or (len(words) == 2 and words[1] != name):
                raise NetlistError(f"{path}:{number}: {card} does not close {name}")
            if not devices:
                raise NetlistError(f"{path}: subcircuit {name} has no devices")
            capacitors = [passive for passive in passives if passive.kind == "c"]
            resistors = [passive for passive in passives if passive.kind == "r"]
            if resistors:
                try:
                    names = _net_names(ports, devices, resistors)
                except NetlistError as error:
                    raise NetlistError(f"{path}: subcircuit {name}: {error}") from None
                devices = _join_nets(devices, names)
            found = merge_fingers(devices) if merge else devices
            return Subcircuit(name=name, ports=ports, devices=tuple(found), path=path,
                              capacitors=len(capacitors), resistors=len(resistors),
                              capacitance=sum(capacitor.value for capacitor in capacitors))
        if keyword.startswith(device_letter):
            devices.append(parse_device(path, number, card))
            continue
        if parasitics and keyword[0] in "cr":
            passives.append(_parse_passive(path, number, card))
            continue
        raise NetlistError(f"{path}:{number}: cannot parse card: {card}")

    if ports is None:
        raise NetlistError(f"subcircuit {name} not found in {path}")
    raise NetlistError(f"{path}: subcircuit {name} has no .ends")


def read_subcircuit(cell: str, path=None, merge: bool = True) -> Subcircuit:
    name = kit.full_name(cell)
    path = Path(path) if path is not None else kit.cell_spice()
    if not path.is_file():
        raise NetlistError(f"netlist missing: {path}")
    return read_cards(path, name, _logical_lines(path, strip_comment), "x", _parse_device,
                      merge, parasitics=True)
