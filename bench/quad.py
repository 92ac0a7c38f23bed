# ------------------------------------------------------------------------------
# quad.py  quadrature spacing at 600 MHz in the picked band
# ------------------------------------------------------------------------------
import math
import os
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from orplex import bench, measure, oscillator, quadrature, spice, tuning  # noqa: E402

DECK = bench.ROOT / "bench" / "quad.sp"
PHASES = quadrature.PHASES
RING_NODES = ("n0", "n1", "n2", "n3")
COLUMNS = PHASES + RING_NODES + ("fb",)

# ==============================================================================
# Settings
# ==============================================================================
# band search at vmid: the first run holds the bands that the rule reads at tt
FIRST_BANDS = (2, 3, 4)
SEARCH_SETTLE = 10e-9

# Window floor of a band not yet measured. Band 0 ran 308 MHz or more at vmid in every fit and
# each bank step is 1.10 or more; a band that runs slower is measured again in longer windows.
SEARCH_FLOOR_HZ = 300e6
SEARCH_STEP = 1.10
FASTEST_STEP = 1.3

# 600 MHz trim. The quad deck's own runs in the picked band gave d ln f / d vctrl of 0.82 /V at
# ss, 1.2 to 1.35 /V at tt and sf and 1.8 to 1.9 /V at ff, where the architecture's 0.7 /V
# overshot and took 2.3 runs a sample.
TOLERANCE = 0.01
GAIN_GUESS = 1.3
TRIMS = 4

# The bias settles within about 8 ns of the ring's release at tt. One window holds a whole fb
# period, so every state of the divider's load on ph0 is averaged once.
SETTLE = 10e-9
CYCLES = bench.N_TARGET
SETTLED = 0.005
STEPS_PER_CYCLE = 50
STEP = 1 / (STEPS_PER_CYCLE * bench.TARGET_HZ)
STOP = SETTLE + (CYCLES + 1.5) / bench.TARGET_HZ


# ==============================================================================
# Deck
# ==============================================================================
def deck_text(template, settings):
    """The deck with each .param line of settings set to its value."""
    return spice.set_params(template, settings)


def held_nets(template):
    """Divider nets that the deck holds through its operating point."""
    return sorted(set(re.findall(r"v\((xdiv\.[\w.]+)\)\s*=\s*0\b", template)))


def check_held(corner, template):
    """Refuse a deck whose held divider nets differ from the divider in the netlist."""
    table = tuning.subcircuits(corner.netlist.read_text())
    wanted = tuning.internal_nets(table, "orplex_div", "xdiv")
    held = held_nets(template)
    if held != wanted:
        missing = sorted(set(wanted) - set(held))
        extra = sorted(set(held) - set(wanted))
        raise bench.BenchError(f"{DECK.name} holds other divider nets than orplex_div has "
                               f"(not held {missing[:4]}, unknown {extra[:4]})")


def quad_run(corner, band, vctrl, folder):
    """One run of the deck: ph0 frequency, mean spacings and duty cycles over the window."""
    template = DECK.read_text()
    check_held(corner, template)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "corner.spice").write_text(f".include {corner.header}\n.include {corner.netlist}\n")
    deck = deck_text(template, dict(band=band, vctrl=vctrl, tstop=STOP, tstep=STEP))
    spice.run(deck, folder, "quad")
    tuning.refuse_fallback(folder / "quad.log")
    time, columns = spice.read_wrdata(folder / "quad.txt", len(COLUMNS))
    waves = dict(zip(COLUMNS, columns))
    return measure_run(time, waves, corner.vdd, SETTLE, STOP)


def measure_run(time, waves, vdd, start, stop):
    level = vdd / 2
    frequency = oscillator.settled_frequency(time, waves["ph0"], level, start, stop, SETTLED)

    # A trim run off 600 MHz only gives the secant its frequency. Its window is sized for
    # 600 MHz, so well below it can hold fewer whole cycles than the spacings need.
    if abs(frequency / bench.TARGET_HZ - 1) > TOLERANCE:
        return {"frequency": frequency}
    edges = [measure.crossings(time, waves[phase], level, "rise") for phase in PHASES]
    cycles = quadrature.cycle_spacings(edges, start, stop)
    if len(cycles) < CYCLES:
        raise measure.MeasurementError(f"{len(cycles)} whole ph0 cycles in the window; {CYCLES} are needed")
    for name in PHASES + RING_NODES:
        window = measure.crossings(time, waves[name], level, "rise")
        window = window[(window >= start) & (window <= stop)]
        share = tuning.FULL_SWING if name in PHASES else tuning.RING_SWING
        tuning.check_swing(time, waves[name], window, vdd, share)
    if measure.crossings(time, waves["fb"], level, "rise").size == 0:
        raise measure.MeasurementError("the divider gave no fb edge")
    duty = {name: quadrature.duty_cycle(time, waves[name], level, start, stop) for name in PHASES + RING_NODES}
    return dict(frequency=frequency, spacings=cycles.mean(axis=0), cycles=len(cycles), duty=duty)


# ==============================================================================
# Band search at vmid
# ==============================================================================
class Unmeasured(Exception):
    def __init__(self, band):
        super().__init__(band)
        self.band = band


def search_timing(bands, measured):
    """Windows of 3.2 periods of each band's lowest likely frequency at vmid."""
    windows = {}
    for band in bands:
        below = [known for known in measured if known < band]
        above = [known for known in measured if known > band]
        if below:
            floor = measured[max(below)]
        elif above:
            nearest = min(above)
            floor = measured[nearest] / FASTEST_STEP ** (nearest - band)
        else:
            floor = SEARCH_FLOOR_HZ * SEARCH_STEP ** band
        windows[band] = tuning.WINDOW_CYCLES / floor
    return tuning.Timing(windows, first_settle=SEARCH_SETTLE)


def pick_band(corner, folder):
    """The band that the search rule picks for N = 12, and the bands that it read: (band, {band: Hz}).

    The bands are run at vmid only as the rule asks for them, so a band that it never reads is
    never run.
    """
    vmid = corner.vdd / 2
    measured = {}
    bands = list(FIRST_BANDS)
    for attempt in range(tuning.BANDS):
        timing = search_timing(bands, measured)
        measured.update(tuning.run_bands(corner, vmid, folder / f"search{attempt}", bands, "search", timing))

        def count(band):
            if band not in measured:
                raise Unmeasured(band)
            return tuning.search_count(measured[band], bench.N_TARGET)

        try:
            band = tuning.search_band(count)
        except Unmeasured as missing:
            bands = [near for near in (missing.band - 1, missing.band, missing.band + 1)
                     if 0 <= near < tuning.BANDS and near not in measured]
            continue
        return band, measured
    raise bench.BenchError("the band search did not end")


# ==============================================================================
# 600 MHz trim
# ==============================================================================
def next_vctrl(points, target=bench.TARGET_HZ):
    """Secant through the last two (vctrl, Hz) points; one point steps by GAIN_GUESS."""
    if not points:
        raise measure.MeasurementError("no point to trim from")
    level, value = points[-1]
    if len(points) == 1:
        return level + math.log(target / value) / GAIN_GUESS
    (first, first_value), (second, second_value) = points[-2:]
    if second_value == first_value:
        raise measure.MeasurementError(f"no gain between {first:.4f} and {second:.4f} V")
    return second + (target - second_value) * (second - first) / (second_value - first_value)


def trim(corner, band, at_vmid, folder, log):
    """The run whose ph0 lies within TOLERANCE of 600 MHz, with its vctrl."""
    # The search's vmid frequency comes from the sweep deck, whose mismatch draw and load differ
    # from this deck's, so it only aims the first run. A secant through it and a quad run once
    # read no gain (589.6 against 589.1 MHz) and stepped to 0.117 V, where the ring runs slow.
    points = []
    for index in range(TRIMS):
        vctrl = next_vctrl(points or [(corner.vdd / 2, at_vmid)])
        if not 0 <= vctrl <= corner.vdd:
            raise bench.BenchError(f"600 MHz needs vctrl {vctrl:.3f} V in band {band}, outside 0 to VDD")
        result = quad_run(corner, band, vctrl, folder / f"trim{index}")
        log(f"trim: vctrl {vctrl:.4f} V runs {result['frequency'] / 1e6:.2f} MHz")
        if abs(result["frequency"] / bench.TARGET_HZ - 1) <= TOLERANCE:
            return vctrl, result
        points.append((vctrl, result["frequency"]))
    raise bench.BenchError(f"ph0 not within {100 * TOLERANCE:g}% of 600 MHz after {TRIMS} runs")


# ==============================================================================
# Main
# ==============================================================================
def cpu_seconds(start):
    used = os.times()
    return sum(getattr(used, key) - getattr(start, key)
               for key in ("user", "system", "children_user", "children_system"))


def main():
    start = os.times()
    corner = bench.Corner()

    band, measured = pick_band(corner, corner.folder)
    read = ", ".join(f"{known} {value / 1e6:.1f}" for known, value in sorted(measured.items()))
    print(f"search: band {band} picked by the search rule for N = {bench.N_TARGET} from the counts at "
          f"{corner.vdd / 2:.3f} V (bands read, MHz: {read})", flush=True)

    vctrl, result = trim(corner, band, measured[band], corner.folder, lambda line: print(line, flush=True))
    spacings = result["spacings"]
    index, departure = quadrature.worst_error(spacings)
    names = quadrature.SPACING_NAMES
    print(f"quad: band {band}, vctrl {vctrl:.4f} V, {result['frequency'] / 1e6:.2f} MHz over {result['cycles']} "
          f"ph0 cycles from {SETTLE * 1e9:g} ns; spacings "
          + ", ".join(f"{name} {value:.3f}" for name, value in zip(names, spacings))
          + " deg; duty " + ", ".join(f"{name} {100 * result['duty'][name]:.2f}%" for name in PHASES + RING_NODES)
          + f"; worst {names[index]} {departure:+.3f} deg")
    print(quadrature.spacing_line(spacings))
    print(f"quad_err_deg = {abs(departure):.3f}")
    seed = f", seed {corner.seed}" if corner.seed else ", no mismatch"
    print(f"corner: {corner.label()}{seed}; schematic with estimated wire loads; {cpu_seconds(start):.0f} s of CPU")


if __name__ == "__main__":
    bench.run("quad", main)
