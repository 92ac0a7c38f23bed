# ------------------------------------------------------------------------------
# noise.py  integrated jitter and phase noise estimate at lock
# ------------------------------------------------------------------------------
import csv
import importlib
import math
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import loop as loop_bench  # noqa: E402  (bench/loop.py, the script's own folder)
from orplex import bench, fit, jitter, measure, model, spice  # noqa: E402

SOURCE_MODULES = ("orplex.isf", "orplex.bias_noise")
DATA = "phase_noise.csv"
ESTIMATE = "model estimate from .noise and the ISF, reference noiseless"

# Three fb edges or more in the open-loop power run. The bank's floating plates settle within the first
# fb period, and the power over the second agreed with a 100 ns run's within 0.05% at tt.
POWER_RUN = 55e-9


def log(text):
    print(text, flush=True)


# ==============================================================================
# Steps
# ==============================================================================
def source_modules():
    """The source modules, imported before any simulation; one that cannot be imported fails."""
    modules = []
    for name in SOURCE_MODULES:
        try:
            modules.append(importlib.import_module(name))
        except ImportError as error:
            raise bench.BenchError(f"{name} cannot be imported ({error}), so its noise sources are missing")
        if not callable(getattr(modules[-1], "sources", None)):
            raise bench.BenchError(f"{name} has no sources()")
    return modules


def operating_point(corner):
    """Band, lock vctrl, pump code and block fits at N = 12, as the loop bench's first step."""
    at_vmid = fit.vmid_sweep(corner, corner.folder / "fit" / "tuning", bands=())[0]
    band = loop_bench.pick_band(at_vmid)
    record = fit.measure(corner, corner.folder / "fit", bands=[band], log=log, bias=False, at_vmid=at_vmid)
    record.save(corner.folder / "fit.json")
    point = model.lock_point(record, band, bench.N_TARGET)
    if point is None:
        raise bench.BenchError(f"band {band} does not reach {bench.TARGET_HZ / 1e6:.0f} MHz inside 0..VDD")
    vctrl, slope = point
    code = loop_bench.table_code(band)
    log(f"noise: lock at {vctrl:.4f} V in band {band}, dF/dvctrl {slope / 1e6:.1f} MHz/V "
        f"(Kvco/f {slope / bench.TARGET_HZ:.3f} /V), pump code {code}")
    return dict(band=band, vctrl=vctrl, n=bench.N_TARGET, code=code, record=record, kvco=slope)


def collect(module, corner, point, folder, frequency):
    """The module's source records; anything it raises fails the bench."""
    try:
        records = module.sources(corner, point, folder, frequency.copy(), log=log)
    except Exception as error:  # a source module's failure of any kind is a failed bench
        raise bench.BenchError(f"{module.__name__}.sources failed: {type(error).__name__}: {error}") from error
    if not isinstance(records, list) or not records:
        raise bench.BenchError(f"{module.__name__}.sources returned no source records")
    return records


def supply_power(corner, point):
    """Mean core supply power in W over the last fb period of an open-loop run of the whole core,
    vctrl at the lock level and the reference still."""
    # the loop bench's decks take their pump code from this global
    loop_bench.PUMP_CODE = point["code"]
    folder = corner.folder / "power"
    frequency, _ = loop_bench.pre_run(corner, point["band"], point["vctrl"], point["vctrl"], folder, POWER_RUN)
    time, waves = spice.read_wrdata(folder / "pre.txt", 6)
    feedback = measure.crossings(time, waves[1], corner.vdd / 2, "rise")
    if feedback.size < 3:
        raise measure.MeasurementError(f"power run: {feedback.size} fb edges, 3 needed")
    power = measure.average_power(time, waves[5], corner.vdd, feedback[-2], feedback[-1])
    log(f"noise: open-loop run at {point['vctrl']:.4f} V: {frequency / 1e6:.2f} MHz, core supply "
        f"{power * 1e3:.3f} mW from {feedback[-2] * 1e9:.2f} to {feedback[-1] * 1e9:.2f} ns")
    return power


def loops(point, frequency):
    """The loop with the on-time PFD gain and with the pump charge's gain near zero."""
    record = point["record"]
    scale = jitter.near_lock_scale(record)
    terms = (point["record"], point["band"], point["n"], point["code"])
    result = []
    for label, factor, gain in (("on-time", 1.0, record.pfd_gain()),
                                ("near-lock", scale, record.pfd_gain(charge=True))):
        crossover, margin = jitter.crossover(*terms, scale=factor)
        loop = jitter.loop_at(*terms, point["kvco"], point["vctrl"], frequency, scale=factor, label=label)
        log(f"noise: {label} gain, PFD gain {gain:.3f} near zero: crossover {crossover / 1e6:.3f} MHz, "
            f"phase margin {margin:.1f} deg")
        result.append((loop, crossover))
    return result


def write_data(path, frequency, chosen, free):
    """Closed-loop output phase psd of each source and in sum, and the free-running oscillator."""
    names = chosen.names
    header = ["frequency_hz"] + [f"{name} ({group})" for name, group in zip(names, chosen.groups)]
    header += ["sum", "free running oscillator"]
    columns = [frequency] + [chosen.output[name] for name in names] + [chosen.summed(), free]
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(header)
        for row in zip(*columns):
            writer.writerow([f"{value:.6e}" for value in row])


# ==============================================================================
# Bench
# ==============================================================================
def main():
    modules = source_modules()
    corner = bench.Corner()
    folder = corner.folder

    frequency = jitter.grid()
    error = jitter.grid_check(frequency)
    if abs(error) > jitter.CHECK_TOLERANCE:
        raise bench.BenchError(f"the grid's integral is {error:+.2e} off its closed form")
    log(f"noise: {frequency.size} offsets from {frequency[0]:g} to {frequency[-1]:g} Hz, "
        f"{jitter.POINTS_PER_DECADE} a decade; the trapezoid in ln f from 10 kHz to 25 MHz is {error:+.1e} "
        f"off the closed form of 1/(f^2 + fc^2) at fc = {jitter.CHECK_CORNER / 1e6:g} MHz")

    with loop_bench.Step("operating point"):
        point = operating_point(corner)

    records = []
    with loop_bench.Step("ring sources"):
        records += collect(modules[0], corner, point, folder / "isf", frequency)
    with loop_bench.Step("bias path, pump, filter and PFD sources"):
        records += collect(modules[1], corner, point, folder / "bias_noise", frequency)
    sources = jitter.check_sources(records, frequency)

    with loop_bench.Step("supply power"):
        power = supply_power(corner, point)

    with loop_bench.Step("loop shaping"):
        shaped = loops(point, frequency)
        budgets = [jitter.budget(sources, loop) for loop, _ in shaped]
        chosen = jitter.worse(budgets)
        crossover = shaped[budgets.index(chosen)][1]
        free = jitter.free_running(sources, shaped[0][0])
        write_data(folder / DATA, frequency, chosen, free)

    # shares
    on_time, near_lock = budgets
    log(f"noise: {'source':28s} {'group':7s} {'kind':8s} {'on-time':>9s} {'near-lock':>10s} "
        f"share of the variance, {chosen.loop.label} gain")
    for source in sources:
        name = source["name"]
        log(f"noise: {name:28s} {source['group']:7s} {source['kind']:8s} {on_time.jitter(name) * 1e12:6.3f} ps "
            f"{near_lock.jitter(name) * 1e12:7.3f} ps {chosen.share(name) * 100:6.2f}%")
    for group in jitter.GROUPS:
        log(f"noise: {group + ' in all':28s} {'':7s} {'':8s} {on_time.group_jitter(group) * 1e12:6.3f} ps "
            f"{near_lock.group_jitter(group) * 1e12:7.3f} ps")
    log(f"noise: {'sum':28s} {'':7s} {'':8s} {on_time.jitter() * 1e12:6.3f} ps {near_lock.jitter() * 1e12:7.3f} ps "
        "(variances added, sources taken as uncorrelated)")
    for source in sources:
        figures = ", ".join(f"{key} {value:.4g}" for key, value in source["figures"].items())
        log(f"noise: {source['name']}: {source['note']}" + (f"; {figures}" if figures else ""))

    # figures
    spot = jitter.spot_dbc(frequency, free)
    print(f"jitter_on_time_ps = {on_time.jitter() * 1e12:.3f}   ({ESTIMATE}, on-time gain)")
    print(f"jitter_near_lock_ps = {near_lock.jitter() * 1e12:.3f}   ({ESTIMATE}, near-lock gain)")
    print(f"jitter_ps = {chosen.jitter() * 1e12:.3f}   ({ESTIMATE}, {chosen.loop.label} gain, the larger)")
    print(f"pn_1mhz_dbc = {spot:.2f}   (free-running phase noise at 1 MHz, ring and bias path, {ESTIMATE})")
    print(f"crossover_mhz = {crossover / 1e6:.3f}   ({chosen.loop.label} gain, the one jitter_ps used)")
    print(f"power_mw = {power * 1e3:.3f}   (core supply, open-loop run of the whole core at the lock vctrl, "
          "schematic)")
    print(f"fom_db = {jitter.figure_of_merit(chosen.jitter(), power * 1e3):.2f}   "
          f"(10 log10(jitter^2 power / 1 mW), jitter_ps and power_mw above)")
    log(f"corner: {corner.label()}, band {point['band']}, code {point['code']}; {ESTIMATE}, "
        "block fits and sources from the schematic with estimated wire loads")
    log("cpu: " + ", ".join(f"{name} {seconds:.0f} s" for name, seconds in loop_bench.Step.spent.items())
        + f"; {math.fsum(loop_bench.Step.spent.values()):.0f} s of ngspice CPU in all")


if __name__ == "__main__":
    bench.run("noise", main)
