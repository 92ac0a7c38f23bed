# Orplex

Orplex is a clock-generator IP for systems on chip in IHP SG13G2 1.2 V CMOS. It is an integer-N charge-pump PLL that multiplies a 50 MHz reference by N = 8 to 12 to 400, 450, 500, 550 or 600 MHz and delivers four quadrature phases. Its oscillator is a four-stage even ring of current-starved inverters kept oscillating by two NMOS-only latches one stage apart, after "An Optimal Design Method for CMOS Even-Stage Ring Oscillators Containing Plural Latches" (SSDM 2009), Sections 2 and 4. Every analog block is hand-written SPICE on the kit's sg13_lv devices, rppd and cap_cmim. The control logic (rtl/orplex_ctrl.sv) biases the loop, searches the band, sets the pump current from a table generated from the loop model, acquires and watches the lock, with no software. The ring's layout, its start-up, quadrature and margin benches, the noise estimate and the logic's OpenROAD flow are not built yet.

```
 ref ──► PFD ──up/dn──► CP ──► LF ──vctrl──► V2I ──vbp/vbn──► RING ──n0..n3──► BUF x4 ──► ph0 ph90 ph180 ph270
          ▲              ▲ icp[2:0]         ibias, iunit, vmid ◄┘   ▲ band[2:0]            │ (0.5 pF each)
          └───── fb ◄─── DIV (8 + p[2:0]) ◄──────────────────────────────────────────────┘ (from ph0)
 orplex_ctrl (clk_ref): en, hold, band, icp, p ──► analog core        fb ──► orplex_ctrl
```

## 1. Results

The table below gives every row of the specification that has a bench, with its figure and the run that made it. Loop figures come from the schematic with estimated wire loads (the settling run's oscillator and divider are behavioural, fitted at the corner), the model rows from the loop model fitted to the schematics at each corner and temperature, and the rest from the schematic. The limits are the specification's. "Sign-off run" is `signoff run signoff/orplex.toml` on commit 8141446 in a working tree on 2026-12-23 (section 2). Its div bench stopped at two runs, which were mended on commit a77173e, and the div figures come from that commit's bench runs at all five corners.

| Row | Limit | Figure | Run | Source |
|---|---|---|---|---|
| lock_tt: largest phase error, last 20 cycles of the settling run | at most 50 ps | 1.63 ps at tt | loop bench, sign-off run | schematic, behavioural oscillator and divider |
| lock_corners: the same at tt, ss, ff | at most 50 ps | tt 1.63, ss 2.97, ff 0.83 ps | loop bench, sign-off run | as above |
| lock_cycles: transistor-run reference cycles | at least 10 | tt 25, ss 25, ff 25 | loop bench, sign-off run | schematic |
| lock_count: fb intervals not holding N cycles | 0 | tt 0, ss 0, ff 0 | loop bench, sign-off run | schematic |
| lock_sign: cycles over 20 ps with a wrong-sign charge | 0 | tt 0, ss 0, ff 0 | loop bench, sign-off run | schematic |
| model_agreement: model against transistors on a 500 ps step | at most 20% | tt 3.86, ss 3.24, ff 4.95% | loop bench, sign-off run | model and schematic |
| power: supply power at 600 MHz, buffers into 0.5 pF | at most 9 mW (stretch 6) | 4.937 mW at tt (ss 4.311, ff 5.599) | loop bench, sign-off run | schematic |
| bw_low: least crossover | at least 1 MHz | 1.184 MHz at ss and 125 C | model bench, sign-off run | model |
| bw_high: greatest crossover | at most 3 MHz | 2.656 MHz at ff and -40 C | model bench, sign-off run | model |
| phase_margin: least margin | at least 45 deg | 48.85 deg at ff and -40 C | model bench, sign-off run | model |
| lock_window: least distance of the lock from the window's ends | at least 50 mV | 86.8 mV at ff and 125 C | model bench, sign-off run | model |
| cold_lock: enable to lock, worst N | at most 15 us | 11.86 us at sf and 125 C (11.42 to 11.86 us over the ten runs) | model bench with the RTL under cocotb, sign-off run | model |
| logic_bench, logic_cases, logic_reset | 0 failures, 12 cases, 0 unknown outputs | 0 failures, 49 cases, 0 unknown outputs | logic bench, sign-off run | RTL and model |
| range_low: band 0 at VDD/4 | at most 400 MHz | 345.22 MHz at fs and 125 C | vco bench, sign-off run | schematic |
| range_high: band 7 at 3VDD/4 | at least 600 MHz | 833.45 MHz at ss and 125 C | vco bench, sign-off run | schematic |
| band_overlap: least overlap of adjacent bands | at least 10% | 88.34% at fs and 125 C | vco bench, sign-off run | schematic |
| divider_headroom | at least 10% | 25.15% at ff and -40 C (25.15 to 27.68% over the ten runs) | div bench by `signoff sim` at all five corners on commit a77173e | schematic |
| ref_spur | at most -30 dBc | -56.85 dBc at fs and -40 C (-118.46 to -56.85 dBc over the ten runs) | pump bench, sign-off run | schematic |

Every row with a bench is met. The loop gain is set by ratios (architecture section 2): a threshold-free V2I holds vctrl across an rppd resistor equal to the filter's R, the pump's unit is a fixed fraction of the V2I's sum current, and the starved ring follows that current with a = d ln f / d ln I of 0.627 or more at the lock point of every band that the search picks (vco bench, sign-off run, least at ss and 125 C). The filter is the specification's (C2 of 2 pF, pole-to-zero ratio 16). Over the ten model runs the crossover spans 1.184 to 2.656 MHz against the 1.3 to 2.3 MHz goal, so it leaves the goal at ss and 125 C (low) and at ff and -40 C (high), and the generated table keeps 15 of its 25 judged pairs inside the goal at every run that judges them (design notes 9.20). The least band span over the window is 1.651 (ss and 125 C) against the plan's 1.27. The V2I's local loop gain L is 25.1 or more over the window at the ten runs and four crossings, since its current limit above the window now follows VDD/Rv (design notes 2.46 to 2.53).

The rows on the pending list (`signoff/pending`) without a bench are jitter, the flow's route, setup and hold, and the ring's start-up, order, quadrature and latch margins. The planted faults search_sign and filter_resistor_half are both run by the sign-off's fault check. The loop, model, vco, div and pump benches were run at the crossings fast and hot at low supply (ff, 125 C, 1.14 V) and slow and cold at high supply (ss, -40 C, 1.26 V), with the figures in design notes 9.22.

The whole transistor settling run (`make loop-transistor`) was last run on commit 6d91b8a, the design before the threshold-free V2I and the starved ring, and was not run on the present design. On that design its largest phase error over the last 20 reference cycles was +8.7 ps and its power 4.142 mW, in 1413 s of CPU (schematic with estimated wire loads).

The plots in doc/ are small PNGs. `doc/lock_transient.png`, `doc/tuning_curves.png` and `doc/lock_behavioural.png` were made on the design before the threshold-free V2I and the starved ring and were not made again, and `doc/lock_behavioural.png` shows the behavioural stand-in of `make behavioural`, which is no part of the IP.

## 2. CI time

The last whole sign-off run (`signoff run signoff/orplex.toml` on commit 8141446 in a working tree on 2026-12-23, timed by `/usr/bin/time`, the machine otherwise idle) took 23 min 27 s of wall time on 8 cores and 169 CPU minutes (10092 s user, 75 s system). `bash .ci/run` adds the tests and the installs, about a minute. Each bench runs its independent steps on two threads, one ngspice process each, so a bench's wall time is shorter than its CPU time where cores are free (design notes 9.21). Each bench's share, from the CPU time that it prints for its simulator runs, is listed below. The filter_resistor_half fault reruns the model bench at all ten runs on a patched copy, and the search_sign fault reruns the logic bench. The div bench's figures come from commit a77173e's runs at all five corners, taken with other runs sharing the machine.

| Bench | Runs | CPU minutes | Per run |
|---|---|---|---|
| loop | 3 | 44.0 | 805 to 959 s |
| model | 10 | 39.4 | 202 to 276 s |
| model, filter_resistor_half fault | 10 | 34.9 | 180 to 232 s |
| vco | 10 | 16.2 | 87 to 111 s |
| div | 10 | 17.0 | 87 to 117 s |
| pump | 10 | 17.7 | 83 to 121 s |
| logic and the search_sign fault's rerun | 2 | about 2.5 | |

The sign-off stage took 1030 s and the fault stage 377 s. Against the run on commit 0daa397 (32 min 12 s, 189 CPU minutes), the filter fault's ten model runs now take 6.3 minutes of wall time in place of 16.5, the loop bench's settling and transistor runs run side by side, and the div bench's low end takes a square clock at a longer step (design notes 9.21). A 2-core machine would need about 85 minutes for the same 169 CPU minutes. The model bench still takes about 200 s of CPU a run against the 2 minutes planned (pending, model_bench_cpu).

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
| `python3 -m orplex.pump_table` | Block fits at all five corners and both temperature ends, then the generated pump-current table (`rtl/orplex_icp_table.svh`) and the logic bench's parameter sets (`tests/cases/fit_*.json`) |

CI runs `bash .ci/run`, which installs what is missing, stops where ngspice, signoff or Icarus Verilog is missing, and runs `make check`.

## 4. Repository

| Folder | Contents |
|---|---|
| spice/ | one block a file; orplex_core.spice composes them |
| rtl/ | orplex_ctrl.sv and the generated pump-current table |
| tb/ | the cocotb cases and the reset test of the logic |
| bench/ | the loop, model, vco, div, pump and logic command benches, and the behavioural stand-in |
| orplex/ | measurements, band search rule, block fits, the loop model, the table generator, the ngspice and cocotb runners |
| signoff/ | orplex.toml, the locked limits copies, the pending list |
| tests/ | pytest tests, cases/ (generated parameter sets), faults/ (planted test bugs) |
| doc/ | datasheet, design review record, design notes, plots |
