# ============================================================================
# test_vectors.py  Input vector text
# ============================================================================
from sortarc.vectors import vector_text


def test_input_i_is_bit_i():
    assert vector_text(["A", "B", "C"], 0b101) == "A=1 B=0 C=1"
    assert vector_text(["A", "B", "C"], 0b010) == "A=0 B=1 C=0"
