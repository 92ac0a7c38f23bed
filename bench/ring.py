# ------------------------------------------------------------------------------
# ring.py  ring start-up bench from the held presets
# ------------------------------------------------------------------------------
import os
import re
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from orplex import bench, spice, startup, tuning  # noqa: E402

DECK             = Path(__file__).resolve().parent / "ring.sp"
DIVIDER          = spice.ROOT / "spice" / "orplex_div.spice"

PRESETS          = {"low": 0.0, "high": 1.0, "mid": 0.5}
RAILS            = (0.0, 1.0)
BANDS            = range(tuning.BANDS)

# Band 0's frequency over the ten corner runs of the band sweeps was 52.7 to 132.0 MHz at 0 V
# and 592.8 to 907.3 MHz at VDD, and band 7's up to 1.5 times more. The floor sizes the window
# and the ceiling the step, each with a margin for mismatch. With the 3 um latches band 0 ran down
# to 39.7 MHz at 0 V at ss and -40 C over 30 mismatch samples, under the floor, and such a start
# runs on past its first window when it has too few settled cycles there.
FLOOR_HZ         = {0.0: 45e6, 1.0: 520e6}
CEILING_HZ       = {0.0: 145e6, 1.0: 960e6}
FLOOR_STEP       = 1.04
CEILING_STEP     = 1.07
STEPS_PER_CYCLE  = 30

# The first window holds the row's 20 ns and three and a half periods of the floor. Only a start
# with too few cycles after its bias settled goes on past it, to the end its own period asks for.
ALLOWANCE        = 20e-9
LONGEST          = 4

# A start is judged at halts inside the first window and ends at the first halt where it is good.
# A start with too few settled cycles halts next where its period says they are in, any other
# every few periods of the ceiling.
FIRST_HALT       = 5
HALT_PERIODS     = 4

# A good verdict before the first window's end stands only where every judged level clears the
# 10% and 90% lines by more than 1.5% of VDD, and a start nearer a line is judged at the first
# window's end. At sf and -40 C the halts and 30 steps a cycle each moved the ring's levels at
# vctrl = VDD by up to 0.7% of VDD, against 0.08% and 0.25% at tt.
CLEARANCE        = 0.015

WAVES            = " ".join(f"v({name})" for name in startup.COLUMNS)

# the ring_start row's limit, for the sample distribution
ROW_NS           = 20

# restricts the sweep to band 0 at 0 V for the make target's mismatch runs
SLOWEST_VARIABLE = "ORPLEX_RING_SLOWEST"


# ==============================================================================
# Deck
# ==============================================================================
def deck(corner, settings):
    """ring.sp with its .param lines set and the corner's include lines after its title."""
    title, body = DECK.read_text().split("\n", 1)
    body = spice.set_params(body, settings)
    includes = "\n".join([corner.includes(), f".include {DIVIDER}"])
    return "\n".join([title, includes, body])


def window(band, share):
    """(first window, maximum step, ceiling period) of one start."""
    floor = FLOOR_HZ[share] * FLOOR_STEP ** band
    ceiling = CEILING_HZ[share] * CEILING_STEP ** band
    return ALLOWANCE + (startup.JUDGED_CYCLES + 0.5) / floor, 1 / (STEPS_PER_CYCLE * ceiling), 1 / ceiling


# ==============================================================================
# ngspice in pipe mode
# ==============================================================================
class Session:
    """One ngspice process on one deck, run on to each halt and judged there."""

    def __init__(self, folder, text):
        self.folder = Path(folder)
        self.folder.mkdir(parents=True, exist_ok=True)
        (self.folder / ".spiceinit").write_text(spice.spiceinit())
        (self.folder / "ring.sp").write_text(text)
        self.log = self.folder / "ring.log"
        self.output = []
        self.marks = 0
        self.started = False
        self.process = subprocess.Popen(["ngspice", "-p", "ring.sp"], cwd=self.folder, text=True,
                                        stdin=subprocess.PIPE, stdout=subprocess.PIPE,
                                        stderr=subprocess.STDOUT)

    def command(self, *lines):
        """Send lines and read ngspice's answer up to an echoed mark; any error raises."""
        self.marks += 1
        mark = f"@@ring_mark_{self.marks}"
        answer = []
        try:
            self.process.stdin.write("\n".join(lines + (f"echo {mark}",)) + "\n")
            self.process.stdin.flush()
            for line in self.process.stdout:
                if line.strip() == mark:
                    break
                answer.append(line)
            else:
                raise spice.SimulationError(f"{self.folder}: ngspice ended during {lines[0]!r} "
                                            f"(exit {self.process.wait()})")
        except BrokenPipeError as error:
            raise spice.SimulationError(f"{self.folder}: ngspice ended before {lines[0]!r}") from error
        finally:
            self.output += answer
            self.log.write_text("".join(self.output))
        faults = [line for line in answer
                  if (re.search(r"\berror\b", line, re.IGNORECASE) and "no error" not in line.lower())
                  or "aborted" in line.lower()]
        if faults:
            raise spice.SimulationError(f"{self.folder}: {faults[0].strip()} (log {self.log})")
        return "".join(answer)

    def run_to(self, halt):
        """Waveforms from the release to the first accepted point past halt."""
        # ngspice reports a halt with its last message, which after gmin stepping reads "Too many
        # iterations without convergence"; only an error or an aborted run stops the bench.
        self.command("delete all", f"stop when time > {halt:.12e}", "resume" if self.started else "run",
                     f"wrdata ring.txt {WAVES}")
        self.started = True
        if not self.output or "Initial Transient Solution" not in "".join(self.output):
            raise spice.SimulationError(f"{self.folder}: no transient run (log {self.log})")
        tuning.refuse_fallback(self.log)
        return startup.read_waveforms(self.folder / "ring.txt")

    def close(self):
        """Quit with ngspice's resource figures at the end of the log."""
        if self.process.poll() is None:
            try:
                rest, _ = self.process.communicate("rusage all\nquit\n")
                self.output.append(rest)
                self.log.write_text("".join(self.output))
            except BrokenPipeError:
                self.process.wait()
        else:
            self.process.wait()

    def __enter__(self):
        return self

    def __exit__(self, *exception):
        self.close()


def start(corner, folder, band, share, preset):
    """One start, halted and judged until clearly good, to the first window, then on once if short."""
    first, step, period = window(band, share)
    first = float(f"{first:.6g}")
    longest = LONGEST * first
    settings = dict(band=band, vctrl=share * corner.vdd, preset=PRESETS[preset], tstop=longest, tmax=step,
                    window=first)
    with Session(folder, deck(corner, settings)) as ngspice:
        halt = min(FIRST_HALT * period, first)
        while True:
            time, waves = ngspice.run_to(halt)

            # The first window ends on the deck's time point at its end, as a run to it would, and
            # ngspice halts one point later.
            if halt == first:
                kept = time <= first * (1 + 1e-9)
                time, waves = time[kept], {name: values[kept] for name, values in waves.items()}
            result = startup.judge(time, waves, corner.vdd)
            if halt >= first or (result.good and startup.clears(result, corner.vdd, CLEARANCE)):
                break
            if result.good:
                halt = first
            elif result.verdict == startup.SHORT:
                halt = min(max(result.needed_stop - result.period, result.stop + period), first)
            else:
                halt = min(result.stop + HALT_PERIODS * period, first)
        if result.verdict == startup.SHORT and result.needed_stop > result.stop:
            result = startup.judge(*ngspice.run_to(min(result.needed_stop, longest)), corner.vdd)
    return startup.final(result)


# ==============================================================================
# Log
# ==============================================================================
def nanoseconds(value):
    return "-" if value is None else f"{value * 1e9:.2f} ns"


def log_line(preset, band, level, result):
    frequency = "-" if result.period is None else f"{1e-6 / result.period:.1f} MHz"
    ring_low, ring_high = result.ring_levels
    phase_low, phase_high = result.phase_levels
    return (f"{preset:<4} band {band} vctrl {level:.2f} V: start {nanoseconds(result.startup)}, "
            f"bias settled {nanoseconds(result.settle)}, ring {ring_low:.3f} to {ring_high:.3f} V, "
            f"phases {phase_low:.3f} to {phase_high:.3f} V, {frequency}, run {nanoseconds(result.stop)}, "
            f"{result.verdict}" + (held(result) if result.verdict == startup.STALL else ""))


def held(result):
    return " at " + ", ".join(f"{name} {value:.3f}" for name, value in result.held.items()) + " V"


def main():
    begin = os.times()
    corner = bench.Corner()
    bands, rails = (BANDS, RAILS) if os.environ.get(SLOWEST_VARIABLE) != "1" else ((0,), (0.0,))

    cases = [(preset, band, share) for share in rails for band in bands for preset in PRESETS]
    jobs = [(start, corner, corner.folder / f"{preset}_b{band}_v{share:g}", band, share, preset)
            for preset, band, share in cases]
    results = bench.run_jobs(jobs)

    for (preset, band, share), result in zip(cases, results):
        print(log_line(preset, band, share * corner.vdd, result))
    worst, errors = startup.worst(results)
    print(f"startup_ns = {worst * 1e9:.3f}")
    print(f"order_errors = {errors}")
    good = startup.longest_good(results)
    if good is None:
        print("no good start, so no good_startup_ns")
    else:
        print(f"good_startup_ns = {good * 1e9:.3f}")
    high, low = startup.swing_shares(results, corner.vdd)
    print(f"high_min_pct = {high:.2f}")
    print(f"low_max_pct = {low:.2f}")

    used = os.times()
    cpu = sum(getattr(used, key) - getattr(begin, key)
              for key in ("user", "system", "children_user", "children_system"))
    print(f"corner: {corner.label()}, seed {corner.seed or 'none'}; schematic with estimated wire loads; "
          f"{len(cases)} starts, one ngspice run each, {sum(result.points for result in results)} "
          f"accepted time points, {cpu:.0f} s of CPU")


# ==============================================================================
# Distribution over mismatch samples
# ==============================================================================
def distribution(folder, samples):
    values, errors = startup.sample_figures(folder, samples)
    worst, median = startup.spread(values)
    print(f"{len(values)} samples: worst {worst:.2f} ns, median {median:.2f} ns, "
          f"{sum(value > ROW_NS for value in values)} over {ROW_NS:g} ns, {errors} order errors")

    # by preset, a failed start counted with its run's length
    for preset, (values, failed) in startup.preset_figures(folder, tuple(PRESETS)).items():
        worst, median = startup.spread(values)
        print(f"{preset:<4} {len(values)} starts: least {min(values):.2f} ns, median {median:.2f} ns, "
              f"worst {worst:.2f} ns, {sum(value > ROW_NS for value in values)} over {ROW_NS:g} ns, "
              f"{failed} order errors")


if __name__ == "__main__":
    if sys.argv[1:2] == ["distribution"]:
        if len(sys.argv) != 4:
            sys.exit("usage: bench/ring.py distribution FOLDER SAMPLES")
        bench.run("ring", lambda: distribution(sys.argv[2], int(sys.argv[3])))
    else:
        bench.run("ring", main)
