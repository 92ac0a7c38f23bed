# ------------------------------------------------------------------------------
# test_margins.py  butterflies, margins, placement rule and deck output
# ------------------------------------------------------------------------------
import math

import numpy as np
import pytest

from orplex import margin_sweep, margins, spice
from orplex.measure import MeasurementError

VDD = 1.2
DELTAS = np.linspace(-VDD, VDD, 121)


def step_inverter(threshold):
    return lambda level: np.where(level < threshold, VDD, 0.0)


def linear_inverter(threshold, gain):
    return lambda level: np.clip(threshold - gain * (level - threshold), 0.0, VDD)


def constant(level):
    return lambda values: np.full_like(values, level)


def bisect(function, deltas, rising):
    """Root of function(x) = delta for each delta, function monotone in x."""
    low = np.full_like(deltas, -3.0)
    high = np.full_like(deltas, 4.0)
    for _ in range(80):
        middle = (low + high) / 2
        above = function(middle) > deltas
        if rising:
            high = np.where(above, middle, high)
            low = np.where(above, low, middle)
        else:
            low = np.where(above, middle, low)
            high = np.where(above, high, middle)
    return (low + high) / 2


def traced(transfer_a, transfer_b, deltas=DELTAS):
    """Both curves of a pseudo-SRAM traced along a - b = delta, as the bench traces them."""
    b_of_a = bisect(lambda b: transfer_a(b) - b, deltas, rising=False)
    curve_a = (deltas, b_of_a + deltas, b_of_a)
    a_of_b = bisect(lambda a: a - transfer_b(a), deltas, rising=True)
    curve_b = (deltas, a_of_b, a_of_b - deltas)
    return curve_a, curve_b


def butterfly(transfer_a, transfer_b):
    return margins.Butterfly(*traced(transfer_a, transfer_b), VDD)


# ==============================================================================
# Read margins
# ==============================================================================
def test_step_inverters_give_their_lobes():
    # a switches at b = 0.4 V and b at a = 0.7 V: lobes of 0.7 V (a low) and 0.4 V (a high)
    pair = butterfly(step_inverter(0.4), step_inverter(0.7))
    assert pair.lobe(-1) == pytest.approx(0.7, abs=2 * margins.PITCH)
    assert pair.lobe(1) == pytest.approx(0.4, abs=2 * margins.PITCH)
    assert pair.read() == pytest.approx(0.4, abs=2 * margins.PITCH)


def test_symmetric_pair_crossing_exactly_on_a_sample():
    pair = butterfly(step_inverter(0.6), step_inverter(0.6))
    assert pair.lobe(-1) == pytest.approx(0.6, abs=2 * margins.PITCH)
    assert pair.lobe(1) == pytest.approx(0.6, abs=2 * margins.PITCH)


def test_swapped_thresholds_swap_the_lobes():
    pair = butterfly(step_inverter(0.7), step_inverter(0.4))
    assert pair.lobe(-1) == pytest.approx(0.4, abs=2 * margins.PITCH)
    assert pair.lobe(1) == pytest.approx(0.7, abs=2 * margins.PITCH)


def test_nested_square_matches_the_rotated_method_on_monotone_curves():
    pair = butterfly(linear_inverter(0.6, 4.0), linear_inverter(0.55, 6.0))
    for sign in (-1, 1):
        oriented = sign * pair.d[pair.side(sign)]
        assert pair.lobe(sign) == pytest.approx(oriented.max() / math.sqrt(2), abs=2 * margins.PITCH)


def test_monostable_pair_is_negative():
    # gain 0.5 on both sides: one crossing, d = -(2/3) u, widest gap (2/3)(VDD/sqrt 2)/sqrt 2
    pair = butterfly(linear_inverter(0.6, 0.5), linear_inverter(0.6, 0.5))
    assert pair.read() == pytest.approx(-VDD / 3, abs=1e-6)


def profile_butterfly(profile):
    """Curves on either side of the line a + b = VDD, d(delta) = profile(delta)."""
    curve_a = (DELTAS, (VDD + DELTAS) / 2, (VDD - DELTAS) / 2)
    shift = profile(DELTAS) / math.sqrt(2)
    curve_b = (DELTAS, (VDD + DELTAS) / 2 - shift, (VDD - DELTAS) / 2 - shift)
    return margins.Butterfly(curve_a, curve_b, VDD)


def test_stable_middle_state_is_negative():
    # d falls through zero at delta = 0: a third state with both nodes equal, so the latch is stuck
    stuck = profile_butterfly(lambda delta: -0.2 * np.sin(3 * math.pi * delta / VDD))
    mirrored = profile_butterfly(lambda delta: 0.2 * np.sin(3 * math.pi * delta / VDD))
    assert stuck.read() < -0.02
    assert stuck.read() == pytest.approx(-mirrored.lobe(1), abs=2 * margins.PITCH)
    assert profile_butterfly(lambda delta: 0.2 * np.sin(math.pi * delta / 0.8)).read() > 0.02


def test_latch_that_cannot_act_is_far_negative():
    # both stages pull down and nothing pulls up: one state, both nodes low
    pair = butterfly(constant(0.0), constant(0.0))
    assert pair.read() < -0.5 * VDD


# ==============================================================================
# Write margins
# ==============================================================================
def test_write_low_and_high_give_their_known_margins():
    # a forced low, b switches at 0.7 V: the single state reaches the diagonal after 0.7 V
    assert butterfly(constant(0.0), step_inverter(0.7)).write("low") == pytest.approx(0.7, abs=1e-6)
    # a forced high: VDD - 0.7 V
    assert butterfly(constant(VDD), step_inverter(0.7)).write("high") == pytest.approx(0.5, abs=1e-6)


def test_write_that_leaves_the_old_state_is_negative():
    pair = butterfly(step_inverter(0.4), step_inverter(0.7))
    assert pair.write("low") == pytest.approx(-0.4, abs=2 * margins.PITCH)
    assert pair.write("high") == pytest.approx(-0.7, abs=2 * margins.PITCH)


def test_unknown_write_direction_fails():
    with pytest.raises(MeasurementError):
        butterfly(constant(0.0), step_inverter(0.7)).write("up")


def test_curves_on_different_samples_fail():
    curve_a, _ = traced(step_inverter(0.4), step_inverter(0.7))
    _, curve_b = traced(step_inverter(0.4), step_inverter(0.7), DELTAS[::2])
    with pytest.raises(MeasurementError):
        margins.Butterfly(curve_a, curve_b, VDD)


# ==============================================================================
# Placement rule and worst values
# ==============================================================================
def latch(high, low, write_low=0.5, write_high=0.5):
    return {"rsnm_h": high, "rsnm_l": low, "wsnm_low": write_low, "wsnm_high": write_high}


def test_two_nmos_latches_need_the_lesser_rsnm_h():
    assert margins.placement_read(latch(0.3, -1.0), latch(0.1, -1.0)) == pytest.approx(0.1)
    assert margins.placement_read(latch(0.1, -1.0), latch(0.3, -1.0)) == pytest.approx(0.1)


def test_two_pmos_latches_need_the_lesser_rsnm_l():
    assert margins.placement_read(latch(-1.0, 0.2), latch(-1.0, 0.15)) == pytest.approx(0.15)
    assert margins.placement_read(latch(-1.0, 0.15), latch(-1.0, 0.2)) == pytest.approx(0.15)


def test_complementary_latches_one_stage_apart_fail():
    # NMOS on A, PMOS on B: the stuck state with A low and B high has no resolving latch
    assert margins.placement_read(latch(0.3, -1.0), latch(-0.9, 0.25)) == pytest.approx(-0.9)
    assert margins.placement_read(latch(-0.9, 0.25), latch(0.3, -1.0)) == pytest.approx(-0.9)


def test_least_write_over_latches_and_directions():
    first = latch(0.3, -1.0, write_low=0.40, write_high=0.35)
    second = latch(0.3, -1.0, write_low=0.20, write_high=0.45)
    assert margins.least_write(first, second) == pytest.approx(0.20)
    assert margins.least_write(second, first) == pytest.approx(0.20)


def test_latch_margins_need_every_pair():
    pair = butterfly(step_inverter(0.4), step_inverter(0.7))
    with pytest.raises(MeasurementError):
        margins.latch_margins({"read_high": pair, "read_low": pair, "write_low": pair})


# ==============================================================================
# Bench output
# ==============================================================================
SPAN = 1.2
STEP = 0.6


def write_traces(path, bands, falling_offset=0.0, skip=0, field=None):
    """A file in the bench's layout whose curves are step inverters at 0.4 and 0.7 V."""
    levels = margins.sweep_levels(SPAN, STEP)
    curve_a, curve_b = traced(step_inverter(0.4), step_inverter(0.7), levels)
    lines = []
    for (direction, _band, latch_name, _pair, curve), case in margins.block_order(bands):
        delta, a, b = curve_a if curve == "a" else curve_b
        nodes = [np.zeros_like(delta) for _ in range(4)]
        first, second = margins.LATCHES[latch_name]
        nodes[first - 2], nodes[second - 2] = a.copy(), b.copy()
        order = slice(None) if direction == "rising" else slice(None, None, -1)
        if direction == "falling":
            nodes[first - 2] = nodes[first - 2] + falling_offset
        for row in zip(delta[order], *(node[order] for node in nodes)):
            values = [row[0], case, *row[1:]]
            lines.append(" ".join(f"{row[0]:.8e} {value:.8e}" for value in values))
    lines = lines[skip:]
    if field is not None:
        lines[3] = lines[3].replace(lines[3].split()[5], field, 1)
    path.write_text("\n".join(lines) + "\n")


def test_traces_are_read_back(tmp_path):
    write_traces(tmp_path / "margins.txt", [0, 1])
    blocks = margins.read_blocks(tmp_path / "margins.txt", [0, 1], SPAN, STEP)
    delta, a, b = blocks[("rising", 1, "B", "write_low", "b")]
    assert np.allclose(a - b, delta)
    assert ("falling", 0, "A", "read_high", "a") in blocks
    assert ("falling", 1, "A", "read_high", "a") not in blocks
    assert margins.sweep_agreement(blocks) == pytest.approx(0.0, abs=1e-9)


def test_falling_sweep_that_folds_fails(tmp_path):
    write_traces(tmp_path / "margins.txt", [0], falling_offset=0.005)
    blocks = margins.read_blocks(tmp_path / "margins.txt", [0], SPAN, STEP)
    with pytest.raises(MeasurementError):
        margins.sweep_agreement(blocks)


def test_missing_traces_fail(tmp_path):
    with pytest.raises(MeasurementError):
        margins.read_blocks(tmp_path / "margins.txt", [0], SPAN, STEP)


def test_short_traces_fail(tmp_path):
    write_traces(tmp_path / "margins.txt", [0], skip=1)
    with pytest.raises(MeasurementError):
        margins.read_blocks(tmp_path / "margins.txt", [0], SPAN, STEP)


def test_garbled_traces_fail(tmp_path):
    write_traces(tmp_path / "margins.txt", [0], field="nan-ish")
    with pytest.raises(MeasurementError):
        margins.read_blocks(tmp_path / "margins.txt", [0], SPAN, STEP)


def test_traces_of_other_bands_fail(tmp_path):
    write_traces(tmp_path / "margins.txt", [1])
    with pytest.raises(MeasurementError):
        margins.read_blocks(tmp_path / "margins.txt", [0], SPAN, STEP)


def test_free_node_beyond_the_rails_fails():
    curve_a, _ = traced(step_inverter(0.4), step_inverter(0.7))
    delta, a, b = curve_a
    with pytest.raises(MeasurementError):
        margins.checked_curve((delta, a + 0.2, b + 0.2), "a", VDD)


# ==============================================================================
# Deck
# ==============================================================================
def test_deck_takes_settings_after_the_includes():
    text = margins.deck_text(".include corner.spice", {"vctrl": 1.2, "last_band": 3, "step": 0.12})
    lines = text.splitlines()
    assert lines[1] == ".include corner.spice"
    assert ".param vctrl=1.2" in lines
    assert ".param first_band=0 last_band=3" in lines
    assert ".param span={vdd} step=0.12" in lines


def test_deck_refuses_an_unknown_setting():
    with pytest.raises(MeasurementError):
        margins.deck_text(".include corner.spice", {"vtune": 0.6})


# ==============================================================================
# Ring copies of the margin sweep
# ==============================================================================
def test_ring_copy_replaces_every_latch_device():
    text = margin_sweep.ring_copy(margin_sweep.NMOS_A.format(width=4) + margin_sweep.PMOS_B.format(pwidth=8))
    devices = [line.split()[0] for line in text.splitlines() if line[:1] == "X"]
    assert [name for name in devices if name in ("XL1", "XL3", "XT13", "XRT13")] == []
    assert devices.count("XL0") == 1 and devices.count("XLP1") == 1
    assert "sg13_lv_nmos w=4u l=0.13u" in text and "sg13_lv_pmos w=8u l=0.13u" in text


def test_ring_copy_of_a_ring_without_its_latches_fails(tmp_path):
    ring = tmp_path / "ring.spice"
    ring.write_text("\n".join(line for line in (spice.ROOT / "spice" / "orplex_ring.spice").read_text().splitlines()
                              if not line.startswith("XL3")))
    with pytest.raises(spice.SimulationError):
        margin_sweep.ring_copy(margin_sweep.NMOS_A.format(width=2), ring)
