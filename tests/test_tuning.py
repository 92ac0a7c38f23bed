# ------------------------------------------------------------------------------
# test_tuning.py  band search rule and tuning-curve arithmetic
# ------------------------------------------------------------------------------
import math

import numpy as np
import pytest

from orplex import bench, tuning
from orplex.measure import MeasurementError


# search rule

REFERENCE = 50e6


def counted(rates, n=12):
    """count(band) as the benches give it, from fb rates per reference cycle."""
    return lambda band: tuning.search_count(rates[band] * n * REFERENCE, n)


def search(rates):
    return tuning.search_band(counted(rates))


def per_cycle(counts):
    """Rates a little above each 32-cycle count, so each count reads back as written."""
    return [(count + 0.2) / 32 for count in counts]


def test_binary_steps_end_below_the_target():
    # band 3 counts 29 and band 4 counts 33: the pair 34.5 x 0.913 + 32.5 x 1.038 = 65.2 takes band 4
    assert search(per_cycle([20, 23, 26, 29, 33, 38, 44, 50])) == 4
    # band 3 at 31 and band 4 at 38: 33.6 + 38.8 = 72.4 keeps band 3
    assert search(per_cycle([20, 23, 26, 31, 38, 42, 44, 50])) == 3


def test_pair_window_weighs_the_lower_band_more():
    # 34.5 x 0.9 + 32.5 x 1.12 = 67.45 takes the upper band
    assert search([0.5, 0.6, 0.7, 0.9, 1.12, 1.3, 1.5, 1.7]) == 4
    # 34.5 x 0.9 + 32.5 x 1.14 = 68.1 keeps the lower
    assert search([0.5, 0.6, 0.7, 0.9, 1.14, 1.3, 1.5, 1.7]) == 3
    # 34.5 x 0.7 + 32.5 x 1.33 = 67.4, where the weights the other way round give 68.6
    assert search([0.4, 0.5, 0.6, 0.7, 1.33, 1.4, 1.5, 1.7]) == 4


def test_pair_window_tie_goes_to_the_upper_band():
    # 34.5 x 0.9 + 32.5 x 1.11 = 67.1 counts 67, the target itself
    assert search([0.5, 0.6, 0.7, 0.9, 1.11, 1.3, 1.5, 1.7]) == 4
    # 34.5 x 0.9 + 32.5 x 1.15 = 68.4 counts 68
    assert search([0.5, 0.6, 0.7, 0.9, 1.15, 1.3, 1.5, 1.7]) == 3


def test_pair_window_takes_the_band_that_the_quantised_counts_missed():
    # the ff and 125 C cold start: band 3 near 29.2 and band 4 near 34.6 count 29 and 34 or 35,
    # and the pair window's 66.6 takes band 4 whatever the phase of the counts
    assert search([0.5, 0.6, 0.75, 29.2 / 32, 34.6 / 32, 1.3, 1.5, 1.7]) == 4


def test_pair_count_of_known_rates():
    lower, upper = tuning.Count(28, 0.9), tuning.Count(36, 1.12)
    assert tuning.pair_count(lower, upper) == 67
    assert tuning.pair_count(upper, lower) == 67
    lower, upper = tuning.Count(22, 0.7), tuning.Count(42, 1.33)
    assert tuning.pair_count(lower, upper) == 67
    assert tuning.pair_count(upper, lower) == 68
    assert tuning.pair_count(tuning.Count(0, 0.0), tuning.Count(32, 1.0)) == 32
    with pytest.raises(MeasurementError):
        tuning.pair_count(28, 36)


def test_pair_count_measured_by_the_logic_is_used():
    counts = [20, 23, 26, 29, 33, 38, 44, 50]
    assert tuning.search_band(counts.__getitem__, pair={3: 67}.__getitem__) == 4
    assert tuning.search_band(counts.__getitem__, pair={3: 68}.__getitem__) == 3
    with pytest.raises(KeyError):
        tuning.search_band(counts.__getitem__, pair={2: 60}.__getitem__)
    with pytest.raises(MeasurementError):
        tuning.search_band(counts.__getitem__)


def test_search_at_the_ends():
    assert search([1.3] * 8) == 0
    assert search([0.3, 0.35, 0.4, 0.45, 0.5, 0.6, 0.7, 0.8]) == 7
    # band 7 kept by the binary steps needs no pair window
    assert tuning.search_band([10, 12, 14, 16, 18, 20, 22, 24].__getitem__) == 7


def test_search_is_not_reversed():
    rates = per_cycle([10, 14, 18, 22, 26, 30, 32, 40])
    assert search(rates) == 6
    assert search(rates[::-1]) != 6


def test_search_visits_only_the_logic_s_bands():
    visited = []
    count = counted(per_cycle([20, 23, 26, 29, 33, 38, 44, 50]))
    tuning.search_band(lambda band: visited.append(band) or count(band))
    assert visited[:3] == [4, 2, 3] and set(visited) <= {2, 3, 4}


def test_search_with_a_failed_count_fails():
    def count(band):
        raise MeasurementError("no edges")
    with pytest.raises(MeasurementError):
        tuning.search_band(count)


def test_count_of_a_known_frequency():
    assert tuning.search_count(600e6, 12) == 32
    assert tuning.search_count(590e6, 12) == 31
    assert tuning.search_count(1200e6, 12) == 64
    assert tuning.search_count(1200e6, 12).rate == pytest.approx(2.0)
    assert tuning.search_count(450e6, 9).rate == pytest.approx(1.0)
    with pytest.raises(MeasurementError):
        tuning.search_count(0.0, 12)
    with pytest.raises(MeasurementError):
        tuning.search_count(float("nan"), 12)


# lock point and overlap

def test_lock_vctrl_interpolates():
    assert tuning.lock_vctrl([0.3, 0.6, 0.9], [400e6, 500e6, 700e6], 600e6) == pytest.approx(0.75)
    assert tuning.lock_vctrl([0.3, 0.6, 0.9], [400e6, 500e6, 700e6], 450e6) == pytest.approx(0.45)


def test_lock_vctrl_outside_the_band_fails():
    with pytest.raises(MeasurementError):
        tuning.lock_vctrl([0.3, 0.6, 0.9], [400e6, 500e6, 700e6], 800e6)


def test_lock_vctrl_refuses_a_falling_curve():
    with pytest.raises(MeasurementError):
        tuning.lock_vctrl([0.3, 0.6, 0.9], [700e6, 500e6, 400e6], 600e6)
    with pytest.raises(MeasurementError):
        tuning.lock_vctrl([0.3], [400e6], 400e6)


def test_overlap_of_known_bands():
    assert tuning.overlap_pct((400e6, 600e6), (560e6, 800e6)) == pytest.approx(20.0)
    assert tuning.overlap_pct((400e6, 600e6), (620e6, 800e6)) == pytest.approx(-10.0)


def test_overlap_is_taken_on_the_lower_band():
    assert tuning.overlap_pct((400e6, 500e6), (480e6, 900e6)) == pytest.approx(20.0)
    assert tuning.overlap_pct((480e6, 900e6), (400e6, 500e6)) != pytest.approx(20.0)


def test_overlap_of_a_flat_band_fails():
    with pytest.raises(MeasurementError):
        tuning.overlap_pct((500e6, 500e6), (480e6, 900e6))


# band windows

def square(frequency, stop, vdd=1.2, step=5e-12, low=0.0, high=None):
    time = np.arange(0, stop, step)
    high = vdd if high is None else high
    values = np.where((time * frequency) % 1 < 0.5, high, low)
    return time, values


def test_window_frequency_of_a_known_square():
    time, values = square(500e6, 30e-9)
    assert tuning.window_frequency(time, values, 1.2, 2e-9, 28e-9) == pytest.approx(500e6, rel=1e-3)
    time, values = square(250e6, 30e-9)
    assert tuning.window_frequency(time, values, 1.2, 2e-9, 28e-9) == pytest.approx(250e6, rel=1e-3)


def test_window_frequency_refuses_a_partial_swing():
    time, values = square(500e6, 30e-9, high=0.9)
    with pytest.raises(MeasurementError):
        tuning.window_frequency(time, values, 1.2, 2e-9, 28e-9)
    time, values = square(500e6, 30e-9, low=0.3)
    with pytest.raises(MeasurementError):
        tuning.window_frequency(time, values, 1.2, 2e-9, 28e-9)


def test_window_frequency_refuses_a_stalled_ring():
    time = np.arange(0, 30e-9, 5e-12)
    with pytest.raises(MeasurementError):
        tuning.window_frequency(time, np.full(time.shape, 0.6), 1.2, 2e-9, 28e-9)
    time, values = square(500e6, 30e-9)
    values[time > 10e-9] = 1.2
    with pytest.raises(tuning.FewEdges):
        tuning.window_frequency(time, values, 1.2, 12e-9, 28e-9)


def test_window_frequency_refuses_garbled_input():
    with pytest.raises(MeasurementError):
        tuning.window_frequency([0.0, 1e-9, 1e-9], [0.0, 1.2, 0.0], 1.2, 0, 1e-9)
    with pytest.raises(MeasurementError):
        tuning.window_frequency([0.0, 1e-9], [0.0, float("nan")], 1.2, 0, 1e-9)


def test_schedule_puts_windows_in_order():
    schedule = tuning.band_schedule([0, 1, 2], 0.25)
    assert [band for band, _, _ in schedule] == [0, 1, 2]
    assert schedule[0][1] == pytest.approx(tuning.FIRST_SETTLE)
    for (_, _, stop), (_, begin, _) in zip(schedule, schedule[1:]):
        assert begin - stop == pytest.approx(tuning.BAND_SETTLE)
    for band, begin, stop in schedule:
        assert stop - begin == pytest.approx(tuning.band_window(band, 0.25))
    window = tuning.band_window(0, 0.25)
    assert tuning.band_schedule([0], 0.25, 3)[0][2] == pytest.approx(tuning.FIRST_SETTLE + 3 * window)


def test_windows_hold_enough_cycles_of_the_floor():
    for share, floor in zip(tuning.LEVELS, tuning.FLOOR_HZ):
        assert tuning.band_window(0, share) * floor == pytest.approx(tuning.WINDOW_CYCLES)
    assert tuning.band_window(7, 0.25) == pytest.approx(tuning.band_window(0, 0.25) / tuning.BANK_STEP ** 7)
    assert tuning.BANK_STEP > 1
    assert tuning.band_window(0, 0.75) < tuning.band_window(0, 0.25)


def pwl_level(line, time):
    pairs = [float(word) for word in line[line.index("(") + 1:line.index(")")].split()]
    times, levels = pairs[0::2], pairs[1::2]
    return float(np.interp(time, times, levels))


def test_band_sources_hold_each_code_through_its_window():
    schedule = tuning.band_schedule([0, 1, 2, 3, 4, 5, 6, 7], 0.25)
    lines = tuning.band_sources(schedule, 1.2).splitlines()
    assert [line.split()[0] for line in lines] == ["vband2", "vband1", "vband0"]
    for band, begin, stop in schedule:
        for time in (begin, stop - 1e-12):
            bits = [pwl_level(line, time) > 0.6 for line in lines]
            assert bits[0] * 4 + bits[1] * 2 + bits[2] == band


def test_band_sources_of_one_band():
    lines = tuning.band_sources(tuning.band_schedule([5], 0.5), 1.2).splitlines()
    assert [pwl_level(line, 50e-9) for line in lines] == [1.2, 0.0, 1.2]


# start state

def test_operating_point_is_read():
    text = "\n".join(["Note: no output", "xosc.vbn = 4.440692e-01", "vdd#branch = -1.2e-03",
                      "n.xosc.xring.xl0.nsg13_lv_nmos#gp = 5.0e-01", "XOSC.N0 = 1.2e+00", ""])
    assert tuning.parse_operating_point(text) == {"xosc.vbn": pytest.approx(0.4440692), "xosc.n0": 1.2}


def test_empty_operating_point_fails():
    with pytest.raises(MeasurementError):
        tuning.parse_operating_point("Error: no convergence\n")


NETLIST = """
.subckt cell a b vdd vss
XN1 x a vss vss sg13_lv_nmos w=1u
+ l=0.13u
XP1 x a vdd vdd sg13_lv_pmos w=1u l=0.13u ; comment with y
XN2 b x vss vss sg13_lv_nmos w=1u l=0.13u
.ends cell
* .subckt fake q
.subckt top clk out vdd vss
xc1 clk mid vdd vss cell
xc2 mid out vdd vss cell
xw mid vss cparasitic c=1f
.ends top
"""


def test_internal_nets_of_a_hierarchy():
    table = tuning.subcircuits(NETLIST)
    assert set(table) == {"cell", "top"}
    assert tuning.internal_nets(table, "top", "xosc.xdiv") == [
        "xosc.xdiv.mid", "xosc.xdiv.xc1.x", "xosc.xdiv.xc2.x"]


def test_internal_nets_of_a_missing_cell_fail():
    with pytest.raises(MeasurementError):
        tuning.internal_nets(tuning.subcircuits(NETLIST), "orplex_div", "xosc.xdiv")


def test_sweep_keeps_the_order_of_its_windows(monkeypatch, tmp_path):
    calls = []

    def fake(corner, level, folder, bands, name):
        calls.append((level, list(bands)))
        return {band: 1e8 * band + 1e9 * level for band in bands}

    monkeypatch.setattr(tuning, "run_bands", fake)
    windows = [(3, 0.9), (0, 0.3), (3, 0.3), (1, 0.9)]
    values = tuning.run_sweep(None, windows, tmp_path)
    assert values == [pytest.approx(1e8 * band + 1e9 * level) for band, level in windows]
    assert calls == [(0.9, [3, 1]), (0.3, [0, 3])]


def test_slow_bands_are_measured_again_alone(monkeypatch, tmp_path):
    runs = []

    def fake(corner, level, folder, bands, name, scale, timing=None):
        runs.append((list(bands), scale))
        if scale == 1.0:
            return {band: 1e8 * (band + 1) for band in bands if band > 1}, [band for band in bands if band <= 1]
        return {band: 5e7 * (band + 1) for band in bands}, []

    monkeypatch.setattr(tuning, "_measure_bands", fake)
    values = tuning.run_bands(None, 0.3, tmp_path, [0, 1, 2, 3])
    assert runs == [([0, 1, 2, 3], 1.0), ([0, 1], tuning.SLOW_RETRY)]
    assert values == {0: 5e7, 1: 1e8, 2: 3e8, 3: 4e8}


def test_a_band_slow_even_in_long_windows_fails(monkeypatch, tmp_path):
    monkeypatch.setattr(tuning, "_measure_bands", lambda corner, level, folder, bands, name, scale, timing=None: ({}, list(bands)))
    with pytest.raises(MeasurementError):
        tuning.run_bands(None, 0.3, tmp_path, [0, 1])


def test_ring_node_swing_is_checked_between_output_edges():
    time, output = square(500e6, 30e-9)
    edges = tuning.window_edges(time, output, 1.2, 2e-9, 28e-9)
    _, node = square(500e6, 30e-9, low=0.2, high=1.0)
    tuning.check_swing(time, node, edges, 1.2, 0.25)
    _, weak = square(500e6, 30e-9, low=0.4, high=1.0)
    with pytest.raises(MeasurementError):
        tuning.check_swing(time, weak, edges, 1.2, 0.25)
    with pytest.raises(MeasurementError):
        tuning.check_swing(time, node, edges, 1.2, 0.1)


def test_a_transient_operating_point_is_refused(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("Note: Starting dynamic gmin stepping\nNote: Dynamic gmin stepping completed\n")
    tuning.refuse_fallback(log)
    log.write_text("Warning: source stepping failed\nNote: Transient op started\n")
    with pytest.raises(MeasurementError):
        tuning.refuse_fallback(log)


# V2I pole

def low_pass(corner_hz, frequency=np.logspace(5, 9.5, 451), gain=2e-4):
    return frequency, gain / np.sqrt(1 + (frequency / corner_hz) ** 2)


def test_pole_of_a_known_low_pass():
    assert tuning.pole_frequency(*low_pass(30e6)) == pytest.approx(30e6, rel=0.01)
    assert tuning.pole_frequency(*low_pass(15e6)) == pytest.approx(15e6, rel=0.01)


def test_pole_of_a_response_that_never_falls_fails():
    frequency, magnitude = low_pass(30e6)
    with pytest.raises(MeasurementError):
        tuning.pole_frequency(frequency, np.full(frequency.shape, 2e-4))
    with pytest.raises(MeasurementError):
        tuning.pole_frequency(frequency[::-1], magnitude[::-1])


def peaking(natural_hz, damping, frequency=np.logspace(5, 9.5, 451), gain=2e-4):
    ratio = frequency / natural_hz
    return frequency, gain / np.sqrt((1 - ratio ** 2) ** 2 + (2 * damping * ratio) ** 2)


def test_first_fall_of_a_known_low_pass_has_no_peak():
    fall, peak, at = tuning.first_fall(*low_pass(30e6))
    assert fall == pytest.approx(30e6, rel=0.01)
    assert peak == pytest.approx(1.0)
    assert at == pytest.approx(1e5)


def test_first_fall_reports_a_peak_that_pole_frequency_refuses():
    # a second-order pair with damping 0.3: peak 1 / (2 z sqrt(1 - z^2)) = 1.747 at
    # fn sqrt(1 - 2 z^2) = 0.906 fn, -3 dB at 1.454 fn
    frequency, magnitude = peaking(100e6, 0.3)
    fall, peak, at = tuning.first_fall(frequency, magnitude)
    assert peak == pytest.approx(1.747, rel=0.01)
    assert at == pytest.approx(90.6e6, rel=0.02)
    assert fall == pytest.approx(145.4e6, rel=0.01)
    with pytest.raises(MeasurementError):
        tuning.pole_frequency(frequency, magnitude)


def test_first_fall_of_a_flat_or_garbled_response_fails():
    frequency, magnitude = low_pass(30e6)
    with pytest.raises(MeasurementError):
        tuning.first_fall(frequency, np.full(frequency.shape, 2e-4))
    with pytest.raises(MeasurementError):
        tuning.first_fall(frequency[::-1], magnitude[::-1])
    magnitude[10] = float("nan")
    with pytest.raises(MeasurementError):
        tuning.first_fall(frequency, magnitude)
    with pytest.raises(MeasurementError):
        tuning.first_fall(frequency[:2], magnitude[:2])


def test_pole_of_garbled_input_fails():
    frequency, magnitude = low_pass(30e6)
    magnitude[10] = float("nan")
    with pytest.raises(MeasurementError):
        tuning.pole_frequency(frequency, magnitude)
    with pytest.raises(MeasurementError):
        tuning.pole_frequency([1e6, 2e6], [1.0, 0.1])
    with pytest.raises(MeasurementError):
        tuning.pole_frequency(*low_pass(30e6)[:1], np.zeros(451))


def two_poles(first, second, frequency=np.logspace(3, 9.5, 651), gain=-2e-4):
    s = 1j * frequency
    return frequency, gain / ((1 + s / first) * (1 + s / second))


def test_phase_response_of_known_poles():
    grid = [1e6, 2e6, 3e6]
    gain, lag = tuning.phase_response(*two_poles(30e6, 1e15), grid)
    assert lag == pytest.approx([math.degrees(math.atan(f / 30e6)) for f in grid], abs=0.01)
    assert gain == pytest.approx([1 / math.sqrt(1 + (f / 30e6) ** 2) for f in grid], rel=1e-4)
    _, lag = tuning.phase_response(*two_poles(40e6, 40e6), grid)
    assert lag == pytest.approx([2 * math.degrees(math.atan(f / 40e6)) for f in grid], abs=0.01)


def test_phase_response_unwraps_past_180_degrees():
    frequency, response = two_poles(10e6, 20e6)
    response = response / (1 + 1j * frequency / 30e6)
    _, lag = tuning.phase_response(frequency, response, [1e7, 1e9])
    assert lag[1] == pytest.approx(3 * 90 - math.degrees(math.atan(1e7 / 1e9) + math.atan(2e7 / 1e9)
                                                          + math.atan(3e7 / 1e9)), abs=0.05)


def test_phase_response_of_garbled_input_fails():
    frequency, response = two_poles(30e6, 1e15)
    for bad in (response[:-1], np.where(np.arange(651) == 7, np.nan, response), np.zeros(651)):
        with pytest.raises(MeasurementError):
            tuning.phase_response(frequency, bad, [1e6, 2e6])
    with pytest.raises(MeasurementError):
        tuning.phase_response(frequency[::-1], response, [1e6, 2e6])
    for grid in ([2e6, 1e6], [1e2, 1e6], [1e6, 1e10], [1e6]):
        with pytest.raises(MeasurementError):
            tuning.phase_response(frequency, response, grid)


def test_pole_deck_runs_every_level_from_one_operating_point_each():
    deck = tuning.pole_deck("h.spice", "n.spice", 1.2, [0.3, 0.6, 0.9])
    assert "vctrl vctrl 0 dc 0.3 ac 1" in deck
    assert deck.count("ac dec 100 1e3 3e9") == 3
    assert "alter vctrl dc = 0.6" in deck and "alter vctrl dc = 0.9" in deck
    assert "wrdata pole2.txt real(i(vhold_n3)) imag(i(vhold_n3))" in deck


# ==============================================================================
# Sum current of the static oscillator
# ==============================================================================
def _sum_sweep(monkeypatch, rows):
    decks = []

    def fake_run(deck, folder, name="run", timeout=None):
        decks.append(deck)
        folder.mkdir(parents=True, exist_ok=True)
        (folder / "sum.txt").write_text("".join(f" {level:.8e}  {value:.8e}\n" for level, value in rows))
        return ""

    monkeypatch.setattr(tuning.spice, "run", fake_run)
    return decks


def test_sum_drops_of_a_known_sweep(monkeypatch, tmp_path):
    corner = type("Corner", (), {"vdd": 1.2, "includes": lambda self: "* models"})()
    rows = [(index * 0.075, 1.2 - 1e-3 * (index + 1)) for index in range(9)]
    decks = _sum_sweep(monkeypatch, rows)
    drops = tuning.sum_drops(corner, [0.5, 0.25, 0.0], tmp_path)
    assert drops == {0.5: pytest.approx(9e-3), 0.25: pytest.approx(5e-3), 0.0: pytest.approx(1e-3)}
    assert "dc vctrl_source 0 0.675 0.075" in decks[0].splitlines()
    assert f"wrdata sum.txt v({tuning.SUM_NODE})" in decks[0].splitlines()
    assert "op" not in decks[0].splitlines()


def test_sum_drops_off_the_grid_fail(monkeypatch, tmp_path):
    corner = type("Corner", (), {"vdd": 1.2, "includes": lambda self: "* models"})()
    _sum_sweep(monkeypatch, [(index * 0.075, 1.19) for index in range(5)])
    with pytest.raises(MeasurementError):
        tuning.sum_drops(corner, [0.5], tmp_path)


def test_sum_drops_without_current_fail(monkeypatch, tmp_path):
    corner = type("Corner", (), {"vdd": 1.2, "includes": lambda self: "* models"})()
    _sum_sweep(monkeypatch, [(index * 0.075, 1.2) for index in range(9)])
    with pytest.raises(MeasurementError):
        tuning.sum_drops(corner, [0.5, 0.0], tmp_path)


def test_sum_drops_of_garbled_output_fail(monkeypatch, tmp_path):
    corner = type("Corner", (), {"vdd": 1.2, "includes": lambda self: "* models"})()

    def fake_run(deck, folder, name="run", timeout=None):
        folder.mkdir(parents=True, exist_ok=True)
        (folder / "sum.txt").write_text("0.0 1.19 0.5\n")
        return ""

    monkeypatch.setattr(tuning.spice, "run", fake_run)
    with pytest.raises(tuning.spice.SimulationError):
        tuning.sum_drops(corner, [0.0], tmp_path)


def test_pump_reference_loads_match_the_pump_diodes():
    netlist = (bench.ROOT / "spice" / "orplex_cp.spice").read_text().splitlines()

    def sizes(name):
        line = next(line for line in netlist if line.split()[:1] == [name])
        return [field for field in line.split(";")[0].split() if "=" in field]

    loads = {line.split()[0]: [field for field in line.split() if "=" in field]
             for line in bench.pump_reference_loads().splitlines()}
    assert loads["xibias"] == sizes("XB1")
    assert loads["xiunit"] == sizes("XU1")


# oscillator of the sweeps

def test_sweep_oscillator_keeps_the_clock_inverter_alone():
    table = tuning.subcircuits(tuning.sweep_oscillator())
    ports, instances = table[tuning.SWEEP_OSCILLATOR]
    children = [words[-1] for words in instances]
    assert "orplex_div" not in children
    assert ["xdiv", "ph0", "ck", "vdd", "vss", "orplex_div_clock"] in instances
    assert children.count("orplex_buf") == 4 and "orplex_ring" in children


def test_clock_inverter_is_the_dividers_only_load_on_its_clock():
    text = (tuning.spice.ROOT / "spice" / "orplex_div.spice").read_text()
    ports, instances = tuning.subcircuits(text)["orplex_div"]
    on_clock = [words for words in instances if "clk" in words[1:-1]]
    assert on_clock == [["xclock", "clk", "ck", "vdd", "vss", "orplex_div_clock"]]


OPERATING_POINT = """
xosc.n0 = 1.2
xosc.n1 = 1.2
xosc.n2 = 0
xosc.n3 = 0
xosc.vbp = 4.2e-01
xosc.vbn = 5.5e-01
xosc.ck = 1.0e-08
xosc.xdiv.xc1.x = 1.2
ph0 = 1.2
vdd = 1.2
"""

def test_start_state_keeps_the_clock_inverter_nodes(monkeypatch, tmp_path):
    monkeypatch.setattr(tuning.spice, "run", lambda deck, folder, name: OPERATING_POINT)
    monkeypatch.setattr(tuning, "refuse_fallback", lambda log: None)
    corner = type("Corner", (), {"vdd": 1.2, "includes": lambda self: "* models"})()
    lines = tuning.start_state(corner, 0.6, tmp_path, instance="xtop.xosc").splitlines()
    assert lines[0] == ".ic v(xtop.xosc.n0)=1.2 v(xtop.xosc.n1)=1.2 v(xtop.xosc.n2)=0 v(xtop.xosc.n3)=0"
    assert all(line.startswith(".nodeset") for line in lines[1:])
    nodesets = " ".join(lines[1:])
    assert "v(xtop.xosc.ck)=1e-08" in nodesets and "v(xtop.xosc.xdiv.xc1.x)=1.2" in nodesets
    assert "v(xtop.xosc.vbn)=0.55" in nodesets and "v(ph0)=1.2" in nodesets
    assert "v(vdd)" not in nodesets and "n0)" not in nodesets


# gain and span at the lock points

def test_search_picks_from_vmid_frequencies():
    # bands 1.15 apart from 400 MHz; at N = 10 the binary steps end at band 1 (29 counts) and the
    # pair 34.5 x 0.92 + 32.5 x 1.058 = 66.1 takes band 2, at N = 11 the pair 69.1 keeps band 2
    vmid = {band: 400e6 * 1.15 ** band for band in range(tuning.BANDS)}
    assert tuning.band_picks(vmid, range(8, 13)) == [(8, 0), (9, 1), (10, 2), (11, 2), (12, 3)]


def test_search_picks_need_every_band():
    vmid = {band: 400e6 * 1.15 ** band for band in range(tuning.BANDS - 1)}
    with pytest.raises(MeasurementError):
        tuning.band_picks(vmid)


def test_local_slope_of_a_known_power_law():
    levels = [0.3, 0.45, 0.6, 0.75, 0.9]
    drops = [0.01, 0.02, 0.04, 0.08, 0.16]
    frequencies = [100e6 * (drop / 0.01) ** 0.7 for drop in drops]
    assert tuning.local_slope(levels, drops, frequencies, 0.5) == pytest.approx(0.7)


def test_local_slope_follows_the_bend_of_the_curve():
    # ln f = 0.9 ln I - 0.1 (ln I)^2 has slope 0.9 - 0.2 ln I, 0.9 at I = 1 and 0.9 - 0.2 ln 2 at 2
    levels, drops = [0.3, 0.45, 0.6, 0.75], [0.5, 1.0, 2.0, 4.0]
    frequencies = [np.exp(0.9 * np.log(drop) - 0.1 * np.log(drop) ** 2) * 1e8 for drop in drops]
    assert tuning.local_slope(levels, drops, frequencies, 0.45) == pytest.approx(0.9)
    assert tuning.local_slope(levels, drops, frequencies, 0.6) == pytest.approx(0.9 - 0.2 * np.log(2))


def test_local_slope_of_two_levels_is_their_chord():
    assert tuning.local_slope([0.3, 0.6], [0.01, 0.02], [100e6, 120e6], 0.4) == pytest.approx(np.log2(1.2))


def test_local_slope_falls_with_a_falling_curve():
    assert tuning.local_slope([0.3, 0.6], [0.01, 0.02], [200e6, 100e6], 0.4) == pytest.approx(-1.0)


@pytest.mark.parametrize("levels, drops, frequencies, level", [
    ([0.3], [0.01], [1e8], 0.3),
    ([0.3, 0.6], [0.01, 0.02], [1e8], 0.4),
    ([0.6, 0.3], [0.01, 0.02], [1e8, 2e8], 0.4),
    ([0.3, 0.6], [0.0, 0.02], [1e8, 2e8], 0.4),
    ([0.3, 0.6], [0.01, 0.01], [1e8, 2e8], 0.4),
    ([0.3, 0.6], [0.01, 0.02], [1e8, float("nan")], 0.4),
    ([0.3, 0.6], [0.01, 0.02], [1e8, 2e8], 0.7),
])
def test_local_slope_of_garbled_input_fails(levels, drops, frequencies, level):
    with pytest.raises(MeasurementError):
        tuning.local_slope(levels, drops, frequencies, level)


def test_lock_points_of_known_curves():
    # f = 500 MHz x (drop / 0.04)^0.6, so N = 10 locks at the 0.04 V drop, vctrl 0.6 V
    drops = {0.3: 0.01, 0.45: 0.02, 0.6: 0.04, 0.75: 0.08, 0.9: 0.16}
    curve = {level: 500e6 * (drop / 0.04) ** 0.6 for level, drop in drops.items()}
    ((n_divide, band, vctrl, slope),) = tuning.lock_points({3: curve}, drops, [(10, 3)])
    assert (n_divide, band) == (10, 3)
    assert vctrl == pytest.approx(0.6)
    assert slope == pytest.approx(0.6)


def test_lock_points_of_an_unswept_band_fail():
    drops = {0.3: 0.01, 0.6: 0.02}
    with pytest.raises(MeasurementError):
        tuning.lock_points({3: {0.3: 400e6, 0.6: 600e6}}, drops, [(10, 4)])
    with pytest.raises(MeasurementError):
        tuning.lock_points({3: {0.3: 400e6, 0.6: 600e6}}, {0.3: 0.01}, [(10, 3)])
    with pytest.raises(MeasurementError):
        tuning.lock_points({3: {0.3: 400e6, 0.6: 450e6}}, drops, [(10, 3)])


def test_least_span_in_both_orders():
    assert tuning.least_span({0: (200e6, 300e6), 1: (250e6, 320e6)}) == (1, pytest.approx(1.28))
    assert tuning.least_span({0: (250e6, 320e6), 1: (200e6, 300e6)}) == (0, pytest.approx(1.28))


def test_least_span_is_high_over_low():
    assert tuning.least_span({5: (400e6, 600e6)})[1] == pytest.approx(1.5)


@pytest.mark.parametrize("bands", [{}, {0: (0.0, 300e6)}, {0: (200e6, float("nan"))}, {0: (-1.0, 300e6)}])
def test_least_span_of_garbled_input_fails(bands):
    with pytest.raises(MeasurementError):
        tuning.least_span(bands)


def test_level_windows_come_from_vmid():
    at_vmid = {0: 400e6, 7: 800e6}
    above = tuning.level_timing(0.75, [0, 7], at_vmid)
    assert above.windows[0] == pytest.approx(tuning.WINDOW_CYCLES / 400e6)
    assert above.windows[7] == pytest.approx(tuning.WINDOW_CYCLES / 800e6)
    assert above.max_step == tuning.MAX_STEP

    # a quarter of the current at VDD/4 allows a fall to 0.25 ** CURRENT_POWER
    below = tuning.level_timing(0.25, [0, 7], at_vmid, 0.25, settle=40e-9)
    assert below.windows[0] == pytest.approx(tuning.WINDOW_CYCLES / (0.25 ** tuning.CURRENT_POWER * 400e6))
    assert below.first_settle == 40e-9
    assert below.max_step == pytest.approx(max(tuning.MAX_STEP, 1 / (tuning.STEPS_PER_CYCLE * 800e6)))


@pytest.mark.parametrize("share, bands, ratio", [(0.75, [0, 3], None), (0.25, [0], None), (0.25, [0], 0.0),
                                                 (0.25, [0], 1.5)])
def test_level_windows_without_their_inputs_fail(share, bands, ratio):
    with pytest.raises(MeasurementError):
        tuning.level_timing(share, bands, {0: 400e6, 7: 800e6}, ratio)


# counted windows

def test_counted_windows_are_read_in_band_order():
    output = "window 0 2.0E-08 2.7E-08\nnoise\nwindow 5 3.2e-08 3.6e-08\n"
    assert tuning.counted_windows(output, [0, 5]) == [(0, 2.0e-8, 2.7e-8), (5, 3.2e-8, 3.6e-8)]


@pytest.mark.parametrize("output", [
    "window 0 2e-08 2.7e-08\n",
    "window 5 3.2e-08 3.6e-08\nwindow 0 2e-08 2.7e-08\n",
    "window 0 2e-08 2.7e-08\nwindow 5 3.6e-08 3.2e-08\n",
    "window 0 2e-08 2.7e-08\nwindow 5 3.2e-08\n",
    "window 0 2e-08 2.7e-08\nwindow 5 x 3.6e-08\n",
    "",
])
def test_missing_or_garbled_windows_fail(output):
    with pytest.raises(MeasurementError):
        tuning.counted_windows(output, [0, 5])


def test_counted_control_counts_three_full_swing_cycles_a_band():
    timing = tuning.Timing({0: 10e-9, 5: 8e-9}, first_settle=20e-9, band_settle=5e-9)
    lines = tuning.counted_control([0, 5], timing, 1.2)
    assert lines[:3] == ["stop when time > 2e-08", "run", "delete all"]
    second = lines.index("echo window 0 $&tbegin $&tend") + 1

    # the second band first waits out one cycle after its switch
    for part, cycles in ((lines[:second], tuning.COUNTED_EDGES), (lines[second:], tuning.COUNTED_EDGES + 1)):
        assert part.count("stop when v(ph0) < 0.12") == cycles
        assert part.count("stop when v(ph0) > 1.08") == cycles
        assert part.count("resume") == 2 * cycles
    settle = lines.index("let tsettle = time[length(time) - 1] + 5e-09")
    assert lines[settle + 1:settle + 3] == ["stop when v(ph0) < 0.12", "stop when time > $&tsettle"]
    assert lines.index("let tbegin = time[length(time) - 1]", second) > settle + 8
    assert "let tcap = tbegin + 2e-08" in lines[:second]
    assert "let tcap = tbegin + 1.6e-08" in lines[second:]

    # 0 to 5 moves bits 2 and 0 alone, before the band's settling
    switches = [line for line in lines if line.startswith("alter")]
    assert switches == ["alter vband2 dc = 1.2", "alter vband0 dc = 1.2"]
    assert lines.index(switches[-1]) < settle
    assert lines[-1] == "echo window 5 $&tbegin $&tend"


def test_counted_deck_starts_in_the_first_band_and_runs_to_every_cap():
    corner = type("Corner", (), {"vdd": 1.2, "includes": lambda self: "* models"})()
    timing = tuning.Timing({6: 10e-9, 1: 8e-9}, first_settle=20e-9, band_settle=5e-9, max_step=30e-12)
    lines = tuning.counted_deck(corner, 0.6, [6, 1], timing, "* state").splitlines()
    assert [line for line in lines if line.startswith("vband")] == ["vband2 band2 0 1.2", "vband1 band1 0 1.2",
                                                                    "vband0 band0 0 0"]
    tran = next(line for line in lines if line.startswith(".tran")).split()
    assert float(tran[2]) == pytest.approx(20e-9 + 2 * 5e-9 + tuning.SLOW_RETRY * 18e-9, rel=1e-5)
    assert float(tran[1]) == float(tran[4]) == pytest.approx(30e-12)


def counted_run(monkeypatch, frequencies, node_low=0.0):
    """Fakes for run_bands_counted: a square ph0 at each band's frequency inside its echoed window."""
    windows, begin = [], 20e-9
    for frequency in frequencies:
        windows.append((begin, begin + 3.2 / frequency))
        begin += 3.2 / frequency + 5e-9
    time = np.arange(0, begin, 2e-12)
    ph0 = np.zeros_like(time)
    for (start, stop), frequency in zip(windows, frequencies):
        inside = (time >= start) & (time <= stop)
        ph0[inside] = np.where(((time[inside] - start) * frequency) % 1 >= 0.5, 1.2, 0.0)
    node = np.where(ph0 > 0.6, 1.2, node_low)
    echo = "".join(f"window {band} {start:.9e} {stop:.9e}\n" for band, (start, stop) in enumerate(windows))
    monkeypatch.setattr(tuning, "start_state", lambda corner, level, folder, band: "* state")
    monkeypatch.setattr(tuning.spice, "run", lambda deck, folder, name: echo)
    monkeypatch.setattr(tuning.spice, "read_wrdata", lambda path, columns: (time, [ph0, node]))
    monkeypatch.setattr(tuning, "refuse_fallback", lambda log: None)


def test_counted_run_gives_each_band_its_own_frequency(monkeypatch, tmp_path):
    corner = type("Corner", (), {"vdd": 1.2, "includes": lambda self: "* models"})()
    counted_run(monkeypatch, [300e6, 650e6])
    timing = tuning.Timing({0: 10e-9, 1: 5e-9})
    values = tuning.run_bands_counted(corner, 0.6, tmp_path, [0, 1], timing=timing)
    assert values[0] == pytest.approx(300e6, rel=2e-3)
    assert values[1] == pytest.approx(650e6, rel=2e-3)


def test_counted_run_refuses_a_weak_ring_node(monkeypatch, tmp_path):
    corner = type("Corner", (), {"vdd": 1.2, "includes": lambda self: "* models"})()
    counted_run(monkeypatch, [300e6, 650e6], node_low=0.5)
    with pytest.raises(MeasurementError):
        tuning.run_bands_counted(corner, 0.6, tmp_path, [0, 1], timing=tuning.Timing({0: 10e-9, 1: 5e-9}))


def test_counted_run_with_a_window_short_of_edges_fails(monkeypatch, tmp_path):
    corner = type("Corner", (), {"vdd": 1.2, "includes": lambda self: "* models"})()
    counted_run(monkeypatch, [300e6, 650e6])
    echo = "window 0 2e-08 2.3e-08\nwindow 1 3e-08 3.5e-08\n"
    monkeypatch.setattr(tuning.spice, "run", lambda deck, folder, name: echo)
    with pytest.raises(tuning.FewEdges):
        tuning.run_bands_counted(corner, 0.6, tmp_path, [0, 1], timing=tuning.Timing({0: 10e-9, 1: 5e-9}))
