# ============================================================================
# test_cli.py  Command line errors, locks and the point deck
# ============================================================================
import json
import os
from pathlib import Path

import pytest

from sortarc import characterise, cli, kit, switch
from sortarc.characterise import records_path, write_records
from sortarc.files import build_lock

CASES = Path(__file__).parent / "cases" / "netlists"
CONTENTION = CASES / "contention.spice"
CONTENDED = "sky130_fd_sc_hd__case_maj3_contention"


def run(tmp_path, *words):
    return cli.main(["--build", str(tmp_path / "build"), *words])


def analysis_path(tmp_path, cell):
    return tmp_path / "build" / "analysis" / f"{cell}.json"


# ----------------------------------------------------------------------------
# Contention
# ----------------------------------------------------------------------------
def test_analyse_writes_contended_cell_and_fails(tmp_path, capsys):
    assert run(tmp_path, "analyse", "--netlist", str(CONTENTION), "case_maj3", CONTENDED) == 1
    captured = capsys.readouterr()
    assert f"analyse: {CONTENDED}: mn floats at A=0 B=1 C=0 and leaves X unknown" \
        in captured.out.splitlines()
    assert f"analyse: {CONTENDED}: contention on mn at A=1 B=1 C=0 leaves X unknown" \
        in captured.out.splitlines()
    assert "1 of 2 cells failed" in captured.err

    written = switch.read_analysis(analysis_path(tmp_path, CONTENDED), contention_allowed=True)
    assert written["contention"] == [
        {"output": "X", "vector": {"A": 0, "B": 1, "C": 0}, "node": "mn", "cause": "floating"},
        {"output": "X", "vector": {"A": 1, "B": 1, "C": 0}, "node": "mn", "cause": "contention"}]
    assert written["functions"] == {}
    assert switch.read_analysis(analysis_path(tmp_path, "sky130_fd_sc_hd__case_maj3"))


@pytest.mark.parametrize("command", ["characterise", "write", "report"])
def test_later_commands_refuse_contention(tmp_path, capsys, command):
    run(tmp_path, "analyse", "--netlist", str(CONTENTION), CONTENDED)
    defaults = tmp_path / "build" / "report" / "defaults.tt_100C_1v80.json"
    defaults.parent.mkdir(parents=True)
    defaults.write_text(json.dumps({CONTENDED: []}))
    capsys.readouterr()

    assert run(tmp_path, command, CONTENDED) == 1
    assert capsys.readouterr().err.strip().endswith(
        f"{CONTENDED}.json: mn floats at A=0 B=1 C=0 and leaves X unknown; "
        "contention on mn at A=1 B=1 C=0 leaves X unknown")


def test_failed_analysis_removes_stale_file(tmp_path, capsys):
    run(tmp_path, "analyse", "--netlist", str(CONTENTION), "case_maj3")
    stale = analysis_path(tmp_path, "sky130_fd_sc_hd__case_maj3")
    assert stale.is_file()

    # the same cell name, now read from a file that lacks it
    assert run(tmp_path, "analyse", "--netlist", str(CASES / "errors.spice"), "case_maj3") == 1
    assert "subcircuit sky130_fd_sc_hd__case_maj3 not found" in capsys.readouterr().out
    assert not stale.exists()


def test_kit_verilog_reports_contention_as_mismatch(tmp_path, capsys):
    from sortarc.checks import kit_verilog

    # The case gate has the ports and function of maj3_1, so it is checked
    # against that kit model under the kit name.
    analysis = switch.analyse(CONTENDED, CONTENTION)
    path = tmp_path / "maj3_1.json"
    switch.write_analysis({**analysis, "cell": "sky130_fd_sc_hd__maj3_1"}, path)
    assert kit_verilog.main([str(path)]) == 1
    assert capsys.readouterr().out.splitlines() == [
        "kit-verilog: sky130_fd_sc_hd__maj3_1 X mismatch at A=0 B=1 C=0: analysis X, kit 0",
        "kit-verilog: sky130_fd_sc_hd__maj3_1 X mismatch at A=1 B=1 C=0: analysis X, kit 1",
        "kit-verilog: 1 cells, 2 mismatches",
    ]


# ----------------------------------------------------------------------------
# Order of commands and cell lists
# ----------------------------------------------------------------------------
def test_characterise_before_analyse_names_command(tmp_path, capsys):
    assert run(tmp_path, "characterise", "mux2i_1") == 1
    path = analysis_path(tmp_path, "sky130_fd_sc_hd__mux2i_1")
    assert capsys.readouterr().err.strip() == (
        f"sortarc characterise: error: analysis missing: {path}; "
        f"run sortarc --build {tmp_path / 'build'} analyse sky130_fd_sc_hd__mux2i_1 first")


def test_default_build_hint_has_no_build_option(tmp_path, capsys, monkeypatch):
    monkeypatch.chdir(tmp_path)
    assert cli.main(["write", "mux2i_1"]) == 1
    assert capsys.readouterr().err.strip() == (
        "sortarc write: error: analysis missing: build/analysis/sky130_fd_sc_hd__mux2i_1.json; "
        "run sortarc analyse sky130_fd_sc_hd__mux2i_1 first")


def test_write_before_characterise_names_command(tmp_path, capsys):
    run(tmp_path, "analyse", "inv_1")
    assert run(tmp_path, "write", "--corner", "ss_125C_1v60", "inv_1") == 1
    assert capsys.readouterr().err.strip().endswith(
        "; run sortarc --build " + str(tmp_path / "build")
        + " characterise --corner ss_125C_1v60 sky130_fd_sc_hd__inv_1 first")


def test_duplicate_cell_refused(tmp_path, capsys):
    cells = tmp_path / "cells.txt"
    cells.write_text("inv_1\nbuf_1\ninv_1\n")
    assert run(tmp_path, "analyse", "--cell-list", str(cells)) == 1
    assert "cells.txt:3: sky130_fd_sc_hd__inv_1 is listed twice (first at line 1)" \
        in capsys.readouterr().err
    assert not (tmp_path / "build").exists()

    cells.write_text("inv_1\nbuf_1\n")
    assert run(tmp_path, "analyse", "buf_1", "--cell-list", str(cells)) == 1
    assert "cells.txt:2: sky130_fd_sc_hd__buf_1 is also given on the command line" \
        in capsys.readouterr().err


def test_binary_cell_list_refused(tmp_path, capsys):
    cells = tmp_path / "cells.txt"
    cells.write_bytes(b"\x1f\x8b\x08\x00")
    assert run(tmp_path, "analyse", "--cell-list", str(cells)) == 1
    assert f"cell list {cells} is not a text file" in capsys.readouterr().err


# ----------------------------------------------------------------------------
# Corners
# ----------------------------------------------------------------------------
def test_corners_command(capsys):
    assert cli.main(["corners"]) == 0
    assert capsys.readouterr().out.split() == ["tt_100C_1v80", "ss_125C_1v60", "ss_150C_1v60"]
    assert cli.main(["corners", "--reference"]) == 0
    assert capsys.readouterr().out.split() == ["tt_100C_1v80"]


def test_unknown_corner_refused(tmp_path, capsys):
    assert run(tmp_path, "characterise", "--corner", "nokit", "inv_1") == 1
    assert "unknown corner 'nokit'" in capsys.readouterr().err



# ----------------------------------------------------------------------------
# Write and report of a three-state cell
# ----------------------------------------------------------------------------
EBUFN = "sky130_fd_sc_hd__ebufn_8"


def made_up_ebufn_build(tmp_path):
    from test_model import TT, ebufn_records

    from sortarc.header import kit_grid
    from sortarc.kit import grid_liberty

    assert run(tmp_path, "analyse", EBUFN) == 0
    grid = kit_grid(EBUFN, grid_liberty(TT), "Z")
    path = characterise.records_path(tmp_path / "build", TT, EBUFN)
    characterise.write_records(path, EBUFN, TT, ebufn_records(grid))


def test_write_and_report_a_three_state_cell(tmp_path, capsys):
    made_up_ebufn_build(tmp_path)
    assert run(tmp_path, "write", "--corner", "tt_100C_1v80", EBUFN) == 0
    assert run(tmp_path, "report", "--corner", "tt_100C_1v80", EBUFN) == 0

    report = tmp_path / "build" / "report"
    written = json.loads((report / "defaults.tt_100C_1v80.json").read_text())[EBUFN]
    assert sorted({choice["timing_type"] for choice in written["defaults"]}) == [
        "combinational", "three_state_disable", "three_state_enable"]
    assert written["max_capacitance"]["Z"] == pytest.approx((1.5 / 1.4 - 0.16) / 8)
    text = (report / "arcs.tt_100C_1v80.md").read_text()
    assert "### TE_B to Z, three-state enable" in text
    assert "### TE_B to Z, three-state disable" in text


def test_report_from_an_older_defaults_file_names_the_write(tmp_path, capsys):
    made_up_ebufn_build(tmp_path)
    defaults = tmp_path / "build" / "report" / "defaults.tt_100C_1v80.json"
    defaults.parent.mkdir(parents=True)
    defaults.write_text(json.dumps({EBUFN: []}))
    capsys.readouterr()
    assert run(tmp_path, "report", "--corner", "tt_100C_1v80", EBUFN) == 1
    assert capsys.readouterr().err.strip().endswith(
        f"lacks its defaults or max_capacitance; run sortarc --build {tmp_path / 'build'} "
        f"write --corner tt_100C_1v80 {EBUFN} again")


# ----------------------------------------------------------------------------
# Locks and the point deck
# ----------------------------------------------------------------------------
def no_jobs(monkeypatch, build):
    (build / "analysis").mkdir(parents=True)
    (build / "analysis" / "sky130_fd_sc_hd__inv_1.json").write_text("{}")
    monkeypatch.setattr(characterise, "cell_jobs", lambda *args: [])
    monkeypatch.setattr(switch, "read_analysis", lambda path: {})


@pytest.mark.parametrize("command", ["characterise", "write", "report"])
def test_a_locked_corner_stops_every_command_on_it(tmp_path, monkeypatch, capsys, command):
    no_jobs(monkeypatch, tmp_path)
    arguments = ["--build", str(tmp_path), command, "--corner", "tt_100C_1v80", "inv_1"]
    with build_lock(tmp_path, "corner.tt_100C_1v80"):
        assert cli.main(arguments) == 1
    error = capsys.readouterr().err
    assert f"corner.tt_100C_1v80.lock is held by process {os.getpid()}" in error

    # another corner is free
    other = ["--build", str(tmp_path), command, "--corner", "ss_125C_1v60", "inv_1"]
    with build_lock(tmp_path, "corner.tt_100C_1v80"):
        cli.main(other)
    assert "is held by" not in capsys.readouterr().err


WRITE_DURING_CHARACTERISE = """
import sys
sys.path.insert(0, {tests!r})
from sortarc import characterise, cli, switch
from test_spice_cache import RcJob

characterise.cell_jobs = lambda *args: [RcJob(1e-15, pause=120, pid_folder={pids!r})]
switch.read_analysis = lambda path: {{}}
sys.exit(cli.main(["--build", {build!r}, "characterise", "-j", "1", "inv_1"]))
"""


def test_write_is_refused_while_characterise_holds_the_corner(tmp_path, monkeypatch, capsys):
    import signal
    import subprocess
    import sys
    import time

    no_jobs(monkeypatch, tmp_path)
    pids = tmp_path / "pids"
    pids.mkdir()
    script = WRITE_DURING_CHARACTERISE.format(tests=str(Path(__file__).parent), pids=str(pids),
                                              build=str(tmp_path))
    running = subprocess.Popen([sys.executable, "-c", script], stdout=subprocess.DEVNULL,
                               stderr=subprocess.DEVNULL)
    try:
        deadline = time.monotonic() + 120
        while not list(pids.iterdir()):
            assert running.poll() is None and time.monotonic() < deadline
            time.sleep(0.2)
        assert cli.main(["--build", str(tmp_path), "write", "inv_1"]) == 1
        assert f"is held by process {running.pid}" in capsys.readouterr().err
    finally:
        running.send_signal(signal.SIGTERM)
        running.wait(timeout=30)


def test_build_may_follow_the_command(tmp_path, capsys):
    assert cli.main(["analyse", "--build", str(tmp_path / "after"), "inv_1"]) == 0
    assert analysis_path(tmp_path / "x", "sky130_fd_sc_hd__inv_1").name in \
        {path.name for path in (tmp_path / "after" / "analysis").iterdir()}

    # the same folder on both sides is one folder
    assert cli.main(["--build", str(tmp_path / "after"), "analyse", "--build",
                     str(tmp_path / "after"), "inv_1"]) == 0


def test_two_build_folders_are_refused(tmp_path, capsys):
    with pytest.raises(SystemExit) as stop:
        cli.main(["--build", str(tmp_path / "before"), "analyse", "--build",
                  str(tmp_path / "after"), "inv_1"])
    assert stop.value.code == 2
    assert (f"--build {tmp_path / 'before'} before the command and --build "
            f"{tmp_path / 'after'} after it name two folders") in capsys.readouterr().err
    assert list(tmp_path.iterdir()) == []


@pytest.mark.parametrize("command, message", [
    ("write", "analysis missing: {typo}/analysis/sky130_fd_sc_hd__inv_1.json; run sortarc "
              "--build {typo} analyse sky130_fd_sc_hd__inv_1 first"),
    ("characterise", "analysis missing: {typo}/analysis/sky130_fd_sc_hd__inv_1.json"),
    ("report", "build folder {typo} does not exist"),
])
def test_mistyped_build_folder_leaves_nothing(tmp_path, capsys, command, message):
    typo = tmp_path / "biuld"
    assert cli.main(["--build", str(typo), command, "inv_1"]) == 1
    assert message.format(typo=typo) in capsys.readouterr().err
    assert not typo.exists()


def test_pending_list_that_is_not_utf8_is_named(tmp_path, capsys):
    pending = tmp_path / "pending"
    pending.write_bytes("miss:study:bus-rc-rlc:rlc-worst  caf\xe9 au lait\n".encode("latin-1"))
    assert cli.main(["--build", str(tmp_path / "b"), "study", "bus", "--pending",
                     str(pending)]) == 1
    error = capsys.readouterr().err
    assert f"open-item list {pending} is not a text file (byte 0xe9" in error
    assert "Traceback" not in error


@pytest.mark.parametrize("count", ["0", "-1", "two"])
@pytest.mark.parametrize("command", [["characterise", "inv_1"], ["study", "bus"]])
def test_deck_count_must_be_positive(tmp_path, capsys, command, count):
    with pytest.raises(SystemExit) as done:
        cli.main(["--build", str(tmp_path), *command, "-j", count])
    assert done.value.code == 2
    assert "deck count" in capsys.readouterr().err


def test_a_refusal_is_printed_alone(tmp_path, monkeypatch, capsys):
    from test_spice_cache import RcJob, records_in

    no_jobs(monkeypatch, tmp_path)
    monkeypatch.setattr(characterise, "cell_jobs", lambda *args: [RcJob(10e-15)])
    arguments = ["--build", str(tmp_path), "characterise", "-j", "1", "inv_1"]
    assert cli.main(arguments) == 0
    assert "1 jobs: 1 decks" in capsys.readouterr().out

    # an edited record is refused before any deck runs, with no summary line
    records_in(tmp_path)[0].write_text("not json")
    assert cli.main(arguments) == 1
    output = capsys.readouterr()
    assert output.out == ""
    assert output.err.count("\n") == 1 and "sortarc characterise: error:" in output.err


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


def test_help_names_corners_jobs_and_files(capsys):
    from sortarc.spice import default_workers

    with pytest.raises(SystemExit) as done:
        cli.main(["characterise", "--help"])
    assert done.value.code == 0
    text = " ".join(capsys.readouterr().out.split())
    assert "one of tt_100C_1v80, ss_125C_1v60, ss_150C_1v60 (corners.toml)" in text
    assert f"(default {default_workers()}, three quarters of the cores" in text
    assert "BUILD/records/CORNER/CELL.json" in text


def three_state_records(tmp_path):
    assert run(tmp_path, "analyse", "ebufn_8") == 0
    base = {"cell": kit.full_name("ebufn_8"), "corner": "tt_100C_1v80", "related_pin": "TE_B",
            "output": "Z", "side": {"A": 1}, "step_check": {}}
    enable = {**base, "kind": "tristate_enable", "points": [
        {"slew": 0.01, "load": 0.0101671, "in_edge": "fall", "out_edge": "rise",
         "delay": 0.051, "transition": 0.046, "tstop": 0.67, "doublings": 0}]}
    disable = {**base, "kind": "tristate_disable", "load": 0.0101671, "points": [
        {"slew": 0.01, "in_edge": "rise", "out_edge": "fall", "delay": 0.033,
         "current_initial": 0.47, "current_final": -0.0001, "tstop": 0.37, "doublings": 0}]}
    path = records_path(tmp_path / "build", "tt_100C_1v80", kit.full_name("ebufn_8"))
    write_records(path, kit.full_name("ebufn_8"), "tt_100C_1v80", [enable, disable])


def test_deck_writes_enable_and_disable_points(tmp_path, capsys):
    three_state_records(tmp_path)
    common = ["deck", "ebufn_8", "--pin", "TE_B", "--output", "Z", "--side", "A=1",
              "--slew", "0.01"]

    assert run(tmp_path, *common, "--load", "0.0101671", "--out", str(tmp_path / "both")) == 1
    assert "ebufn_8 arc TE_B to Z with side state A=1 is timed as enable and disable; " \
           "choose one with --type" in capsys.readouterr().err

    assert run(tmp_path, *common, "--type", "enable", "--load", "0.0101671",
               "--out", str(tmp_path / "enable")) == 0
    text = (tmp_path / "enable" / "deck.sp").read_text()
    assert ".ic v(z)=0" in text
    assert ".meas tran delay trig v(te_b) val=0.9 fall=1 targ v(z) val=0.9 rise=last" in text
    assert "record delay 0.051 ns, transition 0.046 ns" in capsys.readouterr().out

    assert run(tmp_path, *common, "--type", "disable", "--out", str(tmp_path / "disable")) == 0
    text = (tmp_path / "disable" / "deck.sp").read_text()
    assert "vz z 0 0.9" in text
    assert "targ i(vz) val=4.7e-05 fall=last" in text
    assert "record delay 0.033 ns, initial current 0.47 mA" in capsys.readouterr().out

    assert run(tmp_path, *common, "--type", "disable", "--load", "0.0101671",
               "--out", str(tmp_path / "loaded")) == 1
    assert "a disable record has no load axis" in capsys.readouterr().err
    assert run(tmp_path, *common, "--type", "enable", "--out", str(tmp_path / "bare")) == 1
    assert "a tristate_enable record needs --load" in capsys.readouterr().err
    assert run(tmp_path, *common, "--type", "enable", "--load", "0.0101671", "--edge", "rise",
               "--out", str(tmp_path / "rising")) == 1
    assert "0 points at slew 0.01, load 0.0101671, input rise" in capsys.readouterr().err


# ----------------------------------------------------------------------------
# Netlist named by the analysis
# ----------------------------------------------------------------------------
def test_netlist_pattern_names_each_cell_and_is_recorded(tmp_path, capsys):
    folder = tmp_path / "netlists"
    folder.mkdir()
    for cell in ("case_fingers", "case_maj3"):
        source = CASES / ("fingers.spice" if cell == "case_fingers" else "contention.spice")
        (folder / f"sky130_fd_sc_hd__{cell}.spice").write_text(source.read_text())
    assert run(tmp_path, "analyse", "--netlist", str(folder / "{cell}.spice"),
               "case_fingers", "case_maj3") == 0
    for cell in ("case_fingers", "case_maj3"):
        written = switch.read_analysis(analysis_path(tmp_path, f"sky130_fd_sc_hd__{cell}"))
        assert written["netlist"] == {
            "path": str((folder / f"sky130_fd_sc_hd__{cell}.spice").resolve()),
            "source": "spice", "capacitors": 0, "resistors": 0, "capacitance_ff": 0.0}
        assert characterise.simulated_netlist(written) == \
            (folder / f"sky130_fd_sc_hd__{cell}.spice").resolve()


def test_a_plain_analysis_names_the_kit_spice():
    assert characterise.simulated_netlist(switch.analyse("inv_1")) == kit.cell_spice().resolve()


@pytest.mark.parametrize("change, message", [
    (lambda a: a.pop("netlist"), "the analysis names no netlist"),
    (lambda a: a["netlist"].update(source="cdl"), "was read from cdl, which is never simulated"),
    (lambda a: a["netlist"].update(path="/nonexistent/cell.spice"),
     "netlist /nonexistent/cell.spice named by the analysis is missing"),
])
def test_a_missing_or_wrong_netlist_fails(change, message):
    analysis = switch.analyse("inv_1")
    change(analysis)
    with pytest.raises(characterise.CharacteriseError, match=message):
        characterise.simulated_netlist(analysis)


def test_merge_refuses_a_garbled_library_name(tmp_path, capsys):
    with pytest.raises(SystemExit):
        run(tmp_path, "merge", "--library", "a/b", "inv_1")
    assert "library name 'a/b' is not a plain name" in capsys.readouterr().err
