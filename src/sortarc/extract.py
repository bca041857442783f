# ============================================================================
# extract.py  Magic extraction of kit cell layouts
# ============================================================================
"""Extracted netlists for the close bound against the kit's tables.

Magic runs `extract/extract.tcl` in batch on the kit's layout of a cell, with
the kit's own magicrc, and writes a flat subcircuit with the devices'
diffusion areas and perimeters, capacitance to substrate and coupling
capacitance, and with `rc` the wiring resistance too. The subcircuit head
is then written in the port order of the kit SPICE, so that a deck that
instantiates the plain cell instantiates the extracted one the same way.
With `rc` the capacitor cards are rebuilt from the run's `.ext` and
`.res.ext` files, because Magic's resistive netlist counts couplings twice.
"""
from __future__ import annotations

import os
import platform
import re
import shutil
import subprocess
from dataclasses import dataclass, field
from pathlib import Path

from sortarc import kit, netlist

SCRIPT = Path(__file__).resolve().parents[2] / "extract" / "extract.tcl"
PARASITICS = ("c", "rc")
DONE = "sortarc-extract: done"
HEAD = re.compile(r"^\.subckt\s+(\S+)", re.IGNORECASE)


class ExtractError(kit.KitError):
    pass


# ----------------------------------------------------------------------------
# Magic
# ----------------------------------------------------------------------------
def run_magic(cell: str, parasitics: str, folder: Path) -> Path:
    """Run the extraction script in `folder`; the SPICE file that Magic wrote."""
    layout = kit.cell_layout(cell)
    if parasitics not in PARASITICS:
        raise ExtractError(f"parasitics '{parasitics}' is not one of {', '.join(PARASITICS)}")
    if shutil.which("magic") is None:
        raise ExtractError("magic not found on PATH")
    if not SCRIPT.is_file():
        raise ExtractError(f"extraction script missing: {SCRIPT}")

    # The run folder is emptied first, so that no .ext file of an earlier run
    # is read again.
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    out = folder / f"{cell}.magic.spice"
    environment = dict(os.environ, SORTARC_CELL=cell, SORTARC_PARASITICS=parasitics,
                       SORTARC_OUT=str(out.resolve()), HOME=str(folder.resolve()))
    command = ["magic", "-dnull", "-noconsole", "-rcfile", str(kit.magic_rc()), str(SCRIPT)]
    if parasitics == "rc":
        # extresist's subnode values change in their last printed digit with
        # the addresses that Magic's memory gets, so Magic runs with address
        # randomisation off to write the same netlist every run.
        if shutil.which("setarch") is None:
            raise ExtractError("setarch not found on PATH")
        command = ["setarch", platform.machine(), "-R"] + command
    run = subprocess.run(command, cwd=folder, stdin=subprocess.DEVNULL, capture_output=True,
                         text=True, env=environment)
    log = folder / "magic.log"
    log.write_text(run.stdout + run.stderr)
    lines = [line for line in run.stdout.splitlines() if line.startswith("sortarc-extract:")]
    if run.returncode != 0 or not lines or lines[-1] != DONE or not out.is_file():
        detail = lines[-1] if lines else f"no result line (status {run.returncode})"
        raise ExtractError(f"Magic failed to extract {cell} from {layout}: {detail}; "
                           f"see {log}")
    return out


# ----------------------------------------------------------------------------
# Cards
# ----------------------------------------------------------------------------
def logical_lines(text: str, where) -> list[tuple[int, str]]:
    """(line number, line) of a netlist's text, each + line joined onto its card.

    Comment and blank lines are kept where they stand. A `$` comment ending
    a line that a + line continues is cut, because it would hide the rest
    of the card once joined.
    """
    lines: list[tuple[int, str]] = []
    last = None
    for number, line in enumerate(text.splitlines(), start=1):
        stripped = line.strip()
        if stripped.startswith("+"):
            if last is None:
                raise ExtractError(f"{where}:{number}: continuation with no card: {stripped}")
            first, card = lines[last]
            lines[last] = (first, f"{netlist.strip_comment(card)} {stripped[1:].strip()}")
            continue
        if stripped and not stripped.startswith("*"):
            last = len(lines)
        lines.append((number, line))
    return lines


# ----------------------------------------------------------------------------
# Port order
# ----------------------------------------------------------------------------
def kit_ports(cell: str, plain_path=None) -> tuple[str, ...]:
    return netlist.read_subcircuit(cell, plain_path).ports


def reorder_ports(text: str, cell: str, ports: tuple[str, ...], where: str) -> str:
    """`text` with the head of subcircuit `cell` naming `ports` in their order.

    The extracted head must name the same ports as the kit's, in any order.
    Continuation lines come back joined onto their cards.
    """
    lines = [line for _, line in logical_lines(text, where)]
    heads = [index for index, line in enumerate(lines)
             if (match := HEAD.match(line.strip())) and match.group(1) == cell]
    if len(heads) != 1:
        raise ExtractError(f"{where} has {len(heads)} .subckt {cell} lines, expected 1")
    index = heads[0]
    found = tuple(lines[index].split()[2:])
    if sorted(found) != sorted(ports) or len(set(found)) != len(found):
        missing = sorted(set(ports) - set(found))
        extra = sorted(set(found) - set(ports))
        raise ExtractError(f"{where}: ports of {cell} differ from the kit SPICE's "
                           f"(missing {', '.join(missing) or '-'}, extra {', '.join(extra) or '-'})")
    lines[index] = " ".join([".subckt", cell, *ports])
    return "\n".join(lines) + "\n"


# ----------------------------------------------------------------------------
# Capacitors of a resistive netlist
# ----------------------------------------------------------------------------
# Magic's extresist writes each pin's whole capacitance to substrate while
# writing its couplings to the other pins again, and an internal net keeps
# its couplings as capacitance to substrate but loses its own. The cards are
# therefore rebuilt from the records of the same run.
WORD = re.compile(r'"[^"]*"|\S+')
EXT_HEADER = {"timestamp", "version", "tech", "style", "resistclasses", "parameters",
              "port", "device"}


@dataclass
class Net:
    name:        str
    line:        int
    capacitance: float                  # to substrate, aF
    killed:      bool = False
    # subnodes of the resistive netlist and Magic's value of each, aF
    subnodes:    dict[str, float] = field(default_factory=dict)

    def nodes(self) -> dict[str, float]:
        return self.subnodes or {self.name: 0.0}

    def main_node(self) -> str:
        """The node that carries the net's couplings.

        A net that extresist renamed throughout (an internal net) has no
        node of its own name, so it takes its subnode of largest value,
        where most of its wiring lies.
        """
        nodes = self.nodes()
        if self.name in nodes:
            return self.name
        return min(nodes, key=lambda node: (-nodes[node], node))


def _records(path: Path, what: str):
    """(line number, keyword, words) of each record; a quoted word keeps its quotes."""
    if not path.is_file():
        raise ExtractError(f"{what} {path} is missing")
    for number, line in enumerate(kit.read_text(path, what).splitlines(), start=1):
        words = WORD.findall(line)
        if words:
            yield number, words[0], words[1:]


def _name(path: Path, number: int, word: str) -> str:
    if len(word) < 3 or word[0] != '"' or word[-1] != '"':
        raise ExtractError(f"{path}:{number}: not a quoted name: {word}")
    return word[1:-1]


def _number(path: Path, number: int, text: str, signed: bool = False) -> float:
    try:
        value = float(text)
    except ValueError:
        raise ExtractError(f"{path}:{number}: not a number: {text}") from None
    if not (signed or value >= 0) or value != value:
        raise ExtractError(f"{path}:{number}: negative or undefined value: {text}")
    return value


def _capacitance_scale(path: Path, number: int, words: list[str]) -> float:
    # scale RSCALE CSCALE LSCALE; a capacitance times CSCALE is in aF
    if len(words) != 3:
        raise ExtractError(f"{path}:{number}: cannot parse scale record")
    return _number(path, number, words[1])


def read_ext(path: Path) -> tuple[dict[str, Net], str, list[tuple[str, str, float]]]:
    """The nets of a flat .ext file, its substrate net and its couplings (aF)."""
    nets: dict[str, Net] = {}
    substrate = None
    couplings = []
    scale = None
    for number, keyword, words in _records(path, "Magic extraction"):
        if keyword == "scale":
            scale = _capacitance_scale(path, number, words)

        elif keyword in ("node", "substrate"):
            # NAME R C X Y TYPE, then an area and a perimeter for each resist class
            if scale is None:
                raise ExtractError(f"{path}:{number}: {keyword} record before the scale record")
            if len(words) < 6 or len(words) % 2:
                raise ExtractError(f"{path}:{number}: cannot parse {keyword} record")
            name = _name(path, number, words[0])
            _number(path, number, words[1])
            capacitance = _number(path, number, words[2]) * scale
            for word in words[3:5]:
                _number(path, number, word, signed=True)
            for word in words[6:]:
                _number(path, number, word)
            if name in nets:
                raise ExtractError(f"{path}:{number}: net {name} is named twice")
            if keyword == "substrate":
                if substrate is not None:
                    raise ExtractError(f"{path}:{number}: a second substrate record")
                if capacitance:
                    raise ExtractError(f"{path}:{number}: the substrate has a capacitance "
                                       f"to itself")
                substrate = name
            nets[name] = Net(name, number, capacitance)

        elif keyword == "cap":
            if len(words) != 3:
                raise ExtractError(f"{path}:{number}: cannot parse cap record")
            pair = [_name(path, number, word) for word in words[:2]]
            for name in pair:
                if name not in nets:
                    raise ExtractError(f"{path}:{number}: cap record names {name}, which no "
                                       f"node record before it names")
            couplings.append((*pair, _number(path, number, words[2]) * scale))

        elif keyword not in EXT_HEADER:
            raise ExtractError(f"{path}:{number}: unknown record {keyword}")

    if substrate is None:
        raise ExtractError(f"{path}: no substrate record")
    return nets, substrate, couplings


def _net_of(nets: dict[str, Net], subnode: str) -> Net | None:
    # extresist names the subnodes of net A as A, A.t0, A.n1, ..., and those
    # of a_27_297# as a_27_297.t0, ...
    if subnode in nets:
        return nets[subnode]
    base = subnode.split(".", 1)[0]
    return nets.get(base) or nets.get(base + "#")


def read_res_ext(path: Path, nets: dict[str, Net]) -> None:
    """The subnodes of a .res.ext file, each added to its net of `nets`."""
    scale = None
    terminals = []
    for number, keyword, words in _records(path, "Magic resistance extraction"):
        if keyword == "scale":
            scale = _capacitance_scale(path, number, words)

        elif keyword == "killnode":
            if len(words) != 1 or _name(path, number, words[0]) not in nets:
                raise ExtractError(f"{path}:{number}: killnode names no net of the .ext")
            nets[words[0][1:-1]].killed = True

        elif keyword == "rnode":
            # NAME R C X Y 0
            if scale is None:
                raise ExtractError(f"{path}:{number}: rnode record before the scale record")
            if len(words) != 6:
                raise ExtractError(f"{path}:{number}: cannot parse rnode record")
            name = _name(path, number, words[0])
            _number(path, number, words[1])
            for word in words[3:]:
                _number(path, number, word, signed=True)
            net = _net_of(nets, name)
            if net is None:
                raise ExtractError(f"{path}:{number}: subnode {name} is of no net of the .ext")
            # a pin labelled twice has two records of one subnode
            value = _number(path, number, words[2]) * scale
            net.subnodes[name] = net.subnodes.get(name, 0.0) + value

        elif keyword == "resist":
            if len(words) != 3:
                raise ExtractError(f"{path}:{number}: cannot parse resist record")
            pair = [_name(path, number, word) for word in words[:2]]
            _number(path, number, words[2])
            net = _net_of(nets, pair[0])
            if net is None or _net_of(nets, pair[1]) is not net or \
                    not all(name in net.subnodes for name in pair):
                raise ExtractError(f"{path}:{number}: resist record joins no two subnodes "
                                   f"of one net")

        elif keyword == "device":
            terminals += [(number, word[1:-1]) for word in words if word.startswith('"')]

        else:
            raise ExtractError(f"{path}:{number}: unknown record {keyword}")

    for net in nets.values():
        if net.killed and not net.subnodes:
            raise ExtractError(f"{path}: net {net.name} is killed but has no subnode")
    known = {node for net in nets.values() for node in net.nodes()}
    for number, name in terminals:
        if name not in known:
            raise ExtractError(f"{path}:{number}: device terminal {name} is of no net")


def _femtofarads(value: float) -> str:
    # aF to fF, to 0.001 aF
    text = f"{value / 1000:.6f}".rstrip("0").rstrip(".")
    return f"{text}f"


def rebuild_capacitors(spice: Path, ext: Path, res_ext: Path) -> str:
    """Magic's resistive netlist `spice` with its capacitor cards rebuilt.

    Each net's capacitance to substrate is taken from its node record in
    `ext` and spread over its subnodes in proportion to their values in
    `res_ext`, and each cap record becomes one card between the main nodes
    of its two nets. Device and resistor cards are kept as Magic wrote them.
    """
    nets, substrate, couplings = read_ext(ext)
    read_res_ext(res_ext, nets)
    known = {node for net in nets.values() for node in net.nodes()}

    # cards of the Magic netlist
    if not spice.is_file():
        raise ExtractError(f"Magic netlist {spice} is missing")
    kept, placed, insert_at = [], set(), None
    for number, line in logical_lines(kit.read_text(spice, "Magic netlist"), spice):
        words = netlist.strip_comment(line).split()
        keyword = words[0].lower() if words else ""
        if not words or keyword.startswith("*") or keyword == ".ends":
            kept.append(line)
            continue
        if keyword == ".subckt":
            nodes = words[2:]
        elif keyword[0] == "x":
            nodes = [word for word in words if "=" not in word][1:-1]
        elif keyword[0] in "cr" and len(words) == 4 and netlist.NUMBER.match(words[3]):
            nodes = words[1:3]
        else:
            raise ExtractError(f"{spice}:{number}: cannot parse card: {line.strip()}")
        for node in nodes:
            if node not in known:
                raise ExtractError(f"{spice}:{number}: node {node} is named by no record "
                                   f"of {ext} or {res_ext}")
        if keyword[0] == "c":
            insert_at = len(kept) if insert_at is None else insert_at
            continue
        placed.update(nodes)
        kept.append(line)

    for net in nets.values():
        missing = sorted(set(net.nodes()) - placed)
        if missing:
            raise ExtractError(f"{ext}:{net.line}: net {net.name} has no place in {spice} "
                               f"(no card names {', '.join(missing)})")

    # substrate
    cards = []
    ground = nets[substrate].main_node()
    for net in nets.values():
        if net.capacitance == 0:
            continue
        nodes = net.nodes()
        total = sum(nodes.values())
        if len(nodes) > 1 and total == 0:
            raise ExtractError(f"{res_ext}: the subnodes of {net.name} have no values to "
                               f"spread its capacitance over")
        for node, value in nodes.items():
            share = net.capacitance * value / total if len(nodes) > 1 else net.capacitance
            if share > 0:
                cards.append((node, ground, share))

    # couplings
    for first, second, value in couplings:
        if value > 0:
            cards.append((nets[first].main_node(), nets[second].main_node(), value))

    written = [f"C{index} {one} {other} {_femtofarads(value)}"
               for index, (one, other, value) in enumerate(cards)]
    if insert_at is None:
        insert_at = next(index for index, line in enumerate(kept)
                         if line.strip().lower().startswith(".ends"))
    return "\n".join(kept[:insert_at] + written + kept[insert_at:]) + "\n"


# ----------------------------------------------------------------------------
# Card order
# ----------------------------------------------------------------------------
def sorted_parasitics(text: str) -> str:
    """`text` with its capacitor and resistor cards in one fixed order.

    Magic writes the same capacitors in another order, under other names,
    from one run to the next, and every deck's cache key holds the
    netlist's text. Each kind of card is sorted by its two nodes (in sorted
    order) and its value, renamed C0, C1, ... or R0, R1, ... in that order,
    and written where the first card of its kind stood.
    """
    lines = text.splitlines()
    for letter in "CR":
        cards = [index for index, line in enumerate(lines)
                 if line[:1].upper() == letter and len(line.split()) >= 4]
        if not cards:
            continue

        def key(index):
            words = lines[index].split()
            return (sorted(words[1:3]), words[3:])

        ordered = sorted(cards, key=key)
        renamed = [" ".join([f"{letter}{number}"] + lines[index].split()[1:])
                   for number, index in enumerate(ordered)]
        # the first card has no card before it, so it sits at cards[0] in `kept` too
        taken = set(cards)
        kept = [line for index, line in enumerate(lines) if index not in taken]
        lines = kept[:cards[0]] + renamed + kept[cards[0]:]
    return "\n".join(lines) + "\n"


# ----------------------------------------------------------------------------
# Whole step
# ----------------------------------------------------------------------------
def magic_version() -> str:
    run = subprocess.run(["magic", "--version"], capture_output=True, text=True,
                         stdin=subprocess.DEVNULL)
    version = run.stdout.strip().splitlines()
    if run.returncode != 0 or not version:
        raise ExtractError("magic --version printed nothing")
    return version[0]


def netlist_text(raw: Path, cell: str, parasitics: str, ports: tuple[str, ...]) -> str:
    """The text written for Magic's netlist `raw`.

    Continuation lines are joined, the head names `ports` in their order and
    the parasitic cards are sorted. With `rc` the capacitor cards are first
    rebuilt from the .ext and .res.ext files beside `raw`.
    """
    if parasitics == "rc":
        text = rebuild_capacitors(raw, raw.parent / f"{cell}.ext", raw.parent / f"{cell}.res.ext")
    else:
        text = kit.read_text(raw, "Magic netlist")
    text = reorder_ports(text, cell, ports, str(raw))
    return sorted_parasitics(text)


def extract_cell(cell: str, parasitics: str, out_folder, run_folder, generator: str) -> Path:
    """Extract `cell` and write OUT_FOLDER/CELL.spice; its path.

    The written subcircuit must hold the same devices as the kit SPICE (by
    count and model) and at least one capacitor.
    """
    from sortarc.files import write_atomic

    cell = kit.full_name(cell)
    raw = run_magic(cell, parasitics, Path(run_folder))
    text = netlist_text(raw, cell, parasitics, kit_ports(cell))
    header = (f"* {cell}: generated by {generator} (sortarc extract) with Magic {magic_version()},\n"
              f"* extract/extract.tcl and the kit's magicrc, parasitics {parasitics}, from\n"
              f"* the kit layout {kit.cell_layout(cell)}\n")
    if parasitics == "rc":
        header += "* capacitors rebuilt from the run's .ext and .res.ext (sortarc extract)\n"
    out = Path(out_folder) / f"{cell}.spice"
    write_atomic(out, header + text)

    extracted = netlist.read_subcircuit(cell, out, merge=False)
    plain = netlist.read_subcircuit(cell, merge=False)
    models = sorted(device.model for device in extracted.devices)
    if models != sorted(device.model for device in plain.devices):
        out.unlink()
        raise ExtractError(f"{cell}: the extracted devices ({len(models)}) differ from the "
                           f"kit SPICE's ({len(plain.devices)}) by count or model")
    if extracted.capacitors == 0:
        out.unlink()
        raise ExtractError(f"{cell}: the extraction wrote no capacitor")
    if parasitics == "rc" and extracted.resistors == 0:
        out.unlink()
        raise ExtractError(f"{cell}: the rc extraction wrote no resistor")
    return out
