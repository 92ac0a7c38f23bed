# ------------------------------------------------------------------------------
# tuning.py  oscillator sweeps and the band search rule
# ------------------------------------------------------------------------------
import math
import re
from dataclasses import dataclass

import numpy as np

from orplex import bench, measure, spice

BANDS         = 8
COUNT_CYCLES  = 32

# pair window of the search's last compare: the cycles of each band in one run of the counter,
# halves because the count lags the band by a cycle and a half
PAIR_LOWER    = 34.5
PAIR_UPPER    = 32.5
PAIR_TARGET   = 67

# control levels as shares of VDD: both rails, the window's ends and vmid
LEVELS        = (0.0, 0.25, 0.5, 0.75, 1.0)

# divide ratios of the product's 400 to 600 MHz
N_LOCK        = range(8, 13)

# band sweep timing
STEPS_PER_CYCLE = 50
MAX_STEP      = 1 / (bench.TARGET_HZ * STEPS_PER_CYCLE)
FIRST_SETTLE  = 40e-9
BAND_SETTLE   = 5e-9
BAND_EDGE     = 50e-12
WINDOW_CYCLES = 3.2
SLOW_RETRY    = 2

# Each window holds WINDOW_CYCLES periods of an expected floor: band 0's at each of LEVELS, rising
# by BANK_STEP a band. A band that runs slower leaves under three edges and is measured again
# alone in SLOW_RETRY times longer windows. The ring follows the sum current, which at VDD/4 at
# ss and -40 C is a fifth of its vmid value, so band 0 runs near 54 MHz there.
FLOOR_HZ      = (15e6, 42e6, 230e6, 380e6, 380e6)
BANK_STEP     = 1.05

# Below vmid a band's frequency falls by at most the sum current's ratio to this power. Between
# VDD/4 and vmid the ring gave up to 1.3 at ss and -40 C.
CURRENT_POWER = 1.6

# swing every period must reach, as a share of VDD from each rail
FULL_SWING    = 0.1
RING_SWING    = 0.25

FALLBACK_NOTE = "Transient op started"

# low end of the V2I's sum degeneration, whose drop to VDD gives the sum current
SUM_NODE      = "xosc.xv2i.pi"

# ring state on the cycle, one eighth of a period after n0 rises
PRESET        = {"n0": 1, "n1": 1, "n2": 0, "n3": 0}

# orplex_osc with the divider's clock inverter in place of the divider, for frequency runs
SWEEP_OSCILLATOR = "orplex_osc_sweep"


# ==============================================================================
# Start state
# ==============================================================================
def ring_preset(instance, vdd):
    """.ic line that puts the ring of `instance` (an orplex_osc) on its cycle.

    The ring's exactly symmetric operating point is metastable and a noiseless run can sit there,
    so oscillator benches start from a state on the cycle (ring start-up from the symmetric presets
    is the ring bench's job).
    """
    return ".ic " + " ".join(f"v({instance}.{node})={vdd * level:g}" for node, level in PRESET.items())


def sweep_oscillator():
    """orplex_osc from the top level, renamed, with its divider cut to the clock inverter.

    The clock inverter is the divider's whole load on ph0, and the rest of the divider, over
    40% of the oscillator's devices, only moved the measured frequencies within their own scatter
    (design notes, 9.14). Its dynamic nodes also have no DC solution at some corners, and
    ngspice's fallback (a transient operating point) then drops every .ic.
    """
    text = (spice.ROOT / "spice" / "orplex_core.spice").read_text()
    match = re.search(r"^\.subckt orplex_osc\b.*?^\.ends orplex_osc\b", text, re.MULTILINE | re.DOTALL | re.IGNORECASE)
    if not match:
        raise spice.SimulationError("orplex_osc not found in orplex_core.spice")
    lines = []
    for line in match.group(0).splitlines():
        fields = line.split()
        if fields and fields[-1].lower() == "orplex_div":
            line = " ".join([fields[0], fields[1], "ck", *fields[-3:-1], "orplex_div_clock"])
        lines.append(line)
    if not any(line.endswith("orplex_div_clock") for line in lines):
        raise spice.SimulationError("orplex_osc has no divider to cut")
    body = "\n".join(lines)
    body = re.sub(r"^\.subckt orplex_osc\b", f".subckt {SWEEP_OSCILLATOR}", body, flags=re.IGNORECASE | re.MULTILINE)
    return re.sub(r"^\.ends orplex_osc\b", f".ends {SWEEP_OSCILLATOR}", body, flags=re.IGNORECASE | re.MULTILINE)


def sweep_instance():
    """The sweeps' oscillator at xosc, with a load on fb, which nothing drives without the divider."""
    return "\n".join([
        f"xosc en vctrl band2 band1 band0 p2 p1 p0 ph0 ph90 ph180 ph270 fb ibias iunit vmid vdd 0 {SWEEP_OSCILLATOR}",
        "rfb fb 0 1meg",
    ])


def _control_sources(corner, level):
    vdd = corner.vdd
    return [
        f"vdd vdd 0 {vdd}",
        bench.logic_source("en", "en", 1, vdd),
        bench.code_sources("p", 4, 3, vdd),

        # vctrl through a filter-sized rppd
        f"vctrl_source vctrl_source 0 {level:.6g}",
        "xrs vctrl_source vctrl 0 rppd w=1u l=40u",
        "xw_vctrl vctrl 0 cparasitic c=10f",
        bench.pump_reference_loads(),
        bench.phase_loads(),
    ]


def bias_deck(corner, level, band=0, analysis=("op", "print all")):
    """DC solution of the oscillator with its ring held in the preset state."""
    vdd = corner.vdd
    lines = [
        "* orplex oscillator start state",
        corner.includes(),
        sweep_oscillator(),
        *_control_sources(corner, level),
        bench.code_sources("band", band, 3, vdd),
        sweep_instance(),

        # ring held on its cycle
        *(f"vhold_{node} xosc.{node} 0 {vdd * level_share:g}" for node, level_share in PRESET.items()),
        ".control",
        *analysis,
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def parse_operating_point(text):
    """Node voltages from ngspice's 'print all' after an op: {node: volts}.

    Branch currents and the models' internal nodes are left out, since .ic and .nodeset reach
    neither.
    """
    voltages = {}
    for line in text.splitlines():
        match = re.fullmatch(r"\s*([A-Za-z0-9_.]+)\s*=\s*([-+0-9.eE]+)\s*", line)
        if match:
            voltages[match.group(1).lower()] = float(match.group(2))
    if not voltages:
        raise measure.MeasurementError("operating point printed no node voltage")
    return voltages


def sum_drops(corner, shares, folder, grid=16):
    """Drop across the V2I's sum degeneration at each share of VDD: {share: V}.

    The drop scales with the sum current, which sets the ring's current. One DC sweep of the held
    oscillator in VDD/grid steps gives every share, and each share must lie on that grid.
    """
    step = corner.vdd / grid
    top = max(shares) * corner.vdd
    analysis = (f"dc vctrl_source 0 {top + step:.6g} {step:.6g}", f"wrdata sum.txt v({SUM_NODE})")
    spice.run(bias_deck(corner, 0.0, analysis=analysis), folder, "sum")
    sweep, (node,) = spice.read_wrdata(folder / "sum.txt", 1)
    drops = {}
    for share in shares:
        index = np.nonzero(np.abs(sweep - share * corner.vdd) < step / 100)[0]
        if index.size != 1:
            raise measure.MeasurementError(f"no sum-current point at {share:g} of VDD")
        drops[share] = corner.vdd - float(node[index[0]])
    if not all(drop > 0 for drop in drops.values()):
        raise measure.MeasurementError(f"sum degeneration carries no current: {drops}")
    return drops


def refuse_fallback(log):
    """Fail a run whose operating point came from ngspice's transient fallback, which drops .ic."""
    if FALLBACK_NOTE in log.read_text():
        raise measure.MeasurementError(f"{log}: operating point fell back to a transient run")


def subcircuits(text):
    """{name: (ports, instances)} of a netlist; each instance is its words without parameters."""
    lines = []
    for raw in text.splitlines():
        line = raw.split(";")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    table, current = {}, None
    for line in lines:
        words = [word for word in line.lower().split() if "=" not in word]
        if words[0] == ".subckt":
            current = words[1]
            table[current] = (words[2:], [])
        elif words[0] == ".ends":
            current = None
        elif current and words[0].startswith("x") and len(words) > 2:
            table[current][1].append(words)
    return table


def internal_nets(table, cell, path):
    """Hierarchical names of every net inside `cell`, instantiated at `path`."""
    if cell not in table:
        raise measure.MeasurementError(f"{cell} is not in the netlist")
    ports, instances = table[cell]
    names = set()
    for words in instances:
        instance, nodes, child = words[0], words[1:-1], words[-1]
        names |= {f"{path}.{node}" for node in nodes if node not in ports and node != "0"}
        if child in table:
            names |= set(internal_nets(table, child, f"{path}.{instance}"))
    return sorted(names)


def start_state(corner, level, folder, band=0, instance="xosc"):
    """.ic and .nodeset lines that start the sweeps' oscillator at `instance` settled at vctrl = level.

    The bias comes from a DC solution of the same oscillator, given as nodesets, with the ring
    held in its preset state.
    """
    output = spice.run(bias_deck(corner, level, band), folder, "bias")
    refuse_fallback(folder / "bias.log")
    voltages = parse_operating_point(output)
    ring = [f"xosc.{node}" for node in PRESET]
    if not all(node in voltages for node in ring + ["xosc.vbn", "xosc.vbp"]):
        raise measure.MeasurementError("operating point lacks the ring or bias nodes")
    driven = {"vdd", "en", "fb", "vctrl_source", "p2", "p1", "p0", "band2", "band1", "band0"}
    nodesets = []
    for node, value in sorted(voltages.items()):
        if node in driven or node in ring:
            continue
        if node.startswith("xosc."):
            node = f"{instance}.{node[len('xosc.'):]}"
        nodesets.append(f"v({node})={value:.6g}")
    lines = [ring_preset(instance, corner.vdd)]
    lines += [".nodeset " + " ".join(nodesets[index:index + 8]) for index in range(0, len(nodesets), 8)]
    return "\n".join(lines)


# ==============================================================================
# Band sweep at one control level
# ==============================================================================
class FewEdges(measure.MeasurementError):
    pass


@dataclass(frozen=True)
class Timing:
    """Settling, time step and each band's window ({band: s}) of a run that knows its bands' frequencies."""

    windows: dict
    first_settle: float = FIRST_SETTLE
    band_settle: float = BAND_SETTLE
    max_step: float = MAX_STEP


def band_window(band, share):
    """Measurement window of a band at vctrl = share * VDD."""
    floor = float(np.interp(share, LEVELS, FLOOR_HZ)) * BANK_STEP ** band
    return WINDOW_CYCLES / floor


def level_timing(share, bands, at_vmid, ratio=None, settle=FIRST_SETTLE):
    """Timing of one level's run, each band's window sized from its frequency at vmid.

    Above vmid a band runs at least as fast as at vmid. Below, its frequency is taken to fall no
    further than the sum current's ratio to vmid raised to CURRENT_POWER, and the time step is
    50 a cycle of the fastest band at vmid.
    """
    if not all(at_vmid.get(band, 0) > 0 for band in bands):
        raise measure.MeasurementError(f"no frequency at vmid for some of bands {list(bands)}")
    scale = 1.0
    step = MAX_STEP
    if share < 0.5:
        if not (ratio is not None and 0 < ratio <= 1):
            raise measure.MeasurementError(f"no sum-current ratio below vmid: {ratio}")
        scale = ratio ** CURRENT_POWER
        step = max(step, 1 / (STEPS_PER_CYCLE * max(at_vmid[band] for band in bands)))
    windows = {band: WINDOW_CYCLES / (scale * at_vmid[band]) for band in bands}
    return Timing(windows, first_settle=settle, max_step=step)


def band_schedule(bands, share, scale=1.0, timing=None):
    """(band, start, stop) of each band's measurement window, in run order.

    timing replaces the floor's windows and the settling times where it is given. The first band
    waits longer, because the bias moves once the held ring starts to swing.
    """
    first, later = (FIRST_SETTLE, BAND_SETTLE) if timing is None else (timing.first_settle, timing.band_settle)
    schedule, time = [], 0.0
    for index, band in enumerate(bands):
        window = (band_window(band, share) if timing is None else timing.windows[band]) * scale
        begin = time + (first if index == 0 else later)
        schedule.append((band, begin, begin + window))
        time = begin + window
    return schedule


def band_sources(schedule, vdd, edge=BAND_EDGE):
    """PWL band bits that switch the code at the end of each window."""
    lines = []
    for bit in reversed(range(3)):
        points, level = [], None
        for index, (band, _begin, stop) in enumerate(schedule):
            value = vdd if (band >> bit) & 1 else 0.0
            if index == 0:
                points.append((0.0, value))
            elif value != level:
                switch = schedule[index - 1][2]
                points += [(switch, level), (switch + edge, value)]
            level = value
        pairs = " ".join(f"{time:.6g} {value:g}" for time, value in points)
        lines.append(f"vband{bit} band{bit} 0 PWL({pairs})")
    return "\n".join(lines)


def band_deck(corner, level, schedule, state, max_step=MAX_STEP):
    """Oscillator, buffers and the divider's clock inverter at one control level, stepping the band code."""
    stop = schedule[-1][2]
    lines = [
        "* orplex oscillator band sweep",
        corner.includes(),
        ".option method=trap",
        *_control_sources(corner, level),
        band_sources(schedule, corner.vdd),
        sweep_oscillator(),
        sweep_instance(),
        state,
        f".tran {max_step:.3g} {stop:.6g} 0 {max_step:.3g}",
        ".control",
        "save v(ph0) v(xosc.n0)",
        "run",
        "wrdata bands.txt v(ph0) v(xosc.n0)",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def window_edges(time, values, vdd, start, stop):
    """Rising mid-level crossings inside [start, stop]; three or more are needed."""
    edges = measure.crossings(time, values, vdd / 2, "rise")
    edges = edges[(edges >= start) & (edges <= stop)]
    if edges.size < 3:
        raise FewEdges(
            f"{edges.size} rising edges from {start * 1e9:.1f} to {stop * 1e9:.1f} ns; three are needed")
    return edges


def check_swing(time, values, edges, vdd, share=FULL_SWING):
    """Refuse a waveform that fails to reach share * vdd and (1 - share) * vdd between any two edges."""
    time, values = np.asarray(time, float), np.asarray(values, float)
    for first, last in zip(edges[:-1], edges[1:]):
        inside = (time >= first) & (time <= last)
        if not inside.any():
            raise measure.MeasurementError(f"no samples between edges near {first * 1e9:.1f} ns")
        low, high = values[inside].min(), values[inside].max()
        if low > share * vdd or high < (1 - share) * vdd:
            raise measure.MeasurementError(
                f"partial swing {low:.3f} to {high:.3f} V near {first * 1e9:.1f} ns")


def window_frequency(time, values, vdd, start, stop, share=FULL_SWING):
    """Frequency over [start, stop], refused unless every cycle there swings rail to rail.

    Each period between rising mid-level crossings must reach both share * vdd and
    (1 - share) * vdd, so a stalled or partial-swing ring gives no figure.
    """
    edges = window_edges(time, values, vdd, start, stop)
    check_swing(time, values, edges, vdd, share)
    return (edges.size - 1) / (edges[-1] - edges[0])


def run_bands(corner, level, folder, bands=range(BANDS), name="bands", timing=None):
    """ph0 frequency in Hz of each band at one control level: {band: Hz}.

    One settled operating point serves every band, because the bank switches at once while the
    bias, which follows vctrl alone, stays put. A Timing replaces the floor's windows.
    """
    bands = list(bands)
    values, slow = _measure_bands(corner, level, folder, bands, name, 1.0, timing)
    if slow:
        more, still = _measure_bands(corner, level, folder / "slow", slow, name, SLOW_RETRY, timing)
        if still:
            raise FewEdges(f"bands {still} give under three edges even in {SLOW_RETRY}x windows")
        values.update(more)
    return {band: values[band] for band in bands}


def _measure_bands(corner, level, folder, bands, name, scale, timing=None):
    """({band: Hz}, [bands with too few edges]) from one run."""
    state = start_state(corner, level, folder, bands[0])
    schedule = band_schedule(bands, level / corner.vdd, scale, timing)
    max_step = MAX_STEP if timing is None else timing.max_step
    spice.run(band_deck(corner, level, schedule, state, max_step), folder, name)
    refuse_fallback(folder / f"{name}.log")
    time, (ph0, node) = spice.read_wrdata(folder / "bands.txt", 2)
    values, slow = {}, []
    for band, begin, stop in schedule:
        try:
            values[band] = window_frequency(time, ph0, corner.vdd, begin, stop)
        except FewEdges:
            slow.append(band)
            continue

        # the ring node too, over the same periods
        edges = window_edges(time, ph0, corner.vdd, begin, stop)
        check_swing(time, node, edges, corner.vdd, RING_SWING)
    return values, slow


# ==============================================================================
# Band sweep with counted windows
# ==============================================================================
COUNTED_EDGES = 3


def counted_control(bands, timing, vdd, edges=COUNTED_EDGES, cap=SLOW_RETRY):
    """Control lines that move to the next band once a window holds `edges` full-swing ph0 cycles.

    A window closes at the first point above 90% of VDD after its last counted rising edge, or at
    `cap` times its timing window if that comes first. Each closed window is echoed as
    'window BAND BEGIN STOP'. Every cycle counted runs below 10% and above 90% of VDD, so the
    window holds `edges` rising mid-level crossings with a full swing between each pair.

    After a band switch the window opens at the first rising edge that follows a low, or once the
    band's settling time is up if that comes first. The first whole cycle after a switch can be a
    few percent off and the next one lies within the period scatter (0.1%), so a window's cycles
    start at the second rising edge after the switch.
    """
    low, high = FULL_SWING * vdd, (1 - FULL_SWING) * vdd
    lines = [f"stop when time > {timing.first_settle:.6g}", "run", "delete all"]
    for index, band in enumerate(bands):
        if index:
            previous = bands[index - 1]
            lines += [f"alter vband{bit} dc = {vdd if (band >> bit) & 1 else 0:g}"
                      for bit in reversed(range(3)) if (band ^ previous) >> bit & 1]
            lines += ["let tsettle = time[length(time) - 1] + " + f"{timing.band_settle:.6g}"]
            for condition in (f"v(ph0) < {low:.6g}", f"v(ph0) > {high:.6g}"):
                lines += [f"stop when {condition}", "stop when time > $&tsettle", "resume", "delete all"]
        lines += ["let tbegin = time[length(time) - 1]",
                  f"let tcap = tbegin + {cap * timing.windows[band]:.6g}"]
        for _ in range(edges):
            for condition in (f"v(ph0) < {low:.6g}", f"v(ph0) > {high:.6g}"):
                lines += [f"stop when {condition}", "stop when time > $&tcap", "resume", "delete all"]
        lines += ["let tend = time[length(time) - 1]", f"echo window {band} $&tbegin $&tend"]
    return lines


def counted_windows(output, bands):
    """[(band, begin, stop)] from the echoed windows of a counted run, in the bands' order."""
    found = []
    for line in output.splitlines():
        words = line.split()
        if words[:1] != ["window"]:
            continue
        try:
            band, begin, stop = int(words[1]), float(words[2]), float(words[3])
        except (IndexError, ValueError) as error:
            raise measure.MeasurementError(f"unreadable window line: {line!r}") from error
        if len(words) != 4 or not 0 <= begin < stop:
            raise measure.MeasurementError(f"unreadable window line: {line!r}")
        found.append((band, begin, stop))
    if [band for band, _begin, _stop in found] != list(bands):
        raise measure.MeasurementError(f"windows for bands {[band for band, *_ in found]}, expected {list(bands)}")
    return found


def counted_deck(corner, level, bands, timing, state):
    """Oscillator at one control level, moving through the bands as each window fills."""
    stop = timing.first_settle + sum(timing.band_settle + SLOW_RETRY * timing.windows[band] for band in bands)
    first = bands[0]
    lines = [
        "* orplex oscillator band sweep, counted windows",
        corner.includes(),
        ".option method=trap",
        *_control_sources(corner, level),
        *(f"vband{bit} band{bit} 0 {corner.vdd if (first >> bit) & 1 else 0:g}" for bit in reversed(range(3))),
        sweep_oscillator(),
        sweep_instance(),
        state,
        f".tran {timing.max_step:.3g} {stop:.6g} 0 {timing.max_step:.3g}",
        ".control",
        "save v(ph0) v(xosc.n0)",
        *counted_control(bands, timing, corner.vdd),
        "wrdata bands.txt v(ph0) v(xosc.n0)",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def run_bands_counted(corner, level, folder, bands=range(BANDS), name="bands", timing=None):
    """ph0 frequency in Hz of each band at one control level, each window closed at its third edge.

    The timing's windows only bound each band's window, at SLOW_RETRY times their length, and a
    band with under three edges by then fails. The band code steps without an edge.
    """
    bands = list(bands)
    if timing is None:
        timing = Timing({band: band_window(band, level / corner.vdd) for band in bands})
    state = start_state(corner, level, folder, bands[0])
    output = spice.run(counted_deck(corner, level, bands, timing, state), folder, name)
    refuse_fallback(folder / f"{name}.log")
    windows = counted_windows(output, bands)
    time, (ph0, node) = spice.read_wrdata(folder / "bands.txt", 2)
    values = {}
    for band, begin, stop in windows:
        values[band] = window_frequency(time, ph0, corner.vdd, begin, stop)
        edges = window_edges(time, ph0, corner.vdd, begin, stop)
        check_swing(time, node, edges, corner.vdd, RING_SWING)
    return values


def run_levels(corner, levels, folder, bands=range(BANDS), name="bands"):
    """Every band at every control level, one run a level: {(band, level): Hz}."""
    table = {}
    for index, level in enumerate(levels):
        values = run_bands(corner, level, folder / f"{name}{index}", bands, name)
        table.update({(band, level): value for band, value in values.items()})
    return table


def run_sweep(corner, windows, folder, name="sweep"):
    """Output frequency in Hz at each (band, vctrl) window, in the order given."""
    levels = []
    for _band, level in windows:
        if level not in levels:
            levels.append(level)
    table = {}
    for index, level in enumerate(levels):
        bands = [band for band, window_level in windows if window_level == level]
        bands = list(dict.fromkeys(bands))
        run_folder = folder / f"{name}{index}" if len(levels) > 1 else folder
        values = run_bands(corner, level, run_folder, bands, name)
        table.update({(band, level): value for band, value in values.items()})
    return [table[window] for window in windows]


# ==============================================================================
# V2I pole and phase
# ==============================================================================
def pole_deck(header, netlist, vdd, levels):
    """Small-signal vctrl to starving current, the V2I loaded by the ring held on its cycle.

    With n0 and n1 held high and n2 and n3 low, stage 2's PMOS source feeds the n3 hold and
    stage 0's NMOS source drains the n1 hold, so the two hold currents are the two paths. One
    run sweeps every level, each with its own operating point, into pole0.txt, pole1.txt and so on.
    """
    levels = [float(level) for level in np.atleast_1d(levels)]
    sweeps = []
    for index, level in enumerate(levels):
        if index:
            sweeps.append(f"alter vctrl dc = {level:.6g}")
        sweeps += ["ac dec 100 1e3 3e9",
                   f"wrdata pole{index}.txt real(i(vhold_n3)) imag(i(vhold_n3)) "
                   "real(i(vhold_n1)) imag(i(vhold_n1))"]
    return "\n".join([
        "* orplex V2I pole",
        f".include {header}",
        f".include {netlist}",
        f"vdd vdd 0 {vdd}",
        f"ven en 0 {vdd}",
        f"vctrl vctrl 0 dc {levels[0]:.6g} ac 1",
        "xv2i en vctrl vbp vbn ibias iunit vmid vdd 0 orplex_v2i",
        bench.pump_reference_loads(),
        "xring vbp vbn 0 0 0 n0 n1 n2 n3 vdd 0 orplex_ring",
        "xw_vbp vbp 0 cparasitic c=10f",
        "xw_vbn vbn 0 cparasitic c=10f",
        *(f"vhold_{node} {node} 0 {vdd * share:g}" for node, share in PRESET.items()),
        ".control",
        *sweeps,
        ".endc",
        ".end",
    ]) + "\n"


def pole_frequency(frequency, magnitude):
    """-3 dB frequency of a low-pass response, log-interpolated between points."""
    fall, peak, _ = first_fall(frequency, magnitude)
    if peak > 1.05:
        raise measure.MeasurementError("response is not flat below its pole")
    return fall


def first_fall(frequency, magnitude):
    """(first -3 dB frequency, largest gain over the low-frequency gain, its frequency) of a response.

    Unlike pole_frequency this allows a peak below the -3 dB point, as the V2I's local loop gives
    where its gain is highest, and reports it.
    """
    frequency, magnitude = np.asarray(frequency, float), np.asarray(magnitude, float)
    if frequency.size < 3 or frequency.shape != magnitude.shape or np.any(np.diff(frequency) <= 0):
        raise measure.MeasurementError("response needs three or more increasing frequencies")
    if not (np.all(np.isfinite(frequency)) and frequency[0] > 0 and np.all(np.isfinite(magnitude))
            and magnitude[0] > 0):
        raise measure.MeasurementError("response has no low-frequency gain")
    level = magnitude[0] / math.sqrt(2)
    below = np.nonzero(magnitude < level)[0]
    if below.size == 0:
        raise measure.MeasurementError("response never falls 3 dB")
    index = below[0]
    f0, f1 = math.log(frequency[index - 1]), math.log(frequency[index])
    m0, m1 = magnitude[index - 1], magnitude[index]
    fall = math.exp(f0 + (level - m0) * (f1 - f0) / (m1 - m0))
    peak = int(np.argmax(magnitude[:index]))
    return fall, float(magnitude[peak] / magnitude[0]), float(frequency[peak])


def phase_response(frequency, response, grid):
    """(gain, lag in degrees) of a complex response at the grid frequencies.

    Both are taken relative to the lowest measured frequency, which must lie well below the
    V2I's poles, and interpolated on log frequency. The phase is unwrapped, so a lag past 180
    degrees stays a lag.
    """
    frequency = np.asarray(frequency, float)
    response = np.asarray(response, complex)
    grid = np.asarray(grid, float)
    if frequency.size < 3 or frequency.shape != response.shape or np.any(np.diff(frequency) <= 0):
        raise measure.MeasurementError("response needs three or more increasing frequencies")
    if not (np.all(np.isfinite(frequency)) and frequency[0] > 0 and np.all(np.isfinite(response))):
        raise measure.MeasurementError("response holds a value that is not finite")
    if not abs(response[0]) > 0:
        raise measure.MeasurementError("response has no low-frequency gain")
    if grid.size < 2 or np.any(np.diff(grid) <= 0) or grid[0] < frequency[0] or grid[-1] > frequency[-1]:
        raise measure.MeasurementError("grid must increase and lie inside the measured frequencies")
    relative = response / response[0]
    lag = -np.degrees(np.unwrap(np.angle(relative)))
    gain = np.abs(relative)
    points = np.log(grid)
    return (np.interp(points, np.log(frequency), gain).tolist(),
            np.interp(points, np.log(frequency), lag).tolist())


def v2i_response(header, netlist, vdd, levels, folder):
    """frequency and [(PMOS path, NMOS path)] complex responses, one pair a level."""
    levels = list(np.atleast_1d(levels))
    spice.run(pole_deck(header, netlist, vdd, levels), folder, "pole")
    frequency, responses = None, []
    for index in range(len(levels)):
        points, (pmos_real, pmos_imag, nmos_real, nmos_imag) = spice.read_wrdata(folder / f"pole{index}.txt", 4)
        if frequency is not None and not np.array_equal(points, frequency):
            raise measure.MeasurementError(f"pole{index}.txt holds other frequencies than pole0.txt")
        frequency = points
        responses.append((pmos_real + 1j * pmos_imag, nmos_real + 1j * nmos_imag))
    return frequency, responses


def v2i_pole(header, netlist, vdd, level, folder):
    """(PMOS path, NMOS path) pole in Hz at vctrl = level."""
    frequency, [(pmos, nmos)] = v2i_response(header, netlist, vdd, [level], folder)
    return pole_frequency(frequency, np.abs(pmos)), pole_frequency(frequency, np.abs(nmos))


# ==============================================================================
# Band search rule
# ==============================================================================
class Count(int):
    """A window's fb count that keeps the fb rate it was taken from, for the pair window."""

    def __new__(cls, value, rate):
        count = super().__new__(cls, value)
        count.rate = rate
        return count


def search_count(frequency, n_divide, reference=bench.REFERENCE_HZ, cycles=COUNT_CYCLES):
    """fb edges counted in `cycles` reference cycles."""
    if not (frequency > 0 and math.isfinite(frequency)):
        raise measure.MeasurementError(f"no frequency to count: {frequency}")
    rate = frequency / n_divide / reference
    return Count(math.floor(rate * cycles), rate)


def pair_count(lower, upper):
    """fb edges of the pair window from two counts that carry their rates."""
    rates = [getattr(count, "rate", None) for count in (lower, upper)]
    if None in rates:
        raise measure.MeasurementError("the pair window needs counts that carry their fb rate")
    return math.floor(PAIR_LOWER * rates[0] + PAIR_UPPER * rates[1])


def search_band(count, pair=None, target=COUNT_CYCLES):
    """Three binary steps from band 4, then one window over the band and its upper neighbour.

    count(band) gives the 32-cycle fb count of a band at vmid; a higher band runs faster. The pair
    window counts the lower band for 34.5 cycles and the upper for 32.5, and the upper band is
    taken when that count is 67 or less. pair(lower) gives that count where it was measured, and
    otherwise it comes from the rates that search_count's counts carry. Only the bands that the
    logic would visit are asked for.
    """
    band = 0
    for bit in (2, 1, 0):
        trial = band | (1 << bit)
        if count(trial) <= target:
            band = trial
    if band == BANDS - 1:
        return band
    total = pair(band) if pair is not None else pair_count(count(band), count(band + 1))
    return band + 1 if total <= PAIR_TARGET else band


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


# ==============================================================================
# Gain and span at the lock points
# ==============================================================================
def band_picks(vmid_hz, n_values=N_LOCK):
    """(N, band) that the search picks for each N, from every band's frequency at vmid.

    vmid_hz maps each band to its frequency in Hz at vmid.
    """
    missing = [band for band in range(BANDS) if band not in vmid_hz]
    if missing:
        raise measure.MeasurementError(f"no frequency at vmid for bands {missing}")
    picks = []
    for n_divide in n_values:
        band = search_band(lambda trial: search_count(vmid_hz[trial], n_divide))
        picks.append((n_divide, band))
    return picks


def local_slope(levels, drops, frequencies_hz, level):
    """d ln f / d ln I at vctrl = level, from the sampled tuning curve.

    drops are the sum degeneration's drops at levels, which scale with the sum current I. The
    slope is that of a parabola in (ln I, ln f) through the three samples centred nearest level,
    so the curve's bend between samples does not bias it. Two samples give their chord.
    """
    levels, drops, values = (np.asarray(item, float) for item in (levels, drops, frequencies_hz))
    if levels.size < 2 or not levels.shape == drops.shape == values.shape:
        raise measure.MeasurementError("slope needs two or more levels, each with a drop and a frequency")
    if np.any(np.diff(levels) <= 0):
        raise measure.MeasurementError("slope needs increasing levels")
    if not (np.all(np.isfinite(drops)) and np.all(drops > 0) and np.all(np.isfinite(values)) and np.all(values > 0)):
        raise measure.MeasurementError("slope needs positive drops and frequencies")
    if np.any(np.diff(drops) <= 0):
        raise measure.MeasurementError("sum current does not rise with vctrl")
    if not levels[0] <= level <= levels[-1]:
        raise measure.MeasurementError(f"vctrl {level:.3f} V lies outside the levels run")
    current, frequency = np.log(drops), np.log(values)
    if levels.size == 2:
        return float((frequency[1] - frequency[0]) / (current[1] - current[0]))
    middle = int(np.clip(np.argmin(np.abs(levels - level)), 1, levels.size - 2))
    window = slice(middle - 1, middle + 2)
    curve = np.polyfit(current[window], frequency[window], 2)
    at = float(np.interp(level, levels, current))
    return float(np.polyval(np.polyder(curve), at))


def lock_points(curves, drops, picks, reference=bench.REFERENCE_HZ):
    """(N, band, lock vctrl, a) of each pick.

    curves maps a band to {vctrl: Hz} and drops maps vctrl to the sum degeneration's drop.
    """
    points = []
    for n_divide, band in picks:
        if band not in curves:
            raise measure.MeasurementError(f"band {band} was not swept")
        levels = sorted(curves[band])
        if any(level not in drops for level in levels):
            raise measure.MeasurementError(f"band {band} has levels without a sum-current drop")
        frequencies = [curves[band][level] for level in levels]
        vctrl = lock_vctrl(levels, frequencies, n_divide * reference)
        slope = local_slope(levels, [drops[level] for level in levels], frequencies, vctrl)
        points.append((n_divide, band, vctrl, slope))
    return points


def least_span(bands_hz):
    """(band, span) of the band whose frequency ratio over the window is least.

    bands_hz maps each band to (Hz at VDD/4, Hz at 3VDD/4).
    """
    if not bands_hz:
        raise measure.MeasurementError("no band to take a span of")
    spans = {}
    for band, (low, high) in bands_hz.items():
        if not (low > 0 and high > 0 and math.isfinite(low) and math.isfinite(high)):
            raise measure.MeasurementError(f"band {band} has no frequency at a window end")
        spans[band] = high / low
    band = min(spans, key=spans.get)
    return band, spans[band]


# ==============================================================================
# Hand runs of the V2I pole
# ==============================================================================
def main(arguments):
    if len(arguments) != 3:
        raise SystemExit("usage: python -m orplex.tuning CORNER TEMP FOLDER")
    name, temp, folder = arguments[0], float(arguments[1]), spice.ROOT / arguments[2]
    vdd = spice.CORNERS[name]["vdd"]
    folder.mkdir(parents=True, exist_ok=True)
    header = folder / "header.spice"
    header.write_text(spice.corner_header(name, temp=temp))
    netlist = folder / "cells.spice"
    netlist.write_text("".join((spice.ROOT / "spice" / f"orplex_{cell}.spice").read_text() for cell in ("v2i", "ring")))
    shares = (0.25, 0.5, 0.75)
    frequency, responses = v2i_response(header, netlist, vdd, [share * vdd for share in shares], folder)
    for share, paths in zip(shares, responses):
        parts = []
        for label, response in zip(("PMOS", "NMOS"), paths):
            fall, peak, at = first_fall(frequency, np.abs(response))
            shape = f"peak +{100 * (peak - 1):.1f}% at {at / 1e6:.1f} MHz" if peak > 1 else "no peak"
            parts.append(f"{label} path -3 dB at {fall / 1e6:.1f} MHz, {shape}")
        print(f"{name} {temp:g} C, vctrl {share * vdd:.3f} V: " + "; ".join(parts) +
              " (schematic with estimated wire loads)")


if __name__ == "__main__":
    import sys
    main(sys.argv[1:])
