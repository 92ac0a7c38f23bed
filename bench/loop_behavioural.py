#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# loop_behavioural.py  behavioural loop lock and s-domain margins
# ------------------------------------------------------------------------------
import cmath
import math
import re
import sys
from pathlib import Path

import numpy as np

# bench/ is no package, so the tree's root goes on the path for orplex
ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from orplex import measure, spice  # noqa: E402

DECK = ROOT / "bench" / "loop_behavioural.sp"
FOLDER = ROOT / "build" / "behavioural"
PLOT = ROOT / "doc" / "lock_behavioural.png"
NAME = "loop_behavioural"

SETTLED = 50e-12
LAST_CYCLES = 20
SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9,
            "p": 1e-12, "f": 1e-15}


# deck values

def number(text):
    match = re.fullmatch(r"([-+0-9.eE]+?)(meg|[tgkmunpf])?", text.strip().lower())
    if not match:
        raise ValueError(f"not a SPICE number: {text}")
    return float(match.group(1)) * SUFFIXES.get(match.group(2), 1.0)


def deck_values(deck):
    """Plain .param values and the filter elements, as the deck gives them."""
    values = {}
    for line in deck.splitlines():
        param = re.match(r"\.param\s+(\w+)\s*=\s*([^{\s]+)\s*$", line)
        if param:
            values[param.group(1)] = number(param.group(2))
        element = re.match(r"(R1|C1|C2)\s+\S+\s+\S+\s+(\S+)", line)
        if element:
            values[element.group(1)] = number(element.group(2))
    return values


# edges and phase error

def phase_error(time, reference, feedback, threshold):
    """Each reference edge against its nearest feedback edge (t_fb - t_ref)."""
    edges_ref = measure.crossings(time, reference, threshold, "rise")
    edges_fb = measure.crossings(time, feedback, threshold, "rise")
    if len(edges_ref) < 2 * LAST_CYCLES or len(edges_fb) < 2:
        raise spice.SimulationError("too few edges at the PFD inputs")
    return edges_ref, measure.phase_errors(edges_ref, edges_fb)


def settling_time(edges, error):
    outside = np.nonzero(np.abs(error) >= SETTLED)[0]
    if len(outside) == 0:
        return edges[0]
    if outside[-1] == len(edges) - 1:
        return math.inf
    return edges[outside[-1] + 1]


# s-domain margins

def open_loop(frequency, values):
    s = 2j * math.pi * frequency
    resistor, c1, c2 = values["R1"], values["C1"], values["C2"]
    impedance = (1 + s * resistor * c1) / (s * (c1 + c2) * (1 + s * resistor * c1 * c2 / (c1 + c2)))
    return values["icp"] / (2 * math.pi) * impedance * 2 * math.pi * values["kvco"] / (values["ndiv"] * s)


def crossover(values):
    low, high = 1e3, 1e9
    for _ in range(100):
        middle = math.sqrt(low * high)
        if abs(open_loop(middle, values)) > 1:
            low = middle
        else:
            high = middle
    return low


def phase_margin(frequency, values, delay):
    # The delay's phase is added after cmath.phase to avoid a wrap at -180 degrees.
    phase = cmath.phase(open_loop(frequency, values)) - 2 * math.pi * frequency * delay
    return 180 + math.degrees(phase)


# plot

def plot(time, vctrl, edges, error):
    try:
        import matplotlib
    except ImportError:
        print(f"matplotlib not importable, {PLOT.name} not written", file=sys.stderr)
        return
    matplotlib.use("Agg")
    import matplotlib.pyplot as pyplot

    figure, (top, bottom) = pyplot.subplots(2, 1, sharex=True, figsize=(6, 3.5))
    top.plot(time * 1e6, vctrl, linewidth=0.8)
    top.set_ylabel("vctrl (V)")
    bottom.plot(edges * 1e6, error * 1e12, linewidth=0.8, marker=".", markersize=2)
    bottom.set_ylabel("t_fb - t_ref (ps)")
    bottom.set_xlabel("time (us)")
    for axes in (top, bottom):
        axes.grid(True, linewidth=0.3)
    figure.tight_layout()
    figure.savefig(PLOT, dpi=80)
    pyplot.close(figure)


def main():
    deck = DECK.read_text()
    values = deck_values(deck)

    spice.run(deck, FOLDER, NAME)
    time, (reference, feedback, vctrl) = spice.read_wrdata(FOLDER / f"{NAME}.dat", 3)

    edges, error = phase_error(time, reference, feedback, values["vhigh"] / 2)
    delay = 0.5 / values["fref"]
    bandwidth = crossover(values)

    print(f"phase_err_ps = {np.max(np.abs(error[-LAST_CYCLES:])) * 1e12:.3f}")
    print(f"settle_us = {settling_time(edges, error) * 1e6:.3f}")
    print(f"vctrl_final_v = {vctrl[-1]:.5f}")
    print(f"crossover_mhz = {bandwidth / 1e6:.3f}")
    print(f"phase_margin_deg = {phase_margin(bandwidth, values, 0.0):.2f}")
    print(f"phase_margin_delay_deg = {phase_margin(bandwidth, values, delay):.2f}")

    plot(time, vctrl, edges, error)


if __name__ == "__main__":
    main()
