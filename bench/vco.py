# ------------------------------------------------------------------------------
# vco.py  oscillator tuning bench: range and band overlap
# ------------------------------------------------------------------------------
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from orplex import bench, tuning  # noqa: E402

# The window's ends serve every row. The plot target adds the rails and vmid.
ROW_LEVELS = (0.25, 0.75)
PLOT_VARIABLE = "ORPLEX_TUNING_PLOT"


def main():
    start = os.times()
    corner = bench.Corner()
    shares = tuning.LEVELS if os.environ.get(PLOT_VARIABLE) == "1" else ROW_LEVELS
    levels = [share * corner.vdd for share in shares]
    table = tuning.run_levels(corner, levels, corner.folder)

    # tuning table for the plots
    with open(corner.folder / "tuning.csv", "w") as out:
        out.write("band," + ",".join(f"{level:.4f}" for level in levels) + "\n")
        for band in range(tuning.BANDS):
            out.write(f"{band}," + ",".join(f"{table[band, level]:.6e}" for level in levels) + "\n")

    for band in range(tuning.BANDS):
        curve = "  ".join(f"{table[band, level] / 1e6:7.1f}" for level in levels)
        print(f"band {band}: {curve} MHz at vctrl {', '.join(f'{level:.3f}' for level in levels)} V")

    # rows
    low, high = ROW_LEVELS[0] * corner.vdd, ROW_LEVELS[1] * corner.vdd
    overlaps = [tuning.overlap_pct((table[band, low], table[band, high]),
                                   (table[band + 1, low], table[band + 1, high]))
                for band in range(tuning.BANDS - 1)]
    print("overlap: " + "  ".join(f"{band}-{band + 1} {value:.1f}%" for band, value in enumerate(overlaps)))
    print(f"f_lo_mhz = {table[0, low] / 1e6:.2f}")
    print(f"f_hi_mhz = {table[tuning.BANDS - 1, high] / 1e6:.2f}")
    print(f"overlap_pct = {min(overlaps):.2f}")

    used = os.times()
    cpu = sum(getattr(used, key) - getattr(start, key)
              for key in ("user", "system", "children_user", "children_system"))
    print(f"corner: {corner.label()}; schematic with estimated wire loads; {cpu:.0f} s of CPU")


if __name__ == "__main__":
    bench.run("vco", main)
