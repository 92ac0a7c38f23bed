# ------------------------------------------------------------------------------
# vco.py  oscillator tuning bench: range and band overlap
# ------------------------------------------------------------------------------
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from orplex import bench, tuning  # noqa: E402



def main():
    corner = bench.Corner()
    levels = [share * corner.vdd for share in tuning.LEVELS]
    windows = [(band, level) for band in range(tuning.BANDS) for level in levels]
    values = tuning.run_sweep(corner, windows, corner.folder)
    table = {window: value for window, value in zip(windows, values)}

    # tuning table for the plots
    with open(corner.folder / "tuning.csv", "w") as out:
        out.write("band," + ",".join(f"{level:.4f}" for level in levels) + "\n")
        for band in range(tuning.BANDS):
            out.write(f"{band}," + ",".join(f"{table[band, level]:.6e}" for level in levels) + "\n")

    low, high = levels[1], levels[3]
    for band in range(tuning.BANDS):
        curve = "  ".join(f"{table[band, level] / 1e6:7.1f}" for level in levels)
        print(f"band {band}: {curve} MHz at vctrl {', '.join(f'{level:.3f}' for level in levels)} V")
    overlaps = [tuning.overlap_pct((table[band, low], table[band, high]),
                                   (table[band + 1, low], table[band + 1, high]))
                for band in range(tuning.BANDS - 1)]
    print(f"f_lo_mhz = {table[0, low] / 1e6:.2f}")
    print(f"f_hi_mhz = {table[tuning.BANDS - 1, high] / 1e6:.2f}")
    print(f"overlap_pct = {min(overlaps):.2f}")
    print(f"corner: {corner.label()}; schematic with estimated wire loads")


if __name__ == "__main__":
    bench.run("vco", main)
