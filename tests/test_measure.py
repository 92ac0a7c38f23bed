# ------------------------------------------------------------------------------
# test_measure.py  known-answer tests of the measurements
# ------------------------------------------------------------------------------
import numpy as np
import pytest

from orplex import measure
from orplex.measure import MeasurementError


def square(frequency, duty, stop, step=1e-12, delay=0.0):
    time = np.arange(0, stop, step)
    phase = ((time - delay) * frequency) % 1.0
    return time, np.where(phase < duty, 1.2, 0.0)


# crossings and frequency

def test_frequency_of_a_sine():
    time = np.linspace(0, 50e-9, 20001)
    values = 0.6 + 0.6 * np.sin(2 * np.pi * 600e6 * time)
    assert measure.frequency(time, values, 0.6, 5e-9, 45e-9) == pytest.approx(600e6, rel=1e-3)


def test_frequency_tells_a_factor_of_two():
    time = np.linspace(0, 50e-9, 20001)
    slow = 0.6 + 0.6 * np.sin(2 * np.pi * 300e6 * time)
    assert measure.frequency(time, slow, 0.6) == pytest.approx(300e6, rel=1e-3)


def test_rise_and_fall_are_not_swapped():
    time, values = square(100e6, 0.3, 30e-9)
    rise = measure.crossings(time, values, 0.6, "rise")
    fall = measure.crossings(time, values, 0.6, "fall")
    assert rise[0] == pytest.approx(10e-9, abs=2e-12)
    assert fall[0] == pytest.approx(3e-9, abs=2e-12)


def test_crossing_is_interpolated():
    assert measure.crossings([0, 1e-9], [0, 1.2], 0.3)[0] == pytest.approx(0.25e-9)


def test_too_few_edges_fail():
    time = np.linspace(0, 5e-9, 1001)
    values = 0.6 + 0.6 * np.sin(2 * np.pi * 300e6 * time)
    with pytest.raises(MeasurementError):
        measure.frequency(time, values, 0.6)


def test_swing():
    time = np.linspace(0, 1, 11)
    assert measure.swing(time, np.linspace(-1, 1, 11), 0.5) == pytest.approx((0.0, 1.0))


# phase error

def test_phase_error_sign_and_size():
    reference = np.arange(20) * 20e-9
    assert measure.worst_phase_error(reference, reference + 30e-12, 20) == pytest.approx(30e-12)
    assert measure.worst_phase_error(reference, reference - 30e-12, 20) == pytest.approx(-30e-12)


def test_phase_error_pairs_the_nearest_edge():
    reference = np.array([20e-9, 40e-9, 60e-9])
    feedback = np.array([19.99e-9, 40.02e-9, 59.97e-9, 79.0e-9])
    errors = measure.phase_errors(reference, feedback)
    assert errors == pytest.approx([-10e-12, 20e-12, -30e-12], abs=1e-15)


def test_worst_in_both_orders():
    assert measure.worst([10.0, -40.0]) == -40.0
    assert measure.worst([-40.0, 10.0]) == -40.0
    assert measure.worst([40.0, -10.0]) == 40.0
    assert measure.worst([-10.0, 40.0]) == 40.0


def test_only_the_last_cycles_count():
    reference = np.arange(40) * 20e-9
    feedback = reference.copy()
    feedback[:10] += 1e-9
    feedback[-1] += 12e-12
    assert measure.worst_phase_error(reference, feedback, 20) == pytest.approx(12e-12)
    assert measure.worst_phase_error(reference, feedback, 40) == pytest.approx(1e-9)


# power

def test_power_of_a_constant_current():
    time = np.linspace(0, 100e-9, 101)
    assert measure.average_power(time, np.full(101, -2e-3), 1.2, 10e-9, 90e-9) == pytest.approx(2.4e-3)


def test_power_of_a_pulsed_current():
    time, values = square(50e6, 0.25, 200e-9, step=10e-12)
    current = -values / 1.2 * 4e-3
    assert measure.average_power(time, current, 1.2, 20e-9, 180e-9) == pytest.approx(1.2e-3, rel=2e-3)


def test_power_sign():
    time = np.linspace(0, 1e-6, 11)
    assert measure.average_power(time, np.full(11, 1e-3), 1.0, 0, 1e-6) == pytest.approx(-1e-3)


# missing or garbled input

@pytest.mark.parametrize("time, values", [
    ([], []),
    ([0.0], [1.0]),
    ([0.0, 1.0, 2.0], [0.0, 1.0]),
    ([0.0, 1.0, 1.0], [0.0, 1.0, 0.0]),
    ([0.0, 1.0, 2.0], [0.0, float("nan"), 1.0]),
])
def test_garbled_waveform_fails(time, values):
    with pytest.raises(MeasurementError):
        measure.crossings(time, values, 0.5)


def test_unknown_edge_fails():
    with pytest.raises(MeasurementError):
        measure.crossings([0, 1], [0, 1], 0.5, "both")


def test_missing_edges_fail():
    with pytest.raises(MeasurementError):
        measure.phase_errors([], [1.0])
    with pytest.raises(MeasurementError):
        measure.worst_phase_error([1e-9, 2e-9], [1e-9], 20)
    with pytest.raises(MeasurementError):
        measure.worst([])


def test_unordered_edges_fail():
    with pytest.raises(MeasurementError):
        measure.phase_errors([2e-9, 1e-9], [1e-9])


def test_power_window_outside_fails():
    time = np.linspace(0, 1e-6, 11)
    with pytest.raises(MeasurementError):
        measure.average_power(time, np.zeros(11), 1.2, 0.5e-6, 2e-6)


def test_scatter_of_a_known_sequence():
    errors = np.array([3.0, -6.0, 2.0, 4.0, 4.0]) * 1e-12
    assert measure.scatter(errors) == pytest.approx(9e-12)
    assert measure.scatter(errors[::-1]) == pytest.approx(9e-12)
    assert measure.scatter(2 * errors) == pytest.approx(18e-12)


def test_scatter_ignores_a_steady_offset_and_ramp():
    assert measure.scatter(np.full(20, 25e-12)) == 0.0
    assert measure.scatter(np.arange(20) * 1e-12 - 40e-12) == pytest.approx(1e-12)


@pytest.mark.parametrize("values", [[], [1e-12], [1e-12, np.nan], [[1e-12, 2e-12]]])
def test_scatter_of_too_few_or_garbled_values_fails(values):
    with pytest.raises(MeasurementError):
        measure.scatter(values)
