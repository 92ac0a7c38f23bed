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


def scatter(values):
    """Largest absolute change between consecutive values of a sequence."""
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or values.size < 2:
        raise MeasurementError("a scatter needs two or more values")
    if not np.all(np.isfinite(values)):
        raise MeasurementError("sequence holds a non-finite value")
    return float(np.max(np.abs(np.diff(values))))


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


# ------------------------------------------------------------------------------
# loop measurements
# ------------------------------------------------------------------------------
def _edges(edges, name):
    edges = np.asarray(edges, dtype=float)
    if edges.ndim != 1 or not np.all(np.isfinite(edges)):
        raise MeasurementError(f"{name} edges must be a vector of finite times")
    if np.any(np.diff(edges) <= 0):
        raise MeasurementError(f"{name} edges must be in increasing time order")
    return edges


def cycle_counts(clock_edges, divided_edges):
    """Clock rising edges inside each interval (t_k, t_k+1] of the divided output.

    Only the intervals that the clock edges cover are counted. An interval that starts before
    the first clock edge or ends after the last one is dropped, because its count is unknown.
    """
    clock = _edges(clock_edges, "clock")
    divided = _edges(divided_edges, "divided")
    if divided.size < 2:
        raise MeasurementError("two divided edges are needed to count an interval")
    if clock.size == 0:
        raise MeasurementError("no clock edges to count")
    covered = divided[(divided >= clock[0]) & (divided <= clock[-1])]
    if covered.size < 2:
        raise MeasurementError("clock edges do not cover any divided interval")
    return np.diff(np.searchsorted(clock, covered, side="right"))


def capacitance(frequency, susceptance):
    """Capacitance from the imaginary part of an admittance at one frequency."""
    if not (math.isfinite(frequency) and frequency > 0 and math.isfinite(susceptance)):
        raise MeasurementError("capacitance needs a positive frequency and a finite susceptance")
    if susceptance <= 0:
        raise MeasurementError("admittance is not capacitive")
    return susceptance / (2 * math.pi * frequency)


def net_charges(time, voltages, capacitors, samples):
    """Charge gained by a set of grounded capacitors between successive sample times.

    The filter's total charge changes only through the pump, so C1 dv1 + C2 dv2 is the pump's
    net charge over the interval whatever the resistor between the two plates has moved.
    """
    if len(voltages) != len(capacitors) or not voltages:
        raise MeasurementError("one voltage waveform is needed for each capacitor")
    samples = _edges(samples, "sample")
    if samples.size < 2:
        raise MeasurementError("two sample times are needed")
    total = np.zeros(samples.size)
    for values, capacitor in zip(voltages, capacitors):
        grid, values = _waveform(time, values)
        if not (math.isfinite(capacitor) and capacitor > 0):
            raise MeasurementError("capacitors must be positive")
        if samples[0] < grid[0] or samples[-1] > grid[-1]:
            raise MeasurementError("sample times lie outside the waveform")
        total += capacitor * np.interp(samples, grid, values)
    return np.diff(total)


def sign_errors(errors, charges, threshold):
    """Cycles with more than `threshold` of phase error whose net charge has the wrong sign.

    A late feedback edge (positive error) needs a positive charge, which raises vctrl and
    the oscillator's frequency.
    """
    errors = np.asarray(errors, dtype=float)
    charges = np.asarray(charges, dtype=float)
    if errors.shape != charges.shape or errors.ndim != 1 or errors.size == 0:
        raise MeasurementError("one charge is needed for each phase error")
    if not (np.all(np.isfinite(errors)) and np.all(np.isfinite(charges))):
        raise MeasurementError("phase errors and charges must be finite")
    judged = np.abs(errors) > threshold
    return int(np.count_nonzero(judged & (np.sign(charges) != np.sign(errors))))


def sign_cycles(errors, threshold):
    """Cycles over `threshold` with the feedback late and with it early, both of which must occur.

    A run that judges only one sign leaves half of the pump's correction unchecked (a dead down
    current would pass a run that never undershoots), so a missing sign fails.
    """
    try:
        errors = np.asarray(errors, dtype=float)
    except (TypeError, ValueError) as error:
        raise MeasurementError(f"unreadable phase errors: {error}") from error
    if errors.ndim != 1 or errors.size == 0:
        raise MeasurementError("no phase errors to judge")
    if not np.all(np.isfinite(errors)):
        raise MeasurementError("phase errors must be finite")
    if not (math.isfinite(threshold) and threshold > 0):
        raise MeasurementError("sign threshold must be positive")
    late = int(np.count_nonzero(errors > threshold))
    early = int(np.count_nonzero(errors < -threshold))
    if late == 0 or early == 0:
        raise MeasurementError(
            f"{late} cycles with fb late and {early} with fb early by over {threshold * 1e12:.0f} ps, "
            "so one sign of the correction is not judged")
    return late, early


def sequence_difference_pct(first, second, step):
    """Largest difference of two phase-error sequences as a share of the step."""
    first = np.asarray(first, dtype=float)
    second = np.asarray(second, dtype=float)
    if first.shape != second.shape or first.ndim != 1 or first.size == 0:
        raise MeasurementError("the two sequences must hold the same number of cycles")
    if not (np.all(np.isfinite(first)) and np.all(np.isfinite(second))):
        raise MeasurementError("phase errors must be finite")
    if not (math.isfinite(step) and step > 0):
        raise MeasurementError("step must be positive")
    return 100.0 * float(np.max(np.abs(first - second))) / step


def secant_gain(levels, values, vctrl, frequency, target):
    """Gain from a measured point to the nearest curve point on the side of the target."""
    levels = np.asarray(levels, dtype=float)
    values = np.asarray(values, dtype=float)
    if levels.size < 2 or levels.shape != values.shape or np.any(np.diff(levels) <= 0):
        raise MeasurementError("a curve needs two or more increasing levels")
    if not all(math.isfinite(value) for value in (vctrl, frequency, target)):
        raise MeasurementError("point and target must be finite")
    side = levels > vctrl + 1e-6 if frequency < target else levels < vctrl - 1e-6
    if not side.any():
        raise MeasurementError("the curve holds no point on the side of the target")
    index = np.nonzero(side)[0]
    nearest = index[np.argmin(np.abs(levels[index] - vctrl))]
    gain = (values[nearest] - frequency) / (levels[nearest] - vctrl)
    if not gain > 0:
        raise MeasurementError("frequency does not rise with vctrl between the two points")
    return float(gain)


def mean(time, values, start, stop):
    """Time average of a waveform over [start, stop]."""
    time, values = _waveform(time, values)
    if not (time[0] <= start < stop <= time[-1]):
        raise MeasurementError("averaging window lies outside the waveform")
    grid = np.concatenate(([start], time[(time > start) & (time < stop)], [stop]))
    return float(np.trapezoid(np.interp(grid, time, values), grid)) / (stop - start)
