# ------------------------------------------------------------------------------
# margins.py  latch read and write margins at both rails
# ------------------------------------------------------------------------------
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from orplex import bench, margins  # noqa: E402

BANDS = tuple(range(8))

# delta = a - b runs from -VDD to VDD in 21 points; 0.1 V steps gave RSNM_H 2 mV under
# 0.02 V steps at tt and vctrl = VDD
STEPS = 10


def cpu_seconds():
    times = os.times()
    return times.user + times.system + times.children_user + times.children_system


def rail_run(corner, label, vctrl):
    """Every band's margins of both latches at one vctrl, and the sweeps' agreement."""
    settings = {"vctrl": vctrl, "first_band": BANDS[0], "last_band": BANDS[-1],
                "span": corner.vdd, "step": corner.vdd / STEPS}
    folder = corner.folder / f"vctrl_{label}"
    return margins.run_deck(corner.includes(), settings, folder, corner.vdd, BANDS)


def main():
    corner = bench.Corner()
    rails = (("0", 0.0), ("vdd", corner.vdd))
    results = bench.run_jobs([(rail_run, corner, label, level) for label, level in rails])

    print(f"{'band':>4}  {'vctrl':>6}  {'latch':>5}  {'RSNM_H':>8}  {'RSNM_L':>8}  "
          f"{'WSNM a low':>10}  {'WSNM a high':>11}  (mV)")
    reads, writes = [], []
    for (label, level), (table, agreement) in zip(rails, results):
        for band in BANDS:
            latches = table[band]
            for latch, values in latches.items():
                print(f"{band:>4}  {level:>6.3f}  {latch:>5}  {1e3 * values['rsnm_h']:>8.1f}  "
                      f"{1e3 * values['rsnm_l']:>8.1f}  {1e3 * values['wsnm_low']:>10.1f}  "
                      f"{1e3 * values['wsnm_high']:>11.1f}")
            reads.append((margins.placement_read(latches["A"], latches["B"]), band, level))
            writes.append((margins.least_write(latches["A"], latches["B"]), band, level))
        print(f"sweeps at vctrl {level:.3f} V: rising and falling traces agree within "
              f"{1e6 * agreement:.1f} uV (band {BANDS[0]})")

    read, read_band, read_level = min(reads)
    write, write_band, write_level = min(writes)
    print(f"least read margin the placement needs: band {read_band}, vctrl {read_level:.3f} V")
    print(f"least write margin: band {write_band}, vctrl {write_level:.3f} V")
    print(f"wsnm_mv = {1e3 * write:.1f}")
    print(f"rsnm_mv = {1e3 * read:.1f}")
    print(f"corner: {corner.label()}; schematic with estimated wire loads; DC sweeps; "
          f"CPU {cpu_seconds():.0f} s")


if __name__ == "__main__":
    bench.run("margins", main)
