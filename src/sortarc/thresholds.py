# ============================================================================
# thresholds.py  Measurement thresholds read from the kit header
# ============================================================================
from __future__ import annotations

from dataclasses import dataclass


@dataclass(frozen=True)
class Thresholds:
    """Fractions of the supply, as the Liberty *_pct attributes divided by 100."""

    input_rise: float
    input_fall: float
    output_rise: float
    output_fall: float
    slew_lower_rise: float
    slew_upper_rise: float
    slew_lower_fall: float
    slew_upper_fall: float
    slew_derate: float

    def ramp_time(self, slew: float, edge: str) -> float:
        """Full-swing time of a straight input ramp whose measured slew is `slew`."""
        if edge == "rise":
            span = self.slew_upper_rise - self.slew_lower_rise
        elif edge == "fall":
            span = self.slew_upper_fall - self.slew_lower_fall
        else:
            raise ValueError(f"edge must be rise or fall, not {edge!r}")
        return slew * self.slew_derate / span
