# ============================================================================
# vectors.py  Input vector text for analyses and checks
# ============================================================================
from __future__ import annotations


def vector_text(inputs, vector: int) -> str:
    """Input values of vector index `vector`, where input i is bit i."""
    return " ".join(f"{pin}={(vector >> index) & 1}" for index, pin in enumerate(inputs))
