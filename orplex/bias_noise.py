# ------------------------------------------------------------------------------
# bias_noise.py  bias path, pump, filter and PFD noise sources
# ------------------------------------------------------------------------------
import argparse
import math
import os
import re
import sys
from pathlib import Path

import numpy as np

from orplex import bench, oscillator, spice, tuning
from orplex.measure import MeasurementError

DECKS          = spice.ROOT / "bench"
BOLTZMANN      = 1.380649e-23
KELVIN         = 273.15

# bias-line shifts for dF/dvbn and dF/dvbp, each way on one line
SHIFT          = 5e-3
SHIFT_SETTLE   = 15e-9
SHIFT_STOP     = 35e-9
SHIFT_STEPS    = 100
SHIFT_SETTLED  = 1e-3

# generator names of the kit's PSP, r3_cmc and MIM models that carry 1/f noise
FLICKER        = re.compile(r"flicker|1/f|1overf", re.IGNORECASE)

# PFD stages from each input to its output, with the gates cut from the path and those held at
# their level before the edge: (node, path input, input's idle level, devices, {held net: devices})
PFD_PATHS = {
    "ref": [
        ("refb",     "ref",      0, ("xnir", "xpir"),   {}),
        ("ref_gate", "refb",     1, ("xngr1", "xpgr0"), {"upn": ("xngr0", "xpgr1")}),
        ("upn",      "ref_gate", 0, ("xnor2", "xpor0"), {}),
        ("up_buf1",  "upn",      1, ("xnup1", "xpup1"), {}),
        ("up_buf2",  "up_buf1",  0, ("xnup2", "xpup2"), {}),
        ("up",       "up_buf2",  1, ("xnup3", "xpup3"), {}),
    ],
    "fb": [
        ("fbb",      "fb",       0, ("xnif", "xpif"),   {}),
        ("fb_gate",  "fbb",      1, ("xngf1", "xpgf0"), {"dnn": ("xngf0", "xpgf1")}),
        ("dnn",      "fb_gate",  0, ("xnof2", "xpof0"), {}),
        ("dn_buf1",  "dnn",      1, ("xndn1", "xpdn1"), {}),
        ("dn_buf2",  "dn_buf1",  0, ("xndn2", "xpdn2"), {}),
        ("dn",       "dn_buf2",  1, ("xndn3", "xpdn3"), {}),
    ],
}
PFD_CELL       = "orplex_pfd"
PFD_CUT        = "orplex_pfd_cut"
PFD_EDGE       = 1e-9
PFD_STOP       = 2.5e-9
PFD_STEP       = 2e-12
PFD_COARSE     = 25e-3
PFD_FINE       = 20e-3

# V2I devices by where their noise enters the ring's current
V2I_ENTRY = {
    "control": "xan1 xan2 xant xap1 xap2 xapt xap3 xap5 xan3 xan5 xap4 xap6 xan6 xan4 xrv "
               "xlt xla xlb xln1 xln2 xe11 xrpr xpr xrc xe9 xrpr2 xpr2 xn1 xn2 xq1 xq2 xrpc xpc "
               "xm1 xm2 xe10 xclp xrm1 xrm2 xrm3 xrm4",
    "floor":   "xbp1 xbp2 xbn1 xbn2 xrb xs1 xs2 xs3 xs4 xs5 xob xrf xcf xnf xpf",
    "mirrors": "xrpi xpt xpng xpnf xrpn xpxg xpxf xrpx xnx xrnx xnp xrnp xrpu xpug xpuf",
    "diodes":  "xnd xrnd xndb xrndb xpd xrpd xpdb xrpdb",
    "enable":  "xep xen xe1 xe2 xe3 xe4 xe5 xe6 xe7",
}
SUM_SIDE       = ("floor", "mirrors", "diodes", "enable")


# ==============================================================================
# Decks and runs
# ==============================================================================
def deck(name, corner, settings, extra=""):
    """A noise deck with its .param lines set and the corner's include lines after its title."""
    title, body = (DECKS / f"{name}.sp").read_text().split("\n", 1)
    body = spice.set_params(body, settings)
    return "\n".join(part for part in (title, corner.includes(), extra, body) if part)


def run_deck(name, corner, settings, folder, outputs, extra=""):
    """Run one deck in its own folder and read each raw file it must write."""
    folder = Path(folder)
    for output in outputs:
        (folder / output).unlink(missing_ok=True)
    spice.run(deck(name, corner, settings, extra), folder, name)
    return [read_noise(folder / output) for output in outputs]


# ==============================================================================
# .noise output
# ==============================================================================
def read_raw(path, densities=True):
    """Names and values (points x variables) of an ngspice ASCII raw file."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: no noise output written")
    lines = path.read_text().splitlines()
    header = {}
    for line in lines:
        if line.startswith(("Variables:", "Values:")):
            break
        if ":" in line:
            key, value = line.split(":", 1)
            header[key.strip()] = value.strip()
    try:
        count = int(header["No. Variables"])
        points = int(header["No. Points"])
        names_at = lines.index("Variables:") + 1
        values_at = lines.index("Values:") + 1
    except (KeyError, ValueError) as error:
        raise MeasurementError(f"{path}: not an ASCII raw file ({error})") from error
    # a generator's name can hold spaces ("nr1_body 1/f noise"), so the fields are split at tabs
    names = []
    for line in lines[names_at:names_at + count]:
        fields = line.strip().split("\t")
        if len(fields) != 3 or fields[0] != str(len(names)):
            raise MeasurementError(f"{path}: unreadable variable line {line!r}")
        names.append(fields[1])
    if len(names) != count or (densities and names[0] != "frequency"):
        raise MeasurementError(f"{path}: {len(names)} variables, frequency first, where {count} are listed")
    words = " ".join(lines[values_at:]).split()
    if len(words) != points * (count + 1):
        raise MeasurementError(f"{path}: {len(words)} numbers where {points * (count + 1)} are needed")
    try:
        table = np.array(words, dtype=float).reshape(points, count + 1)
    except ValueError as error:
        raise MeasurementError(f"{path}: {error}") from error
    if not np.array_equal(table[:, 0], np.arange(points)):
        raise MeasurementError(f"{path}: points out of order")
    values = table[:, 1:]
    if not np.all(np.isfinite(values)):
        raise MeasurementError(f"{path}: a value is not finite")
    if densities and np.any(values[:, 1:] < 0):
        raise MeasurementError(f"{path}: a noise density is negative")
    return names, values


class Noise:
    """One .noise run: total output and input-referred densities, and each device's generators.

    Densities are squared (V^2/Hz or A^2/Hz). devices maps an instance path (xv2i.xpt) to its
    thermal (every white generator) and flicker densities at the output.
    """

    def __init__(self, frequency, output, referred, devices):
        self.frequency = np.asarray(frequency, float)
        self.output = np.asarray(output, float)
        self.referred = np.asarray(referred, float)
        self.devices = devices

    def gain(self):
        """Squared magnitude of the transfer from the input source to the output."""
        return np.divide(self.output, self.referred, out=np.zeros_like(self.output), where=self.referred > 0)

    def select(self, keep):
        """Thermal and flicker densities summed over the devices whose path `keep` accepts."""
        thermal = np.zeros_like(self.output)
        flicker = np.zeros_like(self.output)
        for path, parts in self.devices.items():
            if keep(path):
                thermal = thermal + parts["thermal"]
                flicker = flicker + parts["flicker"]
        return thermal, flicker


def _split_generators(path, total, generators):
    thermal = np.zeros_like(total)
    flicker = np.zeros_like(total)
    for suffix, values in generators:
        if FLICKER.search(suffix):
            flicker = flicker + values
        else:
            thermal = thermal + values
    scale = np.maximum(total, total.max() * 1e-12)
    if np.any(np.abs(thermal + flicker - total) > 1e-6 * scale):
        raise MeasurementError(f"{path}: generators do not add up to the device's noise")
    return dict(thermal=thermal, flicker=flicker)


def read_noise(path):
    """A Noise record from a raw file of the noise1 plot, written with sqrnoise set."""
    names, values = read_raw(path)
    try:
        output = values[:, names.index("onoise_spectrum")]
        referred = values[:, names.index("inoise_spectrum")]
    except ValueError as error:
        raise MeasurementError(f"{path}: {error}") from error
    totals, generators, bases = {}, {}, {}
    for column, name in enumerate(names):
        if not name.startswith("onoise_") or name == "onoise_spectrum":
            continue
        if "." not in name:
            raise MeasurementError(f"{path}: unreadable generator {name}")
        device, leaf = name[len("onoise_"):].rsplit(".", 1)
        if device not in bases:
            bases[device] = leaf
            totals[device] = values[:, column]
            generators[device] = []
        elif leaf.startswith(bases[device] + "_"):
            generators[device].append((leaf[len(bases[device]):], values[:, column]))
        else:
            raise MeasurementError(f"{path}: generator {name} follows no device")
    if not totals:
        raise MeasurementError(f"{path}: no device generators (pts_per_summary unset)")
    devices = {}
    for device, total in totals.items():
        instance = re.sub(r"^[a-z]\.", "", device)
        devices[instance] = _split_generators(device, total, generators[device])
    summed = sum(totals.values())
    if np.any(np.abs(summed - output) > 1e-6 * np.maximum(output, output.max() * 1e-12)):
        raise MeasurementError(f"{path}: device noise does not add up to the output noise")
    return Noise(values[:, 0], output, referred, devices)


def on_grid(noise_frequency, density, frequency):
    """A density on the requested grid, linear in log frequency between the run's points."""
    frequency = np.asarray(frequency, float)
    if frequency.min() < noise_frequency[0] * (1 - 1e-9) or frequency.max() > noise_frequency[-1] * (1 + 1e-9):
        raise MeasurementError(f"grid {frequency.min():g} to {frequency.max():g} Hz lies outside the noise run's "
                               f"{noise_frequency[0]:g} to {noise_frequency[-1]:g} Hz")
    return np.interp(np.log(frequency), np.log(noise_frequency), density)


def at(frequency, density, spot):
    return float(np.interp(math.log(spot), np.log(frequency), density))


def dbc(phase_density):
    """Single-sideband phase noise in dBc/Hz from a one-sided phase density in rad^2/Hz."""
    return 10 * math.log10(phase_density / 2) if phase_density > 0 else -math.inf


# ==============================================================================
# Bias path
# ==============================================================================
def v2i_entry(path):
    """Where a V2I device's noise enters: control (referred to vctrl) or one of the sum-side groups."""
    parts = path.split(".")
    if len(parts) != 2 or parts[0] != "xv2i":
        raise MeasurementError(f"{path} is not a V2I device")
    for entry, names in V2I_ENTRY.items():
        if parts[1] in names.split():
            return entry
    raise MeasurementError(f"V2I device {parts[1]} has no entry group")


def sensitivity(raised, lowered, shift):
    """dF/dv from the frequencies with a line raised and lowered by `shift`."""
    if not (shift > 0 and all(math.isfinite(value) and value > 0 for value in (raised, lowered))):
        raise MeasurementError(f"no sensitivity from {raised!r} and {lowered!r} Hz at a {shift!r} V shift")
    return (raised - lowered) / (2 * shift)


def coherent(dfdvbn, dfdvbp, vbn, vbp, across):
    """Frequency density of one source from its densities on vbn, on vbp and across them.

    The source moves both lines, so the cross density is (S_n + S_p - S_across) / 2 and the
    frequency density k_n^2 S_n + k_p^2 S_p + 2 k_n k_p C keeps the correlation.
    """
    vbn, vbp, across = (np.asarray(value, float) for value in (vbn, vbp, across))
    cross = 0.5 * (vbn + vbp - across)
    return np.maximum(dfdvbn ** 2 * vbn + dfdvbp ** 2 * vbp + 2 * dfdvbn * dfdvbp * cross, 0.0)


def shift_run(corner, point, folder, shift_n, shift_p):
    expected = point["n"] * bench.REFERENCE_HZ
    settings = dict(band=point["band"], vctrl=point["vctrl"], shiftn=shift_n, shiftp=shift_p,
                    tstop=SHIFT_STOP, tstep=1 / (SHIFT_STEPS * expected))
    folder = Path(folder)
    (folder / "shift.txt").unlink(missing_ok=True)
    spice.run(deck("noise_shift", corner, settings), folder, "noise_shift")
    tuning.refuse_fallback(folder / "noise_shift.log")
    time, (ph0, _, _) = spice.read_wrdata(folder / "shift.txt", 3)
    return oscillator.settled_frequency(time, ph0, corner.vdd / 2, SHIFT_SETTLE, SHIFT_STOP, SHIFT_SETTLED)


def v2i_run(corner, point, folder):
    return run_deck("noise_v2i", corner, dict(band=point["band"], vctrl=point["vctrl"]), folder,
                    ("vbn.raw", "vbp.raw", "across.raw"))


def bias_sources(point, shifted, lines, frequency):
    """The bias path's phase sources from the shift runs' frequencies and the V2I's line noise."""
    dfdvbn = sensitivity(shifted[0], shifted[1], SHIFT)
    dfdvbp = sensitivity(shifted[2], shifted[3], SHIFT)
    vbn, vbp, across = lines
    grid = vbn.frequency
    for other in (vbp, across):
        if not np.allclose(other.frequency, grid):
            raise MeasurementError("the V2I's three noise runs differ in frequency")

    # frequency density of every V2I device, split by entry
    parts = {}
    for path in vbn.devices:
        if not path.startswith("xv2i."):
            continue
        entry = v2i_entry(path)
        for kind in ("thermal", "flicker"):
            density = coherent(dfdvbn, dfdvbp, *(run.devices[path][kind] for run in lines))
            parts.setdefault((entry, kind), np.zeros_like(grid))
            parts[(entry, kind)] = parts[(entry, kind)] + density
    total = sum(parts.values())
    loads = coherent(dfdvbn, dfdvbp, *(run.output for run in lines)) - total
    gain = coherent(dfdvbn, dfdvbp, *(run.gain() for run in lines))
    referred = np.divide(total, gain, out=np.full_like(total, np.inf), where=gain > 0)

    # figures
    phase = total / grid ** 2
    figures = {
        "dF/dvbn MHz/V": dfdvbn / 1e6,
        "dF/dvbp MHz/V": dfdvbp / 1e6,
        "dF/dvbp over dF/dvbn": dfdvbp / dfdvbn,
        "Kvco through the V2I MHz/V": math.sqrt(at(grid, gain, 10e3)) / 1e6,
        "Kvco of the tuning curve MHz/V": point["kvco"] / 1e6,
        "V2I noise at vctrl, 10 kHz nV/rtHz": 1e9 * math.sqrt(at(grid, referred, 10e3)),
        "V2I noise at vctrl, 1 MHz nV/rtHz": 1e9 * math.sqrt(at(grid, referred, 1e6)),
        "bias phase noise at 1 MHz dBc/Hz": dbc(at(grid, phase, 1e6)),
        "ring's gates and pump diodes at 1 MHz, share": at(grid, loads, 1e6) / at(grid, total, 1e6),
    }
    for key, density in sorted(parts.items()):
        figures[f"{key[0]} {key[1]} share at 1 MHz"] = at(grid, density, 1e6) / at(grid, total, 1e6)
        figures[f"{key[0]} {key[1]} share at 10 kHz"] = at(grid, density, 10e3) / at(grid, total, 10e3)
    leaders = device_leaders(lines, dfdvbn, dfdvbp, "flicker", 10e3)
    for path, share in leaders:
        figures[f"{path.split('.')[-1]} share of the flicker at 10 kHz"] = share

    note = (f"estimate: .noise of orplex_v2i at vctrl {point['vctrl']:.4f} V (ideal source), ring gates frozen as "
            f"load, on vbn, vbp and across; dF/dvbn and dF/dvbp from +-{SHIFT * 1e3:g} mV DC shifts in four "
            f"transients of band {point['band']} at {SHIFT_STEPS} steps a cycle")
    sources = []
    for side, entries in (("control", ("control",)), ("sum", SUM_SIDE)):
        for kind in ("thermal", "flicker"):
            density = sum(parts.get((entry, kind), np.zeros_like(grid)) for entry in entries)
            sources.append(dict(name=f"bias path {side} {kind}", group="bias", kind="phase",
                                psd=on_grid(grid, density / grid ** 2, frequency), note=note))
    sources[0]["figures"] = figures
    return sources


def device_leaders(lines, dfdvbn, dfdvbp, kind, spot, count=5):
    """The V2I devices with the largest share of the frequency noise of one kind at one offset."""
    vbn = lines[0]
    values = {}
    for path in vbn.devices:
        if path.startswith("xv2i."):
            density = coherent(dfdvbn, dfdvbp, *(run.devices[path][kind] for run in lines))
            values[path] = at(vbn.frequency, density, spot)
    total = sum(values.values())
    if not total > 0:
        return []
    return [(path, value / total) for path, value in sorted(values.items(), key=lambda item: -item[1])[:count]]


# ==============================================================================
# Pump and filter
# ==============================================================================
def pump_duty(pulse, reference):
    """Share of the reference cycle for which both legs conduct."""
    if not (pulse > 0 and reference > 0 and pulse * reference < 1):
        raise MeasurementError(f"no duty from a {pulse!r} s pulse at {reference!r} Hz")
    return pulse * reference


def gated(thermal, flicker, duty):
    """Densities averaged over the cycle of a source that conducts for `duty` of it.

    White noise gated by the pulse train keeps `duty` of its density. Noise far slower than the
    reference is carried by the train's mean, `duty`, so its density scales by duty^2.
    """
    return duty * np.asarray(thermal, float), duty ** 2 * np.asarray(flicker, float)


def pump_sources(point, noise, frequency):
    record = point["record"]
    duty = pump_duty(record.pfd_reset, record.reference)
    thermal, flicker = noise.select(lambda path: True)
    thermal, flicker = gated(thermal, flicker, duty)
    grid = noise.frequency
    on_thermal, on_flicker = noise.select(lambda path: path.startswith("xcp."))
    note = (f"estimate: .noise of orplex_cp with up and dn on at vctrl {point['vctrl']:.4f} V, code {point['code']}, "
            f"scaled to the {record.pfd_reset * 1e12:.1f} ps reset pulse (duty {duty:.2e}, duty^2 for flicker)")
    figures = {
        "duty": duty,
        "on-state current noise at 1 MHz pA/rtHz": 1e12 * math.sqrt(at(grid, noise.output, 1e6)),
        "on-state current noise at 10 kHz pA/rtHz": 1e12 * math.sqrt(at(grid, noise.output, 10e3)),
        "pump devices' share at 1 MHz": at(grid, on_thermal + on_flicker, 1e6) / at(grid, noise.output, 1e6),
        "averaged current noise at 1 MHz pA/rtHz": 1e12 * math.sqrt(at(grid, thermal + flicker, 1e6)),
    }
    return [dict(name="pump thermal", group="pump", kind="current", psd=on_grid(grid, thermal, frequency),
                 note=note, figures=figures),
            dict(name="pump flicker", group="pump", kind="current", psd=on_grid(grid, flicker, frequency),
                 note=note)]


def filter_thermal(frequency, resistance, c1, c2, temp):
    """4kTR of the zero resistor at vctrl, through C2 against R and C1 in series."""
    s = 2j * math.pi * np.asarray(frequency, float)
    series = resistance + 1 / (s * c1)
    divider = (1 / (s * c2)) / (series + 1 / (s * c2))
    return 4 * BOLTZMANN * (temp + KELVIN) * resistance * np.abs(divider) ** 2


def filter_sources(point, noise, frequency, temp, tolerance=0.25):
    record = point["record"]
    grid = noise.frequency
    thermal, flicker = noise.select(lambda path: path.startswith("xlf."))
    expected = filter_thermal(grid, record.r, record.c1, record.c2, temp)
    ratio = at(grid, thermal, 1e6) / at(grid, expected, 1e6)
    if abs(ratio - 1) > tolerance:
        raise MeasurementError(f"filter noise at 1 MHz is {ratio:.3f} of 4kTR through the fitted filter")
    note = (f"estimate: .noise of orplex_lf alone at vctrl {point['vctrl']:.4f} V, pump open; thermal part "
            f"{ratio:.3f} of 4kTR through the fitted R, C1 and C2 at 1 MHz")
    figures = {
        "filter noise at vctrl, 1 MHz nV/rtHz": 1e9 * math.sqrt(at(grid, noise.output, 1e6)),
        "filter noise at vctrl, 10 kHz nV/rtHz": 1e9 * math.sqrt(at(grid, noise.output, 10e3)),
        "thermal over 4kTR through the filter at 1 MHz": ratio,
        "flicker share at 10 kHz": at(grid, flicker, 10e3) / at(grid, noise.output, 10e3),
    }
    return [dict(name="filter resistor", group="filter", kind="vctrl", psd=on_grid(grid, thermal + flicker, frequency),
                 note=note, figures=figures)]


# ==============================================================================
# PFD
# ==============================================================================
def subcircuit_text(netlist, name):
    match = re.search(rf"^\.subckt\s+{name}\b.*?^\.ends\b[^\n]*", netlist, re.MULTILINE | re.DOTALL | re.IGNORECASE)
    if not match:
        raise MeasurementError(f"{name} not found in the netlist")
    return match.group(0)


def cut_pfd(text, devices, held):
    """orplex_pfd with the path gates of `devices` on port force and each held net's gates on port held.

    A MOS line is instance, drain, gate, source, bulk, model; only the gate is moved.
    """
    rewired = {device: "force" for device in devices}
    for _, names in held.items():
        rewired.update({device: "held" for device in names})
    lines, seen = [], set()
    for line in text.splitlines():
        fields = line.split()
        if fields and fields[0].lower() == f".subckt":
            line = line.replace(fields[1], PFD_CUT, 1) + " force held"
        elif fields and fields[0].lower() == ".ends":
            line = f".ends {PFD_CUT}"
        elif fields and fields[0].lower() in rewired:
            fields[2] = rewired[fields[0].lower()]
            seen.add(fields[0].lower())
            line = " ".join(fields)
        lines.append(line)
    missing = set(rewired) - seen
    if missing:
        raise MeasurementError(f"{PFD_CELL} lacks {', '.join(sorted(missing))}")
    return "\n".join(lines)


def crossing_slope(time, values, level, after):
    """Slope in V/s of the first crossing of `level` after `after`, either direction."""
    time, values = np.asarray(time, float), np.asarray(values, float)
    index = np.nonzero((time[:-1] >= after) & ((values[:-1] - level) * (values[1:] - level) <= 0)
                       & (values[:-1] != values[1:]))[0]
    if index.size == 0:
        raise MeasurementError(f"no crossing of {level:g} V after {after * 1e9:.2f} ns")
    first = index[0]
    low, high = max(first - 1, 0), min(first + 2, time.size - 1)
    return abs((values[high] - values[low]) / (time[high] - time[low]))


def edge_variance(thermal, slope):
    """Variance in s^2 of an edge from the thermal noise integrated over the node's bandwidth."""
    if not slope > 0:
        raise MeasurementError(f"no edge timing from a slope of {slope!r} V/s")
    return thermal / slope ** 2


def timing_density(variances, flicker_over_slope, reference):
    """One-sided timing density in s^2/Hz at the PFD's input edges.

    Each edge is one sample a reference cycle, so white edge noise of variance sigma^2 spreads as
    2 sigma^2 / f_ref up to f_ref / 2. Flicker, far slower than the edge, moves it by v / slope.
    """
    return 2 * sum(variances) / reference + flicker_over_slope


def pfd_slopes(corner, point, folder):
    """Each path node's slope at its crossing after simultaneous ref and fb edges, the pump as load."""
    folder = Path(folder)
    (folder / "edges.txt").unlink(missing_ok=True)
    spice.run(deck("noise_pfd", corner, pfd_settings(point, force=0, held=corner.vdd),
                   extra=f".include {spice.stdcell_netlist()}\n" + edges_instance()), folder, "edges")
    nodes = [stage[0] for path in PFD_PATHS.values() for stage in path]
    time, columns = spice.read_wrdata(folder / "edges.txt", len(nodes))
    return {node: crossing_slope(time, values, corner.vdd / 2, PFD_EDGE) for node, values in zip(nodes, columns)}


def edges_instance():
    nodes = " ".join(f"v(xpfd.{stage[0]})" if stage[0] not in ("up", "dn") else f"v({stage[0]})"
                     for path in PFD_PATHS.values() for stage in path)
    return "\n".join([
        "xpfd ref fb up upb dn dnb vdd 0 orplex_pfd",
        ".control",
        "run",
        f"wrdata edges.txt {nodes}",
        ".endc",
    ])


def trip_search(node, start, vdd, coarse=PFD_COARSE, fine=PFD_FINE):
    """Control lines that sweep force from the idle side to where `node` sits at VDD/2.

    Every sweep starts on the idle side of the trip point, so the PFD's latches keep their state,
    and the last one ends at the trip point, whose node voltages seed the noise run.
    """
    probe = f"v({node})" if node in ("up", "dn") else f"v(xpfd.{node})"
    sign = 1 if start < vdd / 2 else -1
    return "\n".join([
        f"xpfd ref fb up upb dn dnb vdd 0 force held {PFD_CUT}",
        ".control",
        f"dc vforce {start:g} {vdd - start:g} {sign * coarse:g}",
        f"meas dc trip when {probe}={vdd / 2:g} cross=1",
        f"let first = trip - {sign * fine / 2:g}",
        f"let last = trip + {sign * fine / 2:g}",
        f"dc vforce $&first $&last {sign * fine / 100:g}",
        f"meas dc level when {probe}={vdd / 2:g} cross=1",
        f"let first = level - {sign * fine / 2:g}",
        f"let last = level + {sign * 1e-9:g}",
        f"dc vforce $&first $&last {sign * fine / 50:g}",
        "set filetype=ascii",
        "write sweep.raw",
        ".endc",
    ])


def stage_noise(node):
    probe = f"v({node})" if node in ("up", "dn") else f"v(xpfd.{node})"
    return "\n".join([
        f"xpfd ref fb up upb dn dnb vdd 0 force held {PFD_CUT}",
        ".control",
        "set sqrnoise",
        "set filetype=ascii",
        f"noise {probe} vforce dec 20 1k 1t 1",
        "setplot previous",
        "write stage.raw",
        ".endc",
    ])


def trip_state(path, node, vdd, tolerance=0.05):
    """Force level and node voltages at the last point of the trip search."""
    names, values = read_raw(path, densities=False)
    last = dict(zip(names, values[-1]))
    probe = f"v({node})" if node in ("up", "dn") else f"v(xpfd.{node})"
    if "v(v-sweep)" not in last or probe not in last:
        raise MeasurementError(f"{path}: the sweep lacks its level or {probe}")
    if abs(last[probe] - vdd / 2) > tolerance:
        raise MeasurementError(f"{path}: {probe} ends at {last[probe]:.3f} V, not near VDD/2")
    nodesets = [f"{name}={value:.9g}" for name, value in last.items()
                if name.startswith("v(") and "#" not in name and name != "v(v-sweep)"]
    return last["v(v-sweep)"], nodesets


def pfd_settings(point, force, held):
    return dict(vctrl=point["vctrl"], code=point["code"], force=force, held=held, edge=PFD_EDGE,
                stop=PFD_STOP, step=PFD_STEP)


def pfd_stage(corner, point, folder, cell_text, stage):
    """.noise at one stage's node, its path input cut and held at the trip point by force.

    The trip point is found by DC sweeps of the PFD alone in a first run. The noise run starts
    from its node voltages, because a fresh operating point there needed source stepping (about
    5 s a stage). The stages after the node settle at their own DC response to it, which sets
    the node's Miller load.
    """
    node, _, idle, devices, held = stage
    folder = Path(folder)
    cut = cut_pfd(cell_text, devices, held)
    vdd = corner.vdd
    start = vdd * idle
    cells = f".include {spice.stdcell_netlist()}"
    (folder / "sweep.raw").unlink(missing_ok=True)
    spice.run(deck("noise_trip", corner, dict(force=start, held=vdd), "\n".join([cut, trip_search(node, start, vdd)])),
              folder, "noise_trip")
    level, nodesets = trip_state(folder / "sweep.raw", node, vdd)
    seeds = "\n".join(".nodeset " + " ".join(nodesets[index:index + 8]) for index in range(0, len(nodesets), 8))
    (noise,) = run_deck("noise_pfd", corner, pfd_settings(point, level, vdd), folder, ("stage.raw",),
                        "\n".join([cut, cells, seeds, stage_noise(node)]))
    return noise


def pfd_sources(corner, point, folder, frequency, workers=bench.WORKERS):
    folder = Path(folder)
    cell_text = subcircuit_text(Path(corner.netlist).read_text(), PFD_CELL)
    jobs = [(pfd_slopes, corner, point, folder / "edges")]
    stages = [stage for path in PFD_PATHS.values() for stage in path]
    jobs += [(pfd_stage, corner, point, folder / stage[0], cell_text, stage) for stage in stages]
    slopes, *noises = bench.run_jobs(jobs, workers)

    reference = point["record"].reference
    variances, flicker = [], np.zeros(np.size(frequency))
    rows = {}
    for stage, noise in zip(stages, noises):
        node = stage[0]
        thermal, slow = noise.select(lambda path: True)
        total = np.trapezoid(thermal, noise.frequency)
        variance = edge_variance(total, slopes[node])
        variances.append(variance)
        flicker = flicker + on_grid(noise.frequency, slow, frequency) / slopes[node] ** 2
        rows[node] = (math.sqrt(total), slopes[node], math.sqrt(variance))
    density = timing_density(variances, flicker, reference)
    figures = {}
    for node, (noise_v, slope, sigma) in rows.items():
        figures[f"{node} noise mV"] = noise_v * 1e3
        figures[f"{node} slew V/ns"] = slope * 1e-9
        figures[f"{node} edge noise fs"] = sigma * 1e15
    figures["edge noise per cycle fs rms"] = 1e15 * math.sqrt(sum(variances))
    figures["timing noise at 1 MHz s^2/Hz"] = at(frequency, density, 1e6)
    figures["timing noise at 10 kHz s^2/Hz"] = at(frequency, density, 10e3)
    note = ("estimate: each stage from ref and fb to up and dn held at its trip point with its path input "
            "cut and driven ideally; thermal .noise integrated to 1 THz over the stage's slew at the edge "
            "(simultaneous ref and fb edges, pump as load), one sample a reference cycle, white up to f_ref / 2; "
            "flicker as v / slew")
    return [dict(name="PFD edges", group="pfd", kind="input", psd=density, note=note, figures=figures)]


# ==============================================================================
# Sources
# ==============================================================================
def sources(corner, point, folder, frequency, log=print):
    """Bias path, pump, filter and PFD noise sources at the lock point (see the noise bench)."""
    folder = Path(folder)
    frequency = np.asarray(frequency, float)
    jobs = [(shift_run, corner, point, folder / "shift" / name, shift_n, shift_p)
            for name, shift_n, shift_p in (("vbn_up", SHIFT, 0.0), ("vbn_down", -SHIFT, 0.0),
                                           ("vbp_up", 0.0, SHIFT), ("vbp_down", 0.0, -SHIFT))]
    jobs += [(v2i_run, corner, point, folder / "v2i"),
             (run_deck, "noise_pump", corner, dict(vctrl=point["vctrl"], code=point["code"]), folder / "pump",
              ("pump.raw",)),
             (run_deck, "noise_filter", corner, dict(vctrl=point["vctrl"]), folder / "filter", ("filter.raw",))]
    *shifted, lines, (pump,), (loop_filter,) = bench.run_jobs(jobs)
    for name, value in zip(("vbn up", "vbn down", "vbp up", "vbp down"), shifted):
        log(f"bias noise: {name} {SHIFT * 1e3:g} mV: {value / 1e6:.3f} MHz")

    found = bias_sources(point, shifted, lines, frequency)
    found += pump_sources(point, pump, frequency)
    found += filter_sources(point, loop_filter, frequency, corner.temp)
    found += pfd_sources(corner, point, folder / "pfd", frequency)
    return found


# ==============================================================================
# Development run
# ==============================================================================
def print_sources(found, log=print):
    for source in found:
        log(f"{source['name']} ({source['group']}, {source['kind']}): {source['note']}")
        for key, value in source.get("figures", {}).items():
            shown = f"{value:.4g}" if isinstance(value, float) else value
            log(f"    {key}: {shown}")


def open_loop_phase(point, source, frequency):
    """A source's output phase density in rad^2/Hz with the loop open, from the model's fit."""
    record, vctrl = point["record"], point["vctrl"]
    s = 2j * np.pi * frequency
    series = record.c1 * record.c2 / (record.c1 + record.c2)
    impedance = (1 + s * record.r * record.c1) / (s * (record.c1 + record.c2) * (1 + s * record.r * series))
    v2i = np.array([record.v2i(vctrl, value)[0] for value in frequency])
    to_phase = (point["kvco"] * v2i / frequency) ** 2
    kind, psd = source["kind"], np.asarray(source["psd"], float)
    if kind == "phase":
        return psd
    if kind == "vctrl":
        return psd * to_phase
    if kind == "current":
        return psd * np.abs(impedance) ** 2 * to_phase
    if kind == "input":
        return psd * (2 * np.pi * point["n"] * record.reference) ** 2
    raise MeasurementError(f"unknown source kind {kind!r}")


def loop_gain(point, frequency):
    from orplex import model

    return np.array([model.loop_gain(point["record"], point["band"], point["n"], point["code"], value)
                     for value in frequency])


def integrated(point, phase, frequency, gain, kind="phase", low=10e3, high=25e6):
    """rms jitter in s of an open-loop phase density, shaped by the model's loop and integrated."""
    shaping = np.abs(gain / (1 + gain)) ** 2 if kind == "input" else np.abs(1 / (1 + gain)) ** 2
    inside = (frequency >= low) & (frequency <= high)
    variance = np.trapezoid((phase * shaping)[inside], frequency[inside])
    return math.sqrt(variance) / (2 * np.pi * point["n"] * point["record"].reference)


def closed_loop_jitter(point, found, frequency):
    """rms jitter in s of each group with the model's loop at the lock point."""
    gain = loop_gain(point, frequency)
    groups = {}
    for source in found:
        jitter = integrated(point, open_loop_phase(point, source, frequency), frequency, gain, source["kind"])
        groups[source["group"]] = math.hypot(groups.get(source["group"], 0.0), jitter)
    return groups


def device_jitter(point, folder, dfdvbn, dfdvbp, frequency):
    """(jitter in s, device, kind, entry) of every V2I generator kind, largest first, with the loop."""
    lines = [read_noise(Path(folder) / name) for name in ("vbn.raw", "vbp.raw", "across.raw")]
    gain = loop_gain(point, frequency)
    rows = []
    for path in lines[0].devices:
        if path.startswith("xv2i."):
            for kind in ("thermal", "flicker"):
                density = coherent(dfdvbn, dfdvbp, *(run.devices[path][kind] for run in lines))
                phase = on_grid(lines[0].frequency, density, frequency) / frequency ** 2
                rows.append((integrated(point, phase, frequency, gain), path, kind, v2i_entry(path)))
    return sorted(rows, reverse=True)


def main(arguments=None):
    sys.path.insert(0, str(spice.ROOT / "bench"))
    import loop

    from orplex import fit, model, pump

    parser = argparse.ArgumentParser(description="Bias path, pump, filter and PFD noise at the lock point.")
    parser.add_argument("--corner", default="tt", choices=sorted(spice.CORNERS))
    parser.add_argument("--out", default="build/bias", help="run folder")
    options = parser.parse_args(arguments)

    folder = Path(options.out).resolve()
    corner = fit.HandCorner(options.corner, folder)
    before = os.times()
    at_vmid = fit.vmid_sweep(corner, folder / "fit" / "tuning", bands=())[0]
    band = loop.pick_band(at_vmid)
    record = fit.measure(corner, folder / "fit", bands=[band], bias=False, at_vmid=at_vmid)
    lock = model.lock_point(record, band, bench.N_TARGET)
    if lock is None:
        raise MeasurementError(f"band {band} does not lock at N = {bench.N_TARGET}")
    vctrl, slope = lock
    code = pump.table_code(band)[0]
    point = dict(band=band, vctrl=vctrl, n=bench.N_TARGET, code=code, record=record, kvco=slope)
    middle = os.times()
    print(f"bias noise: band {band}, code {code}, lock at {vctrl:.4f} V, {slope / 1e6:.1f} MHz/V "
          f"({cpu_between(before, middle):.0f} s of ngspice CPU for the operating point)")

    frequency = np.logspace(3, 8, 201)
    found = sources(corner, point, folder / "noise", frequency)
    after = os.times()
    print_sources(found)
    for source in found:
        phase = open_loop_phase(point, source, frequency)
        print(f"bias noise: {source['name']}: {dbc(at(frequency, phase, 1e6)):.1f} dBc/Hz at 1 MHz, loop open")
    for group, jitter in closed_loop_jitter(point, found, frequency).items():
        print(f"bias noise: {group}: {jitter * 1e12:.2f} ps rms from 10 kHz to 25 MHz with the model's loop "
              f"(code {code}), estimate")

    # bias path by device and by entry, with the loop
    figures = found[0]["figures"]
    rows = device_jitter(point, folder / "noise" / "v2i", figures["dF/dvbn MHz/V"] * 1e6,
                         figures["dF/dvbp MHz/V"] * 1e6, frequency)
    total = sum(jitter ** 2 for jitter, *_ in rows)
    for jitter, path, kind, entry in rows[:16]:
        print(f"bias noise: {path} {kind} ({entry}): {jitter * 1e12:.2f} ps, {jitter ** 2 / total:.1%} of the bias path")
    for entry in V2I_ENTRY:
        for kind in ("thermal", "flicker"):
            part = sum(jitter ** 2 for jitter, _, other_kind, other in rows
                       if other == entry and other_kind == kind)
            print(f"bias noise: {entry} {kind}: {math.sqrt(part) * 1e12:.2f} ps, {part / total:.1%} of the bias path")
    print(f"bias noise: {cpu_between(middle, after):.0f} s of ngspice CPU for these sources; every figure is an "
          "estimate from .noise and simulated sensitivities, with the reference taken as noiseless")


def cpu_between(before, after):
    return after.children_user + after.children_system - before.children_user - before.children_system


if __name__ == "__main__":
    main()
