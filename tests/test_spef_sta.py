# ============================================================================
# test_spef_sta.py  Written SPEF read by OpenSTA on an inverter top
# ============================================================================
import re
import shutil
import subprocess
from pathlib import Path

from sortarc import loads, spef
from sortarc.spef import Connection, Net

LIBERTY = Path(__file__).parents[1] / "samples" / "tt_100C_1v80" / "sky130_fd_sc_hd__inv_1.lib"
INV = "sky130_fd_sc_hd__inv_1"


def nets():
    layer = loads.read_layer("met1")
    output = loads.ladder(layer, 1200.0, 20, 100.0, root="u1:Y", prefix="out:")
    input_tree = loads.ladder(layer, 40.0, 2, 100.0, root="in", prefix="in:")
    return [
        Net("in", [Connection("P", "in", "I"), Connection("I", "u1:A", "I", INV)],
            input_tree.renamed({"in:2": "u1:A"})),
        Net("out", [Connection("I", "u1:Y", "O", INV), Connection("P", "out", "O")],
            output.renamed({"out:20": "out"})),
    ]


def run_sta(tmp_path, written):
    assert shutil.which("sta"), "OpenSTA (sta) is not on PATH"
    verilog = tmp_path / "top.v"
    verilog.write_text(spef.verilog_top("top", [(INV, "u1", {"A": "in", "Y": "out"})],
                                        [("in", "input"), ("out", "output")]))
    parasitics = tmp_path / "top.spef"
    parasitics.write_text(spef.write_spef("top", written))
    script = tmp_path / "top.tcl"
    script.write_text(f"read_liberty {LIBERTY}\n"
                      f"read_verilog {verilog}\n"
                      f"link_design top\n"
                      f"read_spef {parasitics}\n"
                      f"report_parasitic_annotation -report_unannotated\n"
                      f"report_net -digits 6 out\n")
    result = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(script)],
                            capture_output=True, text=True, cwd=tmp_path)
    return result.returncode, result.stdout + result.stderr


def test_sta_annotates_the_written_net(tmp_path):
    written = nets()
    code, output = run_sta(tmp_path, written)
    assert code == 0, output
    assert not [line for line in output.splitlines() if "Warning" in line or "Error" in line], output
    assert "Found 0 unannotated drivers." in output
    assert "Found 0 partially unannotated drivers." in output

    # OpenSTA's wire capacitance of the net is the tree's total
    wire = re.search(r"^\s*Wire capacitance: (\S+)", output, re.MULTILINE)
    assert wire, output
    assert abs(float(wire.group(1)) - written[1].tree.total_capacitance) < 1e-6
    assert re.search(r"^\s*u1/Y output \(sky130_fd_sc_hd__inv_1\)", output, re.MULTILINE)


def test_sta_reports_a_net_left_out(tmp_path):
    code, output = run_sta(tmp_path, nets()[1:])
    assert code == 0, output
    assert re.search(r"Found 1 unannotated drivers\.\n\s*in\n", output), output
