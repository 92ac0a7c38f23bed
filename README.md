# Orplex

Orplex is a clock-generator IP for systems on chip in IHP SG13G2 1.2 V CMOS. It is an integer-N charge-pump PLL that multiplies a 50 MHz reference by N = 8 to 12 to 400, 450, 500, 550 or 600 MHz and delivers four quadrature phases. Its oscillator is a four-stage even ring of current-starved inverters kept oscillating by two NMOS-only latches one stage apart, after "An Optimal Design Method for CMOS Even-Stage Ring Oscillators Containing Plural Latches" (SSDM 2009), Sections 2 and 4. Every analog block is hand-written SPICE on the kit's sg13_lv devices, rppd and cap_cmim. This release holds the first transistor loop, run from preset codes. The control logic, the loop model and the ring layout are not built yet.

```
 ref ──► PFD ──up/dn──► CP ──► LF ──vctrl──► V2I ──vbp/vbn──► RING ──n0..n3──► BUF x4 ──► ph0 ph90 ph180 ph270
          ▲              ▲ icp[2:0]            ibias, vmid ◄────┘   ▲ band[2:0]            │ (0.5 pF each)
          └───── fb ◄─── DIV (8 + p[2:0]) ◄──────────────────────────────────────────────┘ (from ph0)
```

## 1. Results

The table below gives each row of the specification that has a bench, with the run that made it. Every figure comes from the schematic with estimated wire loads (no layout is drawn yet). The limits are the specification's.

RESULTS_TABLE

Rows not in the table have no bench yet and stand in `signoff/pending` with their reasons: jitter, the model rows (bandwidth, phase margin, lock window, cold lock, model agreement), the logic and flow rows, ring start-up and order, quadrature, divider headroom, the latch margins and the reference spur.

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
