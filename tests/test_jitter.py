# ------------------------------------------------------------------------------
# test_jitter.py  loop shaping, integration, shares and figure of merit
# ------------------------------------------------------------------------------
import csv
import importlib.util
import math
import types
from pathlib import Path

import numpy as np
import pytest

from orplex import bench, jitter, model
from orplex.jitter import JitterError

F1, F2 = jitter.BAND
OUTPUT = 600e6
CROSSOVER = 1.5e6
FREQUENCY = jitter.grid()


def loop(gain=None, v2i=1.0, impedance=None, kvco=700e6):
    f = FREQUENCY
    return jitter.Loop(
        frequency=f,
        gain=np.zeros(f.size) if gain is None else gain,
        v2i=np.full(f.size, v2i, dtype=complex),
        impedance=np.ones(f.size) if impedance is None else impedance,
        kvco=kvco,
        output=OUTPUT,
    )


def first_order(**changes):
    """G = fc / (j f), so |1/(1+G)|^2 = f^2/(f^2 + fc^2)."""
    return loop(gain=-1j * CROSSOVER / FREQUENCY, **changes)


def source(name="ring thermal", group="ring", kind="phase", psd=None, note="closed form"):
    return dict(name=name, group=group, kind=kind, note=note,
                psd=np.full(FREQUENCY.size, 1e-10) if psd is None else psd)


def every_group(psd=None):
    return [source(name=f"{group} noise", group=group, psd=psd) for group in jitter.GROUPS]


def arctangents():
    return math.atan(F2 / CROSSOVER) - math.atan(F1 / CROSSOVER)


# ------------------------------------------------------------------------------
# grid and integration
# ------------------------------------------------------------------------------
def test_grid_spans_offsets_and_meets_closed_form():
    assert FREQUENCY[0] == pytest.approx(1e3) and FREQUENCY[-1] == pytest.approx(100e6)
    assert FREQUENCY.size == 501
    assert abs(jitter.grid_check(FREQUENCY)) < jitter.CHECK_TOLERANCE


def test_white_phase_rate_with_sinusoidal_isf():
    # white current into a node with ISF 0.8 sin(x), open loop
    amplitude, current_psd, charge = 0.8, 1e-22, 20e-15
    samples = amplitude * np.sin(np.linspace(0, 2 * math.pi, 1000, endpoint=False))
    isf_rms = math.sqrt(np.mean(samples ** 2))
    phase_psd = isf_rms ** 2 * current_psd / (charge ** 2 * (2 * math.pi * FREQUENCY) ** 2)

    records = jitter.check_sources([source(psd=phase_psd)], FREQUENCY, groups=("ring",))
    result = jitter.budget(records, loop())

    variance = (amplitude ** 2 / 2) * current_psd / (4 * math.pi ** 2 * charge ** 2) * (1 / F1 - 1 / F2)
    expected = math.sqrt(variance) / (2 * math.pi * OUTPUT)
    assert result.jitter() == pytest.approx(expected, rel=1e-3)
    assert result.share("ring thermal") == pytest.approx(1.0)


def test_integral_rejects_a_grid_short_of_the_band():
    short = jitter.grid(20e3, 100e6)
    with pytest.raises(JitterError):
        jitter.integrate(short, np.ones(short.size))


@pytest.mark.parametrize("frequency", [[], [1e6], [1e6, 1e5, 1e7], [0.0, 1e4, 1e8], [1e3, float("nan"), 1e8]])
def test_bad_grid_fails(frequency):
    with pytest.raises(JitterError):
        jitter.integrate(frequency, np.ones(len(frequency)))


def test_spot_phase_noise():
    assert jitter.spot_dbc(FREQUENCY, np.full(FREQUENCY.size, 2e-10)) == pytest.approx(-100.0)
    psd = 2e-10 * (1e6 / FREQUENCY) ** 2
    assert jitter.spot_dbc(FREQUENCY, psd) == pytest.approx(-100.0, abs=1e-6)
    assert jitter.spot_dbc(FREQUENCY, psd, at=1e5) == pytest.approx(-80.0, abs=1e-6)


# ------------------------------------------------------------------------------
# each kind through a first-order loop
# ------------------------------------------------------------------------------
def test_phase_kind():
    level = 1e3
    records = jitter.check_sources([source(psd=level / FREQUENCY ** 2)], FREQUENCY, groups=())
    result = jitter.budget(records, first_order())
    assert result.total == pytest.approx(level / CROSSOVER * arctangents(), rel=1e-3)


def test_vctrl_kind():
    voltage, kvco, v2i = 1e-16, 700e6, 0.8 * complex(math.cos(0.3), -math.sin(0.3))
    record = source(name="filter resistor", group="filter", kind="vctrl", psd=np.full(FREQUENCY.size, voltage))
    records = jitter.check_sources([record], FREQUENCY, groups=())
    result = jitter.budget(records, first_order(v2i=v2i, kvco=kvco))
    level = 0.64 * kvco ** 2 * voltage
    assert result.total == pytest.approx(level / CROSSOVER * arctangents(), rel=1e-3)


def test_current_kind():
    current, kvco, capacitance = 1e-24, 700e6, 33e-12
    impedance = 1 / (2j * math.pi * FREQUENCY * capacitance)
    record = source(name="pump", group="pump", kind="current", psd=np.full(FREQUENCY.size, current))
    records = jitter.check_sources([record], FREQUENCY, groups=())
    result = jitter.budget(records, first_order(impedance=impedance, kvco=kvco))
    level = kvco ** 2 * current / (2 * math.pi * capacitance) ** 2
    exact = level / CROSSOVER ** 2 * ((1 / F1 - 1 / F2) - arctangents() / CROSSOVER)
    assert result.total == pytest.approx(exact, rel=1e-3)


def test_input_kind_keeps_timing_in_band():
    # timing noise at the PFD reaches the output as timing, N G/(1+G) times the reference's phase
    timing = 1e-30
    record = source(name="pfd", group="pfd", kind="input", psd=np.full(FREQUENCY.size, timing))
    records = jitter.check_sources([record], FREQUENCY, groups=())
    result = jitter.budget(records, first_order())
    assert result.jitter() ** 2 == pytest.approx(timing * CROSSOVER * arctangents(), rel=1e-3)


def test_input_kind_has_no_open_loop_phase():
    record = jitter.check_source(source(kind="input"), FREQUENCY)
    with pytest.raises(JitterError):
        jitter.open_phase(record, first_order())


def test_free_running_takes_oscillator_groups_open():
    records = jitter.check_sources(every_group(psd=1e-8 / FREQUENCY ** 2), FREQUENCY)
    psd = jitter.free_running(records, first_order())
    assert np.allclose(psd, 2e-8 / FREQUENCY ** 2)


# ------------------------------------------------------------------------------
# shares and the worse gain
# ------------------------------------------------------------------------------
@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_shares_of_unequal_sources(order):
    pair = [source(name="small", psd=np.full(FREQUENCY.size, 1e-12)),
            source(name="large", group="bias", psd=np.full(FREQUENCY.size, 4e-12))]
    records = jitter.check_sources([pair[index] for index in order], FREQUENCY, groups=("ring", "bias"))
    result = jitter.budget(records, loop())
    assert result.share("small") == pytest.approx(0.2)
    assert result.share("large") == pytest.approx(0.8)
    assert result.jitter("large") == pytest.approx(2 * result.jitter("small"))
    assert result.jitter() ** 2 == pytest.approx(result.jitter("small") ** 2 + result.jitter("large") ** 2)
    assert result.group_jitter("bias") == pytest.approx(result.jitter("large"))


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_worse_gain_taken_in_both_orders(order):
    records = jitter.check_sources([source(psd=1e3 / FREQUENCY ** 2)], FREQUENCY, groups=())
    slow = jitter.budget(records, first_order())
    fast = jitter.budget(records, loop(gain=-4j * CROSSOVER / FREQUENCY))
    budgets = [(slow, fast)[index] for index in order]
    assert jitter.worse(budgets) is slow


# ------------------------------------------------------------------------------
# malformed sources
# ------------------------------------------------------------------------------
def test_missing_group_fails():
    records = [record for record in every_group() if record["group"] != "pump"]
    with pytest.raises(JitterError, match="pump"):
        jitter.check_sources(records, FREQUENCY)


def test_every_group_passes():
    assert len(jitter.check_sources(every_group(), FREQUENCY)) == len(jitter.GROUPS)


@pytest.mark.parametrize("value", [float("nan"), float("inf"), -1e-12, 0.0])
def test_bad_psd_fails(value):
    psd = np.full(FREQUENCY.size, 1e-12)
    psd[100] = value
    with pytest.raises(JitterError):
        jitter.check_source(source(psd=psd), FREQUENCY)


@pytest.mark.parametrize("change", [
    dict(name=""), dict(group="buffer"), dict(kind="voltage"), dict(note=None),
    dict(psd=None), dict(psd="loud"), dict(psd=np.ones(10)), dict(figures=dict(rms=float("nan"))),
])
def test_garbled_record_fails(change):
    record = dict(source(), **change)
    with pytest.raises(JitterError):
        jitter.check_source(record, FREQUENCY)


def test_repeated_name_fails():
    with pytest.raises(JitterError, match="repeat"):
        jitter.check_sources([source(), source(group="bias")], FREQUENCY, groups=())


def test_empty_grid_fails():
    with pytest.raises(JitterError):
        jitter.check_sources([source(psd=np.array([]))], np.array([]), groups=())


# ------------------------------------------------------------------------------
# the model's loop
# ------------------------------------------------------------------------------
LEVELS = [0.0, 0.3, 0.6, 0.9, 1.2]
OFFSETS = [-300e-12, -50e-12, 0.0, 50e-12, 300e-12]


def fit_record(charge=True):
    """420 MHz/V through 600 MHz at 0.6 V, 25 uA, 12k/31p/2p; the charge stands for twice the on-time."""
    current = model.pump_code_current(4)
    return model.Fit(
        corner="tt", vdd=1.2, temp=27, levels=LEVELS,
        tuning={5: [600e6 + 420e6 * (level - 0.6) for level in LEVELS]},
        pump_levels=LEVELS,
        pump_up={code: [model.pump_code_current(code)] * 5 for code in range(8)},
        pump_down={code: [model.pump_code_current(code)] * 5 for code in range(8)},
        r=12e3, c1=31e-12, c2=2e-12,
        pfd_offset=OFFSETS, pfd_net=OFFSETS, pfd_reset=100e-12, v2i_pole=1e12, divider_delay=0.0,
        hold_resistance=456.0, vmid=0.6, bias_start=0.0,
        pfd_charge=[2 * offset * current for offset in OFFSETS] if charge else [],
        pfd_current=current if charge else 0.0,
    )


def test_near_lock_scale():
    assert jitter.near_lock_scale(fit_record()) == pytest.approx(2.0)
    with pytest.raises(JitterError):
        jitter.near_lock_scale(fit_record(charge=False))


def test_model_loop_terms():
    record = fit_record()
    frequency = jitter.grid(1e3, 100e6, 10)
    terms = jitter.loop_at(record, 5, 12, 4, 420e6, 0.6, frequency, scale=2.0)
    expected = [2 * model.loop_gain(record, 5, 12, 4, value) for value in frequency]
    assert np.allclose(terms.gain, expected)
    assert terms.output == pytest.approx(600e6)
    # 1/(s (C1 + C2)) far below the zero, and R with C1 shorted and C2 across it at 1 MHz
    assert abs(terms.impedance[0]) == pytest.approx(1 / (2 * math.pi * 1e3 * 33e-12), rel=2e-2)
    s = 2j * math.pi * 1e6
    branch = 12e3 + 1 / (s * 31e-12)
    assert terms.impedance[30] == pytest.approx(branch / (1 + s * 2e-12 * branch), rel=1e-9)


def test_crossover_matches_the_model():
    record = fit_record()
    crossover, margin = jitter.crossover(record, 5, 12, 4)
    expected = model.open_loop(record, 5, 12, 4)
    assert crossover == pytest.approx(expected[0], rel=1e-6)
    assert margin == pytest.approx(expected[1], abs=1e-3)
    assert jitter.crossover(record, 5, 12, 4, scale=2.0)[0] > 1.5 * crossover


# ------------------------------------------------------------------------------
# figure of merit
# ------------------------------------------------------------------------------
def test_figure_of_merit():
    assert jitter.figure_of_merit(1e-12, 1.0) == pytest.approx(-240.0)
    # 8 ps and 5 mW: 10 log10(64e-24 x 5) by hand
    assert jitter.figure_of_merit(8e-12, 5.0) == pytest.approx(-214.949, abs=1e-3)
    assert jitter.figure_of_merit(16e-12, 5.0) == pytest.approx(-214.949 + 6.021, abs=1e-3)


@pytest.mark.parametrize("arguments", [(0.0, 5.0), (8e-12, -1.0), (float("nan"), 5.0), (8e-12, float("inf"))])
def test_figure_of_merit_rejects_bad_input(arguments):
    with pytest.raises(JitterError):
        jitter.figure_of_merit(*arguments)


# ------------------------------------------------------------------------------
# noise bench
# ------------------------------------------------------------------------------
def noise_bench(monkeypatch):
    folder = Path(__file__).resolve().parent.parent / "bench"
    monkeypatch.syspath_prepend(str(folder))
    spec = importlib.util.spec_from_file_location("noise_bench", folder / "noise.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


@pytest.mark.parametrize("name", ["orplex.no_such_sources", "orplex.jitter"])
def test_bench_fails_without_a_source_module(monkeypatch, name):
    noise = noise_bench(monkeypatch)
    monkeypatch.setattr(noise, "SOURCE_MODULES", (name,))
    with pytest.raises(bench.BenchError, match=name):
        noise.source_modules()


@pytest.mark.parametrize("behaviour", ["raises", "empty", "not a list"])
def test_bench_fails_on_a_bad_source_module(monkeypatch, tmp_path, behaviour):
    noise = noise_bench(monkeypatch)

    def sources(corner, point, folder, frequency, log=print):
        if behaviour == "raises":
            raise ValueError("no operating point")
        return [] if behaviour == "empty" else {"ring": source()}

    module = types.SimpleNamespace(__name__="orplex.isf", sources=sources)
    with pytest.raises(bench.BenchError, match="orplex.isf"):
        noise.collect(module, None, {}, tmp_path, FREQUENCY)


def test_bench_data_file(monkeypatch, tmp_path):
    noise = noise_bench(monkeypatch)
    records = jitter.check_sources(every_group(psd=1e3 / FREQUENCY ** 2), FREQUENCY)
    result = jitter.budget(records, first_order())
    noise.write_data(tmp_path / "data.csv", FREQUENCY, result, jitter.free_running(records, first_order()))
    rows = list(csv.reader(open(tmp_path / "data.csv")))
    assert rows[0][0] == "frequency_hz" and rows[0][-2:] == ["sum", "free running oscillator"]
    assert len(rows) == FREQUENCY.size + 1 and len(rows[1]) == len(jitter.GROUPS) + 3
    assert float(rows[1][-2]) == pytest.approx(result.summed()[0], rel=1e-5)
