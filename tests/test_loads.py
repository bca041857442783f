# ============================================================================
# test_loads.py  Layer values, RC tree moments and pi models
# ============================================================================
import math
import os
import re
from pathlib import Path

import numpy as np
import pytest

from sortarc import kit, loads
from sortarc.loads import Layer, LoadError, Pi, RCTree

MET1 = Layer("met1", 0.8929, 1.72375e-4, 30.0, 3.179e-3, 3.094e-7, ())


def copy_platform(tmp_path, edit):
    source = Path(os.environ["FLOW_HOME"]) / loads.PLATFORM_FILE
    target = tmp_path / "flow" / loads.PLATFORM_FILE
    target.parent.mkdir(parents=True)
    target.write_text(edit(source.read_text()))
    return tmp_path / "flow"


def copy_models(tmp_path, edit):
    source = kit.pdk_root() / loads.MODEL_FILE
    target = tmp_path / "kit" / loads.MODEL_FILE
    target.parent.mkdir(parents=True)
    target.write_text(edit(source.read_text()))
    return tmp_path / "kit"


def line_of(text, start):
    return next(number for number, line in enumerate(text.splitlines(), start=1)
                if line.startswith(start))


# ----------------------------------------------------------------------------
# Layers
# ----------------------------------------------------------------------------
def test_met1_from_platform_and_kit():
    layer = loads.read_layer("met1")
    assert layer.resistance == pytest.approx(0.8929, rel=1e-12)
    assert layer.capacitance == pytest.approx(1.72375e-4, rel=1e-12)
    assert (layer.tc1, layer.tc2, layer.reference_temp) == (3.179e-3, 3.094e-7, 30.0)
    assert layer.sources == ("platforms/sky130hd/setRC.tcl",
                             "libs.tech/ngspice/sky130_fd_pr__model__r+c.model.spice")


def test_met1_resistance_is_kit_sheet_over_minimum_width():
    sheet_text = (kit.pdk_root() / "libs.tech/ngspice/r+c/res_typical__cap_typical.spice").read_text()
    [sheet] = re.findall(r"^\+\s*rm1\s*=\s*(\S+)\s*$", sheet_text, re.MULTILINE)
    lef_text = (kit.library_dir() / "techlef" / "sky130_fd_sc_hd__nom.tlef").read_text()
    met1 = re.search(r"^LAYER met1\n(.*?)^END met1", lef_text, re.MULTILINE | re.DOTALL).group(1)
    [width] = re.findall(r"^\s*WIDTH\s+(\S+)\s*;", met1, re.MULTILINE)
    assert (float(sheet), float(width)) == (0.125, 0.14)

    # 0.125 ohm/sq over 0.14 um is 0.89286 ohm/um, and a kohm slip would be 1000 times off
    assert loads.read_layer("met1").resistance == pytest.approx(float(sheet) / float(width),
                                                                rel=0.01)


@pytest.mark.parametrize("name", ["li1", "met1", "met2", "met3", "met4", "met5"])
def test_every_layer_has_platform_values_and_a_kit_model(name):
    layer = loads.read_layer(name)
    assert layer.resistance > 0 and layer.capacitance > 0
    assert layer.reference_temp == 30.0
    assert layer.tc1 != 0 and layer.tc2 != 0


def test_unknown_layer_fails():
    with pytest.raises(LoadError, match="unknown layer 'met6'"):
        loads.read_layer("met6")


def test_flow_home_unset_fails(monkeypatch):
    monkeypatch.delenv("FLOW_HOME", raising=False)
    with pytest.raises(LoadError, match="FLOW_HOME is not set"):
        loads.read_layer("met1")


def test_missing_platform_table_fails(tmp_path):
    with pytest.raises(LoadError, match="platform layer table missing"):
        loads.read_layer("met1", platform=tmp_path)


def test_garbled_platform_value_fails_with_its_line(tmp_path):
    root = copy_platform(tmp_path, lambda text: text.replace("1.72375E-04", "1.72375F-04"))
    number = line_of((root / loads.PLATFORM_FILE).read_text(), "set_layer_rc -layer met1")
    with pytest.raises(LoadError, match=rf"setRC.tcl:{number}: capacitance '1.72375F-04' "
                                        r"is not a number"):
        loads.read_layer("met1", platform=root)


def test_platform_layer_set_twice_fails(tmp_path):
    root = copy_platform(tmp_path, lambda text: text + "set_layer_rc -layer met1 "
                                                      "-capacitance 1e-4 -resistance 1e-3\n")
    with pytest.raises(LoadError, match="sets layer met1 2 times"):
        loads.read_layer("met1", platform=root)


def test_platform_layer_missing_fails(tmp_path):
    root = copy_platform(tmp_path, lambda text: re.sub(r"^set_layer_rc -layer met3 .*\n", "",
                                                       text, flags=re.MULTILINE))
    with pytest.raises(LoadError, match="no set_layer_rc line for layer met3"):
        loads.read_layer("met3", platform=root)


def test_model_parameter_missing_fails(tmp_path):
    root = copy_models(tmp_path, lambda text: re.sub(r"^\.param\s+tc1rm1\s*=.*\n", "", text,
                                                     flags=re.MULTILINE))
    with pytest.raises(LoadError, match="tc1r names parameter tc1rm1, which no .param"):
        loads.read_layer("met1", models=root)


def test_model_line_missing_fails(tmp_path):
    root = copy_models(tmp_path, lambda text: re.sub(r"^\.model sky130_fd_pr__res_generic_m2 .*\n",
                                                     "", text, flags=re.MULTILINE))
    with pytest.raises(LoadError, match="no .model line for sky130_fd_pr__res_generic_m2"):
        loads.read_layer("met2", models=root)


def test_garbled_model_parameter_fails(tmp_path):
    root = copy_models(tmp_path, lambda text: text.replace("tc2rm1= 3.094e-7", "tc2rm1= 3.094q-7"))
    with pytest.raises(LoadError, match=r"model.spice:\d+: tc2rm1 '3.094q-7' is not a number"):
        loads.read_layer("met1", models=root)


def test_resistance_factor_by_hand():
    layer = loads.read_layer("met1")
    assert loads.resistance_factor(layer, 150.0) == pytest.approx(
        1 + 3.179e-3 * 120 + 3.094e-7 * 120 ** 2, rel=1e-12)
    assert loads.resistance_factor(layer, 30.0) == 1.0


# ----------------------------------------------------------------------------
# Moments and pi models
# ----------------------------------------------------------------------------
def test_one_segment_gives_series_r_and_c():
    tree = RCTree("d", {"d": 0.0, "p": 0.037}, [("d", "p", 415.0)])
    pi = loads.pi_model(tree)
    assert pi.c1 == 0.0
    assert pi.r == pytest.approx(415.0, rel=1e-9)
    assert pi.c2 == pytest.approx(0.037, rel=1e-9)


def test_two_unequal_segments_by_hand():
    tree = RCTree("d", {"d": 0.0, "a": 0.02, "b": 0.05}, [("d", "a", 100.0), ("a", "b", 300.0)])

    # m1: a = -100 x 0.07 = -7, b = -7 - 300 x 0.05 = -22
    # m2: a = 100 x (0.02 x 7 + 0.05 x 22) = 124, b = 124 + 300 x 0.05 x 22 = 454
    y1, y2, y3 = loads.moments(tree)
    assert y1 == pytest.approx(0.07, rel=1e-12)
    assert y2 == pytest.approx(0.02 * -7 + 0.05 * -22, rel=1e-12)
    assert y3 == pytest.approx(0.02 * 124 + 0.05 * 454, rel=1e-12)

    pi = loads.pi_model(tree)
    assert pi.c2 == pytest.approx(1.24 ** 2 / 25.18, rel=1e-12)
    assert pi.r == pytest.approx(25.18 ** 2 / 1.24 ** 3, rel=1e-12)
    assert pi.c1 == pytest.approx(0.07 - 1.24 ** 2 / 25.18, rel=1e-9)


def test_no_resistance_gives_a_plain_capacitor():
    assert loads.pi_model(RCTree("d", {"d": 0.05}, [])) == Pi(c1=0.05, r=0.0, c2=0.0)

    shorted = RCTree("d", {"d": 0.01, "a": 0.02, "b": 0.03}, [("d", "a", 0.0), ("a", "b", 0.0)])
    pi = loads.pi_model(shorted)
    assert (pi.c1, pi.r, pi.c2) == (pytest.approx(0.06, rel=1e-12), 0.0, 0.0)
    assert shorted.far_end() == "d"


def test_branch_against_its_flattened_admittance():
    tree = RCTree("d", {"d": 0.0, "a": 0.01, "b": 0.02, "c": 0.03},
                  [("d", "a", 100.0), ("a", "b", 200.0), ("a", "c", 400.0)])

    # Yb = s Cb / (1 + s R2 Cb) = 0.02 s - 0.08 s^2 + 0.32 s^3
    # Yc = s Cc / (1 + s R3 Cc) = 0.03 s - 0.36 s^2 + 4.32 s^3
    # Ya = s Ca + Yb + Yc       = 0.06 s - 0.44 s^2 + 4.64 s^3
    # Y  = Ya / (1 + R1 Ya)     = Ya - 100 Ya^2 + 10^4 Ya^3
    #    = 0.06 s - (0.44 + 0.36) s^2 + (4.64 + 100 x 0.0528 + 10^4 x 0.000216) s^3
    assert loads.moments(tree) == pytest.approx((0.06, -0.8, 12.08), rel=1e-12)


def nodal_moments(tree):
    """y1..y3 from (G + sC) V = 0 at the free nodes, V(root) = 1, by orders of s."""
    free = [node for node in tree.nodes if node != tree.root]
    index = {node: k for k, node in enumerate(free)}
    conductance = np.zeros((len(free), len(free)))
    from_root = np.zeros(len(free))
    for parent, child, ohm in tree.resistors:
        for node, other in ((parent, child), (child, parent)):
            if node == tree.root:
                continue
            conductance[index[node], index[node]] += 1 / ohm
            if other == tree.root:
                from_root[index[node]] += 1 / ohm
            else:
                conductance[index[node], index[other]] -= 1 / ohm
    capacitance = np.array([tree.capacitance[node] for node in free])

    voltages = [np.linalg.solve(conductance, from_root)]
    for _ in range(2):
        voltages.append(np.linalg.solve(conductance, -capacitance * voltages[-1]))
    root = tree.capacitance[tree.root]
    return (root + capacitance @ voltages[0], capacitance @ voltages[1],
            capacitance @ voltages[2])


def test_ladder_moments_against_nodal_solve():
    tree = loads.ladder(MET1, 1500.0, 20, 125.0, receivers={"u2:A": 0.0042})
    expected = nodal_moments(tree)
    assert loads.moments(tree) == pytest.approx(expected, rel=1e-9)


def test_branched_moments_against_nodal_solve():
    tree = loads.branched(MET1, 100.0, [("d", "a", 300.0), ("a", "b", 700.0),
                                        ("a", "c", 150.0), ("c", "e", 900.0)],
                          receivers={"b": 0.003, "e": 0.0021})
    assert loads.moments(tree) == pytest.approx(nodal_moments(tree), rel=1e-9)


def test_signoff_ladder_of_a_max_capacitance():
    tree = loads.signoff_ladder(0.411, 100.0, layer=loads.read_layer("met1"))
    assert len(tree.nodes) == 21
    assert tree.total_capacitance == pytest.approx(0.411, rel=1e-12)
    assert 0.411 / 1.72375e-4 == pytest.approx(2384, rel=1e-3)
    assert tree.total_resistance == pytest.approx(2600, rel=0.02)
    assert tree.far_end() == "n20"

    pi = loads.pi_model(tree)
    assert pi.c1 == pytest.approx(0.069, rel=0.02)
    assert pi.r == pytest.approx(1260, rel=0.02)
    assert pi.c2 == pytest.approx(0.342, rel=0.02)
    assert pi.total == pytest.approx(0.411, rel=1e-12)


def test_fine_ladder_tends_to_the_distributed_line():
    # A uniform distributed line has the pi C/6, 12R/25, 5C/6.
    layer = loads.read_layer("met1")
    tree = loads.ladder(layer, 1000.0, 400, 30.0)
    pi = loads.pi_model(tree)
    total, resistance = tree.total_capacitance, tree.total_resistance
    assert pi.c1 == pytest.approx(total / 6, rel=1e-3)
    assert pi.r == pytest.approx(12 * resistance / 25, rel=1e-3)
    assert pi.c2 == pytest.approx(5 * total / 6, rel=1e-3)


def test_pi_tree_gives_the_same_pi():
    pi = Pi(c1=0.011, r=730.0, c2=0.052)
    again = loads.pi_model(pi.tree())
    assert (again.c1, again.r, again.c2) == pytest.approx((0.011, 730.0, 0.052), rel=1e-9)


def fixed_moments(monkeypatch, c1_share):
    # y1 = 1, y2 = -1 and y3 = 1 / (1 - share) give C2 = 1 - share and C1 = share
    monkeypatch.setattr(loads, "moments", lambda tree: (1.0, -1.0, 1 / (1 - c1_share)))
    return loads.pi_model(RCTree("d", {"d": 1.0}, []))


def test_c1_just_inside_the_floor_is_zero(monkeypatch):
    assert fixed_moments(monkeypatch, -0.5e-9).c1 == 0.0
    assert fixed_moments(monkeypatch, 0.5e-9).c1 == 0.0


def test_c1_just_past_the_floor(monkeypatch):
    assert fixed_moments(monkeypatch, 2e-9).c1 == pytest.approx(2e-9, rel=1e-6)
    with pytest.raises(LoadError, match="negative C1"):
        fixed_moments(monkeypatch, -2e-9)


# ----------------------------------------------------------------------------
# Pi models at the ends of the float range
# ----------------------------------------------------------------------------
def scaled_ladder(ohm, picofarad):
    """A 20 segment met1 line with these totals."""
    tree = loads.ladder(MET1, 2384.0, 20, 100.0)
    share = picofarad / tree.total_capacitance
    return RCTree(tree.root, {node: value * share for node, value in tree.capacitance.items()},
                  [(parent, child, ohm / 20) for parent, child, _ in tree.resistors])


@pytest.mark.parametrize("ohm, picofarad, message", [
    (1e300, 0.411, r"^third admittance moment inf is beyond the float range "
                   r"\(total resistance 1e\+300 ohm, capacitance 0.411 pF\)"),
    (2600.0, 1e300, r"^second admittance moment -inf is beyond the float range "
                    r"\(total resistance 2600 ohm, capacitance 1e\+300 pF\)"),
])
def test_pi_beyond_the_float_range_fails(ohm, picofarad, message):
    with pytest.raises(LoadError, match=message):
        loads.pi_model(scaled_ladder(ohm, picofarad))


def test_capacitance_sum_beyond_the_float_range_fails():
    tree = RCTree("d", {"d": 1e308, "p": 1e308}, [("d", "p", 1.0)])
    with pytest.raises(LoadError, match=r"^admittance moments overflow the float range "
                                        r"\(total resistance 1 ohm, capacitance inf pF\)"):
        loads.pi_model(tree)


def test_pi_beyond_the_float_range_from_finite_moments_fails(monkeypatch):
    # R = y3^2 / -y2^3 is 1e630 ohm
    monkeypatch.setattr(loads, "moments", lambda tree: (1.0, -1e-10, 1e300))
    with pytest.raises(LoadError, match=r"^pi model of y1 1, y2 -1e-10 and y3 1e\+300 is "
                                        r"beyond the float range"):
        loads.pi_model(RCTree("d", {"d": 1.0}, []))


def test_vanishing_resistance_gives_the_lumped_capacitance():
    tree = scaled_ladder(1e-200, 0.411)
    pi = loads.pi_model(tree)
    assert pi.c1 + pi.c2 == pytest.approx(tree.total_capacitance, rel=1e-12)
    assert pi == loads.pi_model(RCTree("d", {"d": tree.total_capacitance}, []))
    assert (pi.r, pi.c2) == (0.0, 0.0)


def test_vanishing_resistance_just_past_the_float_range():
    # One segment of R into 1 pF has y3 = R^2, so R = sqrt(NORMAL_FLOOR) is the limit.
    limit = math.sqrt(loads.NORMAL_FLOOR)

    kept = loads.pi_model(RCTree("d", {"d": 0.0, "p": 1.0}, [("d", "p", 1.01 * limit)]))
    assert (kept.c1, kept.r, kept.c2) == (0.0, pytest.approx(1.01 * limit, rel=1e-9),
                                          pytest.approx(1.0, rel=1e-9))

    gone = loads.pi_model(RCTree("d", {"d": 0.0, "p": 1.0}, [("d", "p", 0.99 * limit)]))
    assert gone == Pi(c1=1.0, r=0.0, c2=0.0)


# ----------------------------------------------------------------------------
# Builders
# ----------------------------------------------------------------------------
def test_ladder_by_hand():
    tree = loads.ladder(MET1, 100.0, 2, 150.0, receivers={"u2:A": 0.002, "u3:B": 0.003},
                        root="u1:Y", prefix="w")
    factor = 1 + 3.179e-3 * 120 + 3.094e-7 * 120 ** 2
    assert tree.nodes == ["u1:Y", "w1", "w2"]
    assert [value for _, _, value in tree.resistors] == pytest.approx([44.645 * factor] * 2,
                                                                      rel=1e-12)
    quarter = 1.72375e-4 * 25
    assert list(tree.capacitance.values()) == pytest.approx(
        [quarter, 2 * quarter, quarter + 0.005], rel=1e-12)


def test_branched_by_hand():
    tree = loads.branched(MET1, 30.0, [("d", "a", 10.0), ("a", "b", 30.0), ("a", "c", 50.0)],
                          receivers={"c": 0.004})
    c = 1.72375e-4
    assert tree.capacitance == pytest.approx({"d": 5 * c, "a": 5 * c + 15 * c + 25 * c,
                                              "b": 15 * c, "c": 25 * c + 0.004}, rel=1e-12)
    assert tree.resistors == [("d", "a", pytest.approx(8.929)), ("a", "b", pytest.approx(26.787)),
                              ("a", "c", pytest.approx(44.645))]


def test_builder_inputs_fail():
    with pytest.raises(LoadError, match="receiver x is not a node"):
        loads.branched(MET1, 30.0, [("d", "a", 10.0)], receivers={"x": 0.001})
    with pytest.raises(LoadError, match="length 0.0 um must be a positive"):
        loads.branched(MET1, 30.0, [("d", "a", 0.0)])
    with pytest.raises(LoadError, match="whole number of segments"):
        loads.ladder(MET1, 100.0, 0, 30.0)
    with pytest.raises(LoadError, match="receiver u2:A: -0.001 pF"):
        loads.ladder(MET1, 100.0, 2, 30.0, receivers={"u2:A": -0.001})


# ----------------------------------------------------------------------------
# Tree checks
# ----------------------------------------------------------------------------
def test_loop_fails():
    with pytest.raises(LoadError, match="loop through (a, b|b, a)"):
        RCTree("d", {"d": 0.0, "a": 0.01, "b": 0.01}, [("a", "b", 1.0), ("b", "a", 1.0)])
    with pytest.raises(LoadError, match="closes a loop at d"):
        RCTree("d", {"d": 0.0, "a": 0.01}, [("d", "a", 1.0), ("a", "d", 1.0)])


def test_unreachable_node_fails():
    with pytest.raises(LoadError, match="node b is not reached from root d"):
        RCTree("d", {"d": 0.0, "a": 0.01, "b": 0.01}, [("d", "a", 1.0)])


def test_second_parent_fails():
    with pytest.raises(LoadError, match="node b is the child of two resistors"):
        RCTree("d", {"d": 0.0, "a": 0.01, "b": 0.01},
               [("d", "a", 1.0), ("d", "b", 1.0), ("a", "b", 1.0)])


def test_negative_values_fail():
    with pytest.raises(LoadError, match="node a: capacitance -0.01 pF"):
        RCTree("d", {"d": 0.0, "a": -0.01}, [("d", "a", 1.0)])
    with pytest.raises(LoadError, match="resistor d to a: -1.0 ohm"):
        RCTree("d", {"d": 0.0, "a": 0.01}, [("d", "a", -1.0)])


def test_nan_values_fail():
    with pytest.raises(LoadError, match="node a: capacitance nan pF"):
        RCTree("d", {"d": 0.0, "a": math.nan}, [("d", "a", 1.0)])
    with pytest.raises(LoadError, match="resistor d to a: inf ohm"):
        RCTree("d", {"d": 0.0, "a": 0.01}, [("d", "a", math.inf)])


def test_unknown_node_fails():
    with pytest.raises(LoadError, match="names unknown node x"):
        RCTree("d", {"d": 0.0, "a": 0.01}, [("d", "a", 1.0), ("a", "x", 1.0)])
    with pytest.raises(LoadError, match="root r has no capacitance entry"):
        RCTree("r", {"d": 0.0}, [])


# ----------------------------------------------------------------------------
# Elmore delay and far end
# ----------------------------------------------------------------------------
def test_elmore_by_hand():
    tree = RCTree("d", {"d": 0.0, "a": 0.01, "b": 0.02, "c": 0.03},
                  [("d", "a", 100.0), ("a", "b", 200.0), ("a", "c", 400.0)])
    assert tree.elmore() == pytest.approx({"d": 0.0, "a": 6.0, "b": 10.0, "c": 18.0}, rel=1e-12)


@pytest.mark.parametrize("order", [("x", "y"), ("y", "x")])
def test_far_end_of_unequal_branches_in_both_orders(order):
    # x: 100 x 0.05 = 5 ohm pF, y: 100 x 0.07 = 7 ohm pF
    branches = {"x": ("d", "x", 100.0, 0.05), "y": ("d", "y", 100.0, 0.07)}
    capacitance = {"d": 0.0}
    resistors = []
    for name in order:
        parent, child, ohm, value = branches[name]
        capacitance[child] = value
        resistors.append((parent, child, ohm))
    assert RCTree("d", capacitance, resistors).far_end() == "y"


@pytest.mark.parametrize("order", [("x", "y"), ("y", "x")])
def test_far_end_of_equal_branches_is_the_first_node(order):
    capacitance = {"d": 0.0, **{name: 0.05 for name in order}}
    resistors = [("d", name, 100.0) for name in order]
    assert RCTree("d", capacitance, resistors).far_end() == order[0]


def test_renamed_tree_keeps_its_values():
    tree = loads.ladder(MET1, 50.0, 2, 30.0, root="u1:Y", prefix="out:").renamed({"out:2": "out"})
    assert tree.nodes == ["u1:Y", "out:1", "out"]
    assert tree.resistors[-1][:2] == ("out:1", "out")
    with pytest.raises(LoadError, match="joins two nodes"):
        tree.renamed({"out:1": "out"})
