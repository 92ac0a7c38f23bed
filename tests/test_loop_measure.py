# ------------------------------------------------------------------------------
# test_loop_measure.py  known-answer tests of the loop bench's measurements
# ------------------------------------------------------------------------------
import numpy as np
import pytest

from orplex import measure
from orplex.measure import MeasurementError

N = 12
CLOCK = 1 / 600e6


# cycle counts

def divided(clock_edges, n, delay=0.3e-9):
    return clock_edges[n - 1::n][:-1] + delay


def test_count_of_a_divide_by_twelve():
    clock = np.arange(1, 200) * CLOCK
    counts = measure.cycle_counts(clock, divided(clock, N))
    assert counts.size > 10
    assert np.all(counts == N)


def test_count_tells_a_factor_of_two():
    clock = np.arange(1, 200) * CLOCK
    assert np.all(measure.cycle_counts(clock, divided(clock, 2 * N)) == 2 * N)
    assert np.all(measure.cycle_counts(clock, divided(clock, N // 2)) == N // 2)


def test_count_finds_one_short_interval():
    clock = np.arange(1, 200) * CLOCK
    edges = divided(clock, N)
    edges[4] -= CLOCK
    counts = measure.cycle_counts(clock, edges)
    assert counts[3] == N - 1 and counts[4] == N + 1
    assert np.count_nonzero(counts != N) == 2


def test_count_with_missing_or_garbled_edges_fails():
    clock = np.arange(1, 200) * CLOCK
    with pytest.raises(MeasurementError):
        measure.cycle_counts(clock, [5e-9])
    with pytest.raises(MeasurementError):
        measure.cycle_counts([], divided(clock, N))
    with pytest.raises(MeasurementError):
        measure.cycle_counts(clock[::-1], divided(clock, N))
    with pytest.raises(MeasurementError):
        measure.cycle_counts(clock[:20], divided(clock, N))
    with pytest.raises(MeasurementError):
        measure.cycle_counts(clock, [5e-9, np.nan, 40e-9])


def test_count_judges_only_covered_intervals():
    # last fb edge 1.1 ns after the last ph0 edge, as in the transistor run
    clock = np.arange(1, 61) * CLOCK
    edges = clock[N - 1::N] + 1.1e-9
    assert edges[-1] > clock[-1]
    counts = measure.cycle_counts(clock, edges)
    assert counts.size == edges.size - 2
    assert np.all(counts == N)

    # an fb edge ahead of the first ph0 edge is not judged either
    early = np.concatenate(([clock[0] - 0.5e-9], edges))
    assert np.array_equal(measure.cycle_counts(clock, early), counts)

    # a miscount in a covered interval is still caught
    edges[2] -= CLOCK
    counts = measure.cycle_counts(clock, edges)
    assert counts.tolist() == [N, N - 1, N + 1]


# net charge

def test_charge_of_a_step_on_both_plates():
    time = np.linspace(0, 40e-9, 401)
    v1 = np.where(time > 15e-9, 0.6010, 0.6)
    v2 = np.where(time > 15e-9, 0.6040, 0.6)
    charges = measure.net_charges(time, [v1, v2], [31e-12, 2e-12], [10e-9, 30e-9])
    assert charges == pytest.approx([31e-12 * 1e-3 + 2e-12 * 4e-3])


def test_charge_moved_between_plates_is_not_counted():
    time = np.linspace(0, 40e-9, 401)
    v2 = np.where(time > 15e-9, 0.6 - 31e-3 * 0.01, 0.6)
    v1 = np.where(time > 15e-9, 0.6 + 2e-3 * 0.01, 0.6)
    charges = measure.net_charges(time, [v1, v2], [31e-12, 2e-12], [10e-9, 30e-9])
    assert abs(charges[0]) < 1e-20


def test_charge_sign_and_order():
    time = np.linspace(0, 60e-9, 601)
    v1 = 0.6 + np.interp(time, [0, 20e-9, 40e-9, 60e-9], [0, 1e-3, 1e-3, -1e-3])
    charges = measure.net_charges(time, [v1], [30e-12], [0, 20e-9, 40e-9, 60e-9])
    assert charges == pytest.approx([30e-15, 0.0, -60e-15], abs=1e-20)


def test_charge_with_missing_or_garbled_input_fails():
    time = np.linspace(0, 40e-9, 401)
    values = np.full(401, 0.6)
    with pytest.raises(MeasurementError):
        measure.net_charges(time, [values], [31e-12, 2e-12], [10e-9, 30e-9])
    with pytest.raises(MeasurementError):
        measure.net_charges(time, [values], [31e-12], [10e-9])
    with pytest.raises(MeasurementError):
        measure.net_charges(time, [values], [31e-12], [10e-9, 50e-9])
    with pytest.raises(MeasurementError):
        measure.net_charges(time, [values], [-31e-12], [10e-9, 30e-9])
    with pytest.raises(MeasurementError):
        measure.net_charges(time, [values[:-1]], [31e-12], [10e-9, 30e-9])


# sign of the correction

def test_right_signs_give_no_error():
    errors = [500e-12, 300e-12, -40e-12, 10e-12]
    charges = [50e-15, 20e-15, -5e-15, -1e-15]
    assert measure.sign_errors(errors, charges, 20e-12) == 0


def test_swapped_sign_is_caught():
    errors = [500e-12, 300e-12, -40e-12]
    assert measure.sign_errors(errors, [-50e-15, 20e-15, -5e-15], 20e-12) == 1
    assert measure.sign_errors(errors, [50e-15, 20e-15, 5e-15], 20e-12) == 1
    assert measure.sign_errors(errors, [-50e-15, -20e-15, 5e-15], 20e-12) == 3


def test_small_errors_are_not_judged():
    assert measure.sign_errors([15e-12, -19e-12], [-5e-15, 5e-15], 20e-12) == 0
    assert measure.sign_errors([25e-12, -21e-12], [-5e-15, 5e-15], 20e-12) == 2


def test_sign_with_missing_or_garbled_input_fails():
    with pytest.raises(MeasurementError):
        measure.sign_errors([], [], 20e-12)
    with pytest.raises(MeasurementError):
        measure.sign_errors([30e-12, 40e-12], [1e-15], 20e-12)
    with pytest.raises(MeasurementError):
        measure.sign_errors([30e-12], [float("nan")], 20e-12)


# cycles judged for each sign

def test_sign_cycles_of_a_step_response():
    # +500 ps step, undershoot and settling, as the transistor run gives
    errors = np.array([500, 420, 300, 150, 40, -25, -60, -45, -21, -20, -8, 19, 21]) * 1e-12
    assert measure.sign_cycles(errors, 20e-12) == (6, 4)
    assert measure.sign_cycles(-errors, 20e-12) == (4, 6)


def test_sign_cycles_threshold_is_strict():
    errors = np.array([20e-12, -20e-12, 20.5e-12, -20.5e-12])
    assert measure.sign_cycles(errors, 20e-12) == (1, 1)


def test_sign_cycles_with_one_sign_missing_fails():
    ended_early = np.array([500, 420, 300, 150, 40, 15, -10]) * 1e-12
    with pytest.raises(MeasurementError, match="0 with fb early"):
        measure.sign_cycles(ended_early, 20e-12)
    with pytest.raises(MeasurementError, match="0 cycles with fb late"):
        measure.sign_cycles(-ended_early, 20e-12)
    with pytest.raises(MeasurementError):
        measure.sign_cycles([5e-12, -5e-12], 20e-12)


def test_sign_cycles_with_missing_or_garbled_input_fails():
    with pytest.raises(MeasurementError):
        measure.sign_cycles([], 20e-12)
    with pytest.raises(MeasurementError):
        measure.sign_cycles([500e-12, float("nan"), -40e-12], 20e-12)
    with pytest.raises(MeasurementError):
        measure.sign_cycles([[500e-12, -40e-12]], 20e-12)
    with pytest.raises(MeasurementError):
        measure.sign_cycles([500e-12, -40e-12], 0.0)
    with pytest.raises(MeasurementError):
        measure.sign_cycles(["late", "early"], 20e-12)


# model against transistors

def test_sequence_difference_known_answer():
    transistors = [500e-12, 400e-12, 200e-12]
    model = [500e-12, 350e-12, 220e-12]
    assert measure.sequence_difference_pct(transistors, model, 500e-12) == pytest.approx(10.0)


def test_sequence_difference_in_both_orders():
    first = [500e-12, 300e-12, 100e-12]
    second = [480e-12, 200e-12, 100e-12]
    assert measure.sequence_difference_pct(first, second, 500e-12) == pytest.approx(20.0)
    assert measure.sequence_difference_pct(second, first, 500e-12) == pytest.approx(20.0)
    assert measure.sequence_difference_pct(first[::-1], second[::-1], 500e-12) == pytest.approx(20.0)


def test_sequence_difference_tells_a_factor_of_two_and_a_sign():
    transistors = np.array([500e-12, 250e-12, 100e-12])
    assert measure.sequence_difference_pct(transistors, transistors / 2, 500e-12) == pytest.approx(50.0)
    assert measure.sequence_difference_pct(transistors, -transistors, 500e-12) == pytest.approx(200.0)


def test_sequence_difference_with_missing_or_garbled_input_fails():
    with pytest.raises(MeasurementError):
        measure.sequence_difference_pct([], [], 500e-12)
    with pytest.raises(MeasurementError):
        measure.sequence_difference_pct([1e-12, 2e-12], [1e-12], 500e-12)
    with pytest.raises(MeasurementError):
        measure.sequence_difference_pct([1e-12], [float("nan")], 500e-12)
    with pytest.raises(MeasurementError):
        measure.sequence_difference_pct([1e-12], [1e-12], 0.0)


# filter capacitance and oscillator gain

def test_capacitance_from_susceptance():
    assert measure.capacitance(1e3, 2 * np.pi * 1e3 * 33e-12) == pytest.approx(33e-12)
    assert measure.capacitance(100e6, 2 * np.pi * 100e6 * 2e-12) == pytest.approx(2e-12)


def test_capacitance_of_an_inductive_or_garbled_admittance_fails():
    with pytest.raises(MeasurementError):
        measure.capacitance(1e3, -1e-6)
    with pytest.raises(MeasurementError):
        measure.capacitance(0.0, 1e-6)
    with pytest.raises(MeasurementError):
        measure.capacitance(1e3, float("nan"))


LEVELS = [0.0, 0.3, 0.6, 0.9, 1.2]
CURVE = [340e6, 404e6, 609e6, 674e6, 684e6]


def test_secant_gain_looks_toward_the_target():
    slow = measure.secant_gain(LEVELS, CURVE, 0.5653, 593e6, 600e6)
    assert slow == pytest.approx((609e6 - 593e6) / (0.6 - 0.5653))
    fast = measure.secant_gain(LEVELS, CURVE, 0.62, 611e6, 600e6)
    assert fast == pytest.approx((611e6 - 609e6) / (0.62 - 0.6))


def test_secant_gain_fails_without_a_point_beyond_or_with_a_falling_curve():
    with pytest.raises(MeasurementError):
        measure.secant_gain(LEVELS, CURVE, 1.2, 680e6, 700e6)
    with pytest.raises(MeasurementError):
        measure.secant_gain(LEVELS, CURVE, 0.95, 690e6, 700e6)
    with pytest.raises(MeasurementError):
        measure.secant_gain(LEVELS[::-1], CURVE, 0.5, 590e6, 600e6)


# plate averages

def test_mean_of_a_square_wave():
    time = np.linspace(0, 40e-9, 40001)
    values = np.where((time % 10e-9) < 2.5e-9, 1.2, 0.0)
    assert measure.mean(time, values, 10e-9, 30e-9) == pytest.approx(0.3, rel=1e-3)
    assert measure.mean(time, 2 * values, 10e-9, 30e-9) == pytest.approx(0.6, rel=1e-3)


def test_mean_window_outside_or_reversed_fails():
    time = np.linspace(0, 40e-9, 401)
    with pytest.raises(MeasurementError):
        measure.mean(time, np.zeros(401), 30e-9, 50e-9)
    with pytest.raises(MeasurementError):
        measure.mean(time, np.zeros(401), 30e-9, 10e-9)


# operating point handed to the later transistor runs

def load_loop_bench():
    import importlib.util
    from pathlib import Path

    path = Path(__file__).resolve().parent.parent / "bench" / "loop.py"
    spec = importlib.util.spec_from_file_location("loop_bench", path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


SOLUTION = """Note: Compatibility modes selected: hs a
Initial Transient Solution
--------------------------

Node                                   Voltage
----                                   -------
vdd                                        1.2
fb_held                                      0
xcore.xpfd.refb                            1.2
xcore.xosc.xv2i.pi                    0.963217
xcore.xlf.zero                       0.6179
vfb_held#branch                    1.64686e-11
xcore.xosc.xring.xm1#branch        -2.5e-06

 Reference value :  0.00000e+00
No. of Data Rows : 3939
"""


def test_initial_solution_keeps_the_loop_nodes():
    loop = load_loop_bench()
    voltages = loop.initial_solution(SOLUTION)
    assert voltages == {"xcore.xpfd.refb": 1.2, "xcore.xosc.xv2i.pi": pytest.approx(0.963217),
                        "xcore.xlf.zero": pytest.approx(0.6179)}


def test_initial_solution_missing_or_garbled_fails():
    loop = load_loop_bench()
    with pytest.raises(MeasurementError):
        loop.initial_solution("No. of Data Rows : 3939\n")
    with pytest.raises(MeasurementError):
        loop.initial_solution(SOLUTION.replace("0.963217", "0.96x"))
    with pytest.raises(MeasurementError):
        loop.initial_solution(SOLUTION.replace("xcore.xosc.xv2i.pi                    0.963217",
                                               "xcore.xosc.xv2i.pi  0.96 V"))
    with pytest.raises(MeasurementError):
        loop.initial_solution(SOLUTION.replace("xcore.", "xother."))
    with pytest.raises(MeasurementError):
        loop.initial_solution(SOLUTION + SOLUTION)


def test_nodesets_leave_out_the_held_nodes():
    loop = load_loop_bench()
    guess = {"xcore.xpfd.refb": 1.2, "xcore.xlf.zero": 0.61, "xcore.xosc.n0": 1.2, "xcore.xosc.xdiv.q1": 0.0}
    lines = [line for line in loop.nodeset_lines(guess, {"xcore.xosc.xdiv.q1"})]
    assert lines == [".nodeset v(xcore.xpfd.refb)=1.2"]


def test_unreadable_solution_gives_no_nodesets_and_says_so():
    loop = load_loop_bench()
    said = []
    assert loop.nodesets_from(SOLUTION, said.append) == loop.initial_solution(SOLUTION)
    assert said == []
    for text in ("No. of Data Rows : 3939\n", SOLUTION.replace("0.963217", "0.96x"), ""):
        said = []
        assert loop.nodesets_from(text, said.append) is None
        assert len(said) == 1 and "no nodesets" in said[0]
