# ============================================================================
# test_cli.py  Command line errors, locks and the point deck
# ============================================================================
import os

import pytest

from sortarc import characterise, cli, switch
from sortarc.files import build_lock


def no_jobs(monkeypatch):
    monkeypatch.setattr(characterise, "arc_jobs", lambda *args: [])
    monkeypatch.setattr(characterise, "pin_cap_jobs", lambda *args: [])
    monkeypatch.setattr(switch, "read_analysis", lambda path: {})


def test_characterise_on_a_locked_corner_stops(tmp_path, monkeypatch, capsys):
    no_jobs(monkeypatch)
    arguments = ["--build", str(tmp_path), "characterise", "--corner", "tt_100C_1v80", "inv_1"]
    with build_lock(tmp_path, "characterise.tt_100C_1v80"):
        assert cli.main(arguments) == 1
    error = capsys.readouterr().err
    assert f"characterise.tt_100C_1v80.lock is held by process {os.getpid()}" in error


@pytest.mark.parametrize("side, message", [
    (["B=2"], "side input 'B=2' is not PIN=0 or PIN=1"),
    (["B"], "side input 'B' is not PIN=0 or PIN=1"),
    (["B=1", "B=0"], "side input 'B=0' is not PIN=0 or PIN=1, once per pin"),
])
def test_deck_refuses_a_garbled_side_state(tmp_path, monkeypatch, capsys, side, message):
    monkeypatch.setattr(switch, "read_analysis", lambda path: {})
    arguments = ["--build", str(tmp_path), "deck", "xnor2_2", "--pin", "A", "--output", "Y",
                 "--slew", "0.01", "--load", "0.0005", "--out", str(tmp_path / "deck"),
                 "--side", *side]
    assert cli.main(arguments) == 1
    assert message in capsys.readouterr().err
