# ------------------------------------------------------------------------------
# pump.py  locked pump state, control ripple and reference spur
# ------------------------------------------------------------------------------
import math
from pathlib import Path

import numpy as np

from orplex import bench, measure, pump_table, spice

EDGE = 100e-12
FIRST_EDGE = 5e-9

# C2 over C1 from the filter's plates: one of 25.8 um against 25 of 28.7 um
FILTER_RATIO = 25.8 ** 2 / (25 * 28.7 ** 2)


# ==============================================================================
# Measurements
# ==============================================================================
def _window(time, values, frequency, start, periods):
    time, values = measure._waveform(time, values)
    if not (math.isfinite(frequency) and frequency > 0):
        raise measure.MeasurementError("frequency must be positive")
    if periods < 1 or int(periods) != periods:
        raise measure.MeasurementError("a whole number of periods is needed")
    stop = start + periods / frequency
    if start < time[0] or stop > time[-1] * (1 + 1e-12):
        raise measure.MeasurementError("the periods lie outside the waveform")
    return time, values, min(stop, time[-1])


def period_means(time, values, frequency, start, periods):
    """Mean of values over each of `periods` whole periods from start."""
    time, values, _stop = _window(time, values, frequency, start, periods)
    period = 1 / frequency
    means = []
    for index in range(periods):
        first = start + index * period
        grid = np.linspace(first, first + period, 401)
        means.append(float(np.trapezoid(np.interp(grid, time, values), grid)) / period)
    return np.asarray(means)


def fundamental(time, values, frequency, start, periods, points_per_period=400):
    """Amplitude of the component at `frequency`, by Fourier over whole periods from start.

    The straight line through the period means is taken out first, because a residual drift
    over a whole number of periods leaks into the fundamental.
    """
    time, values, stop = _window(time, values, frequency, start, periods)
    grid = np.linspace(start, start + periods / frequency, periods * points_per_period + 1)
    sampled = np.interp(grid, time, values)
    means = period_means(time, values, frequency, start, periods)
    if periods >= 2:
        slope, intercept = np.polyfit(np.arange(periods) + 0.5, means, 1)
        sampled = sampled - (intercept + slope * (grid - start) * frequency)
    phase = 2 * math.pi * frequency * (grid - start)
    span = grid[-1] - grid[0]
    cosine = np.trapezoid(sampled * np.cos(phase), grid) * 2 / span
    sine = np.trapezoid(sampled * np.sin(phase), grid) * 2 / span
    return float(math.hypot(cosine, sine))


def spur_dbc(kvco_hz_per_v, amplitude_v, reference_hz):
    """Narrowband FM sideband of a control tone: 20 log10(Kvco A1 / (2 fref))."""
    for name, value in (("Kvco", kvco_hz_per_v), ("amplitude", amplitude_v), ("reference", reference_hz)):
        if not (math.isfinite(value) and value > 0):
            raise measure.MeasurementError(f"{name} must be positive: {value}")
    beta = kvco_hz_per_v * amplitude_v / reference_hz
    if beta > 0.2:
        raise measure.MeasurementError(f"modulation index {beta:.3f} is outside narrowband FM")
    return 20 * math.log10(beta / 2)


def charge_steps(time, zero, control, ratio, samples):
    """Change of the filter's charge, in volts on C1, between successive sample times.

    The charge C1 v(zero) + C2 v(vctrl) only moves while the pump drives, because the zero
    resistor moves charge between C1 and C2 without changing it. ratio is C2 / C1.
    """
    time, zero = measure._waveform(time, zero)
    _, control = measure._waveform(time, control)
    samples = np.asarray(samples, float)
    if samples.size < 2 or np.any(np.diff(samples) <= 0):
        raise measure.MeasurementError("charge needs two or more increasing sample times")
    if samples[0] < time[0] or samples[-1] > time[-1]:
        raise measure.MeasurementError("sample times lie outside the waveform")
    if not (math.isfinite(ratio) and ratio >= 0):
        raise measure.MeasurementError("capacitor ratio must be zero or positive")
    charge = np.interp(samples, time, zero) + ratio * np.interp(samples, time, control)
    return np.diff(charge)


def gain(levels, frequencies_hz):
    """Slope of frequency against vctrl from two or more points, in Hz/V."""
    levels = np.asarray(levels, float)
    values = np.asarray(frequencies_hz, float)
    if levels.size < 2 or levels.shape != values.shape:
        raise measure.MeasurementError("a gain needs two or more points")
    if not (np.all(np.isfinite(levels)) and np.all(np.isfinite(values))):
        raise measure.MeasurementError("gain points hold a non-finite value")
    if np.ptp(levels) <= 0:
        raise measure.MeasurementError("gain points need distinct levels")
    return float(np.polyfit(levels, values, 1)[0])


def _drift_runs(offsets, drifts):
    """Offsets and drifts as arrays, two or more finite runs of each."""
    offsets = np.asarray(offsets, float)
    drifts = np.asarray(drifts, float)
    if offsets.size < 2 or offsets.shape != drifts.shape:
        raise measure.MeasurementError("a zero needs two or more runs")
    if not (np.all(np.isfinite(offsets)) and np.all(np.isfinite(drifts))):
        raise measure.MeasurementError("runs hold a non-finite value")
    return offsets, drifts


def zero_offset(offsets, drifts):
    """Phase offset at which the drift is zero, by a straight line through two or more runs."""
    offsets, drifts = _drift_runs(offsets, drifts)
    slope, intercept = np.polyfit(offsets, drifts, 1)
    if not slope > 0:
        raise measure.MeasurementError("drift does not rise with the fb delay")
    return float(-intercept / slope)


def bracketed_zero(offsets, drifts):
    """Zero of the drift inside the tightest pair of runs whose drifts change sign.

    The pump's switching charge steps at zero offset, so a line through runs either side of the
    step can put its zero far outside them. The zero is taken on the line between the two runs
    that bracket it, so it always lies between them.
    """
    offsets, drifts = _drift_runs(offsets, drifts)
    order = np.argsort(offsets)
    offsets, drifts = offsets[order], drifts[order]
    if np.any(np.diff(offsets) <= 0):
        raise measure.MeasurementError("runs repeat an offset")
    for index in range(offsets.size - 1):
        low, high = drifts[index], drifts[index + 1]
        if low <= 0 <= high and high > low:
            share = -low / (high - low)
            return float(offsets[index] + share * (offsets[index + 1] - offsets[index]))
    raise measure.MeasurementError("no pair of runs brackets a rising zero of the drift")


# ==============================================================================
# Pump-current table
# ==============================================================================
def table_code(band, n_divide=bench.N_TARGET, path=None):
    """The table's reset code for a band and divide ratio, and a line that names its source."""
    path = pump_table.TABLE if path is None else Path(path)
    codes = pump_table.read_table(path)
    if (band, n_divide - 8) not in codes:
        raise measure.MeasurementError(f"the pump-current table holds no entry for band {band} and N = {n_divide}")
    code = codes[band, n_divide - 8]
    placeholder = "placeholder" in path.read_text().splitlines()[0]
    state = " (the table still holds its placeholder values)" if placeholder else ""
    return code, f"pump: code {code} from the pump-current table's entry for band {band} and N = {n_divide}{state}"


# ==============================================================================
# Deck
# ==============================================================================
def pump_deck(corner, vctrl, delay, cycles, code, maxstep=100e-12):
    """PFD, pump, filter and V2I with ref and fb from kit buffers, fb `delay` after ref.

    vctrl and C1 start at the given level and the PFD idle. The V2I supplies ibias and vmid and
    keeps its input on vctrl.
    """
    vdd = corner.vdd
    period = 1 / bench.REFERENCE_HZ
    high = period / 2 - EDGE
    stop = FIRST_EDGE + abs(delay) + cycles * period
    lines = [
        "* orplex pump and filter in lock",
        corner.includes(),
        f".include {spice.stdcell_netlist()}",
        ".option method=trap",
        f"vdd vdd 0 {vdd}",
        f"vdd_clock vdd_clock 0 {vdd}",
        bench.logic_source("en", "en", 1, vdd),
        bench.logic_source("hold", "hold", 0, vdd),
        bench.code_sources("icp", code, 3, vdd),

        # ref and fb through kit buffers
        f"vref_source ref_source 0 PULSE(0 {vdd} {FIRST_EDGE:.6g} {EDGE:.3g} {EDGE:.3g} {high:.6g} {period:.6g})",
        f"vfb_source fb_source 0 PULSE(0 {vdd} {FIRST_EDGE + delay:.6g} {EDGE:.3g} {EDGE:.3g} {high:.6g} "
        f"{period:.6g})",
        "xref_buffer ref ref_source vdd_clock 0 sg13g2_buf_2",
        "xfb_buffer fb fb_source vdd_clock 0 sg13g2_buf_2",

        "xpfd ref fb up upb dn dnb vdd 0 orplex_pfd",
        "xcp up upb dn dnb icp2 icp1 icp0 hold ibias iunit vmid vctrl vdd 0 orplex_cp",
        "xlf vctrl 0 orplex_lf",
        "xv2i en vctrl vbp vbn ibias iunit vmid vdd 0 orplex_v2i",

        # wire estimates as in the core
        "xw_ref ref 0 cparasitic c=10f",
        "xw_fb fb 0 cparasitic c=10f",
        "xw_up up 0 cparasitic c=5f",
        "xw_upb upb 0 cparasitic c=5f",
        "xw_dn dn 0 cparasitic c=5f",
        "xw_dnb dnb 0 cparasitic c=5f",
        "xw_vctrl vctrl 0 cparasitic c=10f",
        "xw_ibias ibias 0 cparasitic c=10f",
        "xw_iunit iunit 0 cparasitic c=10f",
        "xw_vmid vmid 0 cparasitic c=10f",
        "xw_vbp vbp 0 cparasitic c=10f",
        "xw_vbn vbn 0 cparasitic c=10f",

        f".ic v(vctrl)={vctrl:.5f} v(xlf.zero)={vctrl:.5f} v(xpfd.upn)={vdd} v(xpfd.dnn)={vdd}",
        f".tran {maxstep:.3g} {stop:.6g} 0 {maxstep:.3g}",
        ".control",
        "save v(vctrl) v(xlf.zero) v(ref) v(fb)",
        "run",
        "wrdata pump.txt v(vctrl) v(xlf.zero) v(ref) v(fb)",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def current_deck(corner, level, codes):
    """Pump output current per code with up, then down, held on and vctrl held at `level`.

    The bench's source on vctrl stands for the filter here and measures the current. One DC sweep
    of a case source steps through every code up, then down (case = 8 for down + code), so each
    point starts from the one before rather than from a cold operating point.
    """
    vdd = corner.vdd
    codes = list(codes)
    if not codes or any(not 0 <= code < 8 for code in codes):
        raise measure.MeasurementError(f"pump codes must lie in 0 to 7: {codes}")
    down = "u(v(case) - 7.5)"
    lines = [
        "* orplex pump current per code",
        corner.includes(),
        ".option method=trap",
        f"vdd vdd 0 {vdd}",
        bench.logic_source("en", "en", 1, vdd),
        bench.logic_source("hold", "hold", 0, vdd),

        # case source: code in the low three bits, down in the fourth
        "vcase case 0 0",
        *(f"bicp{bit} icp{bit} 0 v = {vdd:g} * (floor(v(case) / {2 ** bit} + 0.01) "
          f"- 2 * floor(floor(v(case) / {2 ** bit} + 0.01) / 2))" for bit in reversed(range(3))),
        f"bup up 0 v = {vdd:g} * (1 - {down})",
        f"bupb upb 0 v = {vdd:g} * {down}",
        f"bdn dn 0 v = {vdd:g} * {down}",
        f"bdnb dnb 0 v = {vdd:g} * (1 - {down})",

        f"vmeter vctrl 0 {level:.6g}",
        "xcp up upb dn dnb icp2 icp1 icp0 hold ibias iunit vmid vctrl vdd 0 orplex_cp",
        "xv2i en vctrl vbp vbn ibias iunit vmid vdd 0 orplex_v2i",
        "xw_ibias ibias 0 cparasitic c=10f",
        "xw_iunit iunit 0 cparasitic c=10f",
        "xw_vmid vmid 0 cparasitic c=10f",
        "xw_vbp vbp 0 cparasitic c=10f",
        "xw_vbn vbn 0 cparasitic c=10f",
        ".control",
        "dc vcase 0 15 1",
        "let meter = i(vmeter)",
    ]
    for side_index, side in enumerate(("up", "down")):
        for code in codes:
            case = 8 * side_index + code
            lines += [f"let point = meter[{case}]", f"echo current {side} {code} $&point"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def read_currents(output, codes):
    """Up and down currents per code from current_deck's output, in A (both positive when right)."""
    found = {}
    for line in output.splitlines():
        words = line.split()
        if len(words) == 4 and words[0] == "current" and words[1] in ("up", "down"):
            try:
                found[words[1], int(words[2])] = float(words[3])
            except ValueError as error:
                raise measure.MeasurementError(f"unreadable current line: {line}") from error
    currents = {}
    for code in codes:
        for side in ("up", "down"):
            if (side, code) not in found:
                raise measure.MeasurementError(f"no {side} current for code {code}")
        # ngspice counts a source's current from its positive node through it, so the up
        # current that the pump pushes into vctrl reads positive and the down current negative
        currents[code] = (found["up", code], -found["down", code])
    return currents
