# ------------------------------------------------------------------------------
# test_cosim.py  lock-time and record measurements, cold start in Icarus
# ------------------------------------------------------------------------------
import shutil
import subprocess

import pytest

from orplex import cosim, model, tuning
from orplex.cosim import CosimError

PERIOD = 20e-9


# lock time

def test_lock_time_counts_from_en():
    enables = [0, 0, 1, 1, 1, 1, 1]
    locks = [0, 0, 0, 0, 0, 1, 1]
    assert cosim.lock_time(enables, locks, PERIOD) == pytest.approx(3 * PERIOD)


def test_lock_time_without_lock():
    assert cosim.lock_time([1, 1, 1], [0, 0, 0], PERIOD) is None


def test_lock_time_rejects_bad_records():
    with pytest.raises(CosimError):
        cosim.lock_time([0, 1, 1], [1, 1, 1], PERIOD)
    with pytest.raises(CosimError):
        cosim.lock_time([1, 1], [0, 0, 1], PERIOD)
    with pytest.raises(CosimError):
        cosim.lock_time([], [], PERIOD)
    with pytest.raises(CosimError):
        cosim.lock_time([1], [1], 0.0)


# record arithmetic

def test_longest_run_in_either_order():
    assert cosim.longest_run([1, 1, 0, 1, 1, 1, 0]) == 3
    assert cosim.longest_run([1, 1, 1, 0, 1, 1, 0]) == 3
    assert cosim.longest_run([0, 0, 1, 0], wanted=0) == 2
    assert cosim.longest_run([]) == 0


def test_edges_between_is_open_at_its_start():
    edges = [10e-9, 20e-9, 30e-9, 40e-9]
    assert cosim.edges_between(edges, 10e-9, 30e-9) == 2
    assert cosim.edges_between(edges, 0.0, 40e-9) == 4
    with pytest.raises(CosimError):
        cosim.edges_between(edges, 30e-9, 10e-9)


def test_excursion_signs_and_order():
    assert cosim.excursion([400e6, 500e6, 650e6], 500e6) == pytest.approx((-0.2, 0.3))
    assert cosim.excursion([650e6, 500e6, 400e6], 500e6) == pytest.approx((-0.2, 0.3))
    with pytest.raises(CosimError):
        cosim.excursion([], 500e6)
    with pytest.raises(CosimError):
        cosim.excursion([500e6], 0.0)


# pump-current table include

def table_text(entries):
    lines = ["function automatic logic [2:0] icp_reset_value(input logic [2:0] band, input logic [2:0] column);",
             "  case ({band, column})"]
    lines += [f"    6'o{band}{column}: icp_reset_value = 3'd{code};" for (band, column), code in entries.items()]
    lines += ["    default: icp_reset_value = 3'd4;", "  endcase", "endfunction"]
    return "\n".join(lines)


def test_table_values_reads_every_entry():
    entries = {(band, column): (band + column) % 8 for band in range(8) for column in range(5)}
    assert cosim.table_values(table_text(entries)) == entries


def test_table_values_rejects_missing_extra_and_repeated_entries():
    entries = {(band, column): 4 for band in range(8) for column in range(5)}
    short = dict(entries)
    del short[(7, 4)]
    with pytest.raises(CosimError):
        cosim.table_values(table_text(short))
    with pytest.raises(CosimError):
        cosim.table_values(table_text({**entries, (3, 6): 1}))
    with pytest.raises(CosimError):
        cosim.table_values(table_text(entries) + "\n    6'o00: icp_reset_value = 3'd1;")
    with pytest.raises(CosimError):
        cosim.table_values("")


def test_committed_table_include_is_complete():
    assert len(cosim.table_values((cosim.RTL / "orplex_icp_table.svh").read_text())) == 40


# cold start in Icarus

def fit_record(path, speed=1.0):
    """A parameter set from the design figures at tt (band 5: 388, 597, 674 MHz at 0.3, 0.6, 0.9 V)."""
    vdd = 1.2
    band5 = [250e6, 388e6, 597e6, 674e6, 700e6]
    levels = [0.0, 0.3, 0.6, 0.9, 1.2]
    tuning = {band: [speed * value * 1.15 ** (band - 5) for value in band5] for band in range(8)}
    pump_levels = [0.0, 0.1, 0.6, 1.1, 1.2]
    up = {code: [(code + 1) * 5e-6 * share for share in (1, 1, 1, 0.5, 1e-3)] for code in range(8)}
    down = {code: [(code + 1) * 5e-6 * share for share in (1e-3, 0.5, 1, 1, 1)] for code in range(8)}
    fit = model.Fit(corner="tt", vdd=vdd, temp=27, levels=levels, tuning=tuning, pump_levels=pump_levels,
                    pump_up=up, pump_down=down, r=12e3, c1=31e-12, c2=2e-12,
                    pfd_offset=[-1e-9, -50e-12, 0.0, 50e-12, 1e-9],
                    pfd_net=[-1.0325e-9, -82.5e-12, 0.0, 82.5e-12, 1.0325e-9], pfd_reset=102e-12,
                    v2i_pole=25e6, divider_delay=200e-12, hold_resistance=456, vmid=vdd / 2, bias_start=50e-9)
    fit.save(path)
    return path


def test_cold_lock_covers_bias_search_and_one_span(tmp_path):
    # 110 cycles of BIAS, two 40-cycle search steps, the third run on to the pair window's end
    # 76 cycles after it began, and 256 steady cycles
    seconds = cosim.cold_lock(fit_record(tmp_path / "fit.json"), 12, tmp_path / "run")
    assert (110 + 156 + 256) * PERIOD <= seconds < 15e-6


@pytest.mark.parametrize("speed, clear", [(0.93, True), (1.09, False), (1.12, True)])
def test_logic_picks_the_rule_s_band_from_its_own_counts(tmp_path, speed, clear):
    # The pair window counts 67, a tie that takes the upper band, at 0.93 and keeps the lower at
    # 1.09 and 1.12. At 1.09 the exact pair count is 67.8, so the logic's count may read 67 or 68
    # and only its own counts decide.
    fit_path = fit_record(tmp_path / "fit.json", speed)
    result = cosim.simulate("cold_start", tmp_path / "run", {"fit": str(fit_path), "n": 12, "limit": 30e-6})
    (search,) = result["searches"]
    (pair,) = result["pairs"]
    counts = dict(search)
    rule = tuning.search_band(counts.__getitem__, pair={pair[1]: pair[2]}.__getitem__)
    assert result["chosen"] == [rule]

    # the counts themselves lie within one of the made-up curve's fb rate
    fit = model.Fit.load(fit_path)
    rate = {band: fit.frequency(band, fit.vmid) / (12 * fit.reference) for band in range(8)}
    for band, count in counts.items():
        assert abs(count - 32 * rate[band]) <= 1
    assert abs(pair[2] - 34.5 * rate[pair[1]] - 32.5 * rate[pair[1] + 1]) <= 1

    # the benches' path, the rule on the curve's frequencies, picks the same band where the pair
    # count lies clear of the target
    if clear:
        assert tuning.search_band(lambda band: tuning.search_count(fit.frequency(band, fit.vmid), 12)) == rule


def test_cold_lock_raises_where_no_band_reaches(tmp_path):
    with pytest.raises(CosimError):
        cosim.cold_lock(fit_record(tmp_path / "fit.json", speed=0.4), 12, tmp_path / "run")


def test_cold_lock_rejects_a_missing_fit_and_a_bad_n(tmp_path):
    with pytest.raises(model.MeasurementError):
        cosim.cold_lock(tmp_path / "none.json", 12, tmp_path / "run")
    with pytest.raises(CosimError):
        cosim.cold_lock(fit_record(tmp_path / "fit.json"), 16, tmp_path / "run")


def test_planted_search_fault_applies_and_misleads_the_search(tmp_path, monkeypatch):
    rtl = tmp_path / "rtl"
    shutil.copytree(cosim.RTL, rtl)
    patch = cosim.ROOT / "tests" / "faults" / "search_sign.patch"
    subprocess.run(["patch", "-p1", "-s", "-i", str(patch)], cwd=tmp_path, check=True)
    monkeypatch.setattr(cosim, "RTL", rtl)

    # band 5 counts 71 in the pair window with band 6, so the rule keeps band 5
    fit_path = fit_record(tmp_path / "fit.json")
    result = cosim.simulate("cold_start", tmp_path / "run", {"fit": str(fit_path), "n": 12, "limit": 30e-6})
    assert result["pairs"][0][1] == 5 and result["pairs"][0][2] > 67
    assert result["chosen"] == [6]
