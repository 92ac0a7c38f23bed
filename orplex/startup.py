# ------------------------------------------------------------------------------
# startup.py  ring start-up judgement from a held preset
# ------------------------------------------------------------------------------
"""Start-up of the ring from a held preset, judged on its waveforms.

Full swing: every ring node crosses 10% and 90% of VDD in every cycle, and the four buffered
phases ph0, ph90, ph180 and ph270 likewise.

Correct order: the rising edges run n0, n3, n2, n1 (ph0, ph90, ph180, ph270), each once and one
after another within each period. A ring period runs from one rising mid-level crossing of n0 to
the next, and the buffered phases are judged over the ph0 period that begins inside it.

A start is judged only over cycles after the bias lines have settled. Each cycle's bias level is
the mean of vbp and of vbn over that cycle, their final values are the means of the last three
cycles, and the bias has settled from the first cycle after which every cycle stays within 1% of
both final values. At least three such cycles must be seen, every one of them full swing in
correct order.

The start-up time runs from the release (t = 0) to the start of the first cycle from which every
later cycle in the window is full swing in correct order. A start that never gets there is an
order error (a stall, a wrong order or a partial swing) and counts with the run's length as its
start-up time. A ring whose last rising n0 edge lies more than two periods before the end of the
run has stalled, whatever it did before, and so has one with a period in which another node does
not rise at all (n0 wobbling about mid-rail while the others stand still).
"""
import math
import re
import statistics
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from orplex import measure, spice

# wrdata columns of the ring deck
COLUMNS       = ("n0", "n1", "n2", "n3", "ph0", "ph90", "ph180", "ph270", "vbp", "vbn")
RING_ORDER    = ("n0", "n3", "n2", "n1")
PHASE_ORDER   = ("ph0", "ph90", "ph180", "ph270")
BIAS          = ("vbp", "vbn")

FULL_SWING    = 0.1
BIAS_SETTLED  = 0.01
JUDGED_CYCLES = 3
STALL_PERIODS = 2

STALL         = "stall"
WRONG_ORDER   = "wrong order"
PARTIAL_SWING = "partial swing"
UNSETTLED     = "unsettled"
SHORT         = "short"
GOOD          = "ok"


@dataclass
class Cycle:
    start: float
    stop: float
    fault: str = None
    lows: dict = field(default_factory=dict)
    highs: dict = field(default_factory=dict)
    bias: dict = field(default_factory=dict)


@dataclass
class Start:
    """One start's verdict and figures; times in s, levels in V."""

    verdict: str
    stop: float
    startup: float = None
    settle: float = None
    period: float = None
    judged: int = 0
    needed_stop: float = None
    ring_levels: tuple = (math.nan, math.nan)
    phase_levels: tuple = (math.nan, math.nan)
    held: dict = field(default_factory=dict)
    points: int = 0

    @property
    def good(self):
        return self.verdict == GOOD

    def startup_or_stop(self):
        """Start-up time, or the run's length for a start that never got there."""
        return self.startup if self.good else self.stop


# ==============================================================================
# Waveforms
# ==============================================================================
def read_waveforms(path):
    """(time, {name: values}) from the ring deck's wrdata file."""
    try:
        time, columns = spice.read_wrdata(path, len(COLUMNS))
    except (spice.SimulationError, ValueError) as error:
        raise measure.MeasurementError(f"unreadable waveforms: {error}") from error
    return time, dict(zip(COLUMNS, columns))


def _checked(time, waves):
    time = np.asarray(time, float)
    if time.ndim != 1 or time.size < 3:
        raise measure.MeasurementError("waveforms hold fewer than three points")
    if not np.all(np.isfinite(time)) or np.any(np.diff(time) <= 0):
        raise measure.MeasurementError("time does not increase")
    missing = [name for name in COLUMNS if name not in waves]
    if missing:
        raise measure.MeasurementError(f"waveforms lack {', '.join(missing)}")
    checked = {}
    for name in COLUMNS:
        values = np.asarray(waves[name], float)
        if values.shape != time.shape or not np.all(np.isfinite(values)):
            raise measure.MeasurementError(f"{name} is garbled")
        checked[name] = values
    return time, checked


# ==============================================================================
# Cycles
# ==============================================================================
def _levels(time, values, start, stop):
    inside = (time >= start) & (time <= stop)
    if not inside.any():
        raise measure.MeasurementError(f"no samples from {start * 1e9:.3f} to {stop * 1e9:.3f} ns")
    return float(values[inside].min()), float(values[inside].max())


def _mean(time, values, start, stop):
    grid = np.concatenate(([start], time[(time > start) & (time < stop)], [stop]))
    return float(np.trapezoid(np.interp(grid, time, values), grid) / (stop - start))


def cycles(time, waves, order, vdd):
    """Complete periods of order[0], each with its fault (None, wrong order or partial swing)."""
    edges = {name: measure.crossings(time, waves[name], vdd / 2, "rise") for name in order}
    result = []
    for start, stop in zip(edges[order[0]][:-1], edges[order[0]][1:]):
        cycle = Cycle(start, stop)
        times = [start]
        for name in order[1:]:
            inside = edges[name][(edges[name] >= start) & (edges[name] < stop)]
            times.append(inside[0] if inside.size == 1 else math.nan)
        if any(math.isnan(value) for value in times) or np.any(np.diff(times) <= 0):
            cycle.fault = WRONG_ORDER
        if any(not np.any((edges[name] >= start) & (edges[name] < stop)) for name in order[1:]):
            cycle.fault = STALL
        for name in order:
            cycle.lows[name], cycle.highs[name] = _levels(time, waves[name], start, stop)
        full = all(cycle.lows[name] < FULL_SWING * vdd and cycle.highs[name] > (1 - FULL_SWING) * vdd
                   for name in order)
        if not full and cycle.fault is None:
            cycle.fault = PARTIAL_SWING
        result.append(cycle)
    return result


def combined_cycles(time, waves, vdd):
    """Ring periods, each joined with the buffered phases' period that begins inside it.

    The run ends at the first ring period whose phase period is not complete.
    """
    ring = cycles(time, waves, RING_ORDER, vdd)
    phases = cycles(time, waves, PHASE_ORDER, vdd)
    phase_edges = measure.crossings(time, waves["ph0"], vdd / 2, "rise")
    result = []
    for cycle in ring:
        starts = phase_edges[(phase_edges >= cycle.start) & (phase_edges < cycle.stop)]
        if starts.size == 0:
            cycle.fault = cycle.fault or PARTIAL_SWING
        else:
            match = [phase for phase in phases if phase.start == starts[0]]
            if not match:
                break
            phase = match[0]
            cycle.lows.update(phase.lows)
            cycle.highs.update(phase.highs)
            cycle.fault = cycle.fault or phase.fault
        for name in BIAS:
            cycle.bias[name] = _mean(time, waves[name], cycle.start, cycle.stop)
        result.append(cycle)
    return result


def worst_levels(chosen, names):
    """(highest low, lowest high) of the named signals over the chosen cycles."""
    lows = [cycle.lows[name] for cycle in chosen for name in names if name in cycle.lows]
    highs = [cycle.highs[name] for cycle in chosen for name in names if name in cycle.highs]
    if not (lows and highs):
        return math.nan, math.nan
    return max(lows), min(highs)


def settle_time(chosen):
    """Start of the first cycle after which both bias lines stay within 1% of their final values."""
    if len(chosen) < JUDGED_CYCLES:
        return None
    final = {name: np.mean([cycle.bias[name] for cycle in chosen[-JUDGED_CYCLES:]]) for name in BIAS}
    settled = None
    for cycle in reversed(chosen):
        if any(abs(cycle.bias[name] - final[name]) > BIAS_SETTLED * abs(final[name]) for name in BIAS):
            break
        settled = cycle.start
    return settled


# ==============================================================================
# Judgement
# ==============================================================================
def judge(time, waves, vdd):
    """Verdict, start-up and settling times and swing levels of one start."""
    time, waves = _checked(time, waves)
    if not vdd > 0:
        raise measure.MeasurementError(f"no supply to judge against: {vdd}")
    stop = float(time[-1])
    periods = combined_cycles(time, waves, vdd)
    start = Start(verdict=STALL, stop=stop, points=time.size)
    start.held = {name: float(waves[name][-1]) for name in COLUMNS[:4]}

    # levels of the last cycles, or of the run's last tenth with none
    last = periods[-JUDGED_CYCLES:]
    if last:
        start.period = float(np.mean([cycle.stop - cycle.start for cycle in last]))
        start.ring_levels = worst_levels(last, RING_ORDER)
        start.phase_levels = worst_levels(last, PHASE_ORDER)
    else:
        tail = time >= 0.9 * stop
        start.ring_levels = (max(waves[name][tail].min() for name in RING_ORDER),
                             min(waves[name][tail].max() for name in RING_ORDER))
        start.phase_levels = (max(waves[name][tail].min() for name in PHASE_ORDER),
                              min(waves[name][tail].max() for name in PHASE_ORDER))

    # stall: no period, or none for two periods before the end
    edges = measure.crossings(time, waves["n0"], vdd / 2, "rise")
    if not periods or stop - edges[-1] > STALL_PERIODS * start.period:
        return start

    good = []
    for cycle in reversed(periods):
        if cycle.fault:
            break
        good.insert(0, cycle)
    if not good:
        start.verdict = periods[-1].fault
        return start

    start.settle = settle_time(periods)
    if start.settle is not None:
        judged = [cycle for cycle in good if cycle.start >= start.settle]
        start.judged = len(judged)
        if start.judged >= JUDGED_CYCLES:
            start.verdict = GOOD
            start.startup = good[0].start
            start.ring_levels = worst_levels(judged, RING_ORDER)
            start.phase_levels = worst_levels(judged, PHASE_ORDER)
            return start

    # good cycles at the end, but too few of them after the bias settled
    begin = max(good[0].start, start.settle if start.settle is not None else periods[-1].stop)
    start.verdict = SHORT
    start.needed_stop = begin + (JUDGED_CYCLES + 0.5) * start.period + start.period
    return start


def clears(start, vdd, margin):
    """True when a start's ring and phase levels clear the 10% and 90% lines by more than margin x VDD."""
    if not vdd > 0:
        raise measure.MeasurementError(f"no supply to judge against: {vdd}")
    low, high = (FULL_SWING - margin) * vdd, (1 - FULL_SWING + margin) * vdd
    levels = (*start.ring_levels, *start.phase_levels)
    if not all(math.isfinite(value) for value in levels):
        return False
    return all(level[0] < low and level[1] > high for level in (start.ring_levels, start.phase_levels))


def final(start):
    """A start's verdict once no longer run is made: too few settled cycles is unsettled."""
    if start.verdict == SHORT:
        start.verdict = UNSETTLED
    return start


def worst(starts):
    """(start-up in s, order errors) of a sweep; a failed start counts with its run's length."""
    if not starts:
        raise measure.MeasurementError("no start to judge")
    if any(start.verdict == SHORT for start in starts):
        raise measure.MeasurementError("a start was left short of its judged cycles")
    return max(start.startup_or_stop() for start in starts), sum(not start.good for start in starts)


def longest_good(starts):
    """Start-up in s of the slowest good start of a sweep, or None when no start is good.

    Printed beside the row's figure, which counts a failed start with its run's length, so that
    the good starts of a sweep with failures still show their tail.
    """
    if not starts:
        raise measure.MeasurementError("no start to judge")
    if any(start.verdict == SHORT for start in starts):
        raise measure.MeasurementError("a start was left short of its judged cycles")
    times = []
    for start in starts:
        if not start.good:
            continue
        if start.startup is None or not 0 <= start.startup <= start.stop:
            raise measure.MeasurementError(f"a good start has no usable start-up time: {start.startup}")
        times.append(start.startup)
    return max(times) if times else None


def swing_shares(starts, vdd):
    """(lowest high level, highest low level) of the ring nodes over a sweep, in % of VDD.

    Printed beside the count, so that a sweep whose every start fails still shows the swing that
    each mismatch sample reached.
    """
    if not starts:
        raise measure.MeasurementError("no start to judge")
    if not vdd > 0:
        raise measure.MeasurementError(f"no supply to judge against: {vdd}")
    lows = [start.ring_levels[0] for start in starts]
    highs = [start.ring_levels[1] for start in starts]
    if not all(math.isfinite(value) for value in lows + highs):
        raise measure.MeasurementError("a start has no ring levels")
    return 100 * min(highs) / vdd, 100 * max(lows) / vdd


# ==============================================================================
# Mismatch samples
# ==============================================================================
def sample_figures(folder, count=None):
    """([startup_ns of each sample], order errors in all) from the sample runs signoff left in folder.

    With count, exactly that many sample runs must be there.
    """
    values, errors = [], 0
    logs = sorted(Path(folder).glob("*sample_*/command.log"))
    if count is not None and len(logs) != count:
        raise measure.MeasurementError(f"{len(logs)} sample runs under {folder}; {count} are needed")
    for log in logs:
        text = log.read_text()
        found = re.search(r"^startup_ns = ([-+0-9.eE]+)$", text, re.MULTILINE)
        count = re.search(r"^order_errors = (\d+)$", text, re.MULTILINE)
        if not (found and count):
            raise measure.MeasurementError(f"{log} holds no start-up figures")
        values.append(float(found.group(1)))
        errors += int(count.group(1))
    if not values:
        raise measure.MeasurementError(f"no sample runs under {folder}")
    return values, errors


ROW = re.compile(r"^(?P<preset>\w+) +band (?P<band>\d+) vctrl (?P<vctrl>[-0-9.]+) V: "
                 r"start (?P<start>-|[0-9.]+ ns), .*, run (?P<run>[0-9.]+) ns, "
                 r"(?P<verdict>[a-z]+(?: [a-z]+)?)(?: at .*)?$")
VERDICTS = (STALL, WRONG_ORDER, PARTIAL_SWING, UNSETTLED, GOOD)


def log_starts(text, presets):
    """[(preset, start-up or run length in ns, good)] of the start rows in one run's log."""
    rows = []
    for line in text.splitlines():
        if line.split(" ", 1)[0] not in presets:
            continue
        found = ROW.match(line)
        if not found or found["verdict"] not in VERDICTS:
            raise measure.MeasurementError(f"unreadable start row: {line}")
        good = found["verdict"] == GOOD
        if good == (found["start"] == "-"):
            raise measure.MeasurementError(f"start time and verdict disagree: {line}")
        value = float(found["start"].split()[0]) if good else float(found["run"])
        rows.append((found["preset"], value, good))
    return rows


def preset_figures(folder, presets):
    """{preset: ([start-up or run length in ns of each start], failed starts)} over the sample runs."""
    figures = {preset: ([], 0) for preset in presets}
    logs = sorted(Path(folder).glob("*sample_*/command.log"))
    if not logs:
        raise measure.MeasurementError(f"no sample runs under {folder}")
    for log in logs:
        rows = log_starts(log.read_text(), presets)
        if {preset for preset, _, _ in rows} != set(presets):
            raise measure.MeasurementError(f"{log} lacks start rows of some presets")
        for preset, value, good in rows:
            values, failed = figures[preset]
            values.append(value)
            figures[preset] = (values, failed + (not good))
    return figures


def spread(values):
    """(worst, median) of the samples' start-up times."""
    if not values:
        raise measure.MeasurementError("no sample to take a spread of")
    return max(values), statistics.median(values)
