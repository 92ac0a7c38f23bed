# ------------------------------------------------------------------------------
# pump.py  reference spur from the locked pump ripple
# ------------------------------------------------------------------------------
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from orplex import bench, measure, oscillator, pump, spice, tuning  # noqa: E402

# set from the pump-current table once the band is known
PUMP_CODE = 4
SETTLE = 5e-9
WINDOW = 15e-9
SECANT_STEP = 0.10
GAIN_STEP = 0.025

# The first periods carry the filter's own R-C2 settling from the preset (24 ns), so drift and
# ripple are taken over the last periods only.
CYCLES = 7
JUDGED = 3
OFFSET_STEP = 20e-12
OFFSET_TOLERANCE = 2e-12
WIDEN = 3
REFINE = 2
WINDOW_ENDS = (("low", 0.25), ("high", 0.75))


# ==============================================================================
# Oscillator at this corner
# ==============================================================================
class Oscillator:
    """Measured output frequency of the loaded ring, one run a point."""

    def __init__(self, corner):
        self.corner = corner
        self.points = {}

    def __call__(self, band, level):
        key = (band, round(level, 6))
        if key not in self.points:
            folder = self.corner.folder / f"point{len(self.points)}"
            self.points[key] = oscillator.frequency(self.corner, band, level, folder, SETTLE, WINDOW,
                                                    bench.TARGET_HZ)
            print(f"oscillator: band {band} at {level:.4f} V runs {self.points[key] / 1e6:.2f} MHz")
        return self.points[key]

    def curve(self, band):
        return sorted((level, value) for (point_band, level), value in self.points.items() if point_band == band)


def lock_point(corner, run):
    """The search rule's band for 600 MHz, its lock vctrl and the gain there."""
    vmid = corner.vdd / 2
    band = tuning.search_band(lambda trial: tuning.search_count(run(trial, vmid), bench.N_TARGET))
    print(f"search: band {band} picked by the search rule from the counts at {vmid:.3f} V")

    middle = run(band, vmid)
    second = vmid + (SECANT_STEP if middle < bench.TARGET_HZ else -SECANT_STEP)
    run(band, second)
    estimate = lock_estimate(run.curve(band))
    low, high = estimate - GAIN_STEP, estimate + GAIN_STEP
    kvco = pump.gain([low, high], [run(band, low), run(band, high)])
    vctrl = lock_estimate(run.curve(band))
    return band, vctrl, kvco


def lock_estimate(curve):
    """vctrl for the target by interpolation, or by the nearest two points' line outside them."""
    levels, values = zip(*curve)
    try:
        return tuning.lock_vctrl(levels, values, bench.TARGET_HZ)
    except measure.MeasurementError:
        nearest = sorted(curve, key=lambda point: abs(point[1] - bench.TARGET_HZ))[:2]
        slope = pump.gain(*zip(*nearest))
        return nearest[0][0] + (bench.TARGET_HZ - nearest[0][1]) / slope


# ==============================================================================
# Pump and filter
# ==============================================================================
def pump_run(corner, vctrl, delay, name):
    """Net filter charge per reference period (volts on C1) and the vctrl waveform."""
    folder = corner.folder / name
    spice.run(pump.pump_deck(corner, vctrl, delay, CYCLES, PUMP_CODE), folder, "pump")
    time, (control, zero, ref, _fb) = spice.read_wrdata(folder / "pump.txt", 4)
    edges = measure.crossings(time, ref, corner.vdd / 2, "rise")
    if edges.size < CYCLES:
        raise measure.MeasurementError(f"{edges.size} reference edges; {CYCLES} are needed")

    # charge sampled half a period after each ref edge, when the pump is idle
    period = 1 / bench.REFERENCE_HZ
    samples = edges[CYCLES - JUDGED - 1:CYCLES] + period / 2
    samples = samples[samples <= time[-1]]
    if samples.size < JUDGED + 1:
        raise measure.MeasurementError(f"{samples.size - 1} whole periods to judge; {JUDGED} are needed")
    drift = float(np.mean(pump.charge_steps(time, zero, control, pump.FILTER_RATIO, samples)))
    start = edges[CYCLES - JUDGED] - period / 4
    return drift, (time, control, start)


def bracket_offset(corner, vctrl, name):
    """Zero of the drift from runs with fb early and late by OFFSET_STEP.

    Between the two runs where their drifts change sign, else on the line through them.
    """
    delays = (-OFFSET_STEP, OFFSET_STEP)
    drifts = [pump_run(corner, vctrl, delay, f"{name}{index}")[0] for index, delay in enumerate(delays)]
    if min(drifts) <= 0 <= max(drifts):
        return pump.bracketed_zero(delays, drifts)
    return pump.zero_offset(delays, drifts)


def locked_offset(corner, vctrl, name):
    """fb delay at which the net pump charge per reference period is zero.

    Runs at -OFFSET_STEP and +OFFSET_STEP are widened on the side that lacks a sign change, up to
    WIDEN times, and the zero between the bracketing runs is then refined twice at most.
    """
    runs = []

    def trial(delay):
        result = pump_run(corner, vctrl, delay, f"{name}{len(runs)}")
        runs.append((delay, result))
        return result

    def zero():
        delays = [delay for delay, _ in runs]
        return pump.bracketed_zero(delays, [result[0] for _, result in runs])

    for delay in (-OFFSET_STEP, OFFSET_STEP):
        trial(delay)
    for widen in range(WIDEN):
        drifts = [result[0] for _, result in runs]
        if min(drifts) <= 0 <= max(drifts):
            break
        step = OFFSET_STEP * 2 ** (widen + 1)
        trial(-step if min(drifts) > 0 else step)
    offset = zero()
    for _ in range(REFINE):
        result = trial(offset)
        refined = zero()
        if abs(refined - offset) <= OFFSET_TOLERANCE:
            return offset, result
        offset = refined
    return offset, trial(offset)


def cpu_seconds():
    times = os.times()
    return times.user + times.system + times.children_user + times.children_system


def main():
    global PUMP_CODE
    corner = bench.Corner()

    run = Oscillator(corner)
    band, vctrl, kvco = lock_point(corner, run)
    PUMP_CODE, line = pump.table_code(band)
    print(line)
    print(f"lock: band {band}, vctrl {vctrl:.4f} V, Kvco {kvco / 1e6:.1f} MHz/V "
          f"(Kvco/f {kvco / bench.TARGET_HZ:.3f} /V) on the loaded ring")

    # locked state and ripple, beside the static offset at the window's ends from the first
    # bracket alone
    def window_ends():
        return [bracket_offset(corner, share * corner.vdd, f"offset_{label}") for label, share in WINDOW_ENDS]

    (offset, (drift, (time, control, start))), ends = bench.run_jobs([(locked_offset, corner, vctrl, "lock"),
                                                                      (window_ends,)])
    amplitude = pump.fundamental(time, control, bench.REFERENCE_HZ, start, JUDGED)
    print(f"pump: static phase offset {offset * 1e12:+.2f} ps (positive: fb late), C1 drift "
          f"{drift * 1e6:+.2f} uV a period, ripple at 50 MHz {amplitude * 1e6:.3f} uV, band {band}, "
          f"pump code {PUMP_CODE}")
    print(f"spur_dbc = {pump.spur_dbc(kvco, amplitude, bench.REFERENCE_HZ):.2f}")
    for (label, _share), level_offset in zip(WINDOW_ENDS, ends):
        print(f"offset_{label}_ps = {level_offset * 1e12:.2f}")

    # pump current per code at vmid
    codes = range(8)
    output = spice.run(pump.current_deck(corner, corner.vdd / 2, codes), corner.folder / "current", "current")
    for code, (up, down) in pump.read_currents(output, codes).items():
        print(f"icp_code{code}_ua = {up * 1e6:.3f}")
        print(f"pump: code {code} up {up * 1e6:.3f} uA, down {down * 1e6:.3f} uA, "
              f"mismatch {100 * (up - down) / down:+.2f}%")

    print(f"corner: {corner.label()}; schematic with estimated wire loads; "
          f"CPU {cpu_seconds():.0f} s")


if __name__ == "__main__":
    bench.run("pump", main)
