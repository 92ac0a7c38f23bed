# Orplex

Orplex is a clock-generator IP for systems on chip in IHP SG13G2 1.2 V CMOS. It is an integer-N charge-pump PLL that multiplies a 50 MHz reference by N = 8 to 12 to 400, 450, 500, 550 or 600 MHz and delivers four quadrature phases. Its oscillator is a four-stage even ring of current-starved inverters kept oscillating by two NMOS-only latches one stage apart, after "An Optimal Design Method for CMOS Even-Stage Ring Oscillators Containing Plural Latches" (SSDM 2009), Sections 2 and 4. Every analog block is hand-written SPICE on the kit's sg13_lv devices, rppd and cap_cmim. This release holds the first transistor loop, run from preset codes. The control logic, the loop model and the ring layout are not built yet.

```
 ref ──► PFD ──up/dn──► CP ──► LF ──vctrl──► V2I ──vbp/vbn──► RING ──n0..n3──► BUF x4 ──► ph0 ph90 ph180 ph270
          ▲              ▲ icp[2:0]            ibias, vmid ◄────┘   ▲ band[2:0]            │ (0.5 pF each)
          └───── fb ◄─── DIV (8 + p[2:0]) ◄──────────────────────────────────────────────┘ (from ph0)
```

## 1. Results

The table below gives each row of the specification that has a bench, with the run that made it. Every figure comes from the schematic with estimated wire loads (no layout is drawn yet). The limits are the specification's.

| Row | Limit | Figure | Run | Source |
|---|---|---|---|---|
| lock_tt: largest phase error, last 20 reference cycles | at most 50 ps | 23.5 ps at tt | loop bench, `make check` sign-off run of 2026-12-21 | schematic |
| lock_corners: the same at tt, ss and ff | at most 50 ps | 23.5 ps tt, 14.2 ps ss, 10.1 ps ff | loop bench, same run | schematic |
| power: supply power locked at 600 MHz, buffers into 0.5 pF included | at most 9 mW (stretch 6) | 4.02 mW at tt | loop bench, same run | schematic |
| range_low: band 0 at VDD/4 | at most 400 MHz | 270 MHz worst (ff, 125 C) | vco bench, same run; fs at -40 C (171 MHz) from `signoff sim signoff/orplex.toml vco --corner fs` | schematic |
| range_high: band 7 at 3VDD/4 | at least 600 MHz | 658 MHz worst (ss, 125 C) | vco bench, same run; fs at -40 C (1037 MHz) from the same separate run | schematic |
| band_overlap: least overlap of adjacent bands | at least 10% | 3.8% at ff and 125 C, not met | vco bench, same run | schematic |
| model_agreement | at most 20% | not measured, the loop model is not built | | |

The loop bench picks its band by the search rule from the corner's measured tuning (band 5 at tt, 7 at ss, 3 at ff), estimates the lock vctrl from the same measurements and starts 20 mV above that estimate with the reference 1 ns early. The loops settled at 0.5747 V (tt), 0.4828 V (ss) and 0.7162 V (ff), so the start lay 25, 37 and 18 mV above the settled value. At tt the 3 us transistor run took 3338 s of CPU (the whole bench 3860 s), and the whole sign-off run took 68 minutes of wall time on 8 cores. Power is 3.57 mW at ss and 4.71 mW at ff. The lock transient (`doc/lock_transient.png`) and the tuning curves at tt (`doc/tuning_curves.png`) were plotted from the same run, and `doc/lock_behavioural.png` from `make behavioural`, which is no part of the IP.

Rows not in the table have no bench yet and stand in `signoff/pending` with their reasons: jitter, the model rows (bandwidth, phase margin, lock window, cold lock), the logic and flow rows, ring start-up and order, quadrature, divider headroom, the latch margins and the reference spur. band_overlap and model_agreement stand there too. range_low and range_high are met at all ten corner and temperature runs, but the fs run at -40 C timed out in the sign-off run (ngspice's operating-point transient, since bounded), so they stay listed until one whole sign-off run measures all ten.

## 2. Using it

`signoff` is a required tool, installed on the project's machines. Only a last line of `SIGNOFF PASS` from `signoff run signoff/orplex.toml` is signed off; `SIGNOFF OPEN` means every failure is on the pending list. ngspice 45 with the kit's OSDI models and the IHP SG13G2 PDK under `PDK_ROOT` (default `/opt/pdk`) are needed too. Python packages are installed into `.venv` by the Makefile.

| Command | What it does |
|---|---|
| `make` | The closed loop at tt on transistors: prints its lock figures and writes `doc/lock_transient.png` |
| `make check` | Measurement tests, then `signoff run signoff/orplex.toml` whole (what CI runs) |
| `make tuning` | The oscillator bench at tt and writes `doc/tuning_curves.png` |
| `make behavioural` | The loop on behavioural stand-ins (not the IP) and `doc/lock_behavioural.png` |

CI runs `bash .ci/run`, which installs what is missing and runs `make check`.

## 3. Repository

| Folder | Contents |
|---|---|
| spice/ | one block a file; orplex_core.spice composes them |
| bench/ | the vco and loop command benches and the behavioural stand-in |
| orplex/ | measurements, band search rule, ngspice runner |
| signoff/ | orplex.toml, the locked limits copy, the pending list |
| tests/ | measurement and bench tests |
| doc/ | datasheet, design review record, design notes, plots |
