# ------------------------------------------------------------------------------
# test_bench.py  bench environment and waveform files
# ------------------------------------------------------------------------------
import subprocess

import numpy as np
import pytest

from orplex import bench, spice


def environment(folder):
    header = folder / "header.spice"
    netlist = folder / "cells.spice"
    header.write_text("* header\n")
    netlist.write_text("* cells\n")
    return {"SIGNOFF_HEADER": str(header), "SIGNOFF_NETLIST": str(netlist), "SIGNOFF_DIR": str(folder),
            "SIGNOFF_VDD": "1.14", "SIGNOFF_CORNER": "ss", "SIGNOFF_TEMP": "-40"}


def test_corner_is_read(tmp_path):
    corner = bench.Corner(environment(tmp_path))
    assert corner.vdd == pytest.approx(1.14)
    assert corner.temp == pytest.approx(-40)
    assert str(tmp_path / "cells.spice") in corner.includes()


@pytest.mark.parametrize("key", ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD", "SIGNOFF_DIR"])
def test_missing_environment_fails(tmp_path, key):
    values = environment(tmp_path)
    del values[key]
    with pytest.raises(bench.BenchError):
        bench.Corner(values)


def test_missing_netlist_file_fails(tmp_path):
    values = environment(tmp_path)
    (tmp_path / "cells.spice").unlink()
    with pytest.raises(bench.BenchError):
        bench.Corner(values)


def test_garbled_supply_fails(tmp_path):
    values = environment(tmp_path)
    values["SIGNOFF_VDD"] = "1.2V"
    with pytest.raises(bench.BenchError):
        bench.Corner(values)


def test_code_sources_are_most_significant_first():
    lines = bench.code_sources("band", 6, 3, 1.2).splitlines()
    assert lines == ["vband2 band2 0 1.2", "vband1 band1 0 1.2", "vband0 band0 0 0"]


def test_wrdata_is_read(tmp_path):
    path = tmp_path / "data.txt"
    path.write_text(" 0.0 1.0 0.0 5.0\n 1e-9 2.0 1e-9 6.0\n")
    time, (first, second) = spice.read_wrdata(path, 2)
    assert np.allclose(time, [0.0, 1e-9])
    assert np.allclose(first, [1.0, 2.0]) and np.allclose(second, [5.0, 6.0])


@pytest.mark.parametrize("text", ["", " 0.0 1.0 0.0\n", " 0.0 1.0 0.0 x\n"])
def test_garbled_wrdata_fails(tmp_path, text):
    path = tmp_path / "data.txt"
    path.write_text(text)
    with pytest.raises((spice.SimulationError, ValueError)):
        spice.read_wrdata(path, 2)


def test_missing_wrdata_fails(tmp_path):
    with pytest.raises(spice.SimulationError):
        spice.read_wrdata(tmp_path / "absent.txt", 2)


def test_every_run_takes_one_thread(monkeypatch, tmp_path):
    (tmp_path / "ihp-sg13g2").mkdir()
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    assert "set num_threads=1" in spice.spiceinit().splitlines()


def test_missing_kit_fails(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(spice.SimulationError):
        spice.spiceinit()


def test_a_failed_bench_exits_non_zero(capsys):
    def main():
        raise spice.SimulationError("timestep too small")
    with pytest.raises(SystemExit) as stop:
        bench.run("vco", main)
    assert stop.value.code == 1
    assert "vco bench failed: timestep too small" in capsys.readouterr().err


def test_failed_operating_point_is_an_error_at_once(monkeypatch, tmp_path):
    (tmp_path / "ihp-sg13g2").mkdir()
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    calls = []

    def ngspice(command, **options):
        calls.append(command)
        return subprocess.CompletedProcess(command, 0, "Error: Transient op failed, timestep too small\n", "")

    monkeypatch.setattr(subprocess, "run", ngspice)
    with pytest.raises(spice.SimulationError, match="Transient op failed"):
        spice.run("* t\n.end\n", tmp_path / "run")
    assert len(calls) == 1


def test_operating_point_transient_is_bounded(monkeypatch, tmp_path):
    (tmp_path / "ihp-sg13g2").mkdir()
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    assert "optran 1 1 1 1n 10n 0" in spice.spiceinit().splitlines()


def test_jobs_return_in_their_own_order():
    import threading
    import time

    release = threading.Event()

    def slow(value):
        release.wait(5)
        return value

    def fast(value):
        release.set()
        return value * 10

    assert bench.run_jobs([(slow, 1), (fast, 2), (time.sleep, 0)]) == [1, 20, None]


def test_a_failed_job_fails_after_the_others_end():
    ended = []

    def fails():
        raise spice.SimulationError("no data written")

    def ends():
        ended.append(True)
        return 3

    with pytest.raises(spice.SimulationError, match="no data written"):
        bench.run_jobs([(fails,), (ends,)], workers=1)
    assert ended == [True]


def test_set_params_replaces_each_value_once():
    from orplex import spice
    deck = ".param band   = 0\n.param first=0 last=7\n.param bit0 = {band - 1}\nvband band 0 {band}\n"
    text = spice.set_params(deck, {"band": 5, "last": 3, "first": 2})
    assert ".param band   = 5\n" in text
    assert ".param first=2 last=3\n" in text
    assert ".param bit0 = {band - 1}" in text and "vband band 0 {band}" in text


def test_set_params_refuses_a_missing_or_repeated_name():
    from orplex import spice
    with pytest.raises(spice.SimulationError):
        spice.set_params(".param band = 0\n", {"vctrl": 0.6})
    with pytest.raises(spice.SimulationError):
        spice.set_params(".param band = 0\n.param band = 1\n", {"band": 2})


def test_set_params_replaces_a_braced_expression_whole():
    from orplex import spice
    text = spice.set_params(".param span={vdd} step={vdd / 10}\n", {"step": 0.06})
    assert text == ".param span={vdd} step=0.06\n"
