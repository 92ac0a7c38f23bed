# ------------------------------------------------------------------------------
# quadrature.py  phase spacing and duty cycle of four phases
# ------------------------------------------------------------------------------
import numpy as np

from orplex import measure

PHASES = ("ph0", "ph90", "ph180", "ph270")
QUARTER = 90.0


def _edges(edges, name):
    edges = np.asarray(edges, dtype=float)
    if edges.ndim != 1:
        raise measure.MeasurementError(f"{name}: edges must be a vector")
    if not np.all(np.isfinite(edges)):
        raise measure.MeasurementError(f"{name}: edge list holds a non-finite value")
    if np.any(np.diff(edges) <= 0):
        raise measure.MeasurementError(f"{name}: edges must increase")
    return edges


def cycle_spacings(phase_edges, start, stop):
    """Adjacent spacings in degrees of each whole ph0 cycle inside [start, stop].

    phase_edges holds the rising edges of ph0, ph90, ph180 and ph270 in that order. Each cycle
    runs from one ph0 edge to the next, must hold exactly one edge of every other phase, in order,
    and its spacings (ph0 to ph90, ph90 to ph180, ph180 to ph270, ph270 to the next ph0) are
    taken against its own period, so they add up to 360. Returns an array of cycles by spacings.
    """
    if len(phase_edges) != len(PHASES):
        raise measure.MeasurementError(f"{len(phase_edges)} phases given; {len(PHASES)} are needed")
    if not (np.isfinite(start) and np.isfinite(stop) and stop > start):
        raise measure.MeasurementError(f"empty window {start:g} to {stop:g} s")
    edges = [_edges(values, name) for values, name in zip(phase_edges, PHASES)]
    reference = edges[0][(edges[0] >= start) & (edges[0] <= stop)]
    if reference.size < 2:
        raise measure.MeasurementError(f"{reference.size} ph0 edges in the window; two are needed")

    cycles = []
    for begin, end in zip(reference[:-1], reference[1:]):
        times = [begin]
        for values, name in zip(edges[1:], PHASES[1:]):
            inside = values[(values > begin) & (values < end)]
            if inside.size != 1:
                raise measure.MeasurementError(
                    f"{inside.size} {name} edges in the ph0 cycle at {begin * 1e9:.3f} ns; one is needed")
            times.append(float(inside[0]))
        times.append(end)
        steps = np.diff(times)
        if np.any(steps <= 0):
            raise measure.MeasurementError(f"phases out of order in the ph0 cycle at {begin * 1e9:.3f} ns")
        cycles.append(360.0 * steps / (end - begin))
    return np.asarray(cycles)


def spacings(phase_edges, start, stop):
    """Mean adjacent spacings in degrees over the whole ph0 cycles in [start, stop]."""
    return cycle_spacings(phase_edges, start, stop).mean(axis=0)


def worst_error(values):
    """(index, signed departure from 90 degrees) of the spacing farthest from 90."""
    values = np.asarray(values, dtype=float)
    if values.shape != (len(PHASES),) or not np.all(np.isfinite(values)):
        raise measure.MeasurementError(f"four finite spacings are needed, got {values.tolist()}")
    departures = values - QUARTER
    index = int(np.argmax(np.abs(departures)))
    return index, float(departures[index])


def duty_cycle(time, values, level, start, stop):
    """Mean share of each whole period in [start, stop] spent above level."""
    rising = measure.crossings(time, values, level, "rise")
    falling = measure.crossings(time, values, level, "fall")
    rising = rising[(rising >= start) & (rising <= stop)]
    if rising.size < 2:
        raise measure.MeasurementError(f"{rising.size} rising edges in the window; two are needed")
    shares = []
    for begin, end in zip(rising[:-1], rising[1:]):
        inside = falling[(falling > begin) & (falling < end)]
        if inside.size != 1:
            raise measure.MeasurementError(
                f"{inside.size} falling edges in the period at {begin * 1e9:.3f} ns; one is needed")
        shares.append((inside[0] - begin) / (end - begin))
    return float(np.mean(shares))
