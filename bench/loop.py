# ------------------------------------------------------------------------------
# loop.py  closed loop on transistors: lock, phase error, power
# ------------------------------------------------------------------------------
import sys
import time as clock
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from orplex import bench, measure, spice, tuning  # noqa: E402

RUN = 3e-6
LAST_CYCLES = 20
START_OFFSET = 0.020
REFERENCE_LEAD = 1e-9
PUMP_CODE = 4
STEPS_PER_CYCLE = 50
PRE_RUN = 80e-9
LF_NODE = "zero"


# ==============================================================================
# Oscillator at this corner
# ==============================================================================
def pick_band(corner, folder):
    """The band that the search rule picks from this corner's measured tuning at vmid."""
    counts = {}

    def count(band):
        if band not in counts:
            value = tuning.run_sweep(corner, [(band, corner.vdd / 2)], folder / f"search{band}", "search")[0]
            counts[band] = tuning.search_count(value, bench.N_TARGET)
            print(f"search: band {band} at vmid {value / 1e6:.1f} MHz, count {counts[band]}")
        return counts[band]

    band = tuning.search_band(count)
    print(f"search: band {band} picked by the search rule (binary steps from band 4, "
          "then the nearer of the band and its upper neighbour)")
    return band


def find_lock_vctrl(corner, band, folder, steps=2):
    """vctrl at which the picked band runs at the target, by regula falsi on measured points."""
    levels = [share * corner.vdd for share in tuning.LEVELS]
    values = tuning.run_sweep(corner, [(band, level) for level in levels], folder / "curve", "curve")
    print("tuning: band %d: %s" % (band, ", ".join(
        f"{value / 1e6:.1f} MHz at {level:.3f} V" for level, value in zip(levels, values))))
    points = sorted(zip(levels, values))
    estimate = tuning.lock_vctrl(*zip(*points), bench.TARGET_HZ)
    for step in range(steps):
        value = tuning.run_sweep(corner, [(band, estimate)], folder / f"refine{step}", "refine")[0]
        print(f"tuning: {value / 1e6:.1f} MHz at {estimate:.4f} V")
        trial = sorted(points + [(estimate, value)])
        try:
            estimate = tuning.lock_vctrl(*zip(*trial), bench.TARGET_HZ)
        except measure.MeasurementError:
            # run-to-run spread larger than the step: keep the last estimate
            break
        points = trial
    print(f"tuning: lock vctrl {estimate:.4f} V")
    return estimate


# ==============================================================================
# Loop deck
# ==============================================================================
def loop_deck(corner, band, vctrl_start, reference_delay, stop):
    vdd = corner.vdd
    period = 1 / bench.REFERENCE_HZ
    maxstep = 1 / (bench.TARGET_HZ * STEPS_PER_CYCLE)
    if reference_delay is None:
        reference = "vref_source ref_source 0 0"
    else:
        reference = (f"vref_source ref_source 0 PULSE(0 {vdd} {reference_delay:.6g} 100p 100p "
                     f"{period / 2 - 100e-12:.6g} {period:.6g})")
    lines = [
        "* orplex closed loop on transistors",
        corner.includes(),
        f".include {spice.stdcell_netlist()}",
        ".option method=trap",
        f"vdd vdd 0 {vdd}",
        f"vdd_reference vdd_reference 0 {vdd}",
        bench.logic_source("en", "en", 1, vdd),
        bench.logic_source("hold", "hold", 0, vdd),
        bench.code_sources("band", band, 3, vdd),
        bench.code_sources("icp", PUMP_CODE, 3, vdd),
        bench.code_sources("p", bench.N_TARGET - 8, 3, vdd),

        # reference through a kit buffer on its own supply
        reference,
        "xref_buffer ref ref_source vdd_reference 0 sg13g2_buf_2",
        "xw_ref ref 0 cparasitic c=10f",

        "xcore ref en hold band2 band1 band0 icp2 icp1 icp0 p2 p1 p0 ph0 ph90 ph180 ph270 fb vctrl vdd 0"
        " orplex_core",
        bench.phase_loads(),
        "xfb_load fb_b fb vdd 0 sg13g2_inv_1",

        # preset filter, ring and PFD state
        f".ic v(vctrl)={vctrl_start:.5f} v(xcore.xlf.{LF_NODE})={vctrl_start:.5f}",
        tuning.ring_preset("xcore.xosc", vdd),
        f".ic v(xcore.xpfd.upn)={vdd} v(xcore.xpfd.dnn)={vdd}",
        f".tran {maxstep:.3g} {stop:.6g} 0 {maxstep:.3g}",
        ".control",
        "save v(ref) v(fb) v(vctrl) i(vdd)",
        "run",
        "wrdata loop.txt v(ref) v(fb) v(vctrl) i(vdd)",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def first_feedback_edge(corner, band, vctrl_start, folder):
    """Time of the first fb rising edge with the reference held low."""
    spice.run(loop_deck(corner, band, vctrl_start, None, PRE_RUN), folder, "pre")
    time, (_ref, fb, _vctrl, _supply) = spice.read_wrdata(folder / "loop.txt", 4)
    edges = measure.crossings(time, fb, corner.vdd / 2, "rise")
    edges = edges[edges > 5e-9]
    if edges.size == 0:
        raise measure.MeasurementError(f"no fb edge in the first {PRE_RUN * 1e9:.0f} ns")
    return float(edges[0])


def buffer_delay(corner, folder):
    """Input-to-output delay of the kit reference buffer, loaded as in the loop."""
    deck = "\n".join([
        "* orplex reference buffer delay",
        f".include {corner.header}",
        f".include {spice.stdcell_netlist()}",
        f"vdd vdd 0 {corner.vdd}",
        f"vin in 0 PULSE(0 {corner.vdd} 1n 100p 100p 4.9n 10n)",
        "xbuf out in vdd 0 sg13g2_buf_2",
        "xw out 0 cparasitic c=10f",
        "xpfd_input out_b out vdd 0 sg13g2_inv_1",
        ".tran 1p 5n",
        f".meas tran delay trig v(in) val={corner.vdd / 2} rise=1 targ v(out) val={corner.vdd / 2} rise=1",
        ".end",
    ])
    output = spice.run(deck + "\n", folder, "buffer")
    for line in output.splitlines():
        words = line.split()
        if len(words) >= 3 and words[0] == "delay" and words[1] == "=":
            return float(words[2])
    raise measure.MeasurementError("reference buffer delay was not measured")


# ==============================================================================
# Bench
# ==============================================================================
def main():
    corner = bench.Corner()
    folder = corner.folder
    started = clock.time()

    band = pick_band(corner, folder)
    vctrl_lock = find_lock_vctrl(corner, band, folder)
    vctrl_start = vctrl_lock + START_OFFSET

    # reference 1 ns ahead of the first fb edge at the PFD inputs
    delay = buffer_delay(corner, folder / "buffer")
    first_fb = first_feedback_edge(corner, band, vctrl_start, folder / "pre")
    reference_delay = first_fb - REFERENCE_LEAD - delay
    print(f"start: band {band}, pump code {PUMP_CODE}, vctrl {vctrl_start:.4f} V "
          f"({START_OFFSET * 1e3:.0f} mV above lock), first fb edge {first_fb * 1e9:.3f} ns, "
          f"reference {REFERENCE_LEAD * 1e9:.0f} ns early")

    run_started = clock.time()
    spice.run(loop_deck(corner, band, vctrl_start, reference_delay, RUN), folder, "loop")
    run_seconds = clock.time() - run_started
    time, (ref, fb, vctrl, supply) = spice.read_wrdata(folder / "loop.txt", 4)

    reference_edges = measure.crossings(time, ref, corner.vdd / 2, "rise")
    feedback_edges = measure.crossings(time, fb, corner.vdd / 2, "rise")
    errors = measure.phase_errors(reference_edges, feedback_edges)
    worst = measure.worst_phase_error(reference_edges, feedback_edges, LAST_CYCLES)
    start = reference_edges[-LAST_CYCLES]
    stop = time[-1]
    power = measure.average_power(time, supply, corner.vdd, start, stop)
    locked_vctrl = float(np.mean(vctrl[time >= start]))

    with open(folder / "lock.csv", "w") as out:
        out.write("time_s,phase_error_s\n")
        for edge, error in zip(reference_edges, errors):
            out.write(f"{edge:.6e},{error:.6e}\n")
    with open(folder / "vctrl.csv", "w") as out:
        out.write("time_s,vctrl_v\n")
        for index in range(0, time.size, max(1, time.size // 3000)):
            out.write(f"{time[index]:.6e},{vctrl[index]:.6f}\n")

    print(f"loop: {len(reference_edges)} reference edges, {len(feedback_edges)} fb edges, "
          f"vctrl {locked_vctrl:.4f} V over the last {LAST_CYCLES} cycles")
    print(f"loop: worst phase error {worst * 1e12:+.1f} ps (positive: fb late)")
    print(f"phase_err_ps = {abs(worst) * 1e12:.2f}")
    print(f"power_mw = {power * 1e3:.3f}")
    print(f"corner: {corner.label()}; every block transistors (schematic with estimated wire loads); "
          f"loop run {run_seconds:.0f} s, bench {clock.time() - started:.0f} s")
    print("model_err_pct: not printed, because the loop model is not built yet")


if __name__ == "__main__":
    bench.run("loop", main)
