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
"""
from __future__ import annotations

import os
import re
import shutil
import subprocess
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
# Port order
# ----------------------------------------------------------------------------
def kit_ports(cell: str, plain_path=None) -> tuple[str, ...]:
    return netlist.read_subcircuit(cell, plain_path).ports


def reorder_ports(text: str, cell: str, ports: tuple[str, ...], where: str) -> str:
    """`text` with the head of subcircuit `cell` naming `ports` in their order.

    The extracted head must name the same ports as the kit's, in any order.
    """
    lines = text.splitlines()
    heads = [index for index, line in enumerate(lines)
             if (match := HEAD.match(line.strip())) and match.group(1) == cell]
    if len(heads) != 1:
        raise ExtractError(f"{where} has {len(heads)} .subckt {cell} lines, expected 1")
    index = heads[0]
    # a head that goes on over + lines is joined first
    end = index + 1
    while end < len(lines) and lines[end].lstrip().startswith("+"):
        end += 1
    words = " ".join([lines[index]] + [line.lstrip()[1:] for line in lines[index + 1:end]]).split()
    found = tuple(words[2:])
    if sorted(found) != sorted(ports) or len(set(found)) != len(found):
        missing = sorted(set(ports) - set(found))
        extra = sorted(set(found) - set(ports))
        raise ExtractError(f"{where}: ports of {cell} differ from the kit SPICE's "
                           f"(missing {', '.join(missing) or '-'}, extra {', '.join(extra) or '-'})")
    lines[index:end] = [" ".join([".subckt", cell, *ports])]
    return "\n".join(lines) + "\n"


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


def extract_cell(cell: str, parasitics: str, out_folder, run_folder, generator: str) -> Path:
    """Extract `cell` and write OUT_FOLDER/CELL.spice; its path.

    The written subcircuit must hold the same devices as the kit SPICE (by
    count and model) and at least one capacitor.
    """
    from sortarc.files import write_atomic

    cell = kit.full_name(cell)
    raw = run_magic(cell, parasitics, Path(run_folder))
    text = reorder_ports(kit.read_text(raw, "Magic netlist"), cell, kit_ports(cell), str(raw))
    text = sorted_parasitics(text)
    header = (f"* {cell}: generated by {generator} (sortarc extract) with Magic {magic_version()},\n"
              f"* extract/extract.tcl and the kit's magicrc, parasitics {parasitics}, from\n"
              f"* the kit layout {kit.cell_layout(cell)}\n")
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
