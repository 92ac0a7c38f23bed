# ------------------------------------------------------------------------------
# plots.py  datasheet plots from bench run folders
# ------------------------------------------------------------------------------
import csv
import io
import math
import subprocess
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from PIL import Image  # noqa: E402

SIZE = (6.0, 3.5)
DPI = 80


def read_columns(path):
    path = Path(path)
    if not path.is_file():
        sys.exit(f"plots: {path} is missing; run its bench first")
    with open(path) as handle:
        rows = list(csv.reader(handle))
    header, body = rows[0], rows[1:]
    if not body:
        sys.exit(f"plots: {path} holds no data")
    return header, [[float(value) for value in row] for row in body]


def source_commit():
    """The checked-out commit, marked where tracked files differ from it; empty outside git."""
    root = Path(__file__).resolve().parent.parent
    try:
        commit = subprocess.run(["git", "-C", str(root), "rev-parse", "--short", "HEAD"], capture_output=True,
                                text=True, check=True).stdout.strip()
        changed = subprocess.run(["git", "-C", str(root), "status", "--porcelain", "--untracked-files=no"],
                                 capture_output=True, text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        return ""
    return commit + (" with local changes" if changed else "")


def run_label(folder):
    """The corner line that the loop bench prints last, from its log beside the run's folders."""
    log = Path(folder) / "command.log"
    if not log.is_file():
        sys.exit(f"plots: {log} is missing; run the loop bench first")
    lines = [line for line in log.read_text().splitlines() if line.startswith("corner: ")]
    if not lines:
        sys.exit(f"plots: {log} holds no corner line; the loop bench did not finish")
    return lines[-1][len("corner: "):].split(";")[0]


def lock(folder, output):
    folder = Path(folder)
    label = run_label(folder)
    _, settling = read_columns(folder / "settling" / "settling.csv")
    _, transistor = read_columns(folder / "transistor" / "transistor.csv")
    model_path = folder / "model" / "model.csv"
    model = read_columns(model_path)[1] if model_path.is_file() else None

    figure, (left, right) = plt.subplots(1, 2, figsize=SIZE, gridspec_kw={"width_ratios": [3, 2]})
    left.plot([row[0] * 1e6 for row in settling], [row[1] * 1e12 for row in settling], ".-", ms=2, lw=0.6)
    left.set_xlabel("time (us)")
    left.set_ylabel("fb - ref (ps)")
    left.set_title("Settling run (behavioural oscillator)", fontsize=8)

    start = transistor[0][0]
    right.plot([(row[0] - start) * 1e9 for row in transistor], [row[1] * 1e12 for row in transistor], ".-",
               ms=3, lw=0.8, label="transistors")
    if model:
        right.plot([(row[0] - start) * 1e9 for row in model], [row[1] * 1e12 for row in model], "x--",
                   ms=3, lw=0.6, label="model")
        right.legend(fontsize=6)
    right.set_xlabel("time after the step (ns)")
    right.set_title("Transistor run, 500 ps step", fontsize=8)
    for axis in (left, right):
        axis.axhline(50, color="grey", lw=0.5, ls="--")
        axis.axhline(-50, color="grey", lw=0.5, ls="--")
        axis.grid(True, lw=0.3)
    commit = source_commit()
    figure.suptitle(f"Lock at 600 MHz, {label} (schematic with estimated wire loads)", fontsize=8)
    figure.text(0.01, 0.01, "loop bench" + (f", commit {commit}" if commit else ""), fontsize=6, color="grey")
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    figure.savefig(output, dpi=DPI)


def tuning(folder, output):
    folder = Path(folder)
    runs = sorted(path for path in folder.iterdir() if (path / "tuning.csv").is_file())
    if not runs:
        sys.exit(f"plots: no tuning.csv under {folder}")
    figure, axes = plt.subplots(1, len(runs), sharey=True, figsize=SIZE, squeeze=False)
    for axis, run in zip(axes[0], runs):
        header, rows = read_columns(run / "tuning.csv")
        levels = [float(value) for value in header[1:]]
        for row in rows:
            axis.plot(levels, [value / 1e6 for value in row[1:]], ".-", lw=0.8, label=f"band {int(row[0])}")
        axis.axhspan(400, 600, color="grey", alpha=0.15)
        axis.set_title(run.name.replace("_temp_", " ") + " C", fontsize=9)
        axis.set_xlabel("vctrl (V)")
    axes[0][0].set_ylabel("output frequency (MHz)")
    axes[0][-1].legend(fontsize=6, ncol=2)
    figure.suptitle("Tuning curves, transistors (schematic with estimated wire loads)", fontsize=9)
    figure.tight_layout()
    save_small(figure, output)


def phase_noise(folder, output):
    folder = Path(folder)
    label = run_label(folder)
    header, rows = read_columns(folder / "phase_noise.csv")
    lines = (folder / "command.log").read_text().splitlines()
    figure_line = next((line for line in lines if line.startswith("jitter_ps = ")), None)
    if figure_line is None:
        sys.exit(f"plots: {folder / 'command.log'} holds no jitter_ps line; the noise bench did not finish")
    value, _, note = figure_line[len("jitter_ps = "):].partition("(")
    gain = note.rstrip(")").split(", ")[-2] if ", " in note else ""

    # offsets from 10 kHz to 25 MHz, as L = 10 log10(S_phi / 2)
    frequency = [row[0] for row in rows]
    inside = [index for index, value in enumerate(frequency) if 10e3 <= value <= 25e6]

    def level(column):
        return [10 * math.log10(rows[index][column] / 2) for index in inside]

    offsets = [frequency[index] for index in inside]
    figure, axis = plt.subplots(figsize=SIZE)
    for column, name in enumerate(header[1:-2], start=1):
        axis.semilogx(offsets, level(column), lw=0.7, label=name)
    axis.semilogx(offsets, level(len(header) - 2), color="black", lw=1.6, label="sum, loop closed")
    axis.semilogx(offsets, level(len(header) - 1), color="grey", lw=1.0, ls="--",
                  label="oscillator free-running")
    axis.set_xlabel("offset (Hz)")
    axis.set_ylabel("L (dBc/Hz)")
    axis.grid(True, which="both", lw=0.3)
    axis.legend(fontsize=5, ncol=2)
    commit = source_commit()
    axis.set_title(f"Phase noise at 600 MHz, {label}\n{value.strip()} ps rms from 10 kHz to 25 MHz, {gain}",
                   fontsize=8)
    figure.text(0.01, 0.01, "noise bench, model estimate from .noise and the ISF, reference noiseless"
                + (f", commit {commit}" if commit else ""), fontsize=6, color="grey")
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    save_small(figure, output)


def save_small(figure, output):
    """The figure as a PNG of 64 colours, about a third of matplotlib's own size."""
    buffer = io.BytesIO()
    figure.savefig(buffer, dpi=DPI)
    buffer.seek(0)
    Image.open(buffer).convert("RGB").quantize(64).save(output, optimize=True)


if __name__ == "__main__":
    plots = {"lock": lock, "tuning": tuning, "phase-noise": phase_noise}
    if len(sys.argv) != 4 or sys.argv[1] not in plots:
        sys.exit("usage: plots.py lock|tuning|phase-noise RUN_FOLDER OUTPUT.png")
    plots[sys.argv[1]](sys.argv[2], sys.argv[3])
