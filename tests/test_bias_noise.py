# ------------------------------------------------------------------------------
# test_bias_noise.py  bias path, pump, filter and PFD noise sources
# ------------------------------------------------------------------------------
import math
import re
from types import SimpleNamespace

import numpy as np
import pytest

from orplex import bias_noise, spice
from orplex.measure import MeasurementError

FREQUENCY = np.array([1e3, 1e4, 1e5, 1e6, 1e7, 1e8])
KT4 = 4 * bias_noise.BOLTZMANN * (27 + bias_noise.KELVIN)


def write_raw(path, names, columns, plot="Noise Spectral Density Curves - (V^2 or A^2)/Hz"):
    """An ngspice ASCII raw file of one plot, frequency first, as ngspice writes it."""
    lines = ["Title: * test", "Date: today", f"Plotname: {plot}", "Flags: real",
             f"No. Variables: {len(names)}", f"No. Points: {len(columns[0])}", "Variables:"]
    lines += [f"\t{index}\t{name}\tvoltage^2-density" for index, name in enumerate(names)]
    lines.append("Values:")
    for point in range(len(columns[0])):
        lines.append(f" {point}\t{columns[0][point]:.15e}")
        lines += [f"\t{column[point]:.15e}" for column in columns[1:]]
    path.write_text("\n".join(lines) + "\n")
    return path


def device_raw(path, scale=1.0, gain=4.0):
    """Two devices: a MOS with thermal and two flicker generators, a resistor with named body generators."""
    flat = np.full(FREQUENCY.size, 1e-16)
    slow = 1e-12 / FREQUENCY
    mos = [flat, 0.5 * slow, 0.5 * slow]
    resistor = [3 * slow, 2 * flat, np.zeros(FREQUENCY.size)]
    output = sum(mos) + sum(resistor)
    names = ["frequency", "inoise_spectrum", "onoise_spectrum",
             "onoise_n.xv2i.xpt.nsg13_lv_pmos", "onoise_n.xv2i.xpt.nsg13_lv_pmos_idid",
             "onoise_n.xv2i.xpt.nsg13_lv_pmos_flicker", "onoise_n.xv2i.xpt.nsg13_lv_pmos_flicker",
             "onoise_n.xv2i.xrv.nr1", "onoise_n.xv2i.xrv.nr1_body 1/f noise",
             "onoise_n.xv2i.xrv.nr1_body thermal noise", "onoise_n.xv2i.xrv.nr1_end 1 parasitic shot noise"]
    columns = [FREQUENCY, output / gain, scale * output, sum(mos), *mos, sum(resistor), *resistor]
    return write_raw(path, names, columns)


# ==============================================================================
# Coherent sum over vbn and vbp
# ==============================================================================
@pytest.mark.parametrize("order", [1, -1])
def test_correlated_lines_with_opposite_sensitivities_cancel(order):
    density = np.array([2e-14, 5e-15])
    # one source moving both lines alike: nothing across them
    result = bias_noise.coherent(order * 1e9, -order * 1e9, density, density, np.zeros(2))
    assert np.allclose(result, 0.0, atol=1e-12)


@pytest.mark.parametrize("order", [1, -1])
def test_correlated_lines_with_equal_sensitivities_add_in_amplitude(order):
    density = np.array([2e-14, 5e-15])
    result = bias_noise.coherent(order * 1e9, order * 1e9, density, density, np.zeros(2))
    assert np.allclose(result, 4e18 * density, rtol=1e-12)


def test_opposed_lines_with_opposite_sensitivities_add_in_amplitude():
    density = np.array([2e-14])
    # vbn rises by 1 where vbp falls by 0.5, as for noise of the sum current
    result = bias_noise.coherent(1e9, -0.5e9, density, 0.25 * density, 2.25 * density)
    assert result[0] == pytest.approx((1e9 + 0.25e9) ** 2 * density[0], rel=1e-12)


def test_uncorrelated_lines_add_in_power():
    result = bias_noise.coherent(2e9, -1e9, np.array([1e-14]), np.array([4e-14]), np.array([5e-14]))
    assert result[0] == pytest.approx(4e18 * 1e-14 + 1e18 * 4e-14, rel=1e-12)


# ==============================================================================
# Sensitivities
# ==============================================================================
def test_band_slowing_with_vbp_gives_a_negative_sensitivity():
    assert bias_noise.sensitivity(599.3e6, 602.5e6, 5e-3) == pytest.approx(-320e6)


def test_band_speeding_with_vbn_gives_a_positive_sensitivity():
    assert bias_noise.sensitivity(610.3e6, 591.5e6, 5e-3) == pytest.approx(1880e6)


@pytest.mark.parametrize("raised, lowered, shift", [(600e6, float("nan"), 5e-3), (600e6, 0.0, 5e-3),
                                                    (601e6, 599e6, 0.0)])
def test_sensitivity_without_valid_runs_fails(raised, lowered, shift):
    with pytest.raises(MeasurementError):
        bias_noise.sensitivity(raised, lowered, shift)


# ==============================================================================
# Filter
# ==============================================================================
def test_filter_noise_is_4ktr_between_zero_and_pole():
    # zero 0.43 MHz, pole 6.9 MHz: at 1.7 MHz C1 is short and C2 open within a few percent
    density = bias_noise.filter_thermal(np.array([1.7e6]), 12e3, 31e-12, 2e-12, 27)
    assert density[0] == pytest.approx(KT4 * 12e3, rel=0.08)


def test_filter_noise_below_the_zero_divides_by_the_capacitors():
    density = bias_noise.filter_thermal(np.array([10.0]), 12e3, 31e-12, 2e-12, 27)
    assert density[0] == pytest.approx(KT4 * 12e3 * (31 / 33) ** 2, rel=1e-6)


def test_filter_noise_above_the_pole_falls_with_c2():
    frequency = 1e9
    density = bias_noise.filter_thermal(np.array([frequency]), 12e3, 31e-12, 2e-12, 27)
    expected = KT4 * 12e3 / (2 * math.pi * frequency * 12e3 * 31e-12 * 2e-12 / 33e-12) ** 2
    assert density[0] == pytest.approx(expected, rel=1e-3)


def filter_noise(scale):
    density = scale * bias_noise.filter_thermal(FREQUENCY, 12e3, 31e-12, 2e-12, 27)
    devices = {"xlf.xr1": dict(thermal=density, flicker=np.zeros_like(density))}
    return bias_noise.Noise(FREQUENCY, density, density, devices)


def test_filter_source_keeps_the_simulated_density():
    point = dict(vctrl=0.6, record=SimpleNamespace(r=12e3, c1=31e-12, c2=2e-12))
    (source,) = bias_noise.filter_sources(point, filter_noise(1.0), FREQUENCY[1:4], 27)
    assert source["kind"] == "vctrl" and source["group"] == "filter"
    assert np.allclose(source["psd"], bias_noise.filter_thermal(FREQUENCY[1:4], 12e3, 31e-12, 2e-12, 27), rtol=1e-6)


@pytest.mark.parametrize("scale", [0.5, 2.0])
def test_filter_noise_off_4ktr_by_a_factor_of_two_fails(scale):
    point = dict(vctrl=0.6, record=SimpleNamespace(r=12e3, c1=31e-12, c2=2e-12))
    with pytest.raises(MeasurementError):
        bias_noise.filter_sources(point, filter_noise(scale), FREQUENCY, 27)


# ==============================================================================
# Pump duty
# ==============================================================================
def test_duty_of_a_100_ps_pulse_at_50_mhz():
    assert bias_noise.pump_duty(100e-12, 50e6) == pytest.approx(0.005)


def test_gated_noise_scales_white_by_duty_and_flicker_by_its_square():
    thermal, flicker = bias_noise.gated(np.array([4e-24]), np.array([1e-22]), 0.005)
    assert thermal[0] == pytest.approx(2e-26)
    assert flicker[0] == pytest.approx(2.5e-27)


@pytest.mark.parametrize("pulse, reference", [(0.0, 50e6), (100e-12, 0.0), (30e-9, 50e6), (float("nan"), 50e6)])
def test_duty_without_a_valid_pulse_fails(pulse, reference):
    with pytest.raises(MeasurementError):
        bias_noise.pump_duty(pulse, reference)


def test_pump_sources_carry_the_duty_scaled_current(tmp_path):
    noise = bias_noise.read_noise(device_raw(tmp_path / "pump.raw"))
    point = dict(vctrl=0.6, code=2, record=SimpleNamespace(pfd_reset=100e-12, reference=50e6))
    thermal, flicker = bias_noise.pump_sources(point, noise, FREQUENCY)
    expected_thermal = 0.005 * 3e-16
    assert thermal["kind"] == "current" and thermal["group"] == "pump"
    assert thermal["psd"][0] == pytest.approx(expected_thermal, rel=1e-9)
    assert flicker["psd"][0] == pytest.approx(0.005 ** 2 * 4e-12 / 1e3, rel=1e-9)


# ==============================================================================
# .noise output
# ==============================================================================
def test_noise_output_splits_thermal_and_flicker_by_generator(tmp_path):
    noise = bias_noise.read_noise(device_raw(tmp_path / "good.raw"))
    assert set(noise.devices) == {"xv2i.xpt", "xv2i.xrv"}
    assert np.allclose(noise.devices["xv2i.xpt"]["flicker"], 1e-12 / FREQUENCY)
    assert np.allclose(noise.devices["xv2i.xpt"]["thermal"], 1e-16)
    assert np.allclose(noise.devices["xv2i.xrv"]["flicker"], 3e-12 / FREQUENCY)
    assert np.allclose(noise.devices["xv2i.xrv"]["thermal"], 2e-16)
    assert np.allclose(noise.gain(), 4.0)


def test_missing_noise_output_fails(tmp_path):
    with pytest.raises(MeasurementError):
        bias_noise.read_noise(tmp_path / "absent.raw")


def garble(text, kind):
    if kind == "truncated":
        return text[: len(text) * 2 // 3]
    if kind == "word":
        return text.replace("e-16", "e-1x", 1)
    if kind == "count":
        return re.sub(r"No. Variables: (\d+)", lambda match: f"No. Variables: {int(match.group(1)) + 1}", text)
    if kind == "negative":
        return text.replace("\t2.000", "\t-2.000", 1)
    if kind == "header":
        return text.replace("Values:", "Numbers:")
    raise AssertionError(kind)


@pytest.mark.parametrize("kind", ["truncated", "word", "count", "negative", "header"])
def test_garbled_noise_output_fails(tmp_path, kind):
    path = device_raw(tmp_path / "noise.raw")
    path.write_text(garble(path.read_text(), kind))
    with pytest.raises(MeasurementError):
        bias_noise.read_noise(path)


def test_noise_output_whose_devices_miss_the_total_fails(tmp_path):
    with pytest.raises(MeasurementError):
        bias_noise.read_noise(device_raw(tmp_path / "noise.raw", scale=2.0))


def test_noise_output_without_device_generators_fails(tmp_path):
    path = write_raw(tmp_path / "bare.raw", ["frequency", "inoise_spectrum", "onoise_spectrum"],
                     [FREQUENCY, np.ones(FREQUENCY.size), np.ones(FREQUENCY.size)])
    with pytest.raises(MeasurementError):
        bias_noise.read_noise(path)


def test_grid_outside_the_noise_run_fails():
    with pytest.raises(MeasurementError):
        bias_noise.on_grid(FREQUENCY, np.ones(FREQUENCY.size), np.array([1e3, 1e9]))


# ==============================================================================
# V2I entry groups
# ==============================================================================
def test_every_v2i_device_has_an_entry_group():
    text = (spice.ROOT / "spice" / "orplex_v2i.spice").read_text()
    devices = re.findall(r"^(X\w+)\s", text, re.MULTILINE)
    entries = {bias_noise.v2i_entry(f"xv2i.{device.lower()}") for device in devices
               if not device.upper().startswith("XW")}
    assert entries == {"control", "floor", "mirrors", "diodes", "enable"}


@pytest.mark.parametrize("path", ["xv2i.xnew", "xcp.xpt", "xv2i"])
def test_unknown_device_has_no_entry_group(path):
    with pytest.raises(MeasurementError):
        bias_noise.v2i_entry(path)


# ==============================================================================
# PFD timing
# ==============================================================================
@pytest.mark.parametrize("direction", [1, -1])
def test_slope_of_a_known_ramp_in_either_direction(direction):
    time = np.linspace(0, 2e-9, 2001)
    values = 0.6 + direction * 30e9 * (time - 1.2e-9)
    values = np.clip(values, 0, 1.2)
    assert bias_noise.crossing_slope(time, values, 0.6, 1e-9) == pytest.approx(30e9, rel=1e-6)


def test_slope_takes_the_first_crossing_after_the_edge():
    time = np.linspace(0, 4e-9, 4001)
    values = np.where(time < 0.5e-9, 1.2, np.clip(0.6 + 10e9 * (time - 2e-9), 0, 1.2))
    assert bias_noise.crossing_slope(time, values, 0.6, 1e-9) == pytest.approx(10e9, rel=1e-6)


def test_slope_without_a_crossing_fails():
    time = np.linspace(0, 2e-9, 201)
    with pytest.raises(MeasurementError):
        bias_noise.crossing_slope(time, np.zeros(time.size), 0.6, 1e-9)


def test_timing_density_of_sampled_edges():
    density = bias_noise.timing_density([1e-26, 3e-26], np.zeros(2), 50e6)
    assert np.allclose(density, 2 * 4e-26 / 50e6)


def test_edge_variance_is_noise_over_slope_squared():
    assert bias_noise.edge_variance(4e-6, 20e9) == pytest.approx(1e-26)
    with pytest.raises(MeasurementError):
        bias_noise.edge_variance(4e-6, 0.0)


PFD_TEXT = """.subckt orplex_pfd ref fb up upb dn dnb vdd vss
XNIR   refb   ref   vss  vss  sg13_lv_nmos  w=1u    l=0.13u  ; input
XPIR   refb   ref   vdd  vdd  sg13_lv_pmos  w=2u    l=0.13u  ; input
XNGR0  ref_gs upn   vss  vss  sg13_lv_nmos  w=0.8u  l=0.13u  ; held
XNUP1  up     upn   vss  vss  sg13_lv_nmos  w=1u    l=0.13u  ; untouched
.ends orplex_pfd"""


def test_cut_moves_only_the_named_gates():
    text = bias_noise.cut_pfd(PFD_TEXT, ("xnir", "xpir"), {"upn": ("xngr0",)})
    lines = {line.split()[0]: line.split() for line in text.splitlines() if line.startswith("X")}
    assert lines["XNIR"][1:4] == ["refb", "force", "vss"]
    assert lines["XPIR"][1:4] == ["refb", "force", "vdd"]
    assert lines["XNGR0"][1:4] == ["ref_gs", "held", "vss"]
    assert lines["XNUP1"][1:4] == ["up", "upn", "vss"]
    assert text.splitlines()[0].split()[1] == bias_noise.PFD_CUT
    assert text.splitlines()[0].split()[-2:] == ["force", "held"]


def test_cut_of_a_missing_device_fails():
    with pytest.raises(MeasurementError):
        bias_noise.cut_pfd(PFD_TEXT, ("xnif",), {})


# ==============================================================================
# Loop shaping of the development run
# ==============================================================================
def shaping_point():
    record = SimpleNamespace(r=12e3, c1=31e-12, c2=2e-12, reference=50e6, v2i=lambda vctrl, frequency: (0.5, 10.0))
    return dict(record=record, vctrl=0.6, kvco=700e6, n=12)


def test_vctrl_noise_reaches_the_phase_through_kvco_and_the_v2i():
    source = dict(kind="vctrl", psd=np.full(2, 1e-16))
    phase = bias_noise.open_loop_phase(shaping_point(), source, np.array([1e5, 1e6]))
    assert np.allclose(phase, 1e-16 * (0.5 * 700e6 / np.array([1e5, 1e6])) ** 2)


def test_current_noise_reaches_vctrl_through_the_filter():
    frequency = np.array([2e6])
    current = bias_noise.open_loop_phase(shaping_point(), dict(kind="current", psd=np.array([1e-24])), frequency)
    voltage = bias_noise.open_loop_phase(shaping_point(), dict(kind="vctrl", psd=np.array([1.0])), frequency)
    s = 2j * math.pi * frequency[0]
    impedance = (1 + s * 12e3 * 31e-12) / (s * 33e-12 * (1 + s * 12e3 * 31e-12 * 2 / 33))
    assert current[0] == pytest.approx(1e-24 * abs(impedance) ** 2 * voltage[0], rel=1e-9)


def test_input_timing_reaches_the_output_phase_at_the_carrier():
    phase = bias_noise.open_loop_phase(shaping_point(), dict(kind="input", psd=np.array([1e-32])), np.array([1e6]))
    assert phase[0] == pytest.approx(1e-32 * (2 * math.pi * 600e6) ** 2)


def test_unknown_source_kind_fails():
    with pytest.raises(MeasurementError):
        bias_noise.open_loop_phase(shaping_point(), dict(kind="voltage", psd=np.ones(1)), np.array([1e6]))


def test_integrated_jitter_of_a_flat_phase_density():
    frequency = np.linspace(1e3, 100e6, 100001)
    jitter = bias_noise.integrated(shaping_point(), np.full(frequency.size, 1e-12), frequency, np.zeros(frequency.size))
    assert jitter == pytest.approx(math.sqrt(1e-12 * (25e6 - 10e3)) / (2 * math.pi * 600e6), rel=1e-3)
