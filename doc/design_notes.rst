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
Above about 0.65 V vbp fell to 0.13 V and its NMOS copy entered triode, so at tt band 5 ran 388 MHz at 0.3 V, 597 MHz at 0.6 V and 674 MHz at 0.9 V. The V2I part of this is mended. vbp now comes from its own diode line at half the old current density and stays at 0.23 V or more at 3VDD/4 at tt, so its copy stays in saturation.

Most of the compression lies in the ring, though. In the upper half of the window the starving sources are set well above the current that the stage's switching devices pass, so the frequency follows the bias current only weakly (about as its 0.25 power at tt). Halving the PMOS starving current moved band 7 at 3VDD/4 by 1% at tt, and halving the latch tails moved it by 1% at ff and 125 C. In development runs at tt, PMOS switches widened from 6 to 9 um raised the top by 8% and NMOS switches widened from 2 to 3 um raised it by 5%, but the ratio from VDD/2 to 3VDD/4 rose only from 1.13 to 1.15 and 1.17. The gain near VDD/2 measured by the vco bench's deck at three levels 60 mV apart (schematic with estimated wire loads) is given below.

==========  ======  ====  ==================  ============  ============
Corner      Temp.   Band  f at VDD/2           Kvco/f below  Kvco/f above
==========  ======  ====  ==================  ============  ============
tt          27 C    4     628.9 MHz           1.08 /V       0.76 /V
ff          125 C   3     548.3 MHz           0.47 /V       0.37 /V
==========  ======  ====  ==================  ============  ============

Kvco/f across VDD/2 is 0.92 /V at tt and 0.42 /V at ff and 125 C, against the planned 0.7 /V. A rework of the stage (switch widths against the bank's fixed load) is the remaining step. It belongs to the ring's own corner work, because it moves the latch margins and start-up.

2.9 Rise and fall delays at the skewed corners (open)
-----------------------------------------------------
tr against tf is +4.5% at tt (2.0 degrees), 3.0 degrees at ss, -1.8 degrees at ff, -4.9 degrees at sf and +12 degrees at fs, at 600 MHz, and drifts from 0.61 at vctrl = 0 V to 1.30 at VDD. The 3% target of the review's finding 12 is not met. The quadrature row stays open.

2.10 Swing at the highest current (open)
----------------------------------------
At band 7 with vctrl of 0.9 V or more the ring's high level is 1.06 V, under the 90% of VDD that the start-up row asks for. This shows at tt and at ff and 125 C. After the V2I and bank changes of notes 2.8 and 2.13 to 2.15 it is 1.066 V at tt and 1.103 V at ff and -40 C, both at band 7 with vctrl at VDD (development runs of the vco bench's deck, schematic with estimated wire loads).

2.11 Band overlap at ff and 125 C
---------------------------------
In the sign-off run band 3 reached 466.6 MHz at 3VDD/4 and band 4 started at 453.5 MHz at VDD/4 at ff and 125 C, an overlap of 3.8% of band 3's span against the 10% row. Two causes added up. The step from band 3 to band 4 was the bank's largest (1.22), and each band's span over the window had shrunk to about 1.25 at the hot corners (note 2.8). The floor current was cut and the bank re-weighted (notes 2.13 to 2.15). Each of the ten runs below is the vco bench by `signoff sim` (schematic with estimated wire loads).

==========  ======  ==========  ==========  ===========  =======
Corner      Temp.   f_lo        f_hi        Overlap      CPU
==========  ======  ==========  ==========  ===========  =======
tt          -40 C   119.5 MHz   1244.4 MHz  82.2%        82 s
tt          125 C   252.7 MHz   945.2 MHz   50.4%        81 s
ss          -40 C   83.5 MHz    971.8 MHz   86.8%        96 s
ss          125 C   212.0 MHz   770.6 MHz   62.1%        73 s
ff          -40 C   179.2 MHz   1544.4 MHz  77.7%        98 s
ff          125 C   294.8 MHz   1131.9 MHz  36.9%        91 s
sf          -40 C   108.0 MHz   1130.7 MHz  84.3%        88 s
sf          125 C   245.4 MHz   890.6 MHz   51.9%        87 s
fs          -40 C   133.6 MHz   1134.2 MHz  83.9%        82 s
fs          125 C   246.1 MHz   869.0 MHz   46.8%        79 s
==========  ======  ==========  ==========  ===========  =======

The least overlap is 36.9% (ff and 125 C, bands 6 and 7), the highest f_lo 294.8 MHz (ff and 125 C) and the lowest f_hi 770.6 MHz (ss and 125 C).

Fast and hot at low supply (ff, 1.14 V, 125 C), a crossing that the corners do not cover, gave 283.2 MHz, 1001.7 MHz and 33.3% in one run outside CI (vco bench by `signoff sim`, schematic with estimated wire loads). Slow and cold is the ss run at -40 C above, since ss is already at 1.14 V. Slow transistors with fast passives (ss, bcs, 1.14 V, 125 C), which raise the floor current of a slow ring, gave 233.7 MHz, 796.1 MHz and 55.5% (development run of the vco bench's deck at the window's ends, schematic with estimated wire loads).

2.12 Start state lost at ss and -40 C
-------------------------------------
In a sign-off run the vco bench stopped at ss and -40 C on its first point (band 0, vctrl 0 V), which never oscillated. The divider's dynamic nodes have no DC solution there, so gmin and source stepping failed and ngspice fell back to its bounded transient operating point. That fallback drops every .ic, so the ring sat at its symmetric point (n0 0.59 V, n1 0.57 V), and 10 ns of it left the constant-gm reference half started (vbn 0.10 V, pb still rising from 0.35 to 0.52 V).

The oscillator benches now take their start state in two steps. A DC solution of the V2I, ring and buffers without the divider, with the ring held in its preset state, gives nodesets for every node. The transient run then holds the ring's presets and every divider net (at 0 V) through its operating point, which Newton solves at once from the nodesets. No transient run of the ten in note 2.11 needed gmin stepping, and the DC solution without the divider needed dynamic gmin stepping at most. A run whose operating point still falls back to a transient one fails. A start with uic from the same solution was tried first and rejected, because the models' internal gate nodes start at 0 V and pulled the floor filter node from 0.47 to 0.21 V, which took 300 ns to recover.

The reference itself starts well inside BIAS. From en, at ss and -40 C, it conducts within 10 ns and every bias node is within 1% of its final value after 600 ns, a time set by the floor filter (development run of the V2I and the held ring at vctrl of 0 V, VDD/4 and VDD/2, schematic with estimated wire loads).

2.13 Bank steps cannot be equal
-------------------------------
The bank was meant to step by about 1.15 a band. A unit switched in adds a fixed capacitance and the frequency follows 1/C, so with three binary units the steps near band 0 are small and those near band 7 large whatever the weights. By that law, over a bank of 2.66, the least possible largest step is 1.206, against 1.22 for the old weights. The units are now 0.81, 1.72 and 3.61 um (1 : 2.12 : 4.46), set at ff and 125 C, where the top steps are largest, and within 0.5% of the optimum there. The largest step measured is 1.23, between bands 6 and 7 at VDD/4 (vco bench, ff and 125 C, schematic with estimated wire loads). Equal steps would need a decoded bank of seven units.

2.14 Band history held in floating plates
-----------------------------------------
A switched-out unit's plate floated, and its charge depended on the band history. At ss and -40 C band 7 at VDD/4 ran 318 MHz when started in band 7 and 276 to 297 MHz when reached from lower bands, because the plate had been left at 0 V and the unit's channel still formed on every high swing. Each plate is now held at the far rail by a 0.3 um device while its unit is out. A band reached from other bands then agrees with the same band started alone within 0.4% at ss and -40 C and 0.6% at tt and -40 C. The off capacitance also fell, which raised band 7 at 3VDD/4 at tt and -40 C from 1217 to 1244 MHz. These figures come from the vco bench and development runs of its deck (schematic with estimated wire loads).

2.15 Floor current and the hot bands' span
------------------------------------------
At ff and 125 C the transconductor already conducts at VDD/4 and the floor current is at its highest, so the bottom of each band sat close to the top. Cutting the floor from 18 to 12 uA raised band 7's span over the window from 1.23 to 1.34 there, while the top of the band moved by under 1% (development runs of the vco bench's deck at ff and 125 C, schematic with estimated wire loads).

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

7.1 Loop run time
-----------------
The plan expected about 20 minutes for 3 us of transistor loop. The loop bench at tt measured 1.2 s a simulated ns (4140 accepted and 1115 rejected time points a 100 ns, four Newton iterations each, about 460 PSP devices on one thread), and its 3 us run took 3103 s. The bench's time limit is set to 90 minutes with the measured figure beside it. The specification's split for runs over 30 minutes (a settling run with behavioural oscillator and divider fitted at the corner, and ten reference cycles on transistors started in lock) is not built and is on the pending list.

7.2 Lock-point estimate
-----------------------
The first version refined the lock vctrl with the slope of the tuning segment above its estimate. Band 5 bends sharply near VDD/2 at tt, so the start point was 3.6 mV from the vctrl the loop settled at (0.5747 V), not 20 mV. The bench now refines the estimate by regula falsi on its measured points, two steps.

7.3 Oscillator sweep settling
-----------------------------
The first vco bench stepped band and vctrl through one long run, and a step of vctrl moved the frequency by 3% over the next 15 ns, because the V2I then settled with a time constant near 20 ns. Points were next run one by one from their own operating points, 35 ns each, which cost about 200 CPU minutes for the ten runs.

The bench now runs once for each control level. The band code steps inside the run, since the bank switches at once while the bias follows vctrl alone, and one operating point (note 2.12) serves all eight bands. The first band waits 40 ns, because the bias moves slightly once the held ring starts to swing, and every later band 5 ns. Each window holds 3.2 periods of an expected floor (100 MHz for band 0 at VDD/4 and 280 MHz at 3VDD/4, rising 12% a band). A band that gives fewer than three edges is measured again alone in windows twice as long, which happens for bands 0 to 6 at VDD/4 at ss and -40 C. Every period in a window must swing through 10% and 90% of VDD at ph0 and through 25% and 75% at n0, or the bench fails. Bands reached by stepping agree with the same bands run alone for 200 ns within 0.6% (development runs at tt and at ss, both at -40 C, schematic with estimated wire loads).

The bench prints its own CPU time. It took 82 s at tt and -40 C and 81 s at tt and 125 C, and 14.3 CPU minutes for the ten runs in note 2.11, measured while other runs shared the machine.

7.4 V2I pole in the loop path
-----------------------------
The pole between vctrl and the ring current was near 8 MHz, which costs about 11 degrees of phase margin at a 1.6 MHz crossover. vbn and vbp were copied in series, and each of these nodes carries about 2 pF of ring source gate. vbp now has its own light diode (vbx) copied from the sum, so each line sees one heavy pole, and the vbn diode carries twice the sum at its old current density while the vbp diode carries four times the sum at half of it. The V2I now draws 0.60 mW at VDD/2 at tt against 0.32 mW before (0.92 mW at 3VDD/4).

The pole is the -3 dB point of each starving current in an AC run of the V2I loaded by the ring held on its cycle (`python -m orplex.tuning CORNER TEMP FOLDER`). The table below gives the lower of the PMOS and NMOS paths (schematic with estimated wire loads).

==========  ======  ==========  ==========  ==========
Corner      Temp.   VDD/4       VDD/2       3VDD/4
==========  ======  ==========  ==========  ==========
tt          27 C    19.3 MHz    29.1 MHz    40.2 MHz
tt          -40 C   18.4 MHz    30.6 MHz    44.4 MHz
tt          125 C   19.4 MHz    28.6 MHz    35.0 MHz
ss          -40 C   14.8 MHz    26.7 MHz    40.5 MHz
ss          125 C   16.7 MHz    25.7 MHz    32.0 MHz
ff          -40 C   22.9 MHz    34.2 MHz    48.4 MHz
ff          125 C   22.1 MHz    31.5 MHz    38.1 MHz
sf          -40 C   16.4 MHz    28.0 MHz    42.6 MHz
sf          125 C   18.2 MHz    27.4 MHz    34.2 MHz
fs          -40 C   18.5 MHz    30.5 MHz    44.1 MHz
fs          125 C   19.3 MHz    28.1 MHz    34.2 MHz
==========  ======  ==========  ==========  ==========

At VDD/2 every run is at 25.7 MHz or more. Toward VDD/4 the sum falls to the floor current and the pole with it, to 14.8 MHz at ss and -40 C, so the model must carry the pole as a function of vctrl where the loop locks low in its window.

7.5 Operating point that never finished
---------------------------------------
In the sign-off run the vco bench at fs and -40 C was stopped by its 30-minute limit at its first point. Gmin and source stepping had failed, and ngspice's last resort, 10 us of transient in 100 ns steps to find the operating point, was still running. Every run now sets that transient to 10 ns in 1 ns steps, with which the same point converged and finished in 33 s.

9. Loop model
=============

The loop model takes every parameter from block runs at the corner that it judges, made by ``orplex/fit.py`` with ngspice on the schematic with estimated wire loads. The model bench fits the blocks at its own corner and then evaluates every (band, N) that the band search picks there, with the pump code from the committed table. The pump-current table and the logic bench's parameter sets come from the same fits, made by ``python3 -m orplex.pump_table`` at all five corners and both temperature ends.

9.1 Fit method
--------------

Each block is run in its own folder with its next stage as load. The measurements are listed below.

.. list-table::
   :header-rows: 1

   * - Quantity
     - Run
     - Reduction
   * - f(band, vctrl)
     - the fast band sweep (V2I, ring, four buffers into 0.5 pF and the divider), every band at VDD/2, then the picked bands at 0, 1/4, 3/8, 7/16, 9/16, 5/8, 3/4 and 1 of VDD
     - ph0 frequency; bands are those the search picks for N = 8 to 12 from the frequencies at VDD/2
   * - Pump currents
     - V2I and pump, up or down steered to vctrl, vctrl forced, DC sweep 0 to VDD in 24 steps, each code
     - current into vctrl
   * - Hold path
     - the same deck with hold asserted, DC sweep in VDD/240 steps
     - zero crossing gives vmid, slope within 20 mV gives the resistance
   * - R, C1, C2
     - orplex_lf alone, AC 1 kHz to 1 GHz
     - least squares on the admittance, Y (1 + s R C1) = s (C1 + C2) + s^2 R C1 C2, which is linear in R C1, C1 + C2 and R C1 C2; the fit must match within 5% at every point
   * - PFD transfer
     - ref and fb through kit buffers, PFD into the pump, 23 offsets from -300 to +300 ps (every 10 ps within 50 ps) in one 2.5 ns-a-cycle run
     - offset between the rising edges at the PFD inputs against the up minus down on-time; the both-on time at zero offset is the reset pulse
   * - V2I pole
     - the oscillator bench's pole deck (V2I into the ring held on its cycle), AC at 3/8, 1/2 and 5/8 of VDD
     - the lowest -3 dB frequency of the PMOS and NMOS starving paths over the three levels, because the search leaves the lock within VDD/8 of vmid
   * - Divider delay
     - kit buffer, ph0 buffer into 0.5 pF and the divider at N = 12, 600 MHz
     - ph0 rise to the fb rise that it clocks
   * - Bias start
     - V2I and ring, band 4, vctrl at vmid, en rising at 2 ns, 700 ns (doubled while the end is not settled)
     - last cycle outside 1% of the settled frequency

The model's crossover and phase margin carry the measured PFD gain (the slope of the transfer within 50 ps of zero), the mean of the up and down currents at the lock vctrl, the fitted filter, the V2I pole and a delay of half a reference period plus the divider delay.

9.2 Fits of the first table run
-------------------------------

The first run of the table generator fitted the blocks with the V2I whose pole lay near 8 MHz, before the V2I change of the oscillator section. Its fits are listed below (model runs on schematic block fits). Crossover, phase margin and window are the model's over the search's picks for N = 8 to 12 with the codes that the run generated. The V2I pole in this run came from the phase lag of the starving gate voltages between 1 and 4 MHz, not from the oscillator bench's pole deck used since.

========  ======  =====  =====  ========  ========  ========  ======  ========  =======  =============  ======  =========================
Run       R kOhm  C1 pF  C2 pF  PFD gain  Reset ps  Pole MHz  Div ps  Hold Ohm  Bias ns  Crossover MHz  PM deg  Window mV
========  ======  =====  =====  ========  ========  ========  ======  ========  =======  =============  ======  =========================
tt -40 C  11.82   30.3   2.02   1.78      96        8.9       1039    265       395      1.48 to 2.09   40.1    247
tt 125 C  12.17   30.2   2.02   1.81      101       9.6       1031    322       374      0.67 to 1.79   44.3    140
ss -40 C  12.97   32.6   2.22   1.77      136       7.6       1127    476       457      2.08 to 2.96   22.9    240
ss 125 C  13.35   32.5   2.22   1.74      143       8.5       1108    457       425      0.60 to 0.94   46.2    157
ff -40 C  10.65   27.6   1.82   1.85      68        10.3      981     197       346      1.41 to 2.75   35.6    232
ff 125 C  10.97   27.6   1.82   2.02      72        10.8      976     255       336      0.66 to 1.42   40.9    131
sf -40 C  11.82   30.3   2.02   1.86      103       8.2       1061    371       419      1.57 to 2.85   28.9    240
sf 125 C  12.17   30.2   2.02   1.88      107       9.1       1049    388       392      0.74 to 1.00   46.1    231, no lock at N = 8, 11
fs -40 C  11.82   30.3   2.02   1.74      113       8.9       1068    298       398      1.49 to 2.79   31.1    233
fs 125 C  12.17   30.2   2.02   1.77      116       9.7       1056    342       363      0.57 to 1.66   42.3    110
========  ======  =====  =====  ========  ========  ========  ======  ========  =======  =============  ======  =========================

With that V2I no code meets 1.3 to 2.3 MHz and 45 degrees at every corner run of any (band, N), and the generated file lists every entry that misses. Two causes dominate. The V2I pole near 8 MHz and the half-period sampling delay leave at most about 46 degrees at 1.5 MHz. The control gain of a band also changes about fourfold between -40 and 125 C near vmid (band 4 at tt between 7/16 and 1/2 of VDD: 733 MHz/V at -40 C against 185 MHz/V at 125 C), which one code per (band, N) cannot follow. At sf and 125 C the search picks band 3 for N = 8 and band 5 for N = 11, and neither reaches its target even at VDD (398.7 and 548.0 MHz), because the gain above VDD/2 compresses when hot.

9.3 Tuning levels too coarse near vmid
--------------------------------------

The first fits used the oscillator bench's five levels (0, 1/4, 1/2, 3/4 and 1 of VDD). At tt band 4 then had 603 MHz/V below VDD/2 and 195 MHz/V above, so N = 10 (lock at 0.546 V) and N = 11 (0.690 V) in the same band gave 3.75 and 1.43 MHz of crossover at one code. The curve bends near VDD/2 and the piecewise-linear slope took the whole segment's mean. The fits now add 3/8, 7/16, 9/16 and 5/8 of VDD, so the segments near the lock points are 37.5 mV wide.

9.4 Bias start slower than the window
-------------------------------------

A first 400 ns start-up run at tt ended still settling (570 MHz, rising 0.5 MHz in every 10 ns). The floor current's 100 kOhm and 1 pF filter settles with a time constant near 100 ns, and the frequency tail is not one exponential: an extrapolation from the first 250 ns gave 688 ns against 456 ns from 400 ns. The run is therefore 700 ns long, doubled while its last tenth differs from the tenth before by more than 0.2%, and the crossing of 1% is measured. It lies at 336 to 457 ns over the ten runs, well inside the 2.2 us of BIAS.

9.5 Pump current at the rails
-----------------------------

With vctrl at VDD the up current falls to zero and junction leakage reverses it by under 1 nA, and so does the down current at 0 V. The Fit record holds positive currents only, so such points are recorded as 1 pA.

9.6 Start state lost at ss and -40 C
------------------------------------

The first table run stopped at ss and -40 C, where band 4 at 0 V and at VDD/4 never oscillated. The oscillator point deck of that time lost its ring presets in ngspice's fallback operating point (oscillator notes, start state lost at ss and -40 C). The fits now take their tuning from the fast band sweep, and ss at -40 C was measured with it before the V2I change.

9.7 PFD gain with its real drive
--------------------------------

Driven through kit buffers and loaded by the pump, the PFD's net on-time rises 1.74 to 2.02 times the input offset within 50 ps of zero over the ten runs, above the 1.65 of the PFD notes. Beyond 100 ps the slope is 0.9 to 1.0. The model carries the measured slope.

9.8 Table run with the raised V2I pole
--------------------------------------

The committed table and parameter sets come from a second run of the generator on the V2I whose pole lies near 30 MHz (``python3 -m orplex.pump_table --neighbours 0``, so each corner run measured only the search's own bands). The eleven fits (the ten corner runs and tt at 27 C for the parameter sets) took 4326 s of ngspice CPU, 40 minutes of wall time with two runs at once. Its fits and the model's figures with the generated codes are listed below (model runs on schematic block fits).

========  ======  =====  =====  ========  ========  ========  ======  ========  =======  =============  ======  =========
Run       R kOhm  C1 pF  C2 pF  PFD gain  Reset ps  Pole MHz  Div ps  Hold Ohm  Bias ns  Crossover MHz  PM deg  Window mV
========  ======  =====  =====  ========  ========  ========  ======  ========  =======  =============  ======  =========
tt -40 C  11.82   30.3   2.02   1.78      96        25.0      1039    265       360      2.42 to 3.39   35.9    256
tt 125 C  12.17   30.2   2.02   1.81      101       23.2      1031    322       349      0.48 to 1.86   41.0    165
ss -40 C  12.97   32.6   2.22   1.77      136       20.9      1127    476       419      1.48 to 3.65   27.9    250
ss 125 C  13.35   32.5   2.22   1.74      143       20.2      1108    457       394      0.60 to 1.80   48.5    189
ff -40 C  10.65   27.6   1.82   1.85      68        28.9      981     197       311      3.15 to 3.45   39.1    167
ff 125 C  10.97   27.6   1.82   2.02      72        26.3      976     255       312      0.85 to 2.59   45.7    177
sf -40 C  11.82   30.3   2.02   1.86      103       22.7      1061    371       384      1.43 to 4.36   24.4    241
sf 125 C  12.17   30.2   2.02   1.88      107       21.6      1049    388       369      0.64 to 1.98   46.3    193
fs -40 C  11.82   30.3   2.02   1.74      113       24.6      1068    298       358      1.70 to 4.02   28.9    252
fs 125 C  12.17   30.2   2.02   1.77      116       24.1      1056    342       340      0.55 to 1.71   43.8    101
========  ======  =====  =====  ========  ========  ========  ======  ========  =======  =============  ======  =========

The raised pole and the restored gain above VDD/2 make the bands steeper, so the codes fall to 0 to 3 for most pairs that lock somewhere, but 27 of the 40 entries still miss the target at some corner run and are listed in the file. The spread of the control gain with temperature remains the cause: at ss the crossovers span 1.48 to 3.65 MHz at -40 C and 0.60 to 1.80 MHz at 125 C for the same codes. phase_margin is met at ss, ff and sf at 125 C and missed at the other seven runs, bw_low is missed at every 125 C run and bw_high at every -40 C run. lock_window is met at all ten runs with 101 mV or more, so every band that the search picks locks inside the window with this V2I. The cold start (the RTL under cocotb closed around each fit, N = 8 to 12) locked within 7.16 to 8.60 us at every run, the longest at ff and 125 C with N = 12.

9.9 Model bench
---------------

The model bench was run by ``signoff sim`` at tt and -40 C with the new V2I and the table of the first run, before the second table run. It printed bw_min_mhz = 2.514, bw_max_mhz = 4.346, pm_min_deg = 25.64, window_margin_mv = 255.9 and lock_us = 7.98 (model runs), which shows that the first table's codes are too high for the steeper tuning of the new V2I. It took 443 s of simulator CPU with the machine shared with other runs: about 325 s for the tuning sweep, 67 s for the bias start-up, 22 s for the PFD and 16 s for the pump. That is over the 2 minutes planned a corner. The generator's runs with the search's own bands took 313 to 437 s of wall time a corner on one core each, which bounds the bench at ss as well.

9.10 Planted fault: filter resistor at half value
-------------------------------------------------

The fault halves the drawn length of the zero resistor, which the AC fit reads as 6.39 kOhm in place of 11.82 kOhm at tt and -40 C (C1 30.8 pF, C2 2.01 pF). The model bench was run on a patched copy at tt and -40 C, and separately the same fit was evaluated with the new table's codes:

At tt and -40 C the loop without the fault already misses phase_margin (35.9 deg, crossover up to 3.39 MHz), and the fault lowers the crossovers to 1.53 to 2.14 MHz, which raises the least margin to 46.0 deg. The bench run on the patched copy with the first table printed 44.32 deg there. The fault is seen where the loop meets the row without it. The filter was fitted again on the patched copy at each 125 C run and the model evaluated with the new table's codes, which gave the least phase margin below.

=========  =============  ==========  =============  ==========
Run        R kOhm         PM deg      R kOhm         PM deg
           without fault  without     with fault     with fault
=========  =============  ==========  =============  ==========
ss 125 C   13.35          48.5        7.23           30.2
sf 125 C   12.17          46.3        6.58           27.7
ff 125 C   10.97          45.7        5.93           28.7
tt 125 C   12.17          41.0        6.58           23.4
=========  =============  ==========  =============  ==========

So the fault moves phase_margin from a pass to a failure at ss, sf and ff at 125 C. These figures come from the model on the generator's fits with the patched filter fit, not from a whole bench run on the patched copy with the new table.
