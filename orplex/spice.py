# ------------------------------------------------------------------------------
# spice.py  ngspice runs on the kit, one thread each
# ------------------------------------------------------------------------------
import os
import re
import subprocess
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
KIT = "ihp-sg13g2"
OSDI = ["psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi"]

# corner table for hand runs; signoff writes its own header for its runs
CORNERS = {
    "tt": dict(process="tt", vdd=1.20, temp=27, res="typ", cap="typ"),
    "ss": dict(process="ss", vdd=1.14, temp=125, res="wcs", cap="wcs"),
    "ff": dict(process="ff", vdd=1.26, temp=-40, res="bcs", cap="bcs"),
    "sf": dict(process="sf", vdd=1.14, temp=27, res="typ", cap="typ"),
    "fs": dict(process="fs", vdd=1.14, temp=27, res="typ", cap="typ"),
}


class SimulationError(RuntimeError):
    pass


def pdk_root():
    root = os.environ.get("PDK_ROOT")
    if not root or not Path(root, KIT).is_dir():
        raise SimulationError(f"PDK_ROOT does not hold {KIT}")
    return Path(root)


def models_dir():
    return pdk_root() / KIT / "libs.tech" / "ngspice" / "models"


def stdcell_netlist():
    return pdk_root() / KIT / "libs.ref" / "sg13g2_stdcell" / "spice" / "sg13g2_stdcell.spice"


def corner_header(name="tt", temp=None, vdd=None):
    """Model lines for a hand run at one of the corners above."""
    corner = dict(CORNERS[name])
    if temp is not None:
        corner["temp"] = temp
    if vdd is not None:
        corner["vdd"] = vdd
    models = models_dir()
    return "\n".join([
        f"* {name} temp={corner['temp']}",
        f".lib {models}/cornerMOSlv.lib mos_{corner['process']}",
        f".lib {models}/cornerRES.lib res_{corner['res']}",
        f".lib {models}/cornerCAP.lib cap_{corner['cap']}",
        f".temp {corner['temp']}",
        f".param vdd={corner['vdd']}",
        "",
    ])


def spiceinit():
    osdi = pdk_root() / KIT / "libs.tech" / "ngspice" / "osdi"
    # ngspice's last resort for an operating point is 10 us of transient in 100 ns steps, which
    # ran for over 30 minutes on the oscillator at fs and -40 C. 10 ns in 1 ns steps settles it.
    lines = ["set num_threads=1", "set ngbehavior=hsa", "optran 1 1 1 1n 10n 0"]
    # Steps near sharp edges can be under 1e-15 s apart, which wrdata's default digits print as
    # equal times, and every edge measurement then refuses the waveform.
    lines += ["set numdgt=12"]
    lines += [f"osdi '{osdi / name}'" for name in OSDI]
    return "\n".join(lines) + "\n"


def run(deck, folder, name="run", timeout=None):
    """Run one deck in batch mode in its own folder; return its standard output.

    Any ngspice error, a non-zero exit or a time-out raises SimulationError.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(spiceinit())
    path = folder / f"{name}.sp"
    path.write_text(deck)
    log = folder / f"{name}.log"
    try:
        result = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True,
                                text=True, timeout=timeout)
    except subprocess.TimeoutExpired as error:
        raise SimulationError(f"{path}: time-out after {timeout} s") from error
    output = result.stdout + result.stderr
    log.write_text(output)
    errors = [line for line in output.splitlines()
              if re.search(r"\berror\b", line, re.IGNORECASE) and "no error" not in line.lower()]
    if result.returncode != 0 or errors:
        detail = errors[0] if errors else f"exit {result.returncode}"
        raise SimulationError(f"{path}: {detail} (log {log})")
    return result.stdout


def set_params(text, settings):
    """A deck's text with the value of each named .param replaced; each must be set exactly once."""
    for name, value in settings.items():
        pattern = re.compile(rf"^(\.param\b[^\n]*?\s{re.escape(name)}\s*=\s*)(?:\{{[^}}]*\}}|\S+)", re.MULTILINE)
        text, count = pattern.subn(lambda match: f"{match.group(1)}{value:.6g}", text)
        if count != 1:
            raise SimulationError(f"the deck sets .param {name} {count} times; once is needed")
    return text


def read_wrdata(path, columns):
    """Read a wrdata file of `columns` vectors into lists (time, values...)."""
    path = Path(path)
    if not path.is_file():
        raise SimulationError(f"{path}: no data written")
    time, values = [], [[] for _ in range(columns)]
    for number, line in enumerate(path.read_text().splitlines(), 1):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != 2 * columns:
            raise SimulationError(f"{path}:{number}: expected {2 * columns} fields")
        numbers = [float(field) for field in fields]
        time.append(numbers[0])
        for index in range(columns):
            values[index].append(numbers[2 * index + 1])
    if not time:
        raise SimulationError(f"{path}: empty")
    return np.asarray(time), [np.asarray(column) for column in values]
