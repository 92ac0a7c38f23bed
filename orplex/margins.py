# ------------------------------------------------------------------------------
# margins.py  latch pseudo-SRAM noise margins from traced curves
# ------------------------------------------------------------------------------
"""Read and write static noise margins of the ring's latch pseudo-SRAMs.

Node k drives node k + 1 through a starved inverter. Latch A sits on (n0, n2) and
latch B on (n1, n3). The pseudo-SRAM of a latch is the latch with the two stages
that drive its nodes a and b. The stage into a is driven by input p and the stage
into b by input q: for latch A, a = n0, b = n2, p = n3 and q = n1; for latch B,
a = n1, b = n3, p = n0 and q = n2.

Each node's curve is the zero contour of the current into that node, with both
latch nodes set. The bench traces it along lines of constant delta = a - b, where
the current into the free node has one zero, so a rising and a falling sweep give
the same curve. In rotated coordinates u = (a - b)/sqrt(2) and w = (a + b)/sqrt(2)
(Seevinck, List and Lohstroh, "Static-noise margin analysis of MOS SRAM cells",
IEEE JSSC 1987) both curves are functions of u, and d(u) = w_a - w_b. The state
a low, b high lies at u < 0 and is a lobe where d < 0; the state a high, b low
lies at u > 0 and is a lobe where d > 0.

Margins, all signed, in volts:

- Where d rises through zero (the metastable point), the lobe of a low lies on
  its left with d < 0 and the lobe of a high on its right with d > 0, each up to
  the next crossing. A lobe's margin is the side of the largest axis-aligned
  square nested between the two curves in it. Without a metastable point neither
  lobe exists, and each side of u = 0 gets a negative margin, minus the widest
  gap the other way round, min(-d) or min(d) over that side, over sqrt(2).
- RSNM_H is the lesser lobe margin with both inputs low (both stages pull the latch
  nodes up), RSNM_L the same with both inputs high. Where d rises through zero
  twice, a stable state lies between (both nodes level, the latch stuck), and the
  read margin is minus that state's own margin, the lesser of its two lobes.
- WSNM, writing a low (p high, q low) or a high (p low, q high), is minus the old
  state's lobe margin where that lobe survives. Otherwise it is the least static
  noise in series with both inputs that brings the single state back across
  u = 0: minus the largest d (old state a high) or -d (old state a low) on the old
  state's side, over sqrt(2).

The ring has two stuck states, (n0 = n2 = low, n1 = n3 = high) and the reverse.
The first is left if latch B resolves with both nodes pulled up or latch A with
both nodes pulled down, the second with A and B exchanged, so the read margin that
the placement needs is

    rsnm = min(max(RSNM_H(B), RSNM_L(A)), max(RSNM_H(A), RSNM_L(B)))

("An Optimal Design Method for CMOS Even-Stage Ring Oscillators Containing Plural
Latches", SSDM 2009, Sections 2 and 4). The write margin is the least WSNM over
both latches and both directions.
"""
import math
from pathlib import Path

import numpy as np

from orplex import spice
from orplex.measure import MeasurementError

DECK = spice.ROOT / "bench" / "margins.sp"

ROOT2 = math.sqrt(2)

# columns of the bench's wrdata file: v(delta) v(case) v(n0) v(n1) v(n2) v(n3)
LATCHES = {"A": (2, 4), "B": (3, 5)}
PAIRS = ("read_high", "read_low", "write_low", "write_high")
CURVES = ("a", "b")
COLUMNS = 6

# a free node outside the rails by more than this is a failed trace
RAIL_TOLERANCE = 0.05

# raster pitch of the nested-square search
PITCH = 2e-3

# rising and falling traces must agree within this
AGREEMENT = 1e-3


# ==============================================================================
# Deck and bench output
# ==============================================================================
def deck_text(includes, settings, template=None):
    """The margins deck with the corner's includes after its title and its settings applied."""
    text = (DECK if template is None else Path(template)).read_text()
    title, _, body = text.partition("\n")
    try:
        body = spice.set_params(body, settings)
    except spice.SimulationError as error:
        raise MeasurementError(f"the margins deck: {error}") from error
    return f"{title}\n{includes}\n{body}"


def run_deck(includes, settings, folder, vdd, bands):
    """Run the deck once; margins by band and latch, and the rising-falling agreement (V)."""
    spice.run(deck_text(includes, settings), folder, "margins")
    blocks = read_blocks(Path(folder) / "margins.txt", bands, settings["span"], settings["step"])
    return margins_by_band(blocks, bands, vdd), sweep_agreement(blocks)


def margins_by_band(blocks, bands, vdd):
    """latch_margins of latches A and B at every band."""
    table = {}
    for band in bands:
        table[band] = {}
        for latch in LATCHES:
            butterflies = {}
            for pair in PAIRS:
                curves = [checked_curve(blocks[("rising", band, latch, pair, curve)], curve, vdd)
                          for curve in CURVES]
                butterflies[pair] = Butterfly(curves[0], curves[1], vdd)
            table[band][latch] = latch_margins(butterflies)
    return table


def sweep_agreement(blocks):
    """Largest rising-falling difference over every falling block; over AGREEMENT fails."""
    worst = None
    for key, (_delta, a, b) in blocks.items():
        if key[0] != "falling":
            continue
        _delta, rising_a, rising_b = blocks[("rising",) + key[1:]]
        difference = max(agreement(rising_a, a), agreement(rising_b, b))
        worst = difference if worst is None else max(worst, difference)
    if worst is None:
        raise MeasurementError("no falling sweep to compare")
    if worst > AGREEMENT:
        raise MeasurementError(f"rising and falling sweeps differ by {1e3 * worst:.2f} mV")
    return worst


def sweep_levels(span, step):
    """delta levels of one rising sweep from -span to span."""
    count = int(round(2 * span / step)) + 1
    if count < 3 or abs((count - 1) * step - 2 * span) > 1e-9:
        raise MeasurementError(f"span {span} V is not a whole number of {step} V steps")
    return np.linspace(-span, span, count)


def block_order(bands):
    """Keys of the bench's blocks in file order, each with its case (4 band + pair).

    Every band rising, then the first band falling. Within a direction the latch
    and curve are outside and the case inside, as one sweep per latch and curve.
    """
    keys = []
    for direction, chosen in (("rising", bands), ("falling", bands[:1])):
        for latch in LATCHES:
            for curve in CURVES:
                for band in chosen:
                    for index, pair in enumerate(PAIRS):
                        keys.append(((direction, band, latch, pair, curve), 4 * band + index))
    return keys


def read_blocks(path, bands, span, step):
    """The bench's traces by (direction, band, latch, pair, curve), each (delta, a, b)."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: no traces written")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != 2 * COLUMNS:
            raise MeasurementError(f"{path}:{number}: expected {2 * COLUMNS} fields")
        try:
            rows.append([float(field) for field in fields[1::2]])
        except ValueError as error:
            raise MeasurementError(f"{path}:{number}: {error}") from error
    data = np.asarray(rows)
    if data.size and not np.all(np.isfinite(data)):
        raise MeasurementError(f"{path}: non-finite value")

    levels = sweep_levels(span, step)
    keys = block_order(list(bands))
    if data.shape[0] != len(keys) * levels.size:
        raise MeasurementError(f"{path}: {data.shape[0]} rows, expected {len(keys) * levels.size}")

    blocks = {}
    for index, (key, case) in enumerate(keys):
        block = data[index * levels.size:(index + 1) * levels.size]
        expected = levels if key[0] == "rising" else levels[::-1]
        if not np.allclose(block[:, 0], expected, atol=1e-6) or not np.allclose(block[:, 1], case, atol=1e-6):
            raise MeasurementError(f"{path}: block {index} {key} is not the sweep expected there")
        if key[0] == "falling":
            block = block[::-1]
        first, second = LATCHES[key[2]]
        blocks[key] = (block[:, 0], block[:, first], block[:, second])
    return blocks


def checked_curve(trace, curve, vdd):
    """A traced curve, refused if its free node left the rails or the line a - b = delta."""
    delta, a, b = (np.asarray(values, dtype=float) for values in trace)
    free = a if curve == "a" else b
    if np.any(free < -RAIL_TOLERANCE) or np.any(free > vdd + RAIL_TOLERANCE):
        raise MeasurementError(f"curve {curve}: free node outside the rails "
                               f"({free.min():.3f} to {free.max():.3f} V)")
    if np.max(np.abs(a - b - delta)) > 1e-3:
        raise MeasurementError(f"curve {curve}: points off the line a - b = delta")
    return delta, a, b


def agreement(rising, falling):
    """Largest difference between a rising and a falling trace of one curve (V)."""
    rising = np.asarray(rising, dtype=float)
    falling = np.asarray(falling, dtype=float)
    if rising.shape != falling.shape:
        raise MeasurementError("rising and falling traces differ in length")
    return float(np.max(np.abs(rising - falling)))


# ==============================================================================
# Butterfly
# ==============================================================================
class Butterfly:
    """Two curves of one pseudo-SRAM on common delta samples, in rotated coordinates."""

    def __init__(self, curve_a, curve_b, vdd):
        delta_a, a_of_a, b_of_a = (np.asarray(values, dtype=float) for values in curve_a)
        delta_b, a_of_b, b_of_b = (np.asarray(values, dtype=float) for values in curve_b)
        if delta_a.shape != delta_b.shape or not np.allclose(delta_a, delta_b, atol=1e-9):
            raise MeasurementError("the two curves are not sampled at the same delta")
        if delta_a.size < 3 or np.any(np.diff(delta_a) <= 0):
            raise MeasurementError("delta must rise over three samples or more")
        self.vdd = vdd
        self.u = delta_a / ROOT2
        self.w_a = (a_of_a + b_of_a) / ROOT2
        self.w_b = (a_of_b + b_of_b) / ROOT2
        self.d = self.w_a - self.w_b

    def side(self, sign):
        """Samples on one side of u = 0 (sign -1: a low, sign +1: a high), u = 0 included."""
        return sign * self.u >= -1e-12

    def crossings(self):
        """(u, kind) where d crosses zero, kind +1 rising (metastable) or -1 falling (stable)."""
        signs = np.sign(self.d)
        for index in range(signs.size - 2, -1, -1):
            if signs[index] == 0:
                signs[index] = signs[index + 1]
        found = []
        for index in np.nonzero(signs[:-1] * signs[1:] < 0)[0]:
            found.append((self.crossing(index), 1 if signs[index + 1] > 0 else -1))
        return found

    def metastable(self):
        """u where d rises through zero nearest u = 0, or None for a single state."""
        rising = [u for u, kind in self.crossings() if kind > 0]
        if not rising:
            return None
        return min(rising, key=abs)

    def lobe_span(self, sign):
        """u range of the lobe on one side of the metastable point, or None."""
        middle = self.metastable()
        if middle is None:
            return None
        bounds = [u for u, _kind in self.crossings()]
        if sign < 0:
            return max([u for u in bounds if u < middle - 1e-9], default=self.u[0]), middle
        return middle, min([u for u in bounds if u > middle + 1e-9], default=self.u[-1])

    def stuck(self):
        """Margin of the strongest stable state between two metastable points, or None (V)."""
        found = self.crossings()
        rising = [u for u, kind in found if kind > 0]
        if len(rising) < 2:
            return None
        bounds = [u for u, _kind in found]
        strongest = None
        for u, kind in found:
            if kind > 0 or not rising[0] < u < rising[-1]:
                continue
            left = max(bound for bound in bounds if bound < u - 1e-9)
            right = min(bound for bound in bounds if bound > u + 1e-9)
            margin = min(self.nested_square((left, u)), self.nested_square((u, right)))
            strongest = margin if strongest is None else max(strongest, margin)
        return strongest

    def crossing(self, index):
        """u where d crosses zero between samples index and index + 1."""
        d0, d1 = self.d[index], self.d[index + 1]
        return self.u[index] + (self.u[index + 1] - self.u[index]) * (-d0) / (d1 - d0)

    def lobe(self, sign):
        """Signed margin of the lobe on one side (V)."""
        span = self.lobe_span(sign)
        if span is not None:
            return self.nested_square(span)
        return float(np.min(sign * self.d[self.side(sign)])) / ROOT2

    def nested_square(self, span):
        """Side of the largest axis-aligned square between the curves over a u range (V)."""
        first, last = span
        inside = (self.u >= first) & (self.u <= last)
        low = np.minimum(self.w_a, self.w_b)
        high = np.maximum(self.w_a, self.w_b)
        u_values = np.concatenate([[first, last], self.u[inside]])
        w_values = np.concatenate([np.interp([first, last], self.u, low), low[inside],
                                   np.interp([first, last], self.u, high), high[inside]])
        u_values = np.concatenate([u_values, u_values])

        # bounding box of the lobe, clipped to the rails
        x_values = (w_values + u_values) / ROOT2
        y_values = (w_values - u_values) / ROOT2
        x_grid = np.arange(max(x_values.min(), 0.0), min(x_values.max(), self.vdd) + PITCH, PITCH)
        y_grid = np.arange(max(y_values.min(), 0.0), min(y_values.max(), self.vdd) + PITCH, PITCH)
        if x_grid.size < 2 or y_grid.size < 2:
            return 0.0
        x, y = np.meshgrid(x_grid, y_grid)
        u = (x - y) / ROOT2
        w = (x + y) / ROOT2
        mask = ((u > first) & (u < last)
                & (w > np.interp(u, self.u, low)) & (w < np.interp(u, self.u, high)))
        return largest_square(mask) * PITCH

    def read(self):
        """Read margin: the lesser of the two lobes, or minus a stuck state's margin (V)."""
        stuck = self.stuck()
        if stuck is not None:
            return -stuck
        return min(self.lobe(-1), self.lobe(1))

    def write(self, toward):
        """Write margin toward 'low' (a low, b high) or 'high' (a high, b low) (V)."""
        if toward not in ("low", "high"):
            raise MeasurementError(f"unknown write direction {toward!r}")
        old = 1 if toward == "low" else -1
        span = self.lobe_span(old)
        if span is not None:
            return -self.nested_square(span)
        return -float(np.max(old * self.d[self.side(old)])) / ROOT2


def largest_square(mask):
    """Edge, in samples, of the largest all-true square block of a boolean raster."""
    mask = np.asarray(mask, dtype=bool)
    if mask.ndim != 2 or not mask.any():
        return 0
    table = np.zeros((mask.shape[0] + 1, mask.shape[1] + 1), dtype=np.int64)
    table[1:, 1:] = np.cumsum(np.cumsum(mask, axis=0), axis=1)

    def fits(edge):
        total = (table[edge:, edge:] - table[:-edge, edge:] - table[edge:, :-edge] + table[:-edge, :-edge])
        return bool(np.any(total == edge * edge))

    low, high = 1, min(mask.shape)
    while low < high:
        middle = (low + high + 1) // 2
        if fits(middle):
            low = middle
        else:
            high = middle - 1
    return low


# ==============================================================================
# Margins of one latch and of the placement
# ==============================================================================
def latch_margins(butterflies):
    """RSNM_H, RSNM_L and WSNM both ways of one latch from its four butterflies (V)."""
    missing = [pair for pair in PAIRS if pair not in butterflies]
    if missing:
        raise MeasurementError("missing input pairs: " + ", ".join(missing))
    return {
        "rsnm_h": butterflies["read_high"].read(),
        "rsnm_l": butterflies["read_low"].read(),
        "wsnm_low": butterflies["write_low"].write("low"),
        "wsnm_high": butterflies["write_high"].write("high"),
    }


def placement_read(margins_a, margins_b):
    """The read margin that the two-latch placement needs (V)."""
    first = max(margins_b["rsnm_h"], margins_a["rsnm_l"])
    second = max(margins_a["rsnm_h"], margins_b["rsnm_l"])
    return min(first, second)


def least_write(margins_a, margins_b):
    """The least WSNM over both latches and both directions (V)."""
    return min(margins[key] for margins in (margins_a, margins_b) for key in ("wsnm_low", "wsnm_high"))
