# ------------------------------------------------------------------------------
# test_fit.py  block-fit arithmetic on signals with known answers
# ------------------------------------------------------------------------------
import math

import numpy as np
import pytest

from orplex import fit, model, tuning
from orplex.measure import MeasurementError


# ==============================================================================
# Loop filter
# ==============================================================================
R, C1, C2 = 12e3, 31e-12, 2e-12


def admittance(frequency, r=R, c1=C1, c2=C2):
    s = 2j * np.pi * frequency
    return s * c2 + s * c1 / (1 + s * r * c1)


FREQUENCY = np.logspace(3, 9, 61)


def test_filter_values_are_recovered():
    r, c1, c2 = fit.filter_values(FREQUENCY, admittance(FREQUENCY))
    assert r == pytest.approx(R, rel=1e-6)
    assert c1 == pytest.approx(C1, rel=1e-6)
    assert c2 == pytest.approx(C2, rel=1e-6)


def test_half_resistor_is_seen():
    r, c1, c2 = fit.filter_values(FREQUENCY, admittance(FREQUENCY, r=R / 2))
    assert r == pytest.approx(R / 2, rel=1e-6)
    assert c1 == pytest.approx(C1, rel=1e-6)


def test_swapped_capacitors_are_told_apart():
    r, c1, c2 = fit.filter_values(FREQUENCY, admittance(FREQUENCY, c1=C2, c2=C1))
    assert c1 == pytest.approx(C2, rel=1e-6)
    assert c2 == pytest.approx(C1, rel=1e-6)


def test_filter_admittance_sign_is_checked():
    with pytest.raises(MeasurementError):
        fit.filter_values(FREQUENCY, -admittance(FREQUENCY))


def test_filter_bad_input_fails():
    with pytest.raises(MeasurementError):
        fit.filter_values(FREQUENCY[:3], admittance(FREQUENCY[:3]))
    values = admittance(FREQUENCY)
    values[10] = np.nan
    with pytest.raises(MeasurementError):
        fit.filter_values(FREQUENCY, values)
    with pytest.raises(MeasurementError):
        fit.filter_values(FREQUENCY, 1 / (2j * np.pi * FREQUENCY * 1e-12) + 0 * FREQUENCY)


# ==============================================================================
# Hold path
# ==============================================================================
def test_hold_path_target_and_resistance():
    vctrl = np.linspace(0, 1.2, 241)
    current = (0.6012 - vctrl) / 450.0
    target, resistance = fit.hold_path(vctrl, current)
    assert target == pytest.approx(0.6012, abs=1e-6)
    assert resistance == pytest.approx(450.0, rel=1e-6)


def test_hold_path_with_the_wrong_sign_fails():
    vctrl = np.linspace(0, 1.2, 241)
    with pytest.raises(MeasurementError):
        fit.hold_path(vctrl, (vctrl - 0.6) / 450.0)


def test_hold_path_garbled_input_fails():
    with pytest.raises(MeasurementError):
        fit.hold_path([0.0, 0.5], [1e-3, -1e-3])
    with pytest.raises(MeasurementError):
        fit.hold_path([0.0, 0.6, 0.3], [1e-3, 0.0, -1e-3])


def test_pump_sweeps_fall_from_vdd():
    corner = type("Corner", (), {"vdd": 1.2, "includes": lambda self: "* models"})()
    sweeps = [line for line in fit.pump_deck(corner).splitlines() if line.startswith("dc ")]
    assert sweeps[:-1] == ["dc vforce 1.2 0 -0.05"] * 16
    assert sweeps[-1] == "dc vforce 1.2 0 -0.005"


def write_sweep(path, levels, currents):
    path.write_text("".join(f" {level:.8e}  {current:.8e}\n" for level, current in zip(levels, currents)))


def test_falling_sweep_is_read_rising_on_the_grid(tmp_path):
    levels = [1.2 - 0.05 * index for index in range(25)]
    levels[-1] = 1.8e-16
    write_sweep(tmp_path / "up0.txt", levels, [2e-6 + level * 1e-6 for level in levels])
    sweep, current = fit.rising_sweep(tmp_path / "up0.txt", 1.2, 24)
    assert sweep[0] == 0.0 and sweep[-1] == pytest.approx(1.2) and np.all(np.diff(sweep) > 0)
    assert current[0] == pytest.approx(2e-6) and current[-1] == pytest.approx(3.2e-6)


def test_sweep_with_a_point_missing_or_rising_fails(tmp_path):
    levels = [1.2 - 0.05 * index for index in range(24)]
    write_sweep(tmp_path / "short.txt", levels, [1e-6] * 24)
    with pytest.raises(MeasurementError):
        fit.rising_sweep(tmp_path / "short.txt", 1.2, 24)
    write_sweep(tmp_path / "rising.txt", levels[::-1] + [1.25], [1e-6] * 25)
    with pytest.raises(MeasurementError):
        fit.rising_sweep(tmp_path / "rising.txt", 1.2, 24)
    write_sweep(tmp_path / "off.txt", [level + 0.01 for level in levels] + [0.0], [1e-6] * 25)
    with pytest.raises(MeasurementError):
        fit.rising_sweep(tmp_path / "off.txt", 1.2, 24)


def test_pump_codes_must_rise():
    up = {code: [0.0, (code + 1) * 5e-6, 0.0] for code in range(8)}
    fit.check_pump_codes(up, up)
    swapped = dict(up)
    swapped[3], swapped[4] = up[4], up[3]
    with pytest.raises(MeasurementError):
        fit.check_pump_codes(up, swapped)
    with pytest.raises(MeasurementError):
        fit.check_pump_codes({code: [-value for value in up[code]] for code in up}, up)


# ==============================================================================
# PFD transfer
# ==============================================================================
def pulse_train(schedule, gain, reset, vdd=1.2, period=fit.PFD_PERIOD, step=1e-12):
    """ref, fb, up and down waveforms of a PFD whose net on-time is gain x offset."""
    stop = schedule[-1][0] + period
    time = np.arange(0.0, stop, step)
    ref, fb, up, down = (np.zeros_like(time) for _ in range(4))
    for edge, offset in schedule:
        ref[(time >= edge) & (time < edge + period / 2)] = vdd
        fb[(time >= edge + offset) & (time < edge + offset + period / 2)] = vdd
        first = edge + min(0.0, offset)
        late = first + gain * abs(offset)
        end = late + reset
        leading, trailing = (first, end), (late, end)
        up_on, down_on = (leading, trailing) if offset >= 0 else (trailing, leading)
        up[(time >= up_on[0]) & (time < up_on[1])] = vdd
        down[(time >= down_on[0]) & (time < down_on[1])] = vdd
    return time, ref, fb, up, down


def transfer(gain, reset=120e-12, offsets=(-100e-12, -20e-12, -10e-12, 0.0, 10e-12, 20e-12, 100e-12)):
    schedule = fit.pfd_schedule(offsets)
    waves = pulse_train(schedule, gain, reset)
    return fit.pfd_transfer(*waves, 0.6, schedule)


def test_pfd_transfer_of_a_known_train():
    offsets, nets, overlaps = transfer(1.65)
    assert offsets == pytest.approx([-100e-12, -20e-12, -10e-12, 0.0, 10e-12, 20e-12, 100e-12], abs=2e-12)
    assert nets == pytest.approx(1.65 * offsets, abs=3e-12)
    assert fit.pfd_gain(offsets, nets) == pytest.approx(1.65, rel=0.05)


def test_pfd_gain_of_one_and_sign():
    offsets, nets, _ = transfer(1.0)
    assert fit.pfd_gain(offsets, nets) == pytest.approx(1.0, rel=0.05)
    assert nets[-1] > 0 > nets[0]


def test_pfd_reset_pulse_is_the_overlap():
    offsets, _, overlaps = transfer(1.0, reset=150e-12)
    assert overlaps[np.argmin(np.abs(offsets))] == pytest.approx(150e-12, abs=3e-12)


def test_pump_charge_of_each_cycle_in_offset_order():
    offsets = (-100e-12, -20e-12, 0.0, 20e-12, 100e-12)
    schedule = fit.pfd_schedule(offsets)
    time, ref, fb, up, down = pulse_train(schedule, 1.0, 120e-12)
    # 10 uA while up is high, -12 uA while down is high
    current = np.where(up > 0.6, 10e-6, 0.0) - np.where(down > 0.6, 12e-6, 0.0)
    *_, charges = fit.pfd_transfer(time, ref, fb, up, down, 0.6, schedule, current=current)
    expected = [10e-6 * (120e-12 + max(x, 0.0)) - 12e-6 * (120e-12 + max(-x, 0.0)) for x in offsets]
    assert charges == pytest.approx(expected, abs=0.03e-15)
    assert len(fit.pfd_transfer(time, ref, fb, up, down, 0.6, schedule)) == 3


def test_cycle_charge_known_answer_and_garbled_input():
    time = np.linspace(0.0, 10e-9, 101)
    assert fit.cycle_charge(time, np.full(101, 2e-6), 1.05e-9, 3.05e-9) == pytest.approx(4e-15)
    assert fit.cycle_charge(time, time * 1e3, 0.0, 2e-9) == pytest.approx(2e-15)
    with pytest.raises(MeasurementError):
        fit.cycle_charge(time, np.full(101, 2e-6), 9e-9, 11e-9)
    with pytest.raises(MeasurementError):
        fit.cycle_charge(time[::-1], np.full(101, 2e-6), 1e-9, 2e-9)
    bad = np.full(101, 2e-6)
    bad[40] = np.nan
    with pytest.raises(MeasurementError):
        fit.cycle_charge(time, bad, 1e-9, 5e-9)


def test_pfd_missing_pulse_edge_fails():
    schedule = fit.pfd_schedule((0.0, 10e-12))
    time, ref, fb, up, down = pulse_train(schedule, 1.0, 120e-12)
    up[time > schedule[-1][0]] = 1.2
    with pytest.raises(MeasurementError):
        fit.pfd_transfer(time, ref, fb, up, down, 0.6, schedule)


def test_pfd_missing_fb_edge_fails():
    schedule = fit.pfd_schedule((0.0, 10e-12))
    time, ref, fb, up, down = pulse_train(schedule, 1.0, 120e-12)
    fb[time > schedule[-1][0] - fit.PFD_PERIOD / 4] = 0.0
    with pytest.raises(MeasurementError):
        fit.pfd_transfer(time, ref, fb, up, down, 0.6, schedule)


# ==============================================================================
# Divider delay and bias start
# ==============================================================================
def test_pfd_offsets_keep_every_point_within_100_ps():
    near = [offset for offset in fit.PFD_OFFSETS if abs(offset) <= 100e-12]
    assert len(near) == 17 and 0.0 in near
    assert min(fit.PFD_OFFSETS) == pytest.approx(-300e-12) and max(fit.PFD_OFFSETS) == pytest.approx(300e-12)
    assert np.all(np.diff(fit.PFD_OFFSETS) > 0)


def test_divider_run_holds_three_fb_edges_after_the_first():
    # fb rises near 6, 13, 26 and 46 ns at N = 12 and 600 MHz, with up to 1.2 ns of delay
    corner = type("Corner", (), {"vdd": 1.2, "includes": lambda self: "* models"})()
    tran = next(line for line in fit.divider_deck(corner).splitlines() if line.startswith(".tran"))
    stop = float(tran.split()[2])
    assert 47.3e-9 < stop < 66e-9


def test_divider_delay():
    period = 1 / 600e6
    clock = np.arange(1e-9, 80e-9, period)
    output = clock[5::12] + 0.9e-9
    assert fit.clock_to_output(clock, output, period) == pytest.approx(0.9e-9, abs=1e-15)


def test_divider_delay_needs_output_edges():
    with pytest.raises(MeasurementError):
        fit.clock_to_output(np.arange(0, 1e-8, 1e-9), [5.5e-9], 1e-9)


def oscillator_edges(start, tau, final=600e6, stop=1.5e-6):
    edges, time = [], start
    while time < stop:
        frequency = final * (1 - 0.3 * math.exp(-(time - start) / tau))
        time += 1 / frequency
        edges.append(time)
    return np.asarray(edges)


def test_settling_time_of_an_exponential():
    # 30% short, settling with tau: within 1% at tau ln 30
    value = fit.settling_time(oscillator_edges(2e-9, 100e-9), 2e-9)
    assert value == pytest.approx(100e-9 * math.log(30), abs=3e-9)


def test_settling_time_orders():
    slow = fit.settling_time(oscillator_edges(2e-9, 150e-9), 2e-9)
    fast = fit.settling_time(oscillator_edges(2e-9, 75e-9), 2e-9)
    assert slow == pytest.approx(2 * fast, rel=0.05)


def test_window_too_short_fails():
    edges = oscillator_edges(2e-9, 100e-9, stop=300e-9)
    with pytest.raises(MeasurementError):
        fit.settling_time(edges, 2e-9)
    with pytest.raises(MeasurementError):
        fit.settling_time(edges[:10], 2e-9)


# ==============================================================================
# V2I response
# ==============================================================================
def test_ring_response_is_the_mean_of_the_relative_paths():
    pmos = np.array([2e-4, 1e-4 - 1e-4j])
    nmos = np.array([-4e-4, -4e-4j])
    assert fit.ring_response(pmos, nmos) == pytest.approx([1.0, 0.25 + 0.25j])
    assert fit.ring_response(nmos, pmos) == pytest.approx([1.0, 0.25 + 0.25j])


def test_ring_response_of_garbled_paths_fails():
    with pytest.raises(MeasurementError):
        fit.ring_response([1e-4, 1e-4], [1e-4])
    with pytest.raises(MeasurementError):
        fit.ring_response([0.0, 1e-4], [1e-4, 1e-4])


def test_response_grid_spans_the_crossovers():
    assert fit.RESPONSE_FREQUENCIES[0] <= 0.3e6 and fit.RESPONSE_FREQUENCIES[-1] >= 10e6
    assert fit.RESPONSE_LEVELS[0] <= 0.25 and fit.RESPONSE_LEVELS[-1] >= 0.75


# ==============================================================================
# Search picks and hand corner
# ==============================================================================
def test_search_picks_follow_n():
    at_vmid = [300e6, 345e6, 397e6, 456e6, 525e6, 603e6, 694e6, 798e6]
    picks = fit.search_picks(lambda band: at_vmid[band])
    assert picks[8] < picks[12]
    assert picks[12] in (5, 6)


def test_unknown_corner_fails(tmp_path):
    with pytest.raises(MeasurementError):
        fit.HandCorner("nokit", tmp_path)


def small_fit(tuning, vmid_tuning):
    levels = [share * 1.2 for share in fit.LEVELS]
    return model.Fit(
        corner="tt", vdd=1.2, temp=27, levels=levels,
        tuning={band: [value * (0.6 + share) for share in fit.LEVELS] for band, value in tuning.items()},
        vmid_tuning=vmid_tuning,
        pump_levels=[0.0, 1.2], pump_up={4: [25e-6, 25e-6]}, pump_down={4: [25e-6, 25e-6]},
        r=12e3, c1=31e-12, c2=2e-12, pfd_offset=[-1e-10, 0.0, 1e-10], pfd_net=[-1e-10, 0.0, 1e-10],
        pfd_reset=1e-10, v2i_pole=25e6, divider_delay=1e-9, hold_resistance=300.0, vmid=0.6,
        bias_start=4e-7)


def test_fit_picks_use_curves_and_vmid_points():
    # a band's value at VDD/2 is 1.1 times its entry here
    at_vmid = {0: 300e6, 1: 345e6, 2: 397e6, 3: 456e6, 4: 525e6, 5: 603e6, 6: 694e6, 7: 798e6}
    entries = {band: value / 1.1 for band, value in at_vmid.items()}
    expected = fit.search_picks(lambda band: at_vmid[band])
    curves = {band: entries[band] for band in set(expected.values())}
    record = small_fit(curves, {band: at_vmid[band] for band in at_vmid if band not in curves})
    assert fit.fit_picks(record) == expected


def test_fit_picks_need_the_visited_bands():
    record = small_fit({5: 550e6}, {})
    with pytest.raises(MeasurementError):
        fit.fit_picks(record)


# ==============================================================================
# Tuning-curve windows
# ==============================================================================
def test_windows_above_vmid_hold_the_cycles_of_the_level_below():
    windows = fit.band_windows(0.5625, [3, 4], {3: 500e6, 4: 600e6})
    assert windows[3] == pytest.approx(tuning.WINDOW_CYCLES / 500e6)
    assert windows[4] == pytest.approx(tuning.WINDOW_CYCLES / 600e6)


def test_windows_below_vmid_allow_for_the_drop():
    windows = fit.band_windows(0.0, [2], {2: 200e6})
    assert windows[2] == pytest.approx(tuning.WINDOW_CYCLES / (fit.DROP[0.0] * 200e6))
    windows = fit.band_windows(0.4375, [2], {2: 500e6})
    assert windows[2] == pytest.approx(tuning.WINDOW_CYCLES / (fit.DROP[0.4375] * 500e6))


def test_slow_bands_get_windows_longer_than_the_floor():
    # a band at vmid that the drop to VDD/4 takes under the sweep's floor
    windows = fit.band_windows(0.25, [2], {2: 50e6})
    assert windows[2] == pytest.approx(tuning.WINDOW_CYCLES / (fit.DROP[0.25] * 50e6))
    assert windows[2] > tuning.band_window(2, 0.25)


def test_windows_without_a_frequency_fall_back_to_the_floor():
    assert fit.band_windows(0.25, [1], {})[1] == pytest.approx(tuning.band_window(1, 0.25))
    assert fit.band_windows(0.25, [1], {1: float("nan")})[1] == pytest.approx(tuning.band_window(1, 0.25))
    assert fit.band_windows(0.3, [1], {1: 300e6})[1] == pytest.approx(tuning.band_window(1, 0.3))


def test_each_level_is_sized_from_the_one_run_before(monkeypatch, tmp_path):
    runs = []

    def fake(corner, level, folder, bands, name="bands", timing=None):
        runs.append((round(level / corner.vdd, 4), timing))
        return {band: 1e8 * (band + 1) * (0.5 + level / corner.vdd) for band in bands}

    monkeypatch.setattr(tuning, "run_bands", fake)

    # a flat sum current, so each level below vmid takes SUM_SHARE where it lies above DROP
    monkeypatch.setattr(tuning, "sum_drops", lambda corner, shares, folder: {share: 1.0 for share in shares})
    corner = type("Corner", (), {"vdd": 1.2})()
    levels, curves, _visited, _picks = fit.tuning_curves(corner, tmp_path, bands=[2])
    assert [share for share, _ in runs] == [0.5, 0.5625, 0.625, 0.75, 1.0, 0.4375, 0.375, 0.25, 0.0]
    assert runs[0][1].first_settle == pytest.approx(fit.NEAR_SETTLE)
    floor = runs[0][1].windows[2]
    assert floor * fit.VMID_FLOOR_HZ * tuning.BANK_STEP ** 2 == pytest.approx(tuning.WINDOW_CYCLES)
    assert runs[0][1].windows[2] < tuning.band_window(2, 0.5)
    for (share, timing), (before, _) in zip(runs[1:], runs):
        if share == 0.4375:
            before = 0.5
        share_of_sum = fit.SUM_SHARE_RAIL if share == 0.0 else fit.SUM_SHARE
        drop = 1.0 if share > 0.5 else max(fit.DROP[share], share_of_sum)
        expected = tuning.WINDOW_CYCLES / (drop * 3e8 * (0.5 + before))
        assert timing.windows[2] == pytest.approx(expected)
    assert curves[2] == pytest.approx([3e8 * (0.5 + share) for share in fit.LEVELS])


def test_sum_current_ratio_is_taken_from_the_level_run_before(monkeypatch, tmp_path):
    runs = []

    def fake(corner, level, folder, bands, name="bands", timing=None):
        runs.append((round(level / corner.vdd, 4), timing))
        return {band: 3e8 for band in bands}

    monkeypatch.setattr(tuning, "run_bands", fake)
    drops = {0.5: 12e-3, 0.4375: 9e-3, 0.375: 6e-3, 0.25: 3e-3, 0.0: 2.7e-3}
    asked = []

    def fake_drops(corner, shares, folder):
        asked.extend(shares)
        return {share: drops[share] for share in shares}

    monkeypatch.setattr(tuning, "sum_drops", fake_drops)
    corner = type("Corner", (), {"vdd": 1.2})()
    fit.tuning_curves(corner, tmp_path, bands=[2])
    assert sorted(asked) == sorted(drops)
    windows = {share: timing.windows[2] for share, timing in runs[1:]}
    cycles = tuning.WINDOW_CYCLES / 3e8

    # ratios 0.75 and 0.667 stay under DROP, 0.5 and 0.9 lift it
    assert windows[0.4375] == pytest.approx(cycles / fit.DROP[0.4375])
    assert windows[0.375] == pytest.approx(cycles / fit.DROP[0.375])
    assert windows[0.25] == pytest.approx(cycles / (fit.SUM_SHARE * 0.5))
    assert windows[0.0] == pytest.approx(cycles / (fit.SUM_SHARE_RAIL * 0.9))
    assert windows[0.5625] == pytest.approx(cycles)


def test_sum_current_bound_only_below_vmid_and_never_above_one():
    assert fit.band_windows(0.0, [2], {2: 2e8}, ratio=0.9)[2] == pytest.approx(
        tuning.WINDOW_CYCLES / (fit.SUM_SHARE_RAIL * 0.9 * 2e8))
    assert fit.band_windows(0.0, [2], {2: 2e8}, ratio=0.1)[2] == pytest.approx(
        tuning.WINDOW_CYCLES / (fit.DROP[0.0] * 2e8))
    assert fit.band_windows(0.0, [2], {2: 2e8}, ratio=3.0)[2] == pytest.approx(
        tuning.WINDOW_CYCLES / (fit.SUM_SHARE_RAIL * 2e8))
    assert fit.band_windows(0.25, [2], {2: 2e8}, ratio=0.9)[2] == pytest.approx(
        tuning.WINDOW_CYCLES / (fit.SUM_SHARE * 0.9 * 2e8))
    assert fit.band_windows(0.75, [2], {2: 2e8}, ratio=0.2)[2] == pytest.approx(tuning.WINDOW_CYCLES / 2e8)
    assert fit.level_timing(0.0, [2], {2: 2e8}, 0.9).windows[2] == pytest.approx(
        tuning.WINDOW_CYCLES / (fit.SUM_SHARE_RAIL * 0.9 * 2e8))


def test_rail_bound_holds_the_cold_ring_at_0_v():
    # tt and -40 C: band 0 fell from 238.6 to 47.0 MHz while the sum current fell to 0.29
    window = fit.band_windows(0.0, [0], {0: 238.6e6}, ratio=0.29)[0]
    assert 3 <= window * 47.0e6 < 2 * tuning.WINDOW_CYCLES


def test_levels_near_vmid_settle_shorter():
    assert fit.level_timing(0.375, [1], {1: 3e8}).first_settle == pytest.approx(fit.NEAR_SETTLE)
    assert fit.level_timing(1.0, [1], {1: 3e8}).first_settle == pytest.approx(fit.NEAR_SETTLE)
    assert fit.level_timing(0.25, [1], {1: 3e8}).first_settle == pytest.approx(fit.NEAR_SETTLE)
    assert fit.level_timing(0.0, [1], {1: 3e8}).first_settle == pytest.approx(tuning.FIRST_SETTLE)
    assert fit.level_timing(0.0, [1], {1: 3e8}).band_settle == pytest.approx(tuning.BAND_SETTLE)


def test_band_switch_waits_periods_of_the_slowest_band():
    assert fit.level_timing(0.75, [1], {1: 6e8}).band_settle == pytest.approx(2.5e-9)
    for previous in ({1: 6e8, 4: 9e8}, {4: 9e8, 1: 6e8}):
        assert fit.level_timing(0.75, [4, 1], previous).band_settle == pytest.approx(2.5e-9)
    # a slow band never waits longer than the sweep's own settling
    assert fit.level_timing(0.75, [1], {1: 1e8}).band_settle == pytest.approx(tuning.BAND_SETTLE)


def test_schedule_follows_a_timing():
    timing = tuning.Timing({4: 6e-9, 5: 4e-9}, first_settle=20e-9, band_settle=3e-9)
    schedule = tuning.band_schedule([4, 5], 0.75, timing=timing)
    assert schedule == [(4, pytest.approx(20e-9), pytest.approx(26e-9)),
                        (5, pytest.approx(29e-9), pytest.approx(33e-9))]
    assert tuning.band_schedule([4], 0.75, 2, timing)[0][2] == pytest.approx(32e-9)


def test_step_below_vmid_follows_the_fastest_band_before():
    timing = fit.level_timing(0.0, [1, 2], {1: 100e6, 2: 160e6})
    assert timing.max_step == pytest.approx(1 / (tuning.STEPS_PER_CYCLE * 160e6))
    timing = fit.level_timing(0.25, [1, 2], {2: 160e6, 1: 100e6})
    assert timing.max_step == pytest.approx(1 / (tuning.STEPS_PER_CYCLE * 160e6))


def test_step_above_vmid_or_past_the_target_stays():
    assert fit.level_timing(0.75, [1], {1: 100e6}).max_step == pytest.approx(tuning.MAX_STEP)
    assert fit.level_timing(0.4375, [1], {1: 900e6}).max_step == pytest.approx(tuning.MAX_STEP)
    assert fit.level_timing(0.0, [1], {}).max_step == pytest.approx(tuning.MAX_STEP)


def test_band_deck_takes_the_step():
    corner = type("Corner", (), {"vdd": 1.2, "includes": lambda self: "* models"})()
    schedule = tuning.band_schedule([3], 0.0)
    deck = tuning.band_deck(corner, 0.0, schedule, "* state", max_step=1.25e-10)
    assert f".tran 1.25e-10 {schedule[-1][2]:.6g} 0 1.25e-10" in deck.splitlines()


def test_bias_step_follows_band_4_with_headroom():
    assert fit.bias_fastest([600e6]) == pytest.approx(fit.BIAS_HEADROOM * 600e6)
    assert fit.bias_fastest([900e6]) == pytest.approx(fit.BIAS_FASTEST)
    assert fit.bias_fastest([0]) == pytest.approx(fit.BIAS_FASTEST)
    assert fit.bias_fastest([]) == pytest.approx(fit.BIAS_FASTEST)


def test_bias_deck_takes_the_step(tmp_path):
    corner = type("Corner", (), {"vdd": 1.2, "includes": lambda self: "* models"})()
    deck = fit.bias_deck(corner, 0.6, 700e-9, 500e6)
    assert ".tran 1e-10 7e-07 0 1e-10" in deck.splitlines()


def test_window_bands_run_while_a_target_lies_further_out(monkeypatch, tmp_path):
    runs = {}

    def fake(corner, level, folder, bands, name="bands", timing=None):
        runs[round(level / corner.vdd, 4)] = list(bands)
        return {band: 1e8 * (band + 1) * (0.5 + level / corner.vdd) for band in bands}

    monkeypatch.setattr(tuning, "run_bands", fake)
    monkeypatch.setattr(tuning, "sum_drops", lambda corner, shares, folder: {share: 1.0 for share in shares})
    corner = type("Corner", (), {"vdd": 1.2})()
    at_vmid = {band: 1e8 * (band + 1) for band in range(8)}
    others = fit.window_bands([2])
    chains = [fit.level_chain(corner, tmp_path, [2], at_vmid, chain, others) for chain in fit.level_chains(corner)]

    # band 3 runs 400 MHz at vmid and band 5 600 MHz, the lowest and highest targets
    assert runs[0.5625] == runs[0.625] == runs[0.75] == [0, 1, 2, 3, 4]
    assert runs[0.4375] == runs[0.375] == runs[0.25] == [2, 4, 5, 6, 7]
    assert runs[1.0] == runs[0.0] == [2]
    points = fit.window_table(corner, others, at_vmid, chains)
    assert points[3] == [None, None, None, 4e8, pytest.approx(4.25e8), pytest.approx(4.5e8), pytest.approx(5e8)]
    assert points[5][3:] == [6e8, None, None, None]
    assert 2 not in points


def test_window_needs_follows_the_targets():
    assert fit.window_needs(0.4375, 401e6) and not fit.window_needs(0.4375, 400e6)
    assert fit.window_needs(0.75, 599e6) and not fit.window_needs(0.75, 600e6)
    assert not fit.window_needs(0.0, 900e6) and not fit.window_needs(1.0, 100e6)


def test_rail_step_follows_the_sum_current():
    timing = fit.level_timing(0.0, [1, 2], {1: 100e6, 2: 300e6}, 0.3)
    assert timing.max_step == pytest.approx(1 / (tuning.STEPS_PER_CYCLE * 90e6))
    bound = fit.level_timing(0.0, [1, 2], {1: 100e6, 2: 300e6}, 0.3, bound=True)
    assert bound.max_step == pytest.approx(1 / (tuning.STEPS_PER_CYCLE * 300e6))
    # only the rail level, and never a step coarser than the level before would give at a ratio over one
    step = 1 / (tuning.STEPS_PER_CYCLE * 300e6)
    assert fit.level_timing(0.25, [2], {2: 300e6}, 0.3).max_step == pytest.approx(step)
    assert fit.level_timing(0.0, [2], {2: 300e6}, 1.5).max_step == pytest.approx(step)


def test_band_faster_than_the_rail_step_is_run_again(monkeypatch, tmp_path):
    runs = []

    def fake(corner, level, folder, bands, name="bands", timing=None):
        runs.append((round(level / corner.vdd, 4), timing.max_step, folder.name))
        # every band holds 0.4 of its frequency at the level above, over the sum current's 0.3
        return {band: 3e8 * (band + 1) * (0.4 if level == 0.0 else 1.0) for band in bands}

    monkeypatch.setattr(tuning, "run_bands", fake)
    drops = {0.5: 1.0, 0.4375: 1.0, 0.375: 1.0, 0.25: 1.0, 0.0: 0.3}
    monkeypatch.setattr(tuning, "sum_drops",
                        lambda corner, shares, folder: {share: drops[share] for share in shares})
    corner = type("Corner", (), {"vdd": 1.2})()
    chain = fit.level_chains(corner)[1]
    table = fit.level_chain(corner, tmp_path, [0, 1], {0: 3e8, 1: 6e8}, chain)
    rail = [run for run in runs if run[0] == 0.0]
    assert [name for _, _, name in rail] == ["level0", "bound"]
    assert rail[0][1] == pytest.approx(1 / (tuning.STEPS_PER_CYCLE * 0.3 * 6e8))
    assert rail[1][1] == pytest.approx(1 / (tuning.STEPS_PER_CYCLE * 6e8))
    assert table[1, 0.0] == pytest.approx(2.4e8)


def test_only_the_rail_level_is_checked_against_its_step(monkeypatch, tmp_path):
    folders = []

    def fake(corner, level, folder, bands, name="bands", timing=None):
        folders.append(folder.name)
        # faster than 50 steps a cycle of the sweep's own step at every level
        return {band: 2e9 for band in bands}

    monkeypatch.setattr(tuning, "run_bands", fake)
    monkeypatch.setattr(tuning, "sum_drops", lambda corner, shares, folder: {share: 1.0 for share in shares})
    corner = type("Corner", (), {"vdd": 1.2})()
    for chain in fit.level_chains(corner):
        fit.level_chain(corner, tmp_path, [0], {0: 3e8}, chain)
    assert folders.count("bound") == 1
    assert folders[folders.index("bound") - 1] == "level0"
