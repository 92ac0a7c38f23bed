# Orplex

Orplex is a clock-generator IP for systems on chip in IHP SG13G2 1.2 V CMOS. It is an integer-N charge-pump PLL that multiplies a 50 MHz reference by N = 8 to 12 to 400, 450, 500, 550 or 600 MHz and delivers four quadrature phases. Its oscillator is a four-stage even ring of current-starved inverters kept oscillating by two NMOS-only latches one stage apart, after "An Optimal Design Method for CMOS Even-Stage Ring Oscillators Containing Plural Latches" (SSDM 2009), Sections 2 and 4. Every analog block is hand-written SPICE on the kit's sg13_lv devices, rppd and cap_cmim. The control logic (rtl/orplex_ctrl.sv) biases the loop, searches the band, sets the pump current from a table generated from the loop model, acquires and watches the lock, with no software. The ring is drawn (`layout/orplex_ring.py`, `doc/ring_layout.png`) and passes DRC and LVS in `signoff/ring.toml`, but the rows still run on its schematic, and the logic's OpenROAD flow is not built yet.

```
 ref ──► PFD ──up/dn──► CP ──► LF ──vctrl──► V2I ──vbp/vbn──► RING ──n0..n3──► BUF x4 ──► ph0 ph90 ph180 ph270
          ▲              ▲ icp[2:0]         ibias, iunit, vmid ◄┘   ▲ band[2:0]            │ (0.5 pF each)
          └───── fb ◄─── DIV (8 + p[2:0]) ◄──────────────────────────────────────────────┘ (from ph0)
 orplex_ctrl (clk_ref): en, hold, band, icp, p ──► analog core        fb ──► orplex_ctrl
```

## 1. Results

The table below gives every row of the specification that has a bench, with its figure. Every figure comes from the last whole CI run, `bash .ci/run` in a fresh clone of commit 2d07d78 on 2026-12-24 (section 2), unless the line names another run. The working-tree sign-off run on commit ab3fba3, which differs from it in documents only, gave the same figures. Loop figures come from the schematic with estimated wire loads (the settling run's oscillator and divider are behavioural, fitted at the corner), the model rows from the loop model fitted to the schematics at each corner and temperature, and the rest from the schematic. The limits are the specification's.

| Row | Limit | Figure | Bench | Source |
|---|---|---|---|---|
| lock_tt: largest phase error, last 20 cycles of the settling run | at most 50 ps | 1.46 ps at tt | loop | schematic, behavioural oscillator and divider |
| lock_corners: the same at tt, ss, ff | at most 50 ps | tt 1.46, ss 3.90, ff 6.24 ps | loop | as above |
| lock_cycles: transistor-run reference cycles | at least 10 | 25 at tt, ss and ff | loop | schematic |
| lock_count: fb intervals not holding N cycles | 0 | 0 at tt, ss and ff | loop | schematic |
| lock_sign: cycles over 20 ps with a wrong-sign charge | 0 | 0 at tt, ss and ff, over 9 late and 15 early cycles at tt, 11 and 12 at ss, 6 and 13 at ff | loop | schematic |
| model_agreement: model against transistors on a 500 ps step | at most 20% | tt 3.12, ss 2.58, ff 4.10% | loop | model and schematic |
| power: supply power at 600 MHz, buffers into 0.5 pF | at most 9 mW (stretch 6) | 4.977 mW at tt (ss 4.324, ff 5.634 mW) | loop | schematic |
| bw_low: least crossover, every pair locking inside the window | at least 1 MHz | not met: 0.960 MHz at ss and 125 C (band 7, N = 10) | model, 33 to 40 pairs a run | model |
| bw_high: greatest crossover, the same pairs | at most 3 MHz | not met: 3.301 MHz at ff and -40 C (band 6, N = 11) | model | model |
| phase_margin: least margin, the same pairs | at least 45 deg | not met: 44.47 deg at ff and -40 C (band 6, N = 11) | model | model |
| lock_window: least distance of the lock from the window's ends, picked pairs | at least 50 mV | 148.4 mV at sf and 125 C | model | model |
| cold_lock: enable to lock, worst N | at most 15 us | 11.50 us at fs and -40 C (10.92 to 11.50 us over the ten runs) | model with the RTL under cocotb | model |
| logic_bench, logic_cases, logic_reset | 0 failures, 12 cases, 0 unknown outputs | 0 failures, 49 cases, 0 unknown outputs | logic | RTL and model |
| range_low: band 0 at VDD/4 | at most 400 MHz | 303.96 MHz at sf and 125 C | vco | schematic |
| range_high: band 7 at 3VDD/4 | at least 600 MHz | 782.98 MHz at ss and 125 C on the schematic; fails on the extracted ring at ss and 125 C, where band 7 reaches 600 MHz only near 0.866 V, above the window's top (598.5 MHz at 0.866 V, quad bench on the extracted ring, commit 24c366a, design notes 11.3 and 11.5) | vco | schematic |
| band_overlap: least overlap of adjacent bands | at least 10% | 88.86% at fs and 125 C | vco | schematic |
| divider_headroom | at least 10% | 25.15% at sf and -40 C | div | schematic |
| ref_spur | at most -30 dBc | -58.04 dBc at ff and -40 C (-89.31 to -58.04 dBc over the ten runs) | pump | schematic |
| ring_start: start-up, full swing in correct order, every preset, band and rail | at most 20 ns | not met: at 25 of 30 runs the starts at vctrl = VDD end at a partial swing (ring nodes' high level down to 77.58% of VDD, ff and 125 C), at ss and -40 C, where every start is good, the worst took 20.295 ns (sample 1), and at sf and -40 C the good starts took up to 23.801 ns (sample 1, `signoff sim` of the ring bench at sf and -40 C on commit a83fc65, which holds the stricter early verdict of design notes 2.92), with the high level at VDD within 0.7% of VDD of the 90% line; good_startup_ns, the longest good start, is 5.378 to 23.801 ns | ring (30 runs) | schematic |
| ring_order: starts ending wrong, stalled or short of full swing | 0 | not met: 24 a run at 24 runs, 4 at sf, -40 C, sample 2 (three partial swings at 1.024 V and one unsettled start, 0 at 50 steps a cycle), and 0 at ss, -40 C and at sf, -40 C, samples 1 and 3 | ring | schematic |
| quadrature: largest departure of a phase spacing from 90 deg, 600 MHz | at most 5 deg | not met under mismatch: 4.179 deg at ss (sample 7); pooled sigma of a spacing 1.426 to 1.780 deg over the corners | quad (50 runs) | schematic |
| jitter: integrated jitter 10 kHz to 25 MHz at 600 MHz | at most 15 ps (stretch 12) | not met: 18.90 ps at tt with the on-time gain (13.69 ps with the gain near lock), 85% of the variance from the bias path; free-running phase noise -87.07 dBc/Hz at 1 MHz | noise, `signoff sim` at tt on commit ed77da1 | model estimate from .noise and the ISF of the schematic, reference noiseless |
| write_margin: least write margin | at least 50 mV | 706.1 mV at fs and -40 C | margins | schematic |
| read_margin: least read margin the placement needs | at least 50 mV | 62 mV at sf and -40 C | margins | schematic |

Six binding rows are not met and stand on the pending list (`signoff/pending`) with their recorded attempts. The crossover and phase-margin rows are now judged over every band and N whose lock point lies inside the window at the run (design review R22), 33 to 40 pairs a run against the 5 that the search picks. 12 of the 40 pairs are held by no pump code, because a pair's crossover spans 2.2 to 2.85 over the corner runs while the low codes lie a factor of 1.5 apart (design notes 9.31). The ring's start-up rows are not met because the ring nodes stop short of 90% of VDD at vctrl = VDD (review R19), and the slow start from the balanced state (R21) reached 26.15 ns at ss and 20.27 ns at sf, both at -40 C, over 30 samples of `make ring-slowest` (design notes 2.88). The planted faults search_sign and latch_polarity are caught. The filter fault still takes the least phase margin to 37.40 deg, but signoff cannot count it while phase_margin fails without it, so it is on the pending list too. The loop gain is set by ratios (architecture section 2), with a = d ln f / d ln I of 0.642 or more at the lock point of every band that the search picks and a least band span of 1.693 over the window (vco bench).

The quadrature row is not met under mismatch. The pooled sigma of a spacing is 1.426 to 1.780 deg against the plan's 1.2 deg, so some parts miss 5 deg, and samples beyond the ten fail at sf and fs (design notes 11.6). Three sizings of the buffers' input stage reached 1.265 deg at ss at best and left the phases high for about 70% of the period, so the first buffers were kept (design notes 4.5 to 4.8). With them the phases are high for about 54% of the period.

The jitter row is not met: the estimate gives 18.90 ps at tt, and the V2I's bias path gives 85% of its variance, led by the thermal noise of the transconductor's copies and of the floor chain (design notes 10.13 and 10.25). Of three recorded attempts on the V2I, a floor filter of 200 kOhm was kept (19.72 to 18.90 ps); a slower filter delayed the bias start past 4 us, and degeneration or larger mirrors took the V2I's local loop out of its limits at the hot corners, so the V2I's architecture must change (design notes 10.19 to 10.23). The figure is an estimate from .noise and the ring's impulse sensitivity function, with the reference taken as noiseless, because ngspice has no periodic noise analysis and its devices are silent in a transient. `doc/phase_noise.png` comes from the same run. The rows on the pending list without a bench are the flow's route, setup and hold. The crossings of design notes 9.22 were run on the 2 um ring and were not run again. The whole transistor settling run (`make loop-transistor`) was last run on commit 6d91b8a, before the threshold-free V2I, and not on the present design.

`doc/lock_transient.png` comes from `make loop` on commit 42a0c5f (tt, band 3, code 2, the present circuits and table code for that pair) and `doc/tuning_curves.png` from `make tuning` on commit a1a9e09 (vco bench at tt with the rails), both schematic with estimated wire loads. `doc/lock_behavioural.png` shows the behavioural stand-in of `make behavioural`, which is no part of the IP.

## 2. CI time

The last whole CI run, `bash .ci/run` in a fresh clone of commit 3e07664 with an empty HOME on 8 cores, timed by `/usr/bin/time`, took 1 h 1 min 59 s of wall time and 419 CPU minutes (24871 s user, 245 s system), and ended in SIGNOFF OPEN for both configurations with 651 tests passed. The main rows took 45 min 34 s and the three planted faults 14 min 40 s. That commit differs from this one in documents only. Each bench's share, from the CPU time that it prints for its simulator runs, is listed below against the architecture's line. The results table of section 1 comes from the run on commit 2d07d78, and the run on 3e07664 moved no met row out of its limit.

| Bench | Runs | CPU minutes | Line |
|---|---|---|---|
| ring | 30 | 141.7 | 100 |
| model | 10 | 60.2 | 50 with its fault |
| model, filter_resistor_half fault | 10 | 51.5 | |
| loop | 3 | 49.9 | 45 |
| quad | 50 | 30.5 | 30 |
| pump | 10 | 21.8 | 45 for the three |
| div | 10 | 17.9 | |
| vco | 10 | 12.8 | |
| noise | 1 | 10.9 | 40 with the flow and the drawn ring |
| drawn ring (signoff/ring.toml, quad) | 3 | 2.6 | |
| margins | 10 | 7.3 | 15 with its fault |
| margins, latch_polarity fault | 10 | 6.5 | |
| logic, search_sign fault | 1 | 1.4 | |
| logic | 1 | 1.4 | |

The run misses the 45-minute target by 17 minutes. The code of every bench is that of the runs on commit bee9966 (50 min 29 s, 339 CPU minutes) and e92bc47 (1 h 14 min 9 s, 500 CPU minutes), so the same work took from 339 to 500 CPU minutes on this kind of machine. Against their lines the ring bench misses by 41.7 CPU minutes, the model bench with its fault by 61.7, vco, div and pump together by 7.5, the loop by 4.9 and quad by 0.5 (pending, ci_cpu). Margins with its fault (13.8 of 15), the noise bench and the drawn ring (13.5 of 40) meet theirs. During the ring bench 16 ngspice processes were seen running at once on the 8 cores. Each bench was profiled at tt before it was cut, and the profiles are in design notes 2.85, 2.89, 7.21, 9.24, 9.32, 10.18 and 10.25.

## 3. Using it

`signoff` is a required tool, installed on the project's machines. Only a last line of `SIGNOFF PASS` from `signoff run signoff/orplex.toml`, and from `signoff run signoff/ring.toml` for the drawn ring, is signed off; `SIGNOFF OPEN` means every failure is on the pending list. ngspice 45 with the kit's OSDI models, the IHP SG13G2 PDK under `PDK_ROOT` (default `/opt/pdk`) and Icarus Verilog (`iverilog`, `vvp`) are needed too. Python packages, cocotb among them, are installed into `.venv` by the Makefile.

| Command | What it does |
|---|---|
| `make` | The loop bench at tt (block fits with the band search, settling run, transistor run, model), each step printed with its CPU time as it ends, then `doc/lock_transient.png`; about 12 minutes of CPU |
| `make check` | Measurement tests, then the ring's drawing, `signoff run signoff/ring.toml` and `signoff run signoff/orplex.toml` whole (what CI runs) |
| `make test` | The measurement, model and logic-runner tests alone |
| `make tuning` | The vco bench at tt with the rails added and the V2I's pole, then `doc/tuning_curves.png` |
| `make loop-transistor` | The whole 3 us settling run at tt with every block transistors (about an hour of CPU); `STOP=...` shortens it |
| `make behavioural` | The loop on behavioural stand-ins (not the IP) and `doc/lock_behavioural.png` |
| `make phase-noise` | The noise bench at tt (the ring's impulse sensitivity and .noise, the bias path's, pump's, filter's and PFD's noise, shaped by the model's loop), then `doc/phase_noise.png`; about 9 minutes of CPU |
| `make ring-layout` | Draws the ring with the kit's PCells (`layout/orplex_ring.py`) into `build/ring/` with the schematic that LVS compares; `make ring-png` redraws `doc/ring_layout.png` |
| `make ring-slowest` | The ring bench's slowest case (-40 C, band 0, vctrl 0 V, three presets) over 30 mismatch samples at ss, or at sf with `SLOWEST_CORNER=sf`, with the worst and median start-up and the figures by preset |
| `make quad-sigma` | The quad bench at every corner with its 10 mismatch samples, then the pooled sigma of a phase spacing and the largest spacing error at each corner |
| `make margins-sweep` | The latch margins against latch width and the placements of the reference's Fig. 7, on copies of the ring, into `build/margins-sweep/table.rst` |
| `python3 -m orplex.pump_table` | Block fits at all five corners and both temperature ends, then the generated pump-current table (`rtl/orplex_icp_table.svh`) and the logic bench's parameter sets (`tests/cases/fit_*.json`) |

CI runs `bash .ci/run`, which installs what is missing, stops where ngspice, signoff or Icarus Verilog is missing, and runs `make check`.

## 4. Repository

| Folder | Contents |
|---|---|
| spice/ | one block a file; orplex_core.spice composes them |
| rtl/ | orplex_ctrl.sv and the generated pump-current table |
| tb/ | the cocotb cases and the reset test of the logic |
| bench/ | the loop, model, noise, vco, div, pump, ring, quad, margins and logic command benches, the ring, quad, margins and noise decks, and the behavioural stand-in |
| orplex/ | measurements, band search rule, block fits, the loop model, the noise sources (ring ISF, bias path, pump, filter, PFD) and the jitter shaping, the table generator, the ngspice and cocotb runners |
| layout/ | the ring's klayout.db drawing script |
| signoff/ | orplex.toml, ring.toml (the drawn ring), the locked limits copies, the pending list |
| tests/ | pytest tests, cases/ (generated parameter sets), faults/ (planted test bugs) |
| doc/ | datasheet, design review record, design notes, plots |
