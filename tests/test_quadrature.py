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


# spread over samples

def test_pooled_sigma_of_a_known_spread():
    samples = [[91, 89, 90, 90], [89, 91, 90, 90]]
    assert quadrature.pooled_sigma(samples) == pytest.approx(1.0, abs=1e-12)


def test_pooled_sigma_scales_with_the_spread():
    samples = [[92, 88, 90, 90], [88, 92, 90, 90]]
    assert quadrature.pooled_sigma(samples) == pytest.approx(2.0, abs=1e-12)


def test_pooled_sigma_is_taken_about_each_spacings_own_mean():
    # a fixed skew of every sample adds nothing to the spread
    samples = [[93, 87, 90, 90], [93, 87, 90, 90], [93, 87, 90, 90]]
    assert quadrature.pooled_sigma(samples) == pytest.approx(0.0, abs=1e-12)


def test_largest_error_in_both_orders():
    samples = [[90.5, 89.5, 90, 90], [87, 91, 92, 90]]
    assert quadrature.largest_error(samples) == (1, 0, pytest.approx(-3))
    assert quadrature.largest_error(samples[::-1]) == (0, 0, pytest.approx(-3))
    samples = [[90, 90, 93.5, 86.5], [91, 89, 90, 90]]
    assert quadrature.largest_error(samples) == (0, 2, pytest.approx(3.5))
    assert quadrature.largest_error(samples[::-1]) == (1, 2, pytest.approx(3.5))


@pytest.mark.parametrize("samples", [[], [[90, 90, 90, 90]], [[90, 90, 90]] * 2, [[90, 90, np.nan, 90]] * 2])
def test_spread_needs_two_whole_samples(samples):
    with pytest.raises(MeasurementError):
        quadrature.pooled_sigma(samples)


# sample logs

def write_log(folder, corner, number, text):
    sample = folder / f"{corner}_sample_{number}"
    sample.mkdir(parents=True)
    (sample / "command.log").write_text(text)


def log_text(values):
    return "search: band 3\n" + quadrature.spacing_line(values) + "\nquad_err_deg = 1.000\n"


def test_spacing_line_reads_back():
    line = quadrature.spacing_line([92.235, 88.351, 89.719, 89.695])
    assert quadrature.read_spacings(line) == pytest.approx([92.235, 88.351, 89.719, 89.695], abs=1e-9)


@pytest.mark.parametrize("text", [
    "quad_err_deg = 1.000\n",
    "spacings: ph0-ph90 92.0 ph90-ph180 88.0 ph180-ph270 90.0 deg\n",
    "spacings: ph0-ph90 92.0 ph90-ph180 88.0 ph180-ph270 90.0 ph270-ph0 nine deg\n",
    "spacings: ph0-ph90 92.0 ph180-ph270 88.0 ph90-ph180 90.0 ph270-ph0 90.0 deg\n",
    "spacings: ph0-ph90 92.0 ph90-ph180 88.0 ph180-ph270 90.0 ph270-ph0 95.0 deg\n",
    "spacings: ph0-ph90 92.0 ph90-ph180 88.0 ph180-ph270 90.0 ph270-ph0 90.0 deg\n" * 2,
])
def test_garbled_spacing_line_fails(text):
    with pytest.raises(MeasurementError):
        quadrature.read_spacings(text)


def test_corner_spread_from_logs(tmp_path):
    write_log(tmp_path, "ss", 1, log_text([91, 89, 90, 90]))
    write_log(tmp_path, "ss", 2, log_text([89.5, 91, 92, 87.5]))
    sigma, worst = quadrature.corner_spread(tmp_path, "ss", 2)
    assert sigma == pytest.approx(np.sqrt((1.125 + 2 + 2 + 3.125) / 4), abs=1e-9)
    assert worst == (2, "ph270-ph0", pytest.approx(-2.5))


def test_missing_sample_log_fails(tmp_path):
    write_log(tmp_path, "tt", 1, log_text([91, 89, 90, 90]))
    write_log(tmp_path, "tt", 3, log_text([89, 91, 90, 90]))
    with pytest.raises(MeasurementError, match="tt_sample_2"):
        quadrature.corner_spread(tmp_path, "tt", 3)


def test_log_without_spacings_fails(tmp_path):
    write_log(tmp_path, "ff", 1, log_text([91, 89, 90, 90]))
    write_log(tmp_path, "ff", 2, "quad bench failed: ph0 not within 1% of 600 MHz after 4 runs\n")
    with pytest.raises(MeasurementError, match="ff_sample_2"):
        quadrature.corner_spread(tmp_path, "ff", 2)


def test_samples_beyond_the_count_fail(tmp_path):
    for number in (1, 2, 3):
        write_log(tmp_path, "sf", number, log_text([91, 89, 90, 90]))
    with pytest.raises(MeasurementError, match="sf_sample_3"):
        quadrature.corner_spread(tmp_path, "sf", 2)


def test_command_fails_on_a_missing_corner(tmp_path, capsys):
    for number in (1, 2):
        write_log(tmp_path, "tt", number, log_text([91, 89, 90, 90]))
    assert quadrature.main([str(tmp_path), "--corners", "tt,ss", "--samples", "2"]) == 1
    lines = capsys.readouterr().out.splitlines()
    assert lines[0].startswith("tt: 2 samples, pooled sigma of a spacing 0.000 deg")
    assert lines[1].startswith("ss: failed")
