# ============================================================================
# test_check_options.py  Command-line options of the project's checks
# ============================================================================
import pytest

from sortarc import kit
from sortarc.checks import harness
from sortarc.checks.harness import read_options


def test_options_and_other_words_are_split():
    options, words = read_options(["a", "--corner", "tt", "b"], ("--corner", "--build"))
    assert options == {"--corner": "tt", "--build": None}
    assert words == ["a", "b"]


@pytest.mark.parametrize("arguments, message", [
    (["--corner"], "--corner needs exactly one value"),
    (["--corner", "a", "--corner", "b"], "--corner needs exactly one value"),
    (["--pending", "x"], "unknown option --pending"),
])
def test_garbled_options_fail(arguments, message):
    with pytest.raises(kit.KitError, match=message):
        read_options(arguments, ("--corner", "--build"))


def test_pending_is_an_option_only_where_allowed():
    corner = kit.reference_corner().name
    with pytest.raises(kit.KitError, match="unknown option --pending"):
        harness.parse_arguments(["--corner", corner, "--pending", "p", "ebufn_8"])
    options = harness.parse_arguments(["--corner", corner, "--pending", "p", "ebufn_8"],
                                      pending=True)
    assert str(options.pending) == "p"
    with pytest.raises(kit.KitError, match="--corner is required"):
        harness.parse_arguments(["ebufn_8"])
