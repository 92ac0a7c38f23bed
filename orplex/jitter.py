# ------------------------------------------------------------------------------
# jitter.py  loop shaping, integrated jitter and phase noise
# ------------------------------------------------------------------------------
import math
from dataclasses import dataclass

import numpy as np

from orplex import model
from orplex.measure import MeasurementError

# ==============================================================================
# Settings
# ==============================================================================
BAND = (10e3, 25e6)
GRID = (1e3, 100e6)
POINTS_PER_DECADE = 100
SPOT = 1e6

GROUPS = ("ring", "bias", "pump", "filter", "pfd")
KINDS = ("phase", "vctrl", "current", "input")
OSCILLATOR_GROUPS = ("ring", "bias")

# the grid check's Lorentzian corner, near the loop's crossover
CHECK_CORNER = 2e6
CHECK_TOLERANCE = 1e-3


class JitterError(MeasurementError):
    pass


def grid(low=GRID[0], high=GRID[1], per_decade=POINTS_PER_DECADE):
    """Offsets in Hz, evenly spaced in log f with both ends included."""
    if not (0 < low < high) or per_decade < 1:
        raise JitterError("a frequency grid needs 0 < low < high and a point a decade or more")
    count = int(round(math.log10(high / low) * per_decade)) + 1
    return np.logspace(math.log10(low), math.log10(high), max(count, 2))


# ==============================================================================
# Source records
# ==============================================================================
def _grid(frequency):
    frequency = np.asarray(frequency, dtype=float)
    if frequency.ndim != 1 or frequency.size < 2:
        raise JitterError("the frequency grid needs two points or more")
    if not np.all(np.isfinite(frequency)) or frequency[0] <= 0 or np.any(np.diff(frequency) <= 0):
        raise JitterError("the frequency grid must be positive and increase strictly")
    return frequency


def check_source(source, frequency):
    """The source record with its psd as an array; a malformed record raises JitterError."""
    if not isinstance(source, dict):
        raise JitterError(f"a source record must be a dict, not {type(source).__name__}")
    name = source.get("name")
    if not isinstance(name, str) or not name.strip():
        raise JitterError("a source record has no name")
    if source.get("group") not in GROUPS:
        raise JitterError(f"source {name!r}: group {source.get('group')!r} is not one of {', '.join(GROUPS)}")
    if source.get("kind") not in KINDS:
        raise JitterError(f"source {name!r}: kind {source.get('kind')!r} is not one of {', '.join(KINDS)}")
    note = source.get("note")
    if not isinstance(note, str) or not note.strip():
        raise JitterError(f"source {name!r} has no note")
    try:
        psd = np.asarray(source.get("psd"), dtype=float)
    except (TypeError, ValueError) as error:
        raise JitterError(f"source {name!r}: psd is not numeric ({error})") from error
    if psd.shape != np.shape(frequency):
        raise JitterError(f"source {name!r}: psd has shape {psd.shape}, the grid {np.shape(frequency)}")
    if not np.all(np.isfinite(psd)):
        raise JitterError(f"source {name!r}: psd holds a value that is not finite")
    if not np.all(psd > 0):
        raise JitterError(f"source {name!r}: psd holds a value that is not positive")
    figures = source.get("figures") or {}
    if not isinstance(figures, dict):
        raise JitterError(f"source {name!r}: figures must be a dict")
    for key, value in figures.items():
        if not isinstance(value, (int, float)) or not math.isfinite(value):
            raise JitterError(f"source {name!r}: figure {key!r} is not a finite number")
    return dict(source, psd=psd, figures=dict(figures))


def check_sources(sources, frequency, groups=GROUPS):
    """Every record checked, names unique, and every group given at least one source."""
    frequency = _grid(frequency)
    records = [check_source(source, frequency) for source in sources]
    names = [record["name"] for record in records]
    repeated = sorted({name for name in names if names.count(name) > 1})
    if repeated:
        raise JitterError(f"source names repeat: {', '.join(repeated)}")
    missing = [group for group in groups if not any(record["group"] == group for record in records)]
    if missing:
        raise JitterError(f"no source for {', '.join(missing)}")
    return records


# ==============================================================================
# Loop
# ==============================================================================
@dataclass(eq=False)
class Loop:
    """The loop's terms on a frequency grid.

    gain is the open-loop gain G (1/N included), v2i the V2I's response relative to DC,
    impedance the filter's in ohms, kvco the oscillator's gain in Hz/V and output the output
    frequency in Hz.
    """

    frequency: np.ndarray
    gain: np.ndarray
    v2i: np.ndarray
    impedance: np.ndarray
    kvco: float
    output: float
    label: str = ""

    def __post_init__(self):
        self.frequency = _grid(self.frequency)
        for name in ("gain", "v2i", "impedance"):
            values = np.asarray(getattr(self, name), dtype=complex)
            if values.shape != self.frequency.shape or not np.all(np.isfinite(values)):
                raise JitterError(f"loop {name} must be finite on the grid")
            setattr(self, name, values)
        for name in ("kvco", "output"):
            value = float(getattr(self, name))
            if not (math.isfinite(value) and value > 0):
                raise JitterError(f"loop {name} must be positive, not {value}")
            setattr(self, name, value)

    def error(self):
        """|1/(1+G)|^2, the shaping of every source inside the loop."""
        return 1 / np.abs(1 + self.gain) ** 2

    def tracking(self):
        """|G/(1+G)|^2, the output phase over the reference phase divided by N."""
        return np.abs(self.gain / (1 + self.gain)) ** 2


def near_lock_scale(record):
    """The pump charge's gain near zero over the on-times' gain; the fit must hold the charge."""
    if not record.pfd_charge:
        raise JitterError("the fit holds no pump charge, so the loop's gain near lock is unknown")
    on_time = record.pfd_gain()
    charge = record.pfd_gain(charge=True)
    if not (on_time > 0 and charge > 0):
        raise JitterError(f"PFD gains near zero of {on_time:.3f} (on-time) and {charge:.3f} (charge) "
                          "are not both positive")
    return charge / on_time


def filter_impedance(record, frequency):
    """Impedance from vctrl to vss of R in series with C1, C2 across both."""
    s = 2j * np.pi * np.asarray(frequency, dtype=float)
    series = record.c1 * record.c2 / (record.c1 + record.c2)
    return (1 + s * record.r * record.c1) / (s * (record.c1 + record.c2) * (1 + s * record.r * series))


def loop_at(record, band, n, code, kvco, vctrl, frequency, scale=1.0, label=""):
    """The model's loop at the lock point, its gain multiplied by scale."""
    frequency = _grid(frequency)
    gain = scale * np.array([model.loop_gain(record, band, n, code, value) for value in frequency])
    v2i = []
    for value in frequency:
        magnitude, lag = record.v2i(vctrl, value)
        v2i.append(magnitude * complex(math.cos(math.radians(lag)), -math.sin(math.radians(lag))))
    return Loop(frequency, gain, np.array(v2i), filter_impedance(record, frequency), kvco,
                n * record.reference, label)


def crossover(record, band, n, code, scale=1.0):
    """Unity-gain frequency in Hz and phase margin in degrees of the model's loop times scale."""
    def gain(frequency):
        return scale * model.loop_gain(record, band, n, code, frequency)

    low, high = 1e3, 1e10
    if not abs(gain(low)) > 1 > abs(gain(high)):
        raise JitterError("the loop gain does not cross unity between 1 kHz and 10 GHz")
    while high / low > 1 + 1e-9:
        middle = math.sqrt(low * high)
        low, high = (middle, high) if abs(gain(middle)) > 1 else (low, middle)
    frequency = math.sqrt(low * high)
    return frequency, 180 + math.degrees(np.angle(gain(frequency)))


# ==============================================================================
# Shaping and integration
# ==============================================================================
def open_phase(source, loop):
    """The source as the output's excess phase with the loop open, rad^2/Hz.

    Input timing has no open-loop output and raises JitterError.
    """
    psd, kind, f = source["psd"], source["kind"], loop.frequency
    if kind == "phase":
        return psd
    if kind == "current":
        psd = np.abs(loop.impedance) ** 2 * psd
        kind = "vctrl"
    if kind == "vctrl":
        return np.abs(loop.v2i) ** 2 * loop.kvco ** 2 * psd / f ** 2
    raise JitterError(f"source {source['name']!r}: input timing has no open-loop output phase")


def output_phase(source, loop):
    """The source as the output's phase with the loop closed, rad^2/Hz.

    Input timing t at the PFD moves the reference's phase by 2 pi f_ref t, which reaches the
    output through N G/(1+G), so the output sees (2 pi f_out)^2 S_t |G/(1+G)|^2.
    """
    if source["kind"] == "input":
        return (2 * math.pi * loop.output) ** 2 * source["psd"] * loop.tracking()
    return open_phase(source, loop) * loop.error()


def _log_interp(frequency, psd, at):
    return float(np.exp(np.interp(math.log(at), np.log(frequency), np.log(psd))))


def integrate(frequency, psd, band=BAND):
    """Integral of a one-sided psd over band, trapezoidal in ln f, the ends log-log interpolated."""
    frequency = _grid(frequency)
    psd = np.asarray(psd, dtype=float)
    low, high = band
    if psd.shape != frequency.shape or not np.all(np.isfinite(psd)) or np.any(psd <= 0):
        raise JitterError("the psd must be finite and positive on the grid")
    if not (frequency[0] <= low < high <= frequency[-1]):
        raise JitterError(f"the grid {frequency[0]:g} to {frequency[-1]:g} Hz does not cover "
                          f"{low:g} to {high:g} Hz")
    inside = (frequency > low) & (frequency < high)
    if np.count_nonzero(inside) < 2:
        raise JitterError("the grid holds fewer than two points inside the band")
    points = np.concatenate(([low], frequency[inside], [high]))
    values = np.concatenate(([_log_interp(frequency, psd, low)], psd[inside],
                             [_log_interp(frequency, psd, high)]))
    return float(np.trapezoid(values * points, np.log(points)))


def spot_dbc(frequency, psd, at=SPOT):
    """L = 10 log10(S_phi / 2) in dBc/Hz at one offset, log-log interpolated."""
    frequency = _grid(frequency)
    if not frequency[0] <= at <= frequency[-1]:
        raise JitterError(f"{at:g} Hz lies outside the grid")
    return 10 * math.log10(_log_interp(frequency, np.asarray(psd, dtype=float), at) / 2)


def grid_check(frequency, corner=CHECK_CORNER, band=BAND):
    """Relative error of the grid's integral of 1/(f^2 + fc^2) against its closed form."""
    frequency = _grid(frequency)
    numeric = integrate(frequency, 1 / (frequency ** 2 + corner ** 2), band)
    exact = (math.atan(band[1] / corner) - math.atan(band[0] / corner)) / corner
    return numeric / exact - 1


# ==============================================================================
# Budget
# ==============================================================================
@dataclass(eq=False)
class Budget:
    """Integrated jitter of every source and in sum, through one loop."""

    loop: Loop
    names: list
    groups: list
    output: dict
    variance: dict
    total: float

    def jitter(self, name=None):
        """rms jitter in s of one source, or of the sum."""
        variance = self.total if name is None else self.variance[name]
        return math.sqrt(variance) / (2 * math.pi * self.loop.output)

    def share(self, name):
        """The source's fraction of the summed phase variance."""
        return self.variance[name] / self.total

    def group_jitter(self, group):
        variance = sum(self.variance[name] for name, owner in zip(self.names, self.groups) if owner == group)
        return math.sqrt(variance) / (2 * math.pi * self.loop.output)

    def summed(self):
        """The closed-loop output phase psd of every source together."""
        return sum(self.output[name] for name in self.names)


def budget(sources, loop, band=BAND):
    """Every checked source shaped by the loop and integrated over band; the sources are taken as
    uncorrelated, so their variances add."""
    output, variance = {}, {}
    for source in sources:
        output[source["name"]] = output_phase(source, loop)
        variance[source["name"]] = integrate(loop.frequency, output[source["name"]], band)
    total = sum(variance.values())
    if not (math.isfinite(total) and total > 0):
        raise JitterError("the summed phase variance is not positive")
    return Budget(loop, [source["name"] for source in sources], [source["group"] for source in sources],
                  output, variance, total)


def free_running(sources, loop, groups=OSCILLATOR_GROUPS):
    """Open-loop output phase psd of the oscillator's sources together (ring and bias path)."""
    chosen = [source for source in sources if source["group"] in groups]
    if not chosen:
        raise JitterError(f"no source in {', '.join(groups)}")
    return sum(open_phase(source, loop) for source in chosen)


def worse(budgets):
    """The budget with the larger summed jitter; the first one on a tie."""
    if not budgets:
        raise JitterError("no budget to compare")
    best = 0
    for index, item in enumerate(budgets):
        if item.total > budgets[best].total:
            best = index
    return budgets[best]


# ==============================================================================
# Figure of merit
# ==============================================================================
def figure_of_merit(jitter_s, power_mw):
    """10 log10((sigma_t / 1 s)^2 (P / 1 mW)) in dB, after Gao, Klumperink, Geraedts and Nauta,
    "Jitter Analysis and a Benchmarking Figure-of-Merit for Phase-Locked Loops" (IEEE TCAS-II,
    2009)."""
    jitter_s, power_mw = float(jitter_s), float(power_mw)
    if not (math.isfinite(jitter_s) and jitter_s > 0):
        raise JitterError(f"jitter must be positive, not {jitter_s}")
    if not (math.isfinite(power_mw) and power_mw > 0):
        raise JitterError(f"power must be positive, not {power_mw}")
    return 10 * math.log10(jitter_s ** 2 * power_mw)
