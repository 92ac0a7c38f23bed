# ------------------------------------------------------------------------------
# model.py  loop model bench: bandwidth, margin, window, cold lock
# ------------------------------------------------------------------------------
import importlib.util
import os
import sys
import time as clock
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from orplex import bench, fit, model, pump_table  # noqa: E402


def cold_lock_runner():
    """orplex.cosim's cold_lock, or None where the co-simulation is not in the tree."""
    if importlib.util.find_spec("orplex.cosim") is None:
        return None
    from orplex import cosim
    return cosim


def main():
    corner = bench.Corner()
    started = clock.time()
    before = os.times()

    record = fit.measure(corner, corner.folder / "fit", window=True)
    fit_path = corner.folder / "fit.json"
    record.save(fit_path)
    codes = pump_table.read_table()
    picks = fit.fit_picks(record)
    vdd = record.vdd

    # lock window: every (band, N) that the search picks
    windows, missing = [], []
    for n, band in sorted(picks.items()):
        point = model.lock_point(record, band, n)
        if point is None:
            missing.append(f"band {band} does not reach {n * record.reference / 1e6:.0f} MHz "
                           f"inside 0..{vdd:.2f} V at N = {n}")
            print(f"model: N = {n}, band {band}: no lock vctrl inside 0..VDD")
            continue
        window = min(point[0] - vdd / 4, 3 * vdd / 4 - point[0])
        windows.append(window)
        print(f"model: N = {n}, band {band} picked: lock vctrl {point[0]:.4f} V, "
              f"{window * 1e3:.1f} mV inside the window")
    if missing:
        raise bench.BenchError("; ".join(missing))

    # bandwidth and margin: every pair locking inside the window, and the picks
    results = {}
    for (band, n), vctrl in model.judged_pairs(record, picks).items():
        code = codes[band, n - 8]
        results[band, n] = model.open_loop(record, band, n, code)
        crossover, margin = results[band, n]
        kind = "picked" if picks.get(n) == band else "unpicked"
        print(f"model: band {band}, N = {n}, code {code} ({kind}): lock vctrl {vctrl:.4f} V, crossover "
              f"{crossover / 1e6:.3f} MHz, phase margin {margin:.1f} deg")
    worst = model.worst_pairs(results)
    for name, text in (("bw_min", "least crossover"), ("bw_max", "greatest crossover"),
                       ("pm_min", "least phase margin")):
        band, n = worst[name]
        crossover, margin = results[band, n]
        print(f"model: {text} at band {band}, N = {n}, code {codes[band, n - 8]}: "
              f"{crossover / 1e6:.3f} MHz, {margin:.2f} deg")

    if record.pfd_charge:
        print(f"model: within 50 ps of zero the pump's charge stands for a PFD gain of "
              f"{record.pfd_gain(charge=True):.2f} against {record.pfd_gain():.2f} from the on-times; "
              "the edge-by-edge loop delivers the charge, the crossovers below use the on-times")
    print("model: the figures below come from the loop model fitted at this corner "
          "(PFD gain, V2I response, sampling delay and divider delay included); bw and phase margin "
          "over every pair judged above, the window over the picks")
    print(f"pairs_judged = {len(results)}")
    print(f"bw_min_mhz = {results[worst['bw_min']][0] / 1e6:.3f}")
    print(f"bw_max_mhz = {results[worst['bw_max']][0] / 1e6:.3f}")
    print(f"pm_min_deg = {results[worst['pm_min']][1]:.2f}")
    print(f"window_margin_mv = {min(windows) * 1e3:.1f}")

    # cold start with the RTL in the loop
    cosim = cold_lock_runner()
    if cosim is None:
        print("model: lock_us not printed, because the cold-start co-simulation (orplex.cosim) "
              "is not in this tree")
    else:
        times = {}
        for n in sorted(picks):
            try:
                times[n] = cosim.cold_lock(fit_path, n, corner.folder / f"cold_lock_{n}")
            except cosim.CosimError as error:
                raise bench.BenchError(f"cold start at N = {n}: {error}") from error
            print(f"model: cold start at N = {n} locked {times[n] * 1e6:.2f} us after en "
                  "(RTL under cocotb closed around the model)")
        print(f"lock_us = {max(times.values()) * 1e6:.3f}")

    after = os.times()
    cpu = (after.children_user - before.children_user) + (after.children_system - before.children_system)
    print(f"corner: {corner.label()}; block fits from the schematic with estimated wire loads; "
          f"{cpu:.0f} s of simulator CPU, {clock.time() - started:.0f} s wall")


if __name__ == "__main__":
    bench.run("model", main)
