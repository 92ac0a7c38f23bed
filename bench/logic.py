# ------------------------------------------------------------------------------
# logic.py  control logic bench: reset test and closed-loop cases
# ------------------------------------------------------------------------------
import argparse
import os
import re
import shutil
import subprocess
import sys
import time
import xml.etree.ElementTree as ElementTree
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from orplex import bench, cosim  # noqa: E402

# parameter sets at the corners' own temperatures, and ff at 125 C, where the loop runs out of tuning
SETS = ("tt", "ss", "ff", "ff_125")
FITS = bench.ROOT / "tests" / "cases"
RESET_TB = bench.ROOT / "tb" / "orplex_ctrl_reset_tb.sv"


def reset_test(folder):
    """x_outputs from the Icarus reset test."""
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise bench.BenchError(f"Icarus Verilog is not installed ({tool} not found)")
    folder.mkdir(parents=True, exist_ok=True)
    image = folder / "reset.vvp"
    build = subprocess.run(["iverilog", "-g2012", "-I", str(cosim.RTL), "-o", str(image),
                            str(cosim.RTL / "orplex_ctrl.sv"), str(RESET_TB)],
                           capture_output=True, text=True)
    if build.returncode != 0:
        raise bench.BenchError("reset test does not compile:\n" + build.stderr)
    run = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, timeout=120)
    (folder / "reset.log").write_text(run.stdout + run.stderr)
    found = re.search(r"^x_outputs = (\d+)$", run.stdout, re.MULTILINE)
    checks = re.search(r"^checks = (\d+)$", run.stdout, re.MULTILINE)
    if run.returncode != 0 or not found or not checks or int(checks.group(1)) == 0:
        raise bench.BenchError("reset test gave no result:\n" + run.stdout + run.stderr)
    for line in run.stdout.splitlines():
        if line.startswith("unknown "):
            print(f"reset test: {line}")
    return int(found.group(1))


def closed_loop_cases(fits, folder):
    """Every case's record from the cocotb bench, checked against cocotb's own result file."""
    result = cosim.simulate("cases", folder, {"fits": {corner: str(path) for corner, path in fits.items()}})
    cases = result.get("cases")
    if not cases:
        raise bench.BenchError("the closed-loop bench recorded no case")

    # a cocotb test that stopped outside a case would leave cases unrun
    report = folder / "results.xml"
    if not report.is_file():
        raise bench.BenchError(f"{report} is missing")
    tests = ElementTree.parse(report).getroot().iter("testcase")
    broken = [test.get("name") for test in tests
              if test.find("failure") is not None or test.find("error") is not None]
    if broken:
        raise bench.BenchError("cocotb tests stopped outside their cases: " + ", ".join(broken))
    return cases


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--fits", type=Path, default=FITS, help="folder of the parameter sets fit_SET.json")
    parser.add_argument("--folder", type=Path, default=None, help="work folder (default $SIGNOFF_DIR)")
    arguments = parser.parse_args()
    folder = arguments.folder or (Path(os.environ["SIGNOFF_DIR"]) if os.environ.get("SIGNOFF_DIR") else None)
    if folder is None:
        raise bench.BenchError("no work folder: run by signoff or give --folder")
    folder = folder.resolve()

    fits = {name: (arguments.fits / f"fit_{name}.json").resolve() for name in SETS}
    missing = [str(path) for path in fits.values() if not path.is_file()]
    if missing:
        raise bench.BenchError("parameter sets missing: " + ", ".join(missing))

    start = time.process_time()
    x_outputs = reset_test(folder / "reset")
    try:
        cases = closed_loop_cases(fits, folder / "cases")
    except cosim.CosimError as error:
        raise bench.BenchError(str(error)) from error
    children = os.times()

    for entry in cases:
        verdict = "pass" if entry["passed"] else "FAIL"
        print(f"case {entry['name']} ({entry['run']}): {verdict}, {entry['detail']}")
    failed = [f"{entry['name']} ({entry['run']})" for entry in cases if not entry["passed"]]
    if failed:
        print("failed cases: " + ", ".join(failed))
    seconds = time.process_time() - start + children.children_user + children.children_system
    print(f"model parameter sets: {', '.join(path.name for path in fits.values())} (model, not transistors)")
    print(f"CPU time {seconds:.0f} s")
    print(f"failures = {len(failed)}")
    print(f"cases = {len(cases)}")
    print(f"x_outputs = {x_outputs}")


if __name__ == "__main__":
    bench.run("logic", main)
