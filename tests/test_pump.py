# ------------------------------------------------------------------------------
# test_pump.py  ripple, spur, locked offset and pump currents
# ------------------------------------------------------------------------------
import math

import numpy as np
import pytest

from orplex import measure, oscillator, pump, pump_table

REFERENCE = 50e6


def uneven_time(periods, points=3000):
    time = np.linspace(0, periods / REFERENCE, points)
    return np.sort(time + np.sin(np.arange(points)) * 0.2 * time[1] * (np.arange(points) % (points - 1) > 0))


# ==============================================================================
# Ripple and spur
# ==============================================================================
def test_fundamental_of_a_known_tone():
    time = uneven_time(3)
    values = 0.6 + 30e-6 * np.cos(2 * math.pi * REFERENCE * time + 0.7)
    assert pump.fundamental(time, values, REFERENCE, 0.0, 3) == pytest.approx(30e-6, rel=1e-3)


def test_fundamental_ignores_drift_and_harmonics():
    time = uneven_time(3)
    values = (0.6 + 30e-6 * np.sin(2 * math.pi * REFERENCE * time)
              + 80e-6 * np.cos(4 * math.pi * REFERENCE * time) + 2e-6 * time * REFERENCE)
    assert pump.fundamental(time, values, REFERENCE, 0.0, 3) == pytest.approx(30e-6, rel=1e-2)


def test_fundamental_outside_the_waveform_fails():
    time = uneven_time(2)
    with pytest.raises(measure.MeasurementError):
        pump.fundamental(time, np.zeros_like(time), REFERENCE, 0.0, 3)


def test_spur_of_a_known_ripple():
    assert pump.spur_dbc(400e6, 25e-6, REFERENCE) == pytest.approx(-80.0, abs=1e-9)


def test_spur_matches_the_sideband_of_a_modulated_carrier():
    # carrier phase-modulated by the ripple: deviation Kvco A1 at fref
    samples, rate = 4096, 4096 * REFERENCE / 8
    time = np.arange(samples) / rate
    kvco, amplitude, carrier = 400e6, 2.5e-3, 600e6
    phase = kvco * amplitude / REFERENCE * np.sin(2 * math.pi * REFERENCE * time)
    spectrum = np.abs(np.fft.rfft(np.cos(2 * math.pi * carrier * time + phase)))
    bin_width = rate / samples
    ratio = spectrum[round((carrier + REFERENCE) / bin_width)] / spectrum[round(carrier / bin_width)]
    assert pump.spur_dbc(kvco, amplitude, REFERENCE) == pytest.approx(20 * math.log10(ratio), abs=0.05)


@pytest.mark.parametrize("kvco, amplitude", [(0.0, 1e-6), (400e6, -1e-6), (400e6, float("nan")), (400e6, 1.0)])
def test_spur_without_a_valid_input_fails(kvco, amplitude):
    with pytest.raises(measure.MeasurementError):
        pump.spur_dbc(kvco, amplitude, REFERENCE)


# ==============================================================================
# Locked offset
# ==============================================================================
def test_charge_ignores_the_exchange_through_the_zero_resistor():
    ratio = pump.FILTER_RATIO
    time = np.linspace(0, 100e-9, 2001)
    charge = 0.5 + 1e-4 * np.floor(time * REFERENCE)
    exchange = 3e-3 * np.exp(-time / 24e-9)
    control = charge + exchange
    zero = charge - ratio * exchange
    samples = (np.arange(4) + 0.5) / REFERENCE
    steps = pump.charge_steps(time, zero, control, ratio, samples)
    assert np.allclose(steps, 1e-4 * (1 + ratio), rtol=1e-6)


def test_charge_needs_samples_inside_the_waveform():
    time = np.linspace(0, 20e-9, 11)
    with pytest.raises(measure.MeasurementError):
        pump.charge_steps(time, time, time, 0.06, [5e-9, 30e-9])


@pytest.mark.parametrize("order", [1, -1])
def test_zero_offset_of_two_runs_in_either_order(order):
    offsets, drifts = [-20e-12, 20e-12][::order], [-80e-6, 100e-6][::order]
    assert pump.zero_offset(offsets, drifts) == pytest.approx(-20e-12 + 40e-12 * 80 / 180)


def test_zero_offset_with_the_wrong_sign_fails():
    with pytest.raises(measure.MeasurementError):
        pump.zero_offset([-20e-12, 20e-12], [100e-6, -80e-6])


@pytest.mark.parametrize("order", [1, -1])
def test_gain_of_two_points_in_either_order(order):
    assert pump.gain([0.55, 0.60][::order], [579e6, 600e6][::order]) == pytest.approx(420e6)


def test_gain_of_one_point_fails():
    with pytest.raises(measure.MeasurementError):
        pump.gain([0.6], [600e6])


# ==============================================================================
# Pump currents
# ==============================================================================
def test_currents_are_read_with_their_signs():
    output = "current up 4 2.538e-05\ncurrent down 4 -2.5378e-05\n"
    assert pump.read_currents(output, [4]) == {4: (2.538e-05, 2.5378e-05)}


@pytest.mark.parametrize("output", ["current up 4 2.5e-05\n", "current up 4 2.5e-05\ncurrent down 4 x\n", ""])
def test_missing_or_garbled_currents_fail(output):
    with pytest.raises(measure.MeasurementError):
        pump.read_currents(output, [4])


def case_levels(deck, case):
    """Each B-source's level in the current deck at one value of its case source."""
    levels = {}
    for line in deck.splitlines():
        if line.startswith("b") and " v = " in line:
            name, expression = line.split()[1], line.split(" v = ", 1)[1]
            expression = expression.replace("v(case)", repr(float(case))).replace("u(", "step(")
            levels[name] = eval(expression, {"floor": math.floor, "step": lambda value: float(value > 0)})
    return levels


def test_current_deck_steps_every_code_up_then_down():
    corner = type("Corner", (), {"vdd": 1.2, "includes": lambda self: "* models"})()
    deck = pump.current_deck(corner, 0.6, range(8))
    assert "dc vcase 0 15 1" in deck
    for case in range(16):
        levels = case_levels(deck, case)
        code = sum(1 << bit for bit in range(3) if levels[f"icp{bit}"] > 0.6)
        assert code == case % 8
        down = case >= 8
        assert (levels["up"], levels["upb"], levels["dn"], levels["dnb"]) == (
            (0.0, 1.2, 1.2, 0.0) if down else (1.2, 0.0, 0.0, 1.2))

    # each echoed current is read from its own point of the sweep
    lines = deck.splitlines()
    for side, offset in (("up", 0), ("down", 8)):
        for code in (1, 6):
            echo = lines.index(f"echo current {side} {code} $&point")
            assert lines[echo - 1] == f"let point = meter[{offset + code}]"


def test_current_deck_refuses_a_code_outside_the_pump():
    corner = type("Corner", (), {"vdd": 1.2, "includes": lambda self: "* models"})()
    with pytest.raises(measure.MeasurementError):
        pump.current_deck(corner, 0.6, [3, 8])


# ==============================================================================
# Pump-current table
# ==============================================================================
def write_table(path):
    codes = {(band, column): (3 * band + column) % 8 for band in range(8) for column in range(5)}
    path.write_text(pump_table.format_table(codes))
    return codes


def test_table_code_is_the_band_and_ratio_entry(tmp_path):
    path = tmp_path / "table.svh"
    codes = write_table(path)
    code, line = pump.table_code(6, 12, path)
    assert code == codes[6, 4] == 6
    assert "band 6 and N = 12" in line and line.startswith("pump: code 6 ")
    assert pump.table_code(4, 12, path)[0] == codes[4, 4] == 0
    assert pump.table_code(6, 8, path)[0] == codes[6, 0] == 2
    assert "placeholder" not in line


def test_table_code_names_a_placeholder_table(tmp_path):
    path = tmp_path / "table.svh"
    write_table(path)
    lines = path.read_text().splitlines()
    path.write_text("\n".join(["// placeholder values"] + lines[1:]) + "\n")
    assert "placeholder values" in pump.table_code(2, 12, path)[1]


def test_table_code_without_entry_or_table_fails(tmp_path):
    path = tmp_path / "table.svh"
    write_table(path)
    for band, ratio in ((8, 12), (2, 13), (2, 7)):
        with pytest.raises(measure.MeasurementError):
            pump.table_code(band, ratio, path)
    with pytest.raises(measure.MeasurementError):
        pump.table_code(2, 12, tmp_path / "missing.svh")


# ==============================================================================
# Oscillator points
# ==============================================================================
def square(frequency, stop, chirp=0.0):
    time = np.linspace(0, stop, 20001)
    phase = frequency * time + 0.5 * chirp * time ** 2
    return time, np.where((phase % 1) < 0.5, 1.2, 0.0)


def test_settled_frequency_of_a_known_clock():
    time, values = square(600e6, 20e-9)
    assert oscillator.settled_frequency(time, values, 0.6, 5e-9, 20e-9) == pytest.approx(600e6, rel=1e-3)


def test_a_drifting_clock_is_not_settled():
    time, values = square(500e6, 20e-9, chirp=5e6 / 1e-9)
    with pytest.raises(measure.MeasurementError):
        oscillator.settled_frequency(time, values, 0.6, 5e-9, 20e-9)


def test_too_few_edges_fail():
    time, values = square(100e6, 20e-9)
    with pytest.raises(measure.MeasurementError):
        oscillator.settled_frequency(time, values, 0.6, 5e-9, 20e-9)


# ==============================================================================
# Zero inside a bracket
# ==============================================================================
@pytest.mark.parametrize("order", [slice(None), slice(None, None, -1)])
def test_bracketed_zero_lies_between_the_runs_that_change_sign(order):
    offsets = np.array([-40e-12, -20e-12, 20e-12])[order]
    drifts = np.array([-300e-6, -100e-6, 60e-6])[order]
    assert pump.bracketed_zero(offsets, drifts) == pytest.approx(-20e-12 + 40e-12 * 100 / 160)


def test_bracketed_zero_stays_inside_a_step():
    # a drift that jumps across zero with almost no slope either side: a line through both
    # runs would put its zero far away, the bracket keeps it between them
    offset = pump.bracketed_zero([-20e-12, 20e-12], [-1e-6, 1.001e-6])
    assert -20e-12 < offset < 20e-12
    assert offset == pytest.approx(-20e-12 + 40e-12 * 1 / 2.001)


@pytest.mark.parametrize("drifts", [[100e-6, 50e-6], [-100e-6, -50e-6], [50e-6, -80e-6]])
def test_bracketed_zero_without_a_rising_sign_change_fails(drifts):
    with pytest.raises(measure.MeasurementError):
        pump.bracketed_zero([-20e-12, 20e-12], drifts)


@pytest.mark.parametrize("offsets, drifts", [([0.0], [1e-6]), ([0.0, 1e-12], [float("nan"), 1e-6]),
                                             ([1e-12, 1e-12], [-1e-6, 1e-6])])
def test_bracketed_zero_with_garbled_runs_fails(offsets, drifts):
    with pytest.raises(measure.MeasurementError):
        pump.bracketed_zero(offsets, drifts)
