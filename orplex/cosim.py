# ------------------------------------------------------------------------------
# cosim.py  control RTL in Icarus, closed around the loop model
# ------------------------------------------------------------------------------
import json
import logging
import math
import os
import re
import shutil
import sys
from collections import namedtuple
from pathlib import Path

from orplex import model

ROOT = Path(__file__).resolve().parents[1]
RTL = ROOT / "rtl"
TB = ROOT / "tb"
TOP = "orplex_ctrl"

LOCK_LIMIT = 30e-6
RESET_CYCLES = 4
FB_WIDTH_PS = 1000
SEARCH_STEP = 40
PAIR_STEP = 76

# register map
CTRL = 0x0
NDIV = 0x1
STATUS = 0x2
BAND = 0x3
TABLE_INDEX = 0x4
TABLE_DATA = 0x5
COUNT = 0x6

# sequencer states as STATUS reports them
STATES = ("OFF", "BIAS", "SEARCH", "ACQUIRE", "LOCKED", "FAIL", "LOST")

# one reference period of a run, frequency being the mean ph0 frequency over it
Sample = namedtuple("Sample", "state lock band lol cal_fail frequency en")


class CosimError(RuntimeError):
    pass


# ==============================================================================
# Runner
# ==============================================================================
def require_tools():
    missing = [tool for tool in ("iverilog", "vvp") if shutil.which(tool) is None]
    if missing:
        raise CosimError("Icarus Verilog is not installed (" + ", ".join(missing) + " not found)")
    try:
        import cocotb_tools.runner  # noqa: F401
    except ImportError as error:
        raise CosimError(f"cocotb is not installed: {error}") from error


def simulate(test_module, folder, settings):
    """Build the RTL and run one cocotb test module on it; returns the result it wrote."""
    require_tools()
    from cocotb_tools.runner import get_runner

    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    result_path = folder / "result.json"
    if result_path.exists():
        result_path.unlink()

    # the simulator's Python finds orplex and the test modules through the caller's path
    for path in (str(TB), str(ROOT)):
        if path not in sys.path:
            sys.path.insert(0, path)

    logging.getLogger("cocotb").setLevel(logging.WARNING)
    runner = get_runner("icarus")
    environment = {"ORPLEX_SETTINGS": json.dumps(settings), "ORPLEX_RESULT": str(result_path),
                   "COCOTB_LOG_LEVEL": "WARNING"}
    try:
        runner.build(sources=[RTL / "orplex_ctrl.sv"], includes=[RTL], hdl_toplevel=TOP,
                     build_dir=folder / "build", timescale=("1ps", "1ps"), log_file=folder / "build.log",
                     always=True)
        runner.test(test_module=test_module, hdl_toplevel=TOP, build_dir=folder / "build",
                    test_dir=folder, extra_env=environment, log_file=folder / "sim.log",
                    results_xml=str(folder / "results.xml"))
    except (RuntimeError, SystemExit) as error:
        raise CosimError(f"{test_module} did not run to its end ({error}); see {folder}") from error
    if not result_path.is_file():
        raise CosimError(f"{test_module} wrote no result; see {folder / 'sim.log'}")
    try:
        return json.loads(result_path.read_text())
    except json.JSONDecodeError as error:
        raise CosimError(f"{result_path}: {error}") from error


def cold_lock(fit_path, n, folder):
    """Seconds from en rising to lock for a cold start at N = n, the RTL from reset at that fit."""
    n = int(n)
    if not 8 <= n <= 15:
        raise CosimError(f"N = {n} lies outside the divider's 8..15")
    fit_path = Path(fit_path).resolve()
    model.Fit.load(fit_path)
    result = simulate("cold_start", folder, {"fit": str(fit_path), "n": n, "limit": LOCK_LIMIT})
    seconds = result.get("lock_seconds")
    if seconds is None:
        raise CosimError(f"no lock within {LOCK_LIMIT * 1e6:.0f} us of en at N = {n} ({fit_path.name}); "
                         f"ended in {result.get('state', 'an unknown state')}")
    return float(seconds)


# ==============================================================================
# Measurements on a run's record
# ==============================================================================
def lock_time(enables, locks, period):
    """Seconds from the first sample with en set to the first with lock set, None if lock never is.

    enables and locks hold one sample a reference period, and lock before en is an error.
    """
    enables, locks = list(enables), list(locks)
    if not enables or len(enables) != len(locks):
        raise CosimError("lock_time needs equal, non-empty records of en and lock")
    if not period > 0:
        raise CosimError(f"reference period {period} is not positive")
    first_en = next((index for index, value in enumerate(enables) if value), None)
    first_lock = next((index for index, value in enumerate(locks) if value), None)
    if first_lock is None:
        return None
    if first_en is None or first_lock < first_en:
        raise CosimError("lock is set before en")
    return (first_lock - first_en) * period


def longest_run(values, wanted=1):
    """Length of the longest run of consecutive samples equal to wanted."""
    best = run = 0
    for value in values:
        run = run + 1 if value == wanted else 0
        best = max(best, run)
    return best


def edges_between(edges, begin, end):
    """Number of edge times in (begin, end]."""
    if end < begin:
        raise CosimError(f"window ends at {end} before it begins at {begin}")
    return sum(1 for time in edges if begin < time <= end)


def excursion(frequencies, target):
    """Lowest and highest frequency as shares of the target, relative to it (-0.1 is 10 % low)."""
    frequencies = list(frequencies)
    if not frequencies or not target > 0:
        raise CosimError("excursion needs frequencies and a positive target")
    shares = [value / target - 1 for value in frequencies]
    return min(shares), max(shares)


def table_values(text):
    """Pump-current table reset values {(band, column): code} from orplex_icp_table.svh."""
    values = {}
    for octal, value in re.findall(r"6'o([0-7]{2}):\s*icp_reset_value\s*=\s*3'd([0-7])\s*;", text):
        key = (int(octal[0]), int(octal[1]))
        if key in values:
            raise CosimError(f"table entry {key} is given twice")
        values[key] = int(value)
    wanted = {(band, column) for band in range(8) for column in range(5)}
    if set(values) != wanted:
        raise CosimError(f"the table include gives {len(set(values) & wanted)} of the 40 entries "
                         f"and {len(set(values) - wanted)} outside them")
    return values


# ==============================================================================
# Inside the simulator
# ==============================================================================
def settings():
    text = os.environ.get("ORPLEX_SETTINGS")
    if not text:
        raise CosimError("ORPLEX_SETTINGS is not set")
    return json.loads(text)


def write_result(result):
    path = os.environ.get("ORPLEX_RESULT")
    if not path:
        raise CosimError("ORPLEX_RESULT is not set")
    Path(path).write_text(json.dumps(result, indent=1) + "\n")


class Harness:
    """The RTL on a reference clock, its outputs driving a model.Loop whose fb edges come back.

    Every reference period the outputs sampled after the rising edge set the loop, which runs to
    the next edge and returns its fb edges, and those are driven onto fb with picosecond timing.
    """

    def __init__(self, dut, fit, n=12):
        from cocotb.simtime import get_sim_time

        self.dut = dut
        self.fit = fit
        self.period = round(1e12 / fit.reference)
        self.origin = math.ceil(get_sim_time("ps") / self.period + 1) * self.period
        self.now = get_sim_time("ps")
        self.loop = model.Loop(fit, n, band=4, code=4, vctrl=0.0, vc1=0.0, hold=True, en=False)
        self.cycle = 0
        self.events = []
        self.request = None
        self.reset_n = 0
        self.rdata = 0
        self.outputs = {}
        self.en_cycle = None
        self.searches = []
        self.pairs = []
        self.chosen = []
        self.history = []
        self.fb_edges = []
        self.frequency = 0.0

    # ---- time ------------------------------------------------------------------
    def seconds(self, cycles):
        return cycles * self.period * 1e-12

    def edge_time(self, cycle):
        return self.origin + cycle * self.period

    async def _advance(self, time):
        from cocotb.triggers import Timer

        if time > self.now:
            await Timer(time - self.now, "ps")
            self.now = time

    async def _apply_until(self, time):
        """Drive every scheduled change up to and including `time`, in time order."""
        while self.events and self.events[0][0] <= time:
            moment = self.events[0][0]
            await self._advance(moment)
            while self.events and self.events[0][0] == moment:
                _, _, name, value = self.events.pop(0)
                getattr(self.dut, name).value = value
        await self._advance(time)

    def _schedule(self, time, name, value, order=0):
        self.events.append((time, order, name, value))
        self.events.sort(key=lambda event: (event[0], event[1]))

    # ---- one reference period --------------------------------------------------
    async def step(self):
        from cocotb.triggers import ReadOnly

        # bus and reset change a quarter period after the last edge
        quarter = self.edge_time(self.cycle) + self.period // 4
        if self.cycle == 0:
            # a picosecond on, since a harness can start in the read-only phase of an earlier one
            for name, value in (("clk_ref", 0), ("fb", 0), ("rst_n", 0), ("we", 0), ("addr", 0),
                                ("wdata", 0)):
                self._schedule(self.now + 1, name, value, order=-1)
        self._schedule(quarter, "rst_n", self.reset_n)
        address, data, write = self.request if self.request else (None, 0, 0)
        if address is not None:
            self._schedule(quarter, "addr", address)
            self._schedule(quarter, "wdata", data)
        self._schedule(quarter, "we", write)
        self.request = None

        # the rising edge, then the outputs it registered
        self.cycle += 1
        edge = self.edge_time(self.cycle)
        self._schedule(edge, "clk_ref", 1, order=1)
        await self._apply_until(edge)
        await ReadOnly()
        dut = self.dut
        outputs = {name: int(getattr(dut, name).value)
                   for name in ("en", "hold", "band", "icp", "p", "lock", "rdata")}
        for name in ("state", "lol", "cal_fail", "timer", "last_count"):
            outputs[name] = int(getattr(dut, name).value)
        self._follow_search(self.outputs, outputs)
        self.outputs = outputs
        self.rdata = outputs["rdata"]
        if outputs["en"] and self.en_cycle is None:
            self.en_cycle = self.cycle

        # the analog side over the coming period
        loop = self.loop
        loop.en = bool(outputs["en"])
        loop.hold = bool(outputs["hold"])
        loop.band = outputs["band"]
        loop.code = outputs["icp"]
        loop.n = 8 + outputs["p"]
        start_phase = loop.phase
        until = self.seconds(self.cycle + 1)
        edges = loop.run(until, [until])
        self.frequency = (loop.phase - start_phase) / self.seconds(1)
        self.history.append(Sample(outputs["state"], outputs["lock"], outputs["band"], outputs["lol"],
                                   outputs["cal_fail"], self.frequency, outputs["en"]))
        for time in edges:
            self.fb_edges.append(time)
            rise = max(self.origin + math.ceil(time * 1e12 - 1e-3), edge + 1)
            self._schedule(rise, "fb", 1)
            self._schedule(rise + FB_WIDTH_PS, "fb", 0)
        self._schedule(edge + self.period // 2, "clk_ref", 0)
        return outputs

    def _follow_search(self, previous, outputs):
        """Record each search's (band, count) pairs, its pair window as (lower band, count), and the
        band it hands to ACQUIRE."""
        search, acquire = STATES.index("SEARCH"), STATES.index("ACQUIRE")
        if not previous:
            return
        if outputs["state"] == search and previous["state"] != search:
            self.searches.append([])
        if previous["state"] == search and previous["timer"] == SEARCH_STEP - 1 and self.searches:
            self.searches[-1].append((previous["band"], outputs["last_count"]))
        if previous["state"] == search and previous["timer"] == PAIR_STEP - 1 and self.searches:
            # the third step's band and the band at the window's end are the pair
            lower = min(previous["band"], self.searches[-1][-1][0])
            self.pairs.append((len(self.searches) - 1, lower, outputs["last_count"]))
        if outputs["state"] == acquire and previous["state"] == search:
            self.chosen.append(outputs["band"])

    # ---- sequences -------------------------------------------------------------
    async def reset(self, cycles=RESET_CYCLES):
        self.reset_n = 0
        for _ in range(cycles):
            await self.step()
        # two more edges pass the reset synchroniser before the registers take a write
        self.reset_n = 1
        for _ in range(3):
            await self.step()

    async def write(self, address, data):
        self.request = (address, data, 1)
        return await self.step()

    async def read(self, address):
        self.request = (address, 0, 0)
        await self.step()
        return self.rdata

    async def run(self, cycles, stop=None):
        """Run up to `cycles` periods; stop early when stop(outputs) is true. Returns the periods run."""
        for index in range(cycles):
            outputs = await self.step()
            if stop is not None and stop(outputs):
                return index + 1
        return cycles

    async def run_to_lock(self, limit):
        """Seconds from en first rising to lock first set, or None when lock is not set within
        `limit` of en."""
        while True:
            outputs = await self.step()
            if outputs["lock"]:
                break
            if self.en_cycle is None and self.cycle > RESET_CYCLES + 8:
                return None
            if self.en_cycle is not None and self.seconds(self.cycle - self.en_cycle) > limit:
                return None
        return lock_time([sample.en for sample in self.history], [sample.lock for sample in self.history],
                         self.seconds(1))

    def state_name(self):
        return STATES[self.outputs["state"]] if self.outputs["state"] < len(STATES) else "unknown"
