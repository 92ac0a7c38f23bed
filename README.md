# Orplex

Orplex is a clock-generator IP for systems on chip in IHP SG13G2 1.2 V CMOS. It is an integer-N charge-pump PLL that multiplies a 50 MHz reference by N = 8 to 12 to 400, 450, 500, 550 or 600 MHz and delivers four quadrature phases. Its oscillator is a four-stage even ring of current-starved inverters kept oscillating by two NMOS-only latches one stage apart, after "An Optimal Design Method for CMOS Even-Stage Ring Oscillators Containing Plural Latches" (SSDM 2009), Sections 2 and 4. Every analog block is hand-written SPICE on the kit's sg13_lv devices, rppd and cap_cmim. The control logic (rtl/orplex_ctrl.sv) biases the loop, searches the band, sets the pump current from a table generated from the loop model, acquires and watches the lock, with no software. The ring's layout, its start-up, quadrature and margin benches, the noise estimate and the logic's OpenROAD flow are not built yet.

```
 ref ──► PFD ──up/dn──► CP ──► LF ──vctrl──► V2I ──vbp/vbn──► RING ──n0..n3──► BUF x4 ──► ph0 ph90 ph180 ph270
          ▲              ▲ icp[2:0]         ibias, iunit, vmid ◄┘   ▲ band[2:0]            │ (0.5 pF each)
          └───── fb ◄─── DIV (8 + p[2:0]) ◄──────────────────────────────────────────────┘ (from ph0)
 orplex_ctrl (clk_ref): en, hold, band, icp, p ──► analog core        fb ──► orplex_ctrl
```

## 1. Results

The table below gives every row of the specification that has a bench, with its figure and the run that made it. Loop figures come from the schematic with estimated wire loads (the settling run's oscillator and divider are behavioural, fitted at the corner), the model rows from the loop model fitted to the schematics at each corner and temperature, and the rest from the schematic. The limits are the specification's. "Sign-off run" is `bash .ci/run` on commit dc08de9 in a fresh clone with an empty HOME on 2026-12-22 (section 2).

| Row | Limit | Figure | Run | Source |
|---|---|---|---|---|
| lock_tt: largest phase error, last 20 cycles of the settling run | at most 50 ps | 9.42 ps at tt | loop bench, sign-off run | schematic, behavioural oscillator and divider |
| lock_corners: the same at tt, ss, ff | at most 50 ps | tt 9.42, ss 11.88, ff 11.66 ps | loop bench, sign-off run | as above |
| lock_cycles: transistor-run reference cycles | at least 10 | tt 25, ss 25, ff 25 | loop bench, sign-off run | schematic |
| lock_count: fb intervals not holding N cycles | 0 | tt 0, ss 0, ff 0 | loop bench, sign-off run | schematic |
| lock_sign: cycles over 20 ps with a wrong-sign charge | 0 | tt 0, ss 0, ff 0 | loop bench, sign-off run | schematic |
| model_agreement: model against transistors on a 500 ps step | at most 20% | tt 15.48, ss 15.23, ff 3.33% | loop bench, sign-off run | model and schematic |
| power: supply power at 600 MHz, buffers into 0.5 pF | at most 9 mW (stretch 6) | 4.140 mW at tt (ss 3.716, ff 4.808) | loop bench, sign-off run | schematic |
| bw_low: least crossover | at least 1 MHz | 1.065 MHz at ss and 125 C | model bench, sign-off run | model |
| bw_high: greatest crossover | at most 3 MHz | 2.938 MHz at ss and -40 C | model bench, sign-off run | model |
| phase_margin: least margin | at least 45 deg | 48.36 deg at ss and -40 C | model bench, sign-off run | model |
| lock_window: least distance of the lock from the window's ends | at least 50 mV | 161.3 mV at fs and 125 C | model bench, sign-off run | model |
| cold_lock: enable to lock, worst N | at most 15 us | 11.3 us at ff and -40 C (10.54 to 11.3 us over the ten runs) | model bench with the RTL under cocotb, sign-off run | model |
| logic_bench, logic_cases, logic_reset | 0 failures, 12 cases, 0 unknown outputs | 0 failures, 49 cases, 0 unknown outputs | logic bench, sign-off run | RTL and model |
| range_low: band 0 at VDD/4 | at most 400 MHz | 294.84 MHz at ff and 125 C | vco bench, sign-off run | schematic |
| range_high: band 7 at 3VDD/4 | at least 600 MHz | 770.66 MHz at ss and 125 C | vco bench, sign-off run | schematic |
| band_overlap: least overlap of adjacent bands | at least 10% | 36.93% at ff and 125 C | vco bench, sign-off run | schematic |
| divider_headroom | at least 10% | 24.92% at tt and -40 C (lower bound: no miscount up to the sweep's end) | div bench, sign-off run | schematic |
| ref_spur | at most -30 dBc | -49.93 dBc at fs and -40 C | pump bench, sign-off run | schematic |

Every row with a bench is met in the sign-off run. bw_high and bw_low are met with little margin at ss (2.938 and 1.065 MHz), because the oscillator's gain near vmid still changes about fourfold from -40 to 125 C. The pump's unit current from the V2I, one C2 plate and a table judged at the runs where the search picks each pair brought them inside (design notes 9.11). The rows on the pending list (`signoff/pending`) have no bench yet: jitter, the flow's route, setup and hold, and the ring's start-up, order, quadrature and latch margins. The planted faults search_sign and filter_resistor_half are both run by the sign-off's fault check.

The whole transistor settling run (`make loop-transistor`: 3 us at tt with every block transistors, band 4 from the search rule, pump code 3 from the table, 20 mV above the lock estimate and the reference 1 ns early) was run on 2026-12-22 on commit 6d91b8a, the present design. Its largest phase error over the last 20 reference cycles was +8.7 ps, vctrl sat at 0.5544 V over them and its power was 4.142 mW. The run took 1413 s of CPU, 0.47 s a simulated ns, and 24 min 52 s of wall time with its tuning step (schematic with estimated wire loads). The run before it, on commit 0c2e2c6 with the pump's fixed unit reference, two C2 plates and the divider's single-inverter output stage that design notes 6.12, 6.13 and 3.10 replace, gave -18.9 ps and 4.210 mW in 2008 s of CPU.

The plots in doc/ are small PNGs: `doc/lock_transient.png` shows the settling run and the transistor run against the model at tt from the sign-off run's loop bench, `doc/tuning_curves.png` the bands at tt from `make tuning` on the present V2I and bank (schematic with estimated wire loads), and `doc/lock_behavioural.png` the behavioural stand-in of `make behavioural`, which is no part of the IP.

## 2. CI time

The last whole sign-off run (`bash .ci/run` on commit dc08de9 in a fresh clone with an empty HOME, 2026-12-22, timed by `/usr/bin/time`) took 20 min 32 s of wall time on 8 cores and 121 CPU minutes in all. Each bench's share, from the CPU time that it prints for its simulator runs, is listed below. The filter_resistor_half fault reruns the model bench at all ten runs on a patched copy, and the search_sign fault reruns the logic bench. The rest is signoff itself, the tests and the installs. Three runs of the design before the oscillator's frequency runs left out the divider (design notes 9.14) took 26 min 57 s to 31 min 18 s and 154 to 180 CPU minutes (commits b9b4beb, ec81e91 and fd54409). Two runs of the same design on commits 3145a38 and c64e606 took 21 min 19 s and 20 min 6 s (126 and 119 CPU minutes) and gave the same figures. Commits after dc08de9 change the README, the review table's R4 line and the pending list's text only.

| Bench | Runs | CPU minutes | Per run |
|---|---|---|---|
| loop | 3 | 27.8 | 484 to 619 s |
| model | 10 | 25.8 | 138 to 174 s |
| model, filter_resistor_half fault | 10 | 26.3 | |
| vco | 10 | 7.5 | 39 to 53 s |
| div | 10 | 16.7 | 79 to 120 s |
| pump | 10 | 13.3 | 68 to 92 s |
| logic and the search_sign fault's rerun | 2 | 2.4 | 69 and 74 s |

The model bench takes 138 to 174 s of CPU a run in this run (154 to 183 s in the run on 3145a38) against the 2 minutes planned, after three recorded cuts (design notes 9.9 and 9.14), and stays on the pending list. Against the run on commit fd54409, the loop, model and vco figures moved within the scatter of the tuning sweeps (design notes 9.14), except the settling run's phase error at ff (8.83 to 11.66 ps). In the run on commit ec81e91, which gave the same 8.83 ps as the other two, it had stopped on "timestep too small" and was repeated at half its step, and this time it ran through at its own step.

## 3. Using it

`signoff` is a required tool, installed on the project's machines. Only a last line of `SIGNOFF PASS` from `signoff run signoff/orplex.toml` is signed off; `SIGNOFF OPEN` means every failure is on the pending list. ngspice 45 with the kit's OSDI models, the IHP SG13G2 PDK under `PDK_ROOT` (default `/opt/pdk`) and Icarus Verilog (`iverilog`, `vvp`) are needed too. Python packages, cocotb among them, are installed into `.venv` by the Makefile.

| Command | What it does |
|---|---|
| `make` | The loop bench at tt (band search, block fits, settling run, transistor run, model), each step printed with its CPU time as it ends, then `doc/lock_transient.png`; about 10 minutes of CPU |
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
