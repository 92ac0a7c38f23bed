# ------------------------------------------------------------------------------
# fit.py  block measurements for the loop model
# ------------------------------------------------------------------------------
from pathlib import Path

import numpy as np

from orplex import bench, model, spice, tuning
from orplex.measure import MeasurementError, crossings

N_RANGE = range(8, 13)

# control levels as shares of VDD, dense near vmid where the loops lock and the gain bends
LEVELS = (0.0, 0.25, 0.375, 0.4375, 0.5, 0.5625, 0.625, 0.75, 1.0)

# the pump's window, as shares of VDD, over which every band is measured where the pairs are judged
WINDOW_SHARES = (0.25, 0.75)

# Least ratio of a band's frequency at each level below vmid to its frequency at the next level
# up, which sizes the windows there. The fits gave 0.36 or more at VDD/4 (ss and -40 C) and 0.79
# or more nearer vmid. At 0 V the ring fell to 0.19 of its VDD/4 frequency at tt and -40 C, so the
# sum current's bound decides there. A band slower than this is measured again in longer windows.
DROP = {0.4375: 0.7, 0.375: 0.7, 0.25: 0.3, 0.0: 0.1}

# Below vmid a band is taken to keep at least this share of the sum current's ratio to the level
# above, where that bound lies above DROP. At ss the frequency kept 0.84 or more of that ratio at
# the knee near VDD/4 at -40 C and 0.95 or more elsewhere. At 0 V it kept only 0.66 to 0.68 at tt
# and -40 C (0.19 against 0.29), where the ring's current is mostly the floor's.
SUM_SHARE = 0.7
SUM_SHARE_RAIL = 0.55

# From VDD/4 up the released ring settles within 0.02% in 20 ns (tt and -40 C, ss at both ends;
# 0.05% at 17.9 ns at ss and 125 C). 0 V keeps the sweep's 40 ns, because there the floor
# current's slow filter still moves the frequency.
NEAR_SETTLE = 20e-9
NEAR_SHARE = 0.25

# At 0 V the ring runs on the floor current and fell further than the sum current (0.197 against
# 0.29 at tt and -40 C, 0.316 against 0.464 at 125 C), so that level's step is set from the sum
# current's ratio times the fastest band at VDD/4. A band measured faster than that step allows
# is run again at the step of the level before.

# After a band switch the first whole period of the new band already lies within the sweep's
# period-to-period scatter (0.1% or less) at VDD/4 and 3VDD/4 (tt and -40 C, ss at both ends), so
# each band waits this many periods of its expected frequency, never more than the sweep's 5 ns.
SETTLE_PERIODS = 1.5

# Band 0 ran 438 MHz or more at vmid in the fits of tt, ss and ff (ss and 125 C), and at ss and
# -40 C it runs 247 MHz at VDD/4, where every fit ran at under 0.67 of its vmid frequency. The vmid
# sweep's windows therefore hold 3.2 periods of 350 MHz rising by the bank's step; a slower band
# is measured again in longer windows.
VMID_FLOOR_HZ = 350e6

# Block runs after the vmid sweep share this many threads, one ngspice process each
FIT_WORKERS = bench.WORKERS

PUMP_CODES = range(8)
PUMP_STEPS = 24
HOLD_STEPS = 240
HOLD_SPAN = 0.02


# The Fit record holds positive currents. At the rail a side's current falls to zero and its
# leakage can reverse it by a nA, so such points are recorded as 1 pA.
CURRENT_FLOOR = 1e-12

# PFD offsets, fb minus ref, s; fine within 50 ps where the gain bends
PFD_OFFSETS = (-300e-12, -200e-12, -100e-12, -75e-12, -50e-12, -40e-12, -30e-12, -20e-12,
               -10e-12, -5e-12, 0.0, 5e-12, 10e-12, 20e-12, 30e-12, 40e-12, 50e-12, 75e-12, 100e-12,
               200e-12, 300e-12)
PFD_PERIOD = 2.5e-9
PFD_CODE = 4
PFD_START = 2e-9
PFD_WARMUP = 2
PFD_MAXSTEP = 10e-12
EDGE = 100e-12
STEPS_PER_CYCLE = 50

FILTER_START = 1e3
FILTER_STOP = 1e9

# The V2I's response is kept over the control window, where every picked pair locks, and over
# the loop's crossover region. One AC run holds every level.
RESPONSE_LEVELS = (0.25, 0.375, 0.5, 0.625, 0.75)
RESPONSE_FREQUENCIES = tuple(float(value) for value in np.geomspace(0.3e6, 10e6, 16))

# fb rises near 6, 13, 26 and 46 ns, and the last of those gives the delay
DIVIDER_CLOCK = 600e6
DIVIDER_CYCLES = 29

BIAS_BAND = 4
BIAS_EN = 2e-9

# The floor filter's 0.23 us keeps the ring moving until 0.84 to 0.96 us after en, and a 1 us
# window failed its tail check at tt and ss, so each of those ran twice.
BIAS_WINDOW = 2.0e-6
BIAS_TAIL = 0.1
BIAS_LONGEST = 2.8e-6
BIAS_TOLERANCE = 0.01
BIAS_FASTEST = 1e9

# the ring without its buffers ran 1.10 times its loaded band 4 at vmid (tt at -40 and 125 C)
BIAS_HEADROOM = 1.25

# The settling time is taken against the run's own settled frequency, so 20 steps a cycle serve.
# At ss they moved it by 0.3% or less against 50.
BIAS_STEPS_PER_CYCLE = 20


class FitError(MeasurementError):
    pass


# ==============================================================================
# Hand-run corner
# ==============================================================================
BLOCKS = ("orplex_pfd", "orplex_cp", "orplex_lf", "orplex_v2i", "orplex_ring", "orplex_div", "orplex_buf")


class HandCorner(bench.Corner):
    """A corner from the project's corner table and spice/ files, for runs outside signoff."""

    def __init__(self, name, folder, temp=None, spice_folder=None):
        if name not in spice.CORNERS:
            raise FitError(f"unknown corner {name!r}")
        self.folder = Path(folder).resolve()
        self.folder.mkdir(parents=True, exist_ok=True)
        spice_folder = Path(spice_folder).resolve() if spice_folder else bench.ROOT / "spice"
        settings = dict(spice.CORNERS[name])
        if temp is not None:
            settings["temp"] = temp
        self.name = name
        self.vdd = float(settings["vdd"])
        self.temp = float(settings["temp"])
        self.seed = ""
        self.header = self.folder / "header.spice"
        self.header.write_text(spice.corner_header(name, temp=self.temp, vdd=self.vdd))
        self.netlist = self.folder / "cells.spice"
        # the cells' text itself, as signoff writes it, because some decks read subcircuits from it
        self.netlist.write_text("".join((spice_folder / f"{block}.spice").read_text() + "\n" for block in BLOCKS))
        self.core = spice_folder / "orplex_core.spice"

    def includes(self):
        return "\n".join([f".include {self.header}", f".include {self.netlist}", f".include {self.core}"])


def _preamble(corner, title, cells=False):
    lines = [f"* orplex {title}", corner.includes()]
    if cells:
        lines.append(f".include {spice.stdcell_netlist()}")
    lines += [".option method=trap", f"vdd vdd 0 {corner.vdd}"]
    return lines


# ==============================================================================
# Oscillator tuning
# ==============================================================================
def search_picks(frequency_at_vmid, n_range=N_RANGE):
    """Band that the search rule picks for each N, from a band's frequency at vmid."""
    return {n: tuning.search_band(lambda band: tuning.search_count(frequency_at_vmid(band), n))
            for n in n_range}


def vmid_sweep(corner, folder, bands=None, neighbours=0):
    """Every band at VDD/2 in one run, the search's picks, and the bands to measure over the levels.

    With bands None, those are the search's picks for N = 8 to 12 and as many neighbours on each
    side.
    """
    floor = {band: tuning.WINDOW_CYCLES / (VMID_FLOOR_HZ * tuning.BANK_STEP ** band)
             for band in range(tuning.BANDS)}
    at_vmid = tuning.run_bands(corner, corner.vdd / 2, folder / "vmid", range(tuning.BANDS),
                               timing=tuning.Timing(floor, first_settle=NEAR_SETTLE))
    picks = {}
    if bands is None:
        picks = search_picks(at_vmid.__getitem__)
        bands = sorted({band + step for band in picks.values() for step in range(-neighbours, neighbours + 1)
                        if 0 <= band + step < tuning.BANDS})
    return at_vmid, picks, bands


def level_chains(corner):
    """The levels other than vmid as two chains, up from vmid and down from it."""
    shares = [share for share in LEVELS if share * corner.vdd != corner.vdd / 2]
    upward = [(index, share) for index, share in enumerate(shares) if share > 0.5]
    downward = [(index, share) for index, share in reversed(list(enumerate(shares))) if share < 0.5]
    return upward, downward


def in_window(share):
    return WINDOW_SHARES[0] <= share <= WINDOW_SHARES[1]


def window_needs(share, frequency, n_range=N_RANGE, reference=bench.REFERENCE_HZ):
    """Whether a window band, at frequency on the level before, is run at the next level out.

    Going down from vmid a band is run while it is still faster than the lowest target, and going
    up while it is slower than the highest, since beyond that no N can lock further out.
    """
    if not in_window(share):
        return False
    if share < 0.5:
        return frequency > min(n_range) * reference
    return frequency < max(n_range) * reference


def window_bands(bands, window=True):
    """The bands measured at the window's levels alone: every band outside bands, or none."""
    return [band for band in range(tuning.BANDS) if band not in bands] if window else []


def level_chain(corner, folder, bands, at_vmid, chain, window=()):
    """One chain's frequencies by (band, level), each level's windows from the level before it.

    The window bands join the levels inside the pump's window while window_needs holds.
    """
    drops = None
    if chain and chain[0][1] < 0.5:
        drops = tuning.sum_drops(corner, [0.5] + [share for _index, share in chain], folder / "sum")
    table = {}
    previous, above = at_vmid, 0.5
    for index, share in chain:
        level = share * corner.vdd
        ratio = drops[share] / drops[above] if drops is not None else None
        here = sorted(set(bands) | {band for band in window
                                    if band in previous and window_needs(share, previous[band])})
        timing = level_timing(share, here, previous, ratio)
        values = tuning.run_bands(corner, level, folder / f"level{index}", here, "level", timing)
        if share == 0.0 and timing.max_step * tuning.STEPS_PER_CYCLE * max(values.values()) > 1 + 1e-9:
            timing = level_timing(share, here, previous, ratio, bound=True)
            values = tuning.run_bands(corner, level, folder / f"level{index}" / "bound", here, "level", timing)
        previous = values
        table.update({(band, level): value for band, value in previous.items()})
        above = share
    return table


def tuning_table(corner, bands, at_vmid, chains):
    """Levels, the curves of the measured bands and the vmid frequencies of the others."""
    levels = [share * corner.vdd for share in LEVELS]
    middle = corner.vdd / 2
    table = {(band, middle): at_vmid[band] for band in bands}
    for chain in chains:
        table.update(chain)
    curves = {band: [table[band, level] for level in levels] for band in bands}
    visited = {band: value for band, value in at_vmid.items() if band not in curves}
    return levels, curves, visited


def window_table(corner, window, at_vmid, chains):
    """The window bands' frequencies at the levels inside the pump's window, None where a band
    was not run: {band: [Hz]}."""
    middle = corner.vdd / 2
    table = {(band, middle): at_vmid[band] for band in window}
    for chain in chains:
        table.update(chain)
    inside = [share * corner.vdd for share in LEVELS if in_window(share)]
    return {band: [table.get((band, level)) for level in inside] for band in window}


def tuning_curves(corner, folder, bands=None, neighbours=0, log=print):
    """ph0 frequency of each band at the tuning levels, on the loaded oscillator, in one worker."""
    at_vmid, picks, bands = vmid_sweep(corner, folder, bands, neighbours)
    chains = [level_chain(corner, folder, bands, at_vmid, chain) for chain in level_chains(corner)]
    levels, curves, visited = tuning_table(corner, bands, at_vmid, chains)
    return levels, curves, visited, picks


def band_windows(share, bands, previous, cycles=tuning.WINDOW_CYCLES, ratio=None):
    """Window of each band at vctrl = share * VDD, from its frequency at the level run before.

    Above vmid a band runs at least as fast as at the level below, so its own frequency there
    sizes the window. Below vmid it may drop to DROP of it, or to SUM_SHARE of ratio (the sum
    current's ratio to the level before) where that is higher. A band without a frequency before
    gets the sweep's floor window.
    """
    windows = {}
    for band in bands:
        drop = 1.0 if share > 0.5 else DROP.get(share)
        if drop is not None and share < 0.5 and ratio is not None:
            drop = max(drop, (SUM_SHARE_RAIL if share == 0.0 else SUM_SHARE) * min(ratio, 1.0))
        if drop is None or not previous.get(band, 0) > 0:
            windows[band] = tuning.band_window(band, share)
        else:
            windows[band] = cycles / (drop * previous[band])
    return windows


def level_timing(share, bands, previous, ratio=None, bound=False):
    """Windows, settling and time step of one level's run, from the level run before it.

    Below vmid no band runs faster than at the level before, so the step is set from the fastest
    of them there, still 50 a cycle. At 0 V the fastest is taken to fall with the sum current
    unless bound asks for the level before's own.
    """
    settle = NEAR_SETTLE if share >= NEAR_SHARE else tuning.FIRST_SETTLE
    step = tuning.MAX_STEP
    fastest = max((previous.get(band, 0) for band in bands), default=0)
    if share == 0.0 and ratio is not None and not bound:
        fastest *= min(ratio, 1.0)
    if share < 0.5 and fastest > 0:
        step = max(step, 1 / (tuning.STEPS_PER_CYCLE * fastest))
    windows = band_windows(share, bands, previous, ratio=ratio)
    switch = min(tuning.BAND_SETTLE, SETTLE_PERIODS / tuning.WINDOW_CYCLES * max(windows.values()))
    return tuning.Timing(windows, first_settle=settle, band_settle=switch, max_step=step)


def fit_picks(record, n_range=N_RANGE):
    """The search's band for each N, from a Fit's own points at VDD/2."""
    middle = record.vdd / 2
    index = next((i for i, level in enumerate(record.levels) if abs(level - middle) < 1e-9), None)
    if index is None:
        raise FitError("the fit holds no tuning level at VDD/2")

    def at_vmid(band):
        if band in record.tuning:
            return record.tuning[band][index]
        if band in record.vmid_tuning:
            return record.vmid_tuning[band]
        raise FitError(f"band {band} is visited by the search but was not measured")

    return search_picks(at_vmid, n_range)


# ==============================================================================
# Pump currents and hold path
# ==============================================================================
def pump_deck(corner):
    vdd = corner.vdd
    # Each sweep runs down from VDD, because its first operating point solves faster there than at
    # 0 V. The deck at ss and -40 C took 5 s against 11 s, with the same currents to 2 pA.
    sweep = f"dc vforce {vdd} 0 {-vdd / PUMP_STEPS:.6g}"
    hold_sweep = f"dc vforce {vdd} 0 {-vdd / HOLD_STEPS:.6g}"
    lines = _preamble(corner, "pump currents and hold path") + [
        bench.logic_source("en", "en", 1, vdd),
        bench.logic_source("hold", "hold", 0, vdd),
        "vup up 0 0",
        f"vupb upb 0 {vdd}",
        "vdn dn 0 0",
        f"vdnb dnb 0 {vdd}",
        bench.code_sources("icp", 0, 3, vdd),
        f"vforce vctrl 0 {vdd / 2}",
        "xv2i en vctrl vbp vbn ibias iunit vmid vdd 0 orplex_v2i",
        "xcp up upb dn dnb icp2 icp1 icp0 hold ibias iunit vmid vctrl vdd 0 orplex_cp",
        "xw_vctrl vctrl 0 cparasitic c=10f",
        "xw_ibias ibias 0 cparasitic c=10f",
        "xw_iunit iunit 0 cparasitic c=10f",
        "xw_vmid vmid 0 cparasitic c=10f",
        ".control",
    ]

    # each code steered up, then down, with vctrl forced
    for direction, (up, down) in (("up", (1, 0)), ("down", (0, 1))):
        lines += [f"alter vup dc={vdd * up}", f"alter vupb dc={vdd * (1 - up)}",
                  f"alter vdn dc={vdd * down}", f"alter vdnb dc={vdd * (1 - down)}"]
        for code in PUMP_CODES:
            lines += [f"alter vicp{bit} dc={vdd * ((code >> bit) & 1)}" for bit in range(3)]
            lines += [sweep, f"wrdata {direction}{code}.txt i(vforce)"]

    # hold path with both currents parked
    lines += ["alter vup dc=0", f"alter vupb dc={vdd}", "alter vdn dc=0", f"alter vdnb dc={vdd}",
              f"alter vhold dc={vdd}", hold_sweep, "wrdata hold.txt i(vforce)",
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


def rising_sweep(path, vdd, steps):
    """A falling DC sweep of vctrl, read in rising order with its levels put on the VDD/steps grid."""
    sweep, (current,) = spice.read_wrdata(path, 1)
    if sweep.size != steps + 1:
        raise FitError(f"{path}: {sweep.size} points in the sweep, {steps + 1} expected")
    if np.any(np.diff(sweep) >= 0):
        raise FitError(f"{path}: the sweep does not fall from VDD")
    step = vdd / steps
    levels = np.round(sweep[::-1] / step) * step
    if np.max(np.abs(levels - sweep[::-1])) > step / 100:
        raise FitError(f"{path}: sweep points off the VDD/{steps} grid")
    return levels, current[::-1]


def pump_currents(corner, folder):
    spice.run(pump_deck(corner), folder, "pump")
    levels = None
    up, down = {}, {}
    for code in PUMP_CODES:
        for direction, table, sign in (("up", up, 1.0), ("down", down, -1.0)):
            sweep, current = rising_sweep(folder / f"{direction}{code}.txt", corner.vdd, PUMP_STEPS)
            levels = sweep if levels is None else levels
            table[code] = [max(float(value), CURRENT_FLOOR) for value in sign * current]
    check_pump_codes(up, down)
    sweep, current = rising_sweep(folder / "hold.txt", corner.vdd, HOLD_STEPS)
    vmid, resistance = hold_path(sweep, current)
    return [float(level) for level in levels], up, down, vmid, resistance


def check_pump_codes(up, down):
    """The mid-range current must rise with the code in both directions."""
    for name, table in (("up", up), ("down", down)):
        middle = [table[code][len(table[code]) // 2] for code in sorted(table)]
        if not all(value > CURRENT_FLOOR for value in middle) or np.any(np.diff(middle) <= 0):
            raise FitError(f"{name} current does not rise with the code at vmid: {middle}")


def hold_path(vctrl, current, span=HOLD_SPAN):
    """Open-circuit voltage and small-signal resistance of the hold path.

    current flows into vctrl, so it falls through zero where vctrl reaches the hold target.
    """
    vctrl = np.asarray(vctrl, float)
    current = np.asarray(current, float)
    if vctrl.size < 3 or vctrl.shape != current.shape or np.any(np.diff(vctrl) <= 0):
        raise FitError("hold sweep needs three or more increasing points")
    falling = np.nonzero((current[:-1] > 0) & (current[1:] <= 0))[0]
    if falling.size != 1:
        raise FitError(f"hold current crosses zero falling {falling.size} times")
    i = falling[0]
    target = vctrl[i] + current[i] * (vctrl[i + 1] - vctrl[i]) / (current[i] - current[i + 1])
    near = np.abs(vctrl - target) <= span
    if near.sum() < 2:
        raise FitError("too few hold points near the target")
    slope = np.polyfit(vctrl[near], current[near], 1)[0]
    if not slope < 0:
        raise FitError("hold current does not fall with vctrl")
    return float(target), float(-1.0 / slope)


# ==============================================================================
# Loop filter
# ==============================================================================
def filter_deck(corner):
    lines = _preamble(corner, "loop filter impedance") + [
        "vtest vctrl 0 dc 0 ac 1",
        "xlf vctrl 0 orplex_lf",
        ".control",
        f"ac dec 10 {FILTER_START:g} {FILTER_STOP:g}",
        "let yr = -real(i(vtest))",
        "let yi = -imag(i(vtest))",
        "wrdata filter.txt yr yi",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def filter_values(frequency, admittance):
    """R, C1 and C2 of R + C1 in parallel with C2, from the measured admittance.

    Y (1 + s R C1) = s (C1 + C2) + s^2 R C1 C2 is linear in a = R C1, b = C1 + C2, c = R C1 C2,
    so a least-squares solve, each point weighted by 1/|Y|, gives them without a start value.
    """
    frequency = np.asarray(frequency, float)
    admittance = np.asarray(admittance, complex)
    if frequency.size < 4 or frequency.shape != admittance.shape or np.any(np.diff(frequency) <= 0):
        raise FitError("filter fit needs four or more increasing frequencies")
    if not (np.all(np.isfinite(admittance)) and np.all(np.abs(admittance) > 0)):
        raise FitError("filter admittance holds a zero or non-finite value")
    s = 2j * np.pi * frequency
    weight = 1.0 / np.abs(admittance)
    matrix = np.column_stack([-s * admittance, s, s * s]) * weight[:, None]
    target = admittance * weight
    rows = np.vstack([matrix.real, matrix.imag])
    values = np.concatenate([target.real, target.imag])
    scale = np.abs(rows).max(axis=0)
    solution = np.linalg.lstsq(rows / scale, values, rcond=None)[0] / scale
    a, b, c = solution
    if not (a > 0 and b > 0 and c > 0):
        raise FitError(f"filter fit gave a non-physical result: {solution}")
    c2 = c / a
    c1 = b - c2
    if not c1 > 0:
        raise FitError("filter fit gave C1 <= 0")
    r = a / c1
    model = s * c2 + s * c1 / (1 + s * r * c1)
    error = np.max(np.abs(model / admittance - 1))
    if error > 0.05:
        raise FitError(f"filter impedance departs {100 * error:.1f}% from R, C1, C2")
    return float(r), float(c1), float(c2)


def loop_filter(corner, folder):
    spice.run(filter_deck(corner), folder, "filter")
    frequency, (real, imaginary) = spice.read_wrdata(folder / "filter.txt", 2)
    return filter_values(frequency, real + 1j * imaginary)


# ==============================================================================
# Phase-frequency detector
# ==============================================================================
def pfd_schedule(offsets=PFD_OFFSETS, period=PFD_PERIOD, start=PFD_START, warmup=PFD_WARMUP):
    """Reference edge time and fb offset of each cycle, warm-up cycles first at zero offset."""
    return [(start + k * period, offset)
            for k, offset in enumerate([0.0] * warmup + list(offsets))]


def _pwl(name, node, edges, vdd, period):
    points = [(0.0, 0.0)]
    for edge in edges:
        points += [(edge, 0.0), (edge + EDGE, vdd), (edge + period / 2, vdd), (edge + period / 2 + EDGE, 0.0)]
    text = " ".join(f"{time:.5e} {level:g}" for time, level in points)
    return f"{name} {node} 0 PWL({text})"


def pfd_deck(corner, schedule, period=PFD_PERIOD):
    vdd = corner.vdd
    stop = schedule[-1][0] + period
    lines = _preamble(corner, "PFD transfer", cells=True) + [
        f"vdd_clock vdd_clock 0 {vdd}",
        bench.logic_source("en", "en", 1, vdd),
        bench.logic_source("hold", "hold", 0, vdd),
        bench.code_sources("icp", PFD_CODE, 3, vdd),

        # both inputs through kit buffers on their own supply
        _pwl("vref_source", "ref_source", [edge for edge, _ in schedule], vdd, period),
        _pwl("vfb_source", "fb_source", [edge + offset for edge, offset in schedule], vdd, period),
        "xref_buffer ref ref_source vdd_clock 0 sg13g2_buf_2",
        "xfb_buffer fb fb_source vdd_clock 0 sg13g2_buf_2",
        "xw_ref ref 0 cparasitic c=10f",
        "xw_fb fb 0 cparasitic c=10f",

        # PFD into the pump, vctrl forced at mid-window
        "xpfd ref fb up upb dn dnb vdd 0 orplex_pfd",
        "xcp up upb dn dnb icp2 icp1 icp0 hold ibias iunit vmid vctrl vdd 0 orplex_cp",
        "xv2i en vctrl vbp vbn ibias iunit vmid vdd 0 orplex_v2i",
        f"vforce vctrl 0 {vdd / 2}",
        "xw_up up 0 cparasitic c=5f",
        "xw_upb upb 0 cparasitic c=5f",
        "xw_dn dn 0 cparasitic c=5f",
        "xw_dnb dnb 0 cparasitic c=5f",
        "xw_ibias ibias 0 cparasitic c=10f",
        "xw_iunit iunit 0 cparasitic c=10f",
        "xw_vmid vmid 0 cparasitic c=10f",
        f".ic v(xpfd.upn)={vdd} v(xpfd.dnn)={vdd}",
        f".tran {PFD_MAXSTEP:.3g} {stop:.6g} 0 {PFD_MAXSTEP:.3g}",
        ".control",
        "save v(ref) v(fb) v(up) v(dn) i(vforce)",
        "run",
        "wrdata pfd.txt v(ref) v(fb) v(up) v(dn) i(vforce)",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def _pulses(time, values, level, start, stop):
    """High intervals of a logic waveform inside [start, stop); a pulse cut by the window fails."""
    rises = crossings(time, values, level, "rise")
    falls = crossings(time, values, level, "fall")
    rises = rises[(rises >= start) & (rises < stop)]
    falls = falls[(falls >= start) & (falls < stop)]
    if np.interp(start, time, values) >= level or np.interp(stop, time, values) >= level:
        raise FitError(f"pulse crosses the cycle window at {start * 1e9:.3f} or {stop * 1e9:.3f} ns")
    if rises.size != falls.size or np.any(falls <= rises):
        raise FitError(f"unpaired pulse edges between {start * 1e9:.3f} and {stop * 1e9:.3f} ns")
    return list(zip(rises, falls))


def _overlap(first, second):
    return sum(max(0.0, min(a1, b1) - max(a0, b0)) for a0, a1 in first for b0, b1 in second)


def pfd_transfer(time, ref, fb, up, down, level, schedule, period=PFD_PERIOD, warmup=PFD_WARMUP, current=None):
    """Offset at the PFD inputs, net up-minus-down on-time and both-on time of each measured cycle.

    With current (the pump's current into vctrl), a fourth array holds each cycle's net charge.
    """
    offsets, nets, overlaps, charges = [], [], [], []
    rising = [crossings(time, values, level, "rise") for values in (ref, fb)]
    for edge, _ in schedule[warmup:]:
        start, stop = edge - period / 4, edge + 3 * period / 4
        ref_edges = rising[0][(rising[0] >= start) & (rising[0] < edge + period / 4)]
        fb_edges = rising[1][(rising[1] >= start) & (rising[1] < edge + period / 4)]
        if len(ref_edges) != 1 or len(fb_edges) != 1:
            raise FitError(f"cycle at {edge * 1e9:.3f} ns: {len(ref_edges)} ref and {len(fb_edges)} fb edges")
        up_pulses = _pulses(time, up, level, start, stop)
        down_pulses = _pulses(time, down, level, start, stop)
        offsets.append(fb_edges[0] - ref_edges[0])
        nets.append(sum(b - a for a, b in up_pulses) - sum(b - a for a, b in down_pulses))
        overlaps.append(_overlap(up_pulses, down_pulses))
        if current is not None:
            charges.append(cycle_charge(time, current, start, stop))
    order = np.argsort(offsets)
    offsets = np.asarray(offsets)[order]
    if np.any(np.diff(offsets) <= 0):
        raise FitError("two PFD cycles measured the same offset")
    result = (offsets, np.asarray(nets)[order], np.asarray(overlaps)[order])
    if current is not None:
        result += (np.asarray(charges)[order],)
    return result


def cycle_charge(time, current, start, stop):
    """Charge of a current over [start, stop], the window's ends interpolated."""
    time, current = np.asarray(time, float), np.asarray(current, float)
    if time.shape != current.shape or time.size < 2 or np.any(np.diff(time) <= 0):
        raise FitError("current record needs increasing times, one value each")
    if not (np.all(np.isfinite(current)) and time[0] <= start < stop <= time[-1]):
        raise FitError(f"current record does not cover {start * 1e9:.3f} to {stop * 1e9:.3f} ns")
    inside = (time > start) & (time < stop)
    points = np.concatenate(([start], time[inside], [stop]))
    values = np.interp(points, time, current)
    return float(np.sum(0.5 * (values[1:] + values[:-1]) * np.diff(points)))


def pfd_gain(offsets, nets, span=20e-12):
    """Slope of the net on-time against offset through the points within span of zero."""
    offsets = np.asarray(offsets, float)
    near = np.abs(offsets) <= span
    if near.sum() < 3:
        raise FitError("too few PFD points near zero offset")
    return float(np.polyfit(offsets[near], np.asarray(nets, float)[near], 1)[0])


def phase_detector(corner, folder):
    """Offsets, net on-times, reset pulse and the pump's net charge of each cycle (PFD_CODE, vctrl at VDD/2)."""
    schedule = pfd_schedule()
    spice.run(pfd_deck(corner, schedule), folder, "pfd")
    time, (ref, fb, up, down, current) = spice.read_wrdata(folder / "pfd.txt", 5)
    offsets, nets, overlaps, charges = pfd_transfer(time, ref, fb, up, down, corner.vdd / 2, schedule,
                                                    current=current)
    if not np.all(np.diff(nets) > 0):
        raise FitError("PFD net on-time is not monotonic in the offset")
    if not charges[0] < 0 < charges[-1]:
        raise FitError("pump charge does not follow the sign of the offset at the ends")
    reset = float(overlaps[np.argmin(np.abs(offsets))])
    if not reset > 0:
        raise FitError("no both-on reset pulse at zero offset")
    return [float(x) for x in offsets], [float(x) for x in nets], reset, [float(x) for x in charges]


# ==============================================================================
# V2I response
# ==============================================================================
def ring_response(pmos, nmos):
    """The ring's share of the two starving paths, each relative to its own lowest frequency.

    A stage's period is its rise time, set by the PMOS current, plus its fall time, set by the
    NMOS current, so a small change in frequency follows the mean of the two relative changes.
    """
    pmos, nmos = np.asarray(pmos, complex), np.asarray(nmos, complex)
    if pmos.shape != nmos.shape or pmos.size == 0 or not (abs(pmos[0]) > 0 and abs(nmos[0]) > 0):
        raise FitError("starving paths differ in length or have no low-frequency gain")
    return 0.5 * (pmos / pmos[0] + nmos / nmos[0])


def v2i_response(corner, folder, shares=RESPONSE_LEVELS, grid=RESPONSE_FREQUENCIES):
    """(levels, grid, gains, lags) of the V2I as the ring sees it, one row a level."""
    levels = [share * corner.vdd for share in shares]
    frequency, responses = tuning.v2i_response(corner.header, corner.netlist, corner.vdd, levels, folder)
    gains, lags = [], []
    for pmos, nmos in responses:
        gain, lag = tuning.phase_response(frequency, ring_response(pmos, nmos), grid)
        gains.append(gain)
        lags.append(lag)
    return levels, list(grid), gains, lags


# ==============================================================================
# Divider delay
# ==============================================================================
def divider_deck(corner):
    vdd = corner.vdd
    period = 1 / DIVIDER_CLOCK
    stop = DIVIDER_CYCLES * period
    maxstep = period / STEPS_PER_CYCLE
    lines = _preamble(corner, "divider delay", cells=True) + [
        f"vdd_clock vdd_clock 0 {vdd}",
        bench.code_sources("p", bench.N_TARGET - 8, 3, vdd),
        f"vclock clock_source 0 PULSE(0 {vdd} 1n {EDGE:.3g} {EDGE:.3g} {period / 2 - EDGE:.6g} {period:.6g})",
        "xclock_buffer clock clock_source vdd_clock 0 sg13g2_buf_2",
        "xbuf0 clock ph0 vdd 0 orplex_buf",
        "xload_ph0 ph0 0 cap_cmim w=18.26u l=18.26u",
        "xwire_ph0 ph0 0 cparasitic c=10f",
        "xw_ph0 ph0 0 cparasitic c=5f",
        "xdiv ph0 p2 p1 p0 fb vdd 0 orplex_div",
        "xw_fb fb 0 cparasitic c=10f",
        "xfb_load fb_b fb vdd 0 sg13g2_inv_1",
        f".tran {maxstep:.3g} {stop:.6g} 0 {maxstep:.3g}",
        ".control",
        "save v(ph0) v(fb)",
        "run",
        "wrdata divider.txt v(ph0) v(fb)",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def clock_to_output(clock_edges, output_edges, period):
    """Delay from the last clock edge before each output edge, the last output edge's value."""
    clock_edges = np.asarray(clock_edges, float)
    output_edges = np.asarray(output_edges, float)
    if output_edges.size < 2:
        raise FitError(f"{output_edges.size} output edges; two are needed")
    delays = []
    for edge in output_edges[1:]:
        before = clock_edges[clock_edges < edge]
        if before.size == 0:
            raise FitError("no clock edge before an output edge")
        delays.append(edge - before[-1])
    if abs(delays[-1] - delays[0]) > 0.1 * period:
        raise FitError("divider delay differs between output cycles")
    return float(delays[-1])


def divider_delay(corner, folder):
    spice.run(divider_deck(corner), folder, "divider")
    time, (ph0, fb) = spice.read_wrdata(folder / "divider.txt", 2)
    level = corner.vdd / 2
    return clock_to_output(crossings(time, ph0, level, "rise"),
                           crossings(time, fb, level, "rise"), 1 / DIVIDER_CLOCK)


# ==============================================================================
# Bias start-up
# ==============================================================================
def bias_deck(corner, vmid, stop=BIAS_WINDOW, fastest=BIAS_FASTEST):
    vdd = corner.vdd
    maxstep = 1 / (fastest * BIAS_STEPS_PER_CYCLE)
    lines = _preamble(corner, "bias start-up") + [
        f"ven en 0 PWL(0 0 {BIAS_EN:.3g} 0 {BIAS_EN + EDGE:.3g} {vdd})",
        bench.code_sources("band", BIAS_BAND, 3, vdd),
        f"vctrl_source vctrl 0 {vmid:.6g}",
        "xv2i en vctrl vbp vbn ibias iunit vmid vdd 0 orplex_v2i",
        "xring vbp vbn band2 band1 band0 n0 n1 n2 n3 vdd 0 orplex_ring",
        bench.pump_reference_loads(),
        "xw_vbp vbp 0 cparasitic c=10f",
        "xw_vbn vbn 0 cparasitic c=10f",
        "xw_n0 n0 0 cparasitic c=3f",
        "xw_n1 n1 0 cparasitic c=3f",
        "xw_n2 n2 0 cparasitic c=3f",
        "xw_n3 n3 0 cparasitic c=3f",
        tuning.ring_preset("xring", vdd).replace("xring.", ""),
        f".tran {maxstep:.3g} {stop:.6g} 0 {maxstep:.3g}",
        ".control",
        "save v(n0)",
        "run",
        "wrdata bias.txt v(n0)",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def settling_time(edges, start, tolerance=BIAS_TOLERANCE, tail=BIAS_TAIL):
    """Time after start from which every cycle stays within tolerance of the settled frequency.

    The settled frequency is the mean of the window's last share (tail), which must agree with the
    share before it to a fifth of the tolerance, or the window was too short.
    """
    edges = np.asarray(edges, float)
    edges = edges[edges > start]
    if edges.size < 30:
        raise FitError(f"{edges.size} oscillator edges after enable; 30 are needed")
    frequency = 1.0 / np.diff(edges)
    times = edges[1:]
    count = max(3, int(tail * frequency.size))
    final = float(np.mean(frequency[-count:]))
    earlier = float(np.mean(frequency[-2 * count:-count]))
    if abs(earlier / final - 1) > tolerance / 5:
        raise FitError(f"oscillator still settling at the end of the window ({earlier / final - 1:+.2%})")
    outside = np.nonzero(np.abs(frequency / final - 1) > tolerance)[0]
    if outside.size == 0:
        return float(times[0] - start)
    if outside[-1] >= frequency.size - count:
        raise FitError("oscillator leaves the tolerance near the end of the window")
    return float(times[outside[-1]] - start)


def bias_fastest(values):
    """Highest ring frequency the bias run can meet, from band 4's values at vmid (Hz)."""
    values = [value for value in values if value > 0]
    if not values:
        return BIAS_FASTEST
    return min(BIAS_FASTEST, BIAS_HEADROOM * max(values))


def bias_start(corner, vmid, folder, window=BIAS_WINDOW, fastest=BIAS_FASTEST):
    """Bias start-up time; a run too short to see the settled frequency is repeated twice as long."""
    spice.run(bias_deck(corner, vmid, window, fastest), folder, "bias")
    time, (n0,) = spice.read_wrdata(folder / "bias.txt", 1)
    try:
        return settling_time(crossings(time, n0, corner.vdd / 2, "rise"), BIAS_EN + EDGE / 2)
    except FitError:
        if window >= BIAS_LONGEST:
            raise
    return bias_start(corner, vmid, folder, 2 * window, fastest)


def pump_and_bias(corner, folder, fastest=None):
    """Pump currents, then the bias start at the vmid that the pump run found (None for no fastest)."""
    result = pump_currents(corner, folder / "pump")
    if fastest is None:
        return result, None
    return result, bias_start(corner, result[3], folder / "bias", fastest=fastest)


def _at(frequencies, values, frequency):
    return float(np.interp(np.log(frequency), np.log(frequencies), values))


# ==============================================================================
# Whole fit
# ==============================================================================
def block_values(corner, folder, bands=None, log=print, neighbours=0, bias=True, workers=FIT_WORKERS,
                 at_vmid=None, window=False):
    """Every block measurement at the corner, keyed as the model's Fit record.

    After the vmid sweep the two level chains and the block runs are independent, each in its own
    folder, and run on `workers` threads, each driving one ngspice process. bias=False leaves out
    the bias start-up run (about a minute), which a loop started in lock never uses; the record
    then holds None for it. at_vmid ({band: Hz}, every band) stands in for the vmid sweep where the
    caller has run it (fit.vmid_sweep), and bands must then be given. window=True also measures
    every other band at the levels inside the pump's window, so that every pair locking there can
    be judged.
    """
    folder = Path(folder)
    if at_vmid is None:
        at_vmid, picks, bands = vmid_sweep(corner, folder / "tuning", bands, neighbours)
    elif bands is None or set(at_vmid) != set(range(tuning.BANDS)):
        raise FitError("a vmid sweep handed in needs every band and the bands to measure")
    else:
        picks = {}
    others = window_bands(bands, window)
    fastest = bias_fastest([at_vmid.get(BIAS_BAND, 0)]) if bias else None
    jobs = [(pump_and_bias, corner, folder, fastest)]
    jobs += [(level_chain, corner, folder / "tuning", bands, at_vmid, chain, others)
             for chain in level_chains(corner)]
    jobs += [(phase_detector, corner, folder / "pfd"), (divider_delay, corner, folder / "divider"),
             (v2i_response, corner, folder / "pole"), (loop_filter, corner, folder / "filter")]
    (pump_result, start), *results = bench.run_jobs(jobs, workers)
    chains = results[:-4]
    pfd_result, delay, pole_result, filter_result = results[-4:]

    levels, curves, visited = tuning_table(corner, bands, at_vmid, chains)
    points = window_table(corner, others, at_vmid, chains)
    for n, band in picks.items():
        log(f"fit: search picks band {band} for N = {n}")
    for band, curve in curves.items():
        log(f"fit: band {band}: " + ", ".join(f"{value / 1e6:.1f}" for value in curve) + " MHz at "
            + ", ".join(f"{level:.3f}" for level in levels) + " V")
    inside = [level for share, level in zip(LEVELS, levels) if in_window(share)]
    for band, curve in points.items():
        log(f"fit: band {band} over the window: " + ", ".join("-" if value is None else f"{value / 1e6:.1f}"
                                                                for value in curve)
            + " MHz at " + ", ".join(f"{level:.3f}" for level in inside) + " V")

    pump_levels, up, down, vmid, hold_resistance = pump_result
    middle = len(pump_levels) // 2
    log("fit: pump at {:.3f} V, up/down uA by code: {}".format(pump_levels[middle], ", ".join(
        f"{up[code][middle] * 1e6:.2f}/{down[code][middle] * 1e6:.2f}" for code in PUMP_CODES)))
    log(f"fit: hold path {hold_resistance:.0f} Ohm to {vmid:.4f} V")

    r, c1, c2 = filter_result
    log(f"fit: filter R {r / 1e3:.3f} kOhm, C1 {c1 * 1e12:.2f} pF, C2 {c2 * 1e12:.3f} pF (AC fit)")

    pfd_offset, pfd_net, pfd_reset, pfd_charge = pfd_result
    pfd_current = 0.5 * sum(float(np.interp(corner.vdd / 2, pump_levels, side[PFD_CODE])) for side in (up, down))
    log(f"fit: PFD gain {pfd_gain(pfd_offset, pfd_net):.3f} within 20 ps, reset pulse {pfd_reset * 1e12:.1f} ps")
    log("fit: pump charge at -50, -5, 0, +5 and +50 ps: " + ", ".join(
        f"{np.interp(offset, pfd_offset, pfd_charge) * 1e15:+.3f}" for offset in (-50e-12, -5e-12, 0.0, 5e-12, 50e-12))
        + f" fC, code {PFD_CODE} at {pfd_current * 1e6:.2f} uA")

    v2i_levels, v2i_frequency, v2i_gain, v2i_lag = pole_result
    poles = []
    for level, gain, lag in zip(v2i_levels, v2i_gain, v2i_lag):
        poles.append(model.equivalent_pole(model.LAG_MATCH, [_at(v2i_frequency, lag, f) for f in model.LAG_MATCH]))
        log(f"fit: V2I at {level:.3f} V: lag {_at(v2i_frequency, lag, 1e6):.2f}, {_at(v2i_frequency, lag, 2e6):.2f} "
            f"and {_at(v2i_frequency, lag, 3e6):.2f} deg at 1, 2 and 3 MHz, gain {_at(v2i_frequency, gain, 3e6):.3f} "
            f"at 3 MHz, one pole at {poles[-1] / 1e6:.1f} MHz matches 1 to 3 MHz")

    log(f"fit: divider delay {delay * 1e12:.1f} ps (ph0 rise to fb rise)")

    if bias:
        log(f"fit: bias start {start * 1e9:.1f} ns (en to the ring within {100 * BIAS_TOLERANCE:g}%)")
    else:
        start = None
        log("fit: bias start not measured, because this run starts in lock")

    return dict(
        corner=corner.name, vdd=corner.vdd, temp=corner.temp,
        levels=levels, tuning=curves, vmid_tuning=visited, window_tuning=points,
        pump_levels=pump_levels, pump_up=up, pump_down=down,
        r=r, c1=c1, c2=c2,
        pfd_offset=pfd_offset, pfd_net=pfd_net, pfd_reset=pfd_reset,
        pfd_charge=pfd_charge, pfd_current=pfd_current,
        v2i_pole=min(poles), divider_delay=delay,
        v2i_levels=v2i_levels, v2i_frequency=v2i_frequency, v2i_gain=v2i_gain, v2i_lag=v2i_lag,
        hold_resistance=hold_resistance, vmid=vmid, bias_start=start,
        reference=bench.REFERENCE_HZ,
    )


def measure(corner, folder, bands=None, log=print, neighbours=0, bias=True, workers=FIT_WORKERS, at_vmid=None,
            window=False):
    """The model's Fit at this corner, from block runs in their own folders under folder."""
    return model.Fit(**block_values(corner, folder, bands, log, neighbours, bias, workers, at_vmid, window))


# ==============================================================================
# Hand run
# ==============================================================================
def main(arguments=None):
    import argparse
    import os

    parser = argparse.ArgumentParser(description="Measure the model's block fit at one corner.")
    parser.add_argument("corner", choices=sorted(spice.CORNERS))
    parser.add_argument("--temp", type=float, help="temperature in C (default: the corner's own)")
    parser.add_argument("--folder", default=None, help="run folder (default: build/fit/CORNER_TEMP)")
    parser.add_argument("--bands", type=int, nargs="+", help="bands to measure (default: the search's)")
    parser.add_argument("--neighbours", type=int, default=0, help="also measure this many bands each side")
    parser.add_argument("--save", help="write the Fit record as JSON here")
    options = parser.parse_args(arguments)

    temp = options.temp if options.temp is not None else spice.CORNERS[options.corner]["temp"]
    folder = Path(options.folder or bench.ROOT / "build" / "fit" / f"{options.corner}_{temp:g}")
    corner = HandCorner(options.corner, folder, temp)
    before = os.times()
    record = measure(corner, folder, options.bands, neighbours=options.neighbours)
    after = os.times()
    cpu = (after.children_user - before.children_user) + (after.children_system - before.children_system)
    print(f"fit: {corner.label()}, {cpu:.0f} s of ngspice CPU")
    if options.save:
        record.save(options.save)


if __name__ == "__main__":
    main()
