# ------------------------------------------------------------------------------
# test_tuning.py  band search rule and tuning-curve arithmetic
# ------------------------------------------------------------------------------
import pytest

from orplex import tuning
from orplex.measure import MeasurementError


# search rule

def search(counts):
    return tuning.search_band(counts.__getitem__)


def test_search_ends_below_and_keeps_the_nearer():
    assert search([20, 23, 26, 29, 33, 38, 44, 50]) == 4
    assert search([20, 23, 26, 31, 35, 38, 44, 50]) == 3


def test_search_takes_the_upper_neighbour_at_the_top():
    # a binary search alone stops at band 6 here and pins the loop
    assert search([12, 14, 16, 18, 21, 24, 27, 33]) == 7


def test_search_at_the_ends():
    assert search([40] * 8) == 0
    assert search([10, 12, 14, 16, 18, 20, 22, 24]) == 7


def test_search_is_not_reversed():
    counts = [10, 14, 18, 22, 26, 30, 32, 40]
    assert search(counts) == 6
    assert search(counts[::-1]) != 6


def test_search_visits_only_the_logic_s_bands():
    visited = []
    counts = [20, 23, 26, 29, 33, 38, 44, 50]
    tuning.search_band(lambda band: visited.append(band) or counts[band])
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
