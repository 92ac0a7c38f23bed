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
     - vco bench rows range_low, range_high and band_overlap at all five corners and both temperature ends, on the schematic: 270 MHz worst lowest and 658 MHz worst highest frequency, band overlap 3.8% at ff and 125 C (open). Open for the extracted ring (layout not built).
   * - 2
     - A pump current from a constant-gm reference goes as 1/(beta R^2), so a table entry set at typical leaves 0.8 to 4.1 MHz of bandwidth at the corners.
     - blocks bw rows and phase margin
     - The pump's unit current is a fraction of vmid across an rppd of the filter resistor's width, so Icp R is a voltage ratio. The table is generated from the five corners' fits.
     - Built into orplex_cp. The pump bench (Icp per code at every corner) and the model bench rows bw_low, bw_high and phase_margin are open (not built).
   * - 3
     - A three-step binary search on an uneven bank can stop a whole step below the target band, so vctrl pins at 3VDD/4 (ss, N = 12, band 7 counting 33 picks band 6).
     - blocks lock at some corners
     - A fourth compare keeps the nearer of the band and its upper neighbour. New row lock_window.
     - tests/test_tuning.py holds the rule's cases, among them the band 6 and band 7 case. The loop bench picks its band with the same rule. The model cold start across a band edge and the lock_window row are open (model not built).
   * - 4
     - 32-cycle windows cannot see a steady error under 3.1%, so a loop pinned at 585 MHz for 600 MHz is declared locked and never sets lol.
     - blocks cold lock
     - ACQUIRE needs 128 +-1 fb counts in 128 reference cycles. LOCKED keeps a running count and sets lol on a drift of 2.
     - Logic bench cases 1%, 2.5% and 5% short of the target. Open (logic not built).
   * - 5
     - A new N written during SEARCH or ACQUIRE leaves the loop in FAIL with no exit, lol can leave lock set, relock at band 4 runs the clock 2.1 times fast, and FAIL needs software.
     - blocks start every time
     - N latched at SEARCH, any NDIV or band change restarts at BIAS, auto_relock resets to 1, the band is kept on lol, FAIL retries from BIAS.
     - Logic bench with NDIV written in every state. Open (logic not built).
   * - 6
     - vctrl can reach 0 V or VDD in pull-in, where the ring runs near 2 GHz at ff, beyond a divider sized for 1.6 GHz.
     - blocks divider headroom
     - Control range 0 to VDD named apart from the window. Divider sized for band 7 at vctrl = VDD at ff plus 10%. Start-up and margins judged at 0 V and VDD.
     - orplex_div designed to the fastest frequency. The vco bench prints every band at 0 V and VDD. The div bench (divider_headroom) and the ring and margins rows at both rails are open (not built).
   * - 7
     - A 2/4 um hold switch and a 30 kOhm vmid divider charge C1 with a time constant near 1 us at ss -40 C, so the first search count reads up to 17% slow.
     - costs search accuracy
     - The hold path (vmid buffer and switch) charges C1 within 1% during BIAS at every corner, 3 kOhm or less at ss -40 C.
     - Built into orplex_cp (buffered vmid). The hold-settling bench and the model's measured hold resistance are open (not built).
   * - 8
     - Simple 0.26 um mirrors mismatch up and down by +18% and -41% at the window's ends, so the static offset reaches 70 to 105 ps.
     - costs lock margin
     - The replica amplifier and long mirrors match the currents within 5% over the window. Reset delay 100 to 150 ps at ss.
     - The loop bench at ss (lock_corners), 14.2 ps of phase error after lock. The pump bench's static offset figure is open (not built).
   * - 9
     - Four buffers into 0.5 pF take about 2.8 to 3.0 mW, not 2.4.
     - minor
     - Buffers budgeted at 3.0 mW.
     - loop bench power_mw at tt (power and power_stretch rows), 4.02 mW with the four buffers and their loads. The split by supply branch is open.
   * - 10
     - The CPU plan left out fault reruns and model refits, and the loop rows started last, at 50 to 87 minutes on 8 cores.
     - costs CI time
     - Loop run 3 us, loop rows first, faults aimed at short benches.
     - The loop bench prints its own run time. At tt its 3 us run took 3103 s (1.2 s a simulated ns), well over the plan's estimate, so the bench's limit is 90 minutes and the specification's split run is on the pending list (design notes, loop run time). The whole sign-off run's wall time is recorded in the README.
   * - 11
     - The fb domain runs to 250 MHz and its crossing had no constraint.
     - minor
     - fb at 4 ns, clocks asynchronous, Gray skew bounded.
     - The flow's slack at slow and fast. Open (flow not built).
   * - 12
     - Rising-edge spacings alternate between tr and tf, so 12% of tr - tf spends the whole 5 degrees of quadrature.
     - blocks quadrature
     - Both starving currents mirrored from one branch, latches sized for tr and tf within 3%.
     - Built into orplex_v2i and orplex_ring. The quad bench at five corners and the ring bench's tr and tf figures are open (not built).
   * - 13
     - Bias-line noise had no budget line. A stand-in V2I at 0.26 um gave 44 ps of integrated jitter.
     - blocks jitter
     - Bias devices long, large and degenerated, floor current filtered on its own gate, a 5 ps budget line.
     - Built into orplex_v2i and orplex_ring. The noise bench split by source and .noise of the V2I are open (not built).
   * - 14
     - Quadrature had no mismatch budget. A stand-in gave 2.4 degrees sigma a spacing.
     - blocks quadrature
     - 1.2 degrees sigma a spacing sets the ring devices' and the buffers' first stage area.
     - The quad bench with 10 samples at every corner. Open (not built).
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
     - vco rows at -40 and 125 C at every corner. The model and pump rows are open (not built).
   * - 18
     - A model fitted inside the window with fixed pump currents cannot show a pinned loop or a late precharge.
     - costs model fidelity
     - Fit f from 0 to VDD, pump currents against vctrl, and the hold settling.
     - model_agreement at a lock near the window's edge. Open (model not built).
   * - 19
     - Benches could start where it is comfortable.
     - costs the rows' honesty
     - Loop and quad benches start in the band the search rule picks at that corner, the pump bench carries the real loads, ACQUIRE moves one band on a pinned count.
     - The loop bench picks its band from the corner's measured tuning by the search rule and prints why (band 5 at tt, 7 at ss, 3 at ff). The quad bench and the logic's pinned case are open (not built).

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
     - A second lol within 1024 reference cycles of a relock starts a new search instead of ACQUIRE with the same band.
     - A logic bench case with the loop pinned 0.5% off frequency, which must end in a new search and a lock. Open (logic not built), listed in the pending list.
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
