# ------------------------------------------------------------------------------
# test_ring_bench.py  ring bench halts on synthetic waveforms
# ------------------------------------------------------------------------------
import importlib.util
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

from orplex import startup
from orplex.measure import MeasurementError

VDD = 1.2
PERIOD = 2e-9
STEP = PERIOD / 200
RAMP = 0.1
FIRST = 30e-9
CEILING_PERIOD = 2e-9
BEGIN = 0.2e-9

# rising delay of each ring node within the period, as a share of it
SHIFTS = {"n0": 0.0, "n3": 0.25, "n2": 0.5, "n1": 0.75}


def load_ring_bench():
    path = Path(__file__).resolve().parent.parent / "bench" / "ring.py"
    spec = importlib.util.spec_from_file_location("ring_bench", path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def trapezoid(time, begin, shift, high):
    phase = np.mod((time - begin) / PERIOD - shift, 1.0)
    shape = np.select([phase < RAMP, phase < 0.5, phase < 0.5 + RAMP],
                      [phase / RAMP, 1.0, 1 - (phase - 0.5) / RAMP], 0.0)
    return np.where(time < begin, 0.45 * VDD, high * shape)


def waves(stop, high=VDD, vbn=None):
    """A ring in correct order from BEGIN up to the first point past stop."""
    time = np.arange(0, stop + 3 * STEP, STEP)
    result = {node: trapezoid(time, BEGIN, shift, high) for node, shift in SHIFTS.items()}
    for phase, node in zip(startup.PHASE_ORDER, startup.RING_ORDER):
        result[phase] = trapezoid(time, BEGIN + 0.1e-9, SHIFTS[node], VDD)
    result["vbp"] = np.full_like(time, 0.6)
    result["vbn"] = np.full_like(time, 0.4) if vbn is None else vbn(time)
    return time, result


class FakeSession:
    """Stands in for ngspice: each halt returns the waveforms up to it and is recorded."""

    halts = []
    shape = {}

    def __init__(self, folder, text):
        FakeSession.halts = []

    def run_to(self, halt):
        FakeSession.halts.append(halt)
        return waves(halt, **FakeSession.shape)

    def __enter__(self):
        return self

    def __exit__(self, *exception):
        return False


@pytest.fixture
def ring(monkeypatch):
    module = load_ring_bench()
    monkeypatch.setattr(module, "Session", FakeSession)
    monkeypatch.setattr(module, "deck", lambda corner, settings: "")
    monkeypatch.setattr(module, "window", lambda band, share: (FIRST, CEILING_PERIOD / 30, CEILING_PERIOD))
    return module


def start(ring, tmp_path, **shape):
    FakeSession.shape = shape
    return ring.start(SimpleNamespace(vdd=VDD), tmp_path, 0, 1.0, "mid")


def test_clearly_good_start_stops_at_the_first_halt(ring, tmp_path):
    result = start(ring, tmp_path)
    assert FakeSession.halts == [pytest.approx(ring.FIRST_HALT * CEILING_PERIOD)]
    assert result.verdict == startup.GOOD
    assert result.stop < 0.5 * FIRST


def test_start_near_the_line_runs_to_the_first_window(ring, tmp_path):
    # 1% of VDD over the 90% line, inside the clearance
    result = start(ring, tmp_path, high=0.91 * VDD)
    assert FakeSession.halts == [pytest.approx(ring.FIRST_HALT * CEILING_PERIOD), FIRST]
    assert result.verdict == startup.GOOD
    assert result.stop == pytest.approx(FIRST, abs=STEP / 2)
    assert result.ring_levels[1] == pytest.approx(0.91 * VDD, abs=1e-3)


def test_start_clear_of_the_line_stops_early(ring, tmp_path):
    # 2.5% of VDD over the 90% line, outside the clearance
    result = start(ring, tmp_path, high=0.925 * VDD)
    assert FakeSession.halts == [pytest.approx(ring.FIRST_HALT * CEILING_PERIOD)]
    assert result.verdict == startup.GOOD


def test_failing_start_is_judged_on_the_first_window(ring, tmp_path):
    result = start(ring, tmp_path, high=0.88 * VDD)
    assert FakeSession.halts[-1] == FIRST
    assert all(earlier < later for earlier, later in zip(FakeSession.halts, FakeSession.halts[1:]))
    assert result.verdict == startup.PARTIAL_SWING

    # the run's extra points past the window are trimmed off
    assert result.stop <= FIRST * (1 + 1e-9)
    assert result.stop == pytest.approx(FIRST, abs=STEP / 2)


def test_short_start_runs_on_past_the_first_window(ring, tmp_path):
    # vbn falls 7.7 mV a cycle until 26 ns, so under three settled cycles lie in the first window
    result = start(ring, tmp_path, vbn=lambda time: 0.5 - 0.1 * np.minimum(time, 26e-9) / 26e-9)
    assert FIRST in FakeSession.halts
    assert FakeSession.halts[-1] > FIRST
    assert FakeSession.halts[-1] <= ring.LONGEST * FIRST
    assert result.verdict == startup.GOOD
    assert result.settle > FIRST - startup.JUDGED_CYCLES * PERIOD
    assert result.stop > FIRST


def test_clearance_is_tested_on_both_lines():
    clear = startup.Start(startup.GOOD, FIRST, ring_levels=(0.05, 1.15), phase_levels=(0.0, 1.2))
    assert startup.clears(clear, VDD, 0.004)
    for ring_levels, phase_levels in (((0.05, 1.082), (0.0, 1.2)), ((0.118, 1.15), (0.0, 1.2)),
                                      ((0.05, 1.15), (0.0, 1.082)), ((0.05, 1.15), (0.118, 1.2))):
        near = startup.Start(startup.GOOD, FIRST, ring_levels=ring_levels, phase_levels=phase_levels)
        assert not startup.clears(near, VDD, 0.004)

    # a margin twice as wide rejects a start that the rule's own margin passes
    start = startup.Start(startup.GOOD, FIRST, ring_levels=(0.05, 1.086), phase_levels=(0.0, 1.2))
    assert startup.clears(start, VDD, 0.004) and not startup.clears(start, VDD, 0.008)


def test_clearance_refuses_missing_levels_or_supply():
    missing = startup.Start(startup.GOOD, FIRST, phase_levels=(0.0, 1.2))
    assert not startup.clears(missing, VDD, 0.004)
    with pytest.raises(MeasurementError):
        startup.clears(startup.Start(startup.GOOD, FIRST), 0.0, 0.004)


def test_printed_rows_read_back():
    ring = load_ring_bench()
    good = startup.judge(*waves(FIRST), VDD)
    failed = startup.judge(*waves(FIRST, high=0.88 * VDD), VDD)
    text = "\n".join([ring.log_line("low", 0, 0.0, good), ring.log_line("high", 3, VDD, failed),
                      ring.log_line("mid", 7, VDD, good)])
    rows = startup.log_starts(text, tuple(ring.PRESETS))
    assert [row[0] for row in rows] == ["low", "high", "mid"]
    assert rows[0][1] == pytest.approx(good.startup * 1e9, abs=0.01) and rows[0][2]
    assert rows[1][1] == pytest.approx(failed.stop * 1e9, abs=0.01) and not rows[1][2]
    with pytest.raises(MeasurementError):
        startup.log_starts(text.replace(" ns, ok", " ns, fine"), tuple(ring.PRESETS))
