# ------------------------------------------------------------------------------
# loop.py  closed loop: settling, transistor and model runs
# ------------------------------------------------------------------------------
import argparse
import resource
import sys
import time as clock
from concurrent.futures import ThreadPoolExecutor, wait
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from orplex import bench, fit, measure, model, pump, spice, tuning  # noqa: E402

# ==============================================================================
# Settings
# ==============================================================================
# set from the pump-current table once the band is known
PUMP_CODE = 4

START_OFFSET = 0.020
REFERENCE_LEAD = 1e-9
SETTLING_RUN = 3e-6
SETTLING_STEP = 200e-12
SETTLING_RELTOL = 1e-4
FIRST_EDGE = 5e-9
LAST_CYCLES = 20

PHASE_STEP = 500e-12
HANDOVER_TOLERANCE = 1e-3
TRANSISTOR_CYCLES = 25
PRE_RUN = 45e-9
PRE_WINDOW = 20e-9
PLATE_RUN = 100e-9
RING_NODES = tuple(tuning.PRESET)
TRIMS = 2
TRIM_TOLERANCE = 0.3e6
EARLIEST_EDGE = 5e-9
FIRST_FEEDBACK = 2e-9
FEEDBACK_LEAD = 10e-9
DIVIDER_START = 2
SIGN_THRESHOLD = 20e-12
STEPS_PER_CYCLE = 50

MAP_STEP = 0.01
EDGE_TIME = 100e-12
C1_NODE = "zero"

PERIOD = 1 / bench.REFERENCE_HZ
MAX_STEP = 1 / (bench.TARGET_HZ * STEPS_PER_CYCLE)


# ==============================================================================
# Progress and CPU time
# ==============================================================================
def cpu_time(who):
    usage = resource.getrusage(who)
    return usage.ru_utime + usage.ru_stime


class Step:
    """Prints a step's start and its end with the CPU time of its ngspice runs and of Python."""

    spent = {}

    def __init__(self, name):
        self.name = name

    def __enter__(self):
        print(f"[{self.name}] started", flush=True)
        self.cpu = cpu_time(resource.RUSAGE_CHILDREN)
        self.python = cpu_time(resource.RUSAGE_SELF)
        self.wall = clock.time()
        return self

    def __exit__(self, kind, value, trace):
        cpu = cpu_time(resource.RUSAGE_CHILDREN) - self.cpu
        python = cpu_time(resource.RUSAGE_SELF) - self.python
        Step.spent[self.name] = Step.spent.get(self.name, 0.0) + cpu
        state = "done" if kind is None else "failed"
        print(f"[{self.name}] {state}: {cpu:.0f} s CPU in ngspice, {python:.1f} s CPU in Python, "
              f"{clock.time() - self.wall:.0f} s wall", flush=True)
        return False


# ==============================================================================
# Step 1: band and tuning curve at this corner
# ==============================================================================
def pick_band(at_vmid):
    """The band that the search rule picks from this corner's tuning at vmid."""
    visited = []

    def count(band):
        visited.append(band)
        return tuning.search_count(at_vmid[band], bench.N_TARGET)

    band = tuning.search_band(count)
    for step, trial in enumerate(dict.fromkeys(visited)):
        print(f"search: step {step + 1}, band {trial} runs {at_vmid[trial] / 1e6:.1f} MHz at vmid, count "
              f"{count(trial)} of {tuning.COUNT_CYCLES}", flush=True)
    print(f"search: band {band}, picked by the search rule (three binary steps from band 4, then the "
          "pair window over the band and its upper neighbour)", flush=True)
    return band


def tuning_curve(corner, band, folder):
    """The band's curve from 0 to VDD, each level in a run of this band alone."""
    levels = [share * corner.vdd for share in tuning.LEVELS]
    values = tuning.run_sweep(corner, [(band, level) for level in levels], folder / "curve", "curve")
    print("tuning: band %d: %s" % (band, ", ".join(
        f"{value / 1e6:.1f} MHz at {level:.3f} V" for level, value in zip(levels, values))), flush=True)
    return np.asarray(levels), np.asarray(values)


def table_code(band):
    """The pump-current table's reset code for the band at N = 12."""
    code, line = pump.table_code(band)
    print(line, flush=True)
    return code


def refine_lock_vctrl(corner, band, curve, folder, steps=2):
    """vctrl at which the band runs at the target, by regula falsi on measured points."""
    points = sorted(zip(*curve))
    estimate = tuning.lock_vctrl(*zip(*points), bench.TARGET_HZ)
    for step in range(steps):
        value = tuning.run_sweep(corner, [(band, estimate)], folder / f"refine{step}", "refine")[0]
        print(f"tuning: {value / 1e6:.1f} MHz at {estimate:.4f} V", flush=True)
        trial = sorted(points + [(estimate, value)])
        try:
            estimate = tuning.lock_vctrl(*zip(*trial), bench.TARGET_HZ)
        except measure.MeasurementError:
            # run-to-run spread larger than the step: keep the last estimate
            break
        points = trial
    return estimate


def bias_map(corner, band, folder):
    """vbp against vctrl at DC, the V2I loaded by the ring's gates."""
    vdd = corner.vdd
    lines = [
        "* orplex V2I static map",
        corner.includes(),
        f"vdd vdd 0 {vdd}",
        bench.logic_source("en", "en", 1, vdd),
        bench.code_sources("band", band, 3, vdd),
        "vctrl_source vctrl 0 0",
        "xv2i en vctrl vbp vbn ibias iunit vmid vdd 0 orplex_v2i",
        ring_load(),
        bench.pump_reference_loads(),
        f".dc vctrl_source 0 {vdd:.6g} {MAP_STEP:.6g}",
        ".control",
        "run",
        "wrdata map.txt v(vbp)",
        ".endc",
        ".end",
    ]
    spice.run("\n".join(lines) + "\n", folder, "map")
    levels, (vbp,) = spice.read_wrdata(folder / "map.txt", 1)
    if np.any(np.diff(vbp) >= 0):
        raise measure.MeasurementError("vbp does not fall steadily with vctrl")
    return levels, vbp


def ring_load():
    """The ring with its four nodes tied together, so it loads vbp and vbn but cannot oscillate."""
    return "xring_load vbp vbn band2 band1 band0 ring ring ring ring vdd 0 orplex_ring"


# ==============================================================================
# Step 2: settling run
# ==============================================================================
class Oscillator:
    """Behavioural oscillator: the measured curve, read through the V2I's static vbp."""

    def __init__(self, levels, frequencies, map_levels, map_vbp):
        self.levels = np.asarray(levels, float)
        self.frequencies = np.asarray(frequencies, float)
        self.map_levels = np.asarray(map_levels, float)
        self.map_vbp = np.asarray(map_vbp, float)

    def vbp(self, vctrl):
        return float(np.interp(vctrl, self.map_levels, self.map_vbp))

    def table(self):
        """(vbp, frequency) pairs in increasing vbp for the deck's pwl()."""
        points = sorted((self.vbp(level), value) for level, value in zip(self.levels, self.frequencies))
        kept = [points[0]]
        for vbp, value in points[1:]:
            if vbp - kept[-1][0] > 1e-4:
                kept.append((vbp, value))
        return kept

    def frequency(self, vctrl):
        vbp, values = zip(*self.table())
        return float(np.interp(self.vbp(vctrl), vbp, values))

    def lock_vctrl(self, target):
        grid = self.map_levels
        values = np.array([self.frequency(level) for level in grid])
        if not values.min() <= target <= values.max():
            raise measure.MeasurementError(f"the behavioural oscillator never reaches {target / 1e6:.0f} MHz")
        index = int(np.nonzero(values >= target)[0][0])
        if index == 0:
            return float(grid[0])
        low, high = grid[index - 1], grid[index]
        for _ in range(40):
            middle = 0.5 * (low + high)
            if self.frequency(middle) < target:
                low = middle
            else:
                high = middle
        return 0.5 * (low + high)


def settling_deck(corner, band, oscillator, vctrl_start, stop, step=SETTLING_STEP):
    vdd = corner.vdd
    f0 = bench.TARGET_HZ
    n = bench.N_TARGET
    table = ", ".join(f"{vbp:.6g},{value - f0:.6g}" for vbp, value in oscillator.table())
    excess = -(oscillator.frequency(vctrl_start) - f0) * FIRST_EDGE
    width = 2 * np.pi * f0 / n * EDGE_TIME / (2 * np.log(3))
    lines = [
        "* orplex settling run",
        corner.includes(),
        f".include {spice.stdcell_netlist()}",
        # At the default reltol the truncation-error control let the fb edge go by in one 200 ps step,
        # also with a capacitor across the edge, and the phase error scattered by up to 10 ps in lock.
        # reltol 1e-4 resolves the edge in steps of 10 to 60 ps.
        f".option method=trap reltol={SETTLING_RELTOL:g}",
        f"vdd vdd 0 {vdd}",
        f"vdd_reference vdd_reference 0 {vdd}",
        f"vdd_feedback vdd_feedback 0 {vdd}",
        bench.logic_source("en", "en", 1, vdd),
        bench.logic_source("hold", "hold", 0, vdd),
        bench.code_sources("band", band, 3, vdd),
        bench.code_sources("icp", PUMP_CODE, 3, vdd),
        reference_source(vdd, FIRST_EDGE - REFERENCE_LEAD, "ref_source"),
        "xref_buffer ref ref_source vdd_reference 0 sg13g2_buf_2",
        "xw_ref ref 0 cparasitic c=10f",

        # transistor PFD, pump, filter and V2I
        "xpfd ref fb up upb dn dnb vdd 0 orplex_pfd",
        "xcp up upb dn dnb icp2 icp1 icp0 hold ibias iunit vmid vctrl vdd 0 orplex_cp",
        "xlf vctrl 0 orplex_lf",
        "xv2i en vctrl vbp vbn ibias iunit vmid vdd 0 orplex_v2i",
        ring_load(),
        "xw_up up 0 cparasitic c=5f",
        "xw_upb upb 0 cparasitic c=5f",
        "xw_dn dn 0 cparasitic c=5f",
        "xw_dnb dnb 0 cparasitic c=5f",
        "xw_fb fb 0 cparasitic c=10f",
        "xw_vctrl vctrl 0 cparasitic c=10f",
        "xw_ibias ibias 0 cparasitic c=10f",
        "xw_iunit iunit 0 cparasitic c=10f",
        "xw_vmid vmid 0 cparasitic c=10f",
        "xw_vbp vbp 0 cparasitic c=10f",
        "xw_vbn vbn 0 cparasitic c=10f",

        # behavioural oscillator and divider
        # The capacitor integrates only the departure from 600 MHz, in ph0 cycles, so the
        # time step never works on a phase of thousands of cycles.
        f"bexcess 0 excess I = 1n*pwl(v(vbp), {table})",
        f"cexcess excess 0 1n ic={excess:.6g}",
        "rexcess excess 0 1T",
        f"bfb fb_source 0 V = {vdd / 2:.6g}*(1 + tanh(sin(6.283185307*({f0:.6g}*(time - {FIRST_EDGE:.6g})"
        f" + v(excess))/{n}) / {width:.6g}))",
        "xfb_buffer fb fb_source vdd_feedback 0 sg13g2_buf_2",

        # preset filter and PFD
        f".ic v(vctrl)={vctrl_start:.5f} v(xlf.{C1_NODE})={vctrl_start:.5f} v(excess)={excess:.6g}",
        f".ic v(xpfd.upn)={vdd} v(xpfd.dnn)={vdd}",
        f".tran {step:.3g} {stop:.6g} 0 {step:.3g}",
        ".control",
        f"save v(ref) v(fb) v(vctrl) v(xlf.{C1_NODE})",
        "run",
        f"wrdata settling.txt v(ref) v(fb) v(vctrl) v(xlf.{C1_NODE})",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def reference_source(vdd, first_edge, node):
    """50 MHz reference whose 50% point at the source falls at first_edge."""
    delay = first_edge - EDGE_TIME / 2
    if delay < 0:
        raise measure.MeasurementError(f"reference would start {-delay * 1e9:.2f} ns before time zero")
    return (f"vref_source {node} 0 PULSE(0 {vdd} {delay:.6g} {EDGE_TIME:.3g} {EDGE_TIME:.3g} "
            f"{PERIOD / 2 - EDGE_TIME:.6g} {PERIOD:.6g})")


def phase_record(time, reference, feedback, level):
    reference_edges = measure.crossings(time, reference, level, "rise")
    feedback_edges = measure.crossings(time, feedback, level, "rise")
    return reference_edges, feedback_edges, measure.phase_errors(reference_edges, feedback_edges)


def settling_run(corner, band, oscillator, folder, stop=SETTLING_RUN, log=print):
    lock = oscillator.lock_vctrl(bench.TARGET_HZ)
    vctrl_start = lock + START_OFFSET
    log(f"settling run: behavioural lock at {lock:.4f} V, start at {vctrl_start:.4f} V "
        f"({START_OFFSET * 1e3:.0f} mV above), {oscillator.frequency(vctrl_start) / 1e6:.2f} MHz, "
        f"reference {REFERENCE_LEAD * 1e9:.0f} ns early, pump code {PUMP_CODE}")
    try:
        spice.run(settling_deck(corner, band, oscillator, vctrl_start, stop), folder, "settling")
    except spice.SimulationError:
        # At ff and -40 C ngspice stopped once on "timestep too small" at the 200 ps step; the
        # run is repeated once at half the step, and any other failure stands.
        record = folder / "settling.log"
        if not (record.is_file() and "timestep too small" in record.read_text().lower()):
            raise
        log(f"settling run: stopped on timestep too small, repeated at {SETTLING_STEP / 2 * 1e12:.0f} ps")
        spice.run(settling_deck(corner, band, oscillator, vctrl_start, stop, SETTLING_STEP / 2), folder, "settling")
    time, (ref, fb, vctrl, vc1) = spice.read_wrdata(folder / "settling.txt", 4)
    reference_edges, _, errors = phase_record(time, ref, fb, corner.vdd / 2)
    if reference_edges.size < LAST_CYCLES + 1:
        raise measure.MeasurementError(f"settling run: {reference_edges.size} reference edges")
    worst = measure.worst(errors[-LAST_CYCLES:])
    scatter = measure.scatter(errors[-LAST_CYCLES:])

    # hand-over state, half a cycle after the last reference edge while the pump is idle
    handover = reference_edges[-1] + PERIOD / 2
    if handover > time[-1]:
        handover = reference_edges[-2] + PERIOD / 2
    final_vctrl = float(np.interp(handover, time, vctrl))
    final_c1 = float(np.interp(handover, time, vc1))
    write_csv(folder / "settling.csv", ["time_s", "phase_error_s"], zip(reference_edges, errors))
    log(f"settling run: first error {errors[0] * 1e12:+.1f} ps, worst of the last {LAST_CYCLES} "
        f"{worst * 1e12:+.1f} ps, vctrl {final_vctrl:.4f} V and C1 {final_c1:.4f} V at "
        f"{handover * 1e6:.3f} us")
    return abs(worst), scatter, final_vctrl, final_c1


def write_csv(path, header, rows):
    with open(path, "w") as out:
        out.write(",".join(header) + "\n")
        for row in rows:
            out.write(",".join(f"{value:.6e}" for value in row) + "\n")


# ==============================================================================
# Step 3: transistor run
# ==============================================================================
def core_deck(corner, band, vctrl, vc1, reference_edge, stop, title, data, open_loop=False, presets=None,
              probes=(), guess=None):
    """The whole loop on transistors from a preset state.

    With open_loop the PFD's fb input is held low and no reference edge comes, so the
    pump stays idle and the oscillator runs free. guess ({node: V}) gives nodesets for the
    operating point on every node that no .ic sets.
    """
    vdd = corner.vdd
    lines = [
        f"* orplex {title}",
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
        "xref_buffer ref ref_source vdd_reference 0 sg13g2_buf_2",
        "xw_ref ref 0 cparasitic c=10f",
    ]
    if open_loop:
        lines += [
            "vref_source ref_source 0 0",
            "vfb_held fb_held 0 0",
            "xfb_held_buffer fb_pfd fb_held vdd_reference 0 sg13g2_buf_2",
            "xw_fb_pfd fb_pfd 0 cparasitic c=10f",
            open_core(),
            "xcore ref fb_pfd en hold band2 band1 band0 icp2 icp1 icp0 p2 p1 p0 ph0 ph90 ph180 ph270 fb vctrl"
            " vdd 0 orplex_core_open",
        ]
    else:
        lines += [
            reference_source(vdd, reference_edge, "ref_source"),
            "xcore ref en hold band2 band1 band0 icp2 icp1 icp0 p2 p1 p0 ph0 ph90 ph180 ph270 fb vctrl vdd 0"
            " orplex_core",
        ]
    lines += [
        bench.phase_loads(),
        "xfb_load fb_b fb vdd 0 sg13g2_inv_1",

        # preset filter, ring and PFD
        f".ic v(vctrl)={vctrl:.5f} v(xcore.xlf.{C1_NODE})={vc1:.5f}",
        tuning.ring_preset("xcore.xosc", vdd),
        f".ic v(xcore.xpfd.upn)={vdd} v(xcore.xpfd.dnn)={vdd}",
    ]
    nodes = sorted(presets or {})
    lines += [".ic " + " ".join(f"v({node})={presets[node]:.5f}" for node in nodes[index:index + 6])
              for index in range(0, len(nodes), 6)]
    lines += nodeset_lines(guess or {}, nodes)
    saved = f"v(ref) v(fb) v(ph0) v(vctrl) v(xcore.xlf.{C1_NODE}) i(vdd)" + "".join(
        f" v({node})" for node in probes)
    lines += [
        f".tran {MAX_STEP:.3g} {stop:.6g} 0 {MAX_STEP:.3g}",
        ".control",
        f"save {saved}",

        # Both gmin stepping methods fail on the whole loop and spend about 9 s before source
        # stepping solves it, so they are skipped. The rest is the runner's own setting.
        "optran 1 0 1 1n 10n 0",
        "run",
        f"wrdata {data} {saved}",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def nodeset_lines(guess, presets):
    """.nodeset lines for every guessed node that neither the presets nor the deck's own .ic set."""
    held = set(presets) | {"vctrl", f"xcore.xlf.{C1_NODE}", "xcore.xpfd.upn", "xcore.xpfd.dnn"}
    held |= {f"xcore.xosc.{node}" for node in RING_NODES}
    nodes = sorted(node for node in guess if node not in held)
    return [".nodeset " + " ".join(f"v({node})={guess[node]:.6g}" for node in nodes[index:index + 6])
            for index in range(0, len(nodes), 6)]


def open_core():
    """orplex_core as written, with the PFD's fb input brought out as its own port."""
    text = (spice.ROOT / "spice" / "orplex_core.spice").read_text()
    start = text.find(".subckt orplex_core ")
    end = text.find(".ends orplex_core", start)
    if start < 0 or end < 0:
        raise measure.MeasurementError("orplex_core.spice holds no orplex_core subcircuit")
    body = text[start:end].splitlines()
    body[0] = body[0].replace(".subckt orplex_core ref ", ".subckt orplex_core_open ref fb_pfd ", 1)
    pfd = [index for index, line in enumerate(body) if line.split()[:1] == ["xpfd"]]
    if len(pfd) != 1 or body[pfd[0]].split()[2] != "fb" or "fb_pfd" not in body[0]:
        raise measure.MeasurementError("orplex_core's PFD line is not 'xpfd ref fb ...'")
    words = body[pfd[0]].split()
    words[2] = "fb_pfd"
    body[pfd[0]] = " ".join(words)
    return "\n".join(body) + "\n.ends orplex_core_open"


def initial_solution(text):
    """Node voltages of the initial transient solution that ngspice prints: {node: V}.

    Branch currents are left out. Only the loop's own nodes (under xcore) are kept, because the
    open-loop and closed-loop decks differ in their top-level sources.
    """
    lines = text.splitlines()
    heading = [index for index, line in enumerate(lines) if line.strip() == "Initial Transient Solution"]
    if len(heading) != 1:
        raise measure.MeasurementError(f"{len(heading)} initial transient solutions printed; one is needed")
    voltages = {}
    body = iter(lines[heading[0] + 1:])
    for line in body:
        if line.split()[:2] == ["Node", "Voltage"]:
            break
    else:
        raise measure.MeasurementError("initial transient solution has no node table")
    for line in body:
        words = line.split()
        if not words:
            break
        if set(line.strip()) <= {"-", " "}:
            continue
        if len(words) != 2:
            raise measure.MeasurementError(f"unreadable line in the initial solution: {line.strip()!r}")
        try:
            value = float(words[1])
        except ValueError as error:
            raise measure.MeasurementError(f"unreadable value in the initial solution: {line.strip()!r}") from error
        if not np.isfinite(value):
            raise measure.MeasurementError(f"non-finite value in the initial solution: {line.strip()!r}")
        if words[0].lower().startswith("xcore.") and "#" not in words[0]:
            voltages[words[0].lower()] = value
    if not voltages:
        raise measure.MeasurementError("initial transient solution holds no node of the loop")
    return voltages


def nodesets_from(text, log=print):
    """The free run's initial solution for the later runs' nodesets, or None where it can't be read.

    The nodesets only speed up the operating point, so an unreadable table costs time and nothing else.
    """
    try:
        return initial_solution(text)
    except measure.MeasurementError as error:
        log(f"hand-over: later runs take no nodesets, because the free run's {error}")
        return None


def bank_plates(corner):
    """The ring's MOS-capacitor plates (drain tied to source) and the ring node on each gate."""
    table = tuning.subcircuits(corner.netlist.read_text())
    if "orplex_ring" not in table:
        raise measure.MeasurementError("orplex_ring is not in the netlist")
    ports = table["orplex_ring"][0]
    plates = {words[1]: words[2] for words in table["orplex_ring"][1]
              if len(words) >= 6 and words[1] == words[3] and words[2] in RING_NODES}
    if not plates or any(node not in ports for node in RING_NODES):
        raise measure.MeasurementError("orplex_ring holds no MOS capacitor on its ring nodes")
    return {f"xcore.xosc.xring.{plate}": f"xcore.xosc.{node}" for plate, node in sorted(plates.items())}


def divider_nets(corner):
    """Every net inside the divider, by its name in the loop deck."""
    table = tuning.subcircuits(corner.netlist.read_text())
    return tuning.internal_nets(table, "orplex_div", "xcore.xosc.xdiv")


def settle_plates(corner, band, vctrl, vc1, folder, guess=None, log=print):
    """Free-running transistors that set the state every later run starts from.

    Returns the frequency at the start and over the last 20 ns, a preset for each bank plate and
    each divider net, and the run's operating point for the later runs' nodesets. The state is
    taken at a moment when the ring nodes come nearest their preset levels, one in each ph0 cycle
    of the run's second-last fb period, choosing the one whose next fb edge lies nearest
    FEEDBACK_LEAD ahead. Each plate is moved with its own ring node onto that node's preset level,
    so the charge across the capacitor is kept, and the divider's nets keep their values, so the
    divider goes on counting from where it was.
    """
    plates = bank_plates(corner)
    nodes = [f"xcore.xosc.{node}" for node in RING_NODES]
    divider = divider_nets(corner)
    probes = nodes + list(plates) + divider
    output = spice.run(core_deck(corner, band, vctrl, vc1, None, PLATE_RUN, "open-loop plate settling",
                                 "pre.txt", True, probes=probes, guess=guess), folder, "pre")
    tuning.refuse_fallback(folder / "pre.log")
    time, columns = spice.read_wrdata(folder / "pre.txt", 6 + len(probes))
    level = corner.vdd / 2
    frequency = measure.frequency(time, columns[2], level, PLATE_RUN - 20e-9, time[-1])
    start = measure.frequency(time, columns[2], level, EARLIEST_EDGE, EARLIEST_EDGE + 20e-9)
    clock_edges = measure.crossings(time, columns[2], level, "rise")
    feedback = measure.crossings(time, columns[1], level, "rise")

    # The divider leaves its operating point in no particular state, so its first two intervals
    # are not judged.
    counts = measure.cycle_counts(clock_edges, feedback)[DIVIDER_START:]
    if counts.size < 2 or np.any(counts != bench.N_TARGET):
        raise measure.MeasurementError(f"free run: fb intervals after the first {DIVIDER_START} hold "
                                       f"{sorted(set(counts.tolist()))} ph0 cycles")

    # one moment a ph0 cycle, nearest the preset, over the second-last fb period
    wave = dict(zip(probes, columns[6:]))
    preset = {f"xcore.xosc.{node}": corner.vdd * share for node, share in tuning.PRESET.items()}
    distance = sum((wave[node] - preset[node]) ** 2 for node in nodes)
    fb_period = bench.N_TARGET / frequency
    cycles = clock_edges[(clock_edges >= time[-1] - 2 * fb_period) & (clock_edges < time[-1] - fb_period)]
    best = None
    for edge in cycles:
        inside = np.nonzero((time >= edge) & (time < edge + 1 / frequency))[0]
        if inside.size == 0:
            continue
        moment = int(inside[np.argmin(distance[inside])])
        ahead = feedback[feedback > time[moment]]
        if ahead.size == 0:
            continue
        miss = abs(ahead[0] - time[moment] - FEEDBACK_LEAD)
        if best is None or miss < best[0]:
            best = (miss, moment)
    if best is None:
        raise measure.MeasurementError("free run: no moment with an fb edge after it")
    moment = best[1]
    values = {plate: float(wave[plate][moment] - wave[node][moment] + preset[node])
              for plate, node in plates.items()}
    values.update({net: float(wave[net][moment]) for net in divider})
    return frequency, start, values, nodesets_from(output, log)


def pre_run(corner, band, vctrl, vc1, folder, stop, presets=None, guess=None):
    """Free-running transistors from a preset state: frequency, first fb edge and ph0 edges."""
    spice.run(core_deck(corner, band, vctrl, vc1, None, stop, "open-loop pre-run", "pre.txt", True, presets,
                        guess=guess), folder, "pre")
    tuning.refuse_fallback(folder / "pre.log")
    time, (_ref, fb, ph0, _vctrl, _vc1, _supply) = spice.read_wrdata(folder / "pre.txt", 6)
    level = corner.vdd / 2
    feedback = measure.crossings(time, fb, level, "rise")
    if feedback.size == 0:
        raise measure.MeasurementError(f"pre-run: no fb edge in {stop * 1e9:.0f} ns")
    if feedback[0] < FIRST_FEEDBACK:
        raise measure.MeasurementError(
            f"pre-run: first fb edge at {feedback[0] * 1e9:.2f} ns leaves no room for the reference ahead of it")
    clock_edges = measure.crossings(time, ph0, level, "rise")
    # the plates' preset settles within about 30 ns, so the frequency is read after it
    frequency = measure.frequency(time, ph0, level, stop - PRE_WINDOW, time[-1])
    if feedback.size > 1:
        counts = measure.cycle_counts(clock_edges, feedback[:2])
        if counts[0] != bench.N_TARGET:
            raise measure.MeasurementError(f"pre-run: fb interval holds {counts[0]} ph0 cycles")
    return frequency, float(feedback[0])


def buffer_delay(corner, folder):
    """Input-to-output delay of the kit reference buffer, loaded as in the loop."""
    vdd = corner.vdd
    deck = "\n".join([
        "* orplex reference buffer delay",
        f".include {corner.header}",
        f".include {spice.stdcell_netlist()}",
        f"vdd vdd 0 {vdd}",
        f"vin in 0 PULSE(0 {vdd} 1n {EDGE_TIME:.3g} {EDGE_TIME:.3g} 4.9n 10n)",
        "xbuf out in vdd 0 sg13g2_buf_2",
        "xw out 0 cparasitic c=10f",
        "xpfd_input out_b out vdd 0 sg13g2_inv_1",
        ".tran 1p 5n",
        f".meas tran delay trig v(in) val={vdd / 2} rise=1 targ v(out) val={vdd / 2} rise=1",
        ".end",
    ])
    output = spice.run(deck + "\n", folder, "buffer")
    for line in output.splitlines():
        words = line.split()
        if len(words) >= 3 and words[0] == "delay" and words[1] == "=":
            return float(words[2])
    raise measure.MeasurementError("reference buffer delay was not measured")


def filter_capacitors(corner, folder):
    """C1 and C2 of the filter at this corner, from its admittance at 1 kHz and 100 MHz."""
    lines = [
        "* orplex filter capacitors",
        corner.includes(),
        "iprobe 0 vctrl dc 0 ac 1",
        "xlf vctrl 0 orplex_lf",
        ".control",
        "ac lin 1 1k 1k",
        "let low = 1/v(vctrl)",
        "print real(low) imag(low)",
        "ac lin 1 100meg 100meg",
        "let high = 1/v(vctrl)",
        "print real(high) imag(high)",
        ".endc",
        ".end",
    ]
    output = spice.run("\n".join(lines) + "\n", folder, "filter")
    found = {}
    for line in output.splitlines():
        words = line.replace("(", " ").replace(")", " ").split()
        if len(words) == 4 and words[0] in ("real", "imag") and words[2] == "=":
            found[(words[0], words[1])] = float(words[3])
    try:
        total = measure.capacitance(1e3, found[("imag", "low")])
        c2 = measure.capacitance(100e6, found[("imag", "high")])
    except KeyError as error:
        raise measure.MeasurementError(f"filter admittance not printed: {error}") from error
    if not 0 < c2 < total:
        raise measure.MeasurementError(f"filter capacitances out of order: {total}, {c2}")
    return total - c2, c2


def transistor_run(corner, band, curve, vctrl, vc1, folder, log=print, guess=None):
    levels, values = curve
    target = bench.TARGET_HZ

    # A free run checks the count and sets the bank's plates, and every later run starts from
    # their state. Switched-out plates are now held at a rail, so 100 ns serves where a floating
    # plate once needed 400 ns. Every later run also takes the free run's operating point as
    # nodesets, because from scratch the loop's operating point needs source stepping.
    settled, early, plates, solution = settle_plates(corner, band, vctrl, vc1, folder / "plates", guess, log)
    log(f"hand-over: free run {early / 1e6:.3f} MHz at first and {settled / 1e6:.3f} MHz after "
        f"{PLATE_RUN * 1e9:.0f} ns at vctrl {vctrl:.4f} V and C1 {vc1:.4f} V; plates preset from there")

    # The free run's settled frequency gives the first trim, so the first pre-run is often the
    # last. Up to TRIMS more trims follow, each checked by a pre-run.
    if abs(settled - target) >= TRIM_TOLERANCE:
        gain = measure.secant_gain(levels, values, vctrl, settled, target)
        trim = (target - settled) / gain
        vctrl, vc1 = vctrl + trim, vc1 + trim
        log(f"hand-over: trim 0 by {trim * 1e3:+.2f} mV at {gain / 1e6:.0f} MHz/V from the free run")
    frequency, edge = pre_run(corner, band, vctrl, vc1, folder / "pre0", PRE_RUN, plates, solution)
    log(f"hand-over: pre-run 0 {frequency / 1e6:.3f} MHz at vctrl {vctrl:.4f} V, first fb edge at "
        f"{edge * 1e9:.3f} ns")
    previous = None
    for attempt in range(1, TRIMS + 1):
        if abs(frequency - target) < TRIM_TOLERANCE:
            break
        if previous is None:
            gain = measure.secant_gain(levels, values, vctrl, frequency, target)
        else:
            gain = (frequency - previous[1]) / (vctrl - previous[0])
            if not gain > 0:
                raise measure.MeasurementError("pre-runs give no rising gain to trim with")
        previous = (vctrl, frequency)
        trim = (target - frequency) / gain
        vctrl, vc1 = vctrl + trim, vc1 + trim
        frequency, edge = pre_run(corner, band, vctrl, vc1, folder / f"pre{attempt}", PRE_RUN, plates, solution)
        log(f"hand-over: trim {attempt} by {trim * 1e3:+.2f} mV at {gain / 1e6:.0f} MHz/V, pre-run {attempt} "
            f"{frequency / 1e6:.3f} MHz at vctrl {vctrl:.4f} V, first fb edge at {edge * 1e9:.3f} ns")

    # the reference source leads its PFD input by the kit buffer's delay
    delay = buffer_delay(corner, folder / "buffer")
    reference_edge = edge - PHASE_STEP - delay
    log(f"hand-over: reference source at {reference_edge * 1e9:.3f} ns, {delay * 1e12:.1f} ps ahead of its "
        f"PFD input, so {PHASE_STEP * 1e12:.0f} ps ahead of the fb edge")

    # closed loop from the trimmed state
    stop = reference_edge + (TRANSISTOR_CYCLES - 1) * PERIOD + PERIOD / 2 + 2e-9
    spice.run(core_deck(corner, band, vctrl, vc1, reference_edge, stop, "transistor run",
                        "loop.txt", presets=plates, guess=solution), folder, "loop")
    tuning.refuse_fallback(folder / "loop.log")
    time, (ref, fb, ph0, vctrl_wave, vc1_wave, supply) = spice.read_wrdata(folder / "loop.txt", 6)
    level = corner.vdd / 2
    reference_edges, feedback_edges, errors = phase_record(time, ref, fb, level)
    clock_edges = measure.crossings(time, ph0, level, "rise")
    counts = measure.cycle_counts(clock_edges, feedback_edges)
    count_errors = int(np.count_nonzero(counts != bench.N_TARGET))

    # net pump charge over each reference cycle, from the filter's own nodes
    c1, c2 = filter_capacitors(corner, folder / "filter")
    # The first cycle's window opens at the run's start where the first reference edge comes
    # within half a period of it; the PFD is preset idle, so nothing is pumped before that edge.
    samples = np.concatenate((reference_edges - PERIOD / 2, [reference_edges[-1] + PERIOD / 2]))
    samples[0] = max(samples[0], time[0])
    samples = samples[samples <= time[-1]]
    cycles = min(reference_edges.size, samples.size - 1)
    charges = measure.net_charges(time, [vc1_wave, vctrl_wave], [c1, c2], samples[:cycles + 1])
    sign_errors = measure.sign_errors(errors[:cycles], charges, SIGN_THRESHOLD)

    start = reference_edges[-min(LAST_CYCLES, cycles)]
    power = measure.average_power(time, supply, corner.vdd, start, samples[cycles])
    write_csv(folder / "transistor.csv", ["time_s", "phase_error_s", "charge_c"],
              zip(reference_edges[:cycles], errors[:cycles], charges))
    for index in range(cycles):
        log(f"transistor run: cycle {index + 1:2d} at {reference_edges[index] * 1e9:8.2f} ns, error "
            f"{errors[index] * 1e12:+7.1f} ps, net charge {charges[index] * 1e15:+8.1f} fC")
    try:
        late, early = measure.sign_cycles(errors[:cycles], SIGN_THRESHOLD)
    except measure.MeasurementError as error:
        raise measure.MeasurementError(f"transistor run: {error}") from error
    log(f"transistor run: C1 {c1 * 1e12:.2f} pF, C2 {c2 * 1e12:.3f} pF; {late + early} cycles over "
        f"{SIGN_THRESHOLD * 1e12:.0f} ps judged for sign; {counts.size} fb intervals counted")
    return dict(cycles=cycles, count_errors=count_errors, sign_errors=sign_errors, power=power,
                sign_late=late, sign_early=early, solution=solution,
                errors=errors[:cycles], reference_edges=reference_edges[:cycles],
                feedback_edges=feedback_edges, frequency=frequency, vctrl=vctrl,
                time=time, vctrl_wave=vctrl_wave, vc1_wave=vc1_wave)


# ==============================================================================
# Step 4: model
# ==============================================================================
def block_fits(corner, band, folder, at_vmid):
    """This corner's block fits with the band's tuning curve, or None and the reason."""
    try:
        record = fit.measure(corner, folder, bands=[band], log=lambda text: print(text, flush=True),
                             bias=False, at_vmid=at_vmid)
    except (measure.MeasurementError, spice.SimulationError) as error:
        print(f"model: block fits failed: {error}", flush=True)
        return None, f"the block fits failed ({error})"
    record.save(folder / "fit.json")
    return record, ""


def model_run(record, band, result):
    """The model's phase errors from the transistor run's start."""
    # same start: filter state, fb edge and residual frequency error of the transistor run
    time = result["time"]
    first_feedback = result["feedback_edges"][0]
    frequency = result["frequency"]
    start = first_feedback - record.divider_delay - 0.5 / frequency
    vctrl = float(np.interp(start, time, result["vctrl_wave"]))
    vc1 = float(np.interp(start, time, result["vc1_wave"]))
    loop = model.Loop(record, bench.N_TARGET, band, PUMP_CODE, vctrl, vc1=vc1,
                      phase=bench.N_TARGET - 0.5, time=start)
    loop.scale = frequency / record.frequency(band, result["vctrl"])
    reference = result["reference_edges"]
    feedback = loop.run(reference[-1] + PERIOD / 2, reference)
    print(f"model: started at {start * 1e9:.3f} ns, vctrl {vctrl:.4f} V, C1 {vc1:.4f} V, "
          f"frequency scale {loop.scale:.5f}", flush=True)
    return np.asarray(model.phase_errors(reference, feedback))


# ==============================================================================
# Bench
# ==============================================================================
def split(corner):
    global PUMP_CODE
    folder = corner.folder

    # The block fits' sweep of every band at vmid serves the search as well.
    with Step("step 1, band search"):
        at_vmid = fit.vmid_sweep(corner, folder / "fit" / "tuning", bands=())[0]
        band = pick_band(at_vmid)
        PUMP_CODE = table_code(band)
        levels, vbp = bias_map(corner, band, folder / "map")

    # One tuning curve serves the behavioural oscillator, the trim and the model.
    with Step("step 1, tuning curve and block fits"):
        record, reason = block_fits(corner, band, folder / "fit", at_vmid)
        if record is None:
            curve = tuning_curve(corner, band, folder)
        else:
            curve = (np.asarray(record.levels), np.asarray(record.tuning[band]))
            print("tuning: band %d: %s (block fits)" % (band, ", ".join(
                f"{value / 1e6:.1f} MHz at {level:.3f} V" for level, value in zip(*curve))), flush=True)
        oscillator = Oscillator(*curve, levels, vbp)

    # The transistor run starts from the settling run's state, which is the behavioural lock. It is
    # started there at once beside the settling run and is run again from the settling run's own
    # final vctrl and C1 where those lie more than HANDOVER_TOLERANCE away.
    lock = oscillator.lock_vctrl(bench.TARGET_HZ)
    settling_lines, transistor_lines = [], []
    with Step("steps 2 and 3, settling and transistor runs side by side"):
        with ThreadPoolExecutor(max_workers=2) as pool:
            settling = pool.submit(settling_run, corner, band, oscillator, folder / "settling",
                                   log=settling_lines.append)
            transistor = pool.submit(transistor_run, corner, band, curve, lock, lock, folder / "transistor",
                                     log=transistor_lines.append)
            wait([settling, transistor])
        print("\n".join(settling_lines), flush=True)
        try:
            worst, scatter, vctrl, vc1 = settling.result()
        except Exception:
            print("\n".join(transistor_lines), flush=True)
            raise
        print(f"phase_err_ps = {worst * 1e12:.2f}   (settling run, behavioural oscillator and divider)", flush=True)
        print(f"scatter_ps = {scatter * 1e12:.2f}   (settling run, largest change of the phase error between "
              f"consecutive reference cycles over the last {LAST_CYCLES})", flush=True)
        apart = max(abs(vctrl - lock), abs(vc1 - lock))
        if apart <= HANDOVER_TOLERANCE:
            print(f"hand-over: the settling run ends {apart * 1e3:.2f} mV from the behavioural lock "
                  f"{lock:.4f} V, where the transistor run started", flush=True)
            print("\n".join(transistor_lines), flush=True)
            result = transistor.result()
        else:
            print(f"hand-over: the settling run ends {apart * 1e3:.2f} mV from the behavioural lock "
                  f"{lock:.4f} V, so the transistor run is made again from its vctrl and C1", flush=True)
            # The first run's operating point gives the nodesets where that run got through. Any
            # failure of that run is dropped with it, because the run is made again.
            try:
                guess = transistor.result()["solution"]
            except Exception as error:
                print(f"hand-over: the first transistor run gives no nodesets ({type(error).__name__}: "
                      f"{error})", flush=True)
                guess = None
            result = transistor_run(corner, band, curve, vctrl, vc1, folder / "transistor",
                                    log=lambda text: print(text, flush=True), guess=guess)
    print(f"cycles = {result['cycles']}   (transistor run)")
    print(f"count_errors = {result['count_errors']}   (transistor run)")
    print(f"sign_errors = {result['sign_errors']}   (transistor run)")
    print(f"sign_late_cycles = {result['sign_late']}   (transistor run, cycles with fb late by over "
          f"{SIGN_THRESHOLD * 1e12:.0f} ps, judged for sign)")
    print(f"sign_early_cycles = {result['sign_early']}   (transistor run, cycles with fb early by over "
          f"{SIGN_THRESHOLD * 1e12:.0f} ps, judged for sign)")
    print(f"power_mw = {result['power'] * 1e3:.3f}   (transistor run, last {LAST_CYCLES} cycles)", flush=True)

    model_errors = None
    if record is None:
        print(f"model: model_err_pct not printed, because {reason}")
    else:
        with Step("step 4, model"):
            model_errors = model_run(record, band, result)
    if model_errors is not None:
        for index, (edge, measured, modelled) in enumerate(zip(result["reference_edges"], result["errors"],
                                                                model_errors)):
            print(f"model: cycle {index + 1:2d} at {edge * 1e9:8.2f} ns, transistors {measured * 1e12:+7.1f} ps, "
                  f"model {modelled * 1e12:+7.1f} ps")
        (folder / "model").mkdir(exist_ok=True)
        write_csv(folder / "model" / "model.csv", ["time_s", "phase_error_s"],
                  zip(result["reference_edges"], model_errors))
        share = measure.sequence_difference_pct(result["errors"], model_errors, PHASE_STEP)
        print(f"model_err_pct = {share:.2f}   (model against the transistor run, "
              f"share of the {PHASE_STEP * 1e12:.0f} ps step)", flush=True)

    print(f"corner: {corner.label()}, band {band}; PFD, pump, filter and V2I transistors in every run "
          "(schematic with estimated wire loads)")
    print("cpu: " + ", ".join(f"{name} {seconds:.0f} s" for name, seconds in Step.spent.items()))


def whole(corner, stop):
    """The settling run with every block transistors, as the first loop bench ran it."""
    global PUMP_CODE
    folder = corner.folder

    with Step("step 1, band and tuning curve"):
        band = pick_band(fit.vmid_sweep(corner, folder / "fit" / "tuning", bands=())[0])
        PUMP_CODE = table_code(band)
        curve = tuning_curve(corner, band, folder)
        lock = refine_lock_vctrl(corner, band, curve, folder)
    vctrl = lock + START_OFFSET

    with Step("whole transistor settling run"):
        frequency, edge = pre_run(corner, band, vctrl, vctrl, folder / "pre", PRE_RUN)
        delay = buffer_delay(corner, folder / "buffer")
        reference_edge = edge - REFERENCE_LEAD - delay
        print(f"whole transistor run: lock estimate {lock:.4f} V, start at {vctrl:.4f} V "
              f"({frequency / 1e6:.2f} MHz), first fb edge at {edge * 1e9:.3f} ns, reference "
              f"{REFERENCE_LEAD * 1e9:.0f} ns early, pump code {PUMP_CODE}, stop at {stop * 1e6:.2f} us",
              flush=True)
        spice.run(core_deck(corner, band, vctrl, vctrl, reference_edge, stop, "whole transistor settling run",
                            "loop.txt"), folder / "whole", "loop")
        tuning.refuse_fallback(folder / "whole" / "loop.log")
    time, (ref, fb, _ph0, vctrl_wave, _vc1, supply) = spice.read_wrdata(folder / "whole" / "loop.txt", 6)
    reference_edges, _, errors = phase_record(time, ref, fb, corner.vdd / 2)
    if reference_edges.size < LAST_CYCLES + 1:
        raise measure.MeasurementError(f"whole transistor run: {reference_edges.size} reference edges, "
                                       f"{LAST_CYCLES + 1} needed")
    worst = measure.worst(errors[-LAST_CYCLES:])
    power = measure.average_power(time, supply, corner.vdd, reference_edges[-LAST_CYCLES], time[-1])
    write_csv(folder / "whole" / "whole.csv", ["time_s", "phase_error_s"], zip(reference_edges, errors))
    print(f"whole transistor run: worst of the last {LAST_CYCLES} cycles {worst * 1e12:+.1f} ps, vctrl "
          f"{np.mean(vctrl_wave[time >= reference_edges[-LAST_CYCLES]]):.4f} V over them")
    print(f"phase_err_ps = {abs(worst) * 1e12:.2f}   (whole transistor settling run)")
    print(f"power_mw = {power * 1e3:.3f}   (whole transistor settling run, last {LAST_CYCLES} cycles)")
    print(f"corner: {corner.label()}, band {band}; every block transistors (schematic with estimated wire loads)")
    print("cpu: " + ", ".join(f"{name} {seconds:.0f} s" for name, seconds in Step.spent.items()))


def main():
    parser = argparse.ArgumentParser(description="Closed-loop bench at the corner signoff sets.")
    parser.add_argument("--whole", action="store_true",
                        help="run the settling run with every block transistors instead of the split")
    parser.add_argument("--stop", type=float, default=SETTLING_RUN, help="stop time of --whole, s")
    arguments = parser.parse_args()
    corner = bench.Corner()
    if arguments.whole:
        whole(corner, arguments.stop)
    else:
        split(corner)


if __name__ == "__main__":
    bench.run("loop", main)
