# ============================================================================
# cdl.py  CDL reader for kit cell schematics
# ============================================================================
from __future__ import annotations

from pathlib import Path

from sortarc import kit, netlist
from sortarc.netlist import Device, NetlistError, Subcircuit, merge_fingers

# Layout-stress and geometry parameters, read and dropped
STRESS_PARAMETERS = {
    "sa", "sb", "sd", "topography", "area", "perim",
    "ad", "as", "pd", "ps", "nrd", "nrs", "nf",
}


# ----------------------------------------------------------------------------
# Device cards
# ----------------------------------------------------------------------------
def _parse_device(path: Path, number: int, card: str) -> Device:
    # Drop the stress terms first because some carry words (topography=normal)
    # that the SPICE card parser would refuse as values.
    kept = [token for token in card.split()
            if "=" not in token or token.partition("=")[0].lower() not in STRESS_PARAMETERS]
    return netlist._parse_device(path, number, " ".join(kept))


# ----------------------------------------------------------------------------
# Subcircuit reader
# ----------------------------------------------------------------------------
def read_subcircuit(cell: str, path=None, merge: bool = True) -> Subcircuit:
    name = kit.full_name(cell)
    path = Path(path) if path is not None else kit.cell_cdl()
    if not path.is_file():
        raise NetlistError(f"CDL missing: {path}")
    cards = netlist._logical_lines(path, netlist.strip_comment)
    return netlist.read_cards(path, name, cards, "m", _parse_device, merge)
