# ------------------------------------------------------------------------------
# isf.py  ring phase noise from its ISF and device noise
# ------------------------------------------------------------------------------
import math
import os
import re
from pathlib import Path

import numpy as np

from orplex import bench, spice, tuning
from orplex.measure import MeasurementError, crossings

ISF_DECK = bench.ROOT / "bench" / "noise_isf.sp"
NOISE_DECK = bench.ROOT / "bench" / "noise_ring.sp"
DIVIDER = bench.ROOT / "spice" / "orplex_div.spice"

# ==============================================================================
# Settings
# ==============================================================================
STEPS_PER_CYCLE = 200

# The released ring's period settles within 0.01 ps by 20 ns at tt (600 MHz, band 3).
SETTLE = 20e-9

# 1 fC moved a ph0 edge by about 4 ps. Five periods between kicks let the edge
# settle within 0.03 ps, and each kick lands 1/KICKS of a period later in the cycle.
KICKS = 24
KICK_CYCLES = 5
KICK_CHARGE = 1e-15
KICK_EDGE = 1e-12
KICK_WIDTH = 2e-12
LINEARITY = (0.5, 2.0)
LINEARITY_TOLERANCE = 0.05

DC_CURRENT = 2e-6
DC_CYCLES = 12

# the DC checks' allowed error, as a share of the rms sensitivity times the current
DC_TOLERANCE = 0.1

# device whose DC drain current checks the signed transfers of the flicker estimate
DRAIN_CHECK = "xns0"

BIAS_POINTS = 16
POINTS_PER_DECADE = 5
TRANSFER_HZ = 1e3

# one volt of v(rate) in noise_ring.sp stands for 1e12 rad/s of excess phase rate
RATE_SCALE = 1e12

MIN_KICKS = 20
MIN_POINTS = 16

# Rising edges run n0, n3, n2, n1, so node k's waveform is node 0's a quarter
# period earlier for each step of k, and so is its ISF.
NODE_SHIFT = math.pi / 2

# stage 0's devices injected for the flicker's signed transfer, with the number
# of copies that the ring's symmetry shifts onto them
INJECTED = {
    "xps0": 4, "xpw0": 4, "xnw0": 4, "xns0": 4, "xrp0": 4, "xrn0": 4,
    "xl0": 4, "xt02": 2, "xrt02": 2,
}
COPIES = {
    "xps0": ("xps1", "xps2", "xps3"), "xpw0": ("xpw1", "xpw2", "xpw3"),
    "xnw0": ("xnw1", "xnw2", "xnw3"), "xns0": ("xns1", "xns2", "xns3"),
    "xrp0": ("xrp1", "xrp2", "xrp3"), "xrn0": ("xrn1", "xrn2", "xrn3"),
    "xl0": ("xl1", "xl2", "xl3"), "xt02": ("xt13",), "xrt02": ("xrt13",),
}

RING = "xring"

# generator names of flicker noise: PSP's, the rppd model's and ngspice's own resistor's
FLICKER_MARKS = ("flicker", "1/f", "1overf")


class IsfError(MeasurementError):
    pass


# ==============================================================================
# Decks
# ==============================================================================
def deck(corner, template, settings):
    """A noise deck with its .param lines set and the corner's include lines after its title."""
    title, body = Path(template).read_text().split("\n", 1)
    body = spice.set_params(body, settings)
    includes = [corner.includes()]
    if "orplex_div_clock" not in Path(corner.netlist).read_text():
        includes.append(f".include {DIVIDER}")
    return "\n".join([title, *includes, body])


def read_waves(path, columns):
    """wrdata columns as arrays; a missing, empty or garbled file raises IsfError."""
    try:
        time, values = spice.read_wrdata(path, columns)
    except (spice.SimulationError, ValueError) as error:
        raise IsfError(f"{path}: {error}") from error
    if np.any(np.diff(time) <= 0):
        raise IsfError(f"{path}: time does not rise")
    return time, values


# ==============================================================================
# Kicks
# ==============================================================================
class Timing:
    """Kick times of one run, from the deck's rounded settings.

    lag is the mean phase step of a kick (rad). Each kick comes that much later, so that the kicks
    still step through the cycle by 1/kicks of a period while the ring falls behind.
    """

    def __init__(self, period, kicks=KICKS, lag=0.0):
        self.period = period
        self.tmax = float(f"{period / STEPS_PER_CYCLE:.6g}")
        self.first = float(f"{SETTLE:.6g}")
        self.spacing = float(f"{KICK_CYCLES * period + period / kicks - period * lag / (2 * np.pi):.6g}")
        self.kicks = kicks
        self.stop = float(f"{self.first + kicks * self.spacing:.6g}")
        self.dc_stop = float(f"{SETTLE + DC_CYCLES * period:.6g}")

    def centres(self, count=None):
        """Charge centroid of each kick."""
        count = self.kicks if count is None else count
        return self.first + np.arange(count) * self.spacing + KICK_EDGE + KICK_WIDTH / 2

    def starts(self, count=None):
        count = self.kicks if count is None else count
        return self.first + np.arange(count) * self.spacing

    def settings(self, band, vctrl, charge=0.0, stop=None, current=0.0, drain=0.0):
        return dict(band=band, vctrl=vctrl, tstop=self.stop if stop is None else stop, tmax=self.tmax,
                    charge=charge, kfirst=self.first, kspacing=self.spacing, kedge=KICK_EDGE, kwidth=KICK_WIDTH,
                    idc=current, idrain=drain)


def phase_lag(reference, kicked):
    """Excess phase of the kicked run at each reference edge, rad, from matched rising edges.

    An edge that comes later than the reference's is a negative phase.
    """
    reference, kicked = np.asarray(reference, float), np.asarray(kicked, float)
    if reference.size < 3 or kicked.size < 3:
        raise IsfError("fewer than three edges in a kick run")
    count = min(reference.size, kicked.size)
    if abs(reference.size - kicked.size) > 1:
        raise IsfError(f"{reference.size} reference edges against {kicked.size} kicked ones")
    reference, kicked = reference[:count], kicked[:count]
    period = np.diff(reference)
    if np.any(np.abs(kicked[1:] - reference[1:]) > 0.25 * period):
        raise IsfError("a kicked edge lies over a quarter period from its reference")
    return reference[1:], -2 * np.pi * (kicked[1:] - reference[1:]) / period


def phase_before(times, phases, moment):
    """Excess phase at the last edge before moment."""
    index = np.searchsorted(times, moment) - 1
    if index < 0:
        raise IsfError(f"no edge before {moment * 1e9:.3f} ns")
    return float(phases[index])


def kick_phases(node_rises, centres):
    """Phase of each kick in the cycle of the kicked node, 0 at its rising mid-level crossing.

    The period is the cycle's before the kick, because the kick itself moves the next edge.
    """
    node_rises = np.asarray(node_rises, float)
    theta = []
    for centre in centres:
        index = np.searchsorted(node_rises, centre) - 1
        if index < 1:
            raise IsfError(f"kick at {centre * 1e9:.3f} ns lies outside the node's cycles")
        start, period = node_rises[index], node_rises[index] - node_rises[index - 1]
        theta.append(2 * np.pi * (centre - start) / period)
    return np.asarray(theta)


def isf_from_edges(reference, kicked, node_rises, starts, centres, stop, charge, minimum=MIN_KICKS):
    """(theta, h) of one node, sorted by phase: h in rad/C from kicks of `charge`.

    reference and kicked are the output's rising edges of the unkicked and kicked runs, node_rises
    the kicked node's own rising edges in the kicked run, starts and centres each kick's start and
    charge centroid, and stop the run's end. Each kick's phase step is read at the last edge before
    the next kick starts, less the step already there before it.
    """
    starts, centres = np.asarray(starts, float), np.asarray(centres, float)
    if starts.size < minimum:
        raise IsfError(f"{starts.size} kicks; {minimum} or more are needed")
    if not charge:
        raise IsfError("kicks of zero charge")
    reference, kicked = np.asarray(reference, float), np.asarray(kicked, float)
    times, phases = phase_lag(reference[reference <= stop], kicked[kicked <= stop])
    bounds = list(starts) + [stop]
    steps = []
    for index in range(starts.size):
        before = phase_before(times, phases, bounds[index])
        after = phase_before(times, phases, bounds[index + 1])
        if not np.searchsorted(times, bounds[index + 1]) - np.searchsorted(times, centres[index]) >= 2:
            raise IsfError(f"kick {index}: under two edges before the next kick")
        steps.append(after - before)
    theta = kick_phases(node_rises, centres)
    order = np.argsort(theta)
    return theta[order], np.asarray(steps)[order] / charge


def isf_at(theta, h, phase):
    """h at any phase, linear between kicks and periodic over the cycle."""
    return np.interp(np.mod(phase, 2 * np.pi), theta, h, period=2 * np.pi)


def node_weights(theta, h, phase):
    """ISF of n0 to n3 at one phase of n0's cycle, rad/C."""
    return [float(isf_at(theta, h, phase + node * NODE_SHIFT)) for node in range(4)]


def isf_figures(theta, h):
    """(rms, dc) of the ISF over the cycle, from its periodic linear interpolation."""
    grid = np.linspace(0, 2 * np.pi, 2048, endpoint=False)
    values = isf_at(theta, h, grid)
    return float(np.sqrt(np.mean(values ** 2))), float(np.mean(values))


def frequency_in(edges, start, stop):
    edges = np.asarray(edges, float)
    edges = edges[(edges >= start) & (edges <= stop)]
    if edges.size < 3:
        raise IsfError(f"{edges.size} rising edges from {start * 1e9:.1f} to {stop * 1e9:.1f} ns")
    return (edges.size - 1) / (edges[-1] - edges[0])


# ==============================================================================
# .noise output
# ==============================================================================
def read_raw(path):
    """(frequency, names, values) of an ASCII raw file of one real plot; anything garbled raises."""
    path = Path(path)
    if not path.is_file():
        raise IsfError(f"{path}: no .noise output written")
    lines = path.read_text().splitlines()
    try:
        variables = int(next(line for line in lines if line.startswith("No. Variables:")).split(":")[1])
        points = int(next(line for line in lines if line.startswith("No. Points:")).split(":")[1])
        start = lines.index("Variables:") + 1
        values_at = lines.index("Values:") + 1
    except (StopIteration, ValueError, IndexError) as error:
        raise IsfError(f"{path}: not an ASCII raw file") from error
    names = []
    for line in lines[start:start + variables]:
        fields = line.strip().split("\t")
        if len(fields) < 3 or not fields[0].isdigit() or int(fields[0]) != len(names):
            raise IsfError(f"{path}: unreadable variable line {line!r}")
        names.append(fields[1])
    numbers = []
    for line in lines[values_at:]:
        fields = line.split()
        if not fields:
            continue
        try:
            numbers.append(float(fields[-1]))
        except ValueError as error:
            raise IsfError(f"{path}: unreadable value line {line!r}") from error
    if len(names) != variables or len(numbers) != variables * points or points < 1:
        raise IsfError(f"{path}: {len(numbers)} values for {variables} variables at {points} points")
    table = np.asarray(numbers).reshape(points, variables)
    if names[0] != "frequency":
        raise IsfError(f"{path}: first variable is {names[0]!r}, not frequency")
    return table[:, 0], names[1:], table[:, 1:].T


def device_noise(names, values, prefix="onoise_"):
    """{device: (total, flicker)} power densities, V^2/Hz, from .noise's per-generator densities.

    A device's generators are named after it with a suffix; those holding one of FLICKER_MARKS are
    its flicker, and the rest of its total is taken as white.
    """
    powers = {}
    for name, value in zip(names, values):
        if name.startswith(prefix) and name != prefix + "spectrum":
            powers[name] = powers.get(name, 0.0) + np.asarray(value, float) ** 2
    totals = set(powers)
    generators = {}
    for name in list(totals):
        for position in [match.start() for match in re.finditer("_", name)]:
            if name[:position] in totals:
                generators.setdefault(name[:position], []).append(name)
    for children in generators.values():
        totals -= set(children)
    result = {}
    for name in totals:
        flicker = sum((powers[child] for child in generators.get(name, [])
                       if any(mark in child[len(name):] for mark in FLICKER_MARKS)),
                      np.zeros_like(powers[name]))
        result[name[len(prefix):]] = (powers[name], flicker)
    if not result:
        raise IsfError("the .noise output holds no device")

    # The deck leaves sqrnoise unset, so every value is a density's root. The devices' powers must
    # add up to the output's, or the values were read in the wrong unit.
    if prefix + "spectrum" not in names:
        raise IsfError("the .noise output holds no total spectrum")
    output = np.asarray(values[names.index(prefix + "spectrum")], float) ** 2
    summed = sum(total for total, _ in result.values())
    if np.any(np.abs(summed - output) > 1e-6 * output):
        raise IsfError("the devices' noise does not add up to the output's")
    return result


def instance(device):
    """'n.xring.xps0.nsg13_lv_pmos' -> 'xring.xps0', the subcircuit instance that holds a device."""
    parts = device.split(".")
    if len(parts) < 3 or not parts[0].isalpha():
        raise IsfError(f"unexpected noise device name {device!r}")
    return ".".join(parts[1:-1])


def ring_noise(devices, ring=RING):
    """{ring device: (white, flicker)} of the ring's own devices, keyed by their instance below ring."""
    found = {}
    for device, (total, flicker) in devices.items():
        path = instance(device)
        if path.startswith(ring + "."):
            name = path[len(ring) + 1:]
            white = np.maximum(total - flicker, 0.0)
            if name in found:
                white, flicker = white + found[name][0], flicker + found[name][1]
            found[name] = (white, flicker)
    if not found:
        raise IsfError(f"the .noise output holds no device of {ring}")
    return found


def read_transfers(output, devices=tuple(INJECTED)):
    """{device: signed phase-rate transfer} from the echoed AC runs of noise_ring.sp."""
    found = {}
    lines = output.splitlines()
    for index, line in enumerate(lines):
        words = line.split()
        if words[:1] != ["transfer"]:
            continue
        if len(words) != 2 or index + 1 >= len(lines):
            raise IsfError(f"unreadable transfer line {line!r}")
        match = re.fullmatch(r"\s*real\(v\(rate\)\)\s*=\s*([-+0-9.eE]+)\s*", lines[index + 1])
        if not match or words[1] in found:
            raise IsfError(f"unreadable or repeated transfer for {words[1]}")
        found[words[1]] = float(match.group(1)) * RATE_SCALE
    if set(found) != set(devices):
        raise IsfError(f"transfers for {sorted(found)}, expected {sorted(devices)}")
    return found


# ==============================================================================
# Cycle averages
# ==============================================================================
def cycle_average(per_point, minimum=MIN_POINTS):
    """Mean over the bias points (first axis) of the cycle."""
    per_point = np.asarray(per_point, float)
    if per_point.ndim == 0 or per_point.shape[0] < minimum:
        raise IsfError(f"{0 if per_point.ndim == 0 else per_point.shape[0]} bias points; "
                       f"{minimum} or more are needed")
    return per_point.mean(axis=0)


def coherent_average(amplitudes, minimum=MIN_POINTS):
    """Slow noise's rate density from its signed amplitude at each bias point: the mean, squared.

    Only the part of a device's ISF-weighted current that does not change sign over the cycle
    moves the frequency for noise much slower than the cycle.
    """
    return cycle_average(amplitudes, minimum) ** 2


def rate_to_phase(frequency, rate):
    """Phase density, rad^2/Hz, from a phase-rate density in (rad/s)^2/Hz."""
    frequency = np.asarray(frequency, float)
    return np.asarray(rate, float) / (2 * np.pi * frequency) ** 2


def on_grid(source, values, target):
    """Log-log interpolation of a positive density onto target, which source must span."""
    source, values, target = (np.asarray(item, float) for item in (source, values, target))
    if target.min() < source.min() * (1 - 1e-6) or target.max() > source.max() * (1 + 1e-6):
        raise IsfError("the .noise grid does not span the frequencies asked for")
    floor = np.finfo(float).tiny
    return np.exp(np.interp(np.log(target), np.log(source), np.log(np.maximum(values, floor))))


def phase_at(grid, rate, frequency=1e6):
    """Phase density at one offset from a phase-rate density on the .noise grid."""
    return float(on_grid(grid, rate_to_phase(grid, rate), np.array([frequency]))[0])


def dbc(phase_density):
    return 10 * math.log10(phase_density / 2)


# ==============================================================================
# Runs
# ==============================================================================
def transient(corner, folder, settings):
    """One run of noise_isf.sp: (time, n0, n1, n2, n3, ph0)."""
    spice.run(deck(corner, ISF_DECK, settings), folder, "isf")
    tuning.refuse_fallback(Path(folder) / "isf.log")
    time, values = read_waves(Path(folder) / "isf.txt", 7)
    return (time, *values[:5])


def frozen_point(corner, folder, band, vctrl, levels, weights, frequency):
    """.noise and the injected transfers at one bias point: (noise frequency, devices, transfers)."""
    settings = dict(band=band, vctrl=vctrl, fstart=min(frequency), fstop=max(frequency),
                    fpoints=POINTS_PER_DECADE, ftransfer=TRANSFER_HZ)
    settings.update({f"v{node}": level for node, level in enumerate(levels)})
    settings.update({f"g{node}": weight / RATE_SCALE for node, weight in enumerate(weights)})
    output = spice.run(deck(corner, NOISE_DECK, settings), folder, "ring")
    grid, names, values = read_raw(Path(folder) / "noise_ring.raw")
    devices = ring_noise(device_noise(names, values))
    scaled = {name: (white * RATE_SCALE ** 2, flicker * RATE_SCALE ** 2) for name, (white, flicker) in devices.items()}
    return grid, scaled, read_transfers(output)


def check_injections(corner):
    """Every injected device and its copies must be in the ring's netlist."""
    text = Path(corner.netlist).read_text().lower()
    match = re.search(r"^\.subckt\s+orplex_ring\b.*?^\.ends", text, re.MULTILINE | re.DOTALL)
    if not match:
        raise IsfError("orplex_ring is not in the cells")
    present = {line.split()[0] for line in match.group(0).splitlines() if line.strip().startswith("x")}
    missing = [name for name in list(INJECTED) + [copy for copies in COPIES.values() for copy in copies]
               if name not in present]
    if missing:
        raise IsfError(f"devices {missing} are not in orplex_ring")


def bias_points(time, nodes, start, vdd, count=BIAS_POINTS):
    """(phases, [n0..n3 levels] at each) over the first whole n0 cycle from start."""
    if count < MIN_POINTS:
        raise IsfError(f"{count} bias points; {MIN_POINTS} or more are needed")
    rises = crossings(time, nodes[0], vdd / 2, "rise")
    rises = rises[rises >= start]
    if rises.size < 2:
        raise IsfError("no whole n0 cycle for the bias points")
    phases = 2 * np.pi * np.arange(count) / count
    moments = rises[0] + (rises[1] - rises[0]) * phases / (2 * np.pi)
    return phases, [[float(np.interp(moment, time, node)) for node in nodes] for moment in moments]


# ==============================================================================
# Sources
# ==============================================================================
def sources(corner, point, folder, frequency, log=print):
    """The ring's thermal and flicker phase noise with the loop open, as "phase" sources."""
    begin = os.times()
    folder = Path(folder)
    frequency = np.asarray(frequency, float)
    band, vctrl = int(point["band"]), float(point["vctrl"])
    record = point["record"]
    target = point["n"] * record.reference
    nominal = Timing(1 / target)
    check_injections(corner)
    vdd = corner.vdd

    def rises(run, column):
        return crossings(run[0], run[column], vdd / 2, "rise")

    # The ring runs a little off the target at the fit's lock level (601.05 MHz at tt), and every
    # kick leaves it further behind, so the kicks are spaced from a short unkicked run and from the
    # DC run's mean sensitivity. The 24 kicks then step evenly through one period.
    jobs = [(transient, corner, folder / name, nominal.settings(band, vctrl, stop=nominal.dc_stop, **extra))
            for name, extra in (("probe", {}), ("dc", dict(current=DC_CURRENT)), ("drain", dict(drain=DC_CURRENT)))]
    probe, injected, drained = bench.run_jobs(jobs)
    base = frequency_in(rises(probe, 5), SETTLE, nominal.dc_stop)
    shifted = frequency_in(rises(injected, 5), SETTLE, nominal.dc_stop)
    timing = Timing(1 / base, lag=2 * np.pi * (shifted - base) / DC_CURRENT * KICK_CHARGE)

    # kicked, unkicked and linearity runs
    one = float(f"{timing.first + timing.spacing:.6g}")
    jobs = [(transient, corner, folder / "reference", timing.settings(band, vctrl)),
            (transient, corner, folder / "kicked", timing.settings(band, vctrl, KICK_CHARGE))]
    jobs += [(transient, corner, folder / f"linear{share:g}", timing.settings(band, vctrl, share * KICK_CHARGE, one))
             for share in LINEARITY]
    reference, kicked, *linear = bench.run_jobs(jobs)
    kicked_at = os.times()
    points = sum(run[0].size for run in [probe, injected, drained, reference, kicked, *linear])

    theta, h = isf_from_edges(rises(reference, 5), rises(kicked, 5), rises(kicked, 1),
                              timing.starts(), timing.centres(), timing.stop, KICK_CHARGE)
    h_rms, h_dc = isf_figures(theta, h)
    running = frequency_in(rises(reference, 5), SETTLE, timing.stop)
    log(f"isf: {KICKS} kicks of {KICK_CHARGE * 1e15:g} fC into n0 at the lock for {target / 1e6:.1f} MHz (band {band}, "
        f"vctrl {vctrl:.4f} V held, the unkicked ring at {running / 1e6:.2f} MHz, {base / 1e6:.2f} MHz in the "
        f"probe run that spaced the kicks), h rms {h_rms:.4g} rad/C, h dc {h_dc:.4g} rad/C")
    log("isf: h(theta) of n0, rad/fC: " + ", ".join(f"{angle / (2 * np.pi):.3f}:{value * 1e-15:+.4f}"
                                                  for angle, value in zip(theta, h)))

    # linearity at the first kick's phase
    first_h = isf_from_edges(rises(reference, 5), rises(kicked, 5), rises(kicked, 1), timing.starts(1),
                             timing.centres(1), one, KICK_CHARGE, minimum=1)[1][0]
    ratios = []
    for share, run in zip(LINEARITY, linear):
        value = isf_from_edges(rises(reference, 5), rises(run, 5), rises(run, 1), timing.starts(1),
                               timing.centres(1), one, share * KICK_CHARGE, minimum=1)[1][0]
        ratios.append(value / first_h)
    log("isf: linearity at the first kick's phase: h at " + ", ".join(
        f"{share:g}x the charge is {ratio:.4f}" for share, ratio in zip(LINEARITY, ratios))
        + f" of h at 1 fC (within {100 * LINEARITY_TOLERANCE:g}% needed)")
    if any(abs(ratio - 1) > LINEARITY_TOLERANCE for ratio in ratios):
        raise IsfError("the phase step is not linear in the kick's charge")

    # DC injection against the ISF's mean
    measured = 2 * np.pi * (shifted - base)
    predicted = h_dc * DC_CURRENT
    error = abs(measured - predicted) / (h_rms * DC_CURRENT)
    log(f"isf: {DC_CURRENT * 1e6:g} uA DC into n0 moved ph0 by {(shifted - base) / 1e3:+.1f} kHz, "
        f"the ISF's mean predicts {predicted / (2 * np.pi) / 1e3:+.1f} kHz; the difference is "
        f"{100 * error:.1f}% of h rms times the current (at most {100 * DC_TOLERANCE:g}%)")
    if error > DC_TOLERANCE:
        raise IsfError(f"DC injection disagrees with the ISF's mean by {100 * error:.1f}% of h rms times the current")

    # frozen points over one settled cycle of the unkicked run
    phases, levels = bias_points(reference[0], reference[1:5], SETTLE, vdd)
    jobs = [(frozen_point, corner, folder / f"point{index:02d}", band, vctrl, level, node_weights(theta, h, phase),
             frequency) for index, (phase, level) in enumerate(zip(phases, levels))]
    frozen = bench.run_jobs(jobs)
    frozen_at = os.times()
    grid = frozen[0][0]
    if any(item[0].shape != grid.shape or np.any(np.abs(item[0] / grid - 1) > 1e-9) for item in frozen):
        raise IsfError("the bias points' .noise grids differ")

    white = cycle_average([sum(value[0] for value in item[1].values()) for item in frozen])
    bound = cycle_average([sum(value[1] for value in item[1].values()) for item in frozen])
    shares = {"other devices (power average)": np.zeros_like(grid)}
    bounds = {}
    for name in frozen[0][1]:
        if name in INJECTED:
            amplitudes = [np.sign(item[2][name]) * np.sqrt(item[1][name][1]) for item in frozen]
            shares[f"{name} and copies"] = INJECTED[name] * coherent_average(amplitudes)
            bounds[f"{name} and copies"] = INJECTED[name] * cycle_average(np.square(amplitudes))
        elif not any(name in copies for copies in COPIES.values()):
            shares["other devices (power average)"] += cycle_average([item[1][name][1] for item in frozen])
    missing = [name for name in INJECTED if f"{name} and copies" not in shares]
    if missing:
        raise IsfError(f"the .noise output holds no noise of {missing}")
    flicker = sum(shares.values())
    spread = symmetry_spread(frozen)

    # DC drain current against the transfers' mean
    transfers = np.array([item[2][DRAIN_CHECK] for item in frozen])
    drain_measured = 2 * np.pi * (frequency_in(rises(drained, 5), SETTLE, nominal.dc_stop) - base)
    drain_predicted = float(cycle_average(transfers)) * DC_CURRENT
    drain_error = abs(drain_measured - drain_predicted) / (float(np.sqrt(np.mean(transfers ** 2))) * DC_CURRENT)
    log(f"isf: {DC_CURRENT * 1e6:g} uA DC beside {DRAIN_CHECK} moved ph0 by {drain_measured / (2 * np.pi) / 1e3:+.1f} "
        f"kHz, the mean of its transfer over the bias points predicts {drain_predicted / (2 * np.pi) / 1e3:+.1f} kHz; "
        f"the difference is {100 * drain_error:.1f}% of the rms transfer times the current (at most "
        f"{100 * DC_TOLERANCE:g}%)")
    if drain_error > DC_TOLERANCE:
        raise IsfError(f"DC drain current disagrees with the transfers' mean by {100 * drain_error:.1f}%")

    thermal_phase = on_grid(grid, rate_to_phase(grid, white), frequency)
    flicker_phase = on_grid(grid, rate_to_phase(grid, flicker), frequency)
    thermal_1m, flicker_1m, bound_1m = (phase_at(grid, rate) for rate in (white, flicker, bound))
    used = os.times()
    cpu = children(begin, used)
    runs = len(jobs) + 7
    log(f"isf: free-running ring at 1 MHz: thermal {dbc(thermal_1m):.1f} dBc/Hz, flicker {dbc(flicker_1m):.1f} "
        f"dBc/Hz (bound {dbc(bound_1m):.1f}), both {dbc(thermal_1m + flicker_1m):.1f} dBc/Hz; estimates from "
        "simulated sensitivities and device noise, not a noise transient")
    log("isf: flicker at 1 MHz by device, estimate (bound), dBc/Hz: " + ", ".join(
        f"{name} {dbc(phase_at(grid, share)):.1f}"
        + (f" ({dbc(phase_at(grid, bounds[name])):.1f})" if name in bounds else "")
        for name, share in sorted(shares.items(), key=lambda item: -item[1][0])))
    log(f"isf: stage copies' power-averaged flicker within {100 * spread:.2f}% of stage 0's")
    log(f"isf: {runs} ngspice runs, {points} accepted time points, {cpu:.0f} s of ngspice CPU "
        f"({children(begin, kicked_at):.0f} s in 7 transients, {children(kicked_at, frozen_at):.0f} s at "
        f"{len(jobs)} frozen points), {used.user + used.system - begin.user - begin.system:.1f} s of Python CPU")

    figures = {
        "h_rms_rad_per_c": h_rms, "h_dc_rad_per_c": h_dc, "kicks": KICKS, "bias_points": BIAS_POINTS,
        "dc_shift_measured_hz": measured / (2 * np.pi), "dc_shift_predicted_hz": predicted / (2 * np.pi),
        "linearity_half": ratios[0], "linearity_double": ratios[1],
        "thermal_dbc_1mhz": dbc(thermal_1m), "flicker_dbc_1mhz": dbc(flicker_1m),
        "flicker_bound_dbc_1mhz": dbc(bound_1m), "drain_shift_measured_hz": drain_measured / (2 * np.pi),
        "drain_shift_predicted_hz": drain_predicted / (2 * np.pi), "runs": runs, "cpu_s": cpu,
    }
    where = (f"{KICKS} kicks of {KICK_CHARGE * 1e15:g} fC into n0 in one transient at {STEPS_PER_CYCLE} steps a "
             f"cycle, against an unkicked run, and .noise at {BIAS_POINTS} frozen points of the cycle")
    return [
        dict(name="ring thermal", group="ring", kind="phase", psd=thermal_phase,
             note=f"{where}, white part averaged in power over the cycle", figures=figures),
        dict(name="ring flicker", group="ring", kind="phase", psd=flicker_phase,
             note=f"{where}, flicker weighted by its signed transfer and averaged in amplitude over the cycle "
                  "(an estimate; the power average, a bound, is "
                  f"{dbc(bound_1m):.1f} dBc/Hz at 1 MHz)",
             figures=dict(flicker_bound_dbc_1mhz=dbc(bound_1m))),
    ]


def children(before, after):
    return (after.children_user - before.children_user) + (after.children_system - before.children_system)


def symmetry_spread(frozen):
    """Largest relative difference of a copy's cycle-averaged flicker from its stage-0 device's."""
    worst = 0.0
    for name, copies in COPIES.items():
        own = cycle_average([item[1][name][1] for item in frozen])
        for copy in copies:
            other = cycle_average([item[1][copy][1] for item in frozen])
            worst = max(worst, float(np.max(np.abs(other / own - 1))))
    return worst


# ==============================================================================
# Hand run
# ==============================================================================
def operating_point(corner, folder, log=print):
    """The locked point at N = 12 as the noise bench finds it."""
    from orplex import fit, model, pump, tuning

    at_vmid = fit.vmid_sweep(corner, folder / "fit" / "tuning", bands=())[0]
    band = tuning.search_band(lambda trial: tuning.search_count(at_vmid[trial], bench.N_TARGET))
    record = fit.measure(corner, folder / "fit", bands=[band], bias=False, at_vmid=at_vmid, log=log)
    lock = model.lock_point(record, band, bench.N_TARGET)
    if lock is None:
        raise IsfError(f"band {band} does not reach {bench.N_TARGET} times the reference")
    vctrl, slope = lock
    code, line = pump.table_code(band)
    log(line)
    log(f"point: band {band}, vctrl {vctrl:.4f} V, dF/dvctrl {slope / 1e6:.1f} MHz/V")
    return dict(band=band, vctrl=vctrl, n=bench.N_TARGET, code=code, record=record, kvco=slope)


def main(arguments=None):
    import argparse

    from orplex import fit

    parser = argparse.ArgumentParser(description="The ring's ISF and its phase-noise sources at one corner.")
    parser.add_argument("--corner", default="tt", choices=sorted(spice.CORNERS))
    parser.add_argument("--out", default=str(bench.ROOT / "build" / "isf"))
    options = parser.parse_args(arguments)

    folder = Path(options.out).resolve()
    corner = fit.HandCorner(options.corner, folder)
    begin = os.times()
    point = operating_point(corner, folder)
    found = os.times()
    print(f"point: {(found.children_user - begin.children_user) + (found.children_system - begin.children_system):.0f}"
          " s of ngspice CPU", flush=True)
    frequency = np.geomspace(1e3, 1e8, 51)
    for source in sources(corner, point, folder / "isf", frequency):
        print(f"{source['name']}: {source['note']}")
        for name, value in source.get("figures", {}).items():
            print(f"  {name} = {value:.6g}")


if __name__ == "__main__":
    bench.run("isf", main)
