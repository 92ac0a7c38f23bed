# ------------------------------------------------------------------------------
# profile.py  where a bench's ngspice time goes
# ------------------------------------------------------------------------------
import re
import shutil
import subprocess
import sys
from pathlib import Path

from orplex.measure import MeasurementError

# ngspice's rusage lines read back, with the name each is kept under
RUSAGE = {
    "Netlist loading time": "load",
    "Total analysis time (seconds)": "analysis",
    "Transient analysis time": "transient",
    "Accepted timepoints": "accepted",
    "Rejected timepoints": "rejected",
}
ANALYSES = re.compile(r"^\s*(run|op|tran|dc|ac)\b", re.IGNORECASE)


def with_rusage(deck):
    """The deck with `rusage all` after the last analysis of its control section."""
    lines = deck.splitlines()
    if ".endc" not in [line.strip().lower() for line in lines]:
        raise MeasurementError("deck has no control section")
    inside, last = False, None
    for index, line in enumerate(lines):
        word = line.strip().lower()
        if word == ".control":
            inside = True
        elif word == ".endc":
            inside = False
        elif inside and ANALYSES.match(line):
            last = index
    if last is None:
        raise MeasurementError("deck runs no analysis in its control section")
    # the analysis' own wrdata lines follow it, so rusage goes before .endc
    end = next(index for index, line in enumerate(lines) if index > last and line.strip().lower() == ".endc")
    return "\n".join(lines[:end] + ["rusage all"] + lines[end:]) + "\n"


def read_rusage(text):
    """{name: value} of the last rusage block in an ngspice log; every name must be there."""
    values = {}
    for line in text.splitlines():
        match = re.fullmatch(r"\s*([A-Za-z() ]+?)\s*=\s*([-+0-9.eE]+)\s*", line)
        if match and match.group(1) in RUSAGE:
            values[RUSAGE[match.group(1)]] = float(match.group(2))
    missing = sorted(set(RUSAGE.values()) - set(values))
    if missing:
        raise MeasurementError(f"rusage lacks {', '.join(missing)}")
    return values


def read_time(text):
    """(user + system CPU, wall) in s from GNU time's '%U %S %e' line, the last of the text."""
    lines = [line for line in text.splitlines() if line.strip()]
    fields = lines[-1].split() if lines else []
    try:
        user, system, wall = (float(field) for field in fields)
    except ValueError as error:
        raise MeasurementError(f"unreadable time line {fields}") from error
    return user + system, wall


def profile_deck(deck, folder):
    """Run one deck again in a scratch folder beside it and return its figures."""
    deck = Path(deck)
    scratch = Path(folder) / deck.parent.name
    if scratch.exists():
        shutil.rmtree(scratch)
    shutil.copytree(deck.parent, scratch, ignore=shutil.ignore_patterns("*.txt", "*.log"))
    (scratch / deck.name).write_text(with_rusage(deck.read_text()))
    result = subprocess.run(["/usr/bin/time", "-f", "%U %S %e", "ngspice", "-b", deck.name], cwd=scratch,
                            capture_output=True, text=True)
    if result.returncode != 0:
        raise MeasurementError(f"{deck}: ngspice exit {result.returncode}")
    figures = read_rusage(result.stdout + result.stderr)
    figures["cpu"], figures["wall"] = read_time(result.stderr)
    figures["operating"] = figures["analysis"] - figures["transient"]
    figures["other"] = figures["cpu"] - figures["load"] - figures["analysis"]
    return figures


def main(arguments):
    if len(arguments) != 2:
        raise SystemExit("usage: python3 -m orplex.profile RUN_FOLDER SCRATCH_FOLDER")
    run, scratch = Path(arguments[0]), Path(arguments[1])
    decks = sorted(run.rglob("*.sp"))
    if not decks:
        raise SystemExit(f"{run}: no decks")
    # load is the netlist and models; other is the process, OSDI and every analysis but the last
    print(f"{'deck':44s} {'cpu s':>7s} {'load':>6s} {'other':>6s} {'op':>6s} {'tran':>7s} {'accepted':>9s}")
    for deck in decks:
        figures = profile_deck(deck, scratch / deck.parent.relative_to(run).parent)
        print(f"{str(deck.relative_to(run)):44s} {figures['cpu']:7.2f} {figures['load']:6.2f} {figures['other']:6.2f} "
              f"{figures['operating']:6.2f} {figures['transient']:7.2f} {figures['accepted']:9.0f}", flush=True)


if __name__ == "__main__":
    main(sys.argv[1:])
