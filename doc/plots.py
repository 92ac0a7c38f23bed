# ------------------------------------------------------------------------------
# plots.py  datasheet plots from bench run folders
# ------------------------------------------------------------------------------
import csv
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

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


def lock(folder, output):
    folder = Path(folder)
    _, phase = read_columns(folder / "lock.csv")
    _, control = read_columns(folder / "vctrl.csv")
    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=SIZE)
    top.plot([row[0] * 1e6 for row in control], [row[1] for row in control], lw=0.8)
    top.set_ylabel("vctrl (V)")
    bottom.plot([row[0] * 1e6 for row in phase], [row[1] * 1e12 for row in phase], ".-", ms=2, lw=0.6)
    bottom.axhline(50, color="grey", lw=0.5, ls="--")
    bottom.axhline(-50, color="grey", lw=0.5, ls="--")
    bottom.set_ylim(-400, 1200)
    bottom.set_ylabel("fb - ref (ps)")
    bottom.set_xlabel("time (us)")
    top.set_title("Lock transient at tt, 600 MHz, transistors (schematic)", fontsize=9)
    figure.tight_layout()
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
    figure.savefig(output, dpi=DPI)


if __name__ == "__main__":
    if len(sys.argv) != 4 or sys.argv[1] not in ("lock", "tuning"):
        sys.exit("usage: plots.py lock|tuning RUN_FOLDER OUTPUT.png")
    {"lock": lock, "tuning": tuning}[sys.argv[1]](sys.argv[2], sys.argv[3])
