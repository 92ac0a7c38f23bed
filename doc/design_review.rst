=============================
Orplex design review record
=============================

1. Review
=========

The architecture plan was reviewed before any circuit was drawn by reviewers who had only the requirements and the plan. Each finding below is a case that breaks the plan, worked step by step, with the fix that was made to the plan and the bench, row or test that covers it. A finding whose test belongs to a part not built yet names that part and stays open, and the part stands in the pending list (signoff/pending).

2. Findings
===========

The table lists every finding with its failing case, severity, fix and cover.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 26 30

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run, and status
   * - 1
     - Typical bands of 290 to 1150 MHz over a 0.65 to 1.4 corner spread put band 0 at 406 MHz at ff and band 7 under 600 MHz at ss after extraction.
     - blocks range rows
     - Typical range designed to 260 MHz or less (band 0, VDD/4) and 1015 MHz or more (band 7, 3VDD/4) with wire loads. Extraction factor measured on the drawn ring and the range restored by the V2I current scale.
     - vco bench rows range_low, range_high and band_overlap at all five corners and both temperature ends, on the schematic, with the V2I and bank of design notes 2.13 to 2.15. Figures of the sign-off run are in the README. Open for the extracted ring: at ss and 125 C band 7 reaches 600 MHz only near 0.866 V, above the window (design notes 11.5, ring_layout).
   * - 2
     - A pump current from a constant-gm reference goes as 1/(beta R^2), so a table entry set at typical leaves 0.8 to 4.1 MHz of bandwidth at the corners.
     - blocks bw rows and phase margin
     - The pump's unit current is a 24th of the V2I's sum current, so it rises from -40 to 125 C with the current the ring runs on. The table is generated from the five corners' fits at both temperature ends, each (band, N) judged at the runs where the search picks it.
     - The pump bench prints Icp per code at every corner and both temperature ends (up and down within 0.93%). The model bench prints bw_min_mhz, bw_max_mhz and pm_min_deg at every corner and both ends, with the generated table. Over the ten runs they were 1.054 to 2.936 MHz and 48.37 deg or more (design notes 9.11 and 9.13, ``signoff sim`` at each corner), met with little margin at ss. The filter_resistor_half fault turns phase_margin to a failure (design notes 9.10), and signoff's fault run checks it.
   * - 3
     - A three-step binary search on an uneven bank can stop a whole step below the target band, so vctrl pins at 3VDD/4 (ss, N = 12, band 7 counting 33 picks band 6).
     - blocks lock at some corners
     - A fourth compare counts the band and its upper neighbour over one 67-cycle pair window and keeps the upper band on a tie. New row lock_window.
     - tests/test_tuning.py holds the rule's cases, the RTL's search is checked against the same rule at every cold start of the logic bench, and the logic bench's band_edge_sweep case sweeps the ring speed in 1% steps across a band edge at ss. lock_window is printed by the model bench at every corner and both ends.
   * - 4
     - 32-cycle windows cannot see a steady error under 3.1%, so a loop pinned at 585 MHz for 600 MHz is declared locked and never sets lol.
     - blocks cold lock
     - ACQUIRE needs 128 +-1 fb counts in 128 reference cycles. LOCKED keeps a running count and sets lol on a drift of 2.
     - Logic bench cases rail_short_1p0, 2p5 and 5p0 (never a held lock, each ends in FAIL) and slip_1_per_us (lol within 4 cycles). Lock is judged on exactly one fb count in every reference cycle (design notes 8.5).
   * - 5
     - A new N written during SEARCH or ACQUIRE leaves the loop in FAIL with no exit, lol can leave lock set, relock at band 4 runs the clock 2.1 times fast, and FAIL needs software.
     - blocks start every time
     - N latched at SEARCH, any NDIV or band change restarts at BIAS, auto_relock resets to 1, the band is kept on lol, FAIL retries from BIAS.
     - Logic bench cases ndiv_in_STATE for every state under both auto_relock values, disturbed_search_retry and relock_bounded (design notes 8.4).
   * - 6
     - vctrl can reach 0 V or VDD in pull-in, where the ring runs near 2 GHz at ff, beyond a divider sized for 1.6 GHz.
     - blocks divider headroom
     - Control range 0 to VDD named apart from the window. Divider sized for band 7 at vctrl = VDD at ff plus 10%. Start-up and margins judged at 0 V and VDD.
     - The div bench prints divider_headroom against band 7 at vctrl = VDD at every corner and both ends, and checks the count at band 0 and 0 V. The ring and margins rows at both rails are open (ring corner work).
   * - 7
     - A 2/4 um hold switch and a 30 kOhm vmid divider charge C1 with a time constant near 1 us at ss -40 C, so the first search count reads up to 17% slow.
     - costs search accuracy
     - The hold path (vmid buffer and switch) charges C1 within 1% during BIAS at every corner, 3 kOhm or less at ss -40 C.
     - The model bench measures the hold path (265 to 476 Ohm) and carries it into the cold start, and BIAS lasts 110 reference cycles (row C1 below).
   * - 8
     - Simple 0.26 um mirrors mismatch up and down by +18% and -41% at the window's ends, so the static offset reaches 70 to 105 ps.
     - costs lock margin
     - The replica amplifier and long mirrors match the currents within 5% over the window. Reset delay 100 to 150 ps at ss.
     - The loop bench at ss (lock_corners, lock_sign) and the pump bench's static offsets at VDD/4 and 3VDD/4 at every corner and both ends, -1.94 to +3.55 ps in the pump bench's runs (design notes 6.11).
   * - 9
     - Four buffers into 0.5 pF take about 2.8 to 3.0 mW, not 2.4.
     - minor
     - Buffers budgeted at 3.0 mW.
     - loop bench power_mw at tt (power and power_stretch rows). The split by supply branch is open.
   * - 10
     - The CPU plan left out fault reruns and model refits, and the loop rows started last, at 50 to 87 minutes on 8 cores.
     - costs CI time
     - Loop run 3 us, loop rows first, faults aimed at short benches.
     - Superseded by R1 and R4 below. The README gives the sign-off run's wall time and each bench's CPU time.
   * - 11
     - The fb domain runs to 250 MHz and its crossing had no constraint.
     - minor
     - fb at 4 ns, clocks asynchronous, Gray skew bounded.
     - The flow's slack at slow and fast. Open (flow not built). The RTL samples the Gray count on the falling edge of clk_ref (design notes 8.2).
   * - 12
     - Rising-edge spacings alternate between tr and tf, so 12% of tr - tf spends the whole 5 degrees of quadrature.
     - withdrawn
     - Withdrawn by R6: the ring is unchanged when every node index shifts by one, so its rising edges are a quarter period apart whatever tr and tf are, and their difference moves only the duty cycle.
     - The quad bench measures the spacing under mismatch and the datasheet reports the duty cycle (R6, datasheet section 7).
   * - 13
     - Bias-line noise had no budget line. A stand-in V2I at 0.26 um gave 44 ps of integrated jitter.
     - blocks jitter
     - Bias devices long, large and degenerated, floor current filtered on its own gate, a 5 ps budget line.
     - Built into orplex_v2i and orplex_ring. The noise bench prints each source's share with .noise of the V2I on vbn and vbp (design notes 10.10 to 10.13 and 10.18). Open: the bias path gives 17.39 ps at tt against its 5 ps line after three recorded attempts (design notes 10.19 to 10.23, bias_noise_line).
   * - 14
     - Quadrature had no mismatch budget. A stand-in gave 2.4 degrees sigma a spacing.
     - blocks quadrature
     - 1.2 degrees sigma a spacing sets the ring devices' and the buffers' first stage area.
     - The quad bench with 10 samples at every corner (quadrature row, 3.49 deg at worst at tt, ff and fs (commit 43bdd77) and 4.186 deg at ss and sf in the sign-off run (design notes 2.84) in the sign-off run). Its pooled sigma a spacing is 1.57 deg at tt, against the 1.2 deg budget, set by the buffers' input stage (design notes 2.82, pending quadrature_sigma).
   * - 15
     - The logic was missing from the area budget.
     - minor
     - Logic line of 12,000 um2.
     - The flow's core_area_um2. Open (flow not built).
   * - 16
     - The kit's .spiceinit asks for two threads on one booked core.
     - minor
     - Every run sets num_threads=1.
     - orplex/spice.py writes the .spiceinit of every run, and tests/test_bench.py checks it.
   * - 17
     - The corners' own temperatures do not bound a starved ring, which is slowest at ss -40 C and fastest at ff 125 C.
     - blocks bw_low and range rows
     - Oscillator, ring, pump and model rows run both temperature ends at every corner.
     - vco, div, pump and model rows run at -40 and 125 C at every corner.
   * - 18
     - A model fitted inside the window with fixed pump currents cannot show a pinned loop or a late precharge.
     - costs model fidelity
     - Fit f from 0 to VDD, pump currents against vctrl, and the hold settling.
     - The block fits take f from 0 to VDD, the pump currents against vctrl and the hold path (design notes 9.1), and model_agreement compares the model with the transistor run at tt, ss and ff.
   * - 19
     - Benches could start where it is comfortable.
     - costs the rows' honesty
     - Loop and quad benches start in the band the search rule picks at that corner, the pump bench carries the real loads, ACQUIRE moves one band on a pinned count.
     - The loop bench picks its band from the corner's measured tuning by the search rule and prints why. The logic bench's acquire_band_move case moves a band chosen one low. The quad bench is open (ring corner work).

3. Second review
================

A second reading of the plan gave the three cases below. Each was worked through again here before it was entered.

.. list-table::
   :header-rows: 1
   :widths: 4 36 10 25 25

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run, and status
   * - S1
     - Locked with auto_relock set, a drift that pins vctrl leaves the output 0.5% low. lol is set after 400 reference cycles, ACQUIRE with the same band sees 127 or 128 counts in 128 cycles, inside +-1, and lock is set again. The cycle repeats and the band never moves, so the clock-valid flag is high most of the time on an unlocked clock.
     - blocks lock
     - First planned as a new search on a second lol within 1024 reference cycles of a relock, then replaced by the rule of R5.
     - Replaced by the rule of R5, which the logic bench's pinned_0p1 and pinned_0p5 cases cover (design notes 8.1).
   * - S2
     - If extraction adds a fixed load to every node (band 7's load 1 becoming 1.78 against band 0's 3.38), the bank ratio falls from 2.6 to 1.9, and current scaling keeps that ratio. 400 to 600 MHz over the 0.65 to 1.4 spread then needs 3.23 of range but 2.85 is left, so the fast corner's lowest frequency is near 453 MHz.
     - blocks range_low after layout
     - The bank's units are rescaled against the extracted fixed load to restore the 2.6 ratio before the current is set and the pump table generated again. Area for the larger bank is kept in the ring's floorplan.
     - The vco bench on the extracted ring in the ring's analog configuration. Open (layout not built), listed in the pending list.
   * - S3
     - Only a configuration of kind models was planned, so a drawn ring with unequal wiring on n0 to n3 would pass every row on the schematic and never be held to quadrature, start-up or range extracted, nor run in the loop.
     - blocks sign-off of the layout
     - A configuration of kind analog for orplex_ring with DRC, LVS and the ring, quad, vco and margin rows on the extracted netlist, and the loop bench run with that netlist.
     - Open (layout not built), listed in the pending list.

4. Review after the first loop
==============================

The first transistor loop was reviewed as designers would read it: its sign-off run repeated in a fresh clone, one oscillator point timed with and without KLU, and the changed plan worked through by hand. The findings and the rows added for them are listed below.

.. list-table::
   :header-rows: 1
   :widths: 4 36 10 25 25

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run, and status
   * - R1
     - The transistor loop runs at 1.2 s of CPU a simulated ns, so 3 us took 52 to 58 minutes a corner and the whole sign-off run 76 minutes on 8 cores and 390 CPU minutes. A 2-core machine would pass CI's 120 minutes.
     - blocks every landing
     - The loop bench is split: a settling run with a behavioural oscillator and divider fitted at the corner, and a transistor run of at least 25 reference cycles started in lock. Rows lock_cycles, lock_count and lock_sign judge the transistor run. The 3 us transistor run stays as a make target.
     - The loop bench runs the split at tt, ss and ff (rows lock_tt, lock_corners, lock_cycles, lock_count, lock_sign, model_agreement and power), each step printing its CPU time (design notes 7.1). ``make loop-transistor`` keeps the whole transistor run. The README gives the sign-off run's wall time and each bench's CPU time.
   * - R2
     - The V2I's pole near 8 MHz and the PFD's gain of 1.65 near zero were left out of the loop numbers. Together they leave about 35 degrees at the nominal code, and the table's 2.3 MHz end moves to 3.3 MHz.
     - blocks phase_margin, bw_high
     - The V2I's pole is raised, the model carries the measured PFD transfer and the measured pole, and the pump-current table is generated with both.
     - The V2I's pole is 23.9 MHz or more from 3/8 to 5/8 of VDD at tt (design notes 2.8 and 7.4; it falls to 14.8 MHz at VDD/4 at ss and -40 C, on the pending list). The model carries the measured PFD transfer (gain 1.74 to 2.02 within 20 ps) and the pole, and the table is generated with both. With one C2 plate and the pump unit of finding 2, phase_margin and bw_high are met at the ten model runs (design notes 9.11).
   * - R3
     - The transistor run did not start in lock. The behavioural fit's static curve sat up to 17 mV from the transistors' lock point, which drifts more than the step in one reference cycle.
     - blocks model_agreement, lock_sign
     - The hand-over is measured. An open-loop transistor pre-run gives the frequency and the fb edge, vctrl and C1 are trimmed by the frequency error, the PFD is preset idle and the reference is placed 500 ps ahead of the measured fb edge. The model starts from the same state.
     - The loop bench prints its hand-over (free run, pre-runs, trims, reference placement) at tt, ss and ff, and the model starts from the same measured state (design notes 7.1). Rows lock_sign and model_agreement.
   * - R4
     - The CPU plan was under-costed two to four times at the measured rates.
     - costs CI time
     - Every bench is timed at tt before it joins CI, and the cheap forms are the rule (only the points a row needs, short windows, 50 steps a cycle, shared operating points).
     - Every bench prints its own CPU time. The README gives each bench's CPU time from the sign-off run. The model bench still takes 138 to 183 s a run in the whole sign-off runs against its 2 minutes after three recorded cuts (design notes 9.9 and 9.14), and stands on the pending list as model_bench_cpu.
   * - R5
     - A relock rule keyed on 1024 cycles misses a slow pin. Pinned 0.1% slow, the count drifts by 2 in 2000 cycles and the loop relocks in the same band for ever.
     - blocks start every time
     - A second loss of lock in the same band with the same sign of drift moves the band one step that way, or starts a new search where no step is left. The record clears on a band change.
     - The RTL keeps the band and direction of the last slip (design notes 8.1). Logic bench cases pinned_0p1 and pinned_0p5 leave the band after 19.1 and 4.3 us on the development sets and relock.
   * - R6
     - Finding 12's formula does not hold for this ring, whose rising edges are a quarter period apart whatever the rise and fall delays. A run at fs gave 89.7 to 90.2 degrees, a duty cycle of 47% and a high level of 91% of VDD.
     - costs design freedom
     - No rise-against-fall target. Quadrature is budgeted on mismatch and unequal loading, and the duty cycle is reported.
     - The quad bench at all five corners with 10 mismatch samples (3.49 deg at worst at tt, ff and fs (commit 43bdd77) and 4.186 deg at ss and sf in the sign-off run (design notes 2.84) in the sign-off run). Without mismatch a run at tt gave spacings of 89.78 to 90.19 deg (design notes 2.81). The duty cycle of each phase is in the datasheet (section 7).
   * - C1
     - C1 charges to Vmid through the 12 kOhm zero resistor, so the 640 ns of BIAS in the first plan leaves it 25% short at ss and -40 C (design notes 6.8).
     - blocks search accuracy
     - BIAS lasts 110 reference cycles (2.2 us), and the cold-lock budget grows to about 11 us.
     - The RTL's BIAS state counts 110 reference cycles (design notes 8.1). The model's cold start carries the measured hold path and R C1, and cold_lock is printed by the model bench at every corner and both ends.
   * - S1b
     - The relock rule of case S1 (a second loss of lock within 1024 reference cycles) is the rule that R5 breaks.
     - blocks lock
     - The band-and-direction record of R5 replaces it.
     - Logic bench cases pinned_0p1 and pinned_0p5.
   * - D1
     - At ff and 125 C the divider split an N = 9 interval into 5 and 4 at 97 MHz, a dynamic node leaking through the long holds of cells 2 and 3 (design notes 3.2). The loop can pull the ring to its lowest frequency in pull-in.
     - blocks lock at the hot fast corner
     - Keepers on the stage-3 outputs of cell 3, which holds longest. The oscillator benches take their operating point with the divider cut to its clock inverter (design notes 2.12, 3.3 and 9.14), so no shunt is needed.
     - The div bench checks the count at band 0 and vctrl of 0 V at every corner and both ends, ff and 125 C among them (design notes 3.2 and 3.9). The split of note 3.2 did not reappear with or without the keepers.

5. Review after the logic and model
===================================

The landed logic, model and corner work was read as designers would read it, its sign-off run repeated in a fresh clone, and the loop, model, vco, div and pump benches run once at crossings of the specification's ranges that CI does not run. The control RTL was also run against an independent testbench with a behavioural oscillator of its own. The change to the plan that followed (the loop gain set by ratios) was worked through from the specification and the plan alone. The findings and what covers them are listed below. R15 and R16 belong to the logic's lock flag and slip record and stay open until that work. W1 and W2 are faults met while the fixes of R7 to R13 were built. The sign-off run named in this section is ``signoff run signoff/orplex.toml`` on commit 8141446 in a working tree (README, section 2), schematic with estimated wire loads.

.. list-table::
   :header-rows: 1
   :widths: 4 36 10 25 25

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run, and status
   * - R7
     - C2 had been cut to one 1.0 pF plate (pole-to-zero ratio 31, centred near 2.5 MHz), which is not the specification's filter. It bought margin for a crossover that spread 1.065 to 2.938 MHz over the ten corner runs, because Kvco/f at the lock point changed about fourfold from -40 to 125 C. At ff, 125 C and 1.14 V the model bench gave 0.949 MHz.
     - blocks bw_low at a crossing; the filter departed from the specification
     - The loop gain is set by ratios: a threshold-free V2I (R11), the pump's unit a fixed fraction of the V2I's sum, a starved ring (R10), and the specification's filter again (C2 of two 1.0 pF plates, ratio 16.0 in the AC fit, design notes 9.15).
     - bw_low, bw_high and phase_margin at all ten corner runs in the sign-off run (1.184 to 2.656 MHz and 48.85 deg or more). The model bench at the crossings fast and hot at low supply and slow and cold at high supply (design notes 9.20).
   * - R8
     - The loop bench's free run failed with "clock edges do not cover the divided intervals" whenever its last fb edge fell after its last ph0 edge, which happened at both crossings after the settling runs had locked.
     - blocks the crossings
     - Only the intervals that the ph0 edges cover are judged. The count still fails when none is covered or an edge list is garbled (design notes 7.16).
     - A known-answer test with an fb edge after the last ph0 edge and one before the first, and a miscount inside the covered intervals that is still caught (tests/test_loop_measure.py). The loop bench at both crossings ran through (design notes 7.19 and 9.20).
   * - R9
     - The model's tail was twice as deep as the transistors' (-107 against -55 ps on the 500 ps step at tt, model_err 15.48%).
     - costs model fidelity
     - The missing term was the pump's charge near zero offset, which steps by about 0.8 to 1 fC with the sign of the leading input and which the PFD's on-times do not show. The fit now records the charge of each PFD cycle and the edge-by-edge loop delivers it (design notes 9.18). model_err at tt fell from 15.64 to 8.81% on the same transistor run. The deeper tail that remains is spread over small terms, recorded in design notes 9.19.
     - model_agreement at tt, ss and ff (3.86, 3.24 and 4.95% in the sign-off run).
   * - R10
     - The ring followed its bias current only as about I^0.25 above vmid, so with a threshold-free V2I a band would span 1.24 over the window and the lock would move 0.29 V for a 10% search residue.
     - blocks band_overlap, lock_window
     - The stage is starved: sources at 6x, 1.8x and 9x the sum, switches 20 and 7.5 um at 0.26 um, the bank at 0.45 of its size with the same weights (design notes 2.16 to 2.22).
     - The vco bench prints a at the lock point of every pick (a_lock) and the least band span (span_min) at every corner and both temperature ends (a_lock 0.627 or more and span_min 1.651 or more in the sign-off run).
   * - R11
     - With the sum's PMOS diode stacked above the transconductor there was no headroom at ss, 1.14 V, -40 C and 3VDD/4, so the local loop's gain fell to zero there.
     - blocks the V2I's linearity
     - An amplifier with an NMOS and a PMOS input pair holds vctrl across an rppd Rv equal to the filter's R, and drives the PMOS XPT at the top of Rv, whose gate is copied to every line. No diode is stacked above it (design notes 2.23).
     - Development runs of L at five levels at all ten runs (design notes 2.25), with the first current limit of W1 (design notes 2.42) and with the limit that follows VDD/Rv (design notes 2.47). L is now 25.1 or more over the window at all ten runs and four crossings, and 81.6 at 3VDD/4 at ss, 1.14 V and -40 C. The first limit had lowered L at 3VDD/4 to 10 at ss and 125 C and 7.6 at fs and 125 C.
   * - R12
     - The V2I's second pole was left out of the model, and at 2.3 MHz a Q = 0.707 pair at 37 MHz costs 2.3 deg against one pole.
     - blocks phase_margin near the top
     - The fit keeps the V2I's measured gain and lag from 0.3 to 10 MHz at five levels over the window, and the s-domain loop takes them at each pair's lock vctrl (design notes 9.16).
     - phase_margin at every corner run with the measured response. The V2I's -3 dB pole is 41.4 MHz or more at all ten runs with the final ring and limit (design notes 2.50 and 2.54). At VDD/2 at -40 C the response peaks by 34 to 49% near 100 to 143 MHz, which stands on the pending list (v2i_peaking). Its lag at 1 to 3 MHz is that of one pole at 27.8 MHz or more in the sign-off fits, which the model carries as measured.
   * - R13
     - A spread of 1.77 in a, g and L fills the 1.3 to 2.3 MHz goal, and a code step is 25%, so no code meets the goal at both ends of one entry's runs.
     - costs margin
     - The generator keeps, for each (band, N), the code with the largest worst-case margin to 1 MHz, 3 MHz and 45 deg over the runs where the search picks it, and reports the crossover against the goal (design notes 9.17).
     - The generated table's notes give every judged pair's crossover range and least margin. Over the judged runs the table gives crossovers of 1.18 to 2.66 MHz and 48.4 deg or more, a limit margin of +0.122 or more. bw and phase_margin rows.
   * - R14
     - Restoring the range after extraction by lowering Rv alone raises the crossover by the same factor.
     - blocks bw_high, phase_margin on the drawn ring
     - I, Rv, the diodes, mirrors and k scale together. Rv and the current limit's XRC are rppd like the filter's R.
     - Open: the ring is not drawn (pending ring_layout and bank_rescale_after_extraction).
   * - R15
     - The slip record never expires, so glitch trains far apart walk the band into FAIL.
     - costs availability
     - The record clears after 2^16 clean locked cycles.
     - Open until the logic's lock-flag work (pending logic_slip_record).
   * - R16
     - lock asserts on an output 0.3% off frequency.
     - costs the clock-valid flag
     - lock also needs the PFD block's phase flag clear over the same 256 cycles.
     - Open until the logic's lock-flag work (pending logic_lock_flag).
   * - R17
     - The settling run resolved the fb edge only to its 200 ps step, and in lock its phase error scattered by about 9 ps from cycle to cycle in a noiseless run.
     - costs the figure's meaning
     - The settling deck runs at reltol = 1e-4, so the fb edge takes 10 to 60 ps steps. At tt nearly all the old scatter was the solver's (design notes 7.17 and 7.18).
     - The loop bench prints scatter_ps, the largest change of the phase error between consecutive cycles over the last 20 (0.25, 0.13 and 1.47 ps at tt, ss and ff in the sign-off run). At ss, -40 C and 1.14 V a limit cycle of about 14 ps every four cycles remains, the loop's own, and the datasheet gives it as deterministic jitter.
   * - R18
     - The pump bench ran pump code 4 at every corner.
     - costs the spur figure's meaning
     - It takes the table's code for the band that the search picks at the corner for N = 12 (design notes 6.15).
     - ref_spur at every corner and both temperature ends, with the band and code printed (-118.46 to -56.85 dBc in the sign-off run).
   * - W1
     - With the threshold-free V2I and the starved ring the oscillator stalled at vctrl = VDD at every corner run: above the window XPT leaves saturation, its copies run far above the sum, and the latch tails overpower the PMOS sources (design notes 2.37).
     - blocks pull-in and the divider row
     - A current limit on g bounds the lines above the window. The first limit followed VDD less a PMOS's source-gate voltage and still stalled band 2 at ff, 125 C and 1.14 V (design notes 2.38 to 2.44 and 9.20). The limit now follows VDD/Rv through a replica of Rv held at VDD/4, and stops the ring's NMOS source at 1.11 to 1.16 times its 3VDD/4 value at every corner run and crossing (design notes 2.46 to 2.51).
     - The model's fits sweep every picked band from 0 V to VDD at all ten runs and fail on a band without edges. The div bench judges band 7 at VDD at every corner and both ends. A band sweep at VDD ran every band at the ten runs and four crossings (design notes 2.49), and the loop bench ran at the crossings (ff, 125 C, 1.14 V and ss, -40 C, 1.26 V, every row of the loop, model, vco, div and pump benches met, design notes 9.22).
   * - W2
     - The pump's switching charge near zero offset raises the transistor loop's gain near lock to 1.4 to 1.6 times the gain of the PFD's on-times, on which the bw and phase_margin rows are judged (design notes 9.18 and 9.19).
     - risks bw_high and phase_margin
     - None yet. The charge's step at zero has no small-signal gain, so which gain the s-domain model carries must be settled against the transistor loop.
     - Open, on the pending list (loop_gain_near_lock). The edge-by-edge loop and model_agreement carry the measured charge.

6. Review of the ring's start-up
================================

An independent start-up testbench of the landed ring (R19 to R21) and the ring's own benches, built after it, found the faults below. The ring, quad and margins benches ran in the sign-off run ``signoff run signoff/orplex.toml`` on commit adcfd35 in a working tree (README, section 2), schematic with estimated wire loads.

.. list-table::
   :header-rows: 1
   :widths: 4 36 10 25 25

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run, and status
   * - R19
     - The ring nodes do not swing fully: their high level stops at 88 to 89% of VDD at tt in every band at both rails, and lower at ff, 125 C and 1.14 V.
     - blocks ring_start
     - Full swing is every ring node crossing 10% and 90% of VDD in every cycle, and the buffered phases rail to rail; the ring is to be mended with the threshold kept. Eighteen stage sets were tried (design notes 2.66 to 2.74). The sets with full swing at every point lowered the gain a at lock at ss and 125 C to 0.50 to 0.59, and the set that kept a (P9) still stopped at 1.055 to 1.064 V at tt and 125 C at vctrl = VDD.
     - The ring bench judges every start at every corner, temperature end and sample (ring_start, ring_order). Open: in the sign-off run the starts at vctrl = VDD end at a partial swing (77.63% of VDD at ff and 125 C at worst), on the pending list.
   * - R20
     - A start stopped after three good cycles passed at 1.27 ns, but vbn dips by about 30 mV when the ring is released, and run to 40 ns it settled at a partial swing.
     - costs the row's meaning
     - A start is judged only over cycles after vbp and vbn settle within 1% (each cycle's mean against the last three), and at least three such cycles must follow (design notes 2.76).
     - tests/test_startup.py holds a late-settling bias that moves the judging window and a swing that falls after three cycles. The ring bench logs each start's bias settling time.
   * - R21
     - Every preset leads into the balanced state, which only asymmetry leaves, so three samples a corner do not bound the start-up time's tail.
     - risks ring_start
     - The slowest case runs with 30 samples outside CI (``make ring-slowest``); a designed asymmetry in the ring is the mend where the tail crosses 20 ns.
     - ``make ring-slowest`` on the 2 um latches: worst 25.35 ns, median 16.23 ns, 6 of 30 samples over 20 ns (design notes 2.79). Open: the asymmetry is not built, and the 3 um latches slow band 0 at 0 V (design notes 2.63), on the pending list (ring_start_tail).
   * - W3
     - With 2 um latches every start from the presets at vctrl = VDD stalled at every corner run, with one latch holding a node near mid-rail against the stage that drives it, and the read margin at VDD was -290 mV at sf and -40 C.
     - blocks ring_order, read_margin and pull-in
     - Latch pairs widened to 3/0.13 um. 4 um gave more margin but spread the loop gain beyond what one pump code per band and N holds (design notes 2.60 to 2.65).
     - margins bench at every corner and both ends (read margin 62 mV and write margin 706.1 mV at least in the sign-off run). The ring bench's starts at VDD: no stall at any run; the starts at VDD end at a partial swing (R19). The planted fault latch_polarity turns read_margin to a failure.

7. Review after the ring's rows
===============================

The landed ring, quadrature and margins work was read again against the specification, and its sign-off run was repeated in a clean clone with an empty HOME (72 min 31 s of wall time and 496 CPU minutes on 8 cores). A proposal to cut CI's cost by running fewer corners was rejected (R25), because corners, samples, bands, presets, rails and transistor cycles are what the rows judge. The findings below were each worked through here before they were entered.

.. list-table::
   :header-rows: 1
   :widths: 4 36 10 25 25

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run, and status
   * - R22
     - The model bench judged the crossover and phase margin only on the pairs that the search picks, while the rows hold every band and N that locks, and ACQUIRE and LOCKED move the band a step on a persistent slip. Band 3 at N = 9 locks inside the window at ff and -40 C and crossed over at 3.08 MHz with its code.
     - blocks bw_high on a reachable pair
     - The model bench judges bw_low, bw_high and phase_margin over every pair whose lock point lies inside the window at the run and prints how many it judged. The table is generated over the same pairs, each keeping the code with the largest worst-case margin (design notes 9.30 and 9.31). lock_window stays on the picked pairs.
     - Model bench at every corner run (pairs_judged, and the pair behind each worst figure); tests/test_pairs.py. Open: 12 of the 40 pairs are held by no code, because their crossover spans 2.2 to 2.85 over the corner runs while codes 1 and 2 lie 1.5 apart. bw_high and phase_margin fail at ff and -40 C and bw_low at ss and 125 C, on the pending list with three recorded evaluations (table_every_pair).
   * - R23
     - ring.startup_ns counts a failed start with its run's length, so where the starts at vctrl = VDD fail on swing it reads 26.731 ns and hides the starts at 0 V. Where no start failed, the slow tail showed 20.447 ns at ss and -40 C and 21.235 ns at sf and -40 C.
     - hides a miss
     - The bench prints good_startup_ns, the longest good start, beside the row's figure, and nothing for it when no start is good (design notes 2.87). ``make ring-slowest`` takes ss or sf.
     - tests/test_startup.py; ring bench logs. ``make ring-slowest`` at ss and -40 C gave a worst of 26.15 ns with 11 of 30 samples over 20 ns, and at sf and -40 C 20.27 ns with 1 of 30 (design notes 2.88). Open: the designed asymmetry of R21 is not built (ring_start_tail).
   * - R24
     - lock_sign could pass without judging a cycle of each sign. A run that ended before the undershoot would judge late fb edges only, and a pump whose down current failed would pass.
     - risks a false pass
     - The loop bench prints sign_late_cycles and sign_early_cycles and stops when either is zero. The transistor run keeps its 25 cycles (design notes 7.20).
     - tests/test_loop_measure.py; loop bench at tt, ss and ff (10 late and 14 early at tt, 9 and 13 at ss, 6 and 15 at ff in development runs).
   * - R25
     - CI had no room left: 72 min 31 s and 496 CPU minutes on 8 cores, with the noise, flow and drawn-ring benches still to join.
     - blocks every later landing
     - Each bench was profiled at tt and cut where its time goes, with every corner, sample, band, preset, rail and transistor cycle kept: ring starts halted once good and run at 30 steps a cycle, vco windows closed at their third edge, the pump currents in one sweep, the divider's count runs started from 0 V, the loop's transistor runs preset from the free run, and the model's settling and band-switch waits shortened (design notes 2.85, 2.86, 7.21, 7.22, 9.24 to 9.27 and 9.32).
     - The README's CI time, with each bench's share. Open where a bench misses its line (ci_cpu).
   * - R26
     - Quadrature passed on its fixed samples with little to spare: the pooled sigma of a phase spacing was 1.35 to 1.69 deg against the plan's 1.2, so about one part in 80 would miss 5 deg at ss.
     - risks quadrature under mismatch
     - The buffers' input stage was sized in three recorded attempts (1.04, 1.30 and 2.60 um2 of gate against 0.78). The best gave 1.265 deg at ss, still over 1.2, took 19% off every band, and each attempt's low trip point left the phases high for 67.6 to 74.7% of the period. The first buffers were kept, and the ring's own share (0.92 to 1.04 deg) is the next step (design notes 4.3 to 4.8).
     - ``make quad-sigma`` prints the pooled sigma and largest spacing error at every corner from the quad bench's samples (tests/test_quadrature.py). Open: with the first buffers the pooled sigma is 1.426 to 1.780 deg (1.780 at ss) in the sign-off run on commit ab3fba3, and the row's worst is 4.179 deg, on the pending list (quadrature_sigma).

8. Read-through of the cost cuts and the noise plan
===================================================

The CI-cost cuts, the sign counts and the model's judging of every pair were read again from their diff, their benches and their sign-off logs, without new runs. The plan's paragraph on noise had been read by a second reviewer with the V2I, ring, pump and filter netlists (design review R27 and R28), and the noise bench now measures what those findings name. The findings and what covers them are listed below.

.. list-table::
   :header-rows: 1
   :widths: 4 36 10 25 25

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run, and status
   * - T1
     - A ring start halted at the first check where it was judged good, and note 2.86 compared the cut only at tt, where every start at vctrl = VDD failed. At sf and -40 C the high level at VDD lies within 0.7% of VDD of the 90% line, so an early verdict on fewer cycles could pass a start that a run to the window's end fails.
     - risks a false pass
     - An early good verdict stands only with every level 1.5% of VDD clear of the swing lines; any other start runs to the first window's end (design notes 2.92).
     - tests/test_ring_bench.py; the ring bench at sf and ss, -40 C, with the rule, against runs without halts at 30 and 50 steps a cycle (design notes 2.92). Open: at sf and -40 C the verdicts still move with the step (ring_step_verdicts).
   * - T2
     - The loop bench's transistor decks preset their state through .ic and skip gmin stepping, but never refused ngspice's transient fallback, which drops every .ic.
     - risks a false pass
     - Every preset run of the loop bench fails where its log holds the fallback's note, and missing nodesets only cost time (design notes 7.24).
     - tests/test_loop_measure.py; the loop bench at tt gave the figures of the CI run.
   * - R27
     - A bias-path source reaches the frequency by where it enters, through Kvco/f from vctrl or as a dI/I from the sum onward.
     - would misdirect the jitter mend
     - The noise bench splits the bias path into its control and sum sides, thermal and flicker, and by device (design notes 10.12 and 10.13).
     - Noise bench at tt: control side 6.85 and 6.54 ps, sum side 12.74 and 7.08 ps (thermal and flicker) with the 200 kOhm floor filter. Open: bias_noise_line.
   * - R28
     - A larger floor share, heavily filtered, moves noise rather than removing it.
     - would misdirect the jitter mend
     - The floor chain's noise is measured apart (38% of the bias path's density at 1 MHz, thermal, with the first filter), and its filter's corner is the lever before its share. The resistor was doubled, and a larger capacitor delayed the bias start past 4 us (design notes 10.13, 10.19 and 10.20).
     - Noise bench at tt, the floor chain's share by device. Open: bias_noise_line.

9. Read-through of the characteristics
======================================

Three entries of the README and the datasheet disagreed with the project's own notes and pump bench. The finding is listed below. No new run was made for it.

.. list-table::
   :header-rows: 1
   :widths: 4 36 10 25 25

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run, and status
   * - T3
     - The documents gave range_high and quadrature as met and a 2.5 uA pump unit, which the drawn ring, mismatch and the pump bench contradict.
     - misleads a user
     - Characteristics corrected (design notes 11.6).
     - Documents only. Open: ring_layout, quadrature_sigma.
