# ------------------------------------------------------------------------------
# test_isf.py  ISF and ring phase-noise arithmetic on known signals
# ------------------------------------------------------------------------------
import math

import numpy as np
import pytest

from orplex import isf
from orplex.measure import MeasurementError

PERIOD = 1 / 600e6
CHARGE = 1e-15


# ==============================================================================
# Synthetic kick runs
# ==============================================================================
def known_isf(theta):
    return 2e13 * np.sin(theta) - 5e12


def kick_runs(kicks=24, sign=1.0, isf_of=known_isf):
    """Reference and kicked rising edges with each kick's phase step set by isf_of."""
    timing = isf.Timing(PERIOD, kicks)
    reference = np.arange(int(timing.stop / PERIOD) + 2) * PERIOD + 0.1 * PERIOD
    kicked = reference.copy()
    for centre in timing.centres():
        # the edge before the kick gives its phase in the kicked run's own cycle
        index = np.searchsorted(kicked, centre) - 1
        theta = 2 * np.pi * (centre - kicked[index]) / PERIOD
        step = sign * CHARGE * isf_of(theta)
        kicked[kicked > centre] -= step * PERIOD / (2 * np.pi)
    return timing, reference, kicked


def recovered(timing, reference, kicked, count=None):
    count = timing.kicks if count is None else count
    return isf.isf_from_edges(reference, kicked, kicked, timing.starts(count), timing.centres(count), timing.stop,
                              CHARGE)


def test_kicks_recover_the_isf():
    theta, h = recovered(*kick_runs())
    assert theta.size == 24
    assert np.all(np.diff(theta) > 0)
    assert h == pytest.approx(known_isf(theta), rel=1e-6, abs=1e6)


def test_swapped_phase_sign_gives_the_opposite_isf():
    theta, swapped = recovered(*kick_runs(sign=-1.0))
    assert swapped == pytest.approx(-known_isf(theta), rel=1e-6, abs=1e6)


def test_late_edges_are_negative_phase():
    times, phases = isf.phase_lag([0.0, 1.0, 2.0, 3.0], [0.0, 1.0, 2.01, 3.01])
    assert list(times) == [1.0, 2.0, 3.0]
    assert phases == pytest.approx([0.0, -2 * np.pi * 0.01, -2 * np.pi * 0.01])


def test_too_few_kicks_raise():
    timing, reference, kicked = kick_runs(kicks=19)
    with pytest.raises(isf.IsfError):
        recovered(timing, reference, kicked)


def test_kicks_of_zero_charge_raise():
    timing, reference, kicked = kick_runs()
    with pytest.raises(isf.IsfError):
        isf.isf_from_edges(reference, kicked, kicked, timing.starts(), timing.centres(), timing.stop, 0.0)


def test_missing_edges_raise():
    timing, reference, kicked = kick_runs()
    with pytest.raises(isf.IsfError):
        isf.isf_from_edges(reference, kicked[:len(kicked) // 2], kicked, timing.starts(), timing.centres(),
                           timing.stop, CHARGE)


# ==============================================================================
# ISF over the cycle and across the nodes
# ==============================================================================
def test_isf_rms_and_dc():
    theta = np.linspace(0, 2 * np.pi, 400, endpoint=False)
    rms, dc = isf.isf_figures(theta, known_isf(theta))
    assert dc == pytest.approx(-5e12, rel=1e-3)
    assert rms == pytest.approx(math.sqrt(2e13 ** 2 / 2 + 5e12 ** 2), rel=1e-3)


def test_node_weights_follow_the_rising_order():
    # n3 rises a quarter period after n0, so its ISF is n0's a quarter period back
    theta = np.linspace(0, 2 * np.pi, 360, endpoint=False)
    weights = isf.node_weights(theta, np.sin(theta), 0.3)
    assert weights == pytest.approx([math.sin(0.3), math.sin(0.3 + math.pi / 2), math.sin(0.3 + math.pi),
                                     math.sin(0.3 - math.pi / 2)], abs=1e-4)


# ==============================================================================
# Cycle averages
# ==============================================================================
def test_sinusoidal_isf_with_white_current():
    # S_phi = (h0^2 / 2) S_i / (2 pi f)^2
    h0, white = 3e13, 1.6e-24
    theta = 2 * np.pi * np.arange(16) / 16
    frequency = np.geomspace(1e3, 1e8, 11)
    rates = [np.full(frequency.shape, (h0 * math.sin(angle)) ** 2 * white) for angle in theta]
    phase = isf.rate_to_phase(frequency, isf.cycle_average(rates))
    assert phase == pytest.approx(h0 ** 2 / 2 * white / (2 * np.pi * frequency) ** 2, rel=1e-9)


def test_flicker_keeps_only_the_steady_part():
    theta = 2 * np.pi * np.arange(16) / 16
    assert isf.coherent_average(np.full(16, 2.0)) == pytest.approx(4.0)
    assert isf.coherent_average(np.sin(theta)) == pytest.approx(0.0, abs=1e-20)
    assert isf.coherent_average(1 + np.sin(theta)) == pytest.approx(1.0)
    assert isf.cycle_average(np.sin(theta) ** 2) == pytest.approx(0.5)


def test_too_few_bias_points_raise():
    with pytest.raises(isf.IsfError):
        isf.cycle_average(np.ones(15))
    with pytest.raises(isf.IsfError):
        isf.coherent_average(np.ones(15))
    time = np.linspace(0, 10 * PERIOD, 2001)
    wave = 0.6 + 0.6 * np.sin(2 * np.pi * time / PERIOD)
    with pytest.raises(isf.IsfError):
        isf.bias_points(time, [wave] * 4, 0.0, 1.2, count=15)


def test_bias_points_lie_on_one_cycle():
    time = np.linspace(0, 10 * PERIOD, 20001)
    wave = 0.6 + 0.6 * np.sin(2 * np.pi * time / PERIOD)
    phases, levels = isf.bias_points(time, [wave, wave, wave, wave], 2 * PERIOD, 1.2)
    assert len(levels) == 16
    assert [level[0] for level in levels] == pytest.approx(list(0.6 + 0.6 * np.sin(phases)), abs=1e-4)


def test_rate_to_phase_and_grid():
    frequency = np.geomspace(1e3, 1e8, 26)
    phase = isf.rate_to_phase(frequency, np.full(26, 4e6))
    assert phase[0] == pytest.approx(4e6 / (2 * np.pi * 1e3) ** 2)
    target = np.geomspace(2e3, 5e7, 7)
    assert isf.on_grid(frequency, phase, target) == pytest.approx(4e6 / (2 * np.pi * target) ** 2, rel=1e-9)
    with pytest.raises(isf.IsfError):
        isf.on_grid(frequency, phase, np.array([1e2, 1e6]))
    assert isf.dbc(2e-10) == pytest.approx(-100.0)


def frozen_point(flicker):
    return (np.ones(1), {name: (np.ones(1), np.array([value])) for name, value in flicker.items()}, {})


def test_symmetry_spread_takes_the_worst_copy_either_way():
    base = {name: 1.0 for name in isf.INJECTED}
    base.update({copy: 1.0 for copies in isf.COPIES.values() for copy in copies})
    for first, second in ((1.1, 1.3), (1.3, 1.1)):
        flicker = dict(base, xps1=first, xl2=second)
        assert isf.symmetry_spread([frozen_point(flicker)] * 16) == pytest.approx(0.3)


# ==============================================================================
# ngspice output
# ==============================================================================
RAW_NAMES = [
    "frequency", "inoise_spectrum", "onoise_spectrum",
    "onoise_n.xring.xps0.nsg13_lv_pmos",
    "onoise_n.xring.xps0.nsg13_lv_pmos_flicker",
    "onoise_n.xring.xps0.nsg13_lv_pmos_flicker",
    "onoise_n.xring.xps0.nsg13_lv_pmos_idid",
    "onoise_n.xring.xrp0.nr1",
    "onoise_n.xring.xrp0.nr1_body 1/f noise",
    "onoise_n.xring.xrp0.nr1_body thermal noise",
    "onoise_n.xv2i.xan1.nsg13_lv_nmos",
    "onoise_n.xv2i.xan1.nsg13_lv_nmos_flicker",
    "onoise_r.xload_ph0.r1",
    "onoise_r.xload_ph0.r1_1overf",
]


def raw_text(rows):
    lines = ["Title: test", "Plotname: Noise Spectral Density Curves", "Flags: real",
             f"No. Variables: {len(RAW_NAMES)}", f"No. Points: {len(rows)}", "Variables:"]
    lines += [f"\t{index}\t{name}\tvoltage-density" for index, name in enumerate(RAW_NAMES)]
    lines.append("Values:")
    for point, row in enumerate(rows):
        lines.append(f" {point}\t{row[0]:.12e}")
        lines += [f"\t{value:.12e}" for value in row[1:]]
    return "\n".join(lines) + "\n"


ROWS = [
    [1e3, 0, 94 ** 0.5, 5.0, 3.0, 2.0, 3.0, 4.0, 1.0, 3.0, 7.0, 6.0, 2.0, 1.0],
    [1e4, 0, 54 ** 0.5, 4.0, 2.0, 2.0, 2.0, 3.0, 0.5, 2.0, 5.0, 4.0, 2.0, 0.5],
]


def test_raw_file_whose_devices_miss_the_total_fails(tmp_path):
    # the total read as a power, as with sqrnoise set, no longer matches the devices' roots
    squared = [row[:2] + [row[2] ** 2] + row[3:] for row in ROWS]
    path = tmp_path / "noise_ring.raw"
    path.write_text(raw_text(squared))
    with pytest.raises(isf.IsfError):
        isf.device_noise(*isf.read_raw(path)[1:])


def test_raw_file_gives_ring_devices_apart(tmp_path):
    path = tmp_path / "noise_ring.raw"
    path.write_text(raw_text(ROWS))
    frequency, names, values = isf.read_raw(path)
    assert list(frequency) == [1e3, 1e4]
    ring = isf.ring_noise(isf.device_noise(names, values))
    assert set(ring) == {"xps0", "xrp0"}

    # both flicker generators count, and the rest of the total is white
    white, flicker = ring["xps0"]
    assert list(flicker) == pytest.approx([13.0, 8.0])
    assert list(white) == pytest.approx([12.0, 8.0])
    white, flicker = ring["xrp0"]
    assert list(flicker) == pytest.approx([1.0, 0.25])
    assert list(white) == pytest.approx([15.0, 8.75])


def test_missing_raw_file_raises(tmp_path):
    with pytest.raises(isf.IsfError):
        isf.read_raw(tmp_path / "noise_ring.raw")


@pytest.mark.parametrize("garble", ["value", "truncated", "header"])
def test_garbled_raw_file_raises(tmp_path, garble):
    text = raw_text(ROWS)
    if garble == "value":
        text = text.replace("5.000000000000e+00", "5.0000x", 1)
    elif garble == "truncated":
        text = "\n".join(text.splitlines()[:-3]) + "\n"
    else:
        text = text.replace("Values:", "Data:")
    path = tmp_path / "noise_ring.raw"
    path.write_text(text)
    with pytest.raises(isf.IsfError):
        isf.read_raw(path)


def test_missing_or_garbled_wrdata_raises(tmp_path):
    with pytest.raises(isf.IsfError):
        isf.read_waves(tmp_path / "isf.txt", 2)
    path = tmp_path / "isf.txt"
    path.write_text(" 0.0 1.0 0.0 2.0\n 1e-12 1.1 1e-12 2.x\n")
    with pytest.raises(isf.IsfError):
        isf.read_waves(path, 2)
    path.write_text(" 0.0 1.0 0.0 2.0\n 1e-12 1.1\n")
    with pytest.raises(isf.IsfError):
        isf.read_waves(path, 2)
    path.write_text("")
    with pytest.raises(isf.IsfError):
        isf.read_waves(path, 2)


def transfer_output(devices, value="-1.5e-03"):
    return "\n".join(f"transfer {device}\nreal(v(rate)) = {value}" for device in devices) + "\n"


def test_transfers_are_read_and_scaled():
    found = isf.read_transfers(transfer_output(isf.INJECTED))
    assert found["xns0"] == pytest.approx(-1.5e-3 * isf.RATE_SCALE)


def test_missing_or_garbled_transfer_raises():
    with pytest.raises(isf.IsfError):
        isf.read_transfers(transfer_output(list(isf.INJECTED)[1:]))
    with pytest.raises(isf.IsfError):
        isf.read_transfers(transfer_output(isf.INJECTED, value="nan?"))
    with pytest.raises(isf.IsfError):
        isf.read_transfers(transfer_output(list(isf.INJECTED) + ["xps0"]))


def test_the_error_is_a_measurement_error():
    assert issubclass(isf.IsfError, MeasurementError)


class NetlistCorner:
    def __init__(self, path):
        self.netlist = path


def test_injected_devices_must_be_in_the_ring(tmp_path):
    ring = (isf.bench.ROOT / "spice" / "orplex_ring.spice").read_text()
    path = tmp_path / "cells.spice"
    path.write_text(ring)
    isf.check_injections(NetlistCorner(path))
    path.write_text(ring.replace("XNS0 ", "XNSA "))
    with pytest.raises(isf.IsfError):
        isf.check_injections(NetlistCorner(path))
    path.write_text("* no ring\n")
    with pytest.raises(isf.IsfError):
        isf.check_injections(NetlistCorner(path))


def test_kicks_step_evenly_while_the_ring_falls_behind():
    # a constant ISF leaves the ring further behind at every kick
    lag = -6e12 * CHARGE
    timing = isf.Timing(PERIOD, lag=lag)
    reference = np.arange(int(timing.stop / PERIOD) + 2) * PERIOD + 0.1 * PERIOD
    kicked = reference.copy()
    for centre in timing.centres():
        kicked[kicked > centre] -= lag * PERIOD / (2 * np.pi)
    theta = isf.kick_phases(kicked, timing.centres())
    assert np.diff(np.unwrap(theta)) == pytest.approx(np.full(23, 2 * np.pi / 24), abs=1e-4)
