# ------------------------------------------------------------------------------
# test_pairs.py  pairs judged by the model bench and their worst figures
# ------------------------------------------------------------------------------
import json
import math

import pytest

from orplex import fit, model
from orplex.measure import MeasurementError

LEVELS = [0.0, 0.3, 0.45, 0.6, 0.75, 0.9, 1.2]
WINDOW = [0.3, 0.45, 0.6, 0.75, 0.9]
SLOPE = 500e6


def base(band):
    return 200e6 + 50e6 * band


def straight(band, levels):
    return [base(band) + SLOPE * level for level in levels]


def ladder(full=(0, 2), window=None, **changes):
    """Eight straight bands, 500 MHz/V, band b at (200 + 50 b) MHz at 0 V; the full bands measured
    from 0 to VDD and the rest over the window alone. N locks band b at (50 N - 200 - 50 b) / 500 V."""
    window = [band for band in range(8) if band not in full] if window is None else window
    record = dict(
        corner="tt", vdd=1.2, temp=27, levels=LEVELS,
        tuning={band: straight(band, LEVELS) for band in full},
        vmid_tuning={band: base(band) + SLOPE * 0.6 for band in range(8) if band not in full},
        window_tuning={band: straight(band, WINDOW) for band in window},
        pump_levels=[0.0, 1.2],
        pump_up={code: [(code + 1) * 5e-6] * 2 for code in range(8)},
        pump_down={code: [(code + 1) * 5e-6] * 2 for code in range(8)},
        r=12e3, c1=31e-12, c2=2e-12, pfd_offset=[-1e-10, -2e-11, 0.0, 2e-11, 1e-10],
        pfd_net=[-1e-10, -2e-11, 0.0, 2e-11, 1e-10],
        pfd_reset=1e-10, v2i_pole=40e6, divider_delay=0.5e-9, hold_resistance=300.0, vmid=0.6,
        bias_start=4e-7)
    record.update(changes)
    return model.Fit(**record)


# ==============================================================================
# Pair selection
# ==============================================================================
def test_pairs_of_a_known_ladder():
    record = ladder()
    pairs = model.judged_pairs(record, {})
    expected = {(band, n) for band in range(8) for n in range(8, 13)
                if 0.3 <= (50e6 * n - base(band)) / SLOPE <= 0.9}
    assert set(pairs) == expected
    assert len(pairs) == 20
    assert pairs[3, 11] == pytest.approx(0.4)
    assert pairs[0, 8] == pytest.approx(0.4)
    assert pairs[5, 12] == pytest.approx(0.3)
    assert pairs[0, 12] == pytest.approx(0.8)


def test_window_band_uses_its_own_points():
    # band 1 measured over the window only, twice as steep as the straight ladder above 0.6 V
    steep = [base(1) + SLOPE * level + (SLOPE * (level - 0.6) if level > 0.6 else 0.0) for level in WINDOW]
    record = ladder(window_tuning={**{band: straight(band, WINDOW) for band in (3, 4, 5, 6, 7)}, 1: steep})
    vctrl, slope = model.lock_point(record, 1, 12)
    assert vctrl == pytest.approx(0.65)
    assert slope == pytest.approx(2 * SLOPE)
    assert model.lock_point(record, 1, 10) == pytest.approx((0.5, SLOPE))
    assert model.window_lock(record, 1, 12) == pytest.approx(0.65)


def test_pair_outside_the_window_is_left_out():
    record = ladder()
    # band 2 reaches 400 MHz at 0.2 V, inside 0 to VDD but under VDD/4
    assert model.lock_point(record, 2, 8)[0] == pytest.approx(0.2)
    assert model.window_lock(record, 2, 8) is None
    assert (2, 8) not in model.judged_pairs(record, {})
    # band 7 would reach 600 MHz above 3VDD/4, beyond its window points
    assert model.window_lock(record, 7, 12) is None
    assert (7, 12) not in model.judged_pairs(record, {})


def test_picked_pair_is_judged_wherever_it_locks():
    record = ladder()
    assert (2, 8) in model.judged_pairs(record, {8: 2})
    assert model.judged_pairs(record, {8: 2})[2, 8] == pytest.approx(0.2)


def test_search_picks_are_among_the_pairs():
    record = ladder()
    picks = fit.fit_picks(record)
    pairs = model.judged_pairs(record, picks)
    assert all((band, n) in pairs for n, band in picks.items())


def test_band_not_measured_over_the_window_fails():
    record = ladder(window=[1, 3, 4, 5, 6])
    with pytest.raises(MeasurementError):
        model.judged_pairs(record, {})
    with pytest.raises(MeasurementError):
        model.judged_pairs(ladder(full=(0, 2), window=[]), {})


@pytest.mark.parametrize("change", [
    dict(window_tuning={1: [1e8] * 4}),
    dict(window_tuning={2: straight(2, WINDOW)}),
    dict(window_tuning={9: straight(1, WINDOW)}),
    dict(window_tuning={1: straight(1, WINDOW[:-1]) + [float("nan")]}),
    dict(window_tuning={1: straight(1, WINDOW[:-1]) + [0.0]}),
    dict(window_tuning={"one": straight(1, WINDOW)}),
    dict(levels=[0.0, 0.35, 0.45, 0.6, 0.75, 0.9, 1.2]),
])
def test_garbled_window_points_fail(change):
    with pytest.raises(MeasurementError):
        ladder(**change)


def test_window_points_round_trip(tmp_path):
    record = ladder()
    record.save(tmp_path / "fit.json")
    again = model.Fit.load(tmp_path / "fit.json")
    assert again.window_tuning == record.window_tuning
    text = json.loads((tmp_path / "fit.json").read_text())
    del text["window_tuning"]
    (tmp_path / "older.json").write_text(json.dumps(text))
    assert model.Fit.load(tmp_path / "older.json").window_tuning == {}


def test_window_bands_leave_the_edge_loop_alone():
    # the edge-by-edge loop still takes an unmeasured band from its vmid point
    record = ladder()
    assert record.frequency(3, 0.9) == pytest.approx(record.frequency(2, 0.9) * record.vmid_tuning[3]
                                                     / record.frequency(2, 0.6))


# ==============================================================================
# Worst pairs
# ==============================================================================
def test_worst_pairs_in_both_orders():
    results = {(0, 8): (1.2e6, 60.0), (3, 11): (2.6e6, 47.0), (5, 12): (1.9e6, 52.0)}
    for items in (list(results.items()), list(results.items())[::-1]):
        worst = model.worst_pairs(dict(items))
        assert worst == {"bw_min": (0, 8), "bw_max": (3, 11), "pm_min": (3, 11)}


def test_worst_pairs_tell_crossover_from_margin():
    results = {(1, 9): (2.9e6, 58.0), (2, 10): (1.1e6, 45.5)}
    for items in (list(results.items()), list(results.items())[::-1]):
        worst = model.worst_pairs(dict(items))
        assert worst["bw_max"] == (1, 9) and worst["bw_min"] == (2, 10) and worst["pm_min"] == (2, 10)


def test_worst_pairs_tie_keeps_the_first_pair():
    for items in ([((4, 9), (2.0e6, 50.0)), ((1, 12), (2.0e6, 50.0))],
                  [((1, 12), (2.0e6, 50.0)), ((4, 9), (2.0e6, 50.0))]):
        assert set(model.worst_pairs(dict(items)).values()) == {(1, 12)}


@pytest.mark.parametrize("results", [
    {},
    {(0, 8): (float("nan"), 50.0)},
    {(0, 8): (1.5e6, float("inf"))},
    {(0, 8): (-1e6, 50.0)},
    {(0, 8): (0.0, 50.0), (1, 8): (1.5e6, 50.0)},
])
def test_empty_or_garbled_results_fail(results):
    with pytest.raises(MeasurementError):
        model.worst_pairs(results)


def test_judged_pairs_feed_open_loop():
    record = ladder()
    results = {pair: model.open_loop(record, *pair, 3) for pair in model.judged_pairs(record, {})}
    worst = model.worst_pairs(results)
    # a straight ladder has one slope, so the crossover falls as N rises whatever the band
    assert worst["bw_min"][1] == 12 and worst["bw_max"][1] == 8
    assert all(math.isfinite(margin) for _, margin in results.values())


def trimmed(band):
    """A window band's points as the fit runs them: out from vmid while a target lies beyond."""
    values = straight(band, WINDOW)
    middle = WINDOW.index(0.6)
    kept = [False] * len(WINDOW)
    kept[middle] = True
    for step in (-1, 1):
        index = middle
        while 0 <= index + step < len(WINDOW) and (values[index] > 400e6 if step < 0 else values[index] < 600e6):
            index += step
            kept[index] = True
    return [value if keep else None for value, keep in zip(values, kept)]


def test_trimmed_window_points_judge_the_same_pairs():
    full = ladder()
    record = ladder(window_tuning={band: trimmed(band) for band in (1, 3, 4, 5, 6, 7)})
    assert record.window_tuning[5] == [600e6, 675e6, 750e6, None, None]
    assert record.window_tuning[1] == [400e6, 475e6, 550e6, 625e6, None]
    assert model.judged_pairs(record, {}) == pytest.approx(model.judged_pairs(full, {}))


def test_window_points_stopped_short_fail():
    points = {band: trimmed(band) for band in (1, 3, 4, 5, 6, 7)}
    points[1] = [400e6, 475e6, 550e6, None, None]
    with pytest.raises(MeasurementError):
        model.judged_pairs(ladder(window_tuning=points), {})
    points[1] = [None, 475e6, 550e6, 625e6, None]
    with pytest.raises(MeasurementError):
        model.judged_pairs(ladder(window_tuning=points), {})


def test_window_points_with_a_gap_fail():
    with pytest.raises(MeasurementError):
        ladder(window_tuning={**{band: trimmed(band) for band in (3, 4, 5, 6, 7)},
                              1: [400e6, None, 550e6, 625e6, None]})
