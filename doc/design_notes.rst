=====================
Orplex design notes
=====================

Each note records a failure met while the first transistor loop was built, with its cause and its fix. Figures come from the schematic with estimated wire loads unless a note says otherwise. Block figures were measured with each block's own development testbench, which is not committed. Notes marked open are on the pending list.

1. Behavioural loop
===================

1.1 First fb edge read as an edge at time zero
----------------------------------------------
The behavioural feedback square started high, so the edge detector saw an edge at t = 0, held dn for 9 ns and slipped a cycle. Both inputs now start low, with the first reference edge at 4 ns and the first fb edge at 5 ns.

1.2 Expression functions
------------------------
ngspice parameter expressions know neither pi nor atanh, and the run stopped with a formula error. The constants are written out in the deck.

2. Oscillator
=============

2.1 Latch too weak to leave the even-ring state
-----------------------------------------------
With a weak tail the ring settled in the even-ring latched state (n1 and n3 both high), because the NMOS latch could not resolve RSNM_H. The latch tail was raised to 3/4 of the PMOS starving current and the latch devices made 2 um at 0.13 um.

2.2 Rise twice as slow as fall
------------------------------
With equal P and N starving currents tr was about twice tf, because each latch holds a rising node down until its partner falls. The NMOS starving current was cut to about a tenth of the PMOS current, so the latch does most of the pull-down.

2.3 Band bank off capacitance
-----------------------------
A bottom-switched MOS capacitor keeps about 20% of its value when switched off, which held band 7 near 620 MHz. A transmission-gate bank (2.4 fF off against 45 fF on) gave a partial-swing mode and stuck states in band 0. The bottom switch was kept and the ring currents raised (PMOS starving sources 72 um).

2.4 Transconductor in triode
----------------------------
Summing the transconductor and floor currents directly in the vbp diode left vbp near 0.3 V and the transconductor in triode. The currents now add in a separate wide PMOS diode (vbi), and vbn and vbp are both copied from it.

2.5 Stuck mid-rail state at high current
----------------------------------------
Once the PMOS mirror saturated at high current, the latch tail current exceeded the PMOS current and the ring held a node at mid-rail. The vbn diode was widened (4 um) so the tail follows the PMOS current.

2.6 Latch returned straight to vss
----------------------------------
A latch pull-down returned straight to vss matched tr and tf at 600 MHz (1.036) but did not oscillate within 30 ns at vctrl = 0 V in band 0. The tail biased from vbn was kept, because its current tracks the starving current.

2.7 Ring held at its symmetric operating point (open)
-----------------------------------------------------
In the vco bench at tt and -40 C the ring did not start in band 0 at vctrl of 0 V and VDD/4 within 80 ns from its DC operating point, and started only when vctrl reached VDD/2. With all four nodes exactly equal the circuit is exactly symmetric and a noiseless run can stay at the metastable point (0.56 V). The oscillator benches now start from a state on the cycle, and start-up from the symmetric presets with mismatch is left to the ring bench, which is not built. The ring_start row stays open.

2.8 Control gain compresses above VDD/2 (open)
----------------------------------------------
Above about 0.65 V vbp falls to 0.13 V and its NMOS copy enters triode, so the frequency rises only about 1% from 0.9 V to VDD and Kvco/f near VDD/2 is not the planned 0.7 /V. At tt band 5 runs 388 MHz at 0.3 V, 597 MHz at 0.6 V and 674 MHz at 0.9 V. A lower-density PMOS starving source or a cascoded copy is the next step.

2.9 Rise and fall delays at the skewed corners (open)
-----------------------------------------------------
tr against tf is +4.5% at tt (2.0 degrees), 3.0 degrees at ss, -1.8 degrees at ff, -4.9 degrees at sf and +12 degrees at fs, at 600 MHz, and drifts from 0.61 at vctrl = 0 V to 1.30 at VDD. The 3% target of the review's finding 12 is not met. The quadrature row stays open.

2.10 Swing at the highest current (open)
----------------------------------------
At band 7 with vctrl of 0.9 V or more the ring's high level is 1.06 V, under the 90% of VDD that the start-up row asks for. This shows at tt and at ff and 125 C.

2.11 Band overlap at ff and 125 C (open)
----------------------------------------
In the sign-off run band 3 reaches 466.6 MHz at 3VDD/4 and band 4 starts at 453.5 MHz at VDD/4 at ff and 125 C, an overlap of 3.8% of band 3's span against the 10% row. Two causes add up: the step from band 3 to band 4 is the bank's largest (1.22 against the planned 1.15), and the hot corners' window ratio shrinks to about 1.3 because the control gain compresses above VDD/2 (note 2.8). Evening out the bank's weights and restoring the V2I's range are the fixes. The band_overlap row stays open.

2.12 Start state lost at ss and -40 C
-------------------------------------
In a sign-off run the vco bench stopped at ss and -40 C on its first point (band 0, vctrl 0 V), which never oscillated. The divider's dynamic nodes have no DC solution there, so gmin and source stepping failed and ngspice fell back to its bounded transient operating point. That fallback drops every .ic, so the ring sat at its symmetric point (n0 0.59 V, n1 0.57 V), and 10 ns of it left the constant-gm reference half started (vbn 0.10 V, pb still rising from 0.35 to 0.52 V). The oscillator benches now take their start state in two steps. A DC solution of the V2I, ring and buffers without the divider, with the ring held in its preset state, gives nodesets for every node. The transient run then holds the ring's presets and every divider net (at 0 V) through its operating point, which Newton solves at once from the nodesets at every corner tried, so no gmin stepping and no fallback is used. A start with uic from the same solution was tried first and rejected, because the models' internal gate nodes start at 0 V and pulled the floor filter node from 0.47 to 0.21 V, which took 300 ns to recover.

3. Divider
==========

3.1 Charge sharing in the first TSPC stage
------------------------------------------
With the clocked PMOS at the supply end, charge in the PMOS stack lifted an internal node to 0.55 V during evaluation, a runt pulse mis-clocked the next cell, and N = 12 counted 11. The clocked PMOS now sits next to the output node in both flip-flops of every cell.

3.2 Leakage at low frequency and high temperature (open)
--------------------------------------------------------
At ff and 125 C an N = 9 interval split into 5 and 4 at 97 MHz, most likely a dynamic node leaking during the long holds of cells 2 and 3. The divider is correct from 150 MHz up there, which covers every frequency the loop reaches. A weak keeper on the stage-3 outputs of cells 2 and 3 is the planned fix.

3.3 No operating point at ss and -40 C
--------------------------------------
The oscillator benches stopped at ss and -40 C with "Transient op failed, timestep too small". The divider alone showed it: its dynamic nodes have no well-defined DC solution there, and gmin and source stepping both failed. ngspice's rshunt of 1 TOhm (1 pA on every node, far below device leakage) lets that operating point converge, but the same shunt on every run stopped the V2I's operating point at tt. A run whose operating point fails is therefore tried once more with the shunt. A weak keeper on the divider's dynamic nodes (note 3.2) would remove the need.

4. Output buffer
================

4.1 Duty-cycle distortion
-------------------------
The fixed input stage switches at 0.55 V with a weak PMOS, which gave -58 ps of duty-cycle distortion. Stages 2 to 4 are skewed alternately (P/N about 1.0, 2.4 and 2.2), which leaves -3 ps at tt.

4.2 Slow edges at ss
--------------------
A 24/46 um output stage gave 91 ps edges at ss and 125 C. It was raised to 28/62 um, which costs 0.04 mW a buffer.

5. Phase-frequency detector
===========================

5.1 Reset pulse too long
------------------------
Four minimum inverters in the reset path gave 360 ps at tt. Two inverters skewed for the reset edge, the last split per side, give 102 ps at tt and 149.5 ps at ss and 125 C.

5.2 Runt output pulse
---------------------
A reset path faster than the output NAND's fall made the up pulse a runt, which is a dead zone. The output NAND3 pull-down was widened to 3 um.

5.3 Complement outputs
----------------------
A transmission-gate complement could not pass a 150 ps pulse at ss, and a cross-coupled deskew pair swallowed short pulses. Three-stage and two-stage inverter paths sized for equal delay now keep up and upb within 12 ps.

5.4 Power-up state
------------------
A DC state with up held high is stable, so a loop started from its operating point began with a 19 ns pump pulse. Loop benches preset the PFD's idle state (upn and dnn high).

5.5 Gain near zero phase (open)
-------------------------------
The reset NAND falls faster when one input switches alone than when both switch together, so the late side's pulse shrinks as the offset grows. The average (up - dn) time is 1.65 times the phase offset within 50 ps and 1.0 beyond 100 ps at tt. The transfer is monotonic with no dead zone. Moving the gate inputs to the bottom of the NAND4 stacks gives 1.2 to 1.36 but a 184 ps reset pulse at ss, outside the 100 to 150 ps of finding 8. The model must take the measured PFD gain.

6. Charge pump and filter
=========================

6.1 Hold amplifier feedback polarity
------------------------------------
The first hold buffer had its feedback on the wrong input and latched. The inputs were swapped.

6.2 Matching amplifier oscillation
----------------------------------
The up-current matching amplifier rang near 10 MHz because its gate node carries about 2.5 pF of leg gates. The dump sink was moved to the NMOS gate line, the replica reduced to 2 units, the tails cut to 1.25 uA and a 1 pF Miller capacitor added.

6.3 Shared steering switches
----------------------------
One steering switch carrying every leg did not match the 1-unit replica's drop (2.7% mismatch). Switches scaled per leg bring it under 0.5%.

6.4 Hold gates in series with vctrl
-----------------------------------
Transmission gates in series with vctrl leaked 7 nA at ff and 125 C or dropped enough for -5.6% mismatch at ss, code 7. Hold now acts in the switch drive logic.

6.5 Dump buffer too weak
------------------------
A single-stage dump buffer drifted 60 to 330 mV when one side was steered to vctrl. A two-stage buffer holds the dump node within 16 mV.

6.6 Short pulses lost
---------------------
Minimum-size drive gates lost pulses of 100 ps or less at ss and -40 C, a dead-zone risk with a 100 ps reset pulse. The drive gates were doubled.

6.7 Hold gate length
--------------------
At ss and -40 C a 0.13 um transmission gate is about three times as resistive as one at 0.3 um. The hold gate uses 0.3 um.

6.8 C1 settling through the filter resistor (open)
--------------------------------------------------
The hold path measures 456 Ohm at ss and -40 C, well under the 3 kOhm of finding 7, and vctrl settles within 1% in 587 ns. C1 charges through the 12 kOhm zero resistor, though, so it needs at least 4.6 R C1 (1.7 us at tt, 2.2 us at ss and -40 C) to settle within 1%. The finding's 640 ns of BIAS leaves C1 25% short at ss and -40 C. The logic's BIAS state must last about 2.2 us (110 reference cycles), which moves the cold-lock budget from 9.4 to about 11 us. This is on the pending list under the logic.

7. Closed loop
==============

7.1 Split of the closed-loop run
--------------------------------
The whole transistor loop (about 460 PSP devices on one thread) ran at 1.2 s of CPU a simulated ns in the first loop bench, so its 3 us settling run took 3103 s at tt and 52 to 58 minutes a corner. That is over the 30 minutes a corner after which the specification splits the closed-loop run in two, so the loop bench now runs the four steps below at each of tt, ss and ff. Every step prints when it starts and when it ends, with the CPU time of its ngspice runs.

1. The search rule picks the band from the oscillator's frequency at vmid in one fast band sweep (three binary steps from band 4 and a last compare with the upper neighbour). The block fits of the model are then measured at the corner with that band's tuning curve from 0 to VDD, and the same curve serves the settling run, the trim and the model. A DC sweep of the V2I, loaded by the ring's gates, maps vctrl to vbp. The pump code is the pump-current table's entry for the band and N = 12. The table still holds its placeholder value of 4 in every entry.
2. The settling run. PFD, pump, filter and V2I are transistors. The ring, buffers and divider are one behavioural phase integrator whose frequency is the measured curve read through vbp, so the V2I's own lag stays in the loop. Its fb leaves through a kit buffer with 100 ps edges. The V2I is loaded by an orplex_ring instance whose four nodes are tied together, which keeps every starving and tail gate on vbp and vbn without an oscillation to follow. The run starts 20 mV above the behavioural lock point with the reference 1 ns early, lasts 3 us at a 200 ps maximum step and prints phase_err_ps over its last 20 reference cycles.
3. The transistor run. Every block is transistors, started from the settling run's final vctrl and C1 voltage with the ring preset on its cycle. The oscillator first runs free for 400 ns (the PFD's fb input held low and no reference edge, so the pump stays idle), which charges the band bank's floating plates (note 7.9) and checks that every fb interval holds 12 ph0 cycles. Every later run presets each plate from that free run. Open-loop pre-runs of 45 ns read the frequency over their last 20 ns and their first fb edge. vctrl and C1 are trimmed together, first by the secant from the pre-run point to the curve point beyond the target and then by the secant of two pre-runs, until the frequency is within 0.3 MHz of 600 MHz or two trims are spent. The reference is placed so that its edge at the PFD input leads the last pre-run's first fb edge by 500 ps, the kit buffer's measured delay included. The run lasts 25 reference cycles at a 33 ps maximum step. It prints cycles, count_errors (fb intervals that do not hold 12 ph0 cycles), sign_errors and power_mw over the last 20 cycles. The net pump charge of a cycle is C1 dv(zero) + C2 dv(vctrl) between the midpoints before and after its reference edge, with C1 and C2 from an AC run of the filter at the corner. A cycle with more than 20 ps of error must have a charge of the sign of its error (fb late needs a positive charge). The bench fails when no cycle has more than 20 ps of error, since the sign would then judge nothing.
4. The model (the edge-by-edge loop with this corner's block fits) starts from the transistor run's state at its first fb edge, with its frequency scaled by the last pre-run's frequency over the fit's frequency at that vctrl. model_err_pct is the largest difference of the two phase-error sequences as a share of the 500 ps step.

The results below come from the committed bench on the schematic with estimated wire loads. tt and ss were run by ``signoff sim signoff/orplex.toml loop``. ff was run by ``signoff sim`` with the earlier 150 ns free run (7.36 ps, 25 cycles, no count or sign error, 4.702 mW, 13.49%) and again outside signoff with the committed bench, whose figures are listed.

.. table:: Loop bench results

   ========================  ==================  =======  =======  =======  ======
   Figure                    Run                 tt       ss       ff       Limit
   ========================  ==================  =======  =======  =======  ======
   band (search rule)        step 1              5        7        3
   phase_err_ps              settling run        29.68    39.52    7.36     50
   cycles                    transistor run      25       25       25       10 min
   count_errors              transistor run      0        0        0        0
   sign_errors               transistor run      0        0        0        0
   power_mw                  transistor run      4.016    3.569    4.703    9 (tt)
   model_err_pct             model               11.75    13.77    14.46    20
   ========================  ==================  =======  =======  =======  ======

The hand-over at each corner is listed below. Frequencies are those of ph0 on transistors with the pump idle.

.. table:: Hand-over from the settling run

   ==============================  ============  ============  ============
   Quantity                        tt            ss            ff
   ==============================  ============  ============  ============
   vctrl from the settling run     0.5797 V      0.4972 V      0.7150 V
   C1 from the settling run        0.5809 V      0.4964 V      0.7150 V
   free run, first 20 ns           600.763 MHz   599.343 MHz   601.320 MHz
   free run, after 400 ns          601.296 MHz   604.723 MHz   599.996 MHz
   pre-run 0 from the presets      599.693 MHz   603.836 MHz   599.724 MHz
   trims                           +0.73 mV      -9.44 mV,     none
                                                 -2.64 mV
   last pre-run                    600.016 MHz   599.940 MHz   599.724 MHz
   first fb edge                   12.961 ns     13.226 ns     12.788 ns
   kit buffer delay                86.4 ps       113.7 ps      68.1 ps
   ==============================  ============  ============  ============

The CPU time of each step, as the bench prints it (ngspice runs only), is listed below. The block fits include the band's tuning curve. The tt and ff runs shared the machine with each other.

.. table:: CPU time per step

   ==============================  ======  ======  ======
   Step                            tt      ss      ff
   ==============================  ======  ======  ======
   1, band search and V2I map      31 s    31 s    40 s
   1, tuning curve and block fits  191 s   176 s   209 s
   2, settling run                 115 s   121 s   116 s
   3, transistor run               532 s   449 s   539 s
   4, model                        0 s     0 s     0 s
   Total                           869 s   777 s   904 s
   ==============================  ======  ======  ======

The settling run at tt ends in a ripple of about 30 ps with a period near 0.1 us, which sets its figure. The three corners took 43 CPU minutes in all against the 45 planned, so the bench keeps signoff's default time limit.

The whole transistor settling run of the first bench is kept as ``make loop-transistor`` (3 us, every block transistors, band from the search rule, 20 mV above the refined lock estimate and the reference 1 ns early). It prints its own phase_err_ps and power_mw and is no part of the sign-off run. It was checked at tt with a 0.45 us stop, where it started, measured and printed. The whole 3 us run was not run here.

7.2 Lock-point estimate
-----------------------
The first version refined the lock vctrl with the slope of the tuning segment above its estimate. Band 5 bends sharply near VDD/2 at tt, so the start point was 3.6 mV from the vctrl the loop settled at (0.5747 V), not 20 mV. The whole transistor run (``make loop-transistor``) refines the estimate by regula falsi on its measured points, two steps.

7.3 Oscillator sweep settling
-----------------------------
The first vco bench stepped band and vctrl through one long run, holding each point 60 ns and measuring its last 35 ns, and a corner took 21 minutes. A step from VDD to 0 V still moved the frequency by 3% between 45 and 60 ns (band 7 at tt and 125 C: 735, 624, 569 and 554 MHz over successive 15 ns), because the V2I settles with a time constant near 20 ns. The stepped values were therefore biased, and in a first sign-off attempt the loop bench's lock estimate at tt landed 26 mV above the vctrl the loop settles at. Every point is now its own run from its own operating point, held 35 ns and measured over the last 25 ns. At tt a point run this way gave 597.8 MHz at 0.5747 V, the vctrl at which the loop settles at 600 MHz. The sign-off run recorded in the README used the point-by-point version, and its estimates lay 2 to 17 mV from the settled vctrl.

7.4 V2I pole in the loop path (open)
------------------------------------
The 20 ns settling above is a pole near 8 MHz between vctrl and the ring current, which costs about 11 degrees of phase margin at a 1.6 MHz crossover. The model must include it, and the V2I's mirror nodes (about 1 pF of gate on the summing diode) are the place to raise it.

7.5 Operating point that never finished
---------------------------------------
In the sign-off run the vco bench at fs and -40 C was stopped by its 30-minute limit at its first point. Gmin and source stepping had failed, and ngspice's last resort, 10 us of transient in 100 ns steps to find the operating point, was still running. Every run now sets that transient to 10 ns in 1 ns steps, with which the same point converged and finished in 33 s.

7.6 Feedback at mid-rail at the settling run's operating point
--------------------------------------------------------------
The first settling run at tt placed the behavioural fb's first rising edge 10 ns after the start, which is half an fb period after a falling edge, so fb sat at mid-rail at the operating point. vctrl then fell from 0.5865 to 0.39 V in the first 29 ns instead of rising on the first up pulse, the phase error passed half a reference period and the loop slipped a cycle before it settled near 0.7 us. The first fb edge now comes 5 ns after the start, where fb is at its low level at the operating point, and vctrl rises from the first reference edge on. That run still met lock_tt (18.2 ps), because it settled within the 3 us.

7.7 Hand-over trim from the tuning curve
----------------------------------------
In a hand run of the transistor step at tt, the first pre-run gave 593.07 MHz at 0.5653 V. A trim by the slope of the curve's 0.3 to 0.6 V segment (684 MHz/V, +10.1 mV) left the oscillator slow, so the first error was 410 ps rather than 500 ps and grew in the next cycle. The secant from the pre-run point to the curve's 0.6 V point (466 MHz/V, +14.9 mV) gave 601.28 MHz. That residual 1.28 MHz turned the 500 ps step into an overshoot to -215 ps, still -105 ps after 24 cycles. A second trim by the secant of the two pre-runs (554 MHz/V) now follows, and the reference is placed on the fb edge of a pre-run from the trimmed state. At tt that left 600.18 MHz.

7.8 One transistor cycle short
------------------------------
The same hand run measured 24 cycles instead of 25, because the half-cycle sample after the last reference edge fell on the stop time. The run now stops 2 ns later.

7.9 Band bank plates charging in the transistor run
---------------------------------------------------
The first transistor run at ss (band 7, every bank unit switched out) overshot the 500 ps step to -929 ps and was still at -841 ps after 25 cycles, although its pre-run had read 600.12 MHz. A free run at the same vctrl (0.498 V) showed the cause. Its frequency rose from 600.07 MHz in the first 20 ns to 604.61 MHz after 265 ns and was still rising, and of the 68 nets of the oscillator without its divider and buffers only the 24 bank plates moved (by about 60 mV in their cycle means between 60 and 280 ns). A plate floats while its unit is switched out, so the operating point leaves it with a charge that the oscillation then pumps away over hundreds of ns.

The transistor run now starts with a free run (150 ns at first, 400 ns since note 7.10) and presets every plate in the later runs. Each plate is taken at the moment of the last three cycles when the ring nodes come nearest their preset levels, and is moved together with its own ring node onto that node's preset level, so that the charge across the capacitor is kept. From such a preset the frequency at ss settled within about 30 ns and then moved by 0.17 MHz in 80 ns. Two simpler presets failed first. Plates set to their means over the last cycle read 612.16 MHz against 602.88 MHz at the end of a 400 ns free run, and plates sampled a fixed eighth of a cycle after the last n0 rise still drifted by 2.5 MHz in 160 ns. Note that a tuning point measured within tens of ns of its operating point reads the bank before its plates have charged.

7.10 Wrong-sign cycle and model agreement at ss
-----------------------------------------------
With a 150 ns free run, the transistor run at ss settled to a steady error near -198 ps while the pump delivered -6.5 fC in every reference cycle, which is the error of a loop tracking an oscillator whose frequency still rises. The bank plates were still charging at the end of the free run (599.34 MHz at first and 602.70 MHz after 150 ns). The cycle that crossed zero error on the way (-26.0 ps) carried +0.1 fC, so lock_sign counted one wrong-sign cycle, and the model, which holds no such drift, differed by 37.58% of the step. At tt and ff the free run moved by only -0.37 and -1.32 MHz, and both rows were met there. The free run now lasts 400 ns. At ss the frequency then reached 604.72 MHz in the free run, the transistor run came back to -13.7 ps within 20 cycles, no cycle had the wrong sign and the model agreed within 13.77%.
