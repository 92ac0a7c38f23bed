# ------------------------------------------------------------------------------
# test_startup.py  ring start-up judgement on known waveforms
# ------------------------------------------------------------------------------
import math

import numpy as np
import pytest

from orplex import startup
from orplex.measure import MeasurementError

VDD = 1.2
PERIOD = 2e-9
RAMP = 0.1

# rising delay of each node within the period, as a share of it
CORRECT = {"n0": 0.0, "n3": 0.25, "n2": 0.5, "n1": 0.75}
REVERSED = {"n0": 0.0, "n1": 0.25, "n2": 0.5, "n3": 0.75}
BUFFER_DELAY = 0.1e-9


def trapezoid(time, begin, shift, low=0.0, high=VDD, end=None):
    """Square wave with linear edges from begin, rising at shift of each period; 0.45 VDD before."""
    phase = np.mod((time - begin) / PERIOD - shift, 1.0)
    shape = np.select([phase < RAMP, phase < 0.5, phase < 0.5 + RAMP],
                      [phase / RAMP, 1.0, 1 - (phase - 0.5) / RAMP], 0.0)
    values = low + (high - low) * shape
    values = np.where(time < begin, 0.45 * VDD, values)
    if end is not None:
        values = np.where(time > end, 0.45 * VDD, values)
    return values


def waves(begin=5e-9, stop=30e-9, order=CORRECT, high=VDD, phase_high=VDD, end=None, vbn=None):
    time = np.arange(0, stop, PERIOD / 200)
    result = {}
    for node, shift in order.items():
        result[node] = trapezoid(time, begin, shift, high=high, end=end)
    for phase, node in zip(startup.PHASE_ORDER, ("n0", "n3", "n2", "n1")):
        result[phase] = trapezoid(time, begin + BUFFER_DELAY, order[node], high=phase_high, end=end)
    result["vbp"] = np.full_like(time, 0.6)
    result["vbn"] = np.full_like(time, 0.4) if vbn is None else vbn(time)
    return time, result


# first rising mid-level crossing of n0 after begin
FIRST_EDGE = 5e-9 + RAMP * PERIOD / 2


def test_correct_order_starts_at_its_first_full_cycle():
    start = startup.judge(*waves(), VDD)
    assert start.verdict == startup.GOOD
    assert start.startup == pytest.approx(FIRST_EDGE, abs=20e-12)
    assert start.period == pytest.approx(PERIOD, rel=1e-3)
    assert start.ring_levels[0] < 0.01 and start.ring_levels[1] > 1.19
    assert start.judged >= 3


def test_later_start_gives_later_time():
    start = startup.judge(*waves(begin=12e-9), VDD)
    assert start.verdict == startup.GOOD
    assert start.startup == pytest.approx(12e-9 + RAMP * PERIOD / 2, abs=20e-12)


def test_reversed_order_fails():
    start = startup.judge(*waves(order=REVERSED), VDD)
    assert start.verdict == startup.WRONG_ORDER
    assert start.startup_or_stop() == pytest.approx(start.stop)


def test_held_ring_is_a_stall():
    start = startup.judge(*waves(begin=40e-9), VDD)
    assert start.verdict == startup.STALL
    assert start.startup is None
    assert start.held["n0"] == pytest.approx(0.45 * VDD)


def test_ring_that_stops_is_a_stall():
    start = startup.judge(*waves(end=15e-9), VDD)
    assert start.verdict == startup.STALL


def test_node_wobbling_about_mid_rail_is_a_stall():
    time, result = waves(begin=40e-9)
    result["n0"] = 0.5 * VDD + 0.05 * np.sin(2 * np.pi * time / 3e-9)
    assert startup.judge(time, result, VDD).verdict == startup.STALL


def test_ring_nodes_at_88_percent_fail():
    start = startup.judge(*waves(high=0.88 * VDD), VDD)
    assert start.verdict == startup.PARTIAL_SWING
    assert start.ring_levels[1] == pytest.approx(0.88 * VDD, abs=1e-3)
    assert start.phase_levels[1] == pytest.approx(VDD, abs=1e-3)


def test_phases_at_88_percent_fail():
    start = startup.judge(*waves(phase_high=0.88 * VDD), VDD)
    assert start.verdict == startup.PARTIAL_SWING
    assert start.phase_levels[1] == pytest.approx(0.88 * VDD, abs=1e-3)


def test_ring_without_buffered_phases_fails():
    time, result = waves()
    for phase in startup.PHASE_ORDER:
        result[phase] = np.zeros_like(time)
    start = startup.judge(time, result, VDD)
    assert start.verdict == startup.PARTIAL_SWING
    assert math.isnan(start.phase_levels[0])


def test_swing_that_falls_after_three_cycles_fails():
    time, result = waves()
    partial = trapezoid(time, 5e-9, 0.0, high=0.88 * VDD)
    result["n0"] = np.where(time > 15e-9, partial, result["n0"])
    assert startup.judge(time, result, VDD).verdict == startup.PARTIAL_SWING


def test_late_bias_moves_the_judging_window():
    settled = startup.judge(*waves(), VDD)
    late = startup.judge(*waves(vbn=lambda time: 0.4 + 0.04 * np.exp(-time / 6e-9)), VDD)
    assert settled.settle == pytest.approx(FIRST_EDGE, abs=20e-12)

    # cycle means within 1% of the last three cycles' from about 13 ns
    assert 12e-9 < late.settle < 15e-9
    assert late.verdict == startup.GOOD
    assert late.startup == pytest.approx(FIRST_EDGE, abs=20e-12)
    assert late.judged < settled.judged


def test_bias_settling_near_the_end_asks_for_a_longer_run():
    # vbn steps into place at 24 ns, inside the last three cycles
    start = startup.judge(*waves(vbn=lambda time: np.where(time < 24e-9, 0.44, 0.4)), VDD)
    assert start.settle is None or start.settle > 24e-9
    assert start.verdict == startup.SHORT
    assert start.needed_stop > start.stop
    assert startup.final(start).verdict == startup.UNSETTLED


def test_worst_start_in_either_order():
    quick = startup.Start(startup.GOOD, 30e-9, startup=3e-9)
    slow = startup.Start(startup.GOOD, 30e-9, startup=7e-9)
    assert startup.worst([quick, slow]) == (7e-9, 0)
    assert startup.worst([slow, quick]) == (7e-9, 0)
    stalled = startup.Start(startup.STALL, 40e-9)
    assert startup.worst([stalled, quick]) == (40e-9, 1)
    assert startup.worst([quick, stalled]) == (40e-9, 1)


def test_short_or_no_start_cannot_be_summed():
    with pytest.raises(MeasurementError):
        startup.worst([])
    with pytest.raises(MeasurementError):
        startup.worst([startup.Start(startup.SHORT, 30e-9)])


def test_worst_levels_in_either_order():
    first = startup.Cycle(0, 1, lows={"n0": 0.02, "n1": 0.05}, highs={"n0": 1.15, "n1": 1.19})
    second = startup.Cycle(1, 2, lows={"n0": 0.08, "n1": 0.01}, highs={"n0": 1.18, "n1": 1.10})
    assert startup.worst_levels([first, second], ("n0", "n1")) == (0.08, 1.10)
    assert startup.worst_levels([second, first], ("n0", "n1")) == (0.08, 1.10)
    assert all(math.isnan(value) for value in startup.worst_levels([], ("n0",)))


def test_missing_or_garbled_waveforms_raise(tmp_path):
    with pytest.raises(MeasurementError):
        startup.read_waveforms(tmp_path / "ring.txt")
    garbled = tmp_path / "garbled.txt"
    garbled.write_text(" ".join(["0", "abc"] * 10) + "\n")
    with pytest.raises(MeasurementError):
        startup.read_waveforms(garbled)
    short = tmp_path / "short.txt"
    short.write_text("0 1 0 1\n")
    with pytest.raises(MeasurementError):
        startup.read_waveforms(short)

    time, result = waves()
    del result["vbn"]
    with pytest.raises(MeasurementError):
        startup.judge(time, result, VDD)
    time, result = waves()
    result["n2"][100] = math.nan
    with pytest.raises(MeasurementError):
        startup.judge(time, result, VDD)


def test_written_waveforms_read_back(tmp_path):
    time, result = waves()
    rows = np.column_stack([column for name in startup.COLUMNS for column in (time, result[name])])
    path = tmp_path / "ring.txt"
    np.savetxt(path, rows)
    read_time, read = startup.read_waveforms(path)
    assert startup.judge(read_time, read, VDD).startup == pytest.approx(FIRST_EDGE, abs=20e-12)


def sample_run(folder, name, text):
    (folder / name).mkdir()
    (folder / name / "command.log").write_text(text)


def test_sample_figures_and_spread_in_either_order(tmp_path):
    sample_run(tmp_path, "ss_sample_1", "low band 0\nstartup_ns = 16.5\norder_errors = 0\n")
    sample_run(tmp_path, "ss_sample_2", "startup_ns = 25.35\norder_errors = 1\n")
    sample_run(tmp_path, "ss_sample_3", "startup_ns = 10.0\norder_errors = 0\n")
    values, errors = startup.sample_figures(tmp_path)
    assert sorted(values) == [10.0, 16.5, 25.35] and errors == 1
    assert startup.spread([25.35, 10.0, 16.5]) == (25.35, 16.5)
    assert startup.spread([10.0, 16.5, 25.35]) == (25.35, 16.5)


def test_sample_figures_refuse_missing_runs(tmp_path):
    with pytest.raises(MeasurementError):
        startup.sample_figures(tmp_path)
    sample_run(tmp_path, "ss_sample_2", "startup_ns = 25.35\norder_errors = 1\n")
    assert startup.sample_figures(tmp_path, 1) == ([25.35], 1)
    with pytest.raises(MeasurementError):
        startup.sample_figures(tmp_path, 2)
    sample_run(tmp_path, "ss_sample_1", "Traceback (most recent call last):\n")
    with pytest.raises(MeasurementError):
        startup.sample_figures(tmp_path)
    with pytest.raises(MeasurementError):
        startup.spread([])


def test_swing_shares_pick_the_worst_levels_in_either_order():
    first = startup.Start(verdict=startup.GOOD, stop=30e-9)
    first.ring_levels = (0.06, 1.10)
    second = startup.Start(verdict=startup.STALL, stop=30e-9)
    second.ring_levels = (0.12, 0.96)
    for starts in ([first, second], [second, first]):
        high, low = startup.swing_shares(starts, 1.2)
        assert high == pytest.approx(80.0)
        assert low == pytest.approx(10.0)


def test_swing_shares_refuse_missing_levels():
    start = startup.Start(verdict=startup.STALL, stop=30e-9)
    with pytest.raises(MeasurementError):
        startup.swing_shares([start], 1.2)
    with pytest.raises(MeasurementError):
        startup.swing_shares([], 1.2)


def test_longest_good_start_in_either_order():
    quick = startup.Start(startup.GOOD, 30e-9, startup=3e-9)
    slow = startup.Start(startup.GOOD, 30e-9, startup=17.5e-9)
    failed = startup.Start(startup.PARTIAL_SWING, 26.731e-9)
    assert startup.longest_good([quick, slow, failed]) == 17.5e-9
    assert startup.longest_good([failed, slow, quick]) == 17.5e-9
    assert startup.worst([quick, slow, failed]) == (26.731e-9, 1)


def test_longest_good_start_of_judged_waveforms():
    early = startup.judge(*waves(), VDD)
    late = startup.judge(*waves(begin=12e-9), VDD)
    assert startup.longest_good([early, late]) == pytest.approx(12e-9 + RAMP * PERIOD / 2, abs=20e-12)
    assert startup.longest_good([late, early]) == pytest.approx(12e-9 + RAMP * PERIOD / 2, abs=20e-12)


def test_no_good_start_gives_no_figure():
    stalled = startup.Start(startup.STALL, 40e-9)
    partial = startup.Start(startup.PARTIAL_SWING, 26.731e-9)
    assert startup.longest_good([stalled, partial]) is None


def test_longest_good_start_refuses_garbled_starts():
    with pytest.raises(MeasurementError):
        startup.longest_good([])
    with pytest.raises(MeasurementError):
        startup.longest_good([startup.Start(startup.SHORT, 30e-9)])
    for value in (None, math.nan, -1e-9, 31e-9):
        with pytest.raises(MeasurementError):
            startup.longest_good([startup.Start(startup.GOOD, 30e-9, startup=value)])


ROWS = {
    "low": "low  band 0 vctrl 0.00 V: start {}, bias settled 2.51 ns, ring -0.003 to 1.205 V, "
           "phases -0.002 to 1.200 V, 47.1 MHz, run 97.78 ns, {}",
    "high": "high band 0 vctrl 0.00 V: start {}, bias settled 18.02 ns, ring -0.003 to 1.205 V, "
            "phases -0.001 to 1.200 V, 47.1 MHz, run 97.78 ns, {}",
    "mid": "mid  band 0 vctrl 0.00 V: start {}, bias settled 0.72 ns, ring -0.003 to 1.205 V, "
           "phases -0.000 to 1.200 V, 47.2 MHz, run 97.78 ns, {}",
}
PRESETS = ("low", "high", "mid")


def sample_log(low, high, mid):
    rows = []
    for preset, value in zip(PRESETS, (low, high, mid)):
        if value is None:
            rows.append(ROWS[preset].format("-", "stall at n0 0.540, n1 0.540, n2 0.540, n3 0.540 V"))
        else:
            rows.append(ROWS[preset].format(f"{value:.2f} ns", "ok"))
    return "\n".join(rows) + "\nstartup_ns = 97.780\norder_errors = 0\n"


def test_preset_figures_in_either_order(tmp_path):
    sample_run(tmp_path, "ss_temp_-40_sample_1", sample_log(25.35, 2.42, 5.05))
    sample_run(tmp_path, "ss_temp_-40_sample_2", sample_log(8.08, 17.19, None))
    sample_run(tmp_path, "ss_temp_-40_sample_3", sample_log(14.82, 11.95, 21.62))
    figures = startup.preset_figures(tmp_path, PRESETS)
    assert sorted(figures["low"][0]) == [8.08, 14.82, 25.35] and figures["low"][1] == 0
    assert sorted(figures["high"][0]) == [2.42, 11.95, 17.19]
    assert sorted(figures["mid"][0]) == [5.05, 21.62, 97.78] and figures["mid"][1] == 1
    assert startup.spread(figures["low"][0]) == (25.35, 14.82)
    assert startup.spread(list(reversed(figures["low"][0]))) == (25.35, 14.82)


def test_preset_figures_refuse_garbled_or_missing_rows(tmp_path):
    with pytest.raises(MeasurementError):
        startup.preset_figures(tmp_path, PRESETS)
    garbled = tmp_path / "garbled"
    garbled.mkdir()
    sample_run(garbled, "ss_temp_-40_sample_1", sample_log(25.35, 2.42, 5.05).replace("2.42 ns", "2.42"))
    with pytest.raises(MeasurementError):
        startup.preset_figures(garbled, PRESETS)
    missing = tmp_path / "missing"
    missing.mkdir()
    sample_run(missing, "ss_temp_-40_sample_1", sample_log(25.35, 2.42, 5.05))
    sample_run(missing, "ss_temp_-40_sample_2", "\n".join(sample_log(8.08, 17.19, 3.0).splitlines()[1:]))
    with pytest.raises(MeasurementError):
        startup.preset_figures(missing, PRESETS)


def test_log_starts_refuse_a_good_row_without_its_time():
    row = ROWS["low"].format("-", "ok")
    with pytest.raises(MeasurementError):
        startup.log_starts(row, PRESETS)
    row = ROWS["low"].format("9.00 ns", "stall")
    with pytest.raises(MeasurementError):
        startup.log_starts(row, PRESETS)
