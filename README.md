# Orplex

Orplex is a clock-generator IP for systems on chip in IHP SG13G2 1.2 V CMOS. It is an integer-N charge-pump PLL that multiplies a 50 MHz reference by N = 8 to 12 to 400, 450, 500, 550 or 600 MHz and delivers four quadrature phases. Its oscillator is a four-stage even ring of current-starved inverters kept oscillating by two NMOS-only latches one stage apart, after "An Optimal Design Method for CMOS Even-Stage Ring Oscillators Containing Plural Latches" (SSDM 2009), Sections 2 and 4. Every analog block is hand-written SPICE on the kit's sg13_lv devices, rppd and cap_cmim. The control logic (rtl/orplex_ctrl.sv) biases the loop, searches the band, sets the pump current from a table generated from the loop model, acquires and watches the lock, with no software. The ring's layout, its start-up, quadrature and margin benches, the noise estimate and the logic's OpenROAD flow are not built yet.

```
 ref ──► PFD ──up/dn──► CP ──► LF ──vctrl──► V2I ──vbp/vbn──► RING ──n0..n3──► BUF x4 ──► ph0 ph90 ph180 ph270
          ▲              ▲ icp[2:0]            ibias, vmid ◄────┘   ▲ band[2:0]            │ (0.5 pF each)
          └───── fb ◄─── DIV (8 + p[2:0]) ◄──────────────────────────────────────────────┘ (from ph0)
 orplex_ctrl (clk_ref): en, hold, band, icp, p ──► analog core        fb ──► orplex_ctrl
```

## 1. Results

@RESULTS@

## 2. CI time

@CITIME@

## 3. Using it

`signoff` is a required tool, installed on the project's machines. Only a last line of `SIGNOFF PASS` from `signoff run signoff/orplex.toml` is signed off; `SIGNOFF OPEN` means every failure is on the pending list. ngspice 45 with the kit's OSDI models, the IHP SG13G2 PDK under `PDK_ROOT` (default `/opt/pdk`) and Icarus Verilog (`iverilog`, `vvp`) are needed too. Python packages, cocotb among them, are installed into `.venv` by the Makefile.

| Command | What it does |
|---|---|
| `make` | The loop bench at tt (band search, block fits, settling run, transistor run, model), each step printed with its CPU time as it ends, then `doc/lock_transient.png`; about 15 minutes of CPU |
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
