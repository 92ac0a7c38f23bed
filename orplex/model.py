# ------------------------------------------------------------------------------
# model.py  loop model: fit record, small-signal loop, edge-by-edge loop
# ------------------------------------------------------------------------------
import bisect
import json
import math
from dataclasses import asdict, dataclass, field
from pathlib import Path

from orplex import measure
from orplex.measure import MeasurementError

REFERENCE_HZ = 50e6
UNIT_CURRENT = 5e-6

# PFD gain is read from the measured transfer within this offset of zero
PFD_GAIN_SPAN = 50e-12

# the edge-by-edge loop's single V2I pole matches the measured lag at these frequencies
LAG_MATCH = (1.0e6, 1.5e6, 2.0e6, 2.5e6, 3.0e6)

# time steps of the edge-by-edge loop
STEP_RUNNING = 0.5e-9
STEP_HOLD = 0.2e-9


def pump_code_current(code):
    """Nominal pump current of a code, (code + 1) x 5 uA."""
    if not 0 <= int(code) <= 7:
        raise MeasurementError(f"pump code {code} outside 0..7")
    return (int(code) + 1) * UNIT_CURRENT


# ==============================================================================
# Fit record
# ==============================================================================
def _increasing(name, values, least=2):
    values = [float(value) for value in values]
    if len(values) < least:
        raise MeasurementError(f"{name} needs at least {least} points")
    if not all(math.isfinite(value) for value in values):
        raise MeasurementError(f"{name} holds a non-finite value")
    if any(b <= a for a, b in zip(values, values[1:])):
        raise MeasurementError(f"{name} must increase strictly")
    return values


def _table(name, table, length, positive=True):
    result = {}
    for key, values in table.items():
        try:
            index = int(key)
        except (TypeError, ValueError) as error:
            raise MeasurementError(f"{name}: key {key!r} is not a code") from error
        values = [float(value) for value in values]
        if len(values) != length:
            raise MeasurementError(f"{name}[{index}] has {len(values)} points, {length} expected")
        if not all(math.isfinite(value) for value in values):
            raise MeasurementError(f"{name}[{index}] holds a non-finite value")
        if positive and any(value <= 0 for value in values):
            raise MeasurementError(f"{name}[{index}] holds a value that is not positive")
        result[index] = values
    if not result:
        raise MeasurementError(f"{name} is empty")
    return result


def _interp(xs, ys, x):
    """Piecewise-linear interpolation, clamped at both ends."""
    if x <= xs[0]:
        return ys[0]
    if x >= xs[-1]:
        return ys[-1]
    index = bisect.bisect_right(xs, x)
    x0, x1 = xs[index - 1], xs[index]
    y0, y1 = ys[index - 1], ys[index]
    return y0 + (y1 - y0) * (x - x0) / (x1 - x0)


def _spectrum(frequencies, values, frequency, proportional):
    """Interpolation in frequency, in which a lag well below its poles is linear. Outside the grid
    a proportional value (a lag) grows as frequency, like a pole's lag below it and faster than any
    lag above it, and a gain is held."""
    if frequency <= frequencies[0] or frequency >= frequencies[-1]:
        edge = 0 if frequency <= frequencies[0] else -1
        return values[edge] * frequency / frequencies[edge] if proportional else values[edge]
    return _interp(frequencies, values, frequency)


def equivalent_pole(frequencies, lags):
    """Single pole whose lag best matches the lags in degrees, least squares on tan(lag)."""
    if len(frequencies) != len(lags) or not frequencies:
        raise MeasurementError("equivalent pole needs one lag a frequency")
    if not all(math.isfinite(lag) and 0 < lag < 90 for lag in lags):
        raise MeasurementError("equivalent pole needs lags between 0 and 90 degrees")
    tangents = [math.tan(math.radians(lag)) for lag in lags]
    inverse = sum(f * value for f, value in zip(frequencies, tangents)) / sum(f * f for f in frequencies)
    return 1 / inverse


def _rows(name, rows, count, length, positive):
    rows = [[float(value) for value in row] for row in rows]
    if len(rows) != count or any(len(row) != length for row in rows):
        raise MeasurementError(f"{name} must hold {count} rows of {length} points")
    if not all(math.isfinite(value) for row in rows for value in row):
        raise MeasurementError(f"{name} holds a non-finite value")
    if positive and any(value <= 0 for row in rows for value in row):
        raise MeasurementError(f"{name} holds a value that is not positive")
    return rows


@dataclass
class Fit:
    """Block parameters fitted at one corner and temperature.

    bias_start is None where it was not measured (a run that starts in lock needs none). tuning holds whole curves over levels for the bands measured from 0 to VDD; vmid_tuning holds
    the frequency at vmid of bands measured only there (the bands a band search visits).

    v2i_gain and v2i_lag hold the V2I's response as the ring sees it, one row a level of
    v2i_levels and one point a frequency of v2i_frequency (gain relative to DC, lag in degrees).
    A record without them (an older one) stands for the V2I by its single pole v2i_pole.

    pfd_charge holds the pump's net charge in each cycle of the PFD run, whose code gives
    pfd_current at vctrl = VDD/2. Without it the pump is taken to deliver its current for the
    net on-time pfd_net.
    """

    corner: str
    vdd: float
    temp: float
    levels: list
    tuning: dict
    pump_levels: list
    pump_up: dict
    pump_down: dict
    r: float
    c1: float
    c2: float
    pfd_offset: list
    pfd_net: list
    pfd_reset: float
    v2i_pole: float
    divider_delay: float
    hold_resistance: float
    vmid: float
    bias_start: "float | None"
    reference: float = REFERENCE_HZ
    vmid_tuning: dict = field(default_factory=dict)
    pfd_charge: list = field(default_factory=list)
    pfd_current: float = 0.0
    v2i_levels: list = field(default_factory=list)
    v2i_frequency: list = field(default_factory=list)
    v2i_gain: list = field(default_factory=list)
    v2i_lag: list = field(default_factory=list)
    window_tuning: dict = field(default_factory=dict)

    def __post_init__(self):
        self.vdd = float(self.vdd)
        self.temp = float(self.temp)
        self.levels = _increasing("levels", self.levels)
        self.tuning = _table("tuning", self.tuning, len(self.levels))
        self.pump_levels = _increasing("pump_levels", self.pump_levels)
        self.pump_up = _table("pump_up", self.pump_up, len(self.pump_levels))
        self.pump_down = _table("pump_down", self.pump_down, len(self.pump_levels))
        if set(self.pump_up) != set(self.pump_down):
            raise MeasurementError("pump_up and pump_down hold different codes")
        self.pfd_offset = _increasing("pfd_offset", self.pfd_offset, least=3)
        self.pfd_net = [float(value) for value in self.pfd_net]
        if len(self.pfd_net) != len(self.pfd_offset):
            raise MeasurementError("pfd_net and pfd_offset differ in length")
        if not (self.pfd_offset[0] < 0 < self.pfd_offset[-1]):
            raise MeasurementError("pfd_offset must span zero")
        self.vmid_tuning = {int(band): float(value) for band, value in self.vmid_tuning.items()}
        for name in ("vdd", "r", "c1", "c2", "pfd_reset", "v2i_pole", "hold_resistance", "vmid",
                     "reference"):
            value = float(getattr(self, name))
            if not (math.isfinite(value) and value > 0):
                raise MeasurementError(f"{name} must be positive, not {value}")
            setattr(self, name, value)
        for name in ("divider_delay", "bias_start"):
            if name == "bias_start" and self.bias_start is None:
                continue
            value = float(getattr(self, name))
            if not (math.isfinite(value) and value >= 0):
                raise MeasurementError(f"{name} must not be negative, not {value}")
            setattr(self, name, value)
        if any(value <= 0 for value in self.vmid_tuning.values()):
            raise MeasurementError("vmid_tuning holds a value that is not positive")
        self.pfd_current = float(self.pfd_current)
        if self.pfd_charge or self.pfd_current:
            self.pfd_charge = [float(value) for value in self.pfd_charge]
            if len(self.pfd_charge) != len(self.pfd_offset) or not all(map(math.isfinite, self.pfd_charge)):
                raise MeasurementError("pfd_charge needs one finite value an offset")
            if not (math.isfinite(self.pfd_current) and self.pfd_current > 0):
                raise MeasurementError(f"pfd_current must be positive, not {self.pfd_current}")
            if not self.pfd_charge[0] < 0 < self.pfd_charge[-1]:
                raise MeasurementError("pfd_charge must take the offset's sign at both ends")
        if self.window_tuning:
            self.window_tuning = self._window_points(self.window_tuning)
        if self.v2i_levels or self.v2i_frequency or self.v2i_gain or self.v2i_lag:
            self.v2i_levels = _increasing("v2i_levels", self.v2i_levels, least=1)
            self.v2i_frequency = _increasing("v2i_frequency", self.v2i_frequency)
            if self.v2i_frequency[0] <= 0:
                raise MeasurementError("v2i_frequency must be positive")
            shape = (len(self.v2i_levels), len(self.v2i_frequency))
            self.v2i_gain = _rows("v2i_gain", self.v2i_gain, *shape, positive=True)
            self.v2i_lag = _rows("v2i_lag", self.v2i_lag, *shape, positive=False)
        self._curves = {}

    def _window_points(self, table):
        """Each band's points at the window's levels, None where not measured; the measured ones
        must run without a gap through vmid."""
        inside = self.window_levels()
        if len(inside) < 2 or abs(inside[0] - self.vdd / 4) > 1e-9 or abs(inside[-1] - 0.75 * self.vdd) > 1e-9:
            raise MeasurementError("window_tuning needs levels at both ends of the window")
        middle = min(range(len(inside)), key=lambda index: abs(inside[index] - self.vmid))
        result = {}
        for key, values in table.items():
            try:
                band = int(key)
            except (TypeError, ValueError) as error:
                raise MeasurementError(f"window_tuning: key {key!r} is not a band") from error
            if not 0 <= band <= 7 or band in self.tuning:
                raise MeasurementError(f"window_tuning band {band} is outside 0..7 or already in tuning")
            if len(values) != len(inside):
                raise MeasurementError(f"window_tuning[{band}] has {len(values)} points, {len(inside)} expected")
            values = [None if value is None else float(value) for value in values]
            if any(value is not None and not (math.isfinite(value) and value > 0) for value in values):
                raise MeasurementError(f"window_tuning[{band}] holds a value that is not a frequency")
            present = [index for index, value in enumerate(values) if value is not None]
            if not present or present != list(range(present[0], present[-1] + 1)) \
                    or not present[0] <= middle <= present[-1]:
                raise MeasurementError(f"window_tuning[{band}] must run without a gap through vmid")
            result[band] = values
        return result

    # ---- record ----------------------------------------------------------------
    def save(self, path, note=None):
        """Write the record as JSON; a note (what generated it) goes first, under "generated"."""
        record = asdict(self)
        for key in ("tuning", "pump_up", "pump_down", "vmid_tuning", "window_tuning"):
            record[key] = {str(index): values for index, values in sorted(record[key].items())}
        if note:
            record = {"generated": note, **record}
        Path(path).write_text(json.dumps(record, indent=1) + "\n")

    @classmethod
    def load(cls, path):
        path = Path(path)
        if not path.is_file():
            raise MeasurementError(f"{path}: no fit record")
        try:
            record = json.loads(path.read_text())
        except json.JSONDecodeError as error:
            raise MeasurementError(f"{path}: {error}") from error
        if not isinstance(record, dict):
            raise MeasurementError(f"{path}: not a fit record")
        record.pop("generated", None)
        try:
            return cls(**record)
        except TypeError as error:
            raise MeasurementError(f"{path}: {error}") from error

    # ---- oscillator ------------------------------------------------------------
    def _curve(self, band):
        """The band's curve over levels: measured, or a measured curve scaled to its vmid point."""
        band = int(band)
        if band in self.tuning:
            return self.tuning[band]
        if band not in self._curves:
            self._curves[band] = self._scaled_curve(band)
        return self._curves[band]

    def _scaled_curve(self, band):
        if not 0 <= band <= 7:
            raise MeasurementError(f"band {band} outside 0..7")
        nearest = min(self.tuning, key=lambda measured: (abs(measured - band), measured))
        base = self.tuning[nearest]
        at_vmid = _interp(self.levels, base, self.vmid)
        if band in self.vmid_tuning:
            ratio = self.vmid_tuning[band] / at_vmid
        else:
            # neither measured: the bank's steps are near equal in ratio, so take the geometric
            # step of the measured vmid points on either side
            ratio = self._band_ratio(nearest, band)
        return [value * ratio for value in base]

    def _band_ratio(self, measured, band):
        points = {index: _interp(self.levels, curve, self.vmid) for index, curve in self.tuning.items()}
        points.update({index: value for index, value in self.vmid_tuning.items() if index not in points})
        if len(points) < 2:
            raise MeasurementError(f"band {band} is not measured and one band gives no step")
        bands = sorted(points)
        step = (points[bands[-1]] / points[bands[0]]) ** (1.0 / (bands[-1] - bands[0]))
        return step ** (band - measured)

    def frequency(self, band, vctrl):
        return _interp(self.levels, self._curve(band), vctrl)

    def gain(self, band, vctrl):
        """Local slope of the band's curve in Hz/V (the segment holding vctrl)."""
        return _slope(self.levels, self._curve(band), vctrl)

    def window_levels(self):
        """The tuning levels from VDD/4 to 3VDD/4."""
        return [level for level in self.levels if self.vdd / 4 - 1e-9 <= level <= 0.75 * self.vdd + 1e-9]

    def measured(self, band):
        """(levels, frequencies) that were measured for the band, or None."""
        band = int(band)
        if band in self.tuning:
            return self.levels, self.tuning[band]
        if band in self.window_tuning:
            pairs = [(level, value) for level, value in zip(self.window_levels(), self.window_tuning[band])
                     if value is not None]
            return [level for level, _ in pairs], [value for _, value in pairs]
        return None

    # ---- V2I -------------------------------------------------------------------
    def v2i(self, vctrl, frequency):
        """(gain relative to DC, lag in degrees) of the V2I at vctrl and frequency.

        The measured response is interpolated between levels and held beyond the outer ones.
        """
        if not self.v2i_levels:
            ratio = frequency / self.v2i_pole
            return 1 / math.sqrt(1 + ratio * ratio), math.degrees(math.atan(ratio))
        gains = [_spectrum(self.v2i_frequency, row, frequency, False) for row in self.v2i_gain]
        lags = [_spectrum(self.v2i_frequency, row, frequency, True) for row in self.v2i_lag]
        if len(self.v2i_levels) == 1:
            return gains[0], lags[0]
        return _interp(self.v2i_levels, gains, vctrl), _interp(self.v2i_levels, lags, vctrl)

    def v2i_equivalent(self, vctrl):
        """Single pole in Hz that matches the V2I's lag at vctrl from 1 to 3 MHz."""
        if not self.v2i_levels:
            return self.v2i_pole
        return equivalent_pole(LAG_MATCH, [self.v2i(vctrl, frequency)[1] for frequency in LAG_MATCH])

    # ---- pump ------------------------------------------------------------------
    def currents(self, code, vctrl):
        code = int(code)
        if code not in self.pump_up:
            raise MeasurementError(f"pump code {code} not measured")
        return (_interp(self.pump_levels, self.pump_up[code], vctrl),
                _interp(self.pump_levels, self.pump_down[code], vctrl))

    # ---- PFD -------------------------------------------------------------------
    def pfd_transfer(self, offset):
        """Net (up - down) on-time for an fb-minus-ref offset; slope 1 beyond the measured span."""
        if offset < self.pfd_offset[0]:
            return self.pfd_net[0] + (offset - self.pfd_offset[0])
        if offset > self.pfd_offset[-1]:
            return self.pfd_net[-1] + (offset - self.pfd_offset[-1])
        return _interp(self.pfd_offset, self.pfd_net, offset)

    def pump_transfer(self, offset):
        """Net on-time that delivers the pump's measured charge at an fb-minus-ref offset.

        The pump's switching adds charge that depends on which input leads, which the logic
        on-times do not show, so the charge is taken where it was measured. Slope 1 beyond the span.
        """
        if not self.pfd_charge:
            return self.pfd_transfer(offset)
        nets = [charge / self.pfd_current for charge in self.pfd_charge]
        if offset < self.pfd_offset[0]:
            return nets[0] + (offset - self.pfd_offset[0])
        if offset > self.pfd_offset[-1]:
            return nets[-1] + (offset - self.pfd_offset[-1])
        return _interp(self.pfd_offset, nets, offset)

    def pfd_gain(self, charge=False):
        """Least-squares slope of the transfer within PFD_GAIN_SPAN of zero; with charge, of the
        on-time that the pump's measured charge stands for."""
        transfer = self.pump_transfer if charge else self.pfd_transfer
        points = [(x, transfer(x)) for x in self.pfd_offset if abs(x) <= PFD_GAIN_SPAN]
        if len(points) < 2:
            raise MeasurementError("PFD transfer has fewer than two points near zero")
        mean_x = sum(x for x, _ in points) / len(points)
        mean_y = sum(y for _, y in points) / len(points)
        spread = sum((x - mean_x) ** 2 for x, _ in points)
        if spread <= 0:
            raise MeasurementError("PFD transfer points near zero coincide")
        return sum((x - mean_x) * (y - mean_y) for x, y in points) / spread


def _slope(levels, curve, vctrl):
    index = min(max(bisect.bisect_right(levels, vctrl), 1), len(levels) - 1)
    return (curve[index] - curve[index - 1]) / (levels[index] - levels[index - 1])


def _crossing(levels, curve, target):
    for index in range(1, len(levels)):
        f0, f1 = curve[index - 1], curve[index]
        if f0 <= target <= f1 and f1 > f0:
            return levels[index - 1] + (target - f0) * (levels[index] - levels[index - 1]) / (f1 - f0)
    return None


# ==============================================================================
# Small-signal loop
# ==============================================================================
def lock_vctrl(fit, band, n):
    """vctrl at which the band runs at n times the reference; None outside the curve."""
    return _crossing(fit.levels, fit._curve(band), n * fit.reference)


def lock_point(fit, band, n):
    """(vctrl, Hz/V) of the band's lock at N = n, on its measured points where it has them."""
    points = fit.measured(band)
    levels, curve = points if points is not None else (fit.levels, fit._curve(band))
    vctrl = _crossing(levels, curve, n * fit.reference)
    if vctrl is None:
        return None
    return vctrl, _slope(levels, curve, vctrl)


def window_lock(fit, band, n):
    """Lock vctrl of a measured band when it lies inside VDD/4 to 3VDD/4, else None."""
    if fit.measured(band) is None:
        return None
    point = lock_point(fit, band, n)
    if point is None or not fit.vdd / 4 <= point[0] <= 0.75 * fit.vdd:
        return None
    return point[0]


def judged_pairs(fit, picks, n_range=range(8, 13)):
    """{(band, N): lock vctrl} of every pair whose lock lies inside the window, and of the picks.

    Every band must have been measured from vmid out to each end of the window, or to a level
    beyond the lowest or highest target, or a pair that locks there would go unjudged. picks
    ({N: band}) are judged wherever they lock.
    """
    low, high = min(n_range) * fit.reference, max(n_range) * fit.reference
    bottom, top = fit.vdd / 4, 0.75 * fit.vdd
    short = []
    for band in range(8):
        points = fit.measured(band)
        if points is None:
            short.append(band)
            continue
        levels, curve = points
        inside = [(level, value) for level, value in zip(levels, curve) if bottom - 1e-9 <= level <= top + 1e-9]
        if not inside or not (inside[0][0] <= bottom + 1e-9 or inside[0][1] <= low) \
                or not (inside[-1][0] >= top - 1e-9 or inside[-1][1] >= high):
            short.append(band)
    if short:
        raise MeasurementError(f"bands {short} were not measured far enough over the window")
    pairs = {}
    for n in n_range:
        for band in range(8):
            vctrl = window_lock(fit, band, n)
            if vctrl is not None:
                pairs[band, n] = vctrl
    for n, band in picks.items():
        point = lock_point(fit, band, n)
        if point is not None:
            pairs[band, n] = point[0]
    return dict(sorted(pairs.items()))


def worst_pairs(results):
    """Least and greatest crossover and least margin, each with its pair.

    results maps (band, N) to (crossover, margin). A tie keeps the pair first in band and N order.
    """
    if not results:
        raise MeasurementError("no pair to judge")
    for pair, (crossover, margin) in results.items():
        if not (math.isfinite(crossover) and crossover > 0 and math.isfinite(margin)):
            raise MeasurementError(f"pair {pair}: crossover {crossover} or margin {margin} is not a measurement")
    pairs = sorted(results)
    return dict(
        bw_min=min(pairs, key=lambda pair: results[pair][0]),
        bw_max=max(pairs, key=lambda pair: (results[pair][0], [-value for value in pair])),
        pm_min=min(pairs, key=lambda pair: results[pair][1]),
    )


def _terms(fit, band, n, code):
    point = lock_point(fit, band, n)
    if point is None:
        raise MeasurementError(f"band {band} does not reach {n * fit.reference / 1e6:.0f} MHz")
    vctrl, slope = point
    up, down = fit.currents(code, vctrl)
    kvco = 2 * math.pi * slope
    if not kvco > 0:
        raise MeasurementError(f"band {band} has no positive gain at {vctrl:.3f} V")
    return dict(
        kpd=fit.pfd_gain() * 0.5 * (up + down) / (2 * math.pi),
        kvco=kvco,
        series=fit.c1 * fit.c2 / (fit.c1 + fit.c2),
        delay=0.5 / fit.reference + fit.divider_delay,
        vctrl=vctrl,
    )


def loop_gain(fit, band, n, code, frequency):
    """Open-loop gain at one frequency (complex)."""
    terms = _terms(fit, band, n, code)
    s = 2j * math.pi * frequency
    impedance = (1 + s * fit.r * fit.c1) / (s * (fit.c1 + fit.c2) * (1 + s * fit.r * terms["series"]))
    gain, lag = fit.v2i(terms["vctrl"], frequency)
    v2i = gain * complex(math.cos(math.radians(lag)), -math.sin(math.radians(lag)))
    delay = complex(math.cos(-2 * math.pi * frequency * terms["delay"]),
                    math.sin(-2 * math.pi * frequency * terms["delay"]))
    return terms["kpd"] * impedance * terms["kvco"] / (s * n) * v2i * delay


def _margin(fit, terms, frequency):
    """180 degrees plus the loop's phase, summed term by term so that nothing wraps."""
    w = 2 * math.pi * frequency
    radians = (math.atan(w * fit.r * fit.c1) - math.atan(w * fit.r * terms["series"])
               - w * terms["delay"])
    return math.degrees(radians) - fit.v2i(terms["vctrl"], frequency)[1]


def open_loop(fit, band, n, code):
    """Crossover in Hz and phase margin in degrees at the band's lock point."""
    terms = _terms(fit, band, n, code)

    def magnitude(frequency):
        return abs(loop_gain(fit, band, n, code, frequency))

    low, high = 1e3, 1e10
    if not magnitude(low) > 1 > magnitude(high):
        raise MeasurementError("loop gain does not cross unity between 1 kHz and 10 GHz")
    # the magnitude falls monotonically for this loop, so bisection on log f finds the crossover
    for _ in range(100):
        middle = math.sqrt(low * high)
        if magnitude(middle) > 1:
            low = middle
        else:
            high = middle
        if high / low < 1 + 1e-9:
            break
    crossover = math.sqrt(low * high)
    return crossover, _margin(fit, terms, crossover)


# ==============================================================================
# Edge-by-edge loop
# ==============================================================================
class Loop:
    """The loop in continuous time, with the PFD, divider and reference acting edge by edge.

    The filter, the V2I's lag and the oscillator's phase are integrated by fourth-order
    Runge-Kutta between events; reference edges, fb edges and the ends of pump pulses are events.
    The V2I is one pole matched to its measured lag from 1 to 3 MHz at the lock vctrl of the
    present band and N (at vmid where that pair does not lock).
    """

    def __init__(self, fit, n, band, code, vctrl, vc1=None, hold=False, en=True, phase=0.0, time=0.0):
        self.fit = fit
        self.n = int(n)
        self.band = int(band)
        self.code = int(code)
        self.hold = bool(hold)
        self.en = bool(en)
        self.scale = 1.0
        self.drop_fb = 0
        self.time = float(time)
        self.vctrl = float(vctrl)
        self.vc1 = float(vctrl if vc1 is None else vc1)
        self.control = self.vctrl
        self.phase = float(phase)
        self._next_fb = (math.floor(self.phase / self.n) + 1) * self.n
        self._pending_fb = []
        self._enabled = self.en
        self._running_from = self.time if self.en else math.inf
        # PFD: start time of an open pulse, and its scheduled end once both edges are in
        self._up_start = self._down_start = None
        self._up_end = self._down_end = None
        self._poles = {}

    # ---- continuous part -------------------------------------------------------
    def v2i_pole(self):
        key = (self.band, self.n)
        if key not in self._poles:
            lock = lock_vctrl(self.fit, self.band, self.n) if 0 <= self.band <= 7 else None
            self._poles[key] = self.fit.v2i_equivalent(self.fit.vmid if lock is None else lock)
        return self._poles[key]

    def _running(self, time):
        return self.en and time >= self._running_from

    def _pump(self):
        if self.hold or not self._running(self.time):
            return 0.0
        up_on = self._up_start is not None
        down_on = self._down_start is not None
        if not (up_on or down_on):
            return 0.0
        up, down = self.fit.currents(self.code, self.vctrl)
        return (up if up_on else 0.0) - (down if down_on else 0.0)

    def _derivatives(self, state, current):
        vctrl, vc1 = state
        fit = self.fit
        into_c2 = current + (vc1 - vctrl) / fit.r
        if self.hold and self.en:
            into_c2 += (fit.vmid - vctrl) / fit.hold_resistance
        return into_c2 / fit.c2, (vctrl - vc1) / (fit.r * fit.c1)

    def _lagged(self, start, begin, end, share, step):
        """The V2I's lagged control after share of the step, vctrl taken linear over the step."""
        rate = 2 * math.pi * self.v2i_pole()
        span = share * step
        decay = math.exp(-rate * span)
        target = begin + (end - begin) * share
        slope = (end - begin) / step
        return target - slope / rate * (1 - decay) + (start - begin) * decay

    def _integrate(self, step):
        current = self._pump()
        oscillating = self._running(self.time)
        state = (self.vctrl, self.vc1)

        # filter by fourth-order Runge-Kutta
        def shifted(slope, share):
            return tuple(value + share * step * rate for value, rate in zip(state, slope))

        k1 = self._derivatives(state, current)
        k2 = self._derivatives(shifted(k1, 0.5), current)
        k3 = self._derivatives(shifted(k2, 0.5), current)
        k4 = self._derivatives(shifted(k3, 1.0), current)
        vctrl, vc1 = (value + step / 6 * (a + 2 * b + 2 * c + d)
                      for value, a, b, c, d in zip(state, k1, k2, k3, k4))

        # V2I lag solved exactly, oscillator phase by Simpson's rule
        middle = self._lagged(self.control, self.vctrl, vctrl, 0.5, step)
        control = self._lagged(self.control, self.vctrl, vctrl, 1.0, step)
        if oscillating:
            frequency = self.fit.frequency
            phase = self.phase + step / 6 * self.scale * (
                frequency(self.band, self.control) + 4 * frequency(self.band, middle)
                + frequency(self.band, control))
        else:
            phase = self.phase
        new = (vctrl, vc1, control, phase)
        start_phase, start_time = self.phase, self.time
        self.vctrl, self.vc1, self.control, self.phase = new
        self.time = start_time + step

        # divider: an fb edge every n ph0 cycles, divider_delay after the crossing
        while self.phase >= self._next_fb:
            share = (self._next_fb - start_phase) / (self.phase - start_phase)
            crossing = start_time + share * step
            if self.drop_fb > 0:
                self.drop_fb -= 1
            else:
                self._pending_fb.append(crossing + self.fit.divider_delay)
            self._next_fb += self.n

    def _step_limit(self, until):
        """Largest step that reaches no event and no fb crossing plus divider delay."""
        if self.hold:
            # the hold path's time constant can be well under a nanosecond
            limit = min(STEP_HOLD, 0.5 * self.fit.hold_resistance * self.fit.c2)
        else:
            limit = STEP_RUNNING
        limit = min(until - self.time, limit)
        if self._running(self.time):
            frequency = self.scale * self.fit.frequency(self.band, self.control)
            if frequency > 0:
                ahead = (self._next_fb - self.phase) / frequency
                # a hair past the crossing, so the crossing falls inside this step
                if ahead + self.fit.divider_delay < limit:
                    limit = ahead * (1 + 1e-6) + 1e-15
        elif self.en and self._running_from > self.time:
            limit = min(limit, self._running_from - self.time)
        return limit

    # ---- PFD -------------------------------------------------------------------
    def _reference_edge(self, time):
        if not self._running(time) or self._up_end is not None:
            return
        if self._down_start is not None and self._down_end is None:
            self._close(reference=time, feedback=self._down_start)
        elif self._up_start is None:
            self._up_start = time

    def _feedback_edge(self, time):
        if not self._running(time) or self._down_end is not None:
            return
        if self._up_start is not None and self._up_end is None:
            self._close(reference=self._up_start, feedback=time)
        elif self._down_start is None:
            self._down_start = time

    def _close(self, reference, feedback):
        """Both edges are in: schedule both pulse ends from the measured transfer."""
        now = max(reference, feedback)
        net = self.fit.pump_transfer(feedback - reference)
        if self._up_start is None:
            self._up_start = reference
        if self._down_start is None:
            self._down_start = feedback
        self._up_end = max(now, self._up_start + self.fit.pfd_reset + max(net, 0.0))
        self._down_end = max(now, self._down_start + self.fit.pfd_reset + max(-net, 0.0))

    def _pulse_ends(self, time):
        if self._up_end is not None and time >= self._up_end:
            self._up_start = self._up_end = None
        if self._down_end is not None and time >= self._down_end:
            self._down_start = self._down_end = None

    # ---- run -------------------------------------------------------------------
    def run(self, until, reference):
        """Advance to `until`; return the fb rising edges in (time, until]."""
        until = float(until)
        if until < self.time:
            raise MeasurementError("the loop cannot run backwards")
        edges = sorted(float(edge) for edge in reference)
        if edges and (edges[0] <= self.time or edges[-1] > until):
            raise MeasurementError("reference edges must lie in (time, until]")
        if self.en and not self._enabled:
            if self.fit.bias_start is None:
                raise MeasurementError("the fit holds no bias start-up time, so en cannot rise")
            self._running_from = self.time + self.fit.bias_start
        if not self.en:
            self._running_from = math.inf
            self._up_start = self._down_start = self._up_end = self._down_end = None
        self._enabled = self.en

        feedback = []
        position = 0
        while self.time < until:
            events = [until] + [edge for edge in self._pending_fb if edge > self.time]
            if position < len(edges):
                events.append(edges[position])
            events += [end for end in (self._up_end, self._down_end) if end is not None and end > self.time]
            if self.en and self._running_from > self.time:
                events.append(self._running_from)
            target = min(events)
            step = self._step_limit(until)
            if step >= target - self.time:
                self._integrate(target - self.time)
                self.time = target
            else:
                self._integrate(step)

            # events due now, in time order
            self._pulse_ends(self.time)
            for edge in sorted(edge for edge in self._pending_fb if edge <= self.time):
                self._pending_fb.remove(edge)
                feedback.append(edge)
                self._feedback_edge(edge)
            while position < len(edges) and edges[position] <= self.time:
                self._reference_edge(edges[position])
                position += 1
            self._pulse_ends(self.time)
        return feedback


def phase_errors(reference_edges, feedback_edges):
    """Signed fb-minus-ref error of the nearest fb edge to each reference edge."""
    return measure.phase_errors(reference_edges, feedback_edges)
