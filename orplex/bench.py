# ------------------------------------------------------------------------------
# bench.py  command-bench environment and deck pieces
# ------------------------------------------------------------------------------
import os
import sys
from concurrent.futures import ThreadPoolExecutor, wait
from pathlib import Path

from orplex import measure, spice

ROOT = spice.ROOT
REFERENCE_HZ = 50e6
TARGET_HZ = 600e6
N_TARGET = 12

# Independent runs inside one bench share this many threads, one ngspice process each. Two halve
# a bench's wall time, while the sign-off run's total CPU stays as it was.
WORKERS = 2


class BenchError(RuntimeError):
    pass


def run_jobs(jobs, workers=WORKERS):
    """Each job (function, arguments...) on a pool of threads, results in the jobs' order.

    Every job writes its own folder and runs one ngspice process at a time. The first failure in
    the jobs' order is raised once every job has ended.
    """
    with ThreadPoolExecutor(max_workers=max(1, workers)) as pool:
        futures = [pool.submit(job[0], *job[1:]) for job in jobs]
        wait(futures)
    return [future.result() for future in futures]


class Corner:
    """The corner signoff hands a command bench, read from its environment."""

    def __init__(self, environ=None):
        environ = os.environ if environ is None else environ
        missing = [key for key in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD",
                                   "SIGNOFF_CORNER", "SIGNOFF_TEMP") if not environ.get(key)]
        if missing:
            raise BenchError("not run by signoff: " + ", ".join(missing) + " unset")
        self.header = Path(environ["SIGNOFF_HEADER"])
        self.netlist = Path(environ["SIGNOFF_NETLIST"])
        self.folder = Path(environ["SIGNOFF_DIR"])
        for path in (self.header, self.netlist):
            if not path.is_file():
                raise BenchError(f"{path} is missing")
        try:
            self.vdd = float(environ["SIGNOFF_VDD"])
            self.temp = float(environ["SIGNOFF_TEMP"])
        except ValueError as error:
            raise BenchError(f"unreadable corner: {error}") from error
        self.name = environ["SIGNOFF_CORNER"]
        self.seed = environ.get("SIGNOFF_SEED", "")

    def label(self):
        return f"{self.name} {self.vdd:g} V {self.temp:g} C"

    def includes(self):
        """The corner's models, the cells under test and the top-level composition."""
        return "\n".join([
            f".include {self.header}",
            f".include {self.netlist}",
            f".include {ROOT / 'spice' / 'orplex_core.spice'}",
        ])


def logic_source(name, node, level, vdd):
    """A static control bit as a supply-level source (the logic's output in the product)."""
    return f"v{name} {node} 0 {vdd if level else 0}"


def code_sources(prefix, code, bits, vdd):
    lines = []
    for bit in reversed(range(bits)):
        lines.append(logic_source(f"{prefix}{bit}", f"{prefix}{bit}", (code >> bit) & 1, vdd))
    return "\n".join(lines)


def pump_reference_loads():
    """The pump's reference diodes on ibias and iunit, for decks that hold the V2I without the pump."""
    return "\n".join(["xibias ibias ibias 0 0 sg13_lv_nmos w=4u l=2u",
                      "xiunit iunit iunit 0 0 sg13_lv_nmos w=8u l=2u ng=4"])


def phase_loads():
    """The SoC clock load on each phase: 0.5 pF of MIM and its wire."""
    lines = []
    for phase in ("ph0", "ph90", "ph180", "ph270"):
        lines.append(f"xload_{phase} {phase} 0 cap_cmim w=18.26u l=18.26u")
        lines.append(f"xwire_{phase} {phase} 0 cparasitic c=10f")
    return "\n".join(lines)


def run(name, main):
    """Run a bench's main; a failed simulation or measurement exits non-zero with its reason."""
    try:
        main()
    except (BenchError, measure.MeasurementError, spice.SimulationError) as error:
        print(f"{name} bench failed: {error}", file=sys.stderr)
        sys.exit(1)
