# ============================================================================
# test_spef.py  SPEF write, read back and read errors
# ============================================================================
from pathlib import Path

import pytest

from sortarc import loads, spef
from sortarc.loads import Layer, RCTree
from sortarc.spef import Connection, Net, SpefError

CASES = Path(__file__).parent / "cases" / "spef"
MET1 = Layer("met1", 0.8929, 1.72375e-4, 30.0, 3.179e-3, 3.094e-7, ())
INV = "sky130_fd_sc_hd__inv_1"


def ladder_net():
    tree = loads.ladder(MET1, 800.0, 6, 100.0, root="u1:Y", prefix="out:")
    return Net("out", [Connection("I", "u1:Y", "O", INV), Connection("P", "out", "O")],
               tree.renamed({"out:6": "out"}))


def branched_net():
    tree = loads.branched(MET1, 125.0, [("u3:X", "t", 120.0), ("t", "u4:A", 340.0),
                                        ("t", "k", 75.0), ("k", "u5:B", 510.0)],
                          root="u3:X", receivers={"u4:A": 0.0024, "u5:B": 0.0031})
    return Net("n7", [Connection("I", "u3:X", "O", "sky130_fd_sc_hd__buf_1"),
                      Connection("I", "u4:A", "I", INV),
                      Connection("I", "u5:B", "I", "sky130_fd_sc_hd__nand2_1")], tree)


def written():
    return spef.write_spef("top", [ladder_net(), branched_net()])


def edited(old, new, text=None):
    text = text or written()
    assert text.count(old) == 1
    start = text.index(old) + len(old) - len(old.lstrip("\n"))
    return text.replace(old, new), text.count("\n", 0, start) + 1


# ----------------------------------------------------------------------------
# Write and read back
# ----------------------------------------------------------------------------
def test_read_back_gives_the_same_elements():
    nets = [ladder_net(), branched_net()]
    back = spef.read_spef(spef.write_spef("top", nets))
    assert list(back) == ["out", "n7"]

    for net in nets:
        again = back[net.name]
        assert again.connections == net.connections
        assert again.total_capacitance == pytest.approx(net.total_capacitance, rel=1e-9)
        names = spef._spef_names(net)
        assert again.tree.root == names[net.tree.root]
        assert again.tree.capacitance == pytest.approx(
            {names[node]: value for node, value in net.tree.capacitance.items()}, rel=1e-9)
        assert [row[:2] for row in again.tree.resistors] == \
            [(names[parent], names[child]) for parent, child, _ in net.tree.resistors]
        assert [row[2] for row in again.tree.resistors] == \
            pytest.approx([row[2] for row in net.tree.resistors], rel=1e-9)


def test_internal_nodes_are_named_after_the_net():
    back = spef.read_spef(written())["n7"]
    assert back.tree.nodes == ["u3:X", "n7:1", "u4:A", "n7:2", "u5:B"]
    assert back.tree.root == "u3:X"
    assert back.tree.resistors[2][:2] == ("n7:1", "n7:2")


def test_writing_twice_gives_the_same_text():
    first = written()
    assert first == written()
    assert '*DATE "not recorded"' in first.splitlines()


# ----------------------------------------------------------------------------
# Read back against the nets written
# ----------------------------------------------------------------------------
def check_text(text):
    spef.check_read_back([ladder_net(), branched_net()], spef.read_spef(text, "a.spef"),
                         "a.spef")


def test_read_back_of_the_written_text_passes():
    check_text(written())


@pytest.mark.parametrize("old, new, message", [
    ("*C_UNIT 1 PF", "*C_UNIT 1 FF",
     r"net out has a total capacitance of 0.0001379 pF read back and 0.1379 pF written"),
    ("*R_UNIT 1 OHM", "*R_UNIT 1 KOHM",
     r"net out has a total resistance of 874360.582 ohm read back and 874.360582 ohm written"),
    ("6 out:5 out ", "6 out:5 out:6 145.72676359653332\n7 out:6 out 0.0 // ",
     r"net out has 8 nodes read back and 7 written"),
])
def test_read_back_unlike_the_nets_written_fails_naming_the_file(old, new, message):
    text, _ = edited(old, new)
    with pytest.raises(SpefError, match="^a.spef: " + message):
        check_text(text)


def test_dropped_net_fails_naming_the_file():
    text = written()
    with pytest.raises(SpefError, match="^a.spef: net n7 was written but not read back"):
        check_text(text[:text.index("*D_NET n7")])


def test_net_not_written_fails_naming_the_file():
    back = spef.read_spef(written(), "a.spef")
    with pytest.raises(SpefError, match="^a.spef: net n7 was read back but not written"):
        spef.check_read_back([ladder_net()], back, "a.spef")


@pytest.mark.parametrize("share, passed", [(0.5e-9, True), (2e-9, False)])
def test_read_back_capacitance_just_past_the_tolerance(share, passed):
    # the driver's capacitor, with the net's total moved alike
    net = ladder_net()
    value = net.tree.capacitance["u1:Y"]
    changed = value + share * net.tree.total_capacitance
    total = net.tree.total_capacitance - value + changed
    text = written().replace(f"1 u1:Y {value!r}", f"1 u1:Y {changed!r}").replace(
        f"*D_NET out {net.total_capacitance!r}", f"*D_NET out {total!r}")
    if passed:
        check_text(text)
    else:
        with pytest.raises(SpefError, match="^a.spef: net out has a total capacitance"):
            check_text(text)


# ----------------------------------------------------------------------------
# Other units
# ----------------------------------------------------------------------------
def test_other_units_read_as_pf_and_ohm():
    path = CASES / "units.spef"
    net = spef.read_spef(path.read_text(), str(path))["out"]
    assert net.total_capacitance == pytest.approx(0.0125, rel=1e-12)
    assert net.tree.capacitance == pytest.approx({"u1:Y": 0.0015, "out:1": 0.004, "out": 0.003,
                                                  "u2:A": 0.004}, rel=1e-12)
    assert net.tree.resistors == [("u1:Y", "out:1", pytest.approx(250.0)),
                                  ("out:1", "out", pytest.approx(500.0)),
                                  ("out:1", "u2:A", pytest.approx(125.0))]
    assert net.driver.name == "u1:Y"


# ----------------------------------------------------------------------------
# Read errors
# ----------------------------------------------------------------------------
def test_garbled_value_fails_with_its_line():
    text, number = edited("2 out:1 out:2 ", "2 out:1 out:2 4x.1 // ")
    with pytest.raises(SpefError, match=rf"^<spef>:{number}: resistance '4x.1' is not a number"):
        spef.read_spef(text)


def test_garbled_keyword_line_fails_with_its_line():
    text, number = edited("*C_UNIT 1 PF", "*C_UNIT 1 PICO")
    with pytest.raises(SpefError, match=rf"^a.spef:{number}: \*C_UNIT unit PICO"):
        spef.read_spef(text, "a.spef")


def test_total_just_past_the_tolerance_fails():
    net = ladder_net()
    total = net.tree.total_capacitance
    near = spef.write_spef("top", [ladder_net()]).replace(
        f"*D_NET out {total!r}", f"*D_NET out {total * (1 + 0.5e-6)!r}")
    assert spef.read_spef(near)["out"].total_capacitance == pytest.approx(total, rel=1e-6)

    text, number = edited(f"*D_NET out {total!r}", f"*D_NET out {total * (1 + 2e-6)!r}",
                          spef.write_spef("top", [ladder_net()]))
    with pytest.raises(SpefError, match=rf"^<spef>:{number}: net out: total capacitance .* "
                                        r"differs from the"):
        spef.read_spef(text)


def test_coupling_capacitor_fails():
    text, number = edited("5 u5:B ", "5 u5:B out:2 ")
    with pytest.raises(SpefError, match=rf"^<spef>:{number}: coupling capacitor 5"):
        spef.read_spef(text)


def test_name_map_fails():
    text, number = edited("*PORTS", "*NAME_MAP\n*1 out\n*PORTS")
    with pytest.raises(SpefError, match=rf"^<spef>:{number}: \*NAME_MAP: name maps are not read"):
        spef.read_spef(text)


def test_connection_attribute_fails():
    text, number = edited("*I u4:A I *D " + INV, "*I u4:A I *D " + INV + " *C 10.5 3.2")
    with pytest.raises(SpefError, match=rf"^<spef>:{number}: connection attribute \*C of u4:A"):
        spef.read_spef(text)


def test_instance_pin_without_delimiter_fails():
    text, number = edited("*I u4:A I", "*I u4A I")
    with pytest.raises(SpefError, match=rf"^<spef>:{number}: instance pin u4A is not"):
        spef.read_spef(text)


def test_resistor_loop_fails():
    last = next(line for line in written().splitlines() if line.startswith("4 n7:2 u5:B"))
    text, number = edited(last, last + "\n5 n7:2 u4:A 10.0")
    number += 1
    with pytest.raises(SpefError, match=rf"^<spef>:{number}: net n7: resistor n7:2 to u4:A "
                                        r"closes a loop"):
        spef.read_spef(text)


def test_node_not_joined_fails():
    text, number = edited("4 n7:2 u5:B", "4 n7:2 n7:9")
    with pytest.raises(SpefError, match=r"net n7: node u5:B is not joined to the driver"):
        spef.read_spef(text)


def test_missing_end_fails():
    text = written()
    lines = text.splitlines()
    first_end = lines.index("*END")
    del lines[first_end]
    number = lines.index("*D_NET n7 " + repr(branched_net().total_capacitance)) + 1
    with pytest.raises(SpefError, match=rf"^<spef>:{number}: \*D_NET before the \*END of net out"):
        spef.read_spef("\n".join(lines))

    cut = text[:text.rindex("*END")]
    with pytest.raises(SpefError, match=r"net n7 from line \d+ has no \*END"):
        spef.read_spef(cut)


def test_unknown_keyword_fails():
    text, number = edited("*CAP\n1 u3:X", "*CAPS\n1 u3:X")
    with pytest.raises(SpefError, match=rf"^<spef>:{number}: unknown keyword \*CAPS"):
        spef.read_spef(text)


def test_stray_line_fails():
    text, number = edited("*L_UNIT 1 HENRY", "*L_UNIT 1 HENRY\nsomething else")
    with pytest.raises(SpefError, match=rf"^<spef>:{number + 1}: line not understood in header"):
        spef.read_spef(text)


def test_two_drivers_fail():
    text, number = edited("*I u4:A I", "*I u4:A O")
    with pytest.raises(SpefError, match=r"net n7 has 2 drivers, not one"):
        spef.read_spef(text)


def test_port_missing_from_ports_fails():
    text, number = edited("\nout O\n", "\n")
    with pytest.raises(SpefError, match=r"port out is not listed under \*PORTS"):
        spef.read_spef(text)


# ----------------------------------------------------------------------------
# Zero resistors
# ----------------------------------------------------------------------------
def zeroed(text, *starts):
    """The text with the resistors on lines starting so set to 0 ohm."""
    lines = text.splitlines()
    for start in starts:
        [index] = [k for k, line in enumerate(lines) if line.startswith(start)]
        lines[index] = " ".join(lines[index].split()[:3] + ["0.0"])
    return "\n".join(lines)


def moved_last(text, start):
    """The text with the resistor on the line starting so moved to the end of its
    *RES, and the line number it takes."""
    lines = text.splitlines()
    [index] = [k for k, line in enumerate(lines) if line.startswith(start)]
    end = lines.index("*END", index)
    lines.insert(end - 1, lines.pop(index))
    return "\n".join(lines), end


def test_zero_resistor_from_the_driver_to_a_pin_is_read():
    tree = RCTree("u1:Y", {"u1:Y": 0.004, "out": 0.0}, [("u1:Y", "out", 0.0)])
    net = Net("out", [Connection("I", "u1:Y", "O", INV), Connection("P", "out", "O")], tree)
    assert spef.read_spef(spef.write_spef("top", [net]))["out"].tree == tree


def test_zero_resistor_joining_two_driven_pins_fails():
    # u5:B hangs from u4:A
    text, number = edited("4 n7:2 u5:B ", "4 u4:A u5:B 0.0 // ")
    with pytest.raises(SpefError, match=rf"^a.spef:{number}: net n7: zero resistor u4:A to "
                                        r"u5:B joins the driven pins u4:A and u5:B into one node"):
        spef.read_spef(text, "a.spef")


@pytest.mark.parametrize("last", ["4 n7:2 u5:B", "2 n7:1 u4:A"])
def test_zero_resistor_chain_joining_two_driven_pins_fails_in_either_order(last):
    text = zeroed(written(), "2 n7:1 u4:A", "3 n7:1 n7:2", "4 n7:2 u5:B")
    text, number = moved_last(text, last)
    first, second = last.split()[1:]
    with pytest.raises(SpefError, match=rf"^a.spef:{number}: net n7: zero resistor {first} to "
                                        rf"{second} joins the driven pins u4:A and u5:B"):
        spef.read_spef(text, "a.spef")


def test_zero_resistor_loop_fails():
    text = zeroed(written(), "3 n7:1 n7:2")
    last = next(line for line in text.splitlines() if line.startswith("4 n7:2 u5:B"))
    text, number = edited(last, last + "\n5 n7:2 n7:1 0.0", text)
    with pytest.raises(SpefError, match=rf"^<spef>:{number + 1}: net n7: resistor n7:2 to n7:1 "
                                        r"closes a loop"):
        spef.read_spef(text)


# ----------------------------------------------------------------------------
# Net checks
# ----------------------------------------------------------------------------
def test_root_must_be_the_driver():
    tree = RCTree("out", {"u1:Y": 0.001, "out": 0.002}, [("out", "u1:Y", 10.0)])
    with pytest.raises(SpefError, match="root out is not the driver u1:Y"):
        Net("out", [Connection("I", "u1:Y", "O", INV), Connection("P", "out", "O")], tree)


def test_connection_off_the_tree_fails():
    tree = RCTree("u1:Y", {"u1:Y": 0.001}, [])
    with pytest.raises(SpefError, match="connection out is not a node of the tree"):
        Net("out", [Connection("I", "u1:Y", "O", INV), Connection("P", "out", "O")], tree)


def test_input_port_drives_its_net():
    tree = RCTree("in", {"in": 0.001, "u1:A": 0.002}, [("in", "u1:A", 10.0)])
    net = Net("in", [Connection("P", "in", "I"), Connection("I", "u1:A", "I", INV)], tree)
    assert net.driver.name == "in"
    assert spef.read_spef(spef.write_spef("top", [net]))["in"].tree == tree


# ----------------------------------------------------------------------------
# Verilog top
# ----------------------------------------------------------------------------
def test_verilog_top():
    text = spef.verilog_top("top", [(INV, "u1", {"A": "in", "Y": "mid"}),
                                    (INV, "u2", {"A": "mid", "Y": "out"})],
                            [("in", "input"), ("out", "output")])
    assert text.splitlines() == [
        "module top (in, out);",
        "  input in;",
        "  output out;",
        "  wire mid;",
        f"  {INV} u1 (.A(in), .Y(mid));",
        f"  {INV} u2 (.A(mid), .Y(out));",
        "endmodule",
    ]
