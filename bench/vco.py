# ------------------------------------------------------------------------------
# vco.py  oscillator tuning bench: range, overlap and gain
# ------------------------------------------------------------------------------
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from orplex import bench, tuning  # noqa: E402

# The window's ends serve every row and vmid the search. The plot target adds the rails.
ROW_LEVELS = (0.25, 0.5, 0.75)
WINDOW = (0.25, 0.75)

# Only the picked bands run at these, VDD/8 either side of vmid, for the slope at lock.
SLOPE_LEVELS = (0.375, 0.625)

# Settling after the held ring's release, by share of VDD. Over the ten corner runs of the
# fixed-window bench, ph0's period stayed within 0.15% of its settled value from 9.9 ns on at
# vmid and above, from 11.4 ns on at 3/8 of VDD and from 14.5 ns on at VDD/4. The rails, run for
# the plot alone, keep their earlier 40 ns (0 V) and 20 ns (VDD).
SETTLE = {0.25: 25e-9, 0.375: 20e-9, 0.5: 15e-9, 0.625: 15e-9, 0.75: 15e-9}
RAIL_SETTLE = {0.0: tuning.FIRST_SETTLE, 1.0: 20e-9}
PLOT_VARIABLE = "ORPLEX_TUNING_PLOT"


def level_timing(share, bands, at_vmid, drops):
    settle = SETTLE[share] if share in SETTLE else RAIL_SETTLE[share]
    ratio = drops[share] / drops[0.5] if share < 0.5 else None
    return tuning.level_timing(share, bands, at_vmid, ratio, settle)


def main():
    start = os.times()
    corner = bench.Corner()
    shares = tuning.LEVELS if os.environ.get(PLOT_VARIABLE) == "1" else ROW_LEVELS
    levels = [share * corner.vdd for share in shares]
    drops = tuning.sum_drops(corner, sorted(set(shares) | set(SLOPE_LEVELS)), corner.folder)

    # vmid first, then every other level in windows sized from it
    vmid = 0.5 * corner.vdd
    floor = tuning.Timing({band: tuning.band_window(band, 0.5) for band in range(tuning.BANDS)},
                          first_settle=SETTLE[0.5])
    at_vmid = tuning.run_bands_counted(corner, vmid, corner.folder / "vmid", timing=floor)
    table = {(band, vmid): value for band, value in at_vmid.items()}

    # the other levels and the slope levels at the search's picks, side by side
    picks = tuning.band_picks({band: table[band, vmid] for band in range(tuning.BANDS)})
    picked = sorted({band for _n, band in picks})
    jobs = []
    for index, (share, level) in enumerate(zip(shares, levels)):
        if share != 0.5:
            timing = level_timing(share, range(tuning.BANDS), at_vmid, drops)
            jobs.append((tuning.run_bands_counted, corner, level, corner.folder / f"bands{index}", range(tuning.BANDS),
                         "bands", timing))
    slope_levels = [share * corner.vdd for share in SLOPE_LEVELS]
    for index, (share, level) in enumerate(zip(SLOPE_LEVELS, slope_levels)):
        timing = level_timing(share, picked, at_vmid, drops)
        jobs.append((tuning.run_bands_counted, corner, level, corner.folder / f"slope{index}", picked, "slope", timing))
    row_levels = [level for share, level in zip(shares, levels) if share != 0.5]
    results = bench.run_jobs(jobs)
    for level, values in zip(row_levels + slope_levels, results):
        table.update({(band, level): value for band, value in values.items()})

    # tuning table for the plots
    with open(corner.folder / "tuning.csv", "w") as out:
        out.write("band," + ",".join(f"{level:.4f}" for level in levels) + "\n")
        for band in range(tuning.BANDS):
            out.write(f"{band}," + ",".join(f"{table[band, level]:.6e}" for level in levels) + "\n")

    for band in range(tuning.BANDS):
        curve = "  ".join(f"{table[band, level] / 1e6:7.1f}" for level in levels)
        print(f"band {band}: {curve} MHz at vctrl {', '.join(f'{level:.3f}' for level in levels)} V")

    # rows
    low, high = WINDOW[0] * corner.vdd, WINDOW[1] * corner.vdd
    overlaps = [tuning.overlap_pct((table[band, low], table[band, high]),
                                   (table[band + 1, low], table[band + 1, high]))
                for band in range(tuning.BANDS - 1)]
    print("overlap: " + "  ".join(f"{band}-{band + 1} {value:.1f}%" for band, value in enumerate(overlaps)))
    print(f"f_lo_mhz = {table[0, low] / 1e6:.2f}")
    print(f"f_hi_mhz = {table[tuning.BANDS - 1, high] / 1e6:.2f}")
    print(f"overlap_pct = {min(overlaps):.2f}")

    # gain at the search's picks
    drops = {share * corner.vdd: drop for share, drop in drops.items()}
    curves = {band: {level: value for (swept, level), value in table.items() if swept == band} for band in picked}
    points = tuning.lock_points(curves, drops, picks)
    for n_divide, band, vctrl, slope in points:
        print(f"lock N {n_divide}: band {band}, vctrl {vctrl:.3f} V, a {slope:.3f}")
    span_band, span = tuning.least_span({band: (table[band, low], table[band, high]) for band in range(tuning.BANDS)})
    print(f"least span over the window: band {span_band}")
    print(f"a_lock = {min(slope for *_rest, slope in points):.3f}")
    print(f"span_min = {span:.3f}")

    used = os.times()
    cpu = sum(getattr(used, key) - getattr(start, key)
              for key in ("user", "system", "children_user", "children_system"))
    print(f"corner: {corner.label()}; schematic with estimated wire loads; {cpu:.0f} s of CPU")


if __name__ == "__main__":
    bench.run("vco", main)
