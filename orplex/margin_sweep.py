# ------------------------------------------------------------------------------
# margin_sweep.py  latch margins against width and placement
# ------------------------------------------------------------------------------
import re
import sys
import time
from pathlib import Path

from orplex import bench, margins, spice

WIDTHS_UM = (0.5, 1.0, 2.0, 3.0, 4.0, 6.0)
TEMPS = (-40, 27, 125)
BANDS = tuple(range(8))
STEPS = 20
LATCH_DEVICES = ("XL0", "XL2", "XT02", "XRT02", "XL1", "XL3", "XT13", "XRT13")

NMOS_A = """\
XL0   n0 n2 t02 vss        sg13_lv_nmos w={width}u l=0.13u      ; swept latch width
XL2   n2 n0 t02 vss        sg13_lv_nmos w={width}u l=0.13u      ; pair of XL0
XT02  t02 vbn st02 vss     sg13_lv_nmos w=36u l=1u ng=9   ; tail 9x the sum, 1.5x the PMOS source
XRT02 st02 vss vss         rppd         w=4.5u l=2u b=0   ; degeneration, scaled with XT
"""
NMOS_B = """\
XL1   n1 n3 t13 vss        sg13_lv_nmos w={width}u l=0.13u      ; swept latch width
XL3   n3 n1 t13 vss        sg13_lv_nmos w={width}u l=0.13u      ; pair of XL1
XT13  t13 vbn st13 vss     sg13_lv_nmos w=36u l=1u ng=9   ; tail 9x the sum, 1.5x the PMOS source
XRT13 st13 vss vss         rppd         w=4.5u l=2u b=0   ; degeneration, scaled with XT
"""
PMOS_A = """\
XLP0  n0 n2 p02 vdd        sg13_lv_pmos w={pwidth}u l=0.13u     ; twice the NMOS width for hole mobility
XLP2  n2 n0 p02 vdd        sg13_lv_pmos w={pwidth}u l=0.13u     ; pair of XLP0
XTP02 p02 vbp sp02 vdd     sg13_lv_pmos w=54u l=1u ng=9   ; tail 1.5x the PMOS source, as the NMOS tail
XRTP02 vdd sp02 vss        rppd         w=54u l=2u b=0    ; degeneration, scaled with XPS and XRP
"""
PMOS_B = """\
XLP1  n1 n3 p13 vdd        sg13_lv_pmos w={pwidth}u l=0.13u     ; twice the NMOS width for hole mobility
XLP3  n3 n1 p13 vdd        sg13_lv_pmos w={pwidth}u l=0.13u     ; pair of XLP1
XTP13 p13 vbp sp13 vdd     sg13_lv_pmos w=54u l=1u ng=9   ; tail 1.5x the PMOS source, as the NMOS tail
XRTP13 vdd sp13 vss        rppd         w=54u l=2u b=0    ; degeneration, scaled with XPS and XRP
"""

# the paper's Fig. 7 placements, with the margins each one needs
PLACEMENTS = (
    ("NMOS on both pairs", NMOS_A + NMOS_B, "WSNM, RSNM_H of both"),
    ("PMOS on both pairs", PMOS_A + PMOS_B, "WSNM, RSNM_L of both"),
    ("NMOS on (n0, n2), PMOS on (n1, n3)", NMOS_A + PMOS_B, "none leaves the stuck states"),
    ("NMOS and PMOS on (n0, n2)", NMOS_A + PMOS_A, "WSNM, RSNM_H and RSNM_L of A"),
)


# ==============================================================================
# Ring copies and runs
# ==============================================================================
def ring_copy(latches, ring=None):
    """The ring's text with its latch devices replaced by `latches`, for a run's own copy."""
    text = Path(ring or spice.ROOT / "spice" / "orplex_ring.spice").read_text()
    lines = text.splitlines(keepends=True)
    found = [index for index, line in enumerate(lines) if line.split()[:1] and line.split()[0] in LATCH_DEVICES]
    if len(found) != len(LATCH_DEVICES):
        raise spice.SimulationError(f"the ring holds {len(found)} of the {len(LATCH_DEVICES)} latch devices")
    first = found[0]
    kept = [line for index, line in enumerate(lines) if index not in found]
    return "".join(kept[:first]) + latches + "".join(kept[first:])


def run_copy(folder, ring_text, temp, vctrl, bands):
    """Margins of one ring copy at tt, one temperature and one vctrl."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    vdd = spice.CORNERS["tt"]["vdd"]
    (folder / "header.spice").write_text(spice.corner_header("tt", temp=temp))
    v2i = (spice.ROOT / "spice" / "orplex_v2i.spice").read_text()
    (folder / "cells.spice").write_text(v2i + "\n" + ring_text)
    includes = f".include {folder / 'header.spice'}\n.include {folder / 'cells.spice'}"
    settings = {"vctrl": vctrl, "first_band": bands[0], "last_band": bands[-1], "span": vdd,
                "step": vdd / STEPS}
    table, agreement = margins.run_deck(includes, settings, folder, vdd, bands)
    return table, agreement


def summary(table, bands):
    """Least margins of each kind over the bands, and the two combined figures."""
    least = {}
    for latch in margins.LATCHES:
        for key in ("rsnm_h", "rsnm_l", "wsnm_low", "wsnm_high"):
            least[(latch, key)] = min(table[band][latch][key] for band in bands)
    rsnm = min(margins.placement_read(table[band]["A"], table[band]["B"]) for band in bands)
    wsnm = min(margins.least_write(table[band]["A"], table[band]["B"]) for band in bands)
    return least, rsnm, wsnm


def millivolts(value):
    return f"{1e3 * value:.0f}"


def rst_table(header, rows):
    widths = [max(len(str(cell)) for cell in column) for column in zip(header, *rows)]
    rule = "  ".join("=" * width for width in widths)
    lines = [rule, "  ".join(str(cell).ljust(width) for cell, width in zip(header, widths)).rstrip(), rule]
    lines += ["  ".join(str(cell).ljust(width) for cell, width in zip(row, widths)).rstrip() for row in rows]
    return "\n".join(lines + [rule])


# ==============================================================================
# Sweep
# ==============================================================================
def main(folder):
    folder = Path(folder).resolve()
    vdd = spice.CORNERS["tt"]["vdd"]
    rails = ((0.0, "0"), (vdd, "vdd"))
    started = time.time()
    product = (spice.ROOT / "spice" / "orplex_ring.spice").read_text()
    sections = []

    # width
    jobs, keys = [], []
    for width in WIDTHS_UM:
        ring = ring_copy(NMOS_A.format(width=width) + NMOS_B.format(width=width))
        for temp in TEMPS:
            for level, label in rails:
                keys.append((width, temp, level))
                jobs.append((run_copy, folder / f"width_{width:g}_t{temp}_{label}", ring, temp, level, BANDS[:1]))
    results = bench.run_jobs(jobs)
    rows = []
    for (width, temp, level), (table, _agreement) in zip(keys, results):
        least, rsnm, wsnm = summary(table, BANDS[:1])
        rows.append([f"{width:g}", f"{temp}", f"{level:.2f}", millivolts(least[("A", "rsnm_h")]),
                     millivolts(least[("A", "rsnm_l")]), millivolts(min(least[("A", "wsnm_low")],
                                                                         least[("A", "wsnm_high")])),
                     millivolts(rsnm), millivolts(wsnm)])
    sections.append(("Latch NMOS width at tt and 1.2 V, band 0 (XL0 to XL3, 0.13 um long; tails as drawn)",
                     ["W (um)", "Temp. (C)", "vctrl (V)", "RSNM_H A", "RSNM_L A", "WSNM A", "rsnm", "wsnm"], rows))

    # drawn sizing at every band and both rails
    jobs, keys = [], []
    for temp in TEMPS:
        for level, label in rails:
            keys.append((temp, level))
            jobs.append((run_copy, folder / f"drawn_t{temp}_{label}", product, temp, level, BANDS))
    results = bench.run_jobs(jobs)
    rows = []
    for (temp, level), (table, _agreement) in zip(keys, results):
        for band in BANDS:
            latches = table[band]
            rows.append([f"{temp}", f"{level:.2f}", f"{band}",
                         millivolts(min(latches["A"]["rsnm_h"], latches["B"]["rsnm_h"])),
                         millivolts(margins.placement_read(latches["A"], latches["B"])),
                         millivolts(margins.least_write(latches["A"], latches["B"]))])
    sections.append(("Drawn ring (latch NMOS 2 um) at tt and 1.2 V, every band and both rails",
                     ["Temp. (C)", "vctrl (V)", "Band", "RSNM_H", "rsnm", "wsnm"], rows))

    # placements
    jobs, keys = [], []
    for name, latches, needs in PLACEMENTS:
        ring = ring_copy(latches.format(width=2, pwidth=4))
        for level, label in rails:
            keys.append((name, needs, level))
            slug = re.sub(r"[^a-z0-9]+", "_", name.lower()).strip("_")
            jobs.append((run_copy, folder / f"placement_{slug}_{label}", ring, 27, level, BANDS[:1]))
    results = bench.run_jobs(jobs)
    rows = []
    for (name, needs, level), (table, _agreement) in zip(keys, results):
        least, rsnm, wsnm = summary(table, BANDS[:1])
        rows.append([name, f"{level:.2f}", needs, millivolts(least[("A", "rsnm_h")]),
                     millivolts(least[("A", "rsnm_l")]), millivolts(least[("B", "rsnm_h")]),
                     millivolts(least[("B", "rsnm_l")]), millivolts(wsnm), millivolts(rsnm)])
    sections.append(("Latch placements at tt, 27 C and 1.2 V, band 0 (NMOS latches 2 um, PMOS latches 4 um)",
                     ["Placement", "vctrl (V)", "Needs", "RSNM_H A", "RSNM_L A", "RSNM_H B", "RSNM_L B",
                      "wsnm", "rsnm"], rows))

    text = []
    for title, header, rows in sections:
        text += [title + " (mV):", "", rst_table(header, rows), ""]
    text.append(f"Development runs of bench/margins.sp through orplex.spice corner headers at tt; "
                f"schematic with estimated wire loads; {time.time() - started:.0f} s wall.")
    output = "\n".join(text) + "\n"
    (folder / "table.rst").write_text(output)
    print(output)


if __name__ == "__main__":
    try:
        main(sys.argv[1] if len(sys.argv) > 1 else spice.ROOT / "build" / "margins-sweep")
    except (margins.MeasurementError, spice.SimulationError) as error:
        print(f"margin sweep failed: {error}", file=sys.stderr)
        sys.exit(1)
