# ============================================================================
# bus.py  Five-wire bus study: wires, patterns and classes
# ============================================================================
from __future__ import annotations

import math
import re
from dataclasses import dataclass
from itertools import product
from pathlib import Path

import numpy as np

from sortarc import kit
from sortarc.pending import sort_misses

# ----------------------------------------------------------------------------
# Constants (um, F, H, ohm, ns)
# ----------------------------------------------------------------------------
EPSILON_0 = 8.8541878128e-18          # F/um
MU_0      = 4e-7 * math.pi * 1e-6     # H/um

# Geometry of the reference's Section II
LENGTH      = 2000.0
WIDTH       = 0.8
THICKNESS   = 2.0
PITCH       = 2.0
RAIL_WIDTH  = 2.0
RAIL_CENTRE = 6.5
WIRES       = 5
CENTRE      = WIRES // 2

SEGMENTS    = 20
RECEIVER    = 10e-15
RISE        = 0.1
TIE         = 0.005

# Sweeps of Figs. 3 and 4, and the source resistance variants
CAPACITANCE_FACTORS = tuple(float(factor) for factor in range(1, 11))
RISE_TIMES          = (0.1, 0.2, 0.3, 0.4, 0.5, 0.6)
RESISTANCE_FACTORS  = (0.5, 2.0)

# Kit files and the lines read from them
SHEET_FILE = Path("libs.tech/ngspice/r+c/res_typical__cap_typical.spice")
MAGIC_FILE = Path("libs.tech/magic/sky130A.tech")
SHEET_NAME = "rm5"
MAGIC_TYPE = "allm5"
MAGIC_PLANE = "metal5"

RISE_EDGE, FALL_EDGE, QUIET = "r", "f", "0"
ARROWS = {RISE_EDGE: "\u2191", FALL_EDGE: "\u2193", QUIET: "0"}


class BusError(Exception):
    pass


# ----------------------------------------------------------------------------
# Kit layer values
# ----------------------------------------------------------------------------
@dataclass(frozen=True)
class Layer:
    sheet_resistance: float       # ohm/sq at the kit thickness
    kit_thickness: float          # um
    height: float                 # um, substrate to the bottom of the wire
    area_capacitance: float       # aF/um2
    perimeter_capacitance: float  # aF/um
    sheet_source: str             # kit files, relative to the kit
    magic_source: str

    @property
    def resistivity(self) -> float:
        """ohm um"""
        return self.sheet_resistance * self.kit_thickness

    @property
    def permittivity(self) -> float:
        """Relative permittivity that gives the kit's area capacitance at the wire height."""
        return self.area_capacitance * 1e-18 * self.height / EPSILON_0


NUMBER = r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)"


def _first(pattern: str, text: str, what: str, path: Path, every: bool = False) -> list[float]:
    found = re.findall(pattern, text, re.MULTILINE)
    if not found:
        raise BusError(f"{path} has no {what} line")
    if every and len(found) != 1:
        raise BusError(f"{path} sets {what} {len(found)} times, not once")
    values = found[0] if isinstance(found[0], tuple) else (found[0],)
    return [float(value) for value in values]


def read_layer(root: Path | None = None) -> Layer:
    """met5 sheet resistance, thickness, height and capacitances from the kit."""
    root = Path(root) if root is not None else kit.pdk_root()
    sheet_path = root / SHEET_FILE
    magic_path = root / MAGIC_FILE
    sheet_text = kit.read_text(_existing(sheet_path), "kit resistor parameters")
    magic_text = kit.read_text(_existing(magic_path), "Magic technology file")

    [sheet] = _first(rf"^\+?\s*{SHEET_NAME}\s*=\s*{NUMBER}\s*$", sheet_text,
                     SHEET_NAME, sheet_path, every=True)
    height, thickness = _first(rf"^\s*height\s+{MAGIC_TYPE}\s+{NUMBER}\s+{NUMBER}\s*$",
                               magic_text, f"height {MAGIC_TYPE}", magic_path, every=True)
    [area] = _first(rf"^\s*defaultareacap\s+{MAGIC_TYPE}\s+{MAGIC_PLANE}\s+{NUMBER}\s*$",
                    magic_text, f"defaultareacap {MAGIC_TYPE} {MAGIC_PLANE}", magic_path)
    [perimeter] = _first(rf"^\s*defaultperimeter\s+{MAGIC_TYPE}\s+{MAGIC_PLANE}\s+{NUMBER}\s*$",
                         magic_text, f"defaultperimeter {MAGIC_TYPE} {MAGIC_PLANE}", magic_path)
    for name, value in (("sheet resistance", sheet), ("height", height),
                        ("thickness", thickness), ("area capacitance", area),
                        ("perimeter capacitance", perimeter)):
        if not value > 0:
            raise BusError(f"met5 {name} {value} read from the kit is not positive")
    return Layer(sheet, thickness, height, area, perimeter, str(SHEET_FILE), str(MAGIC_FILE))


def _existing(path: Path) -> Path:
    if not path.is_file():
        raise BusError(f"kit file missing: {path}")
    return path


# ----------------------------------------------------------------------------
# Closed forms
# ----------------------------------------------------------------------------
def ground_capacitance(width: float, thickness: float, height: float,
                       permittivity: float) -> float:
    """F/um of a wire over a ground plane (Sakurai, Closed-Form Expressions for
    Interconnection Delay, Coupling, and Crosstalk in VLSI's)."""
    epsilon = permittivity * EPSILON_0
    return epsilon * (1.15 * width / height + 2.80 * (thickness / height) ** 0.222)


def coupling_capacitance(width: float, thickness: float, height: float, spacing: float,
                         permittivity: float) -> float:
    """F/um between two neighbouring wires, same source as `ground_capacitance`."""
    epsilon = permittivity * EPSILON_0
    shape = (0.03 * width / height + 0.83 * thickness / height
             - 0.07 * (thickness / height) ** 0.222)
    return epsilon * shape * (spacing / height) ** -1.34


def self_inductance(length: float, width: float, thickness: float) -> float:
    """H, partial self inductance of a straight bar of rectangular section."""
    side = width + thickness
    return MU_0 * length / (2 * math.pi) * (math.log(2 * length / side) + 0.5
                                             + 0.2235 * side / length)


def mutual_inductance(length: float, distance: float) -> float:
    """H, partial mutual inductance of two equal parallel filaments."""
    ratio = length / distance
    return MU_0 * length / (2 * math.pi) * (math.log(ratio + math.sqrt(1 + ratio ** 2))
                                             - math.sqrt(1 + ratio ** -2) + 1 / ratio)


# ----------------------------------------------------------------------------
# Coupled line
# ----------------------------------------------------------------------------
@dataclass(frozen=True)
class Conductor:
    name: str
    centre: float          # um
    width: float           # um
    tied: bool             # both ends on node 0, as the power and ground wires are
    resistance: float      # ohm/um
    capacitance: float     # F/um to ground


@dataclass(frozen=True)
class Line:
    length: float                               # um
    conductors: tuple[Conductor, ...]
    coupling: tuple[float, ...]                 # F/um between neighbours, left to right
    inductance: tuple[tuple[float, ...], ...]   # H over the whole length

    def __post_init__(self):
        count = len(self.conductors)
        if count < 1 or len(self.coupling) != count - 1:
            raise BusError(f"{count} conductors need {max(count - 1, 0)} couplings, "
                           f"not {len(self.coupling)}")
        if len(self.inductance) != count or any(len(row) != count for row in self.inductance):
            raise BusError(f"inductance matrix is not {count} by {count}")
        if len({conductor.name for conductor in self.conductors}) != count:
            raise BusError("conductor names repeat")

    @property
    def signals(self) -> list[Conductor]:
        return [conductor for conductor in self.conductors if not conductor.tied]

    def coupling_factors(self) -> np.ndarray:
        """K of every pair; the matrix must be positive definite."""
        matrix = np.array(self.inductance, dtype=float)
        if not np.allclose(matrix, matrix.T, rtol=1e-12, atol=0):
            raise BusError("inductance matrix is not symmetric")
        eigenvalues = np.linalg.eigvalsh(matrix)
        if not eigenvalues[0] > 0:
            raise BusError(f"inductance matrix is not positive definite (least eigenvalue "
                           f"{eigenvalues[0]:.4g} H)")
        scale = np.sqrt(np.diag(matrix))
        return matrix / np.outer(scale, scale)


def inductance_matrix(length: float, conductors) -> tuple[tuple[float, ...], ...]:
    rows = []
    for first in conductors:
        row = []
        for second in conductors:
            if first is second:
                row.append(self_inductance(length, first.width, THICKNESS))
            else:
                row.append(mutual_inductance(length, abs(first.centre - second.centre)))
        rows.append(tuple(row))
    return tuple(rows)


@dataclass(frozen=True)
class BusValues:
    """Per-micrometre values of the study's line, with the figures the report gives."""
    layer: Layer
    line: Line
    sheet_resistance: float           # ohm/sq at THICKNESS
    permittivity: float
    signal_ground: float              # F/um
    rail_ground: float
    signal_coupling: float            # F/um at the signal spacing
    rail_coupling: float              # F/um at the edge gap to the rails
    kit_ground: float                 # F/um, Magic area and perimeter terms
    signal_inductance: float          # H over LENGTH
    rail_inductance: float
    source_resistance: float          # ohm


def bus_values(layer: Layer) -> BusValues:
    height = layer.height
    permittivity = layer.permittivity
    sheet = layer.resistivity / THICKNESS
    spacing = PITCH - WIDTH
    edge_gap = RAIL_CENTRE - (WIRES // 2) * PITCH - (WIDTH + RAIL_WIDTH) / 2

    # Sakurai's coupling term is taken at the signal width for the rail gap too
    signal_ground = ground_capacitance(WIDTH, THICKNESS, height, permittivity)
    rail_ground = ground_capacitance(RAIL_WIDTH, THICKNESS, height, permittivity)
    signal_coupling = coupling_capacitance(WIDTH, THICKNESS, height, spacing, permittivity)
    rail_coupling = coupling_capacitance(WIDTH, THICKNESS, height, edge_gap, permittivity)
    kit_ground = (layer.area_capacitance * WIDTH + 2 * layer.perimeter_capacitance) * 1e-18

    conductors = [Conductor("p", -RAIL_CENTRE, RAIL_WIDTH, True, sheet / RAIL_WIDTH,
                            rail_ground)]
    for index in range(WIRES):
        conductors.append(Conductor(f"w{index + 1}", (index - CENTRE) * PITCH, WIDTH, False,
                                    sheet / WIDTH, signal_ground))
    conductors.append(Conductor("g", RAIL_CENTRE, RAIL_WIDTH, True, sheet / RAIL_WIDTH,
                                rail_ground))
    coupling = (rail_coupling,) + (signal_coupling,) * (WIRES - 1) + (rail_coupling,)
    line = Line(LENGTH, tuple(conductors), coupling, inductance_matrix(LENGTH, conductors))
    line.coupling_factors()

    signal_inductance = self_inductance(LENGTH, WIDTH, THICKNESS)
    per_length = signal_inductance / LENGTH
    source = math.sqrt(per_length / (signal_ground + 2 * signal_coupling))
    return BusValues(layer, line, sheet, permittivity, signal_ground, rail_ground,
                     signal_coupling, rail_coupling, kit_ground, signal_inductance,
                     self_inductance(LENGTH, RAIL_WIDTH, THICKNESS), source)


# ----------------------------------------------------------------------------
# Patterns and classes
# ----------------------------------------------------------------------------
def check_pattern(pattern) -> str:
    if not isinstance(pattern, str) or len(pattern) != WIRES \
            or set(pattern) - {RISE_EDGE, FALL_EDGE, QUIET}:
        raise BusError(f"pattern {pattern!r} is not {WIRES} edges of "
                       f"{RISE_EDGE}, {FALL_EDGE} or {QUIET}")
    if pattern[CENTRE] == QUIET:
        raise BusError(f"pattern {pattern} leaves the centre wire quiet")
    return pattern


def full_patterns() -> list[str]:
    """Every pattern in which each wire rises or falls (32)."""
    return ["".join(edges) for edges in product((RISE_EDGE, FALL_EDGE), repeat=WIRES)]


def quiet_patterns() -> list[str]:
    """Centre rising, the others rising, falling or quiet, at least one quiet (65)."""
    found = []
    for edges in product((RISE_EDGE, FALL_EDGE, QUIET), repeat=WIRES - 1):
        if QUIET in edges:
            found.append("".join(edges[:CENTRE]) + RISE_EDGE + "".join(edges[CENTRE:]))
    return found


def inverted(pattern: str) -> str:
    swap = {RISE_EDGE: FALL_EDGE, FALL_EDGE: RISE_EDGE, QUIET: QUIET}
    return "".join(swap[edge] for edge in pattern)


def class_of(pattern: str) -> str:
    """The class's own pattern: centre rising, then the lesser of it and its reverse."""
    check_pattern(pattern)
    if pattern[CENTRE] == FALL_EDGE:
        pattern = inverted(pattern)
    return min(pattern, pattern[::-1])


def representatives(patterns: list[str]) -> list[str]:
    return sorted({class_of(pattern) for pattern in patterns})


def arrows(pattern: str) -> str:
    return "".join(ARROWS[edge] for edge in pattern)


def neighbours_against(pattern: str) -> bool:
    centre = pattern[CENTRE]
    against = inverted(centre)
    return pattern[CENTRE - 1] == against and pattern[CENTRE + 1] == against


def all_one_way(pattern: str) -> bool:
    return len(set(pattern)) == 1 and pattern[0] != QUIET


# ----------------------------------------------------------------------------
# Delays and the worst class
# ----------------------------------------------------------------------------
def tied(first: float, second: float) -> bool:
    """Two delays within 0.5% of the greater."""
    return abs(first - second) <= TIE * max(abs(first), abs(second))


def record_delays(record, patterns: list[str]) -> dict[str, float]:
    """Centre delays (ns) of `patterns` from a bus record; a missing, repeated or
    garbled entry fails."""
    if not isinstance(record, dict) or record.get("kind") != "bus" \
            or not isinstance(record.get("patterns"), list):
        raise BusError(f"not a bus record: {str(record)[:80]}")
    delays = {}
    for entry in record["patterns"]:
        if not isinstance(entry, dict):
            raise BusError(f"bus record entry {entry!r} is not a pattern result")
        pattern = entry.get("pattern")
        delay = entry.get("delay")
        check_pattern(pattern)
        if isinstance(delay, bool) or not isinstance(delay, (int, float)) \
                or not math.isfinite(delay) or delay <= 0:
            raise BusError(f"pattern {pattern} has no usable delay ({delay!r})")
        if pattern in delays:
            raise BusError(f"pattern {pattern} appears twice in one record")
        delays[pattern] = float(delay)
    missing = [pattern for pattern in patterns if pattern not in delays]
    if missing:
        raise BusError(f"record lacks patterns {', '.join(missing)}")
    return {pattern: delays[pattern] for pattern in patterns}


@dataclass(frozen=True)
class Worst:
    pattern: str              # slowest pattern
    delay: float              # ns
    name: str                 # its class
    tied: tuple[str, ...]     # every class within the tie of it, its own first


def worst_class(delays: dict[str, float]) -> Worst:
    """Slowest pattern and its class; classes within 0.5% of it are tied with it."""
    if not delays:
        raise BusError("no delays to choose the worst class from")
    for pattern, delay in delays.items():
        check_pattern(pattern)
        if isinstance(delay, bool) or not isinstance(delay, (int, float)) \
                or not math.isfinite(delay) or delay <= 0:
            raise BusError(f"pattern {pattern} has no usable delay ({delay!r})")
    pattern = max(delays, key=lambda item: (delays[item], item))
    delay = delays[pattern]
    name = class_of(pattern)
    others = sorted({class_of(other) for other, value in delays.items()
                     if tied(value, delay)} - {name})
    return Worst(pattern, delay, name, (name, *others))


def class_delays(delays: dict[str, float]) -> dict[str, list[float]]:
    grouped: dict[str, list[float]] = {}
    for pattern, delay in delays.items():
        grouped.setdefault(class_of(pattern), []).append(delay)
    return grouped


def reduced_holds(full: Worst, reduced: Worst) -> bool:
    return reduced.name == full.name or tied(reduced.delay, full.delay)


# ----------------------------------------------------------------------------
# Study runs
# ----------------------------------------------------------------------------
MODELS = ("rc", "rlc")
REFERENCE_PATTERN = "00r00"
SWEEPS = ("capacitance", "rise")
SCOPES = ("base", "whole")
BASE_CRITERIA = ("base-rc-worst", "base-rlc-worst")
WHOLE_CRITERIA = ("rc-worst", "rlc-worst", "reduced-rc", "reduced-rlc")
CRITERIA = BASE_CRITERIA + WHOLE_CRITERIA
JUDGED = {"base": BASE_CRITERIA, "whole": CRITERIA}
STUDY = "bus-rc-rlc"

# Make targets named in the reports
BASE_TARGET  = "make sample"
WHOLE_TARGET = "make lib"


@dataclass(frozen=True)
class StudyRun:
    group: str
    model: str
    patterns: tuple[str, ...]
    resistance_factor: float = 1.0
    capacitance_factor: float = 1.0
    rise: float = RISE


def check_scope(scope) -> str:
    if scope not in SCOPES:
        raise BusError(f"study scope {scope!r} is not one of {', '.join(SCOPES)}")
    return scope


def study_runs(scope: str = "whole") -> list[StudyRun]:
    check_scope(scope)
    full = tuple(full_patterns())
    reduced = tuple(representatives(full_patterns()))

    # The 32 patterns of the base point run as two decks, the ten
    # representatives and the other 22, so that the base scope's decks are
    # the whole scope's own and either scope finds the other's records in
    # the cache.
    runs = [StudyRun("reduced", model, reduced) for model in MODELS]
    if scope == "base":
        return runs

    rest = tuple(pattern for pattern in full if pattern not in reduced)
    sweep = reduced + (REFERENCE_PATTERN,)
    runs += [StudyRun("rest", model, rest) for model in MODELS]
    runs += [StudyRun("quiet", model, tuple(quiet_patterns())) for model in MODELS]
    runs += [StudyRun("resistance", model, full, resistance_factor=factor)
             for factor in RESISTANCE_FACTORS for model in MODELS]
    runs += [StudyRun("capacitance", "rlc", sweep, capacitance_factor=factor)
             for factor in CAPACITANCE_FACTORS]
    runs += [StudyRun("rise", "rlc", sweep, rise=rise) for rise in RISE_TIMES]
    return runs


# ----------------------------------------------------------------------------
# Results
# ----------------------------------------------------------------------------
def _worst_entry(worst: Worst) -> dict:
    return {"pattern": worst.pattern, "class": worst.name, "delay": worst.delay,
            "tied": list(worst.tied)}


def _run_entry(run: StudyRun, record: dict) -> dict:
    delays = record_delays(record, list(run.patterns))
    overshoot = {entry["pattern"]: entry.get("overshoot") for entry in record["patterns"]}
    for pattern, value in overshoot.items():
        if isinstance(value, bool) or not isinstance(value, (int, float)) \
                or not math.isfinite(value):
            raise BusError(f"pattern {pattern} has no usable overshoot ({value!r})")
    for name, wanted in (("model", run.model), ("resistance_factor", run.resistance_factor),
                         ("capacitance_factor", run.capacitance_factor), ("rise", run.rise)):
        if record.get(name) != wanted:
            raise BusError(f"record of the {run.group} {run.model} run has {name} "
                           f"{record.get(name)!r}, not {wanted!r}")
    # 00r00 rides along in the sweeps as the figures' reference, outside the classes
    measured = {pattern: delay for pattern, delay in delays.items()
                if run.group not in SWEEPS or pattern != REFERENCE_PATTERN}
    return {
        "group":              run.group,
        "model":              run.model,
        "resistance_factor":  run.resistance_factor,
        "capacitance_factor": run.capacitance_factor,
        "rise":               run.rise,
        "source_resistance":  record.get("source_resistance"),
        "step":               record.get("step"),
        "step_check":         record.get("step_check"),
        "patterns":           {pattern: {"delay": delays[pattern],
                                         "overshoot": overshoot[pattern]}
                               for pattern in run.patterns},
        "worst":              _worst_entry(worst_class(measured)),
    }


RULES = {
    "rc":  "both neighbours of the centre wire switch against it",
    "rlc": "every wire switches in one direction",
}
CRITERION_RULES = {
    "base-rc-worst":  f"among the ten representatives, {RULES['rc']}",
    "base-rlc-worst": f"among the ten representatives, {RULES['rlc']}",
    "rc-worst":       RULES["rc"],
    "rlc-worst":      RULES["rlc"],
    "reduced-rc":     "the worst of the ten representatives is the worst class or ties with it",
    "reduced-rlc":    "the worst of the ten representatives is the worst class or ties with it",
}


def _holds(model: str, worst: Worst) -> bool:
    if model == "rc":
        return all(neighbours_against(name) for name in worst.tied)
    return all(all_one_way(name) for name in worst.tied)


def _group_delays(entries: list[dict], group: str, model: str) -> dict[str, float]:
    found = [entry for entry in entries if entry["group"] == group and entry["model"] == model]
    if len(found) != 1:
        raise BusError(f"study has {len(found)} {group} runs of {model}, not one")
    return {pattern: item["delay"] for pattern, item in found[0]["patterns"].items()}


def study_results(values: BusValues, runs: list[StudyRun], records: list[dict],
                  scope: str = "whole") -> dict:
    """Every delay of the study, the worst classes and the criteria of its scope."""
    check_scope(scope)
    if len(records) != len(runs):
        raise BusError(f"{len(records)} records for {len(runs)} runs")
    entries = [_run_entry(run, record) for run, record in zip(runs, records)]

    criteria = {}
    for model in MODELS:
        delays = _group_delays(entries, "reduced", model)
        if sorted(delays) != representatives(full_patterns()):
            raise BusError(f"the reduced {model} run holds {', '.join(sorted(delays))}, not "
                           f"the ten representatives")
        reduced = worst_class(delays)
        criteria[f"base-{model}-worst"] = {
            "passed": _holds(model, reduced),
            "rule": CRITERION_RULES[f"base-{model}-worst"],
            "reduced": _worst_entry(reduced)}
        if scope == "base":
            continue

        delays = delays | _group_delays(entries, "rest", model)
        if sorted(delays) != sorted(full_patterns()):
            raise BusError(f"the reduced and rest {model} runs hold {len(delays)} patterns, "
                           f"not the 32")
        full = worst_class(delays)
        criteria[f"{model}-worst"] = {"passed": _holds(model, full),
                                      "rule": CRITERION_RULES[f"{model}-worst"],
                                      "full": _worst_entry(full)}
        criteria[f"reduced-{model}"] = {
            "passed": reduced_holds(full, reduced),
            "rule": CRITERION_RULES[f"reduced-{model}"],
            "full": _worst_entry(full), "reduced": _worst_entry(reduced)}

    line = values.line
    return {
        "scope": scope,
        "layer": {
            "sheet_resistance_kit":      values.layer.sheet_resistance,
            "kit_thickness_um":          values.layer.kit_thickness,
            "height_um":                 values.layer.height,
            "area_capacitance_af_um2":   values.layer.area_capacitance,
            "perimeter_capacitance_af_um": values.layer.perimeter_capacitance,
            "sheet_source":              values.layer.sheet_source,
            "magic_source":              values.layer.magic_source,
        },
        "wires": {
            "length_um":                 LENGTH,
            "width_um":                  WIDTH,
            "thickness_um":              THICKNESS,
            "pitch_um":                  PITCH,
            "rail_width_um":             RAIL_WIDTH,
            "rail_centre_um":            RAIL_CENTRE,
            "segments":                  SEGMENTS,
            "receiver_f":                RECEIVER,
            "sheet_resistance":          values.sheet_resistance,
            "permittivity":              values.permittivity,
            "signal_resistance_ohm_um":  line.signals[0].resistance,
            "rail_resistance_ohm_um":    line.conductors[0].resistance,
            "signal_ground_f_um":        values.signal_ground,
            "rail_ground_f_um":          values.rail_ground,
            "signal_coupling_f_um":      values.signal_coupling,
            "rail_coupling_f_um":        values.rail_coupling,
            "kit_ground_f_um":           values.kit_ground,
            "conductors":                [conductor.name for conductor in line.conductors],
            "inductance_h":              [list(row) for row in line.inductance],
            "source_resistance_ohm":     values.source_resistance,
        },
        "runs": entries,
        "criteria": criteria,
    }


# ----------------------------------------------------------------------------
# Listed misses
# ----------------------------------------------------------------------------
def judge(criteria: dict, listed: dict[str, str], scope: str = "whole") \
        -> tuple[list[str], bool]:
    """Lines on each criterion and row, and whether the study stands: a miss needs
    its row, and a row needs its miss. The base scope leaves the rows of the
    whole scope's criteria alone, because it has not run what they judge."""
    judged = JUDGED[check_scope(scope)]
    absent = [item for item in judged if item not in criteria]
    if absent:
        raise BusError(f"the {scope} scope's results hold no criterion {', '.join(absent)}")
    misses = [item for item in judged if not criteria[item]["passed"]]
    rows = {item: reason for item, reason in listed.items()
            if item in judged or item not in CRITERIA}
    _, unlisted, stale = sort_misses(misses, rows)
    lines = []
    for item in CRITERIA:
        if item not in judged:
            row = f" and its row ({listed[item]})" if item in listed else ""
            lines.append(f"{item}: not judged in the base scope, {WHOLE_TARGET} judges "
                         f"it{row}")
        elif item in stale:
            lines.append(f"{item}: passes but is listed as a miss; remove its row")
        elif item in unlisted:
            lines.append(f"{item}: miss, not listed")
        elif item in listed:
            lines.append(f"{item}: miss, listed ({listed[item]})")
        else:
            lines.append(f"{item}: pass")
    for item in stale:
        if item not in CRITERIA:
            lines.append(f"{item}: listed, but the study has no such criterion; remove its row")
    return lines, not unlisted and not stale


# ----------------------------------------------------------------------------
# Report
# ----------------------------------------------------------------------------
REFERENCE = ("RLC Coupling-Aware Simulation and On-Chip Bus Encoding for Delay Reduction, "
             "Sections II to IV")


def _ps(value: float) -> str:
    return f"{value * 1e3:.2f}"


def _af(value: float) -> str:
    return f"{value * 1e18:.2f}"


def _class_text(names) -> str:
    return ", ".join(arrows(name) for name in names)


def _runs(results: dict, group: str, model: str | None = None) -> list[dict]:
    found = [entry for entry in results["runs"] if entry["group"] == group
             and (model is None or entry["model"] == model)]
    if not found:
        raise BusError(f"study results hold no {group} run{f' of {model}' if model else ''}")
    return found


def _table(head: list[str], rows: list[list[str]]) -> list[str]:
    lines = ["| " + " | ".join(head) + " |", "|" + "---|" * len(head)]
    lines += ["| " + " | ".join(row) + " |" for row in rows]
    return lines + [""]


def _sweep_rows(entries: list[dict], key: str, label) -> list[list[str]]:
    rows = []
    for entry in entries:
        delays = {pattern: item["delay"] for pattern, item in entry["patterns"].items()}
        reference = delays[REFERENCE_PATTERN]
        worst = entry["worst"]
        same = delays["rrrrr"] / reference * 100
        opposed = delays["rfrfr"] / reference * 100
        rows.append([label(entry[key]), _class_text(worst["tied"]), _ps(worst["delay"]),
                     f"{worst['delay'] / reference * 100:.1f}", f"{same:.1f}",
                     f"{opposed:.1f}", _ps(reference)])
    return rows


def report_text(results: dict, run: str, verdict: list[str], pending: str) -> str:
    scope = check_scope(results.get("scope"))
    lines = _head(results, run, scope)
    if scope == "base":
        lines += _base_sections(results, verdict, pending)
    else:
        lines += _whole_sections(results, verdict, pending)
    return "\n".join(lines)


def _head(results: dict, run: str, scope: str) -> list[str]:
    """Title, scope and Sections 1 to 3, the same in both scopes."""
    wires = results["wires"]
    layer = results["layer"]
    names = wires["conductors"]
    inductance = wires["inductance_h"]
    signal = names.index("w3")
    height = layer["height_um"]
    source = wires["source_resistance_ohm"]
    per_length = inductance[signal][signal] / wires["length_um"]
    total = wires["signal_ground_f_um"] + 2 * wires["signal_coupling_f_um"]
    kit_error = wires["signal_ground_f_um"] / wires["kit_ground_f_um"] - 1
    edge_gap = (wires["rail_centre_um"] - (WIRES // 2) * wires["pitch_um"]
                - (wires["width_um"] + wires["rail_width_um"]) / 2)
    spacing = wires["pitch_um"] - wires["width_um"]

    lines = [
        "# Five-wire bus study" + (", base scope" if scope == "base" else ""),
        "",
        f"The study repeats the RC and RLC switching-pattern search of {REFERENCE}, on five "
        f"met5 wires with the kit's own layer values. Made by `{run}`. Every delay is that of "
        "the centre wire w3, from its source at 50% to the last crossing of 50% at its far "
        "end in the direction of its edge, because the RLC far end can ring back through "
        "50%. Two delays within 0.5% of the greater are a tie.",
        "",
        *_scope_text(scope),
        "## 1. Wires",
        "",
        "Five signal wires w1 to w5 (left to right) lie between a power wire p on the left "
        "and a ground wire g on the right, as in Section II of the reference. The geometry "
        "is listed below.",
        "",
    ]
    lines += _table(["Item", "Value"], [
        ["Signal wires", f"{WIRES}, {wires['length_um']:g} um long, {wires['width_um']:g} um "
                         f"wide, {wires['thickness_um']:g} um thick, {wires['pitch_um']:g} um "
                         f"pitch ({spacing:g} um spacing)"],
        ["Power and ground wires", f"{wires['rail_width_um']:g} um wide, centres "
                                   f"{wires['rail_centre_um']:g} um either side of w3 "
                                   f"({edge_gap:.1f} um edge gap to w1 and w5)"],
        ["Capacitive ground", f"substrate, {height:g} um below the wires"],
        ["Ladder", f"{wires['segments']} pi segments per conductor"],
        ["Receivers", f"{wires['receiver_f'] * 1e15:g} fF to ground at each far end"],
    ])

    lines += [
        "## 2. Layer values",
        "",
        "The kit values are read at run time, and the others are derived from them as "
        "listed below.",
        "",
    ]
    lines += _table(["Quantity", "Value", "Source"], [
        ["met5 sheet resistance", f"{layer['sheet_resistance_kit']:g} ohm/sq",
         f"`rm5` in the kit's `{layer['sheet_source']}`"],
        ["met5 thickness, height", f"{layer['kit_thickness_um']:g} um, {height:g} um",
         f"`height allm5` in the kit's `{layer['magic_source']}`"],
        ["met5 area, perimeter capacitance",
         f"{layer['area_capacitance_af_um2']:g} aF/um2, "
         f"{layer['perimeter_capacitance_af_um']:g} aF/um",
         "first `defaultareacap` and `defaultperimeter` lines of `allm5 metal5` in the "
         "same file"],
        ["Sheet resistance at the study thickness", f"{wires['sheet_resistance']:.6g} ohm/sq",
         "rm5 x 1.26 um / 2 um"],
        ["Relative permittivity", f"{wires['permittivity']:.4f}",
         "area capacitance x height / e0"],
        ["Signal wire resistance", f"{wires['signal_resistance_ohm_um'] * 1e3:.4f} mohm/um",
         "sheet / width"],
        ["Power and ground resistance", f"{wires['rail_resistance_ohm_um'] * 1e3:.4f} mohm/um",
         "sheet / width"],
        ["Signal ground capacitance C1", f"{_af(wires['signal_ground_f_um'])} aF/um",
         "Sakurai"],
        ["Power and ground capacitance C1", f"{_af(wires['rail_ground_f_um'])} aF/um",
         "Sakurai"],
        ["Signal coupling C21", f"{_af(wires['signal_coupling_f_um'])} aF/um",
         f"Sakurai, S = {spacing:g} um"],
        ["Coupling of w1 and w5 to the rails", f"{_af(wires['rail_coupling_f_um'])} aF/um",
         f"Sakurai, S = {edge_gap:.1f} um"],
        ["Isolated signal wire, kit terms", f"{_af(wires['kit_ground_f_um'])} aF/um",
         "area x width + 2 x perimeter"],
    ])
    lines += [
        "Capacitance follows T. Sakurai, \"Closed-Form Expressions for Interconnection "
        "Delay, Coupling, and Crosstalk in VLSI's\" (IEEE Trans. Electron Devices, 1993): "
        "C1/e = 1.15 (W/H) + 2.80 (T/H)^0.222 and C21/e = [0.03 (W/H) + 0.83 (T/H) - "
        "0.07 (T/H)^0.222] (S/H)^-1.34. Here W/H is "
        f"{wires['width_um'] / height:.3f} and S/H is {spacing / height:.3f} "
        f"({edge_gap / height:.3f} at the rail gap), below the stated range of the "
        "formulas (W/H from 0.3 and S/H from 0.5), so both are used outside it. The "
        "coupling to the rails is taken at the signal width. As a second figure, the "
        "kit's Magic area and perimeter terms give an isolated signal wire "
        f"{_af(wires['kit_ground_f_um'])} aF/um, against {_af(wires['signal_ground_f_um'])} "
        f"aF/um for C1 ({kit_error * 100:+.1f}%).",
        "",
        "Partial self inductance is that of a straight bar of rectangular section, "
        "Lp = (mu0 l / 2 pi) [ln(2 l / (w + t)) + 1/2 + 0.2235 (w + t) / l], and partial "
        "mutual inductance that of two equal parallel filaments at centre distance d, "
        "M = (mu0 l / 2 pi) [ln(l/d + sqrt(1 + (l/d)^2)) - sqrt(1 + (d/l)^2) + d/l], from "
        "A. E. Ruehli, \"Inductance Calculations in a Complex Integrated Circuit "
        "Environment\" (IBM J. Res. Develop., 1972) and F. W. Grover, \"Inductance "
        "Calculations: Working Formulas and Tables\". The sections are not given, because "
        "neither document is on this machine. The matrix over the whole length is listed "
        "below in nH, and it is positive definite.",
        "",
    ]
    lines += _table(["", *names], [[first, *(f"{value * 1e9:.4f}" for value in row)]
                                   for first, row in zip(names, inductance)])

    lines += [
        "## 3. Drivers and models",
        "",
        f"Each signal wire is driven by an ideal ramp of {RISE * 1e3:g} ps (0 to 100%, 0 "
        "to 1 V) behind a source resistance. The reference gives no driver size, so the "
        "source resistance is sqrt(L/C) of one signal wire, with L = Lp per micrometre "
        f"({per_length * 1e12:.4f} pH/um) and C = C1 + 2 C21 ({_af(total)} aF/um): "
        f"{source:.2f} ohm, the same in both models.",
        "",
        "Every conductor, the power and ground wires included, is a chain of pi segments. "
        "The RC model has series resistance, ground capacitance and coupling capacitance "
        "between neighbours, half of each segment's at each of its ends. The RLC model adds "
        "the segment's share of Lp in series and a K element between the inductors of one "
        "segment index for every pair of conductors (K = M / sqrt(Lp_i Lp_j)). The power "
        "and ground wires are tied to ground at both ends, so they carry the induced "
        "return current. The circuit is linear, so a falling pattern is the mirror of the "
        "rising one.",
        "",
    ]

    return lines


def _scope_text(scope: str) -> list[str]:
    if scope == "whole":
        return [
            f"This is the whole study, which `{WHOLE_TARGET}` runs. CI runs its base scope "
            f"alone through `{BASE_TARGET}`, the ten representatives under both models at "
            "the base point, from decks that are also the first two of this study.",
            "",
        ]
    return [
        f"This report is of the base scope, which `{BASE_TARGET}` runs in CI: the ten "
        "representatives under both models at the base point alone. The other 22 of the "
        "32 patterns, the quiet-neighbour patterns, the runs at half and twice the source "
        "resistance and the capacitance and rise-time sweeps were not run, so the "
        "criteria that need them were not judged and nothing here stands for their "
        f"result. `{WHOLE_TARGET}` runs the whole study and judges them (Section 6).",
        "",
    ]


def _base_point(results: dict, model: str) -> dict[str, dict]:
    """Delay and overshoot of every pattern at the base point, from the reduced and
    rest runs."""
    patterns = {}
    for group in ("reduced", "rest"):
        [entry] = _runs(results, group, model)
        patterns |= entry["patterns"]
    return patterns


def _criteria_rows(criteria: dict, verdict: list[str]) -> list[list[str]]:
    rows = []
    for item in CRITERIA:
        said = next((line.split(": ", 1)[1] for line in verdict
                     if line.startswith(item + ":")), "")
        if item in criteria:
            result = "pass" if criteria[item]["passed"] else "miss"
        else:
            result = "not judged"
        rows.append([item, CRITERION_RULES[item], result, said])
    return rows


def _extra_rows(verdict: list[str]) -> list[str]:
    extra = [line for line in verdict if line.split(":", 1)[0] not in CRITERIA]
    if not extra:
        return []
    return ["Rows of the list that name no criterion:", "",
            *(f"- {line}" for line in extra), ""]


def _whole_sections(results: dict, verdict: list[str], pending: str) -> list[str]:
    lines = []

    # patterns and classes
    full_rc = _base_point(results, "rc")
    full_rlc = _base_point(results, "rlc")
    members: dict[str, list[str]] = {}
    for pattern in full_patterns():
        members.setdefault(class_of(pattern), []).append(pattern)
    lines += [
        "## 4. Delays of the 32 patterns",
        "",
        "A pattern gives the edge of each wire from w1 to w5 (\u2191 rising, \u2193 "
        "falling, 0 quiet). Inverting every wire (the rise-fall mirror) and reversing the "
        "order (the left-right mirror) leave the centre delay unchanged, which leaves ten "
        "classes of the 32 patterns. Each class is named by its representative, the member "
        "with the centre rising that the reduced set runs. The delays at the base source "
        "resistance are listed below.",
        "",
    ]
    rows = []
    for name in sorted(members, key=lambda item: -full_rc[item]["delay"]):
        for pattern in members[name]:
            rows.append([arrows(pattern), arrows(name), _ps(full_rc[pattern]["delay"]),
                         _ps(full_rlc[pattern]["delay"]),
                         f"{full_rlc[pattern]['overshoot'] * 100:.2f}"])
    lines += _table(["Pattern", "Class", "RC delay (ps)", "RLC delay (ps)",
                     "RLC far-end overshoot (%)"], rows)

    spreads = []
    for model, delays in (("RC", full_rc), ("RLC", full_rlc)):
        worst = max((max(delays[item]["delay"] for item in group)
                     / min(delays[item]["delay"] for item in group) - 1)
                    for group in members.values())
        spreads.append(f"{worst * 100:.3f}% ({model})")
    lines += [f"The greatest spread of delays within one class is {' and '.join(spreads)}.", ""]

    # worst classes and criteria
    criteria = results["criteria"]
    lines += [
        "## 5. Worst class and criteria",
        "",
        "The worst class of each model, over the 32 patterns and over the ten "
        "representatives alone, is listed below. A class within 0.5% of the worst is tied "
        "with it and is listed after it.",
        "",
    ]
    rows = []
    for model in MODELS:
        full = criteria[f"{model}-worst"]["full"]
        reduced = criteria[f"reduced-{model}"]["reduced"]
        rows.append([model.upper(), "32 patterns", arrows(full["pattern"]),
                     _class_text(full["tied"]), _ps(full["delay"])])
        rows.append([model.upper(), "ten representatives", arrows(reduced["pattern"]),
                     _class_text(reduced["tied"]), _ps(reduced["delay"])])
    lines += _table(["Model", "Set", "Slowest pattern", "Worst class and ties", "Delay (ps)"],
                    rows)
    lines += [
        f"The criteria of the study and their results are listed below. A missed "
        f"criterion must stand on `{pending}` as a `miss:study:{STUDY}:ITEM` row with its "
        "reason, and a row whose criterion passes must go. The two base items are also "
        f"judged by the base scope of `{BASE_TARGET}`.",
        "",
    ]
    lines += _table(["Item", "Rule", "Result", "Verdict"], _criteria_rows(criteria, verdict))
    lines += _extra_rows(verdict)

    # quiet neighbours
    quiet_rc = _runs(results, "quiet", "rc")[0]
    quiet_rlc = _runs(results, "quiet", "rlc")[0]
    lines += [
        "## 6. Quiet neighbours",
        "",
        "Table I of the reference adds patterns with quiet wires, but its body is missing "
        "from the copy, so every pattern with the centre rising and each other wire rising, "
        "falling or quiet, with at least one quiet, is run (65 patterns). The worst of "
        f"them is {_class_text(quiet_rc['worst']['tied'])} under RC "
        f"({_ps(quiet_rc['worst']['delay'])} ps) and "
        f"{_class_text(quiet_rlc['worst']['tied'])} under RLC "
        f"({_ps(quiet_rlc['worst']['delay'])} ps). Their delays are listed below.",
        "",
    ]
    rows = [[arrows(pattern), _ps(quiet_rc["patterns"][pattern]["delay"]),
             _ps(quiet_rlc["patterns"][pattern]["delay"]),
             f"{quiet_rlc['patterns'][pattern]['overshoot'] * 100:.2f}"]
            for pattern in sorted(quiet_rc["patterns"],
                                  key=lambda item: -quiet_rc["patterns"][item]["delay"])]
    lines += _table(["Pattern", "RC delay (ps)", "RLC delay (ps)",
                     "RLC far-end overshoot (%)"], rows)

    # source resistance
    lines += [
        "## 7. Source resistance",
        "",
        "The 32 patterns were also run at half and at twice the source resistance. The "
        "worst class of each is listed below.",
        "",
    ]
    rows = []
    for entry in sorted(_runs(results, "resistance"),
                        key=lambda item: (item["resistance_factor"], item["model"])):
        worst = entry["worst"]
        rows.append([f"{entry['resistance_factor']:g}", f"{entry['source_resistance']:.2f}",
                     entry["model"].upper(), arrows(worst["pattern"]),
                     _class_text(worst["tied"]), _ps(worst["delay"])])
    lines += _table(["Factor", "Source resistance (ohm)", "Model", "Slowest pattern",
                     "Worst class and ties", "Delay (ps)"], rows)

    # sweeps
    head = ["Worst class and ties", "Delay (ps)", "Worst (% of 00\u219100)",
            "\u2191\u2191\u2191\u2191\u2191 (% of 00\u219100)",
            "\u2191\u2193\u2191\u2193\u2191 (% of 00\u219100)", "00\u219100 (ps)"]
    lines += [
        "## 8. Capacitance sweep",
        "",
        "As in Fig. 3 of the reference, the ground and coupling capacitance of every "
        "conductor are scaled together under the RLC model, with the drivers and receivers "
        "unchanged, and the ten representatives and 00\u219100 are run at each step. "
        "Delays are also given as a percentage of that of 00\u219100, as the figure gives "
        "them. The worst class at each step is listed below.",
        "",
    ]
    lines += _table(["Capacitance factor", *head],
                    _sweep_rows(_runs(results, "capacitance"), "capacitance_factor",
                                lambda value: f"{value:g}"))
    lines += [
        "## 9. Rise-time sweep",
        "",
        "As in Fig. 4 of the reference, the rise time of every driver is stepped under the "
        "RLC model at the base capacitance. The worst class at each step is listed below.",
        "",
    ]
    lines += _table(["Rise time (ps)", *head],
                    _sweep_rows(_runs(results, "rise"), "rise",
                                lambda value: f"{value * 1e3:g}"))

    lines += _simulation(results, 10)
    return lines


def _simulation(results: dict, number: int) -> list[str]:
    moves, steps = [], set()
    for entry in results["runs"]:
        check = entry["step_check"]
        moves.append(abs(check["delay_half_step"] - check["delay"]) / check["delay"])
        steps.add(entry["step"])
    if len(steps) != 1:
        raise BusError(f"the study's decks used print steps {sorted(steps)}, not one")
    return [
        f"## {number}. Simulation",
        "",
        f"Each of the {len(results['runs'])} decks runs ngspice with a "
        f"{steps.pop() * 1e3:g} ps print step, which also bounds the internal step, under "
        "the tightened error bounds of the deck. A window is "
        "lengthened by doubling until every far end rests within 1% of its final level. "
        "Each deck reruns its first pattern with the step halved, and its delay must move "
        f"by less than 0.1%. The largest move was {max(moves) * 100:.4f}%.",
        "",
    ]


def _base_sections(results: dict, verdict: list[str], pending: str) -> list[str]:
    [reduced_rc] = _runs(results, "reduced", "rc")
    [reduced_rlc] = _runs(results, "reduced", "rlc")
    delays_rc, delays_rlc = reduced_rc["patterns"], reduced_rlc["patterns"]
    lines = [
        "## 4. Delays of the ten representatives",
        "",
        "A pattern gives the edge of each wire from w1 to w5 (\u2191 rising, \u2193 "
        "falling, 0 quiet). Inverting every wire (the rise-fall mirror) and reversing the "
        "order (the left-right mirror) leave the centre delay unchanged, which leaves ten "
        "classes of the 32 patterns. Each class is named by its representative, the member "
        "with the centre rising. The delays of the representatives at the base source "
        "resistance are listed below.",
        "",
    ]
    rows = [[arrows(pattern), _ps(delays_rc[pattern]["delay"]),
             _ps(delays_rlc[pattern]["delay"]),
             f"{delays_rlc[pattern]['overshoot'] * 100:.2f}"]
            for pattern in sorted(delays_rc, key=lambda item: -delays_rc[item]["delay"])]
    lines += _table(["Class", "RC delay (ps)", "RLC delay (ps)",
                     "RLC far-end overshoot (%)"], rows)

    # worst classes and criteria
    criteria = results["criteria"]
    lines += [
        "## 5. Worst class and criteria",
        "",
        "The worst of the ten representatives under each model is listed below. A class "
        "within 0.5% of the worst is tied with it and is listed after it. Whether it is "
        "also the worst of the 32 patterns is not known from this scope.",
        "",
    ]
    rows = []
    for model in MODELS:
        reduced = criteria[f"base-{model}-worst"]["reduced"]
        rows.append([model.upper(), arrows(reduced["pattern"]), _class_text(reduced["tied"]),
                     _ps(reduced["delay"])])
    lines += _table(["Model", "Slowest pattern", "Worst class and ties", "Delay (ps)"], rows)
    lines += [
        "The criteria of the study are listed below. This scope judges the two base items "
        "from its own runs. A missed base item must stand on "
        f"`{pending}` as a `miss:study:{STUDY}:ITEM` row with its reason, and a row whose "
        "item passes must go. The check of the 32 patterns against the ten "
        "representatives (reduced-rc and reduced-rlc) and the worst class of the 32 "
        f"(rc-worst and rlc-worst) need the whole scope, so they are marked not judged, "
        f"and their rows are left to `{WHOLE_TARGET}`.",
        "",
    ]
    lines += _table(["Item", "Rule", "Result", "Verdict"], _criteria_rows(criteria, verdict))
    lines += _extra_rows(verdict)

    # parts left to the whole scope
    planned: dict[str, list[StudyRun]] = {}
    for run in study_runs("whole"):
        if run.group != "reduced":
            planned.setdefault(run.group, []).append(run)
    factors = " and ".join(f"{factor:g}" for factor in RESISTANCE_FACTORS)
    titles = {
        "rest":        "The rest of the 32 patterns, base point",
        "quiet":       "Quiet-neighbour patterns, base point",
        "resistance":  f"Source resistance times {factors}, 32 patterns",
        "capacitance": f"Capacitance sweep, {CAPACITANCE_FACTORS[0]:g} to "
                       f"{CAPACITANCE_FACTORS[-1]:g} times",
        "rise":        f"Rise-time sweep, {RISE_TIMES[0] * 1e3:g} to {RISE_TIMES[-1] * 1e3:g} ps",
    }
    if set(planned) != set(titles):
        raise BusError(f"the whole scope's groups {', '.join(sorted(planned))} are not those "
                       f"the base report names")
    lines += [
        f"## 6. Parts run by {WHOLE_TARGET}",
        "",
        f"The parts of the study listed below were not run in this scope. `{WHOLE_TARGET}` "
        "runs them with the two decks above, and its report holds their results and the "
        "verdict on every criterion.",
        "",
    ]
    rows = []
    for group, title in titles.items():
        runs = planned[group]
        models = sorted({run.model.upper() for run in runs})
        rows.append([title, " and ".join(models), str(len(runs)),
                     str(sum(len(run.patterns) for run in runs))])
    lines += _table(["Part", "Models", "Decks", "Patterns"], rows)
    lines += _simulation(results, 7)
    return lines

