# ------------------------------------------------------------------------------
# test_divider.py  divider count checks and swept clock
# ------------------------------------------------------------------------------
import numpy as np
import pytest

from orplex import divider, measure


def pulse_train(period, count, start=0.0):
    return start + period * np.arange(count)


# ==============================================================================
# Counts
# ==============================================================================
def test_counts_of_a_known_ratio():
    clock = pulse_train(1e-9, 200, 0.3e-9)
    feedback = pulse_train(12e-9, 15, 0.5e-9)
    assert list(divider.interval_counts(clock, feedback)) == [12] * 14


def test_a_split_interval_is_seen():
    clock = pulse_train(1e-9, 100, 0.3e-9)
    feedback = np.array([0.5, 9.5, 14.5, 18.5, 27.5]) * 1e-9
    assert list(divider.interval_counts(clock, feedback)) == [9, 5, 4, 9]


def test_interval_frequency_of_a_known_clock():
    clock = pulse_train(0.5e-9, 400)
    feedback = pulse_train(0.5e-9 * 15, 20, 0.1e-9)
    assert np.allclose(divider.interval_frequencies(clock, feedback), 2e9, rtol=1e-9)


def test_a_glitch_on_fb_has_no_frequency_and_miscounts():
    clock = pulse_train(1e-9, 60, 0.3e-9)
    feedback = np.array([0.5, 8.5, 8.6, 16.5, 24.5, 32.5]) * 1e-9
    frequencies = divider.interval_frequencies(clock, feedback)
    assert np.isnan(frequencies[1]) and frequencies[0] == pytest.approx(1e9)
    counts = divider.interval_counts(clock, feedback)
    assert list(counts) == [8, 0, 8, 8, 8]
    assert divider.highest_correct(frequencies, counts, 8, skip=0, needed=1) == (1e9, True)


@pytest.mark.parametrize("clock, feedback", [
    ([1e-9, 2e-9, 3e-9], [1.5e-9]),
    ([1e-9, 3e-9, 2e-9], [0.5e-9, 3.5e-9]),
    ([1e-9, np.nan, 3e-9], [0.5e-9, 3.5e-9]),
])
def test_garbled_edges_fail(clock, feedback):
    with pytest.raises(measure.MeasurementError):
        divider.interval_counts(clock, feedback)


# ==============================================================================
# Highest correct frequency
# ==============================================================================
def test_highest_correct_stops_at_the_first_miscount():
    frequencies = [1e9, 2e9, 3e9, 4e9, 5e9, 6e9]
    counts = [5, 11, 15, 15, 14, 15]
    assert divider.highest_correct(frequencies, counts, 15) == (4e9, True)


def test_highest_correct_without_a_miscount_is_a_lower_bound():
    assert divider.highest_correct([1e9, 2e9, 3e9, 4e9], [8, 8, 8, 8], 8) == (4e9, False)


def test_a_miscount_at_the_start_gives_no_frequency():
    assert divider.highest_correct([1e9, 2e9, 3e9, 4e9, 5e9], [8, 8, 8, 7, 8], 8) == (None, True)


def test_a_longer_start_is_skipped_to_the_first_exact_count():
    frequencies = [1e9, 2e9, 3e9, 4e9, 5e9, 6e9, 7e9]
    assert divider.highest_correct(frequencies, [4, 9, 7, 8, 8, 8, 9], 8) == (6e9, True)


def test_a_divider_that_never_counts_exactly_gives_no_frequency():
    assert divider.highest_correct([1e9, 2e9, 3e9, 4e9, 5e9], [5, 4, 5, 4, 5], 9) == (None, True)


def test_too_few_intervals_fail():
    with pytest.raises(measure.MeasurementError):
        divider.highest_correct([1e9, 2e9, 3e9], [8, 8, 8], 8)


def test_miscounts_skip_the_start():
    assert divider.miscounts([5, 11, 15, 15, 16, 15], 15) == (1, 4)
    assert divider.miscounts([5, 11, 15, 15, 15], 15) == (0, 3)


def test_a_split_interval_is_a_miscount():
    assert divider.miscounts([4, 9, 9, 5, 4, 9, 9], 9) == (2, 5)
    assert divider.miscounts([4, 9, 5, 4, 5, 4], 9) == (4, 4)


@pytest.mark.parametrize("values", [[2.4e9, 2.9e9], [2.9e9, 2.4e9]])
def test_lowest_picks_the_worst_ratio_in_either_order(values):
    assert divider.lowest(values) == 2.4e9


def test_lowest_treats_a_failed_ratio_as_worst():
    assert divider.lowest([2.4e9, None]) is None
    with pytest.raises(measure.MeasurementError):
        divider.lowest([])


def test_headroom_of_a_known_pair():
    assert divider.headroom_pct(2.2e9, 2.0e9) == pytest.approx(10.0)
    assert divider.headroom_pct(1.8e9, 2.0e9) == pytest.approx(-10.0)


@pytest.mark.parametrize("value", [None, 0.0, -1e9, float("nan")])
def test_headroom_without_a_frequency_fails(value):
    with pytest.raises(measure.MeasurementError):
        divider.headroom_pct(value, 2e9)


# ==============================================================================
# Swept clock
# ==============================================================================
def rising_edges(expression, duration, vdd):
    time = np.linspace(0, duration, 400001)
    values = eval(expression, {"time": time, "exp": np.exp, "sin": np.sin})
    return measure.crossings(time, values, vdd / 2, "rise")


def test_sweep_holds_its_cycles_and_ends_at_its_frequencies():
    expression, duration = divider.chirp_expression(1.2, 2e9, 3e9, 130)
    edges = rising_edges(expression, duration, 1.2)
    assert abs(edges.size - 130) <= 1
    periods = np.diff(edges)
    assert 1 / periods[0] == pytest.approx(2e9, rel=0.01)
    assert 1 / periods[-1] == pytest.approx(3e9, rel=0.01)


def test_equal_frequencies_give_a_plain_clock():
    expression, duration = divider.chirp_expression(1.2, 200e6, 200e6, 40)
    assert duration == pytest.approx(200e-9)
    edges = rising_edges(expression, duration, 1.2)
    assert np.allclose(np.diff(edges), 5e-9, rtol=1e-3)


@pytest.mark.parametrize("start, stop, cycles", [(3e9, 2e9, 100), (0.0, 2e9, 100), (1e9, 2e9, 0)])
def test_bad_sweeps_fail(start, stop, cycles):
    with pytest.raises(measure.MeasurementError):
        divider.chirp_expression(1.2, start, stop, cycles)


def pulse_timing(line, vdd):
    """Period and high time of a PULSE element line, its levels checked against vdd."""
    low, high, delay, rise, fall, width, period = (float(value) for value in
                                                  line.split("PULSE(")[1].rstrip(")").split())
    assert (low, high, delay) == (0.0, vdd, 0.0)
    return period, width + (rise + fall) / 2


def test_square_clock_holds_its_frequency_duty_and_cycles():
    line, duration = divider.pulse_source(1.14, 51.3e6, 92)
    assert line.startswith("vclock_source clock_source 0 PULSE(")
    period, high_time = pulse_timing(line, 1.14)
    assert period == pytest.approx(1 / 51.3e6, rel=1e-6)
    assert high_time == pytest.approx(period / 2, rel=1e-6)
    assert duration == pytest.approx(92 / 51.3e6, rel=1e-6)


def test_chirp_source_carries_the_expression():
    line, duration = divider.chirp_source(1.2, 2e9, 3e9, 130)
    expression, same = divider.chirp_expression(1.2, 2e9, 3e9, 130)
    assert line == f"bclock_source clock_source 0 V={expression}"
    assert duration == same


@pytest.mark.parametrize("hz, cycles, edge", [(0.0, 10, 50e-12), (-5e7, 10, 50e-12), (5e7, 0, 50e-12),
                                              (5e9, 10, 50e-12), (5e7, 10, 0.0)])
def test_bad_square_clocks_fail(hz, cycles, edge):
    with pytest.raises(measure.MeasurementError):
        divider.pulse_source(1.2, hz, cycles, edge)


def test_an_fb_edge_on_a_rising_clock_edge_is_counted_on_the_falling_edges():
    period = 1e-9
    rising = pulse_train(period, 100)
    falling = rising + period / 2
    # fb edges land within 2 ps either side of rising edges
    feedback = rising[[5, 13, 21, 29]] + np.array([2e-12, -2e-12, 2e-12, -2e-12])
    assert list(divider.interval_counts(rising, feedback)) == [7, 9, 7]
    assert list(divider.interval_counts(rising, feedback, falling)) == [8, 8, 8]


def test_a_real_miscount_shows_on_either_edge_set():
    period = 1e-9
    rising = pulse_train(period, 100)
    falling = rising + period / 2
    feedback = rising[[5, 13, 22, 30]] + 0.3e-9
    assert list(divider.interval_counts(rising, feedback, falling)) == [8, 9, 8]


# ==============================================================================
# Deck
# ==============================================================================
def test_divider_deck_starts_from_zero_with_one_divider_a_ratio(monkeypatch):
    monkeypatch.setattr(divider.spice, "stdcell_netlist", lambda: "stdcells.spice")
    corner = type("Corner", (), {"vdd": 1.2, "includes": lambda self: "* models"})()
    lines = divider.divider_deck(corner, "vclock_source clock_source 0 0", (8, 15), 2e-6, 4e-10).splitlines()
    assert next(line for line in lines if line.startswith(".tran")) == ".tran 4e-10 2e-06 0 4e-10 uic"
    assert [line.split()[-1] for line in lines if line.startswith("xdiv")] == ["orplex_div", "orplex_div"]
    # N = 15 is 8 + 7: every code bit high
    assert [line for line in lines if line.startswith("vp15_")] == ["vp15_2 p15_2 0 1.2", "vp15_1 p15_1 0 1.2",
                                                                    "vp15_0 p15_0 0 1.2"]
    assert lines[-2:] == [".endc", ".end"]
