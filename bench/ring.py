# ------------------------------------------------------------------------------
# ring.py  ring start-up bench from the held presets
# ------------------------------------------------------------------------------
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from orplex import bench, spice, startup, tuning  # noqa: E402

DECK             = Path(__file__).resolve().parent / "ring.sp"
DIVIDER          = spice.ROOT / "spice" / "orplex_div.spice"

PRESETS          = {"low": 0.0, "high": 1.0, "mid": 0.5}
RAILS            = (0.0, 1.0)
BANDS            = range(tuning.BANDS)

# Band 0's frequency over the ten corner runs of the band sweeps was 52.7 to 132.0 MHz at 0 V
# and 592.8 to 907.3 MHz at VDD, and band 7's up to 1.5 times more. The floor sizes the window
# and the ceiling the step, each with a margin for mismatch.
FLOOR_HZ         = {0.0: 45e6, 1.0: 520e6}
CEILING_HZ       = {0.0: 145e6, 1.0: 960e6}
FLOOR_STEP       = 1.04
CEILING_STEP     = 1.07
STEPS_PER_CYCLE  = 50

# The first window holds the row's 20 ns and three and a half periods of the floor. Only a start
# with too few cycles after its bias settled runs again, to the end its own period asks for.
ALLOWANCE        = 20e-9
LONGEST          = 4

# the ring_start row's limit, for the sample distribution
ROW_NS           = 20

# restricts the sweep to band 0 at 0 V for the make target's mismatch runs
SLOWEST_VARIABLE = "ORPLEX_RING_SLOWEST"


# ==============================================================================
# Deck
# ==============================================================================
def deck(corner, settings):
    """ring.sp with its .param lines set and the corner's include lines after its title."""
    title, body = DECK.read_text().split("\n", 1)
    body = spice.set_params(body, settings)
    includes = "\n".join([corner.includes(), f".include {DIVIDER}"])
    return "\n".join([title, includes, body])


def window(band, share):
    """(first stop time, maximum step) of one start."""
    floor = FLOOR_HZ[share] * FLOOR_STEP ** band
    ceiling = CEILING_HZ[share] * CEILING_STEP ** band
    return ALLOWANCE + (startup.JUDGED_CYCLES + 0.5) / floor, 1 / (STEPS_PER_CYCLE * ceiling)


def simulate(corner, folder, band, share, preset, stop, step):
    settings = dict(band=band, vctrl=share * corner.vdd, preset=preset, tstop=stop, tmax=step)
    spice.run(deck(corner, settings), folder, "ring")
    tuning.refuse_fallback(folder / "ring.log")
    time, waves = startup.read_waveforms(folder / "ring.txt")
    return startup.judge(time, waves, corner.vdd)


def start(corner, folder, band, share, preset):
    """One start, run again once in a longer window if too few settled cycles were seen."""
    stop, step = window(band, share)
    result = simulate(corner, folder, band, share, PRESETS[preset], stop, step)
    if result.verdict == startup.SHORT:
        longer = min(result.needed_stop, LONGEST * stop)
        result = simulate(corner, folder / "longer", band, share, PRESETS[preset], longer, step)
    return startup.final(result)


# ==============================================================================
# Log
# ==============================================================================
def nanoseconds(value):
    return "-" if value is None else f"{value * 1e9:.2f} ns"


def log_line(preset, band, level, result):
    frequency = "-" if result.period is None else f"{1e-6 / result.period:.1f} MHz"
    ring_low, ring_high = result.ring_levels
    phase_low, phase_high = result.phase_levels
    return (f"{preset:<4} band {band} vctrl {level:.2f} V: start {nanoseconds(result.startup)}, "
            f"bias settled {nanoseconds(result.settle)}, ring {ring_low:.3f} to {ring_high:.3f} V, "
            f"phases {phase_low:.3f} to {phase_high:.3f} V, {frequency}, run {nanoseconds(result.stop)}, "
            f"{result.verdict}" + (held(result) if result.verdict == startup.STALL else ""))


def held(result):
    return " at " + ", ".join(f"{name} {value:.3f}" for name, value in result.held.items()) + " V"


def main():
    begin = os.times()
    corner = bench.Corner()
    bands, rails = (BANDS, RAILS) if os.environ.get(SLOWEST_VARIABLE) != "1" else ((0,), (0.0,))

    cases = [(preset, band, share) for share in rails for band in bands for preset in PRESETS]
    jobs = [(start, corner, corner.folder / f"{preset}_b{band}_v{share:g}", band, share, preset)
            for preset, band, share in cases]
    results = bench.run_jobs(jobs)

    for (preset, band, share), result in zip(cases, results):
        print(log_line(preset, band, share * corner.vdd, result))
    worst, errors = startup.worst(results)
    print(f"startup_ns = {worst * 1e9:.3f}")
    print(f"order_errors = {errors}")
    high, low = startup.swing_shares(results, corner.vdd)
    print(f"high_min_pct = {high:.2f}")
    print(f"low_max_pct = {low:.2f}")

    used = os.times()
    cpu = sum(getattr(used, key) - getattr(begin, key)
              for key in ("user", "system", "children_user", "children_system"))
    print(f"corner: {corner.label()}, seed {corner.seed or 'none'}; schematic with estimated wire loads; "
          f"{len(cases)} starts, {cpu:.0f} s of CPU")


# ==============================================================================
# Distribution over mismatch samples
# ==============================================================================
def distribution(folder):
    values, errors = startup.sample_figures(folder)
    worst, median = startup.spread(values)
    print(f"{len(values)} samples: worst {worst:.2f} ns, median {median:.2f} ns, "
          f"{sum(value > ROW_NS for value in values)} over {ROW_NS:g} ns, {errors} order errors")


if __name__ == "__main__":
    if sys.argv[1:2] == ["distribution"] and len(sys.argv) == 3:
        bench.run("ring", lambda: distribution(sys.argv[2]))
    else:
        bench.run("ring", main)
