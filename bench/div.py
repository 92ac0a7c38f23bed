# ------------------------------------------------------------------------------
# div.py  divider headroom and low-end count check
# ------------------------------------------------------------------------------
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from orplex import bench, divider, measure, oscillator, spice  # noqa: E402

RATIOS = (8, 15)
FASTEST_BAND = 7
SLOWEST_BAND = 0

# sweep from 1.0 to 1.3 times the oscillator's highest frequency, about 4% per N = 15 interval
# after two start-up intervals
SWEEP_START = 1.0
SWEEP_STOP = 1.3
SWEEP_CYCLES = 130
SKIP = 2

# 20 steps a cycle gave the same counts as 50 at tt in 60% of the time. A step over about 100 ps
# stopped the ph0 buffer's transient under the swept sine with "timestep too small", so it is
# capped there.
STEPS_PER_CYCLE = 20
LONGEST_STEP = 50e-12

# The low end judges counts alone, so it takes 30 steps a cycle. At sf and -40 C its square clock
# stopped with "timestep too small" 1.08 ns into the run at 651 and 841 ps and ran at 400 ps, so
# the step is capped there.
LOW_STEPS_PER_CYCLE = 30
LOW_LONGEST_STEP = 400e-12

# low end: start-up and three judged N = 15 intervals
LOW_JUDGED = 3
LOW_CYCLES = (SKIP + LOW_JUDGED + 1) * max(RATIOS) + 2

# The bias lines settle within about 20 ns of the ring's release. The starved ring runs band 0
# near 53 MHz at 0 V (ff and -40 C), so its window holds seven periods of that.
FAST_SETTLE = 20e-9
SLOW_SETTLE = 40e-9
SLOW_WINDOW = 150e-9

# The slowest point still drifts down by about 1% over tens of ns after its preset, so it is
# accepted within 3% and the divider is checked 5% below it.
LOW_SETTLED = 0.03
LOW_MARGIN = 0.95


def count_run(corner, folder, clock_source, duration, maxstep):
    """Counts and clock frequencies of every interval at each ratio."""
    deck = divider.divider_deck(corner, clock_source, RATIOS, duration, maxstep)
    spice.run(deck, folder, "divider")
    time, columns = spice.read_wrdata(folder / "divider.txt", 2 + len(RATIOS))
    source, ph0 = columns[:2]
    low, high = measure.swing(time, ph0, 0.5 * duration, duration)
    if high - low < 0.9 * corner.vdd:
        raise bench.BenchError(f"ph0 swings {low:.3f} to {high:.3f} V, short of 90% of VDD")
    rising = measure.crossings(time, source, corner.vdd / 2, "rise")
    falling = measure.crossings(time, source, corner.vdd / 2, "fall")
    results = {}
    for ratio, fb in zip(RATIOS, columns[2:]):
        feedback = measure.crossings(time, fb, corner.vdd / 2, "rise")
        results[ratio] = (divider.interval_counts(rising, feedback, falling),
                          divider.interval_frequencies(rising, feedback))
    return results


def cpu_seconds():
    times = os.times()
    return times.user + times.system + times.children_user + times.children_system


def top_chain(corner, folder):
    """The fastest point, then the swept clock through the ph0 buffer from it."""
    fastest = oscillator.frequency(corner, FASTEST_BAND, corner.vdd, folder / "fastest",
                                   settle=FAST_SETTLE, window=6e-9, expected_hz=2e9)
    source, duration = divider.chirp_source(corner.vdd, SWEEP_START * fastest, SWEEP_STOP * fastest,
                                            SWEEP_CYCLES)
    maxstep = min(1 / (STEPS_PER_CYCLE * SWEEP_STOP * fastest), LONGEST_STEP)
    return fastest, count_run(corner, folder / "sweep", source, duration, maxstep)


def low_chain(corner, folder):
    """The slowest point, then a square clock 5% below it."""
    slowest = oscillator.frequency(corner, SLOWEST_BAND, 0.0, folder / "slowest", settle=SLOW_SETTLE,
                                   window=SLOW_WINDOW, expected_hz=150e6, tolerance=LOW_SETTLED)
    low_hz = LOW_MARGIN * slowest
    source, duration = divider.pulse_source(corner.vdd, low_hz, LOW_CYCLES)
    maxstep = min(1 / (LOW_STEPS_PER_CYCLE * low_hz), LOW_LONGEST_STEP)
    return slowest, low_hz, count_run(corner, folder / "low", source, duration, maxstep)


def main():
    corner = bench.Corner()
    folder = corner.folder
    (fastest, sweep), (slowest, low_hz, low) = bench.run_jobs([(top_chain, corner, folder),
                                                               (low_chain, corner, folder)])
    print(f"oscillator: band {FASTEST_BAND} at vctrl {corner.vdd:.3f} V runs {fastest / 1e6:.1f} MHz, "
          f"band {SLOWEST_BAND} at 0 V runs {slowest / 1e6:.1f} MHz (V2I, ring, buffers and the divider's clock inverter)")

    # swept clock through the ph0 buffer
    highest, limits = {}, {}
    for ratio, (counts, frequencies) in sweep.items():
        value, limited = divider.highest_correct(frequencies, counts, ratio, SKIP)
        highest[ratio], limits[ratio] = value, limited
        if value is None:
            print(f"sweep: N = {ratio} miscounted from the sweep's start "
                  f"({SWEEP_START * fastest / 1e6:.0f} MHz)")
        else:
            bound = "first miscount above it" if limited else "no miscount up to the sweep's end"
            print(f"sweep: N = {ratio} counts correctly up to {value / 1e6:.1f} MHz ({bound})")
    worst = divider.lowest(highest.values())
    if worst is None:
        # a value that fails the row: the divider fails below the sweep's start
        print(f"headroom_pct = {100 * (SWEEP_START - 1):.2f}")
        print("headroom: upper bound, the divider miscounted from the sweep's start")
    else:
        print(f"headroom_pct = {divider.headroom_pct(worst, fastest):.2f}")
        if not any(limits.values()):
            print("headroom: lower bound, the divider counted correctly to the sweep's end")

    # lowest reachable frequency
    failures = []
    for ratio, (counts, _frequencies) in low.items():
        wrong, judged = divider.miscounts(counts, ratio, SKIP, needed=LOW_JUDGED)
        print(f"low end: N = {ratio} at {low_hz / 1e6:.1f} MHz, {judged} intervals judged, {wrong} miscounted")
        if wrong:
            failures.append(f"N = {ratio} miscounted {wrong} of {judged} intervals at {low_hz / 1e6:.1f} MHz")

    print(f"corner: {corner.label()}; schematic with estimated wire loads; "
          f"CPU {cpu_seconds():.0f} s")
    if failures:
        raise bench.BenchError("low end: " + "; ".join(failures))


if __name__ == "__main__":
    bench.run("div", main)
