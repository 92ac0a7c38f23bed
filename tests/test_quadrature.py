# ------------------------------------------------------------------------------
# test_quadrature.py  known-answer tests of the phase spacing
# ------------------------------------------------------------------------------
import numpy as np
import pytest

from orplex import quadrature
from orplex.measure import MeasurementError

FREQUENCY = 600e6
PERIOD = 1 / FREQUENCY
STEP = 5e-12


def four_phases(spacings, cycles=14, frequency=FREQUENCY, duty=0.5, edge=50e-12):
    """Trapezoid waves of ph0 to ph270 whose rising edges sit at the given spacings."""
    period = 1 / frequency
    offsets = np.concatenate([[0.0], np.cumsum(spacings[:3])]) / 360.0 * period
    time = np.arange(0, cycles * period, STEP)
    waves = []
    for offset in offsets:
        corners, levels = [], []
        for cycle in range(-1, cycles + 1):
            rise = offset + (cycle + 0.25) * period
            fall = rise + duty * period
            corners += [rise - edge / 2, rise + edge / 2, fall - edge / 2, fall + edge / 2]
            levels += [0.0, 1.2, 1.2, 0.0]
        order = np.argsort(corners, kind="stable")
        waves.append(np.interp(time, np.asarray(corners)[order], np.asarray(levels)[order]))
    return time, waves


def edges_of(time, waves):
    from orplex import measure
    return [measure.crossings(time, wave, 0.6, "rise") for wave in waves]


# spacings

def test_even_quadrature_reads_ninety():
    time, waves = four_phases([90, 90, 90, 90])
    assert quadrature.spacings(edges_of(time, waves), 2e-9, 20e-9) == pytest.approx([90] * 4, abs=0.01)


def test_unequal_spacings_are_read_in_order():
    time, waves = four_phases([90, 85, 95, 90])
    values = quadrature.spacings(edges_of(time, waves), 2e-9, 20e-9)
    assert values == pytest.approx([90, 85, 95, 90], abs=0.01)


def test_last_spacing_wraps_to_the_next_ph0():
    time, waves = four_phases([80, 90, 90, 100])
    values = quadrature.spacings(edges_of(time, waves), 2e-9, 20e-9)
    assert values[3] == pytest.approx(100, abs=0.01)
    assert values.sum() == pytest.approx(360, abs=1e-9)


def test_spacing_is_taken_against_the_period():
    # the same edge delays at half the frequency are half the angle
    time, waves = four_phases([90, 85, 95, 90])
    slow = edges_of(time, waves)
    stretched = [edges * 2 for edges in slow]
    values = quadrature.spacings(stretched, 4e-9, 40e-9)
    assert values == pytest.approx([90, 85, 95, 90], abs=0.01)


def test_swapped_phases_are_refused():
    time, (ph0, ph90, ph180, ph270) = four_phases([90, 90, 90, 90])
    with pytest.raises(MeasurementError, match="out of order"):
        quadrature.spacings(edges_of(time, [ph0, ph270, ph180, ph90]), 2e-9, 20e-9)


def test_a_missing_edge_is_refused():
    time, waves = four_phases([90, 90, 90, 90])
    edges = edges_of(time, waves)
    edges[2] = np.delete(edges[2], 5)
    with pytest.raises(MeasurementError, match="ph180"):
        quadrature.spacings(edges, 2e-9, 20e-9)


def test_a_phase_at_twice_the_frequency_is_refused():
    time, waves = four_phases([90, 90, 90, 90])
    _, fast = four_phases([90, 90, 90, 90], cycles=28, frequency=2 * FREQUENCY)
    edges = edges_of(time, waves)
    edges[1] = edges_of(time, [fast[1][:time.size]])[0]
    with pytest.raises(MeasurementError):
        quadrature.spacings(edges, 2e-9, 20e-9)


@pytest.mark.parametrize("edges", [
    [],
    [np.array([1e-9, 2e-9])] * 3,
    [np.array([1e-9, np.nan])] * 4,
    [np.array([2e-9, 1e-9])] * 4,
])
def test_garbled_edges_are_refused(edges):
    with pytest.raises(MeasurementError):
        quadrature.spacings(edges, 0, 10e-9)


def test_a_window_without_two_ph0_edges_is_refused():
    time, waves = four_phases([90, 90, 90, 90])
    with pytest.raises(MeasurementError, match="ph0"):
        quadrature.spacings(edges_of(time, waves), 2e-9, 3e-9)


# worst departure

def test_worst_departure_keeps_its_sign():
    assert quadrature.worst_error([90, 85, 93, 92]) == (1, pytest.approx(-5))
    assert quadrature.worst_error([90, 95, 87, 88]) == (1, pytest.approx(5))


def test_worst_departure_in_both_orders():
    assert quadrature.worst_error([86, 90, 91, 93]) == (0, pytest.approx(-4))
    assert quadrature.worst_error([93, 91, 90, 86]) == (3, pytest.approx(-4))
    assert quadrature.worst_error([92.5, 90, 88, 89.5]) == (0, pytest.approx(2.5))
    assert quadrature.worst_error([89.5, 88, 90, 92.5]) == (3, pytest.approx(2.5))


@pytest.mark.parametrize("values", [[], [90, 90, 90], [90, 90, np.nan, 90], [90] * 5])
def test_worst_departure_needs_four_finite_spacings(values):
    with pytest.raises(MeasurementError):
        quadrature.worst_error(values)


# duty cycle

def test_duty_cycle_of_a_known_square():
    time, waves = four_phases([90, 90, 90, 90], duty=0.3)
    assert quadrature.duty_cycle(time, waves[0], 0.6, 2e-9, 20e-9) == pytest.approx(0.3, abs=1e-3)


def test_duty_cycle_is_not_its_complement():
    time, waves = four_phases([90, 90, 90, 90], duty=0.7)
    assert quadrature.duty_cycle(time, waves[2], 0.6, 2e-9, 20e-9) == pytest.approx(0.7, abs=1e-3)


def test_duty_cycle_needs_two_rising_edges():
    time = np.linspace(0, 10e-9, 1001)
    with pytest.raises(MeasurementError):
        quadrature.duty_cycle(time, np.full(time.size, 1.2), 0.6, 0, 10e-9)
