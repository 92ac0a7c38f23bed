# ------------------------------------------------------------------------------
# measure.py  edge, frequency, phase and power measurements
# ------------------------------------------------------------------------------
import math

import numpy as np


class MeasurementError(ValueError):
    pass


def _waveform(time, values):
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if time.ndim != 1 or time.shape != values.shape:
        raise MeasurementError("time and values must be equal-length vectors")
    if time.size < 2:
        raise MeasurementError("a waveform needs at least two points")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(values))):
        raise MeasurementError("waveform holds a non-finite value")
    if np.any(np.diff(time) <= 0):
        raise MeasurementError("time must increase strictly")
    return time, values


def crossings(time, values, level, edge="rise"):
    """Times at which values cross level, linearly interpolated."""
    if edge not in ("rise", "fall"):
        raise MeasurementError(f"unknown edge {edge!r}")
    time, values = _waveform(time, values)
    above = values >= level
    if edge == "rise":
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    v0, v1 = values[index], values[index + 1]
    t0, t1 = time[index], time[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def frequency(time, values, level, start=None, stop=None):
    """Mean frequency from the rising crossings inside [start, stop]."""
    edges = crossings(time, values, level, "rise")
    if start is not None:
        edges = edges[edges >= start]
    if stop is not None:
        edges = edges[edges <= stop]
    if edges.size < 3:
        raise MeasurementError(f"{edges.size} rising edges in the window; three are needed")
    return (edges.size - 1) / (edges[-1] - edges[0])


def swing(time, values, start=None, stop=None):
    """Lowest and highest value inside [start, stop]."""
    time, values = _waveform(time, values)
    keep = np.ones(time.shape, bool)
    if start is not None:
        keep &= time >= start
    if stop is not None:
        keep &= time <= stop
    if not keep.any():
        raise MeasurementError("no samples in the window")
    return float(values[keep].min()), float(values[keep].max())


def phase_errors(reference_edges, feedback_edges):
    """Signed error of the nearest feedback edge to each reference edge (positive: feedback late)."""
    reference = np.asarray(reference_edges, dtype=float)
    feedback = np.asarray(feedback_edges, dtype=float)
    if reference.size == 0 or feedback.size == 0:
        raise MeasurementError("no edges to compare")
    if not (np.all(np.isfinite(reference)) and np.all(np.isfinite(feedback))):
        raise MeasurementError("edge list holds a non-finite value")
    if np.any(np.diff(reference) <= 0) or np.any(np.diff(feedback) <= 0):
        raise MeasurementError("edges must be in increasing time order")
    position = np.searchsorted(feedback, reference)
    before = feedback[np.clip(position - 1, 0, feedback.size - 1)]
    after = feedback[np.clip(position, 0, feedback.size - 1)]
    return np.where(np.abs(after - reference) < np.abs(before - reference), after, before) - reference


def worst(values):
    """The value of largest magnitude, with its sign."""
    values = np.asarray(values, dtype=float)
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise MeasurementError("no finite values to pick from")
    return float(values[np.argmax(np.abs(values))])


def worst_phase_error(reference_edges, feedback_edges, cycles):
    """Largest phase error over the last `cycles` reference edges."""
    reference = np.asarray(reference_edges, dtype=float)
    if reference.size < cycles:
        raise MeasurementError(f"{reference.size} reference edges; {cycles} are needed")
    return worst(phase_errors(reference[-cycles:], feedback_edges))


def average_power(time, supply_current, vdd, start, stop):
    """Mean power delivered by a supply over [start, stop].

    ngspice gives a voltage source's current as flowing into its positive node, so a supply
    that delivers power shows a negative current.
    """
    time, current = _waveform(time, supply_current)
    if not (math.isfinite(vdd) and vdd > 0):
        raise MeasurementError("supply voltage must be positive")
    if start < time[0] or stop > time[-1] or stop <= start:
        raise MeasurementError("power window lies outside the waveform")
    grid = np.concatenate(([start], time[(time > start) & (time < stop)], [stop]))
    delivered = -np.interp(grid, time, current)
    return vdd * float(np.trapezoid(delivered, grid)) / (stop - start)
