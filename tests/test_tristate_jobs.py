# ============================================================================
# test_tristate_jobs.py  Three-state job lists, decks and bad inputs
# ============================================================================
import copy

import pytest

from sortarc import kit
from sortarc.characterise import (CharacteriseError, arc_jobs, cell_jobs, disable_jobs,
                                  enable_jobs, output_cap_jobs, output_value, pin_cap_jobs)
from sortarc.header import kit_grid, read_kit_header
from sortarc.spice import cache
from sortarc.spice.decks import DeckError
from sortarc.spice.jobs import arc, bus, ladder, session  # noqa: F401  (each registers its kind)
from sortarc.spice.jobs.base import REGISTRY, job_class
from sortarc.spice.jobs.disable import DisableJob
from sortarc.spice.jobs.enable import EnableJob
from sortarc.spice.jobs.output_cap import OutputCapJob
from sortarc.spice.jobs.pin_cap import PinCapJob
from sortarc.switch import analyse
from sortarc.tables import midpoint_grid
from sortarc.thresholds import Thresholds

LIBERTY = Thresholds(0.5, 0.5, 0.5, 0.5, 0.2, 0.8, 0.2, 0.8, 1.0)
CORNER = kit.corner("tt_100C_1v80")
HEADER = read_kit_header(kit.grid_liberty(CORNER.name))
EBUFN = kit.full_name("ebufn_8")
PORTS = ["A", "TE_B", "VGND", "VNB", "VPB", "VPWR", "Z"]


@pytest.fixture(scope="module")
def ebufn():
    return analyse("ebufn_8")


def enable_job(**changes) -> EnableJob:
    fields = dict(cell=EBUFN, corner=CORNER, netlist=kit.cell_spice(), ports=PORTS,
                  related_pin="TE_B", output="Z", outputs=["Z"], side={"A": 1},
                  slews=[0.01, 1.5], loads=[0.0101671, 0.410678], thresholds=LIBERTY,
                  enable_edge="fall", driven_level=1)
    fields.update(changes)
    return EnableJob(**fields)


def disable_job(**changes) -> DisableJob:
    fields = dict(cell=EBUFN, corner=CORNER, netlist=kit.cell_spice(), ports=PORTS,
                  related_pin="TE_B", output="Z", outputs=["Z"], side={"A": 0},
                  slews=[0.01, 1.5], load=0.0101671, thresholds=LIBERTY,
                  disable_edge="rise", driven_level=0)
    fields.update(changes)
    return DisableJob(**fields)


def cap_job(**changes) -> OutputCapJob:
    fields = dict(cell=EBUFN, corner=CORNER, netlist=kit.cell_spice(), ports=PORTS, pin="Z",
                  side={"A": 0, "TE_B": 1}, outputs=["Z"], slew=0.122474, thresholds=LIBERTY)
    fields.update(changes)
    return OutputCapJob(**fields)


# ----------------------------------------------------------------------------
# Job lists from the analysis
# ----------------------------------------------------------------------------
def test_ebufn_8_edges_and_levels_come_from_the_analysis(ebufn):
    slews, loads = kit_grid(EBUFN, kit.grid_liberty(CORNER.name), "Z")

    enable = enable_jobs(ebufn, CORNER, HEADER)
    assert [(job.side, job.enable_edge, job.driven_level) for job in enable] == [
        ({"A": 0}, "fall", 0), ({"A": 1}, "fall", 1)]
    assert enable[0].slews == midpoint_grid(slews) and enable[0].loads == midpoint_grid(loads)

    disable = disable_jobs(ebufn, CORNER, HEADER)
    assert [(job.side, job.disable_edge, job.driven_level, job.out_edge()) for job in disable] \
        == [({"A": 0}, "rise", 0, "rise"), ({"A": 1}, "rise", 1, "fall")]
    assert disable[0].slews == midpoint_grid(slews) and disable[0].load == loads[0]

    caps = output_cap_jobs(ebufn, CORNER, HEADER)
    assert [(job.pin, job.side) for job in caps] == [
        ("Z", {"A": 0, "TE_B": 1}), ("Z", {"A": 1, "TE_B": 1})]
    assert caps[0].slew == slews[len(slews) // 2]

    assert [job.side for job in arc_jobs(ebufn, CORNER, HEADER)] == [{"TE_B": 0}]
    assert all(job.three_state == ["Z"] for job in pin_cap_jobs(ebufn, CORNER, HEADER))
    kinds = [job.kind for job in cell_jobs(ebufn, CORNER, HEADER)]
    assert kinds == ["arc"] + ["tristate_enable"] * 2 + ["tristate_disable"] * 2 \
        + ["pin_cap"] * 3 + ["output_cap"] * 2


def active_high_analysis() -> dict:
    """A buffer enabled by EN high, the opposite sense to ebufn_8."""
    def state(level, sense):
        return {"side": {"A": level}, "sense": sense, "when": None, "sdf_cond": None}

    classes = [{"states": [index], "representative": index, "reduction": None}
               for index in range(2)]
    return {"cell": EBUFN, "inputs": ["A", "EN"], "outputs": ["Z"],
            "ports": ["A", "EN", "VGND", "VNB", "VPB", "VPWR", "Z"],
            "truth": {"Z": "ZZ01"}, "three_state": {"Z": "!EN"},
            "arcs": [{"related_pin": "EN", "output": "Z", "timing_type": "three_state_enable",
                      "states": [state(0, "positive_unate"), state(1, "positive_unate")],
                      "classes": classes},
                     {"related_pin": "EN", "output": "Z", "timing_type": "three_state_disable",
                      "states": [state(0, "negative_unate"), state(1, "negative_unate")],
                      "classes": classes}],
            "netlist": {"path": str(kit.cell_spice()), "source": "spice"}}


def test_an_active_high_enable_swaps_both_edges():
    analysis = active_high_analysis()
    enable = enable_jobs(analysis, CORNER, HEADER)
    assert [(job.enable_edge, job.driven_level) for job in enable] == [("rise", 0), ("rise", 1)]
    disable = disable_jobs(analysis, CORNER, HEADER)
    assert [(job.disable_edge, job.driven_level) for job in disable] == [("fall", 0), ("fall", 1)]
    assert [job.side for job in output_cap_jobs(analysis, CORNER, HEADER)] == [
        {"A": 0, "EN": 0}, {"A": 1, "EN": 0}]


@pytest.mark.parametrize("build, change, message", [
    (enable_jobs, lambda a: a["arcs"][1]["states"][0].update(sense="non_unate"),
     "three_state_enable TE_B to Z has sense 'non_unate'"),
    (disable_jobs, lambda a: a["arcs"][2]["states"][1].pop("sense"),
     "three_state_disable TE_B to Z has sense None"),
    (enable_jobs, lambda a: a["truth"].update(Z="01Z"), "is not one of 0, 1, Z or X for each of 4"),
    (disable_jobs, lambda a: a["truth"].update(Z="01ZQ"), "is not one of 0, 1, Z or X"),
    (enable_jobs, lambda a: a.pop("truth"), "has no inputs or truth table"),
    (enable_jobs, lambda a: a["truth"].update(Z="0101"), "Z is 0 with TE_B=0 and 0 with TE_B=1"),
    (disable_jobs, lambda a: a["truth"].update(Z="01XZ"), "Z is 0 with TE_B=0 and X with TE_B=1"),
    (disable_jobs, lambda a: a["truth"].update(Z="ZZ01"), "Z is Z with TE_B=0 and 0 with TE_B=1"),
])
def test_garbled_analysis_fails_the_three_state_jobs(ebufn, build, change, message):
    analysis = copy.deepcopy(ebufn)
    change(analysis)
    with pytest.raises(CharacteriseError, match=message):
        build(analysis, CORNER, HEADER)


def test_a_three_state_output_never_off_fails(ebufn):
    analysis = copy.deepcopy(ebufn)
    analysis["truth"]["Z"] = "0101"
    with pytest.raises(CharacteriseError, match="Z is off at no input vector"):
        output_cap_jobs(analysis, CORNER, HEADER)


def test_output_value_reads_bit_k_from_input_k(ebufn):
    assert output_value(ebufn, "Z", {"A": 1, "TE_B": 0}) == "1"
    assert output_value(ebufn, "Z", {"A": 0, "TE_B": 1}) == "Z"
    with pytest.raises(CharacteriseError, match="does not set each of"):
        output_value(ebufn, "Z", {"A": 1})
    with pytest.raises(CharacteriseError, match="does not set each of"):
        output_value(ebufn, "Z", {"A": 2, "TE_B": 0})


# ----------------------------------------------------------------------------
# Bad job fields
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("build, changes, message", [
    (enable_job, {"enable_edge": "down"}, "enabling edge must be rise or fall"),
    (enable_job, {"driven_level": 2}, "driven level must be 0 or 1"),
    (enable_job, {"driven_level": True}, "driven level must be 0 or 1"),
    (enable_job, {"loads": []}, "at least one slew and one load"),
    (enable_job, {"side": {}}, "do not match"),
    (disable_job, {"disable_edge": None}, "disabling edge must be rise or fall"),
    (disable_job, {"driven_level": "0"}, "driven level must be 0 or 1"),
    (disable_job, {"slews": []}, "at least one slew"),
    (disable_job, {"load": -0.001}, "load not negative"),
    (disable_job, {"load": float("nan")}, "load not negative"),
    (disable_job, {"output": "Y"}, "not among"),
    (cap_job, {"pin": "A"}, "output A is not among"),
    (cap_job, {"side": {"A": 0}}, "do not match"),
    (cap_job, {"slew": 0.0}, "not positive"),
])
def test_garbled_job_fields_fail(build, changes, message):
    with pytest.raises(DeckError, match=message):
        build(**changes)


def test_pin_cap_three_state_outputs_must_be_outputs():
    with pytest.raises(DeckError, match="three-state output Y is not among"):
        PinCapJob(EBUFN, CORNER, kit.cell_spice(), PORTS, "TE_B", {"A": 0}, ["Z"], 0.1,
                  LIBERTY, three_state=["Y"])


# ----------------------------------------------------------------------------
# Deck text
# ----------------------------------------------------------------------------
def test_enable_deck_starts_the_output_at_the_opposite_rail():
    lines = enable_job().deck_text().splitlines()
    assert lines[0] == "* sortarc three-state enable deck sky130_fd_sc_hd__ebufn_8 TE_B to Z"
    assert lines[-1] == ".end"
    assert ".ic v(z)=0" in lines
    assert "vside_a a 0 1.8" in lines
    assert "vin te_b 0 pulse(1.8 0 5e-11 1.66666667e-11 1.66666667e-11 1 2)" in lines
    assert "cload z 0 1.01671e-14" in lines
    assert ".ic v(z)=1.8" in enable_job(side={"A": 0}, driven_level=0).deck_text().splitlines()


def test_disable_deck_holds_the_output_at_half_the_supply():
    lines = disable_job().deck_text().splitlines()
    assert lines[0] == "* sortarc three-state disable deck sky130_fd_sc_hd__ebufn_8 TE_B to Z"
    assert "vz z 0 0.9" in lines
    assert "cload z 0 1.01671e-14" in lines
    assert "vin te_b 0 pulse(0 1.8 5e-11 1.66666667e-11 1.66666667e-11 1 2)" in lines
    assert not any(line.startswith(".ic") for line in lines)


def test_output_cap_deck_ramps_the_output_with_every_input_set():
    lines = cap_job().deck_text().splitlines()
    assert lines[0] == "* sortarc three-state output capacitance deck " \
                       "sky130_fd_sc_hd__ebufn_8 Z"
    assert "vside_a a 0 0" in lines and "vside_te_b te_b 0 1.8" in lines
    assert any(line.startswith("vz z 0 pulse(0 1.8 5e-11") for line in lines)
    assert not any(line.startswith("cload") for line in lines)


def test_enable_point_deck_times_the_enabling_edge():
    point = {"slew": 0.01, "load": 0.0101671, "in_edge": "fall", "out_edge": "rise",
             "tstop": 0.67}
    text = enable_job().point_deck(point)
    assert ".ic v(z)=0" in text
    assert ".meas tran delay trig v(te_b) val=0.9 fall=1 targ v(z) val=0.9 rise=last" in text
    with pytest.raises(DeckError, match="input edge rise is not timed"):
        enable_job().point_deck(dict(point, in_edge="rise"))


def test_disable_point_deck_times_the_current_toward_zero():
    point = {"slew": 0.01, "in_edge": "rise", "out_edge": "rise", "current_initial": -1.11,
             "tstop": 0.37}
    text = disable_job().point_deck(point)
    assert ".tran 2e-11 3.7e-10" in text
    assert ".meas tran delay trig v(te_b) val=0.9 rise=1 targ i(vz) val=-0.000111 rise=last" \
        in text
    assert ".meas tran current_initial find i(vz) at=0" in text

    pulling = disable_job(side={"A": 1}, driven_level=1)
    text = pulling.point_deck(dict(point, out_edge="fall", current_initial=0.47))
    assert "targ i(vz) val=4.7e-05 fall=last" in text

    with pytest.raises(DeckError, match="lacks"):
        disable_job().point_deck({k: v for k, v in point.items() if k != "current_initial"})
    with pytest.raises(DeckError, match="are not this job's rise and rise"):
        disable_job().point_deck(dict(point, out_edge="fall"))
    with pytest.raises(DeckError, match="below the 0.001 mA floor"):
        disable_job().point_deck(dict(point, current_initial=-0.0009))


def test_output_cap_has_no_point_deck():
    with pytest.raises(DeckError, match="output_cap record has no points"):
        cap_job().point_deck({})


# ----------------------------------------------------------------------------
# Registry and cache key
# ----------------------------------------------------------------------------
def test_every_kind_is_registered_once():
    assert sorted(REGISTRY) == ["arc", "bus", "ladder", "output_cap", "pin_cap", "session",
                                "tristate_disable", "tristate_enable"]
    assert job_class("tristate_enable") is EnableJob
    with pytest.raises(DeckError, match="no job of kind 'nokind'"):
        job_class("nokind")


def test_cache_key_hashes_each_job_module():
    for job, name in [(enable_job(), "enable.py"), (disable_job(), "disable.py"),
                      (cap_job(), "output_cap.py")]:
        module = cache.job_module(job)
        assert module.name == name and module.parent.name == "jobs"
    sources = cache.source_hashes(cache.job_module(enable_job()))
    assert {"jobs/__init__.py", "jobs/arc.py", "jobs/enable.py", "jobs/disable.py",
            "jobs/output_cap.py", "jobs/pin_cap.py", "decks.py"} <= set(sources)
    assert sources["job:enable.py"] == sources["jobs/enable.py"]
