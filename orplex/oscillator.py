# ------------------------------------------------------------------------------
# oscillator.py  loaded oscillator points with run-time windows
# ------------------------------------------------------------------------------
from orplex import bench, measure, spice, tuning

STEPS_PER_CYCLE = 50
SETTLED = 0.01


def point_deck(corner, band, level, stop, maxstep, state, p_code=4):
    """V2I, ring, four buffers into their load and the divider's clock inverter at one band and vctrl."""
    vdd = corner.vdd
    lines = [
        "* orplex oscillator point",
        corner.includes(),
        ".option method=trap",
        f"vdd vdd 0 {vdd}",
        bench.logic_source("en", "en", 1, vdd),
        bench.code_sources("p", p_code, 3, vdd),
        bench.code_sources("band", band, 3, vdd),

        # vctrl through a filter-sized rppd; ibias and iunit into the pump's diodes
        f"vctrl_source vctrl_source 0 {level:.6g}",
        "xrs vctrl_source vctrl 0 rppd w=1u l=40u",
        "xw_vctrl vctrl 0 cparasitic c=10f",
        tuning.sweep_oscillator(),
        tuning.sweep_instance(),
        bench.pump_reference_loads(),
        bench.phase_loads(),
        state,
        f".tran {maxstep:.3g} {stop:.6g} 0 {maxstep:.3g}",
        ".control",
        "save v(ph0)",
        "run",
        "wrdata point.txt v(ph0)",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def frequency(corner, band, level, folder, settle, window, expected_hz, tolerance=SETTLED):
    """Output frequency over [settle, settle + window] from the point's own settled start.

    expected_hz only sets the time step (50 a cycle); the figure is measured. The two halves of
    the window must agree within `tolerance`, or the point is taken as unsettled and fails.
    """
    maxstep = 1 / (STEPS_PER_CYCLE * expected_hz)
    stop = settle + window

    # settled bias and the ring on its cycle, never ngspice's transient fallback
    state = tuning.start_state(corner, level, folder, band)
    spice.run(point_deck(corner, band, level, stop, maxstep, state), folder, "point")
    tuning.refuse_fallback(folder / "point.log")
    time, (ph0,) = spice.read_wrdata(folder / "point.txt", 1)
    return settled_frequency(time, ph0, corner.vdd / 2, settle, stop, tolerance)


def settled_frequency(time, values, level, start, stop, tolerance=SETTLED):
    """Mean frequency over [start, stop], checked against its first and second halves."""
    edges = measure.crossings(time, values, level, "rise")
    edges = edges[(edges >= start) & (edges <= stop)]
    if edges.size < 4:
        raise measure.MeasurementError(f"{edges.size} rising edges in the window; four are needed")
    middle = edges.size // 2
    first = middle / (edges[middle] - edges[0])
    second = (edges.size - 1 - middle) / (edges[-1] - edges[middle])
    if abs(second / first - 1) > tolerance:
        raise measure.MeasurementError(
            f"oscillator not settled: {first / 1e6:.1f} MHz then {second / 1e6:.1f} MHz")
    return (edges.size - 1) / (edges[-1] - edges[0])
