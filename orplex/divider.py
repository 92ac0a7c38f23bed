# ------------------------------------------------------------------------------
# divider.py  divider count checks under a swept clock
# ------------------------------------------------------------------------------
import math

import numpy as np

from orplex import bench, measure, spice

PULSE_EDGE = 50e-12

# ==============================================================================
# Clock
# ==============================================================================
def _check_frequency(value):
    if not (math.isfinite(value) and value > 0):
        raise measure.MeasurementError(f"clock frequency must be positive: {value}")


def chirp_expression(vdd, start_hz, stop_hz, cycles):
    """A sine whose frequency rises exponentially from start_hz to stop_hz over `cycles` periods.

    Returns the B-source expression and the sweep's duration. Equal frequencies give a plain sine.
    """
    for value in (start_hz, stop_hz):
        _check_frequency(value)
    if stop_hz < start_hz or cycles < 1:
        raise measure.MeasurementError("the sweep must rise over at least one cycle")
    amplitude = f"{vdd / 2:.6g}+{vdd / 2:.6g}*sin"
    if stop_hz == start_hz:
        return f"{amplitude}(6.283185307179586*{start_hz:.9e}*time)", cycles / start_hz
    tau = cycles / (stop_hz - start_hz)
    duration = tau * math.log(stop_hz / start_hz)
    return f"{amplitude}(6.283185307179586*{start_hz * tau:.9e}*(exp(time/{tau:.9e})-1))", duration


def chirp_source(vdd, start_hz, stop_hz, cycles):
    """The chirp as the clock source's element text, with its duration."""
    expression, duration = chirp_expression(vdd, start_hz, stop_hz, cycles)
    return f"bclock_source clock_source 0 V={expression}", duration


def pulse_source(vdd, hz, cycles, edge=PULSE_EDGE):
    """A square clock at one frequency as the clock source's element text, with its duration.

    Its corners are breakpoints, so the solver shortens its step at every edge by itself and the
    caller's step cap only has to serve the flat parts.
    """
    _check_frequency(hz)
    period = 1 / hz
    if cycles < 1 or not 0 < edge < period / 4:
        raise measure.MeasurementError(f"no square clock of {cycles} cycles at {hz:.4g} Hz with {edge:.3g} s edges")
    return (f"vclock_source clock_source 0 PULSE(0 {vdd:.6g} 0 {edge:.6g} {edge:.6g} "
            f"{period / 2 - edge:.9e} {period:.9e})"), cycles * period


# ==============================================================================
# Count checks
# ==============================================================================
def interval_counts(clock_edges, feedback_edges, other_edges=None):
    """Clock edges inside each interval between successive feedback rising edges.

    fb is launched from the clock's falling edge, so as a swept clock's period shrinks an fb
    edge can drift onto a rising clock edge and a correct interval then reads N + 1 or N - 1.
    With other_edges (the clock's falling edges) each interval is counted on whichever edge set
    lies farther from its two fb edges. A real miscount moves both counts alike.
    """
    clock = _edges(clock_edges)
    feedback = _edges(feedback_edges)
    if feedback.size < 2:
        raise measure.MeasurementError(f"{feedback.size} feedback edges; two are needed for a count")
    counts = np.diff(np.searchsorted(clock, feedback))
    if other_edges is None:
        return counts
    other = _edges(other_edges)
    other_counts = np.diff(np.searchsorted(other, feedback))
    use_other = _clearance(other, feedback) > _clearance(clock, feedback)
    return np.where(use_other, other_counts, counts)


def _edges(edges):
    edges = np.asarray(edges, float)
    if not np.all(np.isfinite(edges)):
        raise measure.MeasurementError("edge list holds a non-finite value")
    if np.any(np.diff(edges) <= 0):
        raise measure.MeasurementError("edges must be in increasing time order")
    return edges


def _clearance(clock, feedback):
    """Distance from each interval's nearer fb edge to the nearest clock edge."""
    if clock.size == 0:
        raise measure.MeasurementError("no clock edges")
    position = np.clip(np.searchsorted(clock, feedback), 1, clock.size - 1)
    distance = np.minimum(np.abs(feedback - clock[position - 1]), np.abs(clock[position] - feedback))
    return np.minimum(distance[:-1], distance[1:])


def interval_frequencies(clock_edges, feedback_edges):
    """Mean clock frequency inside each interval between successive feedback rising edges.

    An interval with fewer than two clock edges (a glitch on fb) has no frequency and gives NaN,
    and its count can never be right.
    """
    clock = _edges(clock_edges)
    feedback = _edges(feedback_edges)
    interval_counts(clock, feedback)
    first = np.searchsorted(clock, feedback[:-1])
    last = np.searchsorted(clock, feedback[1:]) - 1
    valid = last - first >= 1
    values = np.full(first.shape, np.nan)
    values[valid] = (last[valid] - first[valid]) / (clock[last[valid]] - clock[first[valid]])
    return values


def first_judged(counts, ratio, skip=2):
    """Index of the first interval judged: past `skip` and at the first exact count after them.

    The divider leaves its operating point in an arbitrary state and takes two or three
    intervals to fall into step. A divider that never counts exactly has nothing to skip to,
    so every interval after `skip` is judged.
    """
    counts = np.asarray(counts, int)
    exact = np.nonzero(counts[skip:] == ratio)[0]
    return skip + int(exact[0]) if exact.size else skip


def highest_correct(frequencies, counts, ratio, skip=2, needed=2):
    """Highest clock frequency counted correctly, taken in time order up to the first miscount.

    Returns (frequency, limited): limited is False when no miscount was met, so the frequency is
    only a lower bound. Returns (None, True) when fewer than `needed` intervals were counted
    correctly before the first miscount.
    """
    frequencies = np.asarray(frequencies, float)
    counts = np.asarray(counts, int)
    if frequencies.shape != counts.shape:
        raise measure.MeasurementError("one frequency is needed per count")
    if counts.size < skip + needed:
        raise measure.MeasurementError(f"{counts.size} intervals; {skip + needed} are needed")
    start = first_judged(counts, ratio, skip)
    best, correct = None, 0
    for frequency, count in zip(frequencies[start:], counts[start:]):
        if count != ratio:
            return (best if correct >= needed else None), True
        correct += 1
        best = float(frequency) if best is None else max(best, float(frequency))
    if correct < needed:
        return None, True
    return best, False


def miscounts(counts, ratio, skip=2, needed=2):
    """Judged intervals that do not hold exactly `ratio` clock edges, and the number judged."""
    counts = np.asarray(counts, int)
    if counts.size < skip + needed:
        raise measure.MeasurementError(f"{counts.size} intervals; {skip + needed} are needed")
    start = first_judged(counts, ratio, skip)
    judged = counts[start:]
    if judged.size < needed:
        raise measure.MeasurementError(f"{judged.size} intervals judged; {needed} are needed")
    return int(np.count_nonzero(judged != ratio)), int(judged.size)


def headroom_pct(divider_hz, oscillator_hz):
    """Divider's highest correct frequency over the oscillator's highest, less 100%."""
    for value in (divider_hz, oscillator_hz):
        if value is None or not (math.isfinite(value) and value > 0):
            raise measure.MeasurementError(f"no frequency to compare: {value}")
    return 100.0 * (divider_hz / oscillator_hz - 1)


def lowest(values):
    """The smallest of per-ratio results; None counts as lowest."""
    values = list(values)
    if not values:
        raise measure.MeasurementError("no results to pick from")
    if any(value is None for value in values):
        return None
    return min(values)


# ==============================================================================
# Divider deck
# ==============================================================================
def divider_deck(corner, clock, ratios, stop, maxstep):
    """Dividers at each ratio, clocked together from a kit buffer through the ph0 buffer and load.

    clock is the stimulus source's element line, driving node clock_source. The kit buffer squares
    it, so the divider sees the edges of the product's own ph0 buffer into its load. The run starts
    with the supplies on and every other node at 0 V.
    """
    vdd = corner.vdd
    lines = [
        "* orplex divider count check",
        corner.includes(),
        f".include {spice.stdcell_netlist()}",
        ".option method=trap",
        f"vdd vdd 0 {vdd}",
        f"vdd_clock vdd_clock 0 {vdd}",
        clock,
        "xclock_buffer clock_in clock_source vdd_clock 0 sg13g2_buf_4",
        "xw_clock_in clock_in 0 cparasitic c=3f",
        "xbuf clock_in ph0 vdd 0 orplex_buf",
        "xw_ph0 ph0 0 cparasitic c=5f",
        "xload_ph0 ph0 0 cap_cmim w=18.26u l=18.26u",
        "xwire_ph0 ph0 0 cparasitic c=10f",
    ]
    saves = ["v(clock_source)", "v(ph0)"]
    for ratio in ratios:
        code = ratio - 8
        lines += [
            bench.code_sources(f"p{ratio}_", code, 3, vdd),
            f"xdiv{ratio} ph0 p{ratio}_2 p{ratio}_1 p{ratio}_0 fb{ratio} vdd 0 orplex_div",
            f"xw_fb{ratio} fb{ratio} 0 cparasitic c=10f",
            f"xfb_load{ratio} fb{ratio}_b fb{ratio} vdd 0 sg13g2_inv_1",
        ]
        saves.append(f"v(fb{ratio})")
    # Gmin and source stepping took 2 to 6 s on the dividers' dynamic nodes and fail at some
    # corners before ngspice's transient fallback, so the run starts from every node at 0 V with
    # the supplies on. The count skips the start-up intervals either way.
    lines += [
        f".tran {maxstep:.3g} {stop:.6g} 0 {maxstep:.3g} uic",
        ".control",
        "save " + " ".join(saves),
        "run",
        "wrdata divider.txt " + " ".join(saves),
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"
