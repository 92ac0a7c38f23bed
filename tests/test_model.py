# ------------------------------------------------------------------------------
# test_model.py  loop model: fit record, small-signal loop, edge-by-edge loop
# ------------------------------------------------------------------------------
import json
import math

import pytest

from orplex import model
from orplex.measure import MeasurementError

LEVELS = [0.0, 0.3, 0.6, 0.9, 1.2]
KVCO = 420e6


def nominal(**changes):
    """The plan's nominal loop: 420 MHz/V through 600 MHz at 0.6 V, 25 uA, 12k/31p/2p."""
    record = dict(
        corner="tt", vdd=1.2, temp=27,
        levels=LEVELS,
        tuning={5: [600e6 + KVCO * (level - 0.6) for level in LEVELS]},
        pump_levels=LEVELS,
        pump_up={code: [model.pump_code_current(code)] * 5 for code in range(8)},
        pump_down={code: [model.pump_code_current(code)] * 5 for code in range(8)},
        r=12e3, c1=31e-12, c2=2e-12,
        pfd_offset=[-300e-12, -50e-12, 0.0, 50e-12, 300e-12],
        pfd_net=[-300e-12, -50e-12, 0.0, 50e-12, 300e-12],
        pfd_reset=100e-12,
        v2i_pole=1e12,
        divider_delay=0.0,
        hold_resistance=456.0,
        vmid=0.6,
        bias_start=0.0,
    )
    record.update(changes)
    return model.Fit(**record)


def reference_edges(start, count, period=20e-9):
    return [start + index * period for index in range(count)]


# ------------------------------------------------------------------------------
# fit record
# ------------------------------------------------------------------------------
def test_fit_round_trip(tmp_path):
    fit = nominal(vmid_tuning={4: 520e6})
    fit.save(tmp_path / "fit.json")
    again = model.Fit.load(tmp_path / "fit.json")
    assert again.tuning == fit.tuning
    assert again.vmid_tuning == {4: 520e6}
    assert again.r == fit.r and again.pfd_net == fit.pfd_net


@pytest.mark.parametrize("change", [
    dict(levels=[0.0, 0.6, 0.3, 0.9, 1.2]),
    dict(tuning={5: [1e6, 2e6]}),
    dict(r=-1.0),
    dict(pfd_offset=[0.0, 1e-12, 2e-12, 3e-12, 4e-12]),
    dict(pump_down={0: [5e-6] * 5}),
    dict(c1=float("nan")),
])
def test_fit_refuses_garbled(change):
    with pytest.raises(MeasurementError):
        nominal(**change)


def test_fit_load_fails_on_missing_or_garbled(tmp_path):
    with pytest.raises(MeasurementError):
        model.Fit.load(tmp_path / "none.json")
    (tmp_path / "bad.json").write_text("{ not json")
    with pytest.raises(MeasurementError):
        model.Fit.load(tmp_path / "bad.json")
    record = json.loads(json.dumps({"corner": "tt"}))
    (tmp_path / "short.json").write_text(json.dumps(record))
    with pytest.raises(MeasurementError):
        model.Fit.load(tmp_path / "short.json")


def test_frequency_gain_and_lock_point():
    fit = nominal()
    assert fit.frequency(5, 0.6) == pytest.approx(600e6)
    assert fit.frequency(5, 0.45) == pytest.approx(600e6 - 0.15 * KVCO)
    assert fit.frequency(5, 2.0) == pytest.approx(fit.frequency(5, 1.2))
    assert fit.gain(5, 0.7) == pytest.approx(KVCO)
    assert model.lock_vctrl(fit, 5, 12) == pytest.approx(0.6)
    assert model.lock_vctrl(fit, 5, 10) == pytest.approx(0.6 - 100e6 / KVCO)
    assert model.lock_vctrl(fit, 5, 20) is None


def test_unmeasured_band_follows_its_vmid_point():
    fit = nominal(vmid_tuning={4: 520e6, 6: 690e6})
    assert fit.frequency(4, 0.6) == pytest.approx(520e6)
    assert fit.frequency(6, 0.9) == pytest.approx(fit.frequency(5, 0.9) * 690 / 600)
    # band 7 from the geometric step of bands 4 to 6
    step = math.sqrt(690 / 520)
    assert fit.frequency(7, 0.6) == pytest.approx(600e6 * step ** 2)


def test_pfd_gain_and_transfer():
    fit = nominal(pfd_offset=[-300e-12, -50e-12, 0.0, 50e-12, 300e-12],
                  pfd_net=[-300e-12, -82.5e-12, 0.0, 82.5e-12, 300e-12])
    assert fit.pfd_gain() == pytest.approx(1.65)
    assert fit.pfd_transfer(25e-12) == pytest.approx(41.25e-12)
    assert fit.pfd_transfer(-400e-12) == pytest.approx(-400e-12)
    assert fit.pfd_transfer(500e-12) == pytest.approx(500e-12)


# ------------------------------------------------------------------------------
# small-signal loop
# ------------------------------------------------------------------------------
def test_open_loop_known_answer():
    # hand calculation: |L| = 0.99 at 1.6 MHz, 62.3 deg continuous less 5.7 deg of half-period delay
    crossover, margin = model.open_loop(nominal(), 5, 12, 4)
    assert crossover == pytest.approx(1.59e6, rel=0.02)
    assert margin == pytest.approx(56.5, abs=0.6)


def test_open_loop_moves_with_current_pole_and_pfd_gain():
    base, base_margin = model.open_loop(nominal(), 5, 12, 4)
    doubled, _ = model.open_loop(nominal(), 5, 12, 9 // 2 * 2 - 1)   # code 7, 40 uA against 25
    assert doubled > 1.3 * base
    _, with_pole = model.open_loop(nominal(v2i_pole=8e6), 5, 12, 4)
    assert base_margin - with_pole == pytest.approx(math.degrees(math.atan(base / 8e6)), abs=2.0)
    steep = nominal(pfd_offset=[-300e-12, -50e-12, 0.0, 50e-12, 300e-12],
                    pfd_net=[-300e-12, -82.5e-12, 0.0, 82.5e-12, 300e-12])
    faster, _ = model.open_loop(steep, 5, 12, 4)
    assert faster > 1.4 * base


def test_open_loop_fails_outside_the_band():
    with pytest.raises(MeasurementError):
        model.open_loop(nominal(), 5, 20, 4)


# ------------------------------------------------------------------------------
# V2I response
# ------------------------------------------------------------------------------
GRID = [0.3e6 * 1.5 ** index for index in range(10)]


def pole_rows(*poles, levels=(0.3, 0.9)):
    """Gain and lag rows of a cascade of real poles, the same at every level."""
    gain = [math.prod(1 / math.sqrt(1 + (f / pole) ** 2) for pole in poles) for f in GRID]
    lag = [sum(math.degrees(math.atan(f / pole)) for pole in poles) for f in GRID]
    return dict(v2i_levels=list(levels), v2i_frequency=GRID, v2i_gain=[gain] * len(levels),
                v2i_lag=[lag] * len(levels))


def test_stored_single_pole_matches_the_pole():
    crossover, margin = model.open_loop(nominal(v2i_pole=20e6), 5, 12, 4)
    stored_crossover, stored_margin = model.open_loop(nominal(**pole_rows(20e6)), 5, 12, 4)
    assert stored_crossover == pytest.approx(crossover, rel=1e-3)
    assert stored_margin == pytest.approx(margin, abs=0.05)


def test_second_pole_costs_its_lag_at_the_crossover():
    crossover, margin = model.open_loop(nominal(**pole_rows(40e6)), 5, 12, 4)
    _, both = model.open_loop(nominal(**pole_rows(40e6, 40e6)), 5, 12, 4)
    assert margin - both == pytest.approx(math.degrees(math.atan(crossover / 40e6)), abs=0.1)


def test_response_is_taken_at_the_lock_vctrl():
    # band 5 locks at 0.6 V at N = 12, halfway between the two levels
    record = nominal(v2i_levels=[0.3, 0.9], v2i_frequency=GRID, v2i_gain=[[1.0] * 10, [1.0] * 10],
                     v2i_lag=[[0.0] * 10, [20.0] * 10])
    assert record.v2i(0.6, 2e6) == pytest.approx((1.0, 10.0))
    assert record.v2i(0.2, 2e6) == pytest.approx((1.0, 0.0))
    assert record.v2i(1.0, 2e6) == pytest.approx((1.0, 20.0))
    _, base = model.open_loop(nominal(), 5, 12, 4)
    crossover, margin = model.open_loop(record, 5, 12, 4)
    assert crossover == pytest.approx(model.open_loop(nominal(), 5, 12, 4)[0])
    assert base - margin == pytest.approx(10.0, abs=0.01)


def test_response_beyond_the_grid():
    record = nominal(**pole_rows(20e6))
    gain, lag = record.v2i(0.6, GRID[0] / 3)
    assert gain == pytest.approx(record.v2i_gain[0][0])
    assert lag == pytest.approx(record.v2i_lag[0][0] / 3)
    gain, lag = record.v2i(0.6, GRID[-1] * 2)
    assert gain == pytest.approx(record.v2i_gain[0][-1])
    assert lag == pytest.approx(record.v2i_lag[0][-1] * 2)


def test_equivalent_pole_of_known_responses():
    assert nominal(**pole_rows(20e6)).v2i_equivalent(0.6) == pytest.approx(20e6, rel=0.005)
    # two equal poles lag like one at half their frequency, less their product term
    assert nominal(**pole_rows(40e6, 40e6)).v2i_equivalent(0.6) == pytest.approx(20e6, rel=0.02)
    assert nominal(v2i_pole=8e6).v2i_equivalent(0.6) == 8e6
    with pytest.raises(MeasurementError):
        model.equivalent_pole([1e6, 2e6], [5.0, 0.0])
    with pytest.raises(MeasurementError):
        model.equivalent_pole([1e6, 2e6], [5.0])


def test_edge_loop_uses_the_equivalent_pole_at_lock():
    record = nominal(v2i_levels=[0.3, 0.9], v2i_frequency=GRID,
                     v2i_gain=[[1.0] * 10, [1.0] * 10],
                     v2i_lag=[[math.degrees(math.atan(f / pole)) for f in GRID] for pole in (10e6, 30e6)])
    loop = model.Loop(record, 12, 5, 4, 0.3)
    assert loop.v2i_pole() == pytest.approx(record.v2i_equivalent(0.6))
    assert 10e6 < loop.v2i_pole() < 30e6


@pytest.mark.parametrize("change", [
    dict(v2i_levels=[0.3, 0.9]),
    dict(v2i_gain=[[1.0] * 10]),
    dict(v2i_lag=[[1.0] * 9, [1.0] * 10]),
    dict(v2i_gain=[[1.0] * 9 + [float("nan")], [1.0] * 10]),
    dict(v2i_gain=[[1.0] * 9 + [0.0], [1.0] * 10]),
    dict(v2i_levels=[0.9, 0.3]),
    dict(v2i_frequency=GRID[::-1]),
])
def test_garbled_response_fails(change):
    record = pole_rows(20e6)
    if "v2i_levels" in change and len(change) == 1 and change["v2i_levels"] == [0.3, 0.9]:
        record = dict(v2i_levels=[0.3, 0.9])
    else:
        record.update(change)
    with pytest.raises(MeasurementError):
        nominal(**record)


def test_response_round_trip_and_older_record(tmp_path):
    record = nominal(**pole_rows(20e6, 50e6))
    record.save(tmp_path / "fit.json")
    again = model.Fit.load(tmp_path / "fit.json")
    assert again.v2i_lag == record.v2i_lag and again.v2i_levels == record.v2i_levels
    text = json.loads((tmp_path / "fit.json").read_text())
    for key in ("v2i_levels", "v2i_frequency", "v2i_gain", "v2i_lag"):
        del text[key]
    (tmp_path / "older.json").write_text(json.dumps(text))
    older = model.Fit.load(tmp_path / "older.json")
    assert older.v2i_levels == [] and older.v2i_equivalent(0.6) == older.v2i_pole


# ------------------------------------------------------------------------------
# edge-by-edge loop
# ------------------------------------------------------------------------------
def test_held_oscillator_divides_by_n():
    fit = nominal(divider_delay=150e-12)
    loop = model.Loop(fit, 12, 5, 4, vctrl=0.6, hold=True, phase=0.0)
    edges = loop.run(201e-9, [])
    assert len(edges) == 10
    assert edges[0] == pytest.approx(20e-9 + 150e-12, abs=1e-12)
    for first, second in zip(edges, edges[1:]):
        assert second - first == pytest.approx(20e-9, abs=1e-12)


def test_ratio_change_takes_effect_next_cycle():
    loop = model.Loop(nominal(), 12, 5, 4, vctrl=0.6, hold=True)
    edges = loop.run(21e-9, [])
    loop.n = 10
    edges += loop.run(61e-9, [])
    assert edges[1] - edges[0] == pytest.approx(20e-9, abs=1e-12)
    assert edges[2] - edges[1] == pytest.approx(10 / 600e6, abs=1e-12)


def test_disabled_ring_gives_no_edges_and_restarts_after_bias():
    loop = model.Loop(nominal(bias_start=1e-6), 12, 5, 4, vctrl=0.6, hold=True, en=False)
    assert loop.run(500e-9, []) == []
    loop.en = True
    edges = loop.run(1.6e-6, [])
    assert edges and edges[0] == pytest.approx(0.5e-6 + 1e-6 + 20e-9, abs=2e-12)


def test_dropped_edge_is_swallowed():
    loop = model.Loop(nominal(), 12, 5, 4, vctrl=0.6, hold=True)
    loop.drop_fb = 1
    edges = loop.run(61e-9, [])
    assert len(edges) == 2
    assert edges[0] == pytest.approx(40e-9, abs=1e-12)


def charge_after_one_cycle(fit, offset):
    """Net pump charge for one reference edge `offset` before the fb edge, filter held stiff."""
    stiff = nominal(**{**_record(fit), "c1": 1e-6, "c2": 1e-9})
    loop = model.Loop(stiff, 12, 5, 4, vctrl=0.6, phase=0.0)
    fb = 20e-9
    before = stiff.c1 * loop.vc1 + stiff.c2 * loop.vctrl
    loop.run(fb + 2e-9, [fb - offset])
    return stiff.c1 * loop.vc1 + stiff.c2 * loop.vctrl - before


def _record(fit):
    return {key: getattr(fit, key) for key in ("pfd_offset", "pfd_net")}


def test_pump_charge_follows_pfd_transfer_and_sign():
    icp = model.pump_code_current(4)
    plain = charge_after_one_cycle(nominal(), 200e-12)
    assert plain == pytest.approx(icp * 200e-12, rel=0.03)
    assert charge_after_one_cycle(nominal(), -200e-12) == pytest.approx(-icp * 200e-12, rel=0.03)
    steep = nominal(pfd_offset=[-300e-12, -50e-12, 0.0, 50e-12, 300e-12],
                    pfd_net=[-300e-12, -82.5e-12, 0.0, 82.5e-12, 300e-12])
    assert charge_after_one_cycle(steep, 30e-12) == pytest.approx(icp * 1.65 * 30e-12, rel=0.03)


def charged(jump=1e-15, current=25e-6):
    """A pump whose charge steps by +-jump across zero on top of the on-time."""
    offsets = [-300e-12, -50e-12, -5e-12, 5e-12, 50e-12, 300e-12]
    charges = [current * x + (jump if x > 0 else -jump) for x in offsets]
    return nominal(pfd_offset=offsets, pfd_net=offsets, pfd_charge=charges, pfd_current=current)


def test_pump_transfer_follows_the_measured_charge():
    fit = charged()
    assert fit.pump_transfer(50e-12) == pytest.approx(90e-12)
    assert fit.pump_transfer(-5e-12) == pytest.approx(-45e-12)
    assert fit.pump_transfer(400e-12) == pytest.approx(440e-12)
    assert fit.pfd_transfer(50e-12) == pytest.approx(50e-12)
    assert fit.pfd_gain(charge=True) > 1.5 * fit.pfd_gain()
    assert nominal().pump_transfer(50e-12) == nominal().pfd_transfer(50e-12)


def test_edge_loop_delivers_the_measured_charge():
    icp = model.pump_code_current(4)
    assert charge_after_one_cycle(charged(), 30e-12) == pytest.approx(icp * 70e-12, rel=0.03)
    assert charge_after_one_cycle(charged(), -30e-12) == pytest.approx(-icp * 70e-12, rel=0.03)


@pytest.mark.parametrize("change", [
    dict(pfd_charge=[-1e-15, 1e-15]),
    dict(pfd_current=0.0),
    dict(pfd_charge=[1e-15, 0.5e-15, 0.0, 0.0, 1e-15, 2e-15]),
    dict(pfd_charge=[-2e-15, -1e-15, float("nan"), 0.0, 1e-15, 2e-15]),
])
def test_garbled_pump_charge_fails(change):
    fit = charged()
    record = dict(pfd_offset=fit.pfd_offset, pfd_net=fit.pfd_net, pfd_charge=fit.pfd_charge,
                  pfd_current=fit.pfd_current)
    record.update(change)
    with pytest.raises(MeasurementError):
        nominal(**record)


def test_loop_settles_from_a_step():
    # plan's start: 20 mV above lock, reference 1 ns ahead of the first fb edge
    fit = nominal()
    loop = model.Loop(fit, 12, 5, 4, vctrl=0.62, phase=0.0)
    first_fb = 12 / fit.frequency(5, 0.62)
    edges = reference_edges(first_fb - 1e-9, 150)
    fb = loop.run(edges[-1] + 1e-9, edges)
    errors = model.phase_errors(edges, fb)
    assert max(abs(error) for error in errors[-20:]) < 20e-12
    assert errors[0] == pytest.approx(1e-9, abs=5e-12)
    assert loop.vctrl == pytest.approx(0.6, abs=2e-3)


def test_hold_pulls_vctrl_to_vmid():
    loop = model.Loop(nominal(), 12, 5, 4, vctrl=0.2, vc1=0.2, hold=True)
    loop.run(100e-9, [])
    assert loop.vctrl == pytest.approx(0.6, abs=0.02)
    assert loop.vc1 < 0.6 - 0.1     # C1 lags through the zero resistor


def test_run_refuses_edges_outside_the_span():
    loop = model.Loop(nominal(), 12, 5, 4, vctrl=0.6)
    with pytest.raises(MeasurementError):
        loop.run(10e-9, [20e-9])
