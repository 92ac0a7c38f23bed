# ------------------------------------------------------------------------------
# tuning.py  oscillator sweeps and the band search rule
# ------------------------------------------------------------------------------
import math

import numpy as np

from orplex import bench, measure, spice

SETTLE = 10e-9
WINDOW = 35e-9
BANDS = 8
COUNT_CYCLES = 32

# control levels as shares of VDD: both rails, the window's ends and vmid
LEVELS = (0.0, 0.25, 0.5, 0.75, 1.0)


def sweep_deck(corner, band, level, p_code=4, maxstep=16e-12):
    """Oscillator, buffers and divider at one band and one control voltage."""
    vdd = corner.vdd
    lines = [
        "* orplex oscillator tuning point",
        corner.includes(),
        f".include {spice.stdcell_netlist()}",
        ".option method=trap",
        f"vdd vdd 0 {vdd}",
        bench.logic_source("en", "en", 1, vdd),
        bench.code_sources("p", p_code, 3, vdd),
        bench.code_sources("band", band, 3, vdd),

        # vctrl through a filter-sized rppd; ibias into the pump's 4/2 um diode
        f"vctrl_source vctrl_source 0 {level:.6g}",
        "xrs vctrl_source vctrl 0 rppd w=1u l=40u",
        "xw_vctrl vctrl 0 cparasitic c=10f",
        "xosc en vctrl band2 band1 band0 p2 p1 p0 ph0 ph90 ph180 ph270 fb ibias vmid vdd 0 orplex_osc",
        "xibias ibias ibias 0 0 sg13_lv_nmos w=4u l=2u",
        bench.phase_loads(),
        "xfb_load fb_b fb vdd 0 sg13g2_inv_1",
        ring_preset("xosc", vdd),
        f".tran {maxstep:.3g} {WINDOW:.6g} 0 {maxstep:.3g}",
        ".control",
        "save v(ph0) v(fb)",
        "run",
        "wrdata sweep.txt v(ph0) v(fb)",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def ring_preset(instance, vdd):
    """Ring nodes preset one eighth of a cycle after n0 rises.

    The ring's exactly symmetric operating point is metastable and a noiseless run can sit there,
    so oscillator benches start from a state on the cycle (ring start-up from the symmetric presets
    is the ring bench's job).
    """
    levels = {"n0": vdd, "n1": vdd, "n2": 0, "n3": 0}
    return ".ic " + " ".join(f"v({instance}.{node})={level}" for node, level in levels.items())


def run_sweep(corner, windows, folder, name="sweep"):
    """Output frequency at each (band, vctrl), one run from its own operating point each.

    The V2I settles with a time constant of about 20 ns, so stepping vctrl inside one run left the
    first tens of ns of each window off by up to 10%. A separate run starts every point settled.
    """
    values = []
    for index, window in enumerate(windows):
        run_folder = folder / f"{name}{index}" if len(windows) > 1 else folder
        spice.run(sweep_deck(corner, *window), run_folder, name)
        time, (ph0, _fb) = spice.read_wrdata(run_folder / "sweep.txt", 2)
        values.append(measure.frequency(time, ph0, corner.vdd / 2, SETTLE, WINDOW))
    return values


# ------------------------------------------------------------------------------
# band search rule
# ------------------------------------------------------------------------------
def search_count(frequency, n_divide, reference=bench.REFERENCE_HZ, cycles=COUNT_CYCLES):
    """fb edges counted in `cycles` reference cycles."""
    if not (frequency > 0 and math.isfinite(frequency)):
        raise measure.MeasurementError(f"no frequency to count: {frequency}")
    return int(math.floor(frequency / n_divide / reference * cycles))


def search_band(count, target=COUNT_CYCLES):
    """Three binary steps from band 4, then the nearer of the band and its upper neighbour.

    count(band) gives the fb count of a band at vmid; a higher band runs faster. Only the bands
    that the logic would visit are asked for.
    """
    band = 0
    for bit in (2, 1, 0):
        trial = band | (1 << bit)
        if count(trial) <= target:
            band = trial
    if band < BANDS - 1 and abs(count(band + 1) - target) < abs(count(band) - target):
        band += 1
    return band


def lock_vctrl(levels, frequencies_hz, target):
    """vctrl at which the band reaches target, by interpolation of a monotonic curve."""
    levels = np.asarray(levels, float)
    values = np.asarray(frequencies_hz, float)
    if levels.size < 2 or levels.shape != values.shape or np.any(np.diff(levels) <= 0):
        raise measure.MeasurementError("tuning curve needs two or more increasing levels")
    if np.any(np.diff(values) <= 0):
        raise measure.MeasurementError("tuning curve is not monotonic")
    if not values[0] <= target <= values[-1]:
        raise measure.MeasurementError(
            f"target {target / 1e6:.1f} MHz lies outside {values[0] / 1e6:.1f} to {values[-1] / 1e6:.1f} MHz")
    return float(np.interp(target, values, levels))


def overlap_pct(low_band, high_band):
    """Overlap of two adjacent bands over the window, as a share of the lower band's span.

    Each band is (frequency at VDD/4, frequency at 3VDD/4).
    """
    low_bottom, low_top = low_band
    high_bottom, _ = high_band
    span = low_top - low_bottom
    if not span > 0:
        raise measure.MeasurementError("band has no span over the window")
    return 100.0 * (low_top - high_bottom) / span
