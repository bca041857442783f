# ============================================================================
# enable.py  Three-state enable over the slew and load grid
# ============================================================================
from __future__ import annotations

from dataclasses import dataclass
from typing import ClassVar

from sortarc.spice import measure
from sortarc.spice.decks import DeckError, node, spice_number
from sortarc.spice.jobs.base import register
from sortarc.spice.jobs.arc import ArcJob


@register
@dataclass
class EnableJob(ArcJob):
    """An arc timed on the enabling edge alone, with the output starting from the
    rail opposite `driven_level`, the level the cell drives once enabled."""

    kind: ClassVar[str] = "tristate_enable"
    template: ClassVar[str] = "tristate_enable"

    enable_edge: str
    driven_level: int

    def __post_init__(self):
        super().__post_init__()
        if self.enable_edge not in measure.EDGES:
            raise DeckError(f"{self.label()}: enabling edge must be rise or fall, "
                            f"not {self.enable_edge!r}")
        if isinstance(self.driven_level, bool) or self.driven_level not in (0, 1):
            raise DeckError(f"{self.label()}: driven level must be 0 or 1, "
                            f"not {self.driven_level!r}")

    def edges(self) -> tuple[str, ...]:
        return (self.enable_edge,)

    def start_level(self) -> int:
        return 1 - self.driven_level

    def deck_values(self) -> dict:
        return {"initial_level": spice_number(self.corner.vdd * self.start_level())}

    def initial_conditions(self) -> str:
        return f".ic v({node(self.output)})={spice_number(self.corner.vdd * self.start_level())}"

    def program_values(self) -> dict:
        return {"driven_level": self.driven_level}
