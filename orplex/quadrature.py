# ------------------------------------------------------------------------------
# quadrature.py  spacing, duty cycle and sample spread of four phases
# ------------------------------------------------------------------------------
import argparse
from pathlib import Path

import numpy as np

from orplex import measure

PHASES = ("ph0", "ph90", "ph180", "ph270")
QUARTER = 90.0


def _edges(edges, name):
    edges = np.asarray(edges, dtype=float)
    if edges.ndim != 1:
        raise measure.MeasurementError(f"{name}: edges must be a vector")
    if not np.all(np.isfinite(edges)):
        raise measure.MeasurementError(f"{name}: edge list holds a non-finite value")
    if np.any(np.diff(edges) <= 0):
        raise measure.MeasurementError(f"{name}: edges must increase")
    return edges


def cycle_spacings(phase_edges, start, stop):
    """Adjacent spacings in degrees of each whole ph0 cycle inside [start, stop].

    phase_edges holds the rising edges of ph0, ph90, ph180 and ph270 in that order. Each cycle
    runs from one ph0 edge to the next, must hold exactly one edge of every other phase, in order,
    and its spacings (ph0 to ph90, ph90 to ph180, ph180 to ph270, ph270 to the next ph0) are
    taken against its own period, so they add up to 360. Returns an array of cycles by spacings.
    """
    if len(phase_edges) != len(PHASES):
        raise measure.MeasurementError(f"{len(phase_edges)} phases given; {len(PHASES)} are needed")
    if not (np.isfinite(start) and np.isfinite(stop) and stop > start):
        raise measure.MeasurementError(f"empty window {start:g} to {stop:g} s")
    edges = [_edges(values, name) for values, name in zip(phase_edges, PHASES)]
    reference = edges[0][(edges[0] >= start) & (edges[0] <= stop)]
    if reference.size < 2:
        raise measure.MeasurementError(f"{reference.size} ph0 edges in the window; two are needed")

    cycles = []
    for begin, end in zip(reference[:-1], reference[1:]):
        times = [begin]
        for values, name in zip(edges[1:], PHASES[1:]):
            inside = values[(values > begin) & (values < end)]
            if inside.size != 1:
                raise measure.MeasurementError(
                    f"{inside.size} {name} edges in the ph0 cycle at {begin * 1e9:.3f} ns; one is needed")
            times.append(float(inside[0]))
        times.append(end)
        steps = np.diff(times)
        if np.any(steps <= 0):
            raise measure.MeasurementError(f"phases out of order in the ph0 cycle at {begin * 1e9:.3f} ns")
        cycles.append(360.0 * steps / (end - begin))
    return np.asarray(cycles)


def spacings(phase_edges, start, stop):
    """Mean adjacent spacings in degrees over the whole ph0 cycles in [start, stop]."""
    return cycle_spacings(phase_edges, start, stop).mean(axis=0)


def worst_error(values):
    """(index, signed departure from 90 degrees) of the spacing farthest from 90."""
    values = np.asarray(values, dtype=float)
    if values.shape != (len(PHASES),) or not np.all(np.isfinite(values)):
        raise measure.MeasurementError(f"four finite spacings are needed, got {values.tolist()}")
    departures = values - QUARTER
    index = int(np.argmax(np.abs(departures)))
    return index, float(departures[index])


def duty_cycle(time, values, level, start, stop):
    """Mean share of each whole period in [start, stop] spent above level."""
    rising = measure.crossings(time, values, level, "rise")
    falling = measure.crossings(time, values, level, "fall")
    rising = rising[(rising >= start) & (rising <= stop)]
    if rising.size < 2:
        raise measure.MeasurementError(f"{rising.size} rising edges in the window; two are needed")
    shares = []
    for begin, end in zip(rising[:-1], rising[1:]):
        inside = falling[(falling > begin) & (falling < end)]
        if inside.size != 1:
            raise measure.MeasurementError(
                f"{inside.size} falling edges in the period at {begin * 1e9:.3f} ns; one is needed")
        shares.append((inside[0] - begin) / (end - begin))
    return float(np.mean(shares))


# ==============================================================================
# Spread over the quad bench's samples
# ==============================================================================
SPACING_NAMES = tuple(f"{PHASES[step]}-{PHASES[(step + 1) % 4]}" for step in range(4))
SPACING_LINE = "spacings:"
FULL_TURN = 360.0


def spacing_line(values):
    """The bench's log line that holds one sample's four mean spacings."""
    values = np.asarray(values, dtype=float)
    if values.shape != (len(PHASES),) or not np.all(np.isfinite(values)):
        raise measure.MeasurementError(f"four finite spacings are needed, got {values.tolist()}")
    return SPACING_LINE + " " + " ".join(f"{name} {value:.4f}" for name, value in zip(SPACING_NAMES, values)) + " deg"


def read_spacings(text, source="log"):
    """The four spacings of the one spacing line in a bench log."""
    lines = [line for line in text.splitlines() if line.startswith(SPACING_LINE)]
    if len(lines) != 1:
        raise measure.MeasurementError(f"{source}: {len(lines)} spacing lines; one is needed")
    words = lines[0].split()[1:]
    if len(words) != 2 * len(SPACING_NAMES) + 1 or words[-1] != "deg":
        raise measure.MeasurementError(f"{source}: unreadable spacing line {lines[0]!r}")
    values = []
    for index, name in enumerate(SPACING_NAMES):
        if words[2 * index] != name:
            raise measure.MeasurementError(f"{source}: {words[2 * index]!r} where {name} is expected")
        try:
            values.append(float(words[2 * index + 1]))
        except ValueError as error:
            raise measure.MeasurementError(f"{source}: {error}") from error
    values = np.asarray(values)
    if not np.all(np.isfinite(values)) or abs(values.sum() - FULL_TURN) > 0.01:
        raise measure.MeasurementError(f"{source}: spacings {values.tolist()} do not add up to {FULL_TURN:g} deg")
    return values


def _sample_table(samples):
    table = np.asarray(samples, dtype=float)
    if table.ndim != 2 or table.shape[1] != len(PHASES) or table.shape[0] < 2:
        raise measure.MeasurementError(f"two or more samples of four spacings are needed, got shape {table.shape}")
    if not np.all(np.isfinite(table)):
        raise measure.MeasurementError("a sample holds a spacing that is not finite")
    return table


def pooled_sigma(samples):
    """Pooled standard deviation of a spacing, each about its own mean over the samples."""
    table = _sample_table(samples)
    return float(np.sqrt(np.mean(table.var(axis=0, ddof=1))))


def largest_error(samples):
    """(sample index, spacing index, signed departure from 90 deg) farthest from 90 deg."""
    table = _sample_table(samples)
    departures = table - QUARTER
    sample, spacing = np.unravel_index(int(np.argmax(np.abs(departures))), departures.shape)
    return int(sample), int(spacing), float(departures[sample, spacing])


def corner_spread(folder, corner, samples):
    """(pooled sigma, (sample number, spacing name, departure)) from a corner's sample logs.

    folder is the quad bench's folder of a signoff sim run, holding CORNER_sample_N/command.log.
    Every sample from 1 to `samples` must be there with its spacing line.
    """
    folder = Path(folder)
    table = []
    for number in range(1, samples + 1):
        log = folder / f"{corner}_sample_{number}" / "command.log"
        if not log.is_file():
            raise measure.MeasurementError(f"{log} is missing")
        table.append(read_spacings(log.read_text(), str(log)))
    extra = sorted(path.name for path in folder.glob(f"{corner}_sample_*")
                   if path.name.rsplit("_", 1)[-1] not in {str(number) for number in range(1, samples + 1)})
    if extra:
        raise measure.MeasurementError(f"{folder}: samples beyond {samples}: {', '.join(extra)}")
    sample, spacing, departure = largest_error(table)
    return pooled_sigma(table), (sample + 1, SPACING_NAMES[spacing], departure)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m orplex.quadrature",
                                     description="Pooled sigma of a phase spacing from the quad bench's sample logs")
    parser.add_argument("folder", type=Path, help="the quad bench's folder of a signoff sim run (.../spec/quad)")
    parser.add_argument("--corners", default="tt,ss,ff,sf,fs")
    parser.add_argument("--samples", type=int, default=10)
    arguments = parser.parse_args(argv)

    failed = False
    for corner in arguments.corners.split(","):
        try:
            sigma, (sample, name, departure) = corner_spread(arguments.folder, corner, arguments.samples)
        except measure.MeasurementError as error:
            print(f"{corner}: failed: {error}")
            failed = True
            continue
        print(f"{corner}: {arguments.samples} samples, pooled sigma of a spacing {sigma:.3f} deg, "
              f"largest spacing error {departure:+.3f} deg ({name}, sample {sample})")
    return 1 if failed else 0


if __name__ == "__main__":
    raise SystemExit(main())
