# ============================================================================
# measure.py  Delay, slew, settle and charge from waveforms
# ============================================================================
from __future__ import annotations

import numpy as np

from sortarc.thresholds import Thresholds

SETTLE_FRACTION = 0.01
EDGES = ("rise", "fall")


class MeasureError(Exception):
    pass


# ----------------------------------------------------------------------------
# Input checks
# ----------------------------------------------------------------------------
def _waveform(time, values) -> tuple[np.ndarray, np.ndarray]:
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if time.ndim != 1 or values.shape != time.shape:
        raise MeasureError(f"time {time.shape} and values {values.shape} do not match")
    if time.size < 2:
        raise MeasureError(f"waveform has {time.size} samples")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(values))):
        raise MeasureError("waveform holds a non-finite sample")
    if np.any(np.diff(time) < 0):
        raise MeasureError("time is not monotonic")
    return time, values


def _edge(edge: str) -> str:
    if edge not in EDGES:
        raise MeasureError(f"edge must be rise or fall, not {edge!r}")
    return edge


def _vdd(vdd: float) -> float:
    if not np.isfinite(vdd) or vdd <= 0:
        raise MeasureError(f"supply {vdd} V is not positive")
    return float(vdd)


# ----------------------------------------------------------------------------
# Crossings
# ----------------------------------------------------------------------------
def crossings(time, values, level: float, edge: str) -> np.ndarray:
    time, values = _waveform(time, values)
    if _edge(edge) == "rise":
        index = np.nonzero((values[:-1] < level) & (values[1:] >= level))[0]
    else:
        index = np.nonzero((values[:-1] > level) & (values[1:] <= level))[0]
    t0, t1 = time[index], time[index + 1]
    v0, v1 = values[index], values[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def crossing(time, values, level: float, edge: str, after: float | None = None,
             before: float | None = None, last: bool = False) -> float:
    """Time at which `values` passes `level` in direction `edge`, linearly interpolated."""
    found = crossings(time, values, level, edge)
    if after is not None:
        found = found[found >= after]
    if before is not None:
        found = found[found <= before]
    if found.size == 0:
        window = f" in [{after}, {before}]" if after is not None or before is not None else ""
        raise MeasureError(f"no {edge} crossing of {level:.6g} V{window}")
    return float(found[-1] if last else found[0])


# ----------------------------------------------------------------------------
# Levels and edges
# ----------------------------------------------------------------------------
def rail(value: float, vdd: float) -> int | None:
    vdd = _vdd(vdd)
    if abs(value) <= SETTLE_FRACTION * vdd:
        return 0
    if abs(value - vdd) <= SETTLE_FRACTION * vdd:
        return 1
    return None


def settled(values, vdd: float, edge: str | None = None) -> bool:
    """True when the final sample lies within 1% of VDD of a rail (the edge's own rail if given)."""
    values = np.asarray(values, dtype=float)
    if values.size == 0 or not np.isfinite(values[-1]):
        raise MeasureError("waveform has no final value")
    final = rail(values[-1], vdd)
    if edge is None:
        return final is not None
    return final == (1 if _edge(edge) == "rise" else 0)


def output_edge(values, vdd: float) -> str:
    values = np.asarray(values, dtype=float)
    if values.size < 2 or not np.all(np.isfinite(values[[0, -1]])):
        raise MeasureError("output waveform is empty or not finite")
    start = rail(values[0], vdd)
    final = rail(values[-1], vdd)
    if start is None:
        raise MeasureError(f"output starts at {values[0]:.4g} V, not at a rail")
    if final is None:
        raise MeasureError(f"output ends at {values[-1]:.4g} V, not at a rail")
    if start == final:
        raise MeasureError(f"output does not switch (stays at {values[-1]:.4g} V)")
    return "rise" if final == 1 else "fall"


# ----------------------------------------------------------------------------
# Delay and transition
# ----------------------------------------------------------------------------
def delay(time, input_values, output_values, vdd: float, in_edge: str, out_edge: str,
          thresholds: Thresholds) -> float:
    """Input threshold crossing to the output's final threshold crossing."""
    vdd = _vdd(vdd)
    in_level = vdd * (thresholds.input_rise if _edge(in_edge) == "rise"
                      else thresholds.input_fall)
    out_level = vdd * (thresholds.output_rise if _edge(out_edge) == "rise"
                       else thresholds.output_fall)
    start = crossing(time, input_values, in_level, in_edge)
    end = crossing(time, output_values, out_level, out_edge, last=True)
    return end - start


def transition(time, values, vdd: float, edge: str, thresholds: Thresholds) -> float:
    """Time between the slew thresholds of the final edge, divided by the slew derate."""
    vdd = _vdd(vdd)
    if thresholds.slew_derate <= 0:
        raise MeasureError(f"slew derate {thresholds.slew_derate} is not positive")
    if _edge(edge) == "rise":
        lower = thresholds.slew_lower_rise * vdd
        upper = thresholds.slew_upper_rise * vdd
        end = crossing(time, values, upper, "rise", last=True)
        start = crossing(time, values, lower, "rise", before=end, last=True)
    else:
        lower = thresholds.slew_lower_fall * vdd
        upper = thresholds.slew_upper_fall * vdd
        end = crossing(time, values, lower, "fall", last=True)
        start = crossing(time, values, upper, "fall", before=end, last=True)
    return (end - start) / thresholds.slew_derate


# ----------------------------------------------------------------------------
# Charge
# ----------------------------------------------------------------------------
def charge(time, current, start: float, stop: float) -> float:
    """Trapezoid integral of `current` over [start, stop], with interpolated ends."""
    time, current = _waveform(time, current)
    if not time[0] <= start < stop <= time[-1]:
        raise MeasureError(f"window [{start}, {stop}] is outside the waveform "
                           f"[{time[0]}, {time[-1]}]")
    inside = (time > start) & (time < stop)
    points = np.concatenate(([start], time[inside], [stop]))
    samples = np.concatenate(([np.interp(start, time, current)], current[inside],
                              [np.interp(stop, time, current)]))
    return float(np.sum(0.5 * (samples[1:] + samples[:-1]) * np.diff(points)))


def capacitance(time, current, start: float, stop: float, swing: float) -> float:
    """Charge delivered over [start, stop] divided by the voltage swing (signed)."""
    if swing == 0 or not np.isfinite(swing):
        raise MeasureError(f"swing {swing} V cannot give a capacitance")
    value = charge(time, current, start, stop) / swing
    if value <= 0:
        raise MeasureError(f"charge of {value * swing:.4g} C has the wrong sign for a "
                           f"{swing:+.3g} V swing")
    return value
