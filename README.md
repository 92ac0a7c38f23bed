# Orplex

Orplex is a clock-generator IP for systems on chip in IHP SG13G2 1.2 V CMOS. It is an integer-N charge-pump PLL that multiplies a 50 MHz reference by N = 8 to 12 to 400, 450, 500, 550 or 600 MHz and delivers four quadrature phases. Its oscillator is a four-stage even ring of current-starved inverters kept oscillating by two NMOS-only latches one stage apart, after "An Optimal Design Method for CMOS Even-Stage Ring Oscillators Containing Plural Latches" (SSDM 2009), Sections 2 and 4. Every analog block is hand-written SPICE on the kit's sg13_lv devices, rppd and cap_cmim. The control logic (rtl/orplex_ctrl.sv) biases the loop, searches the band, sets the pump current from a table generated from the loop model, acquires and watches the lock, with no software. The ring's layout, the noise estimate and the logic's OpenROAD flow are not built yet.

```
 ref ──► PFD ──up/dn──► CP ──► LF ──vctrl──► V2I ──vbp/vbn──► RING ──n0..n3──► BUF x4 ──► ph0 ph90 ph180 ph270
          ▲              ▲ icp[2:0]         ibias, iunit, vmid ◄┘   ▲ band[2:0]            │ (0.5 pF each)
          └───── fb ◄─── DIV (8 + p[2:0]) ◄──────────────────────────────────────────────┘ (from ph0)
 orplex_ctrl (clk_ref): en, hold, band, icp, p ──► analog core        fb ──► orplex_ctrl
```

## 1. Results

The table below gives every row of the specification that has a bench, with its figure and the run that made it. Loop figures come from the schematic with estimated wire loads (the settling run's oscillator and divider are behavioural, fitted at the corner), the model rows from the loop model fitted to the schematics at each corner and temperature, and the rest from the schematic. The limits are the specification's. "Sign-off run" is `signoff run signoff/orplex.toml` on commit adcfd35 in a working tree on 2026-12-23, with the ring's 3 um latch pairs and the table generated for them (section 2). The loop bench's tt figures of lock_cycles, lock_count, lock_sign, model_agreement and power come from `signoff sim signoff/orplex.toml loop --corner tt` on commit 43bdd77, because the sign-off run was stopped before its tt transistor run ended.

| Row | Limit | Figure | Run | Source |
|---|---|---|---|---|
| lock_tt: largest phase error, last 20 cycles of the settling run | at most 50 ps | 1.45 ps at tt | loop bench, sign-off run | schematic, behavioural oscillator and divider |
| lock_corners: the same at tt, ss, ff | at most 50 ps | tt 1.45, ss 3.10, ff 5.99 ps | loop bench, sign-off run | as above |
| lock_cycles: transistor-run reference cycles | at least 10 | tt 25, ss 25, ff 25 | loop bench, sign-off run | schematic |
| lock_count: fb intervals not holding N cycles | 0 | tt 0, ss 0, ff 0 | loop bench, sign-off run | schematic |
| lock_sign: cycles over 20 ps with a wrong-sign charge | 0 | tt 0, ss 0, ff 0 | loop bench, sign-off run | schematic |
| model_agreement: model against transistors on a 500 ps step | at most 20% | tt 2.39, ss 4.05, ff 4.91% | loop bench, sign-off run | model and schematic |
| power: supply power at 600 MHz, buffers into 0.5 pF | at most 9 mW (stretch 6) | 4.977 mW at tt (ss 4.326, ff 5.633 mW) | loop bench, sign-off run | schematic |
| bw_low: least crossover | at least 1 MHz | 1.138 MHz at sf and -40 C | model bench, sign-off run | model |
| bw_high: greatest crossover | at most 3 MHz | 2.902 MHz at ff and -40 C | model bench, sign-off run | model |
| phase_margin: least margin | at least 45 deg | 47.47 deg at ff and -40 C | model bench, sign-off run | model |
| lock_window: least distance of the lock from the window's ends | at least 50 mV | 148.5 mV at sf and 125 C | model bench, sign-off run | model |
| cold_lock: enable to lock, worst N | at most 15 us | 11.48 us at fs and -40 C (10.92 to 11.48 us over the ten runs) | model bench with the RTL under cocotb, sign-off run | model |
| logic_bench, logic_cases, logic_reset | 0 failures, 12 cases, 0 unknown outputs | 0 failures, 49 cases, 0 unknown outputs | logic bench, sign-off run | RTL and model |
| range_low: band 0 at VDD/4 | at most 400 MHz | 303.99 MHz at sf and 125 C | vco bench, sign-off run | schematic |
| range_high: band 7 at 3VDD/4 | at least 600 MHz | 782.60 MHz at ss and 125 C | vco bench, sign-off run | schematic |
| band_overlap: least overlap of adjacent bands | at least 10% | 88.84% at fs and 125 C | vco bench, sign-off run | schematic |
| divider_headroom | at least 10% | 24.92% at ff and 125 C (24.92 to 28.15% over the ten runs) | div bench, sign-off run | schematic |
| ref_spur | at most -30 dBc | -59.17 dBc at fs and -40 C (-89.30 to -59.17 dBc over the ten runs) | pump bench, sign-off run | schematic |
| ring_start: start-up, full swing in correct order, every preset, band and rail | at most 20 ns | not met: 24 of 48 starts partial swing at vctrl = VDD at most runs (ring nodes' high level down to 77.63% of VDD, ff and 125 C); at ss and -40 C every start is good and the worst is 18.316 to 20.447 ns | ring bench, sign-off run (30 runs) | schematic |
| ring_order: starts ending wrong, stalled or short of full swing | 0 | not met: 24 a run at every run except ss and -40 C (0) | ring bench, sign-off run | schematic |
| quadrature: largest departure of a phase spacing from 90 deg, 600 MHz | at most 5 deg | 3.49 deg at fs (sample 7) over the 30 runs at tt, ff and fs by `signoff sim` on commit 43bdd77; ss and sf gave 4.186 deg or less in the sign-off run, before the trim was mended (design notes 2.84) | quad bench, runs named | schematic |
| write_margin: least write margin | at least 50 mV | 706.1 mV at fs and -40 C | margins bench, sign-off run | schematic |
| read_margin: least read margin the placement needs | at least 50 mV | 62 mV at sf and -40 C | margins bench, sign-off run | schematic |

The ring's two start-up rows are not met and stand on the pending list. Every start at vctrl = 0 V, in every band and from every preset, reaches full swing in correct order, but at vctrl = VDD the ring nodes' high level stops short of 90% of VDD (review finding R19). The swing sets that reached full swing everywhere cut the ring's gain at lock at ss and 125 C to 0.50 to 0.59, and were not taken (design notes 2.66 to 2.74). The latch pairs were widened from 2 to 3 um, which mends the read margin at vctrl = VDD (it was -290 mV at sf and -40 C) and the stall that every start at VDD met with 2 um latches (design notes 2.56 and 2.65). Every other row with a bench is met. The loop gain is set by ratios (architecture section 2), with a = d ln f / d ln I of 0.642 or more at the lock point of every band that the search picks and a least band span of 1.692 over the window (vco bench, sign-off run). Over the ten model runs the crossover spans 1.138 to 2.902 MHz, against the 1.3 to 2.3 MHz goal. The V2I's local loop gain is 25.1 or more over the window (design notes 2.46 to 2.53, on the 2 um ring).

The rows on the pending list (`signoff/pending`) without a bench are jitter and the flow's route, setup and hold. The planted faults search_sign, filter_resistor_half and latch_polarity are run by the sign-off's fault check. The crossings of design notes 9.22 were run on the 2 um ring and were not run again.

The whole transistor settling run (`make loop-transistor`) was last run on commit 6d91b8a, the design before the threshold-free V2I and the starved ring, and was not run on the present design. On that design its largest phase error over the last 20 reference cycles was +8.7 ps and its power 4.142 mW, in 1413 s of CPU (schematic with estimated wire loads).

The plots in doc/ are small PNGs. `doc/lock_transient.png`, `doc/tuning_curves.png` and `doc/lock_behavioural.png` were made on the design before the threshold-free V2I and the starved ring and were not made again, and `doc/lock_behavioural.png` shows the behavioural stand-in of `make behavioural`, which is no part of the IP.

## 2. CI time

The last whole run is `bash .ci/run` in a fresh clone of commit 2e10841 with an empty HOME on 2026-12-23, timed by `/usr/bin/time`: 54 min 17 s of wall time on 8 cores and 370 CPU minutes (22021 s user, 185 s system). That is over the 30 minutes aimed at and the 200 CPU minutes in which a 2-core machine would end inside 120 minutes; such a machine would need about 185 minutes (pending, ci_cpu). In that run the loop bench at tt and 8 of the 50 quad runs stopped on faults of the benches that commits aa3cc65 and 43bdd77 mend, so their shares below are a little short. Each bench's share, from the CPU time that it prints for its simulator runs, is listed below.

| Bench | Runs | CPU minutes | Per run |
|---|---|---|---|
| ring | 30 | 144.7 | 255 to 321 s |
| loop | 3 | about 44 | 757 and 888 s at ss and ff |
| model | 10 | 37.6 | 201 to 256 s |
| model, filter_resistor_half fault | 10 | 42.9 | 219 to 323 s |
| quad | 50 | 25.2 (42 runs ended) | 19 to 68 s |
| div | 10 | 20.5 | 103 to 136 s |
| pump | 10 | 20.3 | 94 to 142 s |
| vco | 10 | 17.2 | 96 to 121 s |
| margins | 10 | 6.4 | 32 to 49 s |
| margins, latch_polarity fault | 10 | 6.3 | 29 to 47 s |
| logic and the search_sign fault's rerun | 2 | about 2.5 | |

The ring bench is the largest share. Its starts at 0 V hold three periods of the slowest band after the bias settles, and the starts at VDD run at a step set for 1.5 GHz (design notes 2.78). The model bench still takes about 200 s of CPU a run against the 2 minutes planned (pending, model_bench_cpu).

## 3. Using it

`signoff` is a required tool, installed on the project's machines. Only a last line of `SIGNOFF PASS` from `signoff run signoff/orplex.toml` is signed off; `SIGNOFF OPEN` means every failure is on the pending list. ngspice 45 with the kit's OSDI models, the IHP SG13G2 PDK under `PDK_ROOT` (default `/opt/pdk`) and Icarus Verilog (`iverilog`, `vvp`) are needed too. Python packages, cocotb among them, are installed into `.venv` by the Makefile.

| Command | What it does |
|---|---|
| `make` | The loop bench at tt (band search, block fits, settling run, transistor run, model), each step printed with its CPU time as it ends, then `doc/lock_transient.png`; about 14 minutes of CPU |
| `make check` | Measurement tests, then `signoff run signoff/orplex.toml` whole (what CI runs) |
| `make test` | The measurement, model and logic-runner tests alone |
| `make tuning` | The vco bench at tt with the rails added and the V2I's pole, then `doc/tuning_curves.png` |
| `make loop-transistor` | The whole 3 us settling run at tt with every block transistors (about an hour of CPU); `STOP=...` shortens it |
| `make behavioural` | The loop on behavioural stand-ins (not the IP) and `doc/lock_behavioural.png` |
| `make ring-slowest` | The ring bench's slowest case (ss, -40 C, band 0, vctrl 0 V, three presets) over 30 mismatch samples, with the worst and median start-up |
| `make margins-sweep` | The latch margins against latch width and the placements of the reference's Fig. 7, on copies of the ring, into `build/margins-sweep/table.rst` |
| `python3 -m orplex.pump_table` | Block fits at all five corners and both temperature ends, then the generated pump-current table (`rtl/orplex_icp_table.svh`) and the logic bench's parameter sets (`tests/cases/fit_*.json`) |

CI runs `bash .ci/run`, which installs what is missing, stops where ngspice, signoff or Icarus Verilog is missing, and runs `make check`.

## 4. Repository

| Folder | Contents |
|---|---|
| spice/ | one block a file; orplex_core.spice composes them |
| rtl/ | orplex_ctrl.sv and the generated pump-current table |
| tb/ | the cocotb cases and the reset test of the logic |
| bench/ | the loop, model, vco, div, pump, ring, quad, margins and logic command benches, the ring, quad and margins decks, and the behavioural stand-in |
| orplex/ | measurements, band search rule, block fits, the loop model, the table generator, the ngspice and cocotb runners |
| signoff/ | orplex.toml, the locked limits copies, the pending list |
| tests/ | pytest tests, cases/ (generated parameter sets), faults/ (planted test bugs) |
| doc/ | datasheet, design review record, design notes, plots |
