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

Most of the compression lies in the ring, though. In the upper half of the window the starving sources are set well above the current that the stage's switching devices pass, so the frequency follows the bias current only weakly (about as its 0.25 power at tt). Halving the PMOS starving current moved band 7 at 3VDD/4 by 1% at tt, and halving the latch tails moved it by 1% at ff and 125 C. In development runs at tt, PMOS switches widened from 6 to 9 um raised the top by 8% and NMOS switches widened from 2 to 3 um raised it by 5%, but the ratio from VDD/2 to 3VDD/4 rose only from 1.13 to 1.15 and 1.17. The gain near VDD/2 is given below for the band nearest 600 MHz, from development runs of the vco bench's deck at VDD/2 and at VDD/40 (tt at 27 C, ff at 125 C, VDD/20) either side (schematic with estimated wire loads).

==========  ======  ====  ============  ============  ============  ============
Corner      Temp.   Band  f at VDD/2    Kvco/f below  Kvco/f above  Kvco/f across
==========  ======  ====  ============  ============  ============  ============
tt          -40 C   3     573.7 MHz     1.44 /V       1.24 /V       1.34 /V
tt          27 C    4     628.9 MHz     1.08 /V       0.76 /V       0.92 /V
tt          125 C   5     635.0 MHz     0.49 /V       0.43 /V       0.46 /V
ss          -40 C   5     586.2 MHz     1.82 /V       1.56 /V       1.69 /V
ss          125 C   6     614.0 MHz     0.56 /V       0.50 /V       0.53 /V
ff          -40 C   2     624.4 MHz     1.20 /V       1.03 /V       1.11 /V
ff          125 C   3     548.3 MHz     0.47 /V       0.37 /V       0.42 /V
==========  ======  ====  ============  ============  ============  ============

Kvco/f across VDD/2 runs from 0.42 /V (ff and 125 C) to 1.69 /V (ss and -40 C) against the planned 0.7 /V. The loop's crossover follows Kvco, so a spread of four times is more than the bandwidth row's 1 to 3 MHz can hold with one pump code per band and N. The spread follows the transconductor's threshold, which sets how far above turn-on VDD/2 lies, and the ring's compression at the hot corners. A floor current near 1.2 V times the transconductance would hold Kvco/f near 0.7 /V over temperature, but raising the floor shrinks each band's span at the hot corners (note 2.15), where the largest bank step is already 1.23. A rework of the stage (switch widths against the bank's fixed load) comes first. It belongs to the ring's own corner work, because it moves the latch margins and start-up.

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

2.16 Ring stage that follows its current
----------------------------------------
The loop gain is set by ratios, so the ring's frequency must follow the V2I's sum current I near the lock point. The gain is written a = d ln f / d ln I, and the review's finding R10 asks for a of 0.6 or more at the lock point of every band that the search picks for N = 8 to 12, and for a span of 1.27 or more over the window in every band. The old stage gave a near 0.2 at vmid (0.22 in band 5 at tt and 125 C), because its PMOS sources at 12x the sum, NMOS sources at 2.4x and latch tails at 18x were set far above what its 6 um and 2 um switches passed.

The stage is now starved. Its sources are cut to 6x, 1.8x and 9x the sum, and the switches are widened until they drop little of the supply at those currents. The bank is scaled down, because each band now spans 2.4 or more over the window and the bank only has to cover the corners' spread at vmid. The table below gives the new sizes. The multiples follow from each source's width against its V2I diode (24 um for 4x on vbp, 8 um for 2x on vbn). The PMOS source's degeneration is cut to a sixth of the scaled drop for the high level (note 2.20), which adds a little to its 6x.

==============  ==================================  ============================  =====================================
Device          Old                                 New                           Reason
==============  ==================================  ============================  =====================================
PMOS source     72/1 um, ng=12 (12x)                36/1 um, ng=6 (6x)            sets the rise near vmid
PMOS degen.     rppd 12/2 um                        rppd 36/2 um                  a sixth of the scaled drop, high level
PMOS switch     6/0.26 um, ng=2                     20/0.26 um, ng=4              passes well over the starved current
NMOS switch     2/0.26 um                           7.5/0.26 um                   passes well over the starved current
NMOS source     9.5/1 um, ng=2 (2.4x)               7.2/1 um, ng=2 (1.8x)         the latch tail does most of the fall
NMOS degen.     rppd 1.19/2 um                      rppd 0.9/2 um                 scaled with the source
Latch tail      72/1 um, ng=18 (18x)                36/1 um, ng=9 (9x)            1.5x the PMOS source, as before
Tail degen.     rppd 9/2 um                         rppd 4.5/2 um                 scaled with the tail
Latch pair      2/0.13 um                           2/0.13 um                     unchanged
Bank units      0.81, 1.72, 3.61 um (l=1 um)        0.365, 0.774, 1.625 um        0.45 of the old, weights unchanged
Bank switches   0.405 to 3.61 um                    0.1825 to 1.625 um            scaled with the units
==============  ==================================  ============================  =====================================

The switches stay at 0.26 um, twice the minimum length, for flicker noise and matching. The latches are still NMOS, one stage apart, and the four stages, tails and banks are still identical, so the ring is unchanged by a shift of the node index. Switched-out plates are still held at the far rail (note 2.14).

Two findings from the development runs shaped the sizes. First, a is set by the starving currents against the switches' drive and hardly by the load, so at one corner the bands differ little in a, and the bank can be sized for range alone. Second, every stage tried lost gain above vmid at the hot corners whatever its ratios, because the V2I's vbp line compresses there (note 2.17). The sizes were therefore chosen so that the band which the search picks for 600 MHz at ss and 125 C reaches it near vmid, where a is still above 0.6.

2.17 The V2I's vbp line compresses above vmid (open)
----------------------------------------------------
A DC sweep of the oscillator with its ring held (development run at tt and 125 C, schematic with estimated wire loads) read the drops across the sum, vbp and vbn diode degenerations. From vctrl of 0.6 to 0.75 V the sum current rose by 1.34 and the vbn line's by 1.32, but the vbp diode's current rose by only 1.13. vbp fell from 0.31 to 0.27 V over that step, and the NMOS copy that feeds the vbp diode (XNP) is left with about 0.2 V across it, below its overdrive, so it leaves saturation. From 0.45 to 0.6 V the ratios were 1.44 for the sum and 1.29 for vbp.

The ring's rise follows the PMOS sources, so any stage whose rise is starved loses gain there. In the development runs a at 0.6 of VDD was 0.07 to 0.3 below a at vmid for every set of sizes. Its effect on a_lock at the slow hot corners is the largest single loss in this design. The threshold-free V2I that replaces the present one should keep its vbp copy in saturation up to 3VDD/4 at ss and 125 C, and this ring's a at lock should then be measured again.

2.18 Ring sizes tried
---------------------
Each row below is a development run of the vco bench's band sweep (the product's V2I, buffers and the divider's clock inverter, schematic with estimated wire loads) at tt and 125 C, with the sizes given as multiples of the sum and switch widths at 0.26 um. The gain a is the slope of a parabola in (ln I, ln f) at vmid, the same rule as the vco bench's, for the band named. Band 7 at 3VDD/4 is the top of the range.

========  ============================  ============  ======  =======  ==================  =============================
Set       PMOS : NMOS : tail (x sum)    Switches P/N  Bank    a, band  Band 7 at 3VDD/4    Note
========  ============================  ============  ======  =======  ==================  =============================
old       12 : 2.4 : 18                 6 / 2 um      1.0     0.22, 5  945 MHz
A         4 : 1.2 : 6                   6 / 2 um      1.0     0.51, 5  596 MHz             switches still limit
B         6 : 2.4 : 9                   9 / 3 um      1.0     0.31, 5  986 MHz
C         12 : 2.4 : 4                  12 / 4 um     0.6     none     none                no edges above VDD/4
D         6 : 2.4 : 9                   12 / 4 um     0.6     0.30, 7  1256 MHz            partial swing at 5VDD/8
E         4 : 1.2 : 6                   12 / 4 um     0.5     0.72, 5  837 MHz
F         8 : 1.2 : 6                   12 / 4 um     0.5     0.51, 5  1000 MHz            stronger rise lowers a
G         4 : 2.4 : 12                  12 / 4 um     0.5     none     none                high level 0.88 V
H         6 : 1.8 : 9                   16 / 5 um     0.5     0.49, 5  1122 MHz
I         4 : 1.2 : 6                   16 / 6 um     0.5     0.88, 5  771 MHz
J         4 : 2 : 3                     12 / 4 um     0.5     none     none                no edges at most levels
K         4 : 1.2 : 6                   12 / 4 um     0.35    0.68, 5  911 MHz
L         6 : 1.8 : 9                   24 / 9 um     0.5     0.74, 5  none                partial swing at 3VDD/4
M         4 : 1.2 : 6                   16 / 6 um     0.3     0.85, 5  853 MHz             600 MHz above vmid at ss, 125 C
N         4 : 1.2 : 6                   24 / 9 um     0.4     1.03, 5  650 MHz             too slow for range_high
Q         5 : 1.5 : 7.5                 16 / 6 um     0.45    0.64, 5  1002 MHz
R         5 : 1.5 : 7.5                 20 / 7.5 um   0.45    0.77, 5  929 MHz             high level 85% of VDD at tt
S6        6 : 1.8 : 9, PMOS degen. /3   20 / 7.5 um   0.45    0.69, 5  1052 MHz
final     6 : 1.8 : 9, PMOS degen. /6   20 / 7.5 um   0.45    0.73, 3  1045 MHz            a at lock (N = 12), note 2.19
========  ============================  ============  ======  =======  ==================  =============================

Sets R and S6 were also run at ss and 125 C, the corner that limits a_lock. With R the band for 600 MHz there (band 7) reached it at 0.52 of VDD, with a near 0.64, and with S6 band 6 reached it at 0.49 of VDD, with a near 0.65. A third of R's PMOS degeneration (set S4) raised the high level at vmid from 85.3 to 88.2% of VDD at tt and 27 C without moving a. A third of the NMOS side's degeneration as well (set S5) made the ring 14% faster but lowered the high level to 84.7%, so only the PMOS side's was cut.

2.19 Gain, span and range over the corners
------------------------------------------
The table below gives the vco bench's figures at every corner and both temperature ends, each pair from one `signoff sim signoff/orplex.toml vco --corner C` on commit 4519213 (schematic with estimated wire loads, the present V2I). f_lo is band 0 at VDD/4 and f_hi band 7 at 3VDD/4. The bands are the search's picks for N = 8 to 12 from counts at vmid, a_lock is the least a over them and span_min the least span over the window over all bands. CPU is the whole bench with its ngspice runs on one thread.

======  =====  ======  =========  ==========  =======  ==================  ================  ==============  ==============  =====
Corner  Temp.  VDD     f_lo       f_hi        Overlap  Bands, N = 8 to 12  Lock vctrl        a_lock          span_min        CPU
======  =====  ======  =========  ==========  =======  ==================  ================  ==============  ==============  =====
tt      -40 C  1.2 V   72.7 MHz   1221.3 MHz  99.4%    0, 0, 1, 2, 4       0.545 to 0.600 V  0.954 (N = 11)  11.28 (band 0)  124 s
tt      125 C  1.2 V   210.5 MHz  1044.8 MHz  95.6%    0, 0, 0, 2, 3       0.479 to 0.591 V  0.731 (N = 12)  3.02 (band 7)   93 s
ss      -40 C  1.14 V  54.1 MHz   919.2 MHz   99.4%    2, 4, 6, 7, 7       0.567 to 0.611 V  0.789 (N = 12)  11.88 (band 7)  149 s
ss      125 C  1.14 V  173.9 MHz  841.4 MHz   96.1%    0, 1, 3, 5, 6       0.539 to 0.574 V  0.650 (N = 12)  3.03 (band 7)   96 s
ff      -40 C  1.26 V  102.5 MHz  1565.9 MHz  99.3%    0, 0, 0, 0, 0       0.515 to 0.622 V  1.043 (N = 12)  9.67 (band 0)   103 s
ff      125 C  1.26 V  248.1 MHz  1242.4 MHz  95.3%    0, 0, 0, 0, 1       0.444 to 0.609 V  0.796 (N = 12)  3.00 (band 7)   93 s
sf      -40 C  1.14 V  65.8 MHz   1084.4 MHz  99.4%    0, 2, 3, 5, 6       0.557 to 0.575 V  0.933 (N = 12)  11.25 (band 0)  139 s
sf      125 C  1.14 V  198.2 MHz  969.0 MHz   96.1%    0, 0, 1, 3, 4       0.491 to 0.573 V  0.718 (N = 12)  3.07 (band 7)   96 s
fs      -40 C  1.14 V  81.6 MHz   1130.4 MHz  99.2%    0, 0, 1, 2, 4       0.512 to 0.572 V  0.851 (N = 11)  9.43 (band 7)   114 s
fs      125 C  1.14 V  237.8 MHz  980.1 MHz   93.4%    0, 0, 0, 2, 3       0.443 to 0.566 V  0.652 (N = 12)  2.41 (band 7)   77 s
======  =====  ======  =========  ==========  =======  ==================  ================  ==============  ==============  =====

The rows range_low, range_high and band_overlap were met at all ten runs. The highest f_lo is 248.1 MHz (ff and 125 C) against the row's 400 MHz and the plan's 260 MHz, the lowest f_hi 841.4 MHz (ss and 125 C) against 600 MHz, and at tt f_hi is 1044.8 MHz or more against the plan's 1015 MHz. The least overlap is 93.4% (fs and 125 C). a_lock is 0.650 or more everywhere, with the least at ss and 125 C and at fs and 125 C, both for N = 12. span_min is 2.41 or more (fs and 125 C, band 7), against 1.27. Every least a falls at N = 11 or 12, where the lock lies above or near vmid and the vbp line compresses (note 2.17), so the margin to 0.6 is only 0.05 at the hot corners.

At the fast corners band 0 already runs above 400 MHz at vmid, so several N share band 0 and lock below vmid, down to 0.443 V (fs and 125 C). a is higher there. At ss and -40 C band 7 serves both N = 11 and 12.

2.20 Swing, power and start-up
------------------------------
The high level of the ring nodes is lower than before. A starved PMOS source at the vbp diode's current density needs about 0.5 V across it to stay saturated, so near the top of a rise it works in triode and the node approaches the rail slowly. A third of the scaled PMOS degeneration raised the high level at vmid at tt and 27 C from 85.3 to 88.2% of VDD (sets R and S4, band 5), and a sixth raised it from 88.5 to 89.2% (band 3). Cutting the NMOS side's as well lowered it (note 2.18). The table below gives n0's extremes and the ring's own supply power for the old and new rings. Each row is a development run of the vco bench's band-sweep deck with a 0 V source in the ring's supply, averaged over whole ph0 periods (schematic with estimated wire loads). The new ring's rows ran with the final sizes before the NMOS degeneration (0.902 um) and the bank's widths were rounded, by under 0.3%.

====  ======  =====  ====  ======  ==========  =======  =======  ======  ==========
Ring  Corner  Temp.  Band  vctrl   f           n0 low   n0 high  Of VDD  Ring power
====  ======  =====  ====  ======  ==========  =======  =======  ======  ==========
old   tt      27 C   4     VDD/2   628.9 MHz   0.033 V  1.083 V  90.2%   0.487 mW
new   tt      27 C   3     VDD/2   604.1 MHz   0.075 V  1.071 V  89.2%   0.547 mW
old   tt      27 C   7     3VDD/4  1106.1 MHz  0.042 V  1.068 V  89.0%   0.549 mW
new   tt      27 C   7     3VDD/4  1153.6 MHz  0.123 V  1.021 V  85.0%   0.700 mW
old   ss      125 C  7     VDD/2   712.4 MHz   0.037 V  1.034 V  90.7%   0.330 mW
new   ss      125 C  7     VDD/2   646.4 MHz   0.100 V  0.996 V  87.3%   0.389 mW
old   ss      125 C  7     3VDD/4  770.6 MHz   0.036 V  1.025 V  89.9%   0.351 mW
new   ss      125 C  7     3VDD/4  841.6 MHz   0.122 V  0.959 V  84.1%   0.457 mW
old   ff      -40 C  7     3VDD/4  1543.8 MHz  0.059 V  1.106 V  87.8%   0.858 mW
new   ff      -40 C  7     3VDD/4  1565.8 MHz  0.151 V  1.060 V  84.1%   1.080 mW
====  ======  =====  ====  ======  ==========  =======  =======  ======  ==========

Near 600 MHz the high level is 1 to 3.4 points of VDD under the old ring's, and at the top of the range 4 to 6 points under. The low level rose from 0.03 to 0.06 V to 0.08 to 0.15 V. The review's finding R19 is therefore made worse, not better, and stays open. The vco bench's own check (every ring-node period within a quarter of VDD of each rail) passed at all ten runs. A PMOS source at a lower current density, which only the V2I's vbp diode can set, would restore the high level without giving up a.

Every run of the vco bench started from its preset state on the cycle and oscillated at every band and level. Start-up from the symmetric operating point was not run, since the ring bench that owns it is not built. The latch tail keeps its 1.5 ratio to the PMOS source. Sets with a weaker tail against the PMOS source (C, J) stopped, and one with a stronger tail against a weak PMOS source (G) did not reach the high level, so that ratio was not moved.

2.21 Starving against the bank
------------------------------
The old ring took its range from the bank and the new one takes it from the control. The old bank spanned 2.66 and each band about 1.25 to 1.5 over the window. Now each band spans 2.4 or more over the window and the bank about 1.6 (820.2 against 511.2 MHz at vmid at tt and 125 C), so a fast corner locks N = 8 in band 0 below vmid (0.479 V at tt and 125 C). Kvco/f near vmid rises with a, to about 1.6 /V at tt and 125 C against 0.46 /V before (note 2.8), and the pump table must be generated again for it.

At about 600 MHz at tt and 27 C the ring draws 0.547 mW against 0.487 mW for the old one (note 2.20), within its 0.8 mW budget. Added to the loop bench's 4.14 mW this gives about 4.20 mW for the whole PLL, an estimate and not a loop run. The ring's gate area falls from about 530 to 300 um², mostly because the PMOS sources and latch tails are half as wide and the bank is 0.45 of its size. The switches' gate area rises from 2.1 to 7.2 um² a stage, which lowers their flicker noise, but the delay now follows the starving sources, whose gate area halves. The sources' flicker noise therefore reaches the phase about as the control does, and the phase noise was not simulated.

2.22 vco bench levels and cost
------------------------------
The vco bench now runs vmid first, every band, in windows of 3.2 periods of 230 MHz rising by 1.05 a band, and its counts give the search's picks for N = 8 to 12. VDD/4 and 3VDD/4 follow, every band, for the rows, and then 3VDD/8 and 5VDD/8 for the picked bands only. Each of these levels sizes its windows from the bands' frequencies at vmid. Below vmid a band is taken to fall by at most the sum current's ratio to vmid raised to the power 1.6, because the ring gave up to 1.3 between VDD/4 and vmid at ss and -40 C. A band that still runs slower is measured again alone in windows twice as long. The levels from 3VDD/8 up settle 20 ns after the held ring's release (note 9.9) and VDD/4 keeps 40 ns.

The sum current comes from one DC sweep of the held oscillator, as the drop across the V2I's sum degeneration at each level. The lock vctrl of a pick is interpolated on its band's five levels, and a there is the slope of the parabola in (ln I, ln f) through the three levels centred nearest it. A chord over the 0.15 V segment would understate a just above vmid, where the curve bends. The bench prints N, band, lock vctrl and a for each pick, then a_lock (the least a) and span_min (the least ratio of a band's frequency at 3VDD/4 to that at VDD/4, over all bands).

A run took 124 s of CPU at tt and -40 C and 93 s at tt and 125 C, 125 s of wall time for both (`signoff sim signoff/orplex.toml vco --corner tt` on commit 4519213), against 39 to 53 s before. Over the ten runs a run took 77 to 149 s of CPU, the most at ss and -40 C. In a development run of the bench at tt and 125 C, with 3VDD/4 still settling 40 ns and the ring of set S6, the vmid level took 37 s, VDD/4 39 s, 3VDD/4 28 s and the two slope levels 22 s. The extra cost is the vmid level and the slope levels, and at the cold corners the ring's slower bands at VDD/4. The sweep floors of the band sweep (15, 42, 230, 380 and 380 MHz at 0, VDD/4, vmid, 3VDD/4 and VDD, rising by 1.05 a band) were lowered for this ring, since band 0 runs near 54 MHz at VDD/4 at ss and -40 C. The model bench's fits share them, and its vmid windows, which rise by the same 1.05 a band in place of 1.12, are up to 1.57 times longer in band 7. Its cost was not measured with this ring.

2.23 Threshold-free V2I
-----------------------
Figures in this section come from the schematic with estimated wire loads, in development runs of the V2I with the ring held on its cycle and the pump's reference diodes as load (the deck of the tuning module's pole_deck, with a 0 V meter added in series with the sum degeneration for the DC sweeps), unless a note names another run. The V2I is the one at commit c4db5ee, and later commits change only its comments. Corners are tt at 1.20 V, ss at 1.14 V with wcs passives, ff at 1.26 V with bcs passives, and sf and fs at 1.14 V.

An amplifier holds the top of Rv (node rv) at vctrl, and its output g drives the PMOS XPT, whose drain feeds Rv. XPT therefore carries vctrl L/((1 + L) Rv) whatever its threshold. Rv is the filter's zero resistor repeated (rppd, w = 2 um, l = 21.4 um, 12 kOhm), so R/Rv is 1. No diode is stacked above XPT. vctrl drives only the amplifier's gates.

The floor current (XNF, 12 uA at tt from the constant-gm reference, its gate still filtered by the 100 kOhm and 1 pF RC) flows through the PMOS diode XPF. XPT and XPF share the sum degeneration XRPI from vdd to pi, so XRPI carries exactly the sum, and the tuning module reads it at xosc.xv2i.pi as before. Each line repeats the pair XPT and XPF at its own ratio with a degeneration resistor scaled to match. The vbn line carries 3x the sum into XND (2x) and a half-size twin XNDB, the vbx line carries 2x the sum, XNP copies 8x the sum into XPD (4x) and a full twin XPDB, and the pump's unit current is 1/6 of the sum as before. The twins have the density and degeneration of the diodes they sit beside, so the ring's sources keep their ratios to the sum.

At 1.14 V and -40 C vctrl runs from 0.285 to 0.855 V over the window. An NMOS pair there needs its gates above about 0.6 V and a PMOS pair needs them below about 0.5 V, so neither covers the window alone. The amplifier has both pairs (NMOS 3/1 um, PMOS 5/1 um, tails of 30 and 50 uA from the reference). Every input drain goes to a diode, the NMOS pair's into PMOS diodes and the PMOS pair's into NMOS diodes, and the currents are summed by folding mirrors, so only one PMOS and one NMOS mirror output reach g. g can then rise far enough to turn XPT off at vctrl = 0 V and fall to about 0.1 V. The rv-side input gates are kept small, because with Rv they set the local loop's second pole (note 2.33). The amplifier's mirrors are 0.5 um long for speed. g is the local loop's dominant pole, loaded by the gates of every copy.

The enable parks g and pf at vdd, and vbn and vbp as before. With en low the V2I draws 21.4 uA at tt and 27 C, which is the vmid divider's current. The reference, its start-up, ibias, the vmid divider and the summing branch are unchanged.

2.24 Present V2I's sum current
------------------------------
The sum current of the V2I it replaces (commit 00d9722) was measured first at tt and 27 C, from the current in its sum degeneration in a DC sweep of vctrl.

==========  =========  =========  =========  =========  =========
vctrl       0 V        VDD/4      3VDD/8     VDD/2      3VDD/4
==========  =========  =========  =========  =========  =========
Sum         11.65 uA   18.58 uA   35.81 uA   58.44 uA   106.83 uA
==========  =========  =========  =========  =========  =========

With Rv equal to R the new sum at VDD/2 at tt is 61.5 uA, 5% above the present 58.44 uA. The sum now rises linearly over the window, so it is about twice the present value at VDD/4 and 19% lower at 3VDD/4.

2.25 Local loop gain
--------------------
L is the local loop's gain at 1 kHz, from an AC run with a series voltage source between rv and the amplifier's two rv-side gates (L = -v(rv)/v(gates)). At 1 kHz the gates draw no current, so the break does not load the loop. The table gives L at each control level. L is 10 or more everywhere, and 82 at 3VDD/4 at ss, 1.14 V and -40 C.

==========  ======  ======  ======  ======  ======  ======
Corner      Temp.   VDD/4   3VDD/8  VDD/2   5VDD/8  3VDD/4
==========  ======  ======  ======  ======  ======  ======
tt          -40 C   52      81      98      104     83
tt          27 C    45      67      80      84      61
tt          125 C   36      52      62      64      37
ss          -40 C   45      78      97      96      82
ss          125 C   35      51      60      60      36
ff          -40 C   58      81      98      108     85
ff          125 C   35      50      62      66      39
sf          -40 C   44      75      93      99      79
sf          125 C   33      49      59      61      36
fs          -40 C   50      78      93      94      76
fs          125 C   36      50      58      57      29
==========  ======  ======  ======  ======  ======  ======

The DC-slope form, L = 1/(d(vctrl - v(rv))/d vctrl) - 1, was tried at tt and 27 C and is not used. The amplifier's systematic offset (vctrl - v(rv)) moves from -4.2 mV at VDD/4 through -1.9 mV at VDD/2 to -5.3 mV at 3VDD/4, and its slope swamps 1/(1 + L), so that form gave 99 to 1491 and a negative value at 5VDD/8. The offset's slope does enter the sum current's gain, which note 2.26 gives directly.

The phase margin of the same runs is not quoted, because above about 50 MHz the injection point's gate capacitance against Rv spoils the break. Stability is judged from the closed-loop responses of note 2.27 and the steps of note 2.28.

2.26 Sum current
----------------
The table gives the sum current at each corner from a DC sweep of vctrl in VDD/400 steps. The column at 0 V is the floor.

==========  ======  ========  ========  ========  ========
Corner      Temp.   0 V       VDD/4     VDD/2     3VDD/4
==========  ======  ========  ========  ========  ========
tt          -40 C   9.9 uA    34.1 uA   59.2 uA   84.7 uA
tt          27 C    13.1 uA   36.7 uA   61.5 uA   86.7 uA
tt          125 C   19.2 uA   41.4 uA   65.5 uA   90.2 uA
ss          -40 C   7.8 uA    28.6 uA   50.2 uA   72.0 uA
ss          125 C   15.4 uA   34.7 uA   55.4 uA   76.5 uA
ff          -40 C   12.6 uA   40.9 uA   70.2 uA   100.2 uA
ff          125 C   24.1 uA   49.7 uA   77.8 uA   106.6 uA
sf          -40 C   9.7 uA    32.4 uA   56.3 uA   80.4 uA
sf          125 C   19.2 uA   39.7 uA   62.5 uA   85.8 uA
fs          -40 C   9.5 uA    32.5 uA   56.3 uA   80.4 uA
fs          125 C   18.1 uA   39.4 uA   62.2 uA   85.6 uA
==========  ======  ========  ========  ========  ========

From VDD/4 to 3VDD/4 the slope is 83.3 uA/V at tt and 27 C, and the small-signal gain of the sum from vctrl in the noise run of note 2.29 is 83.0 uA/V. The spread of the slope over the corners follows Rv (wcs and bcs passives), as intended. The floor rises with temperature because the constant-gm reference's current does.

2.27 V2I pole
-------------
The table gives the V2I's pole (vctrl to the held ring's PMOS and NMOS source currents, PMOS path first) from the tuning module's v2i_pole at each corner. The tt and 27 C row was also run as ``python3 -m orplex.tuning tt 27 build/pole`` and gave the same figures. No response peaked by more than 5% below its pole.

==========  ======  ===============  ===============  ===============
Corner      Temp.   VDD/4 (MHz)      VDD/2 (MHz)      3VDD/4 (MHz)
==========  ======  ===============  ===============  ===============
tt          -40 C   58.2 / 58.1      148.9 / 158.3    98.8 / 94.5
tt          27 C    55.1 / 54.3      117.7 / 130.9    83.0 / 63.8
tt          125 C   48.5 / 44.7      86.1 / 85.0      64.2 / 42.4
ss          -40 C   42.9 / 42.4      125.9 / 133.4    98.4 / 89.3
ss          125 C   40.6 / 37.7      76.6 / 70.1      59.3 / 37.4
ff          -40 C   77.6 / 78.7      169.6 / 180.1    100.9 / 99.9
ff          125 C   55.8 / 50.7      94.8 / 97.3      68.7 / 47.7
sf          -40 C   46.6 / 47.1      138.0 / 147.9    91.0 / 86.8
sf          125 C   43.7 / 41.0      79.3 / 75.2      56.7 / 40.7
fs          -40 C   57.1 / 56.7      135.5 / 145.9    103.0 / 86.6
fs          125 C   46.5 / 42.3      83.3 / 73.3      57.9 / 33.8
==========  ======  ===============  ===============  ===============

Three NMOS-path figures are under 40 MHz (open, note 2.36). The V2I it replaces gave 19.1 / 21.3, 28.9 / 32.5 and 59.9 / 39.9 MHz at tt and 27 C in the same run.

2.28 Step recovery
------------------
vctrl was stepped in 100 ps from 0 V and from VDD to VDD/2 after 10 ns, with the V2I settled at the start level, in a transient run (trap, 0.2 ns step) of the same deck. The table gives the time from the step until the sum current stays within 1% of its final value. The held ring's PMOS and NMOS source currents settled within the same times or sooner.

==========  ======  ==========  ==========
Corner      Temp.   From 0 V    From VDD
==========  ======  ==========  ==========
tt          27 C    16 ns       31 ns
ss          -40 C   19 ns       37 ns
ss          125 C   17 ns       27 ns
ff          -40 C   17 ns       33 ns
ff          125 C   12 ns       23 ns
==========  ======  ==========  ==========

Recovery from VDD is the slower, because the amplifier first has to pull g back up from near vss. Both are well inside the 2.2 us bias phase. sf and fs were not run.

2.29 Noise
----------
A .noise run at VDD/2 at tt and 27 C (input vctrl, output the held ring's NMOS source current, and separately the sum current) gave the figures in the table. Input-referred noise is at vctrl.

============  ==================  ==================  ==================
Frequency     NMOS source noise   Referred to vctrl   Sum, referred
============  ==================  ==================  ==================
10 kHz        111.6 pA/rtHz       604.7 nV/rtHz       491.2 nV/rtHz
100 kHz       38.9 pA/rtHz        210.8 nV/rtHz       174.5 nV/rtHz
1 MHz         17.7 pA/rtHz        96.3 nV/rtHz        77.6 nV/rtHz
10 MHz        10.9 pA/rtHz        59.5 nV/rtHz        35.4 nV/rtHz
============  ==================  ==================  ==================

In the NMOS source current at 10 and 100 kHz the largest contributors are XPT (14%), the reference devices XBN1, XBP1 and XBP2 (about 10% each), the ring's own source XNS0 (8%) and the amplifier's output mirror XAN4 (6%). At 10 MHz XPT gives 28% and XPNG 10%. In the sum at 10 kHz the reference devices give 47% and the amplifier's output mirrors XAN4, XAN6 and XAP6 give 25%. The input pairs are not among the six largest at any of the four frequencies, although they are small (note 2.33). The floor mirror's RC corner is near 1.6 MHz, so below it the reference's noise reaches the floor as in the V2I it replaces. Lengthening the 0.5 um output mirrors would cut their share at the cost of local loop speed.

2.30 Power
----------
The V2I's own supply current was measured with a separate supply at tt and 27 C. The table compares it with the V2I it replaces.

==========  =========  =========  =========  =========  =========
vctrl       0 V        VDD/4      VDD/2      3VDD/4     VDD
==========  =========  =========  =========  =========  =========
This V2I    0.40 mW    0.78 mW    1.17 mW    1.48 mW    2.25 mW
Replaced    0.18 mW    0.25 mW    0.62 mW    0.95 mW    1.04 mW
==========  =========  =========  =========  =========  =========

At VDD/2 the V2I takes 1.17 mW, above the 0.8 mW budget for the V2I and bias mirrors (open, note 2.36). The vbn and vbp twins take about 0.37 mW of it and the amplifier about 0.1 mW.

2.31 Oscillator bench at tt
---------------------------
``signoff sim signoff/orplex.toml vco --corner tt`` with this V2I and the present ring (schematic with estimated wire loads) gave the figures in the table. band_overlap missed its 10% at 125 C.

======  ==========  ==========  =========
Temp.   f_lo        f_hi        Overlap
======  ==========  ==========  =========
-40 C   338.38 MHz  1205.4 MHz  55.87%
125 C   303.28 MHz  934.14 MHz  6.08%
======  ==========  ==========  =========

At 125 C each band spans only 1.19 to 1.26 over the window, although the sum current spans 2.18 there, because the ring's frequency follows the current only as about its 0.27 power when hot. The miss comes from the ring's low a and not from the V2I's span.

2.32 Input drains on g ran out of headroom
------------------------------------------
With the NMOS pair's own drain as the output at g (a plain mirror load), L fell to 0.9 at 3VDD/4 at tt, because g sits about 0.63 V below pi while the pair's sources rise to about 0.5 V there, leaving the output device 0.05 V. The PMOS pair's drain on g failed the same way near VDD/4 at 125 C, and it also held g below about 0.73 V at vctrl = 0 V, so XPT kept conducting and the floor was 29 uA at tt. Every input drain now goes to a diode and folding mirrors sum the currents (note 2.23). The floor at tt is 13.1 uA.

2.33 Local loop rang with large input pairs
-------------------------------------------
With input pairs of 8/1 um (NMOS) and 16/1 um (PMOS) the rv node carried about 0.25 pF by estimate, and with Rv this put the loop's second pole near 50 MHz. The V2I's response peaked 2.5 times at 120 MHz at tt. A 0.4 pF Miller capacitor from g to rv did not help (the peak moved to 53 MHz), and a 50 fF one in a later version brought peaking back at VDD/2 at all four corners where it was run. The rv-side gates are now small (NMOS 3/1 um, PMOS 5/1 um), which puts the input pairs' flicker noise above that of a large pair. Note 1.7 shows that they are still not a leading contributor.

2.34 Diode poles limited the V2I at VDD/4
-----------------------------------------
With g driven from an ideal source at its VDD/4 level at tt, the diode lines alone gave 27 MHz (PMOS path) and 33 MHz (NMOS path), below the 40 MHz target whatever the local loop does. The vbp pole (XPD against the four ring sources' gates) set the PMOS path, and doubling the vbx line alone moved it by 2%. The twins XNDB and XPDB add transconductance on their lines at the same density, and the vbx line was doubled as well. The final lines alone give 48.8 MHz (PMOS path) and 47.7 MHz (NMOS path) at VDD/4 at tt. This is what costs the V2I its power budget (note 2.30).

2.35 More amplifier current peaked near VDD/2 when cold
-------------------------------------------------------
Near VDD/2 both input pairs conduct, so the amplifier's transconductance there is about twice that at either end. Raising the tails or widening the inputs for speed at the window's ends made the NMOS path peak by 11 to 14% near 130 to 145 MHz at VDD/2 at ff and tt at -40 C, which pole_frequency refuses. Extra capacitance on g did not cure it. A PMOS switch with its gate at vmid, meant to hand the PMOS tail to the NMOS pair above VDD/2, did nothing at 1.14 V, because the PMOS tail is already out of saturation there. The tails were settled at 30 uA (NMOS) and 50 uA (PMOS) with 5/1 um PMOS inputs.

2.36 Pole, power and overdrive (open)
-------------------------------------
The pole misses 40 MHz on the NMOS path at ss and 125 C (37.7 MHz at VDD/4, 37.4 MHz at 3VDD/4) and at fs and 125 C (33.8 MHz at 3VDD/4). At VDD/4 this is the diode lines' own limit (38.2 MHz on the NMOS path with g driven ideally at ss and 125 C), so it needs still more line current. At 3VDD/4 hot the local loop is the limit, because XPT leaves saturation there (0.26 V across it at ss and 125 C) and its transconductance falls. A full vbn twin and a second vbp twin (1.56 mW at VDD/2) reached only 38.0 and 37.5 MHz at VDD/4 at ss and 125 C and peaked at VDD/2 at ff and -40 C, so they were not kept.

The V2I takes 1.17 mW at VDD/2 at tt against the 0.8 mW budget.

Above 3VDD/4 rv cannot follow vctrl, the amplifier pulls g toward vss and XPT enters triode while its copies do not. The lines then run ahead of the sum that pi reads. At vctrl = VDD the held ring's NMOS source carries 2.8 times the sum at tt and 3.5 times at ff and -40 C, against 2.3 and 2.4 times at VDD/2. The sum and the line currents still rise with vctrl up to VDD. With the ring of note 2.16 this stalled the oscillator at VDD, and a current limit on g now bounds the lines (notes 2.37 and 2.38).

2.37 Stall at vctrl = VDD
-------------------------
With the threshold-free V2I and the starved ring, the oscillator stopped at vctrl = VDD. In the model's band-sweep deck at tt, 1.2 V and -40 C (band 0) n0 sat at 0.623 V and n1 at 0.122 V, with g at 0.093 V, vbn at 1.007 V and vbp at 0.187 V, and every one of the ten fit runs failed at that level with under three edges.

Above the window rv cannot follow vctrl, the amplifier pulls g toward vss and XPT enters triode, while every copy of XPT on the lines stays saturated and runs far above the sum. A DC sweep of the V2I with the ring held (development run, schematic with estimated wire loads) gave the held ring's NMOS source 153.5 uA at 3VDD/4 and 346.7 uA at VDD at tt and -40 C, while its PMOS source rose only from 479.4 to 556.8 uA, because vbp fell to 0.19 V and XNP entered triode. The latch tails, at 9x the sum on vbn, then overpower the PMOS sources and the ring holds a node at mid-rail, as in note 2.5.

2.38 Current limit on g
-----------------------
A current limit now keeps g from falling far below the level at which XPT carries the window top. XPR is a 1/8 copy of XPT, degenerated like it, biased as a diode by XRC to vss, so its gate gc is the level at which XPT would carry the limit current, with XPT's own threshold. XPR2 copies that current into the mirror XNR and XNC, which sinks it at node c. XPC, a second 1/8 copy of XPT with its gate on g, feeds c. While XPC carries less than the limit, XNC holds c near vss. Once it carries more, c rises and XCL draws the current of the pull-down mirror's diode e, so XAN4 stops pulling g down. XPC is saturated above the window like the line copies, so the limit bounds the currents that the ring sees and not XPT's own.

The limit current is set by XRC against VDD less XPR's source-gate voltage, and XRC is the same rppd as Rv, so the limit follows VDD/Rv like the window top. The table below gives the new devices. The V2I's ports, the window's devices and the lines are unchanged.

=======  ==========================  ==================================================
Device   Size                        Reason
=======  ==========================  ==================================================
XPR      PMOS 3/1 um                 1/8 of XPT, its gate level at the limit
XRPR     rppd 0.5/4 um               eight times XRPI, matches XPT's degeneration
XRC      rppd 2/80 um, 3 bends       lines stop 1.15 to 1.3x above the window top
XE8      NMOS 2/0.13 um              opens XRC when disabled
XE9      PMOS 0.5/0.13 um            parks gc with XPR off when disabled
XPR2     PMOS 3/1 um, rppd 0.5/4 um  copy of XPR into the mirror
XNR/XNC  NMOS 8/1 um, ng=2           wide for a low saturation voltage, so c stays low
XPC      PMOS 3/1 um, rppd 0.5/4 um  1/8 of XPT on g, saturated above the window
XCL      NMOS 1/0.5 um               draws e's current once c rises
=======  ==========================  ==================================================

With en low XE8 opens XRC and XE9 takes gc to vdd, so the limit draws no current.

2.39 Limit settings tried
-------------------------
Each setting below was judged by a DC sweep of the V2I with the ring held, by L at 3VDD/4 (the series-source break of note 2.25) and by the band sweep at vctrl = VDD at ff and 125 C, the corner nearest to a stall (development runs, schematic with estimated wire loads). The table gives L at 3VDD/4 against the length of XRC, with XNR and XNC at 8/1 um and XCL at 1/0.5 um. A shorter XRC sets a higher limit.

==========  =======  =======  =======  =======  ==================================
XRC         ss 125   fs 125   tt 125   ff 125   ff, 125 C, vctrl = VDD
==========  =======  =======  =======  =======  ==================================
no limit    36       29       37       39       stall (note 2.37)
2/60 um     34       23       34       33       not run
2/66 um     32       20       32       31       n0 high level 0.943 V, refused
2/72 um     26       16       30       29       every band oscillates
2/80 um     10       8        23       25       every band oscillates
==========  =======  =======  =======  =======  ==================================

L falls where XPC runs close to the limit at 3VDD/4, because the path from g through XPC, c and XCL back to g then has gain of its own. The ring stalls where the lines run too far above their 3VDD/4 currents, because the vbp line still compresses above the window (XNP stays in triode). The two ends meet at the hot corners. XRC at 72 um kept L at 16 or more, but band 7 then stalled at VDD at sf and 125 C (n0 held between 0.79 and 0.91 V), with the NMOS source at 1.23 times its 3VDD/4 value. XRC is set at 80 um, the shortest length tried at which every band oscillated at VDD at all ten runs.

Three other settings failed. With XNR and XNC at 2/1 um, c rose gradually in the window (0.11 to 0.28 V at 3VDD/4 with XRC at 75 um), and with XRC at 60 um ff at 125 C still stalled in bands 6 and 7 at VDD, with n0 between 0.33 and 0.39 V. A weak XCL (0.5/2 um) needed c well above its threshold, so the limit softened, the NMOS source rose up to 1.45 times its 3VDD/4 value with XRC at 90 um (ff, 125 C), and tt and ff at 125 C gave no edges at VDD with XRC at 56 um. Doubling XNX and XNP with their degeneration, to keep XNP saturated, raised the PMOS source at 3VDD/4 by 4.5% at tt and -40 C (479.4 to 501.2 uA), so it moved the window's ratios, and vbp still fell to 0.18 V at VDD, so it was not kept.

2.40 Limit over the corners
---------------------------
The table below gives the sum current and the held ring's source currents at 3VDD/4 and at VDD, and the current in XCL at 3VDD/4, from a DC sweep of vctrl in VDD/400 steps with the ring held (development run, schematic with estimated wire loads, V2I at commit 8f907ed). The sum at 3VDD/4 is the one of note 2.26 at every corner, so the window's sum is unchanged. At VDD the sum is 1.06 to 1.12 times its window-top value, and the NMOS source stops at 1.15 to 1.32 times its 3VDD/4 value, against 1.49 to 2.35 times without the limit. XCL carries up to 0.44 uA at 3VDD/4 (fs and 125 C).

======  =====  ==========  ==========  ==========  ==========  ==========  ==========  ===========
Corner  Temp.  Sum 3VDD/4  Sum VDD     NMOS 3/4    NMOS VDD    PMOS 3/4    PMOS VDD    XCL at 3/4
======  =====  ==========  ==========  ==========  ==========  ==========  ==========  ===========
tt      -40 C  84.7 uA     94.3 uA     153.5 uA    192.5 uA    479.4 uA    514.4 uA    2.3 nA
tt      125 C  90.1 uA     97.4 uA     163.2 uA    197.6 uA    388.6 uA    403.7 uA    155.5 nA
ss      -40 C  72.0 uA     79.4 uA     127.4 uA    150.7 uA    375.9 uA    394.7 uA    51.7 nA
ss      125 C  76.4 uA     82.1 uA     135.4 uA    156.7 uA    302.2 uA    311.0 uA    197.4 nA
ff      -40 C  100.2 uA    112.0 uA    184.9 uA    243.6 uA    599.7 uA    656.6 uA    0.6 nA
ff      125 C  106.5 uA    115.6 uA    196.0 uA    246.8 uA    490.3 uA    513.6 uA    295.4 nA
sf      -40 C  80.4 uA     89.6 uA     143.2 uA    181.1 uA    444.0 uA    476.5 uA    1.8 nA
sf      125 C  85.7 uA     92.9 uA     152.3 uA    182.1 uA    364.4 uA    378.3 uA    90.0 nA
fs      -40 C  80.4 uA     87.7 uA     145.8 uA    170.1 uA    410.0 uA    426.6 uA    81.7 nA
fs      125 C  85.4 uA     90.9 uA     155.1 uA    178.5 uA    329.0 uA    337.3 uA    444.0 nA
======  =====  ==========  ==========  ==========  ==========  ==========  ==========  ===========

With en low the V2I draws 21.4 uA at tt and 27 C (operating point, development run at commit 4e90209), the vmid divider's current as before.

2.41 Band sweep from 0 V to VDD
-------------------------------
Every band was run through the tuning module's run_levels, with the corners built as the fit builds them (oscillator band-sweep decks with the buffers and the divider's clock inverter, schematic with estimated wire loads). The levels 0, VDD/4, VDD/2 and 3VDD/4 ran at commit 4e90209 (XRC at 72 um) at nine runs and at commit 8f907ed at sf and 125 C, and the level VDD ran at commit 8f907ed at all ten runs. At 0 V c sits at vss, so the two commits do not differ there. Every band gave a full-swing ph0 at every level, with the ring-node swing check passed, and the frequency rose with vctrl at every band and run, from 3VDD/4 to VDD by 1.06 (fs and 125 C) to 1.20 (ff and -40 C) at least. The table gives bands 0 and 7 at the rails and band 7 at 3VDD/4.

======  =====  ==========  ==========  ===========  ===========  ============
Corner  Temp.  Band 0, 0V  Band 7, 0V  Band 0, VDD  Band 7, VDD  Band 7, 3/4
======  =====  ==========  ==========  ===========  ===========  ============
tt      -40 C  54.0 MHz    76.7 MHz    833.7 MHz    1242.0 MHz   1079.7 MHz
tt      125 C  110.9 MHz   165.9 MHz   703.0 MHz    1089.2 MHz   1001.8 MHz
ss      -40 C  54.9 MHz    78.4 MHz    677.7 MHz    957.7 MHz    869.0 MHz
ss      125 C  115.9 MHz   176.1 MHz   601.2 MHz    885.4 MHz    833.1 MHz
ff      -40 C  52.7 MHz    73.7 MHz    991.8 MHz    1567.3 MHz   1302.6 MHz
ff      125 C  109.0 MHz   159.3 MHz   792.0 MHz    1289.1 MHz   1157.4 MHz
sf      -40 C  62.5 MHz    89.8 MHz    788.3 MHz    1153.6 MHz   1005.2 MHz
sf      125 C  132.0 MHz   199.9 MHz   669.8 MHz    1023.5 MHz   948.3 MHz
fs      -40 C  57.3 MHz    82.0 MHz    765.4 MHz    1124.2 MHz   1023.3 MHz
fs      125 C  117.3 MHz   180.7 MHz   664.3 MHz    1015.1 MHz   957.4 MHz
======  =====  ==========  ==========  ===========  ===========  ============

The highest frequency is 1567.3 MHz, band 7 at VDD at ff and -40 C, so the divider must count 1724 MHz there for its 10%.

2.42 Local loop gain and pole with the limit
--------------------------------------------
L at 3VDD/4 was run at the ten runs on this branch's V2I before the limit (commit ccdb498) and with it, by the series-source break of note 2.25. From VDD/4 to VDD/2 L moved by at most 4, and the table gives 3VDD/4.

======  =====  =============  ===========  ===========
Corner  Temp.  Without limit  XRC 72 um    XRC 80 um
======  =====  =============  ===========  ===========
tt      -40 C  83             83           78
tt      125 C  37             30           23
ss      -40 C  82             77           28
ss      125 C  36             26           10
ff      -40 C  85             85           85
ff      125 C  39             29           25
sf      -40 C  79             78           75
sf      125 C  36             31           25
fs      -40 C  76             69           22
fs      125 C  29             16           8
======  =====  =============  ===========  ===========

The V2I pole came from the tuning module's v2i_pole (the function behind ``python3 -m orplex.tuning``), in MHz for the PMOS and NMOS paths. At VDD/4 and VDD/2 the limit lowered it by 2.1% at most, and at 3VDD/4 it raised it at ss and fs at 125 C.

======  =====  ======  ===============  ===============  ===============
Corner  Temp.  vctrl   Without limit    XRC 72 um        XRC 80 um
======  =====  ======  ===============  ===============  ===============
tt      27 C   VDD/4   88.7 / 85.9      87.1 / 84.2      87.1 / 84.2
tt      27 C   3VDD/4  99.8 / 95.5      97.8 / 93.5      98.2 / 93.8
ss      125 C  VDD/4   59.6 / 56.1      58.5 / 55.0      58.5 / 55.0
ss      125 C  VDD/2   103.6 / 102.2    102.0 / 100.5    102.0 / 100.4
ss      125 C  3VDD/4  51.4 / 48.5      51.3 / 48.4      56.7 / 53.3
fs      125 C  VDD/4   70.8 / 66.6      69.5 / 65.3      69.5 / 65.3
fs      125 C  VDD/2   113.4 / 112.2    111.7 / 110.3    111.7 / 110.3
fs      125 C  3VDD/4  44.1 / 41.7      45.9 / 43.4      51.3 / 48.2
======  =====  ======  ===============  ===============  ===============

At tt and 27 C and VDD/2 pole_frequency refused every response as not flat below the pole, so ``python3 -m orplex.tuning tt 27 build/pole`` stopped there, with and without the limit. That peaking comes from this branch's V2I and models and not from the limit, and it was not examined further. These figures differ from note 2.27, which was run on an earlier commit.

2.43 Oscillator and divider benches
-----------------------------------
``signoff sim signoff/orplex.toml vco --corner tt -j 2`` at commit 4e90209 (XRC at 72 um, schematic with estimated wire loads) met its three rows, with the figures in the table. It was not run again at commit 8f907ed.

======  ==========  ==========  =======  ======  ========
Temp.   f_lo        f_hi        Overlap  a_lock  span_min
======  ==========  ==========  =======  ======  ========
-40 C   282.79 MHz  1079.8 MHz  93.99%   0.901   2.365
125 C   334.74 MHz  1001.6 MHz  88.86%   0.753   1.775
======  ==========  ==========  =======  ======  ========

``signoff sim signoff/orplex.toml div --corner ff -j 2`` at commit 4e90209 gave no divider_headroom figure. At -40 C the bench's slowest point (band 0 at 0 V) gave three rising edges in its 60 ns window, because band 0 at 0 V runs near 53 MHz there with the starved ring (note 2.41), which the limit does not touch. At 125 C its fastest point (band 7 at VDD, 6 ns after 5 ns of settling) read 1289.8 MHz and then 1256.5 MHz over the two halves of the window, outside its 1% tolerance. The band sweep gave band 7 at VDD 1301.5 MHz there over a longer window, so the point is still moving 11 ns after its start. Whether the limit's own loop sets that time was not run. Both are open, and the div bench was not run at commit 8f907ed.

2.44 Local loop gain against the limit
--------------------------------------
This limit was replaced by one that follows VDD/Rv (note 2.46).

With XRC at 80 um L at 3VDD/4 falls to 8 at fs and 125 C and 10 at ss and 125 C, against 29 and 36 without the limit, because XPC already runs close to the limit there. The limit follows VDD less XPR's source-gate voltage, so the NMOS line stops at 1.15 times its window-top current at ss and fs at 125 C and at 1.32 times at ff and -40 C, while the ring tolerated no more than about 1.2 at sf and 125 C. A limit that follows VDD/Rv alone, or a vbp line that does not compress above the window, would let the limit move up and leave L as it was. The div bench's two failures (note 2.43) were its own windows and are mended (note 2.45). The ring's sizes were not changed.

2.45 Divider bench windows for the starved ring
-----------------------------------------------
The two failures of note 2.43 were the div bench's own windows. Its fastest point now settles 20 ns after the ring's release in place of 5 ns, as the tuning sweeps do from 3VDD/8 up, and its slowest point settles 40 ns and is measured over 150 ns in place of 60 ns, at 50 steps a cycle of 150 MHz. ``signoff sim signoff/orplex.toml div --corner ff -j 2`` on the V2I of commit 8f907ed then gave divider_headroom 26.30% at -40 C (band 7 at VDD 1569.3 MHz, band 0 at 0 V 52.7 MHz) and 28.15% at 125 C (1287.4 and 109.0 MHz), with no miscount at the low end, in 240 and 177 s of CPU (schematic with estimated wire loads).

2.46 Current limit that follows VDD/Rv
--------------------------------------
Figures in this section come from the schematic with estimated wire loads. Unless a note names another run, they come from development decks under build/ (not committed) of the V2I with the ring held on its cycle and the pump's reference diodes as load. This is the circuit of the tuning module's pole_deck, with the V2I on its own supply, a 0 V meter in series with XRPI for the sum, and for L the series-source break of note 2.25. "Before" is the V2I of commit b24d045 (XRC at 80 um). "After" is the V2I of commit a2468ef, and later commits change only its comments and the pending list. The ten runs are tt at 1.20 V, ss at 1.14 V with wcs passives, ff at 1.26 V with bcs passives, and sf and fs at 1.14 V, each at -40 C and 125 C. The crossings are runs at a supply other than their corner's own.

The limit current is no longer set by VDD less XPR's source-gate voltage. A small amplifier (the pair XLA and XLB, 2.5 uA tail XLT from pb, mirror load XLN1 and XLN2) holds the top of XRC (node rc) at VDD/4 through XPR. XRC is the same rppd as Rv (w = 2 um, 3 bends, l = 50 um, 2.23 Rv), so XPR carries VDD/(8.9 Rv) at every corner, whatever its threshold. VDD/4 is the tap q1 of the vmid divider, which is now four equal quarters (XRM1 to XRM4), so vmid stays exactly VDD/2. The extra contact resistance raises its source resistance from 14.03 to 14.10 kOhm at tt. XPR2 copies XPR's current, and the mirrors XN1/XN2 and XQ1/XQ2 turn it into the limit current that XQ2 sources into c.

XPC is still a 1/8 copy of XPT on g. Its drain now goes to the NMOS diode XM1, so its source-drain voltage stays fixed, and XM2 sinks a copy of its current from c. In the window XQ2 wins and c sits within a few Vt of vdd. XQ2 is wide (48/2 um), so its triode drop there is small. Once XPC outruns the limit, c falls over most of the supply and the PMOS XCLP pulls g up, which stops g. Because c falls far before XCLP conducts, XCLP can be small, and its leakage no longer enters the local loop at the hot corners (note 2.51).

The table lists the limit's devices. The window's devices, the lines, the reference and the vmid value are unchanged.

=========  ==============================  =================================================
Device     Size                            Reason
=========  ==============================  =================================================
XLT        PMOS 1/2 um                     quarter of XBP2, 2.5 uA tail
XLA, XLB   PMOS 4/1 um                     pair at VDD/4, where a PMOS pair has headroom
XLN1/2     NMOS 2/2 um                     mirror load, output to gc
XE11       NMOS 2/0.13 um                  opens the pair's foot when disabled
XPR        PMOS 3/1 um, rppd 0.5/4 um      narrow, so gc stays inside the pair's output range
XRC        rppd 2/50 um, 3 bends           2.23 Rv, lines stop 1.11 to 1.16x above the top 
XPR2       PMOS 3/1 um, rppd 0.5/4 um      copy of XPR
XN1/2      NMOS 4/4 um                     long for matching and output resistance
XQ1/2      PMOS 48/2 um, ng=8              wide, so c rests within a few Vt of vdd
XPC        PMOS 3/1 um, rppd 0.5/4 um      1/8 of XPT on g
XM1/2      NMOS 4/4 um                     matches XN1/2, holds XPC's drain
XE10       PMOS 0.5/0.13 um                parks c with XCLP off
XCLP       PMOS 2/1 um                     pulls g up once c falls, narrow to damp the limit
XRM1 to 4  rppd 0.5/27.5 um each           vmid divider in quarters, q1 at VDD/4
=========  ==============================  =================================================

The old XRC, XE8, XNR, XNC and XCL are removed. With en low, pb is at vdd (XLT off), XE9 parks gc at vdd (XPR and XPR2 off), XE10 parks c at vdd (XCLP off), g is at vdd (XPC off), and XE11 opens the pair's foot. The V2I then draws 21.30 uA at tt and 27 C at vctrl = VDD/2 and VDD (operating point), against 21.41 uA before, which is the vmid divider's current. vbn is held at vss and vbp at vdd as before.

2.47 Local loop gain
--------------------
L was measured at 1 kHz by the series-source break of note 2.25. The table gives it before and after at VDD/4, VDD/2 and 3VDD/4. A sweep of L from VDD/4 to 3VDD/4 in VDD/40 steps at the ten runs after the change gave 25.1 or more, the least at 3VDD/4 at fs and 125 C. L is 81.6 at 3VDD/4 at ss, 1.14 V and -40 C.

======  ======  ======  ======  ======  ======  ======  ======  ======
Corner  Temp.   VDD     Before                  After
------  ------  ------  ----------------------  ----------------------
..      ..      ..      VDD/4   VDD/2   3VDD/4  VDD/4   VDD/2   3VDD/4
======  ======  ======  ======  ======  ======  ======  ======  ======
tt      -40 C   1.20 V  51.8    98.5    78.1    51.8    98.5    83.2
tt      125 C   1.20 V  36.0    60.3    22.8    36.2    61.9    33.3
ss      -40 C   1.14 V  44.8    97.4    28.3    44.8    97.4    81.6
ss      125 C   1.14 V  35.2    59.7    10.0    35.3    60.4    34.0
ff      -40 C   1.26 V  58.0    98.1    84.8    58.0    98.1    84.9
ff      125 C   1.26 V  34.3    58.1    24.9    34.8    61.4    32.8
sf      -40 C   1.14 V  44.2    93.4    74.6    44.2    93.4    78.0
sf      125 C   1.14 V  32.8    58.1    25.4    32.9    58.8    30.3
fs      -40 C   1.14 V  50.0    93.4    22.0    50.0    93.4    75.8
fs      125 C   1.14 V  35.2    54.6    7.6     35.6    57.9    25.1
ff      125 C   1.14 V  31.6    52.0    15.5    32.1    55.4    22.1
ss      -40 C   1.26 V  54.0    108.9   91.4    54.0    108.9   94.9
ff      -40 C   1.14 V  49.0    88.9    65.8    49.0    88.9    71.2
sf      125 C   1.26 V  36.3    64.7    38.2    36.3    65.4    40.5
======  ======  ======  ======  ======  ======  ======  ======  ======

At 3VDD/4 L is now 0.84 to 0.94 of its value without a limit (note 2.42) at the hot runs and equal to it at the cold ones. The last four rows are crossings.

2.48 Line currents
------------------
The table gives the sum and the held ring's NMOS and PMOS source currents at 3VDD/4 and at VDD after the change, from a DC sweep of vctrl in VDD/400 steps. The column NMOS ratio is the NMOS source at VDD over its 3VDD/4 value, after and before.

======  =====  ======  ========  ========  ========  ========  ========  ========  ===========
Corner  Temp.  VDD     Sum 3/4   Sum VDD   NMOS 3/4  NMOS VDD  PMOS 3/4  PMOS VDD  NMOS ratio
======  =====  ======  ========  ========  ========  ========  ========  ========  ===========
tt      -40 C  1.20 V  84.7 uA   92.2 uA   153.5 uA  177.6 uA  479.4 uA  504.1 uA  1.16 / 1.25
tt      125 C  1.20 V  90.1 uA   95.3 uA   163.4 uA  183.6 uA  388.7 uA  398.3 uA  1.12 / 1.21
ss      -40 C  1.14 V  72.0 uA   78.8 uA   127.5 uA  147.3 uA  376.0 uA  392.5 uA  1.16 / 1.18
ss      125 C  1.14 V  76.5 uA   81.2 uA   135.6 uA  151.8 uA  302.3 uA  309.2 uA  1.12 / 1.16
ff      -40 C  1.26 V  100.2 uA  108.7 uA  184.9 uA  214.4 uA  599.7 uA  635.5 uA  1.16 / 1.32
ff      125 C  1.26 V  106.6 uA  112.7 uA  196.3 uA  223.2 uA  490.6 uA  504.4 uA  1.14 / 1.26
sf      -40 C  1.14 V  80.4 uA   87.6 uA   143.2 uA  166.3 uA  444.0 uA  466.6 uA  1.16 / 1.26
sf      125 C  1.14 V  85.7 uA   90.9 uA   152.4 uA  170.9 uA  364.5 uA  373.7 uA  1.12 / 1.20
fs      -40 C  1.14 V  80.4 uA   87.1 uA   145.9 uA  166.6 uA  410.1 uA  424.7 uA  1.14 / 1.17
fs      125 C  1.14 V  85.6 uA   89.9 uA   155.9 uA  172.7 uA  329.3 uA  335.4 uA  1.11 / 1.15
ff      125 C  1.14 V  96.9 uA   101.7 uA  176.7 uA  196.7 uA  398.1 uA  406.4 uA  1.11 / 1.19
ss      -40 C  1.26 V  79.9 uA   87.7 uA   143.8 uA  166.9 uA  475.3 uA  507.0 uA  1.16 / 1.26
ff      -40 C  1.14 V  90.7 uA   97.9 uA   165.4 uA  190.5 uA  487.4 uA  507.3 uA  1.15 / 1.25
sf      125 C  1.26 V  94.5 uA   100.6 uA  170.5 uA  194.7 uA  451.3 uA  466.3 uA  1.14 / 1.27
======  =====  ======  ========  ========  ========  ========  ========  ========  ===========

The NMOS source now stops at 1.11 to 1.16 times its 3VDD/4 value at every run and crossing, against 1.15 to 1.32 before. The sum at 0 V, VDD/4 and VDD/2 is within 0.07% of its value before at every run and crossing. At 3VDD/4 it is up to 0.32% higher (fs and 125 C), because the old limit already pulled it down there. The limit's reference itself (XPR's current against XPC's at 3VDD/4) held 0.836 to 0.844 at tt and fs at 125 C and at tt and ss at -40 C in an earlier version with the same reference, which is what makes the ratio nearly equal at every corner.

2.49 Band sweep at VDD
----------------------
Every band was run at vctrl = VDD through the tuning module's run_bands, with the corner built as the fit builds it (HandCorner with the worktree's spice files, its supply set for the crossings). Every band oscillated with full-swing ph0 and passed the ring-node swing check at all ten runs and at the four crossings. The table gives bands 0 and 7.

======  =====  ======  ==========  ==========
Corner  Temp.  VDD     Band 0      Band 7
======  =====  ======  ==========  ==========
tt      -40 C  1.20 V  792.5 MHz   1184.2 MHz
tt      125 C  1.20 V  679.5 MHz   1057.2 MHz
ss      -40 C  1.14 V  669.0 MHz   945.8 MHz
ss      125 C  1.14 V  592.8 MHz   874.4 MHz
ff      -40 C  1.26 V  907.3 MHz   1444.4 MHz
ff      125 C  1.26 V  754.0 MHz   1234.5 MHz
sf      -40 C  1.14 V  750.5 MHz   1099.7 MHz
sf      125 C  1.14 V  650.8 MHz   997.5 MHz
fs      -40 C  1.14 V  755.6 MHz   1110.6 MHz
fs      125 C  1.14 V  654.3 MHz   1001.8 MHz
ff      125 C  1.14 V  709.6 MHz   1119.9 MHz
ss      -40 C  1.26 V  748.6 MHz   1097.5 MHz
ff      -40 C  1.14 V  846.4 MHz   1294.0 MHz
sf      125 C  1.26 V  701.7 MHz   1109.6 MHz
======  =====  ======  ==========  ==========

The same sweep at 3VDD/4 at the ten runs (on commit 46a6338, whose window is the same) gave every band rising from 3VDD/4 to VDD, by 1.045 (fs and 125 C) to 1.109 (ff and -40 C) at least. The highest frequency is now 1444.4 MHz (band 7 at VDD at ff and -40 C) against 1567.3 MHz before, so the divider's 10% needs 1589 MHz. The V2I with the old limit stalled in bands 4 to 7 at ff, 125 C and 1.14 V in the same sweep (n0 without three edges in twice the windows).

2.50 Pole, recovery and power
-----------------------------
The pole came from the tuning module's v2i_pole (PMOS path / NMOS path, MHz). At tt, 27 C and VDD/2 it refused the response as not flat below the pole before and after, as in note 2.42.

======  =====  ===============  ===============  ===============
Corner  Temp.  VDD/4            VDD/2            3VDD/4
======  =====  ===============  ===============  ===============
tt      27 C   86.9 / 83.9      refused          97.6 / 93.3
ss      125 C  58.3 / 54.9      101.8 / 100.2    50.6 / 47.7
fs      125 C  69.3 / 65.1      111.5 / 110.0    43.6 / 41.4
======  =====  ===============  ===============  ===============

At VDD/4 and VDD/2 the figures are within 0.5% of those before. At 3VDD/4 at ss and fs at 125 C they fall back to within 2% of the values without a limit (note 2.42), because the old limit's own loop had raised them. The slowest is 41.4 MHz.

Transient runs of the same deck (trap, 0.1 ns step, vctrl stepped in 100 ps after 10 ns) gave the time until the sum stays within 1% of its final value. The held ring's source currents settled within 1 to 2 ns of it for the first two columns.

======  =====  ============  ============  ==============================
Corner  Temp.  0 V to VDD/2  VDD to VDD/2  VDD/2 to VDD (sum / NMOS src)
======  =====  ============  ============  ==============================
tt      27 C   16.5 ns       15.1 ns       60.0 / 89.1 ns
ss      -40 C  19.0 ns       18.8 ns       79.2 / 94.4 ns
ff      125 C  12.1 ns       14.6 ns       68.5 / 102.2 ns
fs      125 C  14.7 ns       13.8 ns       64.3 / 89.5 ns
======  =====  ============  ============  ==============================

Recovery from VDD is now as fast as from 0 V (31 ns at tt before, note 2.28), because g no longer falls toward vss. Entering the limit takes up to 102 ns on the NMOS source, against 14 to 25 ns for the old limit. It settles without ringing (0.09% peak to peak or less over 200 to 300 ns). Both are well inside the 2.2 us bias phase.

The V2I's own supply at tt and 27 C (same deck, development run) is in the table.

======  ========  ========  ========  ========  ========
vctrl   0 V       VDD/4     VDD/2     3VDD/4    VDD
======  ========  ========  ========  ========  ========
Before  0.429 mW  0.815 mW  1.210 mW  1.521 mW  1.721 mW
After   0.445 mW  0.836 mW  1.235 mW  1.551 mW  1.704 mW
======  ========  ========  ========  ========  ========

The limit adds 25 uW at VDD/2. This deck gives 1.21 mW before where note 2.30 gives 1.17 mW, so the V2I stays over its 0.8 mW plan.

2.51 Limit settings tried
-------------------------
Every setting was judged by the DC sweep, L at VDD/4, VDD/2 and 3VDD/4 at the ten runs, and for the last ones the band sweep at VDD at ff, 125 C and 1.14 V.

1. The VDD/4 replica with the old comparator (XPC into c, XNR and XNC sinking the limit, XCL stealing from e) tracked well (XPC at 0.84 of the limit at four corners), but traded L against the ratio as before. With a PMOS cascode on XPC (gate at vss) and XCL at 2/0.5 um, XRC at 46 um (XNC 16/1 um) gave L of 17.3 or more and an NMOS ratio up to 1.29, and at 48 um (XNC 16/2 um) L of 12.8 or more and a ratio of 1.15 to 1.21. At ff, 125 C and 1.14 V the latter stalled in bands 6 and 7 with a ratio of 1.15, while a setting with 1.16 oscillated, so the ratio alone does not predict the stall. Tying XCL's gate to vss brought L at 3VDD/4 at fs and 125 C from 10.1 back to 28.6, so XCL's conduction with c near 0.1 V was the cause. c could not fall further in the window, because the mirror XNC sits in triode at 85% of its current there.
2. A wide XPR (24/1 um) let XPR2 feed c directly with a low triode drop, but the PMOS pair could not then drive gc high enough, and rc ran 3 to 26% above VDD/4. An NMOS pair at 3VDD/4 found a second operating point at tt and 125 C with rc at 1.13 V and the pair's input squeezed into triode, so it was not kept. The mirrors XN1/XN2 and XQ1/XQ2 now carry the current from a narrow XPR to a wide XQ2.
3. With XCLP at 4/1 um the limit rang at about 36 MHz after a step from VDD/2 to VDD and decayed slowly (2.6% peak to peak at ff and 125 C between 200 and 300 ns). A MIM capacitor of 8 by 8 um to 12 by 12 um from g to c damped it but lowered the VDD/4 pole at ss and 125 C from 58.3 to 47.4 MHz and made the 3VDD/4 response peak, so it was not kept. XCLP at 1/1 um damped it, but L then fell before the ratio did. XCLP at 2/1 um is the compromise. Shorter XM1/XM2 (4/1 um) also damped it but lifted c in the window and took L at 3VDD/4 to 2.
4. The first parking held gc at vdd while the pair's mirror stayed grounded, so current ran from XE9 through XLA and XLB into XLN1, and the V2I drew 60.0 uA with en low. XE11 now opens the mirror's foot.

2.52 Oscillator bench
---------------------
``signoff sim signoff/orplex.toml vco --corner tt -j 2 --out build/signoff_tt`` and ``signoff sim signoff/orplex.toml vco --corner fs -j 2 --out build/signoff_fs`` on commit a2468ef (schematic with estimated wire loads) met their three rows, with the figures in the table.

======  =====  ==========  ==========  =======  ======  ========
Corner  Temp.  f_lo        f_hi        Overlap  a_lock  span_min
======  =====  ==========  ==========  =======  ======  ========
tt      -40 C  282.79 MHz  1079.7 MHz  94.01%   0.900   2.366
tt      125 C  334.80 MHz  1002.4 MHz  88.90%   0.753   1.776
fs      -40 C  300.28 MHz  1023.4 MHz  92.84%   0.812   2.102
fs      125 C  345.22 MHz  958.42 MHz  88.34%   0.685   1.681
======  =====  ==========  ==========  =======  ======  ========

The bench reads the window only, so the tt rows equal those of note 2.43.

2.53 Limit runs not made
------------------------
The loop and model benches were not run at ff, 125 C and 1.14 V on this V2I, so the loop bench's own tuning sweep there (note 9.20) is shown only through the band sweep of note 2.49. The div bench was not run, nor was the band sweep below 3VDD/4. The enable start-up was run only over 300 ns, which the floor filter's 0.1 us time constant leaves unsettled, so it is not quoted. The pump table and tests/cases were not regenerated. Mismatch of the limit's mirrors was not simulated. ``python3 -m orplex.tuning`` was not run as a hand run; its function v2i_pole gave the pole figures.

2.54 V2I response at every corner
---------------------------------
The V2I's response was run at the ten runs on commit 8141446 with the tuning module's pole deck (``python3 -m orplex.tuning CORNER TEMP FOLDER``, and the same deck read without its flatness check by a development script that is not committed, schematic with estimated wire loads, AC at 100 points a decade). The table gives, at each level, the first frequency at which the slower of the PMOS and NMOS paths has fallen 3 dB below its low-frequency gain, and the largest peak of the PMOS path at VDD/2, where the local loop's gain is highest.

======  =====  =========  =========  =========  ==================
Corner  Temp.  VDD/4      VDD/2      3VDD/4     Peak at VDD/2
======  =====  =========  =========  =========  ==================
tt      -40 C  88.2 MHz   180.2 MHz  133.5 MHz  44.8% at 124.6 MHz
tt      125 C  71.7 MHz   121.8 MHz  56.9 MHz   4.0% at 71.7 MHz
ss      -40 C  59.6 MHz   153.4 MHz  124.6 MHz  34.3% at 103.6 MHz
ss      125 C  55.6 MHz   101.3 MHz  48.4 MHz   1.9% at 53.1 MHz
ff      -40 C  124.6 MHz  206.9 MHz  143.1 MHz  48.9% at 143.1 MHz
ff      125 C  86.2 MHz   139.8 MHz  65.4 MHz   5.1% at 86.2 MHz
sf      -40 C  66.9 MHz   168.2 MHz  124.6 MHz  34.4% at 113.6 MHz
sf      125 C  61.0 MHz   111.1 MHz  53.1 MHz   1.2% at 58.2 MHz
fs      -40 C  86.2 MHz   168.2 MHz  124.6 MHz  33.8% at 113.6 MHz
fs      125 C  65.4 MHz   111.1 MHz  42.2 MHz   1.7% at 59.6 MHz
======  =====  =========  =========  =========  ==================

The slowest figure is 42.2 MHz at the first point below (3VDD/4, fs and 125 C, 41.4 MHz interpolated in note 2.50), so the -3 dB pole stays at 40 MHz or more at every run. At VDD/2 at -40 C the response peaks by 34 to 49% near 100 to 143 MHz before it falls, and by 5.1% or less at 125 C. There L is highest (98 at tt), and the local loop's crossover moves up toward its second pole, so the loop is stable but underdamped, about 0.36 of critical damping at ff and -40 C if read as a second-order response. ``python3 -m orplex.tuning`` stops on that peaking at every -40 C run, as it did at tt and 27 C (note 2.50). The peak lies far above the PLL's crossover, where the model carries the measured gain and lag, so the loop rows do not see it. It does lift the V2I's own noise near 100 MHz into the ring, and it stands on the pending list for the noise estimate (v2i_peaking).

2.55 Latch margins bench
------------------------
The margins bench (``bench/margins.py`` on the deck ``bench/margins.sp``, measurement in ``orplex/margins.py``) traces the DC curves of both latch pseudo-SRAMs with the product V2I biasing the product ring, the pump's reference diodes on ibias and iunit and en high. Latch A's pseudo-SRAM is the latch on (n0, n2) with stages 3 and 1, and latch B's the latch on (n1, n3) with stages 0 and 2. Each curve is traced along lines of constant delta = a - b: one latch node is left free and its partner is held at the free node minus delta, while the two driving stages' inputs are held at 0 V or VDD. Every band from 0 to 7 and vctrl at 0 V and VDD are run, with delta from -VDD to VDD in 21 points. One DC sweep covers every band and input pair of one latch and curve, so a rail's run holds eight sweeps, and the first band is then swept again with delta falling.

The margins are the sides of the largest squares nested between the curves, found on a 2 mV raster of each lobe, whose ends are the curves' crossings in rotated coordinates. RSNM_H and RSNM_L are the lesser lobes with both inputs low and both high. WSNM is the least static noise that brings a stable state back on the old state's side, or minus the old lobe where it survives. The read margin that the placement needs is min(max(RSNM_H(B), RSNM_L(A)), max(RSNM_H(A), RSNM_L(B))) ("An Optimal Design Method for CMOS Even-Stage Ring Oscillators Containing Plural Latches", SSDM 2009, Sections 2 and 4), and the write margin is the least WSNM over both latches and directions. Every figure is signed. A latch that cannot act at all (the NMOS latches' RSNM_L) gives about -VDD, the widest gap the other way round over the traced span.

The failures met while it was built, with their fixes:

1. Forcing one latch node and reading the other folds, because both latch devices share one tail. In a development grid with both nodes forced (tt, 27 C, vctrl 0 V, band 5, both inputs low), the current into n0 had three zeros at n2 = 0.96 V (n0 = 0.16, 0.80 and 1.16 V), while along every line of slope one in that grid it had one zero at most. Each point of a traced curve is therefore unique, and in every run of the bench the rising and falling sweeps agreed within 0.2 uV.
2. A full grid of both nodes (61 by 61 points) took 10.4 s of ngspice CPU for one input pair, 2.8 ms a point, which is over 20 minutes a run for 128 pairs. The line trace takes 21 points a curve.
3. The node curves are not monotone (n0's curve rises from (0.59, 0.83) to (1.09, 1.09) V in that grid), so the largest diagonal gap of the rotated method is not the nested square in general. The bench searches the square itself. The two agreed within 2 mV on the product (354 against 356 mV).
4. A first version took each lobe on its own side of u = 0. That cut a lobe of 0.7 V to 0.6 V on an asymmetric test pair, so each lobe now runs from the metastable point to the next crossing.
5. With 1 um latches at tt the curves cross five times when both inputs are low, and the middle state, both nodes near 1.09 V, is stable. That is a latch that does not resolve, so its read margin is minus the middle state's own margin.
6. A held node reached 2.4 V at delta = -VDD with the PMOS latch of the planted fault, and its 10 mOhm fixture then dropped 1.35 mV, which the bench's 1 mV check on the line refused (tt, -40 C). The fixtures switch at 1 mOhm now.
7. 16 sweeps a band, each with its own operating point, took 25 s of CPU a rail at 41 points. The input pair and band are now an outer sweep source of the same DC command, and delta steps VDD/10. At tt, 27 C and vctrl = VDD, steps of 0.1 and 0.12 V gave RSNM_H 38 mV against 40 mV at 0.02 V steps (development runs of the deck in band 0, the 0.12 V figure read from every sixth point of the 0.02 V run).

The bench took 25 to 40 s of CPU a run at the ten runs of note 2.56, the -40 C runs the longest, against the 30 s aimed at. The planted fault reruns it at every run, so the pair costs about 10 to 13 CPU minutes in a sign-off run.

2.56 Read margin at the top of the control range
------------------------------------------------
The drawn ring misses read_margin at nine of the ten runs and meets write_margin at all ten. The table below gives the bench's figures, one ``signoff sim signoff/orplex.toml margins --corner C -j 1`` per corner, on commit f104927 (schematic with estimated wire loads). Every band gave the same margins, as a DC bench on a gate-capacitance bank should. The least read margin fell at vctrl = VDD and the least write margin at vctrl = 0 V in every run. The rising and falling sweeps agreed within 0.2 uV in every run. At sf and -40 C the read-high curves cross once, on the diagonal, so the latch cannot leave the state with both nodes level at all.

======  ======  ======  ==================  ===================  ==========  =====
Corner  Supply  Temp.   RSNM_H, vctrl 0 V   rsnm (vctrl = VDD)   wsnm        CPU
======  ======  ======  ==================  ===================  ==========  =====
tt      1.20 V  -40 C   370 mV              18 mV                800.7 mV    36 s
tt      1.20 V  125 C   292 mV              38 mV                880.6 mV    26 s
ss      1.14 V  -40 C   318 mV              2 mV                 805.0 mV    40 s
ss      1.14 V  125 C   246 mV              22 mV                877.5 mV    28 s
ff      1.26 V  -40 C   410 mV              36 mV                790.0 mV    33 s
ff      1.26 V  125 C   328 mV              46 mV                890.1 mV    26 s
sf      1.14 V  -40 C   308 mV              -290.1 mV            815.2 mV    32 s
sf      1.14 V  125 C   222 mV              6 mV                 902.5 mV    28 s
fs      1.14 V  -40 C   356 mV              42 mV                755.7 mV    34 s
fs      1.14 V  125 C   282 mV              72 mV                830.2 mV    25 s
======  ======  ======  ==================  ===================  ==========  =====

Write margins are large everywhere, because a single-channel latch cannot hold against a stage that pulls its high node down. The read margin is RSNM_H of either latch, since both are NMOS and identical, and it falls as vctrl rises (354 mV at 0 V and 40 mV at VDD at tt and 27 C). The skewed corner sf (slow NMOS, fast PMOS) is the worst. The margin sweep (note 2.57) gives a latch width that meets the row, and note 2.65 gives the width taken.

2.57 Margin sweep against latch width
-------------------------------------
``make margins-sweep`` runs the margins deck on temporary copies of the ring with XL0 to XL3 swept, at tt and 1.2 V, three temperatures and both rails, in band 0, and then runs the drawn sizing at every band. Its run on commit f104927 (199 s of wall time, two ngspice processes) gave the table below, in mV, with delta in VDD/20 steps. The whole output is written to ``build/margins-sweep/table.rst``.

======  =========  ==========  ======  ==========  ======
W (um)  vctrl (V)  Least rsnm  At (C)  Least wsnm  At (C)
======  =========  ==========  ======  ==========  ======
0.5     0.00       -365        125     1048        -40
0.5     1.20       -783        -40     1098        125
1       0.00       -6          -40     905         -40
1       1.20       -486        125     1040        125
2       0.00       296         125     798         -40
2       1.20       18          -40     974         125
3       0.00       354         125     749         -40
3       1.20       112         -40     935         125
4       0.00       388         125     716         -40
4       1.20       176         -40     909         125
6       0.00       420         125     675         -40
6       1.20       256         -40     860         125
======  =========  ==========  ======  ==========  ======

Each row is the least of -40, 27 and 125 C. Below 2 um a state with both latch nodes at 1.04 to 1.12 V is stable in every run, beside the two resolved states at vctrl = 0 V (note 2.55, item 5) and alone at vctrl = VDD. The read margin rises with width and the write margin falls slowly, so the trade is set by read margin alone up to 6 um. The drawn ring's 2 um gives the same figures at every band (the sweep's second table, bands 0 to 7 at both rails and three temperatures), 18 mV at vctrl = VDD and -40 C at its least.

Latches of 4/0.13 um would meet the row where the drawn 2 um fails worst. Three ``signoff sim signoff/orplex.toml margins --corner C -j 1`` runs on scratch clones of commit dfa9877 with only XL0 to XL3 widened gave the figures below (schematic with estimated wire loads).

=====  ======  ======  ========  ========
Width  Corner  Temp.   rsnm      wsnm
=====  ======  ======  ========  ========
4 um   sf      -40 C   122 mV    732.5 mV
4 um   sf      125 C   160 mV    781.9 mV
4 um   ss      -40 C   140 mV    728.2 mV
4 um   ss      125 C   188 mV    768.4 mV
6 um   sf      -40 C   196 mV    692.1 mV
6 um   sf      125 C   246 mV    727.1 mV
=====  ======  ======  ========  ========

The other corners with 4 um latches, the ring's frequency range, rise and fall, start-up and power with them were not run. The latch pairs' gate load on n0 to n3 doubles, so the vco and ring benches must be run again before the width is changed in the ring.

2.58 Latch polarity and position
--------------------------------
The same make target runs the placements of the reference's Fig. 7 on copies of the ring at tt, 27 C and 1.2 V, band 0. PMOS latches are 4/0.13 um with a tail from vdd on vbp at 1.5 times the PMOS source (54/1 um, ng=9, rppd 54/2 um), and NMOS latches are the drawn 2/0.13 um. The table below gives the margins each placement has and the ones it needs.

==================================  =========  ============================  ========  ========  ========  ========  ====  =====
Placement                           vctrl (V)  Needs                         RSNM_H A  RSNM_L A  RSNM_H B  RSNM_L B  wsnm  rsnm
==================================  =========  ============================  ========  ========  ========  ========  ====  =====
NMOS on both pairs                  0.00       WSNM, RSNM_H of both          354       -1200     354       -1200     817   354
NMOS on both pairs                  1.20       WSNM, RSNM_H of both          40        -1200     40        -1200     995   40
PMOS on both pairs                  0.00       WSNM, RSNM_L of both          -1200     528       -1200     528       573   528
PMOS on both pairs                  1.20       WSNM, RSNM_L of both          -1200     276       -1200     276       874   276
NMOS on (n0, n2), PMOS on (n1, n3)  0.00       none leaves the stuck states  354       -1200     -1200     528       573   -1200
NMOS on (n0, n2), PMOS on (n1, n3)  1.20       none leaves the stuck states  40        -1200     -1200     276       874   -1200
NMOS and PMOS on (n0, n2)           0.00       WSNM, RSNM_H and RSNM_L of A  354       544       -1200     -1200     -270  354
NMOS and PMOS on (n0, n2)           1.20       WSNM, RSNM_H and RSNM_L of A  40        280       -1200     -1200     249   40
==================================  =========  ============================  ========  ========  ========  ========  ====  =====

Two PMOS latches one stage apart keep the most read margin at vctrl = VDD (276 mV against 40 mV). A PMOS latch's tail, at 9 times the sum, resolves against the stages' NMOS sources at 1.8 times the sum, while an NMOS latch's tail at the same 9 times resolves against PMOS sources at 6 times. Complementary latches one stage apart leave the stuck states unresolved, as the reference's rule says. An NMOS and a PMOS latch on the same pair need all three margins of one pseudo-SRAM, and its write fails at vctrl = 0 V (WSNM -270 mV), where the stages run on their floor current. The PMOS latches were sized by the NMOS latch's ratios and not swept. None of these placements was run beyond tt, and none changes the drawn ring.

2.59 Planted latch-polarity fault
---------------------------------
``tests/faults/latch_polarity.patch`` makes latch B a PMOS latch (4/0.13 um, tail 54/1 um from vdd on vbp), complementary to latch A and one stage away. On a scratch clone with the patch applied, ``signoff sim signoff/orplex.toml margins --corner tt -j 1`` printed rsnm_mv = -1199.9 and wsnm_mv = 577.3 at -40 C, and rsnm_mv = -1199.9 and wsnm_mv = 562.8 at 125 C (commit f104927 with the patch, 32 and 24 s of CPU). RSNM_H of the PMOS latch and RSNM_L of the NMOS latch are both about -VDD, so neither latch leaves the stuck state n0 = n2 low, n1 = n3 high, and read_margin fails. Only tt was run. The whole sign-off run's fault rerun at every corner was not run.

2.60 Latch width for the top of the control range
-------------------------------------------------
Notes 2.60 to 2.64 are the runs of the first mend, latch pairs XL0 to XL3 at 4/0.13 um, twice the earlier 2/0.13 um. Note 2.65 gives why 3/0.13 um was taken in the end. The tails are unchanged (36/1 um, ng=9, with rppd 4.5/2 um), so each tail still carries 1.5 times the PMOS source's current. At vctrl = VDD the stages' PMOS sources carry their largest share of the current, and with both inputs low the latch must keep its low node low against the PMOS of the stage that drives it. With 2 um latches the node it held sat too high. That gave a read margin (RSNM_H) of -290 mV at sf and -40 C (note 2.56), and at tt and -40 C every start from a held preset stopped with n0 at 0.613 V against stage 3's PMOS, too high for stage 0 to pull n1 up. The wider pair carries the same tail current at a lower drain voltage, which mends both at their common cause. The ring stays identical under a shift of the node index, with NMOS-only latches one stage apart. Every run below used the netlist of commit 7918bee, and commit a8eed12 changes only the latches' comments.

A width of 3/0.13 um was also run (``signoff sim signoff/orplex.toml margins --corner sf -j 1`` on a scratch clone of commit 7918bee with only XL0 to XL3 at 3 um, schematic with estimated wire loads). It gave rsnm_mv = 62 and wsnm_mv = 764.9 at -40 C and rsnm_mv = 94 and wsnm_mv = 826.8 at 125 C. That is only 12 mV over the row, so it was not taken.

2.61 Latch margins with 4 um latches
------------------------------------
Each corner was run once with ``signoff sim signoff/orplex.toml margins --corner C -j 1`` on commit 7918bee (schematic with estimated wire loads, no mismatch). The table below gives the bench's figures next to those of the 2 um latches (note 2.56). Every band gave the same margins. In the fs runs, the only run folders kept, the least read margin fell at vctrl = VDD and the least write margin at vctrl = 0 V, as before.

======  ======  =====  ==========  ==========  ==========  ==========
Corner  Supply  Temp.  rsnm, 2 um  rsnm, 4 um  wsnm, 2 um  wsnm, 4 um
======  ======  =====  ==========  ==========  ==========  ==========
tt      1.20 V  -40 C  18 mV       176 mV      800.7 mV    716.3 mV
tt      1.20 V  125 C  38 mV       216 mV      880.6 mV    761.9 mV
ss      1.14 V  -40 C  2 mV        140 mV      805.0 mV    728.2 mV
ss      1.14 V  125 C  22 mV       188 mV      877.5 mV    768.4 mV
ff      1.26 V  -40 C  36 mV       214 mV      790.0 mV    699.6 mV
ff      1.26 V  125 C  46 mV       238 mV      890.1 mV    761.0 mV
sf      1.14 V  -40 C  -290.1 mV   122 mV      815.2 mV    732.5 mV
sf      1.14 V  125 C  6 mV        160 mV      902.5 mV    781.9 mV
fs      1.14 V  -40 C  42 mV       196 mV      755.7 mV    674.3 mV
fs      1.14 V  125 C  72 mV       238 mV      830.2 mV    716.5 mV
======  ======  =====  ==========  ==========  ==========  ==========

read_margin and write_margin are met at all ten runs. The least read margin is 122 mV (sf, -40 C) and the least write margin 674.3 mV (fs, -40 C), against 50 mV for both. The fs run at -40 C took 35 s of CPU, and the CPU of the other runs was not kept. The margins were not run with mismatch.

2.62 Starts at vctrl = VDD
--------------------------
The starts below are development runs of the ring deck (``bench/ring.sp``) through the ring bench's own start function, at vctrl = VDD from the three held presets (all low, all high, mid-rail), in bands 0 and 7 (schematic with estimated wire loads). The ring is that of commit 7918bee. Each run's header repeats the corner lines of ``signoff sim``, without mismatch (seed 1) or with the mismatch libraries and seed 2, which is sample 2 of the ring bench. With the 2 um ring the same driver gave the stall of the ring bench exactly. At tt, -40 C and seed 2, five of its six starts stopped at n0 0.613 V, n1 0.202 V, n2 1.198 V and n3 0 V, and band 7 from the low preset at n0 0, n1 0.618, n2 0.310 and n3 1.188 V. Without mismatch all six stopped with two nodes near 0 V and two near 1.02 V.

With 4 um latches every one of the 36 starts oscillates in correct order. The table below gives the start-up times for the low, high and mid presets, and the frequency and ring levels of the last three periods, which differed between the presets by 8 mV and 2 MHz at most (the table gives the worst). Each set of six starts took 29 to 39 s of CPU.

======  =====  ========  ====  =======================  =========  ========  =========
Corner  Temp.  Mismatch  Band  Start-up (low/high/mid)  f          Ring low  Ring high
======  =====  ========  ====  =======================  =========  ========  =========
tt      -40 C  none      0     9.65/13.53/13.90 ns      730.5 MHz  0.050 V   1.075 V
tt      -40 C  none      7     7.58/9.04/8.95 ns        1084 MHz   0.063 V   1.066 V
tt      -40 C  seed 2    0     2.73/2.88/2.30 ns        744.3 MHz  0.053 V   1.065 V
tt      -40 C  seed 2    7     2.55/1.96/1.58 ns        1105 MHz   0.066 V   1.058 V
tt      125 C  none      0     13.71/12.63/11.82 ns     574.6 MHz  0.071 V   1.002 V
tt      125 C  none      7     9.53/8.51/8.60 ns        890.3 MHz  0.091 V   0.979 V
tt      125 C  seed 2    0     4.02/1.80/3.66 ns        580.8 MHz  0.076 V   0.993 V
tt      125 C  seed 2    7     3.70/1.25/2.30 ns        901.5 MHz  0.096 V   0.970 V
sf      -40 C  none      0     12.52/16.11/16.98 ns     704 MHz    0.060 V   1.034 V
sf      -40 C  none      7     10.00/12.23/12.50 ns     1016 MHz   0.066 V   1.027 V
sf      -40 C  seed 2    0     4.76/6.02/4.35 ns        716 MHz    0.057 V   1.028 V
sf      -40 C  seed 2    7     4.24/3.95/4.08 ns        1034 MHz   0.066 V   1.028 V
======  =====  ========  ====  =======================  =========  ========  =========

At sf and 1.14 V every start also meets the bench's 10% and 90% lines. At tt the high level is 88 to 90% of VDD at -40 C and 81 to 84% at 125 C, so the start function calls those starts partial swing. Their start-up times come from the same saved waveforms judged again with the lines at 20% and 80% of VDD, which leaves the stall and order tests as they are. The low swing is finding R19 and is not mended here.

The wider latch does not lower the swing. Both rings were started on the cycle (n0 and n1 high, n2 and n3 low) at tt without mismatch, vctrl = VDD, in development runs of the same deck with a 15 ps step. The table below gives the last three periods.

=====  ====  =====  ==========  ================
Temp.  Band  Latch  f           Ring levels
=====  ====  =====  ==========  ================
-40 C  0     2 um   793.3 MHz   0.089 to 1.073 V
-40 C  0     4 um   730.4 MHz   0.050 to 1.075 V
-40 C  7     2 um   1185.2 MHz  0.104 to 1.070 V
-40 C  7     4 um   1083.7 MHz  0.063 to 1.067 V
125 C  0     2 um   680.0 MHz   0.140 to 0.971 V
125 C  0     4 um   574.6 MHz   0.071 to 1.003 V
125 C  7     2 um   1058.4 MHz  0.159 to 0.963 V
125 C  7     4 um   889.9 MHz   0.091 to 0.979 V
=====  ====  =====  ==========  ================

The low level falls by 39 to 69 mV, and the high level moves by -3 to +32 mV. The ring is 8 to 16% slower at vctrl = VDD.

2.63 Slower start at vctrl = 0 V (open)
---------------------------------------
The wider latch's gate and drain load slows the ring most at the floor current. In development runs of the ring deck at vctrl = 0 V, tt, -40 C and band 0 (three presets each), band 0 ran at the frequencies and start-up times below.

=====  ========  ========  =======================
Latch  Mismatch  f         Start-up (low/high/mid)
=====  ========  ========  =======================
2 um   none      54.0 MHz  26.81/25.88/21.99 ns
4 um   none      42.9 MHz  21.08/29.30/15.03 ns
2 um   seed 2    55.5 MHz  11.98/15.74/8.86 ns
3 um   seed 2    48.2 MHz  16.86/18.80/13.07 ns
4 um   seed 2    43.9 MHz  20.35/21.01/16.18 ns
=====  ========  ========  =======================

A period at 0 V is now about 23 ns, and a start-up time moves in whole periods, so with mismatch the 4 um ring's starts at 0 V took 16.2 to 21.0 ns where the 2 um ring's took 8.9 to 15.7 ns. Without mismatch the 2 um ring took over 20 ns from all three presets and the 4 um ring from two. The high preset with seed 2 took 21.01 ns, over the ring_start row's 20 ns. Band 0 at 0 V also falls under the ring bench's 45 MHz floor, which its longer second window then covers. The escape from the balanced state at 0 V is review finding R21, and it gets later with this change. The full ring bench (48 starts a run) was not run at any corner with 4 um latches, and no other corner or band was run at 0 V.

2.64 Frequency range and gain with 4 um latches
-----------------------------------------------
The vco bench was run at tt and ss with the 4 um latches (``signoff sim signoff/orplex.toml vco --corner C -j 1``, commit 7918bee) and, for comparison, on a scratch clone of commit 0e3d83c with the 2 um latches. Both are schematics with estimated wire loads. The table below gives the bench's figures.

======  =====  =====  ==========  ==========  =======  ======  ========  ===============  ====
Corner  Temp.  Latch  f_lo        f_hi        Overlap  a_lock  span_min  Bands, N = 8-12  CPU
======  =====  =====  ==========  ==========  =======  ======  ========  ===============  ====
tt      -40 C  2 um   282.79 MHz  1079.7 MHz  94.01%   0.900   2.366     0, 0, 0, 1, 2    91 s
tt      -40 C  4 um   205.09 MHz  988.75 MHz  96.9%    1.186   3.211     not kept         -
tt      125 C  2 um   334.8 MHz   1002.4 MHz  88.9%    0.753   1.776     0, 0, 0, 2, 3    81 s
tt      125 C  4 um   245.13 MHz  842.65 MHz  93.05%   0.865   2.171     not kept         -
ss      -40 C  2 um   274.66 MHz  869.07 MHz  93.61%   0.760   2.093     0, 0, 2, 3, 5    91 s
ss      -40 C  4 um   219.18 MHz  820.28 MHz  95.59%   0.870   2.515     0, 1, 3, 5, 6    89 s
ss      125 C  2 um   322.19 MHz  833.45 MHz  88.48%   0.627   1.651     0, 0, 2, 3, 5    78 s
ss      125 C  4 um   260.05 MHz  734.61 MHz  90.77%   0.661   1.798     0, 2, 4, 5, 7    80 s
======  =====  =====  ==========  ==========  =======  ======  ========  ===============  ====

range_low, range_high and band_overlap are met at all four runs. The least f_hi is 734.61 MHz (ss, 125 C) against 600 MHz, 12% under the 2 um ring's. a_lock rises at every run, to 0.661 or more (0.627 before), and span_min to 1.798 or more (1.651 before). The ring is slower near vmid, so the search picks higher bands, and at ss and 125 C N = 12 now needs band 7, locking at 0.547 V. A further slowing of the ring at that corner would push the lock for N = 12 above vmid. The bands picked move, so the pump table must be generated again. The vco bench was not run at ff, sf or fs, and the model, loop, pump and div benches were not run with 4 um latches.

2.65 Latch width taken, 3 um
----------------------------
The pump table was generated again with the 4 um latches (``python3 -m orplex.pump_table --neighbours 0 --workers 6`` on commit c5f266e, 424 s of wall time, 2210 s of ngspice CPU). The wider latch raised a at the cold corners far more than at ss and 125 C, so one code per band and N could no longer hold every run that the search picks. Band 4 at N = 11 gave crossovers of 0.97 to 2.17 MHz over its four picked runs (limit margin -0.035), and band 4 at N = 9 and band 5 at N = 10 went under 1 MHz at runs where they lock without being picked. That table was not kept.

The latch pairs were then set to 3/0.13 um. The margins bench gave rsnm_mv of 62 mV or more and wsnm_mv of 706.1 mV or more at all ten runs (``signoff sim signoff/orplex.toml margins --corner tt,ss,ff,sf,fs -j 2`` on a scratch copy of commit c5f266e with the 3 um pairs, schematic with estimated wire loads). The least read margin is at sf and -40 C, as with every width. Development runs of the ring deck at tt and -40 C, at vctrl = VDD, bands 0 and 7 and the three presets, without mismatch and with seed 2, oscillated in correct order from every preset (765 to 1160 MHz, ring nodes 0.064 to 1.073 V, so partial swing as in note 2.66). The table generated with these latches (same command on commit 8333d41, 406 s of wall time, 2076 s of ngspice CPU) keeps every picked pair inside the rows: the least limit margin over picked runs is +0.033 (band 0 at N = 8, 1.35 to 2.90 MHz), against +0.122 with the 2 um latches. One pair that locks without being picked, band 3 at N = 9, reaches 3.08 MHz at one such run (limit margin -0.025), which the model bench does not judge because the search does not pick it there. It stands on the pending list (table_unpicked_pair). The model bench at ss and sf (``signoff sim signoff/orplex.toml model --corner ss,sf -j 2`` on commit 8333d41) gave bw 1.138 to 1.968 MHz, phase margin 51.79 deg or more, lock window 148.5 mV or more and cold lock 11.44 us or less, and the logic bench passed its 49 cases on the new parameter sets.

2.66 Why the ring nodes stop short
----------------------------------
A development run of the oscillator at tt, 27 C, band 7 and vctrl = VDD (base ring, 1143.7 MHz) was read node by node. n0 peaks at 1.02 V when n3 crosses about 0.5 V, a quarter period after n0's own mid-level crossing, and the waveform is close to a sine. Over the whole rise the PMOS source XPS3 sits in triode, with 0.1 to 0.25 V across it against a source-gate voltage of 0.97 V, so the pull-up acts as a resistor rather than a current source near the top. As n3 rises, the switch XPW3 loses its drive and the stage's own NMOS path (XNW3 and XNS3) starts to pull n0 down well before n2 rises and the latch takes over. n0 fell by 0.37 V in the 0.2 ns after its peak. So the rise is cut by the loop, as expected, and the stage's NMOS path adds a fall of its own to that cut.

The low level is the mirror case. n0's minimum lies where XPW3 turns on again as n3 falls. The latch tail node t02 stays at 0.02 to 0.047 V, so the tail is in triode and the fall is set by the 2 um latch devices and the stage's NMOS path, not by the tail current.

Every set below trades the swing against the gain a and the speed. The stage's NMOS path is part of what makes the ring fast, and cutting it mends the swing most but slows the fall and lowers a at ss and 125 C. Lower current density in the PMOS source lifts the high level at the top of the window but lowers a, because the source then conducts more in triode above vmid. A wider switch, a wider latch pair and half the degeneration each raise a and slow the ring. The vco bench's a_lock is taken at the lock point of N = 12, so a slower ring moves that point above vmid, where a falls with the vbp line (design notes, 2.17).

2.67 Swing development deck
---------------------------
Every level in this section comes from a development deck under build/ (not committed): the vco bench's sweep oscillator (V2I, ring, buffers into 0.5 pF and the divider's clock inverter) at one band and one vctrl, started on the cycle from the tuning module's start_state, with a 0 V meter in the ring's supply. It runs 40 ns at a 12 ps maximum step with trap integration and measures over the ph0 periods after 20 ns. The points at vctrl = 0 V run 200 ns at 25 ps and measure after 60 ns. High is the least of the per-period maxima of n0 to n3 and low the greatest of the per-period minima, each as a share of VDD, so a point passes when high is 90% or more and low 10% or less. Ring power is the meter's mean current over whole ph0 periods times VDD. The gain a is the slope of a parabola in (ln I, ln f) through three levels, with I read as the mean drop across the V2I's sum degeneration during the run. The figures come from the schematic with estimated wire loads. Corners are tt at 1.20 V and 27 C, ff at -40 C and 1.26 V, ff at 125 C and 1.14 V (a crossing), and ss at -40 C and 125 C, both at 1.14 V.

The deck's a is lower than the vco bench's by 0.03 to 0.06 at the same band and level, because the bench reads I from a DC sweep with the ring held. The bench's a_lock is the figure that counts.

2.68 Swing mends tried
----------------------
The sets are given as changes to the ring of commit 9753465 (PMOS source 36/1 um at 6x the sum, NMOS source 7.2/1 um at 1.8x, latch tail 36/1 um at 9x, PMOS switch 20/0.26 um, NMOS switch 7.5/0.26 um, latch pair 2/0.13 um). Every resistor named as scaled keeps its device's density of drop.

=====  ==========================================================================================
Set    Change
=====  ==========================================================================================
base   commit 9753465
V1     mend 1, PMOS sources 72 um and both vbp diodes (XPD, XPDB) 48 um, so half the current density at the same 6x
G2     mend 2, every source degeneration at half its drop, ring and V2I diodes together (XRP, XRN, XRT, XRPD, XRPDB, XRND, XRNDB)
V4     mend 3, latch pair 3 um
V5     mend 3, latch pair at 0.18 um
V6     mend 3, latch tail 24 um (6x the sum)
V2     PMOS switch 30 um
V3     NMOS source 4.8 um (1.2x)
C2     V1 with NMOS source 0.9x and latch pair 3 um
C4     C2 with NMOS switch 4 um
F2     PMOS source 72 um at 8x with vbp diodes 36 um, NMOS source 0.9x, tail 12x, latch 3 um, switches 15 and 4 um
K1     V1 with NMOS source 1.2x, latch 3 um, NMOS switch 5 um
K2     V1 with NMOS source 1.5x, latch 3 um, NMOS switch 6 um
K3     V1 with NMOS source 1.0x, latch 3 um, NMOS switch 4 um
K5     K1 with PMOS source 84 um at 7x, tail 10.5x, PMOS switch 25 um
P3     G2 with latch 3 um, PMOS switch 25 um, NMOS source 1.5x and switch 6 um, PMOS source 48 um at 8x, tail 12x
P6     P3 with PMOS switch 20 um
P8     G2 with latch 3 um, PMOS switch 25 um, PMOS source 42 um at 7x, tail 10.5x
P9     P8 with NMOS source 6 um (1.5x) and NMOS switch 6 um, the set delivered
=====  ==========================================================================================

The table gives high and low as a share of VDD at the two hardest points, band 3 at vmid at tt (frequency, levels and ring power), band 7's frequency at vmid at ss and 125 C, a from the deck (band 3 at tt about vmid, band 7 at ss and 125 C about 0.5625 of VDD) and a_lock at ss and 125 C from the vco bench where it was run. The vco bench runs were ``signoff sim signoff/orplex.toml vco --corner ss -j 1`` in copies of commit 9753465 under /tmp with the set's ring and V2I files (schematic with estimated wire loads). "nr" is not run, and "stop" means fewer than three edges in the window (the ring stopped).

======  ==============  ==============  =====================================  ==========  ========  ========  ==========
Set     ff 125 C, b7,   tt, b7, VDD     tt, b3, VDD/2                          ss 125 C,   a, tt b3  a, ss     a_lock,
        VDD, high/low   high/low        f, high/low, ring power                b7, VDD/2             b7        ss 125 C
======  ==============  ==============  =====================================  ==========  ========  ========  ==========
base    76.8 / 15.9%    85.2 / 10.2%    629.0 MHz, 89.1 / 6.5%, 0.561 mW       698.3 MHz   0.82      0.56      0.627
V1      84.2 / 15.7%    90.3 / 10.7%    746.5 MHz, 89.3 / 8.5%, 0.632 mW       789.2 MHz   0.68      nr        nr
G2      77.8 / 13.5%    85.8 / 8.3%     607.3 MHz, 89.2 / 5.3%, 0.556 mW       680.3 MHz   0.84      0.59      nr
V4      79.0 / 10.7%    85.4 / 7.4%     587.4 MHz, 89.1 / 4.6%, 0.589 mW       659.3 MHz   0.93      nr        nr
V5      stop            84.6 / 10.1%    619.4 MHz, 88.5 / 6.5%, 0.574 mW       692.4 MHz   0.84      nr        nr
V6      stop            84.6 / 12.0%    633.3 MHz, 89.0 / 8.2%, 0.547 mW       708.6 MHz   0.82      nr        nr
V2      79.7 / 15.4%    87.0 / 10.2%    521.3 MHz, 91.3 / 6.0%, 0.587 mW       579.3 MHz   0.97      nr        nr
V3      85.2 / 10.8%    91.6 / 6.7%     456.4 MHz, 94.7 / 3.7%, 0.493 mW       508.4 MHz   0.86      nr        nr
C2      91.1 / 7.9%     95.3 / 4.8%     423.9 MHz, 94.8 / 2.2%, 0.553 mW       496.9 MHz   1.22      nr        nr
C4      92.0 / 7.3%     95.8 / 4.6%     431.9 MHz, 95.1 / 1.9%, 0.553 mW       525.4 MHz   1.36      0.58      nr
F2      92.5 / 5.4%     96.3 / 3.3%     507.1 MHz, 96.0 / 1.5%, 0.596 mW       573.0 MHz   0.82      nr        0.501
K1      89.5 / 9.1%     93.9 / 6.0%     544.1 MHz, 92.5 / 3.4%, 0.592 mW       618.1 MHz   1.08      0.53      0.588
K2      87.1 / 10.6%    92.0 / 7.2%     643.1 MHz, 90.3 / 5.0%, 0.631 mW       702.0 MHz   0.87      0.50      0.590
K3      91.3 / 7.8%     95.3 / 5.0%     471.6 MHz, 94.2 / 2.3%, 0.566 mW       559.7 MHz   1.27      0.56      0.552
K5      91.3 / 9.3%     95.5 / 6.0%     539.6 MHz, 93.9 / 3.4%, 0.666 mW       596.1 MHz   1.08      0.53      0.563
P3      86.8 / 7.3%     92.6 / 4.2%     514.8 MHz, 94.5 / 2.2%, 0.659 mW       569.1 MHz   0.97      0.59      0.595
P6      86.0 / 7.2%     91.9 / 4.2%     570.2 MHz, 93.4 / 2.4%, 0.639 mW       630.0 MHz   0.85      0.55      0.585
P8      82.0 / 9.2%     88.6 / 5.5%     547.2 MHz, 91.4 / 3.2%, 0.648 mW       609.1 MHz   0.99      0.61      0.659
P9      85.5 / 7.3%     91.5 / 4.3%     472.9 MHz, 94.1 / 2.1%, 0.613 mW       538.2 MHz   1.08      0.64      0.634
======  ==============  ==============  =====================================  ==========  ========  ========  ==========

Mend 1 (V1) lifts the high level at the top of the window by 5 to 7 points and speeds the ring by 13 to 19%, but leaves the low level where it was and lowers a at tt from 0.82 to 0.68. With C2's lighter NMOS source added it reaches full swing at every point of the table, and F2, at 8x and two thirds of the old density, has full swing at all 30 points of note 2.70's grid. The V2I's vbp line carries the wider sources, so its PMOS path falls to 38.0 MHz at 3VDD/4 at fs and 125 C with V1's density at 8x (PMOS sources 96 um, a set between C2 and F2), under the review's 40 MHz, and to 39.3 MHz with F2's sizes.

Mend 2 (G2) changes little on its own (high 77.8% against 76.8% at ff, 125 C, 1.14 V), since the PMOS source's drop was already a sixth of the scaled one. It raises a at ss and 125 C by about 0.03 at the same speed, and that is why it stays in the delivered set.

Mend 3 acts through the latch. A longer pair (V5) and a weaker tail (V6) both stopped the ring at ff, 125 C, 1.14 V, band 7 and vctrl = VDD (no edge in 20 ns), as sets C and J of design notes 2.18 did. A wider pair (V4) lowers the low level by 2 to 5 points and raises a, at 6% of speed, and it stays in the delivered set.

F2 and the K sets reach or nearly reach full swing, but their a at lock falls to 0.50 to 0.59 at ss and 125 C. The lighter NMOS source slows the fall, so the ring is slower against its switching speed, and N = 12 then locks in band 7 above vmid, where a drops with the vbp line. No set that reached full swing at ff, 125 C, 1.14 V kept a_lock at 0.6. F2 in the same ss bench gave f_lo 197.75 and 258.49 MHz, f_hi 746.24 and 674.6 MHz, overlap 91.45 and 86.36% and a_lock 0.651 and 0.501 at -40 C and 125 C. F2 would serve if the vbp line kept its gain above vmid at ss and 125 C (design notes, 2.17), and its sizes are in the table above. P9 was delivered because it keeps a_lock over 0.6 and mends all of the low level and most of the high level.

2.69 Swing set P9
-----------------
Set P9 is committed. It keeps the four identical stages, the two NMOS latches one stage apart and the bank, so the ring is still unchanged by a shift of the node index. The table lists the devices that changed.

=============  ==============================  ==============================  ===========================================
Device         Before                          After                           Reason
=============  ==============================  ==============================  ===========================================
XPS            PMOS 36/1 um, ng=6 (6x)         PMOS 42/1 um, ng=7 (7x)         speed lost to the lighter NMOS source
XRP            rppd 36/2 um                    rppd 84/2 um                    a sixth of the scaled drop, as before
XPW            PMOS 20/0.26 um, ng=4           PMOS 25/0.26 um, ng=5           still conducts as n(k-1) rises, for a
XNW            NMOS 7.5/0.26 um                NMOS 6/0.26 um                  scaled with the source
XNS            NMOS 7.2/1 um, ng=2 (1.8x)      NMOS 6/1 um, ng=2 (1.5x)        fights the rise less
XRN            rppd 0.9/2 um                   rppd 1.5/2 um                   half the old drop, for a
XL0 to XL3     NMOS 2/0.13 um                  NMOS 3/0.13 um                  low level
XT02, XT13     NMOS 36/1 um, ng=9 (9x)         NMOS 42/1 um, ng=7 (10.5x)      1.5x the PMOS source, as before
XRT02, XRT13   rppd 4.5/2 um                   rppd 10.5/2 um                  half the old drop
XRPD, XRPDB    rppd 4/2 um                     rppd 8/2 um                     half the old drop, same density as the ring
XRND, XRNDB    rppd 1/2 and 0.5/2 um           rppd 2/2 and 1/2 um             half the old drop, same density as the ring
=============  ==============================  ==============================  ===========================================

The V2I's transistors, its currents and the vbp diodes' density are unchanged, so the ring's sources keep their density against the diodes and only their multiples of the sum change.

2.70 Swing over the corners
---------------------------
The grid below is the development deck of note 2.67 on commit 9b96d95 (P9), at bands 0 and 7 and vctrl of 0 V, VDD/2 and VDD. Each cell gives high and low as a share of VDD and the ph0 frequency.

======  =====  ======  ====  ===========================  ===========================  ===========================
Corner  Temp.  VDD     Band  0 V                          VDD/2                        VDD
======  =====  ======  ====  ===========================  ===========================  ===========================
tt      27 C   1.20 V  0     100.6 / -0.2%, 48.5 MHz      94.8 / 1.7%, 407.7 MHz       92.1 / 3.4%, 611.7 MHz
tt      27 C   1.20 V  7     100.7 / -0.3%, 63.5 MHz      93.1 / 2.7%, 610.0 MHz       91.5 / 4.3%, 882.7 MHz
ff      -40 C  1.26 V  0     100.6 / -0.2%, 38.2 MHz      95.9 / 1.0%, 396.0 MHz       92.7 / 3.2%, 710.4 MHz
ff      -40 C  1.26 V  7     100.9 / -0.3%, 50.1 MHz      93.7 / 1.8%, 613.5 MHz       91.5 / 4.4%, 1063.6 MHz
ff      125 C  1.14 V  0     98.4 / 0.1%, 87.3 MHz        90.9 / 4.1%, 415.8 MHz       87.1 / 5.9%, 569.9 MHz
ff      125 C  1.14 V  7     98.3 / 0.0%, 117.0 MHz       88.4 / 5.7%, 637.3 MHz       85.5 / 7.3%, 859.0 MHz
ss      -40 C  1.14 V  0     101.3 / -0.2%, 36.9 MHz      98.4 / 1.0%, 385.1 MHz       97.3 / 2.0%, 569.2 MHz
ss      -40 C  1.14 V  7     101.6 / -0.3%, 48.2 MHz      98.0 / 1.6%, 536.5 MHz       97.7 / 2.6%, 768.5 MHz
ss      125 C  1.14 V  0     99.5 / -0.1%, 74.3 MHz       93.3 / 3.0%, 373.9 MHz       90.6 / 4.2%, 497.7 MHz
ss      125 C  1.14 V  7     99.2 / -0.1%, 99.8 MHz       92.1 / 4.1%, 538.2 MHz       90.0 / 5.0%, 701.4 MHz
======  =====  ======  ====  ===========================  ===========================  ===========================

Every low level is now 7.3% of VDD or less (15.9% before), and the high level reaches 90% everywhere except at ff, 125 C and 1.14 V, where it stops at 85.5 to 88.4% (76.8% before) in band 7 at VDD/2 and VDD and band 0 at VDD. Band 7 at VDD at ss and 125 C reaches 1.0261 V against 1.0260 V, so it passes with no margin. Full swing is therefore not reached at the fast, hot, low-supply crossing, and R19 stays open there. The same grid on the ring of commit 9753465 gave highs of 76.8 to 89.9% at every point with vctrl above 0 V, except at ss and -40 C.

2.71 Oscillator bench with set P9
----------------------------------
``signoff sim signoff/orplex.toml vco --corner C -j 1`` was run at tt and ff on commit e7770ec, whose devices are those of 9b96d95 (schematic with estimated wire loads), and at ss on a copy of commit 9753465 under /tmp with P9's two spice files. Every row met. A run took 76 to 102 s of CPU a temperature end.

======  =====  ==========  ==========  =======  ======  ========  ===========================
Corner  Temp.  f_lo        f_hi        Overlap  a_lock  span_min  Lock for N = 12
======  =====  ==========  ==========  =======  ======  ========  ===========================
tt      -40 C  181.15 MHz  835.72 MHz  97.21%   1.149   3.225     band 7, 0.597 V
tt      125 C  227.72 MHz  757.12 MHz  94.23%   0.844   2.213     band 7, 0.611 V
ss      -40 C  193.25 MHz  703.69 MHz  96.08%   0.773   2.544     band 7, 0.671 V
ss      125 C  238.59 MHz  660.00 MHz  92.37%   0.634   1.867     band 7, 0.711 V
ff      -40 C  164.51 MHz  947.10 MHz  98.04%   1.540   3.804     band 7, 0.620 V
ff      125 C  215.11 MHz  831.50 MHz  95.70%   1.050   2.490     band 7, 0.605 V
======  =====  ==========  ==========  =======  ======  ========  ===========================

a_lock is 0.634 at ss and 125 C against 0.627 for the ring of commit 9753465 in the same bench. The ring is slower than before (f_hi at ss and 125 C 660.0 against 833.5 MHz), so at ss N = 12 locks in band 7 at 0.671 V and 0.711 V, 0.1 to 0.14 V above vmid, against 0.541 V before. a now spans 0.634 to 1.54 at the lock points over these runs, against about 0.65 to 1.04 in design notes 2.19, so the pump table must be generated again for this ring, and the crossover's spread should be checked by the model bench.

2.72 V2I pole and ring power
----------------------------
The V2I's response on commit e7770ec came from the tuning module's v2i_response (pole deck, AC at 100 points a decade), read as the first -3 dB point of each path (PMOS / NMOS) in a development script.

======  =====  ===============  ===============  ===============
Corner  Temp.  VDD/4            VDD/2            3VDD/4
======  =====  ===============  ===============  ===============
tt      27 C   84.2 / 88.1 MHz  151.6 / 159.1    96.1 / 100.8
ss      125 C  56.7 / 57.0 MHz  100.2 / 103.8    50.8 / 50.9
fs      125 C  67.2 / 67.8 MHz  109.6 / 114.1    43.6 / 43.5
======  =====  ===============  ===============  ===============

The slowest is 43.5 MHz (3VDD/4, fs and 125 C), against 41.4 MHz before, so the 40 MHz of the review's R12 holds. The PMOS path peaks by 18.8% at VDD/2 at tt, as before. The V2I's transistors and currents are unchanged, so its power was not measured again.

The ring's own supply at 610.0 MHz (tt, 27 C, band 7, VDD/2) is 0.624 mW, against 0.561 mW at 629.0 MHz (band 3) before, within the 0.8 mW budget (note 2.67's deck).

2.73 Swing runs not made
------------------------
The ring bench (start-up from the presets with mismatch), the margins bench and the quad bench were not run on this ring, so its write and read margins and start-up are not shown. The sf and fs corners were not run in the swing grid, nor the vco bench at sf and fs. The pump table and the parameter sets were not regenerated, and the loop and model benches were not run.

2.74 Swing left open (R19)
--------------------------
Set P9 of note 2.69 was not taken. The ring bench on it at tt (``signoff sim signoff/orplex.toml ring --corner tt -j 3`` on a scratch copy of commit 1d14d45 with P9's two files, three samples at each temperature end, schematic with estimated wire loads) gave no order error at -40 C, but start-up times of 17.2 to 25.8 ns there, and at 125 C every start at vctrl = VDD in every band ended at a partial swing, with the ring nodes' high level at 1.055 to 1.064 V against 1.080 V. P9 also slows the ring so that N = 12 locks 0.1 to 0.14 V above vmid at ss, and it needs the table generated again. Every set that reached full swing at every point tried (F2, C2, C4) lowered a at lock at ss and 125 C to 0.50 to 0.58, since the lighter NMOS path slows the fall and moves the lock above vmid where the vbp line compresses (note 2.17). The full-swing fault of review finding R19 therefore stays open after the attempts of note 2.68, with the ring of note 2.65 as the landed design. Its best figures in the ring bench are given in note 2.83.

2.75 Ring bench
---------------
The ring bench holds the product oscillator as the ring bench of the architecture names it: the V2I, the ring and the four output buffers into their 0.5 pF loads, with the divider's clock inverter on ph0, the pump's reference diodes on ibias and iunit, and vctrl from a source through the filter-sized rppd. The deck (``bench/ring.sp``) is written by hand with the wire estimates of the oscillator's top level and runs by hand after the corner's include lines. Its settings are .param lines at the top (band, vctrl, preset, stop time and maximum step). The preset is an .ic of the four ring nodes, all low, all high or all at VDD/2, so the operating point is solved with the ring held there and the transient releases it at t = 0. The run starts from that operating point and never from a state on the cycle, and nothing kicks the ring.

The clock inverter comes from the divider's own netlist under spice/, because the bench's cells are the V2I, the ring and the buffers, and sign-off hands over only those.

A run makes 48 starts (three presets, eight bands, vctrl at 0 V and at VDD), two ngspice processes at a time, one process a start. The first window holds 20 ns and three and a half periods of a frequency floor (45 MHz at 0 V and 520 MHz at VDD, rising by 1.04 a band), and the maximum step is 50 a cycle of a ceiling (145 MHz and 960 MHz, rising by 1.07 a band). Both come from the band sweeps at the ten corner runs (notes 2.41 and 2.49) with a margin for mismatch. A start that shows fewer than three cycles after its bias settled is run once more, to the end that its own period asks for and at most four times the first window.

2.76 Start-up judgement
-----------------------
The judgement is in the startup module, whose docstring holds the definitions. Full swing is every ring node and every buffered phase crossing 10% and 90% of VDD in every period. Correct order is rising edges n0, n3, n2, n1 (ph0, ph90, ph180, ph270), each once and in turn within each period. The bias of a period is the mean of vbp and of vbn over it, because both lines ripple by about 2% at the ring frequency and a pointwise 1% test would never settle. The bias has settled from the first period after which every period stays within 1% of the mean of the last three. At least three good periods must follow that time. The start-up time is the start of the first period from which every later period is good. A start that never gets there counts as an order error, named stall, wrong order, partial swing or unsettled, and counts with the run's length as its start-up time.

Two failure shapes were met that the first form of the judgement misread. A period in which a ring node or phase never rises is a stall, because at vctrl = VDD one node wobbled by tens of mV about mid-rail at 270 to 380 MHz while the others stood still, and it was first read as a wrong order. A period without a buffered phase edge stopped the level summary on an empty list, and such a period is now a partial swing.

2.77 Start-up runs with 2 um latches
------------------------------------
Each run made all 48 starts. The runs with mismatch are the rows' own, three samples (seeds 1 to 3) at -40 and 125 C at each corner, made with ``signoff sim signoff/orplex.toml ring --corner tt -j 1`` and then ``--corner ss,ff,sf,fs -j 1``. The tt runs ran on commits d0d30b4 (-40 C) and 805558e (125 C), and sample 1 at -40 C stopped there on the empty-list fault of note 2.76. Every tt run's saved waveforms were therefore judged again with the module of commit 7dbf656, and the table gives those verdicts (under the older module the stalls at 125 C read as wrong order). The other corners ran on commits 7dbf656 to 88ce3d5, which judge alike. The run without mismatch (``--corner tt --samples 0``, 27 C) ran on commit d0d30b4.

The table below sums each corner and temperature over its three samples. Ring low is the highest and ring high the lowest level that any ring node reached in a judged period of a good start at 0 V. CPU is the bench's own last line, ngspice included, and is not read for the tt runs judged again.

======  =====  ====  ========  ============  ========  =========  ==========================  =========
Corner  Temp.  Runs  0 V ok    0 V start-up  Ring low  Ring high  VDD                         CPU a run
======  =====  ====  ========  ============  ========  =========  ==========================  =========
tt      -40 C  3     72 of 72  2.3-15.7 ns   0.076 V   1.099 V    72 stall                    -        
tt      125 C  3     72 of 72  2.4-10.2 ns   0.084 V   1.086 V    72 stall                    -        
ss      -40 C  3     72 of 72  5.5-17.8 ns   0.038 V   1.104 V    72 stall                    195-204 s
ss      125 C  3     72 of 72  2.7-14.4 ns   0.049 V   1.046 V    72 stall                    240-243 s
ff      -40 C  3     72 of 72  1.9-18.7 ns   0.079 V   1.140 V    72 stall                    197-205 s
ff      125 C  3     72 of 72  1.8-8.7 ns    0.034 V   1.195 V    72 stall                    222-227 s
sf      -40 C  3     72 of 72  2.8-15.6 ns   0.077 V   1.028 V    72 stall                    198-200 s
sf      125 C  3     72 of 72  2.2-11.7 ns   0.101 V   1.034 V    72 stall                    230-239 s
fs      -40 C  3     72 of 72  2.9-17.0 ns   0.056 V   1.052 V    72 stall                    224-230 s
fs      125 C  3     72 of 72  2.5-12.6 ns   0.037 V   1.051 V    57 partial swing, 15 stall  243-246 s
======  =====  ====  ========  ============  ========  =========  ==========================  =========

Every start at 0 V, in every band, from every preset, ended full swing in correct order within 18.7 ns. The ring's high level there came closest to the 90% line at sf (1.028 V at -40 C against 1.026 V). The run at tt and 27 C without mismatch gave 24 of 24 at 0 V too, but took 10.8 to 24.4 ns, because only the ph0 load breaks the symmetry (finding R21). Its lowest high level was 1.083 V against 1.080 V.

Every start at vctrl = VDD failed. All stalled except at fs and 125 C, where 66 of 72 ended in a partial swing, a small oscillation about mid-rail (ring nodes 0.44 to 0.61 V at 160 to 171 MHz in band 0). Each run gave startup_ns = 26.731 ns (its run's length) and order_errors = 24. At ss and -40 C signoff reported both rows as not measured, because all three samples printed the same figures. The bench must print an analog figure beside the count for that check, which is not yet done. Both rows therefore fail at every corner. The ring leaves the held preset into a static state with two nodes at the rails and one or two near mid-rail (at tt, -40 C, sample 2, band 0, low preset: n0 0.613 V, n1 0.202 V, n2 1.198 V, n3 0.000 V), in which one latch holds a node against the stage that drives it. A development run of that deck taken to 100 ns stayed there from 10 ns on. The same deck started from a state on the cycle (n0 and n1 high, n2 and n3 low) oscillated at 808 MHz with the ring nodes at 0.099 to 1.057 V. At VDD the ring therefore has both an oscillation and a stuck state, and the held presets lead into the stuck one. This is the mechanism of note 2.37, which the current limit cured only for starts on the cycle. In some stalls one node wobbles by tens of mV about mid-rail at 270 to 380 MHz. Without mismatch the 27 C starts at VDD stalled as well, with n0 and n2 low and n1 and n3 high. Finding R19 (partial swing) stands behind the stall, since the oscillation from the cycle reaches only 88% of VDD. Both faults are for the ring circuit to mend, and the bench keeps the 10% and 90% lines.

2.78 Ring bench cost
--------------------
A run took 195 to 253 s of CPU and about 2 minutes of wall time with two ngspice processes, on a machine shared with other runs. The six runs at tt took 12.2 minutes of wall time. At about 220 s a run the 30 runs of the two rows would take about 120 CPU minutes, against 45 in the architecture's table and 100 to 190 in review finding R4. A start costs 4 to 5 s. Four decks of the ss and 125 C run, run again by hand, took 5.4 and 5.6 s at 0 V (bands 0 and 7, 98 and 79 ns) and 3.7 and 5.1 s at VDD (stalled, 27 and 25 ns). The 0 V windows are long because they hold three periods of the slowest band, and the VDD starts are dense because their step is set for 1.5 GHz. A start's operating point costs about 0.2 s (ngspice's dynamic gmin stepping, which converges), against about 0.45 s to load the models, so nodesets from a first DC solution were not added. The stalled starts at VDD run only their first 25 to 27 ns window.

2.79 Slowest start with mismatch
--------------------------------
``make ring-slowest`` runs the bench at ss, -40 C, band 0 and vctrl = 0 V with the three presets over 30 mismatch samples (seeds 1 to 30), and prints the worst and median start-up time of the samples. It ran once on commit 7dbf656 and printed::

    30 samples: worst 25.35 ns, median 16.23 ns, 6 over 20 ns, 0 order errors

Every one of the 90 starts ended full swing in correct order, at 45.3 to 75.3 MHz with the ring nodes' high level at 1.051 V or more (90% of 1.14 V is 1.026 V). Six samples of 30 started later than the row's 20 ns. By preset the start-up times were:

======  ========  ========  ========  ============
Preset  Least     Median    Worst     Over 20 ns
======  ========  ========  ========  ============
low     8.08 ns   14.82 ns  25.35 ns  5 of 30
high    2.42 ns   11.95 ns  17.19 ns  0 of 30
mid     5.05 ns   14.97 ns  21.62 ns  2 of 30
======  ========  ========  ========  ============

The tail therefore crosses 20 ns, against 16.9 ns for the slowest start in review finding R21, and the three samples a corner of the sign-off run do not bound it. The escape from the balanced state has to be made deterministic in the circuit (R21), and the bench is left as it is. The start-up time is the start of the first good period, so at about 18 ns a period it moves in steps of a whole period. The 30 runs took 372 s of CPU in all, 12.4 s a run.

2.80 Quad bench
---------------
The quad bench (bench/quad.py with the deck bench/quad.sp) holds the V2I, the ring, four buffers into 0.5 pF each and the whole divider on ph0 at N = 12, with the pump's reference diodes and vctrl through the filter's rppd. The band is the one the search rule picks from the counts at vmid, where only the bands that the rule reads are run. vctrl is set by a secant until ph0 lies within 1% of 600 MHz, and the spacings are the mean over one fb period (12 or 13 ph0 cycles) after 10 ns of settling, at 50 steps a cycle. The deck's own operating point, with the ring preset and the divider held at 0 V, converged by dynamic gmin stepping at tt in about 1.5 s, so no nodesets are used. The search runs use the sweep deck, whose mismatch draw differs from that of the quad deck.

2.81 Quadrature figures
-----------------------
Made by ``signoff sim -j 2 signoff/orplex.toml quad --corner tt`` (10 samples) and ``--corner ss,ff,sf,fs --samples 2`` on commit 6aa375a, schematic with estimated wire loads, each corner at its own temperature. At tt quad_err_deg ran 0.726 to 3.641 deg (mean 2.19, sigma 0.92). The pooled sigma of a spacing was 1.57 deg against the 1.2 deg budget (2.22 deg for ph0 to ph90). ss gave 3.06 and 3.22, ff 1.80 and 2.29, sf 2.52 and 2.80, fs 2.55 and 2.56 deg. Bands picked were 2 or 3 at tt, 5 at ss, 1 at ff and 3 at sf and fs. Duty cycles were 53 to 57% at the phases and 50.4 to 55.4% at the ring nodes. A run took 19 to 45 s of CPU at tt (mean 30 s, 298 s for the 10 samples). A hand run at tt without mismatch gave 89.78, 90.08, 89.95 and 90.19 deg (0.217 deg), the ph0 buffer being late by about 1 ps from the divider's load.

2.82 Source of the quadrature spread
------------------------------------
Development runs of the final tt decks of the 10 samples with mismatch on one block alone (mm_ok=0 on every other device) gave a pooled sigma a spacing of 1.65 deg for the buffers, 1.07 deg for the ring, 0.13 deg for the divider and 0.12 deg for the V2I. The buffers' input stage (1/0.26 and 2/0.26 um) dominates, so its area must grow for the 1.2 deg budget. The worst of 50 samples is likely to approach the 5 deg row. Not run: the other corners with 10 samples. The one-block shares do not add in quadrature to the 1.57 deg measured with mismatch on every block (they would give 1.97 deg), and the ring nodes measured in place pooled at 0.93 deg at tt (note 4.5), so the ring's 1.07 deg above is an upper figure.

2.83 Start-up with 3 um latches
-------------------------------
In the sign-off run on commit adcfd35 (``signoff run signoff/orplex.toml`` in a working tree, schematic with estimated wire loads) the ring bench's 30 runs gave no stall at vctrl = VDD at any corner, temperature end or sample. Every start at 0 V, in every band and from every preset, ended full swing in correct order. At every run but ss and -40 C the 24 starts at VDD ended at a partial swing, with the ring nodes' least high level from 77.63% of VDD (ff, 125 C) to 88.71% (tt, -40 C) and the greatest low level up to 11.98%, so both start-up rows fail there. At ss and -40 C all 48 starts of every sample were good, the high level at 90.37% or more, and the worst start took 18.316, 19.803 and 20.447 ns over the three samples. A run took 278 to 327 s of CPU.

2.84 Quad bench trim
--------------------
In the CI run on commit 2e10841, 8 of the 50 quad runs stopped. At tt and fs the secant of the 600 MHz trim ran through the search's vmid frequency, which comes from the sweep deck with its own mismatch draw and no whole divider, and through the first quad run. At tt, sample 4, the two read 589.6 and 589.1 MHz, so the secant saw almost no gain and stepped to 0.117 V, where ph0 gave three rising edges in the window. At ff the first quad run landed at 557.4 MHz, and its window, sized for 600 MHz, held 11 whole ph0 cycles against the 12 that the spacings need. The vmid frequency now only aims the first run and the secant uses the quad deck's own runs, and a trim run off 600 MHz by more than 1% gives only its frequency. ``signoff sim signoff/orplex.toml quad --corner ff,fs,tt -j 8`` on commit 43bdd77 then ran all 30 runs, with quad_err_deg of 0.851 to 3.49 deg (schematic with estimated wire loads).

2.85 Ring bench profile
-----------------------
The ring bench was profiled at tt on commit 556463c with ``signoff sim signoff/orplex.toml ring --corner tt --samples 2 -j 1`` (signoff refuses one sample), which makes four runs, both temperature ends with samples 1 and 2. Every ngspice process was timed with ``/usr/bin/time`` and its deck given ``rusage all`` by a wrapper on the path, outside the repository. Process start and model load were timed by loading four of the decks with no analysis (three times each), and the operating point by running the same decks to one maximum step. The table below gives each run's split.

=================  =======  ===============  ======  ========  ==========  ============  ======  ==========
Run                CPU (s)  Start, load (s)  Op (s)  Tran (s)  Python (s)  ngspice runs  Points  Iterations
=================  =======  ===============  ======  ========  ==========  ============  ======  ==========
tt, -40 C, seed 1  260      12               22      224       1.6         48            64,594  271,455
tt, -40 C, seed 2  256      12               22      221       1.0         48            64,647  273,669
tt, 125 C, seed 1  235      12               20      201       1.6         48            65,614  252,633
tt, 125 C, seed 2  247      12               20      214       1.5         48            65,889  253,711
=================  =======  ===============  ======  ========  ==========  ============  ======  ==========

A start takes 0.24 to 0.26 s to start ngspice and load the deck and models, and about 0.45 s (-40 C) or 0.41 s (125 C) more to set up the circuit and solve its held operating point, which converges by dynamic gmin stepping in about 250 or 140 Newton iterations (the Op column holds both). No start ran again in a longer window, so every run made exactly 48 ngspice runs. The transient is 85 to 87% of a run. The 24 starts at vctrl = VDD take 126 to 159 s and 39,553 to 41,249 accepted points, and the 24 at 0 V take 96 to 111 s and 23,380 to 26,336 points. Every start at VDD ended at a partial swing (review finding R19) and so ran its whole first window (25.1 to 26.7 ns), band 0 in 5.8 to 5.9 s with 1,449 points. At 0 V band 0 took 3.6 to 4.0 s for 97.8 ns and 876 points. Both counts lie close to the 1,285 and 709 points that the maximum step alone would give over the two windows, so the maximum step, more than the edges, sets them.

2.86 Ring bench cuts
--------------------
Each start now runs in one ngspice process in pipe mode. The bench halts it with ``stop when time > t``, writes its waveforms and judges them, and ends it at the first halt where it is good. A start that is not yet good runs on, to where its own period puts three settled cycles when it has too few of them, and otherwise by four periods of the ceiling, up to the first window. The first window ends on a time point that a PWL source on an unconnected node places there, so a start that fails is judged over the same waveform as a run to the window's end, and a start still short of settled cycles runs on from there rather than again from its release. The judgement was unchanged at tt, where every start at vctrl = VDD failed on swing and ran its whole window under both cuts. At sf and -40 C, where the high level at VDD sits within 0.7% of VDD of the line, each cut moves the levels by up to 0.7% of VDD and the start-up times by up to 17 ns, and early good verdicts stand only with 1.5% of clearance (note 2.92). The maximum step is 30 steps a cycle of the ceiling in place of 50, since the bench judges only order and levels. Both cuts were run at tt as in note 2.85, the first on commit 1aafd98 and both on commit c4c8c64, and every start was compared with the run before. The comparison is summarized below.

======================  ===============  ==============  ==================  =============================
Comparison              Verdicts         Start-up        Ring levels         Phase levels
======================  ===============  ==============  ==================  =============================
halts against 556463c   all 192 equal    all equal       within 0.08% VDD    equal within the rails
30 steps against 50     all 192 equal    within 0.53 ns  within 0.25% VDD    equal within the rails
======================  ===============  ==============  ==================  =============================

The start-up times moved by 0.033 periods at most. The buffered phases' overshoot beyond the rails, which no check reads, moved by up to 0.58% of VDD with the halts and by up to 1.17% with 30 steps (1.213 V against 1.219 V at 125 C at VDD, and -0.010 V against -0.002 V at 0 V), so the 0.5% bound holds for every level inside the rails but not for that overshoot. The cost of each run is listed below.

=================  ============  ============  =============  ==============  ===============
Run                556463c CPU   1aafd98 CPU   c4c8c64 CPU    Points          Iterations
=================  ============  ============  =============  ==============  ===============
tt, -40 C, seed 1  260 s         254 s         221 s          45,463          229,878
tt, -40 C, seed 2  256 s         267 s         225 s          45,008          230,458
tt, 125 C, seed 1  235 s         205 s         186 s          38,698          182,314
tt, 125 C, seed 2  247 s         199 s         185 s          38,310          179,378
=================  ============  ============  =============  ==============  ===============

The two cuts together take 18% of the CPU and 22% of the Newton iterations at tt. The halts save 23% of the simulated time, all of it at 0 V (10,941 to 8,429 ns summed over the 192 starts). A good start at 0 V ended at 30 to 69 ns at 125 C and at 53 to 98 ns at -40 C, where band 0 runs at 47 MHz, against windows of 79 to 98 ns, so the halts save 19 to 20% of the iterations at 125 C but 3% at -40 C. The starts at VDD gain nothing from the halts at tt, because every one of them fails on swing, and their halts cost them 1.5% more points. At 30 steps a start at VDD accepts 25% fewer points but rejects twice as many (9,212 against 4,492 in the run at -40 C, seed 1), so its iterations fall by 9 to 10% only. The operating point and model load stay at about 34 s a run. Scaled by the CPU at tt, the 30 runs would take about 157 CPU minutes against the 192 of CI's run, an estimate that no clean-clone run has checked, and this misses the architecture's 100. The starts at VDD are two thirds of what is left. They fail on swing at 8 of the 10 runs and run their whole window there, until the ring is mended (review finding R19).

Three further cuts were tried by hand on decks of the run at tt, -40 C, seed 1 and not kept. A step sized from the mid preset's own period (three times the ceiling's step at 0 V) moved the low preset's start-up in band 0 by 2.4 ns and the high preset's phase levels to -0.033 and 1.238 V against -0.001 and 1.200 V. Nodesets from the operating point of band 0 with the same preset and rail let band 7's operating point converge in 13 Newton iterations without gmin stepping, against 292, but saved only 0.09 s of CPU a start (0.66 against 0.75 s for the load, the operating point and 16 time points, five runs each), and nodesets from another preset did not converge faster (279 iterations). Running the three presets of one band in one ngspice process, with ``alterparam`` and ``reset`` between them, saved about 0.2 s a start in one trial. Most of a start's fixed 0.7 s is the process, the deck and the circuit's setup, and the two together would save about 5% of a run.

2.87 Longest good start
-----------------------
startup_ns counts a failed start with its run's length, so at the runs where the starts at VDD fail on swing it reads the window (26.731 ns) and hides the starts that succeed (review finding R23). The bench now prints good_startup_ns, the longest start-up time of the run's good starts, beside startup_ns. When no start is good it prints a line saying so and no figure, never a zero. startup_ns and order_errors are unchanged. In the runs of note 2.86 on commit c4c8c64, good_startup_ns was 17.754 and 18.487 ns at tt and -40 C and 8.110 and 8.755 ns at 125 C, while startup_ns read 26.731 ns at all four.

2.88 Slowest start with the 3 um latches
----------------------------------------
``make ring-slowest`` takes its corner (``SLOWEST_CORNER=ss`` by default, or ``sf``) and runs the bench at that corner and -40 C, band 0 and vctrl = 0 V with the three presets over 30 mismatch samples (seeds 1 to 30). It prints the worst and median of the samples' startup_ns and, by preset, the least, median and worst start-up time and the count over 20 ns, a failed start counted with its run's length. Both corners were run on commit c4c8c64 with ``make ring-slowest SLOWEST_CORNER=ss`` and ``make ring-slowest SLOWEST_CORNER=sf`` (schematic with estimated wire loads). The distributions are listed below.

=======  ======  =========  ========  ========  ========  ============  ============
Corner   Preset  Starts     Least     Median    Worst     Over 20 ns    Order errors
=======  ======  =========  ========  ========  ========  ============  ============
ss       low     30         7.15 ns   17.31 ns  26.15 ns  10 of 30      0
ss       high    30         2.55 ns   12.23 ns  21.20 ns  2 of 30       0
ss       mid     30         4.09 ns   7.54 ns   20.09 ns  1 of 30       0
sf       low     30         4.95 ns   10.89 ns  20.27 ns  1 of 30       0
sf       high    30         1.98 ns   11.37 ns  17.64 ns  0 of 30       0
sf       mid     30         3.07 ns   7.71 ns   14.60 ns  0 of 30       0
=======  ======  =========  ========  ========  ========  ============  ============

Over the samples, startup_ns was worst 26.15 ns with a median of 17.97 ns and 11 of 30 samples over 20 ns at ss, and worst 20.27 ns with a median of 13.14 ns and 1 of 30 over 20 ns at sf. Every one of the 180 starts ended full swing in correct order, with the ring nodes' high level at 90.9% of VDD or more (1.036 V at ss, 1.079 V at sf), so good_startup_ns equals startup_ns in every sample. On the 2 um latches ss gave a worst of 25.35 ns and 6 samples over 20 ns (note 2.79), so the 3 um latches have lengthened the tail, and the low preset is again the slowest. The ring ran at 39.7 to 64.2 MHz at ss and 44.9 to 72.8 MHz at sf. In 24 of the 90 starts at ss it ran below the 45 MHz floor that sizes the first window, and two of those starts (samples 18 and 26) ran on past it to 123.25 and 128.87 ns before their three settled cycles were in. The 30 runs took 296 s of CPU at ss and 314 s at sf (9.9 and 10.5 s a run), against 372 s at ss on the 2 um latches. The tail crosses 20 ns at both corners, so the escape from the balanced state still has to be made deterministic in the circuit (review finding R21).

2.89 Quad bench cost
--------------------
In the CI run on commit 2e10841 the quad bench took 49 CPU minutes over its 50 runs against 30 in the architecture's table. ``signoff sim signoff/orplex.toml quad --corner tt --samples 2 -j 1 --out build/quad-profile`` on commit 556463c took 28 s of CPU a run, and every ngspice deck of the two runs was run again with ``rusage all`` to split the time. A run holds four ngspice processes: the bias operating point of the sweep deck, one search run (bands 2, 3 and 4 at vmid, 44.1 ns), and two quad-deck trim runs of 32.5 ns each, the second within 1% of 600 MHz. The split is given below (sums over both runs). Python's part is the bench's imports (0.46 s a run) and its reading and measuring, timed apart on the same files.

=====================  ======  =====
Part                   CPU s   Share
=====================  ======  =====
Process start, models    4.6     8%
Operating points         3.4     6%
Transient               48.9    84%
Python                   1.1     2%
=====================  ======  =====

The search run took 7.0 s of transient over about 1820 accepted points (3.8 ms a point) and each quad run 8.7 s over about 1320 accepted points and 360 rejected ones (6.6 ms a point with the whole divider). The transient of the quad deck is therefore the cost, and the number of quad runs a sample sets it. The start does not dominate any run (0.47 s of the bias run's 0.63 s is the most), so no processes were merged.

2.90 Quad bench trim aim
------------------------
The 600 MHz trim stepped its first one or two runs through 0.7 /V, the architecture's Kvco/f near vmid. The quad deck's own runs in the picked band gave d ln f / d vctrl of 0.82 /V at ss, 1.2 to 1.35 /V at tt and sf and 1.8 to 1.9 /V at ff, so each such step overshot, and a sample took 2.25 quad runs on average. The steps were replayed offline on the recorded (vctrl, frequency) points of the 150 samples of the three attempt runs in note 4.5, with ln f taken as linear in vctrl through each sample's own points (1.2 /V where a sample held one). A gain of 1.3 /V took 1.61 quad runs and 52 ns of quad transient a sample against 73 ns. A short probe run ahead of the whole run cost as much as it saved, so none was added. The trim now steps through 1.3 /V (commit 9428cc9). The band, the deck, 50 steps a cycle and the 1% tolerance on the measured run are unchanged.

The cut was compared on the same buffer devices. ``make quad-sigma`` on commit 9428cc9 took 27.9 CPU minutes for the 50 runs (18 to 63 s a run, from the CPU that each run prints) with 71 quad runs, against 32.6 CPU minutes and 116 quad runs for ``signoff sim signoff/orplex.toml quad --corner tt,ss,ff,sf,fs -j 2`` on commit 0626fca. The pooled sigmas agree within 0.02 deg at every corner (table in note 4.6). The profile's own command on commit 41c5880 (``--out build/quad-profile2``) ran each tt sample with one quad run, three ngspice processes in all, in 21 s of CPU, against 28 s and four processes on commit 556463c, on the slower ring whose first trim run at 0.7 /V took 2 to 3 quad runs. Both runs held 85 search runs, because with the slower bands 35 of the 50 samples need a second search run for bands 5 to 7. Reading bands 2 to 6 in the first run would save that run at tt, sf and fs but lengthen every first run by about as much, so the search was left as it is.

2.91 Pooled sigma of the spacings
---------------------------------
The quad bench prints each sample's four mean spacings on a line of its own, and ``make quad-sigma`` runs the bench at every corner with its 10 samples and prints, a line a corner, the pooled sigma of a spacing (each spacing about its own mean over the samples, with n - 1) and the largest departure of a spacing from 90 deg. A sample whose log lacks its spacing line, or whose spacings do not add up to 360 deg, fails the reading.

2.92 Early good verdicts at the swing line
------------------------------------------
Since note 2.86 a ring start ended at the first halt where it was judged good. At sf and -40 C the ring nodes' high level at vctrl = VDD sits within 0.7% of VDD of the 90% line (1.026 V), so an early verdict was taken on fewer and earlier cycles than the first window holds, with the bias reference taken at the halt, and it could pass a start that a run to the window's end fails. A good verdict before the first window's end now stands only where every judged ring and phase level clears the 10% and 90% lines by more than 1.5% of VDD. Any other start is halted on to the first window's end and judged there as before, and a start still short of settled cycles runs on from there. The margin was first set to 0.4% of VDD, a little above the 0.08% and 0.25% that note 2.86 measured at tt, but the runs below measured up to 0.7% of VDD for each cut at sf and -40 C, so 1.5% was taken, a little above their sum.

Five runs of the bench at sf and -40 C and one at ss and -40 C (1.14 V, seeds 1 to 3, schematic with estimated wire loads) were compared:

- A, the sign-off run of the last clean-clone CI run on commit 2d07d78;
- B, the 0.4% margin, ``signoff sim signoff/orplex.toml ring --corner sf --at temp=-40 -j 1 --out build/ring-sf`` on commit b5ce7e1;
- C, the 1.5% margin, the same command with ``--out build/ring-sf15`` on commit a83fc65;
- D, no halts and 30 steps a cycle, ``signoff sim build/ring-scratch30/orplex.toml ring --corner sf --at temp=-40 -j 1 --out build/ring-sf-30``, where the configuration's copy runs a scratch copy of bench/ring.py at b5ce7e1 whose first halt is the first window's end (neither copy committed);
- E, no halts and 50 steps a cycle, the same with build/ring-scratch/orplex.toml and ``--out build/ring-sf-50``, whose scratch copy also sets STEPS_PER_CYCLE = 50;
- F, the 1.5% margin at ss and -40 C, ``signoff sim signoff/orplex.toml ring --corner ss --at temp=-40 -j 1 --out build/ring-ss15`` on commit a83fc65.

Each sample's figures are listed below. CPU is what the bench prints, on a machine shared with other benches, so the accepted time points are the fairer measure of cost.

======  ======  ==========  ============  ===============  ============  ======  =======
Run     Sample  startup_ns  order_errors  good_startup_ns  high_min_pct  Points  CPU
======  ======  ==========  ============  ===============  ============  ======  =======
A       1       15.696      0             15.696           90.01         28,115  193 s
A       2       25.532      3             16.191           89.82         30,272  203 s
A       3       18.338      0             18.338           90.01         26,814  214 s
B       1       23.801      0             23.801           90.02         40,228  324 s
B       2       28.355      4             21.817           89.82         42,101  325 s
B       3       18.338      0             18.338           90.01         31,943  253 s
C       1       23.801      0             23.801           90.02         43,719  308 s
C       2       28.355      4             21.817           89.82         42,101  281 s
C       3       18.338      0             18.338           90.01         42,511  255 s
D       1       16.050      0             16.050           90.01         45,194  315 s
D       2       27.559      5             23.599           89.85         45,671  289 s
D       3       18.338      0             18.338           90.02         45,461  287 s
E       1       15.933      0             15.933           90.02         63,990  326 s
E       2       21.235      0             21.235           90.00         64,194  344 s
E       3       18.627      0             18.627           90.25         64,499  356 s
======  ======  ==========  ============  ===============  ============  ======  =======

Every start at 0 V was good in every run, with the same start-up time in A to D and 0.02 to 0.35 ns later in E. Their ring levels clear the lines by 1.6% of VDD or more, so the slowest-start runs of note 2.88 (band 0 at 0 V) are not affected by the margin. The starts at VDD moved as follows:

- In A, all 69 good starts at VDD stopped at 9.9 to 17.9 ns. In B, 21 stopped early, with high levels of 1.031 to 1.034 V (0.44 to 0.70% of VDD over the line), and the other 51 ran to the window's end or past it. In C all 72 did.
- In B and C, three good starts of sample 1 (band 5) began their last full-swing run of cycles later than in A (20.17, 18.13 and 23.80 ns against 8.70, 10.83 and 9.20 ns), because a cycle after the halt where A had stopped fell short of the line. In sample 2 two starts of band 4 took 21.82 ns or ended unsettled, where A had stopped them good at 13 to 14 ns.
- B and C gave the same verdicts and start-up times. C runs the 21 starts that B stopped early on to the window's end, where their high level came out up to 4 mV (0.35% of VDD) lower, still over the line.
- D, which differs from C only in the halts, gave 5 order errors in sample 2 against 4, and start-up times that differ from C's by up to 16.7 ns, with ring levels up to 8 mV (0.7% of VDD) apart at the same window's end. The waveform after a halt is not the one that a run without it gives, so the levels of a start that runs to the window's end move as well.
- E, at 50 steps, gave no order error in any sample. Band 5 of sample 2 reached 1.026 V there, against 1.024 V at 30 steps, and its levels at VDD differ from D's by up to 8 mV and its start-up times by up to 14 ns. The mid preset at 0 V in band 7 of sample 3 reached 1.061 V at 50 steps against 1.045 V at 30 (1.4% of VDD), well clear of the line.

The verdicts at sf and -40 C are therefore decided within the bench's numerical error. The ring nodes' high level at VDD stays within 0.7% of VDD of the 90% line there, about what the halts or 30 steps a cycle move it by, and a start-up time changes by up to 17 ns when one cycle dips under the line. Every run fails ring_start at sample 2 (21.2 to 28.4 ns), and B and C fail it at sample 1 too. ring_order at sample 2 reads 3 to 5 at 30 steps and 0 at 50. The row stands or falls with the swing at VDD, which the ring must gain before either count means much (review R19).

At ss and -40 C (run F) the high level at VDD lies 1.030 to 1.043 V, 0.36 to 1.5% of VDD over the line. All 72 starts at VDD now run to the window's end, and every verdict, start-up time and ring level came out as in the sign-off run, with startup_ns at 20.295, 18.352 and 19.852 ns, no order error and high_min_pct at 90.37, 90.72 and 90.36. Only the phases' overshoot beyond the rails, which no check reads, moved, by up to 7 mV.

At the other 24 runs of A every start at VDD failed and ran its whole window already. Ten good starts at 0 V in eight of those runs and in ss, -40 C, sample 2 (low or mid preset, high level 1.028 to 1.041 V) also lie within the clearance and now run to their window's end. Each was run again alone on commit f0a51c1 by a scratch script that calls bench/ring.py's start() with the CI run's own header and netlist (``python build/ring-near/near.py``, not committed). All ten stayed good with the same start-up time, and their high levels came out equal or higher (1.028 to 1.094 V), because the bias settled later in the longer run. They took 59 s of CPU together.

The cost of the margin is listed below, from the CPU and accepted points that the bench prints.

=================  ==========  ==========  ===========  ===========
Runs at -40 C      A CPU       C or F CPU  A points     C or F points
=================  ==========  ==========  ===========  ===========
sf, seeds 1 to 3   610 s       844 s       85,201       128,331
ss, seeds 1 to 3   485 s       806 s       77,079       125,035
=================  ==========  ==========  ===========  ===========

The margin adds about 10 CPU minutes to the ring bench's 124 in CI's run, so about 134 in all, against the architecture's line of 100. E took 1,026 s at sf, so the halts and 30 steps still save 18% of the CPU there.

3. Divider
==========

3.1 Charge sharing in the first TSPC stage
------------------------------------------
With the clocked PMOS at the supply end, charge in the PMOS stack lifted an internal node to 0.55 V during evaluation, a runt pulse mis-clocked the next cell, and N = 12 counted 11. The clocked PMOS now sits next to the output node in both flip-flops of every cell.

3.2 Leakage at low frequency and high temperature
-------------------------------------------------
At ff and 125 C an N = 9 interval split into 5 and 4 at 97 MHz, most likely a dynamic node leaking during the long holds of cells 2 and 3. The stage-3 outputs of cell 3 (z and modoutb) now carry keepers. Each is a weak PMOS and NMOS pair (0.15/0.5 um) driven by the cell's own inverter on that node, so the node and its inverter form a weak latch. The keeper's W/L of 0.3 is about 4% of the 1/0.13 um devices that it fights, which still leaves it far stronger than the off-state leakage of those devices. Cell 3 holds longest, because its input runs at a quarter of the divider's input rate or less. Cells 1 and 2 have no keeper, because their holds are short, keepers there slow the chain, and keepers in cell 2 made the oscillator's operating point fail at tt (note 3.3). Divider-only runs at tt with a stepped clock (4% steps, not committed) put the highest correct frequency at N = 15 near 2.7 GHz with no keeper, 2.48 GHz with keepers in cells 2 and 3, and 2.38 GHz with keepers in all three cells. With the keepers of cell 3 alone the div bench's count run, swept from 2.2 to 3.2 GHz by hand at tt and 27 C, counted correctly up to 2.74 GHz at N = 15 and 2.85 GHz at N = 8.

With the divider clocked through the ph0 buffer at ff and 125 C the split was not seen again at 97 MHz or at 50 MHz, with or without keepers, once the start-up intervals of note 3.5 are left out (N = 9 and N = 15). At 15 MHz, far below any frequency the loop reaches, both versions gave a single fb edge in 5 us, which was not looked into further. The div bench checks the count at every corner's lowest reachable frequency (note 3.9).

3.3 No operating point for the oscillator
-----------------------------------------
The oscillator benches stopped at ss and -40 C with "Transient op failed, timestep too small", and a run whose operating point failed was tried once more with ngspice's rshunt of 1 TOhm. That retry was removed from the ngspice runner. The trouble is the divider's. With the divider taken out of an oscillator point, gmin stepping converged at tt and at fs and -40 C, where the whole point failed. The divider's dynamic nodes float or latch while its clock stands still, and keepers change which points fail, but no arrangement tried converges everywhere. The table below counts the oscillator points whose operating point converged by gmin or source stepping with no shunt (bands 0, 4, 5 and 7 at the levels the benches use).

=====================  =====  ======  ======  ======  ======  ======
Keepers                tt     ss      ff      ff      sf      fs
                       27 C   -40 C   -40 C   125 C   -40 C   -40 C
=====================  =====  ======  ======  ======  ======  ======
none                   4/4    0/3
cells 2 and 3          2/4    3/3     4/4     4/4     4/4     0/4
cell 3                 4/4    2/3     4/4     4/4     4/4     0/4
cells 1, 2 and 3       0/4
=====================  =====  ======  ======  ======  ======  ======

With keepers in cell 3 alone or in cells 2 and 3, five points each converged at ss and 125 C, tt and -40 C, and sf and 125 C. Cell 3 alone was kept, because it converges at tt, where the loop bench picks its band.

No keeper arrangement solves the whole oscillator's operating point everywhere, so no bench asks ngspice for it any more. The div and pump benches take the start state of note 2.12, as the vco bench does: a DC solution without the divider gives nodesets, and the ring's presets and the divider's nets are held through the transient run's operating point. A run whose operating point still falls back to a transient one fails. The div bench at fs and -40 C, where every point failed before, ran this way with no fallback and gave 27.22% of headroom (`signoff sim signoff/orplex.toml div --corner fs`, -40 C, schematic with estimated wire loads).

3.4 Unsettled operating point from the transient fallback
---------------------------------------------------------
Where neither gmin nor source stepping converges, ngspice starts from the state at the end of its 10 ns transient fallback and reports no error, but the V2I has not settled there. With keepers in cells 2 and 3, band 0 at vctrl of 0 V at tt ran at 30 MHz rising to 90 MHz over 150 ns against 177 MHz from a converged point, and band 5 at VDD/2 read 491 MHz then 522 MHz against 610 MHz. A 1 TOhm shunt let source stepping converge at both points, but at sf and -40 C band 4 at VDD/2 converged only without it or with 10 GOhm, so the div and pump benches first ran each point through those three options. They now start from the state of note 2.12 instead, which needs no shunt. Each point must also give the same frequency over the two halves of its window within 1%, or the bench fails. The lowest point is allowed 3%, because it still drifts by about 1% over tens of ns after its preset.

3.5 Start-up intervals
----------------------
The divider leaves its operating point in an arbitrary state. Its first output intervals held 4 and 9 input periods at N = 8, and 5 and 11 or 5 and 12 at N = 15. In the first sign-off run at tt and 125 C the N = 8 divider miscounted in its first judged interval at 820 MHz, while the same sweep run outside sign-off counted correctly from its third interval. A longer start-up or the edge effect of note 3.7 is the likely cause. The div bench now judges no interval before the first exact count that follows the first two intervals.

3.6 Time step of the divider runs
---------------------------------
With a maximum step over about 100 ps the ph0 buffer stopped the low-end run with "timestep too small". The step is capped at 50 ps. The count runs use 20 steps a clock cycle, which gave the same counts as 50 steps at tt in 60% of the time.

3.7 Count taken on the wrong clock edge
---------------------------------------
In the first sign-off run at ff and 125 C both dividers read one interval long near 1.12 GHz (9 at N = 8, 16 at N = 15) and counted correctly above it, which gave 9.45% of headroom. fb is launched from the clock's falling edge, and as the swept period shrank the fb edge drifted onto a rising edge of the clock source, so the count of rising edges flipped while ph0 held exactly N edges. Each interval is now counted on the rising or the falling edges of the clock source, whichever lie farther from its two fb edges. The same run then counted correctly to the end of the sweep. A real miscount changes both counts alike.

3.8 Divider bench
-----------------
The div bench first measures the oscillator's highest frequency (band 7, vctrl at VDD) and its lowest (band 0, vctrl at 0 V) on the loaded ring, which holds the V2I, the ring, four buffers into their load and the divider. Two dividers at N = 8 and N = 15 are then clocked together through a kit buffer and the product's ph0 buffer into its 0.5 pF load. The clock is a sine whose frequency rises exponentially from 1.0 to 1.3 times the oscillator's highest frequency over 130 cycles, about 4% for each N = 15 interval. Every interval between fb rising edges must hold exactly N clock edges. The highest correct frequency is the clock's mean frequency over the last correct interval before the first miscount. headroom_pct compares the lower of the two ratios' figures with the oscillator's highest frequency, less 100%. When no interval miscounts, the figure is the top of the sweep and only a lower bound, which the bench prints. A divider that miscounts from the start prints 0% and says so. At 0.95 of the lowest frequency both dividers must count correctly over at least three intervals (N = 15), or the bench fails with the reason.

3.9 Divider results
-------------------
The table below gives the div bench's figures from ``signoff sim signoff/orplex.toml div`` at every corner and both temperature ends. They come from the schematic with estimated wire loads and the V2I before the changes of notes 2.13 to 2.15, whose gain compressed above VDD/2 (note 2.8), so they are superseded by the sign-off run's figures in the README. Highest and lowest are the oscillator's frequencies, and the N = 8 and N = 15 columns give each divider's highest correct frequency. Neither divider miscounted up to the end of the sweep in any run, so every headroom is a lower bound. Both dividers counted correctly at 0.95 of the lowest frequency in every run. CPU is the whole bench with its ngspice runs on one thread.

======  ========  =============  ============  ===========  ============  ==============  =======  =======
Corner  Temp (C)  Highest (MHz)  Lowest (MHz)  N = 8 (MHz)  N = 15 (MHz)  Headroom (%)    Low end  CPU (s)
======  ========  =============  ============  ===========  ============  ==============  =======  =======
tt      -40       1172.7         165.6         1506.9       1475.7        at least 25.84  correct  81
tt      125       819.7          195.9         1053.3       1025.9        at least 25.15  correct  83
ss      -40       928.3          147.2         1192.8       1168.2        at least 25.84  correct  83
ss      125       663.5          177.5         852.6        838.0         at least 26.30  correct  84
ff      -40       1396.5         181.4         1794.4       1757.3        at least 25.84  correct  97
ff      125       988.4          215.3         1270.1       1236.9        at least 25.15  correct  82
sf      -40       1059.3         173.1         1361.2       1342.8        at least 26.76  correct  115
sf      125       776.6          202.2         997.9        977.3         at least 25.84  correct  88
fs      -40       1070.8         156.7         1380.9       1362.3        at least 27.22  correct  91
fs      125       752.0          185.0         969.8        956.7         at least 27.22  correct  71
======  ========  =============  ============  ===========  ============  ==============  =======  =======

The limit is at least 10% at every run, so divider_headroom is met on the schematic. The divider's own limit lies well above the sweep, at 2.74 GHz (N = 15) at tt and 27 C (note 3.2). A raised V2I gain moves the oscillator's highest frequency up, and the bench then measures against it.

3.10 Slow fb edge at the PFD
----------------------------
fb was driven by a single 2/1 um inverter on mod1b, the modulus output of cell 1, and reached the PFD with a rising edge of 159.7 ps (10 to 90%) at ss and -40 C and 163.4 ps at ss and 125 C, against 78.5 and 89.4 ps for ref from its kit buffer. A slow fb edge was the cause of the wrong-sign cycle at ss (note 7.13). The driver is now three inverters tapered by two (1/0.5, 2/1 and 4/2 um), which keeps fb the inverse of mod1b and loads mod1b with half the gate of the old driver. fb's edge is then 62.9 ps at -40 C and 72.0 ps at 125 C, slightly faster than ref's. These edges come from development runs of the divider at N = 12, clocked at 600 MHz through the ph0 buffer into its 0.5 pF load, with fb into the PFD and 12 fF of wire and ref from a kit buffer (fifth fb edge of a 150 ns run, schematic with estimated wire loads).

The div bench was run at ff with the new driver (``signoff sim signoff/orplex.toml div --corner ff``, schematic with estimated wire loads), because ff at 125 C holds the divider's slowest reachable clock. Its figures are listed below in the columns of note 3.9. Neither divider miscounted up to the end of the sweep, and at 0.95 of the lowest frequency 7 intervals were judged at N = 8 and 2 at N = 15, none of them wrong.

======  ========  =============  ============  ===========  ============  ==============  =======  =======
Corner  Temp (C)  Highest (MHz)  Lowest (MHz)  N = 8 (MHz)  N = 15 (MHz)  Headroom (%)    Low end  CPU (s)
======  ========  =============  ============  ===========  ============  ==============  =======  =======
ff      -40       1571.3         78.9          2019.0       1984.5        at least 26.30  correct  118
ff      125       1145.6         170.2         1472.1       1436.3        at least 25.38  correct  87
======  ========  =============  ============  ===========  ============  ==============  =======  =======

4. Output buffer
================

4.1 Duty-cycle distortion
-------------------------
The fixed input stage switches at 0.55 V with a weak PMOS, which gave -58 ps of duty-cycle distortion. Stages 2 to 4 are skewed alternately (P/N about 1.0, 2.4 and 2.2), which leaves -3 ps at tt.

4.2 Slow edges at ss
--------------------
A 24/46 um output stage gave 91 ps edges at ss and 125 C. It was raised to 28/62 um, which costs 0.04 mW a buffer.

4.3 Source of the buffers' share
--------------------------------
A development deck drove 160 copies of the buffer, each into 0.5 pF, from one recorded ring-node waveform of the quad deck (tt, band 3, 595 MHz), and took the spread of their delays, with mismatch on one stage at a time (mm_ok=0 on the others). With the first sizing it gave 1.63 deg for a spacing (sqrt(2) times the spread of one buffer's delay), against 1.65 deg in note 2.82. The shares were 1.32 deg for the input stage, 0.84 deg for stage 2, 0.32 deg for stage 3 and 0.40 deg for the output stage.

The ring node crosses the input stage's trip point at 1.75 V/ns at 0.6 V and 2.1 V/ns at 0.4 V (tt, 600 MHz), and about the same at every corner. The rising edge's timing offset is the trip point's offset over that slew. With a weak PMOS the trip point follows XN1's threshold, whose sigma is 3.9 mV um over sqrt(W L), 7.65 mV at 1/0.26 um, so the offset is 4.37 ps, or 1.34 deg for a spacing. That is the input stage's share found above, and a 4/0.5 um XN1 (2 um2) gave 1.57 ps against the 1.58 ps of the same rule. The input stage's share therefore falls as the square root of XN1's area, while its gate loads the ring node in proportion to that area. Stages 3 and 4 (0.13 um) take most of their share from the kit's length and width mismatch (2 nm and 4 nm a device), which is drawn once an instance whatever its finger count and does not fall with area. A longer channel at stages 3 and 4 (0.18 um, widths scaled for the same drive) slowed the chain and gave no less spread (0.71 against 0.68 deg, 160 copies).

4.4 Ring load of the input stage
--------------------------------
Band 3 at vmid at tt, without mismatch, ran 587.0 MHz with the first buffers (quad deck, development run). Each um2 added to the input stage's gate took about 10% off every band: 570.9 MHz with 1.04 um2 (3/0.26 and 1/0.26 um), 552.1 MHz with 1.30 um2, 478.0 MHz with 2.60 um2 and 371.5 MHz with 5.40 um2. The search then picks higher bands. With the first buffers it picked band 2 or 3 at tt and band 5 at ss. With 1.04 um2 it picks band 4 at tt and band 6 at ss, and with 2.60 um2 band 7 at tt, the top of the bank. The band plan at ss therefore bounds the input stage near 1 to 1.3 um2.

4.5 Input stage attempts
------------------------
Each attempt below was run by ``signoff sim signoff/orplex.toml quad --corner tt,ss,ff,sf,fs -j 2`` with its 10 samples a corner, schematic with estimated wire loads, at the commit named. The figure is the pooled sigma of a phase spacing in degrees. The CI run on commit 2e10841 gave 1.35 to 1.69 deg with the first buffers.

The table below gives each attempt's sizing (W/L in um), the input stage's gate area, band 3's frequency at vmid at tt without mismatch (quad deck, development run) and the pooled sigma at every corner.

=======  =======  ========  ========  ========  =========  ======  ======  ======  ======  ======
Attempt  Commit   XN1       XP1       Stage 2   Gate um2   Band 3  tt      ss      ff      sf      fs
=======  =======  ========  ========  ========  =========  ======  ======  ======  ======  ======
first    556463c  1/0.26    2/0.26    3/3       0.78       587.0   1.35 to 1.69 deg (CI run on 2e10841)
1        0626fca  3/0.26    1/0.26    3/5       1.04       570.9   1.131   1.445   1.043   1.207   1.176
2        f8a5a66  4/0.26    1/0.26    3/5       1.30       552.1   1.066   1.435   1.061   1.216   1.151
3        35115e5  8/0.26    2/0.26    5/8       2.60       478.0   1.003   1.265   0.956   1.130   1.059
=======  =======  ========  ========  ========  =========  ======  ======  ======  ======  ======

Stage 2 is N/P at 0.13 um, and band 3 is in MHz. The largest spacing error over the 50 samples was 2.963 deg (attempt 1, ss, sample 4), 2.891 deg (attempt 2, ss) and 2.523 deg (attempt 3, ss). Attempt 2 adds 3% of ring load to attempt 1 and gives the same figures at ss and sf. Attempt 3 gives the best figures but misses 1.2 deg at ss as well, and it takes 19% off every band, so the search picks band 7 at tt and ss needs vctrl = 0.72 V in band 7 for 600 MHz.

The ring's own share was read from the same runs, as the pooled sigma of the ring nodes' rising mid-level crossings (n0, n3, n2, n1): 0.93 deg at tt, 1.01 deg at ss, 0.92 deg at ff, 0.99 deg at sf and 0.95 deg at fs with attempt 1, and 0.90 to 1.05 deg at every level from 0.2 to 0.8 V. With the ring's 0.95 deg near the trip point and 0.18 deg for the divider and V2I (note 2.82), the 1.2 deg budget leaves about 0.72 deg for the buffers at ss. The development deck, driven by an ss ring-node waveform of attempt 1, gives attempt 1 1.14 deg there (input stage 0.86, stage 2 0.54, stage 3 0.33 and output stage 0.41 deg). Stages 2 to 4 alone take 0.75 deg, more than is left, so no input-stage area meets the budget at ss, and attempt 3 (2.60 um2) still gave 1.265 deg. The buffers alone therefore cannot meet 1.2 deg at ss, and the ring's own share has to come down.

4.6 Attempt 1 with the new trim
------------------------------
Attempt 1 was carried furthest (commit 8bf9ead, whose devices are those of 0626fca), because it loads the ring least of the three. Attempt 2 gave the same figures at ss and sf for 3% more ring load, and attempt 3 needs band 7 at tt. The figures below compare the first buffers with it at tt, band 3, without mismatch, in the quad deck with the four buffers on a supply source of their own (development runs).

===============================================  ==============  ==============
Figure                                           First buffers   Taken
===============================================  ==============  ==============
Band 3 at vmid                                   587.0 MHz       570.9 MHz
vctrl for 600 MHz                                0.618 V         0.641 V
Four buffers' supply current at 600 MHz          2.438 mA        2.443 mA
V2I, ring, buffers and divider at 600 MHz        4.035 mA        4.067 mA
===============================================  ==============  ==============

The supply rises by 0.03 mA in band 3, about 0.04 mW. The search now picks band 4 at tt (2 or 3 before), band 6 at ss (5 before), band 3 or 4 at ff, and band 4 at sf and fs, so the pump-current table must be generated again. ``signoff sim signoff/orplex.toml div --corner ff -j 1`` on commit 8bf9ead gave a divider headroom of 25.84% at -40 C and 24.92% at 125 C, with band 7 at VDD running 1063.4 MHz at 125 C. ``signoff sim signoff/orplex.toml vco --corner ss -j 2`` on commit 41c5880 (the buffers of 8bf9ead) gave band 7 at 3VDD/4 of 762.08 MHz at 125 C and 827.25 MHz at -40 C (782.60 MHz at 125 C in the sign-off run on commit adcfd35), a band overlap of 89.69% or more, a at lock of 0.627 or more and band 0 at VDD/4 of 284.04 MHz or less. The pump and model benches were not run on the new buffers. ``signoff sim signoff/orplex.toml loop --corner tt -j 1`` on commit 41c5880, with the table generated for the first buffers, locked in band 4 and gave power_mw = 4.932 (4.977 mW before), phase_err_ps = 2.08, 25 cycles with no count or sign error and model_err_pct = 4.19. The loop bench was not run at ss or ff.

``make quad-sigma`` on commit 9428cc9 (attempt 1 and the trim of note 2.90) gave the figures below, schematic with estimated wire loads, against the plan's 1.2 deg.

======  =============  ======================  ==============
Corner  Pooled sigma   Largest spacing error   Attempt 1 run
======  =============  ======================  ==============
tt      1.123 deg      -2.430 deg (sample 9)   1.131 deg
ss      1.452 deg      -3.025 deg (sample 9)   1.445 deg
ff      1.056 deg      -2.534 deg (sample 9)   1.043 deg
sf      1.223 deg      -2.578 deg (sample 9)   1.207 deg
fs      1.171 deg      -2.586 deg (sample 9)   1.176 deg
======  =============  ======================  ==============

The plan's 1.2 deg is met at tt, ff and fs and missed at ss and sf. The quadrature row's 5 deg is met with 3.025 deg at worst.

4.7 Duty cycle with the skewed input stage
------------------------------------------
With the first buffers the phases were high for 53.2 to 54.7% of the period at tt. With attempt 1 they are high for 69.8 to 71.2% at tt and 67.6 to 74.7% over the five corners (quad bench, attempt 1 run), while the ring nodes stay at 50.4 to 53.0%. The trip point sits well below mid-rail, so each rising edge of a ring node is caught early and each falling edge late, and the weak XP1 then raises x1 slowly. The duty cycle has no row. Restoring it in stages 2 to 4 would slow the rising path, whose delay spread sets the quadrature. The attempt was therefore not taken (note 4.8).

4.8 First buffers kept
----------------------
None of the three attempts meets 1.2 deg at ss, and each buys its spread with a trip point well below mid-rail, which leaves the phases high for 67.6 to 74.7% of the period against about 54% with the first buffers (note 4.7). A clock of 70% duty cycle is not what a user of the four phases expects, and every attempt also moves the picked band up by one at every corner, so the pump-current table would have to be generated again. The first buffers (1/0.26 and 2/0.26 um) are therefore kept (commit af03a5d), and quadrature_sigma stays on the pending list with the best figure, 1.265 deg at ss from attempt 3. The ring nodes alone pool at 0.92 to 1.04 deg, which leaves about 0.7 deg for any buffer at ss, so the ring's own share must come down next. A balanced input stage of larger area, whose trip point stays near mid-rail and so keeps the duty cycle, is the buffer's part of that work. In the sign-off run on commit ab3fba3 (``make signoff``, schematic with estimated wire loads) the first buffers gave a pooled sigma of 1.476 deg at tt, 1.780 at ss, 1.426 at ff, 1.613 at sf and 1.566 at fs (read by ``python -m orplex.quadrature`` from that run's quad folders), and a largest spacing error of 4.179 deg (ss, sample 7). On a normal tail about 2% of parts would then miss the 5 deg row at ss, against about 0.2% with attempt 1, so the duty cycle was bought with yield, and the quadrature spread stays the first item of the ring's next work.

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

6.9 Locked state from the C1 voltage alone
------------------------------------------
The first pump bench took the drift of the C1 node per reference period as the net pump charge. After the preset the zero resistor moves charge between C2 and C1 for several periods (R C2 = 24 ns), so at tt the offset search ended at +24.5 ps with 96 uV a period of drift left. The bench now takes the filter's charge as C1 v(zero) + C2 v(vctrl), sampled half a period after each reference edge when the pump is idle. The zero resistor cannot change that sum. The same search then ended at -1.9 ps with 4 uV a period left, which is about 1 ps of offset.

6.10 Pump bench
---------------
The pump bench runs the band search rule on measured frequencies at VDD/2 on the loaded ring (V2I, ring, four buffers into their load and the divider). It finds the picked band's lock vctrl for 600 MHz by interpolation between measured points, and measures Kvco as the slope between points 25 mV either side of it. PFD, pump, filter and V2I then run with ref and fb from kit buffers at 50 MHz with 100 ps edges, and the V2I's input stays on vctrl as its load. vctrl and C1 start at the lock voltage and the PFD idle, with pump code 4, because the pump-current table is not built. fb is placed 20 ps early and 20 ps late, and the line through the two charge drifts gives the static phase offset. A third run at that offset gives the ripple, and a fourth follows when the two runs nearest zero drift move the offset by more than 2 ps. The fundamental of vctrl at 50 MHz over the last three whole reference periods, with the line through the period means taken out, is A1, and the narrowband FM sideband is

  spur_dbc = 20 log10(Kvco A1 / (2 fref)) Each run lasts seven reference periods, and the first four carry the filter's own settling from the preset. The offsets at VDD/4 and 3VDD/4 (offset_low_ps and offset_high_ps) come from the two bracketing runs alone. The pump current per code is the DC current into a source that holds vctrl at VDD/2 in place of the filter, with up and then down held on. These figures gate nothing.

6.11 Pump results
-----------------
The table below gives the pump bench's figures from ``signoff sim signoff/orplex.toml pump`` at every corner and both temperature ends, on the schematic with estimated wire loads and the V2I before the changes of notes 2.13 to 2.15, so they are superseded by the sign-off run's figures in the README. Band is the search rule's pick for 600 MHz, vctrl its lock voltage, Kvco the gain of the loaded ring there, offset the static phase offset in lock (positive when fb is late), and A1 the ripple's fundamental at 50 MHz. The offsets at VDD/4 and 3VDD/4 come from the bracketing runs alone.

======  ========  ====  =========  ============  ===========  =======  ==========  =================  ==================  =======
Corner  Temp (C)  Band  vctrl (V)  Kvco (MHz/V)  Offset (ps)  A1 (uV)  Spur (dBc)  Offset VDD/4 (ps)  Offset 3VDD/4 (ps)  CPU (s)
======  ========  ====  =========  ============  ===========  =======  ==========  =================  ==================  =======
tt      -40       4     0.6248     567.4         +4.81        71.150   -67.88      -0.14              0.67                95
tt      125       6     0.4361     394.4         +7.37        0.960    -108.44     0.41               1.67                96
ss      -40       6     0.5302     989.0         +6.94        10.866   -79.37      2.79               3.07                87
ss      125       7     0.5003     289.8         +2.49        13.887   -87.91      2.97               2.49                87
ff      -40       3     0.7118     343.6         +3.46        79.670   -71.25      0.09               0.11                123
ff      125       5     0.5047     271.3         +0.23        11.603   -90.04      0.09               -1.94               84
sf      -40       5     0.5548     767.1         +4.64        24.275   -74.60      1.72               3.55                174
sf      125       6     0.5149     243.0         +1.04        35.293   -81.33      1.01               0.03                88
fs      -40       5     0.5279     795.8         +7.36        246.999  -54.13      1.25               0.65                90
fs      125       6     0.5791     183.0         +7.26        443.918  -61.80      1.36               0.94                81
======  ========  ====  =========  ============  ===========  =======  ==========  =================  ==================  =======

Every run meets the specification's -30 dBc, and the worst, -54.1 dBc at fs and -40 C, is also inside the -50 dBc budget. The ripple is largest at fs (247 and 444 uV). The static offset lies within 8 ps in lock and within 4 ps at the window's ends. Up and down currents agree within 0.93% at every code and run (worst at code 0, ff and 125 C). The unit current at VDD/2 is 4.19 uA at ss and -40 C and 6.14 uA at ff and -40 C, because Icp R is held constant and R follows the resistor corner.

6.12 Pump unit current from the V2I
-----------------------------------
The unit current was vmid forced across five filter-resistor segments, so Icp R was a voltage ratio and stayed flat over temperature while the oscillator's gain near vmid fell about fourfold from -40 to 125 C (notes 2.8 and 9.11). The unit now follows the V2I's sum current, which at vmid rises from -40 to 125 C. A PMOS copy of a sixth of the sum (4/1 um against the 24/1 um sum diode, with its degeneration resistor scaled by six) leaves the V2I as iunit and feeds the pump's two-unit NMOS diode, so one unit is a twelfth of the sum. The sixth was chosen for the present pump codes. At vmid at tt and 27 C the sum is 60 uA and the unit 5.1 uA, against the 5 uA for which the pump-current table was generated. The reference amplifier, its 0.5 pF capacitor and the five resistor segments were removed. vmid still sets the hold level. Note 6.13 later halved the unit to a 24th of the sum.

The unit current at VDD/2 is listed below for the fixed reference and for the V2I copy (development DC runs of the pump and V2I with up held on, schematic with estimated wire loads).

======  ========  ===============  ===============
Corner  Temp (C)  Fixed ref (uA)   From V2I (uA)
======  ========  ===============  ===============
tt      -40       5.08             4.72
tt      125       5.04             5.72
ss      -40       4.19             3.10
ss      125       4.22             4.18
ff      -40       6.14             6.75
ff      125       6.05             7.61
sf      -40       4.67             3.78
sf      125       4.71             4.94
fs      -40       4.83             4.52
fs      125       4.80             5.50
======  ========  ===============  ===============

From -40 to 125 C the unit now rises by 1.13 (ff) to 1.35 (ss), which covers only part of the gain's fall. The pump bench at ss (``signoff sim signoff/orplex.toml pump --corner ss``, schematic with estimated wire loads, pump code 4) gave the figures below in the columns of note 6.11, with the unit current added.

======  ========  ====  =========  ============  ===========  =======  ==========  =================  ==================  =========  =======
Corner  Temp (C)  Band  vctrl (V)  Kvco (MHz/V)  Offset (ps)  A1 (uV)  Spur (dBc)  Offset VDD/4 (ps)  Offset 3VDD/4 (ps)  Unit (uA)  CPU (s)
======  ========  ====  =========  ============  ===========  =======  ==========  =================  ==================  =========  =======
ss      -40       5     0.5837     922.8         +3.94        8.364    -82.25      -6.96              3.42                3.10       119
ss      125       6     0.5293     377.6         +6.29        104.868  -68.05      0.79               4.10                4.18       118
======  ========  ====  =========  ============  ===========  =======  ==========  =================  ==================  =========  =======

Every offset lies within 7 ps, and up and down agree within 0.08% at every code. The pump's switch drive is unchanged. The copy adds a 4 um gate to the V2I's sum node. The vco bench at tt (``signoff sim signoff/orplex.toml vco --corner tt``, schematic with estimated wire loads) then gave 119.48 MHz, 1244.7 MHz and 82.15% at -40 C (100 s of CPU) and 252.72 MHz, 945.18 MHz and 50.39% at 125 C (94 s), within 0.03% of the figures in note 2.11. The crossover and phase margin need new fits and a regenerated pump-current table, which were not made with this change, so bw_low, bw_high and phase_margin keep the figures of note 9.8.

6.13 Ripple capacitor and pump unit for the loop's margin
---------------------------------------------------------
The loop's phase margin fell where the crossover was high (note 9.11), and the filter's pole near 7 MHz took about 23 deg of it at 3 MHz. C2 is now one 1.0 pF plate (0.91 to 1.11 pF in the AC fits with the wiring), which moves the pole near 14 MHz and its lag at 3 MHz to about 12 deg. The pump's reference diode is now four units, so a unit is a 24th of the V2I's sum (2.5 uA at vmid at tt and 27 C). With a twelfth the table's codes fell at 0 to 3, where one code step changes the current by 1.5 to 2 times, and with a 24th they fall at 1 to 7. The pump bench at ss (``signoff sim signoff/orplex.toml pump --corner ss``, schematic with estimated wire loads, pump code 4) gave -51.52 dBc at -40 C and -79.50 dBc at 125 C, against -82.25 and -68.05 dBc with the twelfth and two plates, so the spur row keeps more than 20 dB of margin.

The loop bench was run on this design at its three corners (``signoff sim signoff/orplex.toml loop --corner tt``, ``ss`` and ``ff``, schematic with estimated wire loads). Every loop row was met, as listed below.

.. table:: Loop bench with one C2 plate and the 24th unit

   ========================  ==================  =======  =======  =======  ======
   Figure                    Run                 tt       ss       ff       Limit
   ========================  ==================  =======  =======  =======  ======
   band, pump code           step 1              4, 3     6, 7     2, 2
   phase_err_ps              settling run        8.47     11.88    8.83     50
   cycles                    transistor run      25       25       25       10 min
   count_errors              transistor run      0        0        0        0
   sign_errors               transistor run      0        0        0        0
   cycles judged for sign    transistor run      21       12       24
   power_mw                  transistor run      4.140    3.716    4.808    9 (tt)
   model_err_pct             model               16.39    15.79    3.22     20
   CPU, all steps            ngspice             650 s    557 s    750 s
   ========================  ==================  =======  =======  =======  ======

6.14 Static offset at ss and -40 C with the smaller unit (open)
---------------------------------------------------------------
In the same pump run the static phase offset at ss and -40 C moved from +3.94 ps to -22.09 ps (fb early, so up is short of charge in the reset pulse). A second run with the two C2 plates put back and the 24th kept gave -21.91 ps, so the offset comes from the smaller unit, not from C2. At ss and 125 C it stays at -2.5 ps. No row judges the offset, and the loop bench runs ss at 125 C, but a loop at ss and -40 C settles near -20 ps, where a cycle just past the 20 ps of lock_sign carries little charge of its own sign (note 7.13). The up legs' recovery at 1.6 uA a unit is the likely cause; it was not traced.

6.15 Pump code from the table
-----------------------------

The pump bench ran pump code 4 at every corner, while the pump-current table picks codes 1 to 7 for 600 MHz. The bench now takes the table's entry for N = 12 and the band that the search rule picks from its own oscillator counts at vmid, and prints the band and code. The table lookup is shared with the loop bench (orplex/pump.py), with tests of the entry's order (band, then N), of a placeholder table and of a missing entry or table.

6.16 Locked offset across the pump's charge step
------------------------------------------------
In the whole sign-off run on commit 0daa397 the pump bench at tt and 125 C printed a static phase offset of +27420.76 ps and a spur of -23.57 dBc, which failed ref_spur. The bench found the locked offset on a straight line through runs with fb 20 ps early and late. The pump's switching charge steps at zero offset (note 9.18), so the drift hardly changes on either side of the step, and the line's zero fell far outside the two runs. The bench now widens the pair of runs on the side that lacks a sign change (up to three times) and takes the zero on the line between the two runs that bracket it, so the offset always lies between them, then refines it twice at most. The measurement (bracketed_zero in orplex/pump.py) has tests with a known answer in both orders, a step with almost no slope either side, runs without a rising sign change and garbled runs. The same bench at tt (``signoff sim signoff/orplex.toml pump --corner tt`` on commit 03cd861, schematic with estimated wire loads) gave +1.46 ps and -94.00 dBc at 125 C, and -9.42 ps and -68.67 dBc at -40 C.

7. Closed loop
==============

7.1 Split of the closed-loop run
--------------------------------
The whole transistor loop (about 460 PSP devices on one thread) ran at 1.2 s of CPU a simulated ns in the first loop bench, so its 3 us settling run took 3103 s at tt and 52 to 58 minutes a corner. That is over the 30 minutes a corner after which the specification splits the closed-loop run in two, so the loop bench now runs the four steps below at each of tt, ss and ff. Every step prints when it starts and when it ends, with the CPU time of its ngspice runs.

1. The search rule picks the band from the oscillator's frequency at vmid in one fast band sweep (three binary steps from band 4 and a last compare with the upper neighbour). The block fits of the model are then measured at the corner with that band's tuning curve from 0 to VDD, and the same curve serves the settling run, the trim and the model. A DC sweep of the V2I, loaded by the ring's gates, maps vctrl to vbp. The pump code is the pump-current table's entry for the band and N = 12.
2. The settling run. PFD, pump, filter and V2I are transistors. The ring, buffers and divider are one behavioural phase integrator whose frequency is the measured curve read through vbp, so the V2I's own lag stays in the loop. Its fb leaves through a kit buffer with 100 ps edges. The V2I is loaded by an orplex_ring instance whose four nodes are tied together, which keeps every starving and tail gate on vbp and vbn without an oscillation to follow. The run starts 20 mV above the behavioural lock point with the reference 1 ns early, lasts 3 us at a 200 ps maximum step and prints phase_err_ps over its last 20 reference cycles.
3. The transistor run. Every block is transistors, started from the settling run's final vctrl and C1 voltage with the ring preset on its cycle. It is started at the behavioural lock beside the settling run and made again from the settling run's end where that lies over 1 mV away (note 9.21). The oscillator first runs free for 100 ns (the PFD's fb input held low and no reference edge, so the pump stays idle), which charges the band bank's floating plates (note 7.9) and checks that every fb interval holds 12 ph0 cycles. Every later run presets each plate from that free run. Open-loop pre-runs of 45 ns read the frequency over their last 20 ns and their first fb edge. vctrl and C1 are trimmed together, first from the free run's frequency after 100 ns and then by the secant of two pre-runs, until the frequency is within 0.3 MHz of 600 MHz or the trims are spent (note 7.22). The reference is placed so that its edge at the PFD input leads the last pre-run's first fb edge by 500 ps, the kit buffer's measured delay included. The run lasts 25 reference cycles at a 33 ps maximum step. It prints cycles, count_errors (fb intervals that do not hold 12 ph0 cycles), sign_errors and power_mw over the last 20 cycles. The net pump charge of a cycle is C1 dv(zero) + C2 dv(vctrl) between the midpoints before and after its reference edge, with C1 and C2 from an AC run of the filter at the corner. A cycle with more than 20 ps of error must have a charge of the sign of its error (fb late needs a positive charge). The bench prints the cycles of each sign that it judged and fails when either count is zero (note 7.20).
4. The model (the edge-by-edge loop with this corner's block fits) starts from the transistor run's state at its first fb edge, with its frequency scaled by the last pre-run's frequency over the fit's frequency at that vctrl. model_err_pct is the largest difference of the two phase-error sequences as a share of the 500 ps step.

The results below come from the bench before the V2I and bank changes of notes 2.13 to 2.15 and with code 4 in every entry of the pump-current table, on the schematic with estimated wire loads, so they hold a 400 ns free run (note 7.11). The sign-off run's figures of the present design are in the README. tt and ss were run by ``signoff sim signoff/orplex.toml loop``. ff was run by ``signoff sim`` with the earlier 150 ns free run (7.36 ps, 25 cycles, no count or sign error, 4.702 mW, 13.49%) and again outside signoff with the committed bench, whose figures are listed.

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

7.11 Free run shortened with the plates held
--------------------------------------------
The bank's switched-out plates are now held at a rail (note 2.14), so they no longer charge over hundreds of ns, and the free run before the hand-over was cut from 400 to 100 ns, which saves about 6 minutes of CPU a corner. It still checks the count and presets the plates. At tt the free run then read 602.39 MHz at first and 601.38 MHz after 100 ns (``signoff sim signoff/orplex.toml loop --corner tt``, schematic with estimated wire loads).

7.12 First reference edge within half a period of the start
------------------------------------------------------------
After the V2I, bank and divider changes the divider left the loop deck's operating point in another state, and at tt the first fb edge of the pre-run came at 6.34 ns instead of 12.97 ns. The reference edge 500 ps ahead of it then lay less than half a period after the start, the net-charge window of the first cycle opened before the waveform began, and the bench stopped. That window now opens at the run's start, which loses no charge, because the PFD is preset idle and nothing is pumped before the first reference edge.

7.13 Wrong-sign cycle at ss from the slow fb edge
-------------------------------------------------
After the V2I, bank and divider changes and with the generated pump code (band 6, code 3), the transistor run at ss (``signoff sim signoff/orplex.toml loop --corner ss``, schematic with estimated wire loads) went from +510 ps through -109 ps at cycle 12 and back to about -20 ps, where its net charge per cycle passed through zero (-0.7 fC at -29.3 ps, +0.0 fC at -20.7 ps, +0.2 fC at -18.6 ps), and then drifted out to -39 ps with -2.7 fC. A zero net charge near -20 ps is a static offset. With the measured PFD gain of 1.76 and 20 uA it corresponds to about 0.7 fC a cycle, or 35 nA of leakage into vctrl at 125 C, which the hold switch's junctions are the first suspects for (note 6.4). The cycle at -20.7 ps counts as one wrong sign against the 20 ps threshold of lock_sign. The model, which holds no leakage and answered the step more slowly (+105 ps against +14.5 ps at cycle 8), differed by 20.01% of the step. Both rows were put on the pending list with these figures.

Leakage is not the cause. With the pump idle (up and down low, hold low) and vctrl forced, the current into vctrl is 0.73 nA at 0.50 V and 0.67 nA at 0.55 V at ss and 125 C (development DC run of the pump and V2I, schematic with estimated wire loads), about fifty times less than the 35 nA that the offset would need. The cause is fb's edge. fb reached the PFD with a 163 ps edge against ref's 89 ps (note 3.10), so the PFD's fb side switched late on every cycle, and in the cycle with fb 20.7 ps early the short dn pulse did not reach the pump as charge. The likely path is a runt through the PFD's complement outputs, which was not traced at the PFD's own nodes.

With the three-stage fb driver of note 3.10 the loop bench at ss (``signoff sim signoff/orplex.toml loop --corner ss``, schematic with estimated wire loads) gave phase_err_ps 10.42, 25 cycles, no count or sign error, 3.740 mW and model_err_pct 15.89. The pump's unit current of note 6.12 was in the same run, but it moves the unit at ss and 125 C by under 1% (4.18 against 4.22 uA). The search again picked band 6 with code 3. The transistor run went from +501 ps through -80.5 ps at cycle 12 and came back to within 11 ps, and the cycle at -20.7 ps now carried -2.6 fC. The last five cycles lie between +1.1 and -11.1 ps, with no offset near -20 ps. Of the 25 cycles, 18 had more than 20 ps of error and were judged for sign. The steps took 40, 184, 126 and 306 s of ngspice CPU.

The loop bench was then run at tt and at ff with the same design (``signoff sim signoff/orplex.toml loop --corner tt`` and ``--corner ff``, schematic with estimated wire loads). Both rows are met at all three corners, so they left the pending list. The figures are listed below.

.. table:: Loop bench with the three-stage fb driver and the pump unit from the V2I

   ========================  ==================  =======  =======  =======  ======
   Figure                    Run                 tt       ss       ff       Limit
   ========================  ==================  =======  =======  =======  ======
   band, pump code           step 1              4, 3     6, 3     2, 2
   phase_err_ps              settling run        13.85    10.42    9.97     50
   cycles                    transistor run      25       25       25       10 min
   count_errors              transistor run      0        0        0        0
   sign_errors               transistor run      0        0        0        0
   cycles judged for sign    transistor run      11       18       14
   power_mw                  transistor run      4.182    3.740    4.867    9 (tt)
   model_err_pct             model               12.11    15.89    6.30     20
   divider delay             step 1 fit          1092 ps  1181 ps  1024 ps
   CPU, all steps            ngspice             794 s    656 s    928 s
   ========================  ==================  =======  =======  =======  ======

7.14 Settling run stopped on timestep too small at ff
-----------------------------------------------------
With one C2 plate and the smaller pump unit (note 6.13) the settling run at ff and -40 C stopped at 362 ns with "timestep too small" on the reference buffer's inner node. The same deck ran to its end with reltol at 2e-3 or with a 100 ps maximum step, and the tt and ss runs were not affected. A settling run that stops on that message is now repeated once at half the step, and any other failure still stops the bench. At ff the repeated run took 178 s of CPU against about 120 s at the 200 ps step, and its worst error over the last 20 cycles was -8.8 ps.

7.15 Stand-in for the pump's reference diode
--------------------------------------------
Decks that hold the V2I without the pump load its iunit output with a copy of the pump's reference diode. Five decks still carried the two-unit diode after the pump's diode became four units (note 6.13). Only the drain of the V2I's iunit copy sees that load, so the tuning and the fits were not expected to move, but the copies had drifted from the netlist. The stand-in now comes from one function whose sizes a test compares with the pump's netlist. The vco bench at tt was run again on commit 7b2754c (``signoff sim signoff/orplex.toml vco --corner tt``, schematic with estimated wire loads): band 7 at 3VDD/4 moved from 1244.74 to 1244.5 MHz and the least overlap from 82.15 to 82.13% at -40 C, and the 125 C figures moved by 0.01 MHz or less. The other benches were not run again after this change, and no whole sign-off run covers it.

7.16 fb edge after the last ph0 edge
------------------------------------

The loop bench's free run (the 100 ns open-loop run that sets the bank's plates before the transistor run) counts the ph0 cycles in each fb interval, and it stopped with "clock edges do not cover the divided intervals" whenever its last fb edge fell after its last ph0 edge. fb trails ph0 by about 1.1 ns, so an fb edge in the run's last 1.1 ns was enough, and at ff, 125 C, 1.14 V and at ss, -40 C this failed runs whose settling had locked. The count now judges only the intervals that the ph0 edges cover. An interval that starts before the first ph0 edge or ends after the last one is dropped, and the count still fails when no interval is covered or when an edge list is empty, unordered or not finite. The same count serves the pre-runs and the transistor run, which prints how many intervals it counted. A known-answer test holds an fb edge 1.1 ns after the last ph0 edge and one ahead of the first, and checks that a short interval inside the covered ones is still counted as 11 and 13.

In the loop bench on commit 57b778a at both crossings (note 7.19) the free run's last fb edge fell after its last ph0 edge (99.744 against 98.677 ns at ff, 125 C, 1.14 V and 99.847 against 98.566 ns at ss, -40 C, 1.14 V). At both, the four covered intervals held 8, 12, 12 and 12 ph0 cycles, the first two of which the free run does not judge, and the bench went on through the transistor run with no count or sign error. The uncovered case did not arise at tt.

7.17 fb edge stepped over in the settling run
---------------------------------------------

In the settling run the behavioural fb source (the phase integrator) drives a kit buffer, and ngspice stepped over the whole fb edge in one step of the 200 ps maximum. Through acquisition the phase error therefore moved in 200 ps quanta (-2015.5, -2215.9, -2217.6, -2414.8 ps on the 9th to 12th cycles at tt). The truncation-error control did not shorten the step, because its tolerance follows the capacitor currents, which a step across the edge raises by itself. A 1 pF capacitor across the fb source changed nothing, and an R-C stage of 50 Ohm and 1 pF ahead of the buffer resolved the edges only in lock and stopped on "timestep too small" at 1.03 us. The settling deck now sets reltol = 1e-4 in place of the default 1e-3, and keeps the 200 ps maximum step. The fb edge then takes steps of 10 to 60 ps through acquisition as well as in lock. The acquisition errors agree within 7 ps with the tightest run below (-56.9, -533.6, -939.3, -1288.9 ps on the third to sixth cycles, against -53.2, -530.5, -939.9, -1289.1 ps).

The development runs of the settling deck at tt, 27 C and 1.2 V are listed below. Each ran the deck that the loop bench wrote on commit 00d9722 (band 4, pump code 3) with only its options and maximum step changed. Scatter is the largest change of the phase error between consecutive reference cycles over the last 20, and mean is the mean phase error over them. The CPU figures come from a machine shared with other runs and differ by up to about 1.5 times with its load, so only runs made side by side compare closely.

====================  =====  ======  ======  =======  ======  =====
Options               Step   Points  Worst   Scatter  Mean    CPU
                      ps             ps      ps       ps      s
====================  =====  ======  ======  =======  ======  =====
default               200    20314   9.42    9.62     -0.63   136
default               100    33876   -4.80   3.23     -2.63   199
trtol 3               200    23795   3.03    2.56     1.42    197
trtol 2               200    25727   9.56    10.53    2.38    232
trtol 1               400    23871   5.65    6.24     1.97    242
trtol 1               200    30226   5.46    5.96     1.96    233
trtol 1               100    43521   5.94    5.32     2.00    314
reltol 3e-4           200    25480   9.35    10.57    2.25    169
reltol 1e-4           200    33045   2.96    1.61     1.97    283
reltol 1e-4           100    46230   2.86    1.38     2.04    308
trtol 1, reltol 1e-4  200    54428   2.52    0.57     2.15    560
====================  =====  ======  ======  =======  ======  =====

The default run at 200 ps is the before run's own settling step. Run side by side on the loaded machine, that deck took 159 s (0.053 s a simulated ns) and the loop bench's settling step at reltol = 1e-4 took 269 s (0.090 s a simulated ns), so the repair makes the settling run about 1.7 times slower. The loop bench at tt gains about 110 s of its 11 to 17 minutes.

7.18 Cycle-to-cycle scatter in lock
-----------------------------------

The settling run prints scatter_ps, the largest change of the phase error between consecutive reference cycles over its last 20 cycles. With the default reltol the scatter was 2.6 to 10.5 ps, and it changed with every option in no order, while the mean stayed within 1.4 to 2.4 ps once the edge was resolved. The errors repeated in patterns of three or four cycles, which looked like a limit cycle of the loop. At reltol = 3e-4 it was still 10.6 ps. The scatter fell to 1.4 to 1.6 ps at reltol = 1e-4 and to 0.57 ps with trtol = 1 as well, so nearly all of it was the solver's. The loop's own cycle-to-cycle scatter in a noiseless run at tt is therefore at most 0.6 ps, and the printed figure at reltol = 1e-4 is an upper bound that still holds about 1 ps of the solver. The tightest setting costs about twice the CPU of reltol = 1e-4 alone and was not adopted.

At ss, -40 C, 1.14 V the loop does hold a limit cycle. Its phase error repeats every four reference cycles between about -1.4 and 13.8 ps (mean 6.3 ps) at reltol = 1e-4 and again with trtol = 1 added (note 7.19), so the scatter there, 13.4 to 14.1 ps, does not come from the solver. It is reported as deterministic jitter of about 15 ps peak to peak at that crossing, in a noiseless run with the behavioural oscillator and divider. Its cause (the PFD's gain near zero, for instance) was not isolated.

7.19 Loop and pump bench runs after the repairs
-----------------------------------------------

The benches were run from the worktree at tt (schematic with estimated wire loads, PFD, pump, filter and V2I transistors in the settling run, every block transistors in the transistor run). The loop bench before the change ran on commit 00d9722 and after it on commit e743cd3, and the pump bench on commit 2c26803.

The loop and pump benches were run from the worktree at tt with ``signoff sim signoff/orplex.toml loop --corner tt`` and ``signoff sim signoff/orplex.toml pump --corner tt`` (schematic with estimated wire loads). The loop bench runs at 27 C and 1.2 V, with PFD, pump, filter and V2I transistors in the settling run and every block transistors in the transistor run. Its figures before and after the repair are listed below, with the ngspice CPU of its steps (band search, tuning curve and fits, settling run, transistor run). The second after run is the committed form. The CPU figures rose with the machine's load from the first run to the others (the band search took 27, 44 and 33 s for the same work).

==================  ========  =====  =======  ======  =====  ====  =====  ======  ===================
Run                 Commit    Phase  Scatter  Cycles  Count  Sign  Model  Power   CPU s
                              ps     ps                            %      mW
==================  ========  =====  =======  ======  =====  ====  =====  ======  ===================
before              00d9722   9.42   none     25      0      0     15.48  4.14    27, 99, 136, 413
after, trtol 1      e743cd3   5.46   5.96     25      0      0     16.37  4.14    44, 153, 359, 434
after, reltol 1e-4  ec7a881   2.96   1.61     25      0      0     13.61  4.14    33, 122, 269, 381
==================  ========  =====  =======  ======  =====  ====  =====  ======  ===================

The three runs took 11 min 15 s, 16 min 30 s and 13 min 26 s of CPU in all. model_err_pct moves with the settling run's final vctrl and C1, from which the transistor run and the model start.

The crossings of the design review were run on commit 57b778a, which holds all three repairs, with ``signoff sim signoff/orplex.toml loop --corner ff --at temp=125 --at vdd=1.14 -j 1`` and ``signoff sim signoff/orplex.toml loop --corner ss --at temp=-40 -j 1`` (the ss corner's supply is 1.14 V). Their figures are listed below.

=====================  ====  ====  =====  =======  ======  =====  ====  =====  =====  ===================
Run                    Band  Code  Phase  Scatter  Cycles  Count  Sign  Model  Power  CPU s
                                   ps     ps                            %      mW
=====================  ====  ====  =====  =======  ======  =====  ====  =====  =====  ===================
ff, 125 C, 1.14 V      4     3     0.50   0.14     25      0      0     5.85   4.074  28, 99, 264, 341
ss, -40 C, 1.14 V      5     5     14.30  14.05    25      0      0     20.01  3.624  26, 98, 276, 418
=====================  ====  ====  =====  =======  ======  =====  ====  =====  =====  ===================

At ss, -40 C model_err_pct is 20.01%, which misses the model_agreement row (at most 20%) by 0.01. The review's run there gave 15.41%, and the model's tail against the transistors' is a separate finding of the review. The settling run at ss, -40 C does not settle to one error. Its last 20 errors repeat in a pattern of four cycles (13.7, 13.3, -0.7, 0.3 ps and so on, mean 6.4 ps), so phase_err_ps and scatter_ps there are set by that pattern. The same deck run again with trtol = 1 added (435 s of CPU) gave the same pattern (13.2 to 13.8, 12.0 to 12.4, -1.4 to -1.0 and 0.2 to 0.6 ps, scatter 13.43 ps, mean 6.29 ps), so that pattern is the loop's own and not the solver's.

The pump bench ran on commit 2c26803 at both temperature ends of tt, the two side by side. Its figures are listed below.

=======  ====  ====  ========  ==============  ===============  =====
Temp     Band  Code  spur_dbc  offset_low_ps   offset_high_ps   CPU s
=======  ====  ====  ========  ==============  ===============  =====
-40 C    3     2     -87.21    8.72            2.71             85
125 C    5     5     -79.70    -2.48           0.95             77
=======  ====  ====  ========  ==============  ===============  =====

Both codes are the table's entries for N = 12 in the committed table. The bench's CPU stays within its former 68 to 92 s. The pump bench was not run at the other corners.

7.20 Cycles of each sign judged for lock_sign
---------------------------------------------
lock_sign counts the transistor-run cycles with over 20 ps of phase error whose net pump charge has the wrong sign, and a run could pass it while judging only one sign (design review R24). After the +500 ps step the loop judges late fb edges first and early ones only once it undershoots. A run that ended before the undershoot, or a pump whose down current had failed, would therefore still print sign_errors = 0. The loop bench now prints sign_late_cycles and sign_early_cycles, the cycles with fb late and with fb early by over 20 ps. It stops with both counts in its message when either is zero, so no figure is printed from such a run. The transistor run keeps its 25 cycles. The count is ``measure.sign_cycles``. Its tests hold a step response with 6 late and 4 early cycles and the same sequence negated, a threshold crossed by 0.5 ps, a run that ends before the undershoot in both signs, and empty, non-finite, two-dimensional and unreadable input, which must fail.

The counts from the runs of notes 7.21 and 7.22 are listed below (``signoff sim signoff/orplex.toml loop --corner CORNER -j 1``, schematic with estimated wire loads). No cycle had the wrong sign.

.. table:: Cycles judged for sign in the transistor run

   ======  ========  ===========  ============  ===========
   Corner  Commit    fb late      fb early      sign_errors
   ======  ========  ===========  ============  ===========
   tt      42a0c5f   10           14            0
   ss      c83e196   9            13            0
   ff      c83e196   6            15            0
   ======  ========  ===========  ============  ===========

7.21 Loop bench profile
-----------------------
The loop bench was profiled at tt on commit 67b9855 with ``signoff sim signoff/orplex.toml loop --corner tt -j 1 --out build/loop-profile`` (schematic with estimated wire loads, other runs sharing the machine). Every ngspice run was started through a stand-in on the PATH that added ``rusage all`` to a copy of its deck and recorded the process's own CPU time, and nothing else in the runs was changed. ngspice reports its phases in wall time, so each run's CPU time is split in the ratio of its phases. Start is the process start, the models' load and the netlist's parse. Op is the operating point, or the whole analysis of a DC or AC run. Tran is the transient. The bench's own Python took 0.7 s. The profile is listed below.

.. table:: Loop bench profile at tt before the cuts (commit 67b9855)

   ======================================  ====  =====  =====  ====  =====  ======  ==========
   Step                                    Runs  CPU s  Start  Op    Tran   Points  Iterations
   ======================================  ====  =====  =====  ====  =====  ======  ==========
   Band search at vmid and V2I map         3     28.4   1.3    0.6   26.4   6932    33276
   Block fits, vmid sweep                  2     23.8   0.9    0.2   22.6   5844    27724
   Block fits, levels and sum current      17    44.0   7.6    1.7   34.7   9177    43442
   Block fits, PFD                         1     22.5   0.8    1.4   20.3   6470    19981
   Block fits, pump, divider, V2I, filter  4     14.3   1.3    8.4   4.6    1969    20569
   Settling run                            1     228.8  0.8    1.1   226.9  33124   144578
   Free run that sets the bank's plates    1     56.4   1.3    9.0   46.1   3939    23443
   Pre-runs                                2     53.4   2.2    9.1   42.1   3605    19786
   Buffer delay and filter capacitors      2     0.7    0.4    0.0   0.2    5014    10196
   Transistor run (25 cycles)              1     245.3  1.2    3.9   240.2  20872   105832
   Model                                   0     0      0      0     0      0       0
   Total                                   34    717.5  17.8   35.4  664.3  96946   448827
   ======================================  ====  =====  =====  ====  =====  ======  ==========

The settling run and the transistor run take two thirds, and both are set by what the rows judge: 3 us of settling at the 200 ps step and the reltol of note 7.17, and 25 reference cycles at 50 steps a 600 MHz cycle. Three other costs are not. The band search swept every band at vmid in a run of its own, and the block fits swept them again at vmid in the next step. The operating point of each transistor deck took 4 to 9 s (557 to 3696 Newton iterations), because both gmin stepping methods fail on the whole loop and source stepping then solves it. Pre-run 0 read 599.599 MHz, 0.4 MHz off, so one trim and a second pre-run followed, while the free run had already read 599.659 MHz at the same vctrl.

7.22 Loop bench cuts
--------------------
Four cuts were made. None changes a row's definition, a transistor cycle, a corner, the settling run's 3 us or a time step.

1. The search takes the block fits' sweep of every band at vmid, and the fits take that sweep in turn (``at_vmid`` of ``fit.measure``) instead of sweeping again. At tt the fits' sweep read band 3 at 587.0 MHz where the search's own run had read 586.9 MHz, and the search rule picked band 3 from both. The fitted curve is the one the bench used before.
2. Every transistor run after the free run takes the free run's operating point (the initial transient solution that ngspice prints) as nodesets on every node that its presets leave free. Its operating point then takes 13 Newton iterations in place of 557 to 746. On the profiled pre-run deck the two operating points differ by 0.13 mV at most, within ngspice's own tolerance, and the pre-run read 599.614 MHz against 599.599 MHz, with its first fb edge 2.8 ps earlier. A transistor run made again from the settling run's end takes the first run's operating point as nodesets for its own free run. That path was run at tt on a copy of commit 7b6a175 with the hand-over's 1 mV tolerance set to zero, so that the run was made again. The second free run's operating point took 13 iterations, and the bench printed 25 cycles, no count or sign error, 10 late and 14 early cycles, 4.976 mW and 1.31% (hand-over at 599.945 MHz).
3. The transistor decks skip gmin stepping (``optran 1 0 1``), since both of its methods fail there. On the free run's deck the operating point then took 317 iterations in place of 3696, and every node agreed within 2 uV with the operating point found before.
4. The first trim is taken from the free run's frequency after 100 ns, so one pre-run usually serves. At the same vctrl the free run and the pre-run from its presets read 599.659 and 599.599 MHz at tt and 600.261 and 600.285 MHz at ff. Up to two more trims follow, each checked by a pre-run, as before.

A 400 ps maximum step in the settling run (50 steps a reference cycle) was tried on the profiled deck and stopped at 0.49 us with "timestep too small" on the reference buffer's inner node, so the 200 ps step stays.

The runs before and after at tt are listed below. Cuts 1, 2 and 4 were run together on commit e835212, and cut 3 was added on commit 42a0c5f, whose run is ``make loop``, which also made the lock plot. The machine was shared, and its load moved the CPU time of the unchanged settling run (the same 33124 points and 144578 iterations) from 228.8 s to 240.1 s and 261.6 s. The Newton iterations do not depend on the load, so the last row gives each run's CPU time at the first run's CPU cost an iteration, taken step by step.

.. table:: Loop bench at tt before and after the cuts

   =======================  =======  =======  =======  ===================================
   Figure                   67b9855  e835212  42a0c5f  Tolerance held
   =======================  =======  =======  =======  ===================================
   band, pump code          3, 2     3, 2     3, 2     the same
   phase_err_ps             1.45     1.45     1.45     the same (settling run unchanged)
   scatter_ps               0.25     0.25     0.25     the same
   cycles                   25       25       25       the same
   count_errors             0        0        0        the same
   sign_errors              0        0        0        the same
   power_mw                 4.977    4.976    4.976    0.1%
   model_err_pct            2.39     2.01     1.73     moves with the hand-over's residual
   hand-over, MHz           600.035  599.995  599.969  within 0.3 MHz of 600 MHz (trim)
   pre-runs                 2        1        1
   ngspice runs             34       31       31
   Newton iterations        448827   404997   401742
   CPU s, measured          718      687      721
   CPU s, first run's rate  718      660      652
   =======================  =======  =======  =======  ===================================

The transistor run's phase errors moved by up to 17.8 ps (cycle 10) between the first and the last run, because the hand-over's residual frequency moved from +0.035 to -0.031 MHz, both inside the trim's 0.3 MHz. The model starts from the measured frequency, and its agreement moved from 2.39 to 1.73%. The cuts save about 66 s of ngspice CPU at tt, 9% of the bench, and 11% of its Newton iterations.

The bench was run at ss and ff on commit c83e196 with the same command, one corner after the other. Its figures and CPU time are listed below.

.. table:: Loop bench at ss and ff after the cuts (commit c83e196)

   ====================  ==================  ==================
   Figure                ss, 1.14 V, 125 C   ff, 1.26 V, -40 C
   ====================  ==================  ==================
   band, pump code       6, 3                3, 2
   phase_err_ps          3.10                6.14
   scatter_ps            0.14                8.17
   cycles                25                  25
   count_errors          0                   0
   sign_errors           0                   0
   fb late, fb early     9, 13               6, 15
   power_mw              4.326               5.633
   model_err_pct         3.14                3.61
   hand-over frequency   600.043 MHz         600.285 MHz
   trims, pre-runs       1, 1                0, 1
   CPU s, measured       672                 848
   ====================  ==================  ==================

The same figures came from commit b094928, which held cuts 1, 2 and 4, at ss, and at ff except where the hand-over ended at 599.964 MHz after one trim (7 late and 12 early cycles, power_mw 5.635, model_err_pct 3.59). The sign-off run on commit adcfd35 gave the same phase_err_ps at ss and power_mw at both corners.

At ff the settling run stopped on "timestep too small" on the reference buffer's inner node at 643.5 ns, at an fb edge, and was made again at the 100 ps step (note 7.14). The stopped run cost 78 s and the repeat 260 s, against about 230 s for a run at 200 ps, so the fallback adds about 110 s at ff. Raising itl4 to 40 did not move the stop. The cause was not found.

Against the architecture's line of 45 CPU minutes for the three runs, the bench now takes 37.4 CPU minutes here (tt 721 s, ss 672 s and ff 848 s, on a machine loaded to 6 to 8 of its 8 cores). The clean-clone CI run's 53 minutes were measured with 8 runs at once on an older commit, so the cut is given here as the share of work removed at tt (9% of the CPU, 11% of the iterations), not as a new CI figure. The block fits (84 s at tt) are shared with the model bench, and their own cuts will reach this bench too.

7.23 Lock plot
--------------
``doc/lock_transient.png`` was made again on the present design by ``make loop`` on commit 42a0c5f (tt, band 3, pump code 2, schematic with estimated wire loads). Its left panel is the settling run with the behavioural oscillator and divider. Its right panel is the transistor run's answer to the 500 ps step and the model's answer from the same start. The plot now takes its corner and band from the bench's log and prints the commit it was made on. The run's figures are phase_err_ps 1.45, scatter_ps 0.25, 25 cycles, no count or sign error, 10 late and 14 early cycles judged for sign, power_mw 4.976 and model_err_pct 1.73, and its steps took 25, 84 and 613 s of ngspice CPU.

7.24 Transient fallback refused in the transistor runs
------------------------------------------------------
The loop bench presets vctrl, C1, the ring nodes, the PFD outputs, the bank plates and the divider nets through .ic, and skips both gmin stepping methods in its transistor decks, so source stepping is the last solver in front of ngspice's transient fallback, which drops every .ic. The free run, each open-loop pre-run, the transistor run and the whole transistor settling run now fail where their log holds "Transient op started", as the ring, quad and tuning decks already do. The free run's initial solution only feeds the later runs' nodesets, so where it is missing or unreadable the bench now says so and goes on without nodesets, and on the made-again path a failure of the discarded first transistor run no longer fails the bench. The whole transistor settling run now picks its band from the block fits' sweep at vmid, as the split bench has done since note 7.22.

``signoff sim signoff/orplex.toml loop --corner tt -j 1 --out build/loop-tt`` on commit 8532a3c (schematic with estimated wire loads) met every row and printed the same figures and hand-over lines as CI's run on commit 2d07d78 (phase_err_ps 1.46, 25 cycles, 0 count and sign errors over 9 late and 15 early cycles, 4.977 mW, model_err_pct 3.12). No log of its free run, pre-run or transistor run held the fallback's note. It took 992 s of ngspice CPU (24 s search, 97 s fits, 871 s for the settling and transistor runs) and 10 min 4 s of wall time. The whole transistor settling run (``make loop-transistor``) was not run.

8. Control logic
================

orplex_ctrl runs on clk_ref. Its reset is asserted asynchronously and released through two flip-flops on each clock. A sequencer brings the loop up from reset without software, searches the band with vctrl held at vmid, acquires and watches the lock, and a small register block holds the settings and the pump-current table. Figures in this section come from the model closed around the RTL, never from transistors.

8.1 Sequencer
-------------

The states are listed below with the outputs they drive. STATUS reports the state by its code.

.. list-table::
   :header-rows: 1
   :widths: 6 12 6 6 12 58

   * - Code
     - State
     - en
     - hold
     - band
     - Leaves when
   * - 0
     - OFF
     - 0
     - 1
     - kept
     - CTRL.en is set
   * - 1
     - BIAS
     - 1
     - 1
     - 4
     - 110 reference cycles have passed, because C1 charges through the zero resistor (6.8), and N is then latched into p
   * - 2
     - SEARCH
     - 1
     - 1
     - trial
     - the three binary steps and the pair window are done
   * - 3
     - ACQUIRE
     - 1
     - 0
     - chosen
     - 256 cycles in a row count exactly one fb edge each (to LOCKED), or 16 windows pass without lock (to FAIL)
   * - 4
     - LOCKED
     - 1
     - 0
     - kept
     - a reference cycle does not add exactly one fb count
   * - 5
     - FAIL
     - 1
     - 1
     - kept
     - 16 windows of 32 cycles have passed (to BIAS)
   * - 6
     - LOST
     - 1
     - 0
     - kept
     - auto_relock is set (to ACQUIRE)

lock is set in LOCKED only and is the clock-valid flag. Clearing CTRL.en leads to OFF from any state. A change of NDIV or of the manual band, or a written one in CTRL bit 7, restarts the sequence at BIAS from any other state. cal_fail is set on entry to FAIL and stays set until a one is written to it.

Each search step waits 8 cycles after the band changes and then counts fb edges for 32 cycles. A trial band that counts 32 or fewer is kept. Three binary steps from band 4 leave the highest band that counts 32 or fewer, or band 0 where none does. That band and its upper neighbour are then compared in one pair window, in which the third step's count runs on without a break. Once the third count is known the band is switched to the other member of the pair, at once where the third band was too fast and 41 cycles into the step where it was kept, and the window closes 75 cycles into the step. The count lags the band by a cycle and a half (8.2), so the window leaves out the third step's first counted cycle. The lower band then fills 34.5 of the 67 counted cycles and the upper band 32.5, in either order. The upper band is taken when the window counts 67 or fewer, so it wins a tie. A band 7 kept by the binary steps is taken at once. The search takes 156 cycles, or 120 where it ends in band 7. The rule is the search_band rule of the tuning module, and every cold start of the testbench is checked against it, pair window included.

The pair is judged on one count, so on one quantisation step instead of the two of separate counts, which could each read one off and keep the farther band (8.9). The larger share of the lower band moves the decision a little upward. The upper band is taken while it lies up to 1.06 times as far above the target as the lower band lies below it, because the upper band's lock then lies below vmid, where the tuning is steeper than above it.

ACQUIRE sets lock after 256 reference cycles in a row that each add exactly one fb count. That is 256 counts in 256 cycles with the phase held within half a reference period throughout. A loop pinned at a rail 0.5% short of the target still adds exactly one count a cycle for about 200 cycles between slips, so the 128 cycles needed before passed it (8.9). ACQUIRE also counts fb edges in 32-cycle windows, and from the fourth window on sums the last four into a 128-cycle span at the end of every window. A span off by more than one in the same direction as the span four windows earlier moves the band one step that way and restarts the count. A span within one of 128 never moves the band. A slip that ends a run of 64 or more clean cycles is recorded with its band and direction, as a slip in LOCKED is, and a second such slip in the same band and direction moves the band one step that way. A loop pinned just off frequency therefore leaves its band without setting lock. The slips of a loop that is still pulling in come after shorter runs and are not recorded. The band moves at most twice after a search, by either rule, and never with a manual band. Sixteen windows without lock, counted from entry or from the last move, lead to FAIL.

In LOCKED every reference cycle must add exactly one fb count. A cycle that adds none or two is a slip, which sets lol and drops lock. With auto_relock set, the band is kept, the band and the direction of the slip are recorded, and ACQUIRE is tried. A second slip in the same band and direction moves the band one step that way and goes to ACQUIRE. Where no step is left (band 0 or 7, or a manual band) the sequence restarts at BIAS for a new search. The record clears whenever the band changes. Without auto_relock the sequencer waits in LOST with the loop running.

A cold start takes at least 522 reference cycles (10.44 us) from en to lock, which are 110 of BIAS, 156 of search and 256 steady cycles, or 486 where the search ends in band 7.

8.2 Frequency count
-------------------

An 8-bit Gray counter runs on fb. It is reset by rst_n and released by two fb edges of its own. Its value is sampled on the falling edge of clk_ref, sampled again on the rising edge, converted to binary and differenced every cycle. A 32-cycle window counts 32 in lock and 16 to 160 during the search. The flow must bound the skew of the Gray bits to one fb period (4 ns) and treat fb and clk_ref as asynchronous.

The first sampling flip-flop uses the falling edge of clk_ref on purpose. In lock the fb edge coincides with the rising edge, where either count could be read, while half a period away the count in lock is exact and a single slipped cycle shows in the cycle it happens.

The count added in a cycle holds the fb edges from one and a half to half a cycle before that cycle begins. A band change, made at a rising edge, therefore shows in the count a cycle and a half later, and the shares of a window that spans a band change are whole cycles plus a half. The search's pair window is laid out for this lag (8.1). A window count saturates at 255 instead of wrapping, so a band far too fast in the search never reads as slow.

8.3 Registers
-------------

The register port is synchronous to clk_ref. A write takes effect on the rising edge at which we is high, and rdata holds the addressed register from the next rising edge on. The registers are listed below.

.. list-table::
   :header-rows: 1
   :widths: 8 14 44 14 20

   * - Address
     - Name
     - Bits
     - Reset
     - Access
   * - 0x0
     - CTRL
     - 0 en, 1 auto_relock, 2 manual band enable, 6:4 manual band, 7 restart (reads 0)
     - 0x03
     - read and write
   * - 0x1
     - NDIV
     - 2:0 N - 8
     - 0x04
     - read and write
   * - 0x2
     - STATUS
     - 0 lock, 1 lol, 2 cal_fail, 3 N above 12, 6:4 state
     - 0x00, then 0x10 (BIAS)
     - read, bits 1 and 2 clear on a written one
   * - 0x3
     - BAND
     - 2:0 band in use, 6:4 pump code in use
     - 0x44
     - read
   * - 0x4
     - TABLE_INDEX
     - 5:3 band, 2:0 column (N - 8)
     - 0x00
     - read and write
   * - 0x5
     - TABLE_DATA
     - 2:0 pump code of the indexed entry
     - generated
     - read and write, columns 5 to 7 read 0 and ignore writes
   * - 0x6
     - COUNT
     - 7:0 count of the last search or acquisition window
     - 0x00
     - read

N = 13 to 15 reach the divider, set STATUS bit 3 and take the pump code from the N = 12 column. The table's reset values come from the generated include rtl/orplex_icp_table.svh, which ``python3 -m orplex.pump_table`` writes from the model fits (section 9).

8.4 Testbench
-------------

The testbench runs orplex_ctrl in Icarus under cocotb and closes it around the edge-by-edge loop model. In every reference cycle the outputs registered at the rising edge set the model's en, hold, band, pump code and N, the model runs to the next rising edge, and its fb edges are driven onto fb with 1 ps resolution. Each case starts from reset and checks its own outcome. A case that raises is counted as failed and the bench goes on. The checks are these:

* A lock must hold for 200 reference cycles with 200 +-1 fb edges. A cold start must lock within 15 us, its search must take the band that the search rule gives for the counts it took, pair window included, and each count must lie within one of the model's fb rate over its window.
* A calibration that cannot succeed must reach FAIL with cal_fail set and must never set lock.
* A rail short by a share s of the target must set lol or cal_fail and never hold lock for more than 8/s cycles.
* A pinned loop must leave its band within 250 us and then lock again.
* A sweep of the ring speed across a band edge must lock at every step as a cold start does.
* A slipping loop must set lol within 3 us and never hold lock for 3 us.
* A relock must keep the output within 25% of the target, against the 2.1 times of a relock through BIAS in band 4.

The reset test runs in Icarus alone and checks every output for x or z at the assertion of rst_n, after four clock edges in reset and four edges after its release.

The cold starts run on four parameter sets of the model, fitted from the schematic with estimated wire loads at tt and 27 C, ss and 125 C, ff and -40 C, and ff and 125 C. The last is where the loop runs out of tuning first (8.9). The other cases use the set named in the table. The results below come from the logic bench run by ``signoff sim`` at tt on commit 9d5a4ad. Every case passed, the reset test found no unknown output, and the bench took 69 s of CPU.

.. list-table::
   :header-rows: 1
   :widths: 24 8 68

   * - Case
     - Set
     - Result
   * - cold_start_n8 to n12
     - tt
     - lock after 10.46 to 10.70 us in bands 0, 1, 2, 3 and 4, each the search rule's band for the counts taken, vctrl 0.557 to 0.638 V
   * - cold_start_n8 to n12
     - ss
     - lock after 10.46 to 11.74 us in bands 3, 4, 5, 5 and 6, vctrl 0.493 to 0.666 V
   * - cold_start_n8 to n12
     - ff
     - lock after 10.52 to 10.86 us in bands 0, 0, 0, 1 and 2, vctrl 0.482 to 0.618 V
   * - cold_start_n8 to n12
     - ff, 125 C
     - lock after 10.44 to 10.58 us in bands 0, 1, 2, 3 and 4, vctrl 0.492 to 0.680 V
   * - band_edge_sweep
     - ss
     - cold starts at N = 12 with the ring at 0.90 to 1.10 of the fit in 1% steps, across bands 5, 6 and 7, all lock and hold, the slowest after 11.48 us
   * - cannot_lock_slow, cannot_lock_fast
     - tt
     - tuning scaled so that band 7 at VDD reaches 80% of 600 MHz, or band 0 at 0 V 120%, gives FAIL with cal_fail after 25.2 and 25.9 us and a retry from BIAS, with lock never set
   * - rail_short_1p0, 2p5, 5p0
     - tt
     - band 7 at VDD 1%, 2.5% and 5% short of the target never sets lock in 80 us, and sets lol or cal_fail
   * - acquire_band_move
     - tt
     - ring 20% fast through BIAS and search (the least speed-up in 5% steps that misleads the search), so band 2 is chosen and moved to 3 in ACQUIRE, with lock 15.98 us later at 0.820 V
   * - pinned_0p1, pinned_0p5
     - tt
     - tuning drifted over 20 us until band 4 at VDD runs 0.1% or 0.5% short, and band 5 is taken 19.8 and 4.1 us later, with lock set for 734 and 10 of those cycles
   * - slip_1_per_us
     - tt
     - one fb edge swallowed every microsecond for 40 us sets lol 4 cycles after the first, lock is set for at most 3 cycles while they last, and the loop relocks in band 4 once they stop
   * - ndiv_in_STATE_relockR
     - tt
     - NDIV changed to N = 10 in each of OFF, BIAS, SEARCH, ACQUIRE, LOCKED and FAIL with auto_relock 1 and 0, and in LOST, restarts at BIAS and locks at N = 10 every time, with cal_fail kept after FAIL
   * - disturbed_search_retry
     - tt
     - with no fb edge from the first search until FAIL, the retry from BIAS locks 10.54 us later in the search rule's band
   * - register_reset_values, register_table_access, register_status_manual_band
     - tt
     - reset values, all 40 table entries written and read, unused columns, icp from the table, N = 13 flagged and served from the N = 12 column, manual band, lol cleared by a written one
   * - manual_band_lock
     - tt
     - manual band 4 written after reset locks 7.32 us later with no search
   * - relock_bounded
     - ff
     - three fb edges swallowed in lock at N = 8 give a relock in band 0 after 5.18 us, with the output from -1.3% to +20.3% of 400 MHz

The planted fault that reverses the pair window's compare was applied to a copy of the same design and the bench run by hand on the same parameter sets. 23 of the 49 cases failed (every cold start, the band-edge sweep, the band move and the retry), so the bench catches it. Each failed on a search that took the other band of the pair, except the cold start at ss and N = 9, which did not lock within 30 us. A test of the co-simulation also applies the patch to a copy and checks that a cold start then leaves the rule's band.

8.5 Swallowed fb edge never read as a slip
------------------------------------------

The first version counted fb against the reference from a sample taken on the rising edge of clk_ref and set lol on a drift of two counts. With one fb edge swallowed every microsecond, lol was never set and lock stayed high for all 40 us. The PFD wins the lost cycle back within a fraction of a microsecond, so the count drifts by one and returns, and a sample at the rising edge is ambiguous by one count in lock anyway. The count is now sampled on the falling edge, where it is exact in lock, and any cycle that does not add exactly one count is a slip. The pinned cases leave the band sooner as a result (0.1% short: 19 us after the drift ends).

8.6 Register write lost in the reset synchroniser
-------------------------------------------------

The testbench's first cold starts wrote NDIV one cycle after rst_n rose, while the synchroniser still held the registers in reset, so every case ran at N = 12. The testbench now waits three edges after the release before its first write.

8.7 Lock on a loop pinned 1% off (open)
---------------------------------------

A second development set, with an uneven bank (steps of 1.10 at the bottom to 1.23 at the top) and the tuning gain compressed above vmid, sent the search at ss and N = 12 to band 6, whose top lies 1.05% short of 600 MHz, because band 6 and band 7 counted 29 and 35 and a tie keeps the lower band. A span of 128 +-1 then accepted counts of 127, lock was set twice and dropped after about 40 cycles each time, and the relock rule moved the band to 7 only after the second slip. Lock was then made to need 128 cycles in a row of exactly one count, and later 256 (8.9). The same case now reaches band 7 by a move in ACQUIRE and locks once, after 13.5 us, and the band-edge sweep at ss locks at every step on that set too. At tt and N = 11 on that set the search chose band 4 on a tie in the same way, and band 4 tops out 0.3% above 550 MHz. The loop locked at 1.197 V, where the pump's up current is nearly gone, and dropped lock once before it held. This is the only case of that set that still fails, and it is listed in the pending list.

8.8 Logic size (open)
---------------------

Yosys's generic synthesis gives 291 flip-flops, 120 of them in the pump-current table, against about 130 in the area budget. The pair window of the search (8.1) needs 13 fewer than the two stored counts it replaced, which gave 304. Mapped by ABC onto the kit's standard cells at the typical corner (1.2 V, 25 C) the block holds 1648 cells and 28,000 um2 of cell area, of which the flip-flops are 14,300 um2, against 12,000 um2 routed in the budget. The same mapping script gives 29,200 um2 for the RTL before the pair window, for which 29,300 um2 were recorded earlier. The flow will give the routed area.

8.9 Cold start pinned at the rail at ff and 125 C
-------------------------------------------------

In the first whole sign-off run the model bench's cold start at ff and 125 C and N = 12 first set lock 18.84 us after en, against the 15 us of cold_lock, in band 3 with vctrl at 1.259 V on a 1.26 V supply, where band 3 runs 597 MHz, 0.5% short of the target. A run of the same fit traced state by state (development run of the cosim runner, not committed) showed the sequence. The search measured bands 4, 2 and 3, then band 4 again, and kept band 3 although band 4 at vmid (648 MHz, a count near 34.6) lay nearer 32 than band 3 (548 MHz, near 29.2) in the fit. ACQUIRE began in band 3, moved to band 2 at cycle 557 with vctrl already at the rail, back to band 3 at cycle 813, set lock at cycle 941 on the pinned loop and lost it five cycles later, and reached band 4 only at cycle 1152. Three faults show here: the fourth compare keeping the farther band, a band move in ACQUIRE away from the target while the loop is pinned, and lock set on a loop 0.5% short, which still adds exactly one count a cycle for over 128 cycles. A first try that broke count ties toward the upper band did not change this run and was taken back.

A fit at the same corner and temperature, generated on the present circuits as the logic bench's parameter set at ff and 125 C, gives the same vmid frequencies, and a trace of the earlier RTL on it (development run, not committed) gave the cause of each fault. Band 4 counted 35 and band 3 counted 30 against 34.6 and 29.2 exactly, so each count read high and the two lay equally far from 32, and the tie kept band 3. The move to band 2 came from two spans four windows apart that each lay within one of 128. Neither was off, but their signs (none) matched, and the rule read that as a span not low and moved the band down. The pinned loop then slipped one count about every 200 cycles, and 128 clean cycles set lock.

All three are mended (8.1). The last compare of the search is one pair window over bands 3 and 4, which counts 66.6 exactly there and read 67, so band 4 is taken. ACQUIRE moves the band only on a span that is off, lock needs 256 clean cycles, and a second slip after 64 clean cycles in the same band and direction moves the band. The model bench at ff (``signoff sim`` on commit 9d5a4ad, both temperatures) then locked at N = 8 to 12 after 10.44 to 10.58 us at 125 C in bands 0 to 4, and after 10.52 to 10.86 us at -40 C, so its lock_us is 10.58 and 10.86 us. Every cold start of the logic bench, which now includes the set at ff and 125 C, locked within 10.44 to 11.74 us (8.4). With the pair window's compare reversed, which keeps band 3 at ff and 125 C and N = 12, the slip record still moved the loop to band 4, but lock came only after 20.02 us.

The model bench was not run again at tt, ss, sf and fs. The longer lock adds about 2.6 us to the 8.04 to 9.16 us that those eight runs gave in the first sign-off run, so cold_lock stays on the pending list until they are made.

8.10 Band move in ACQUIRE on the starved ring
---------------------------------------------

On the parameter sets generated again on the starved ring, the logic bench failed acquire_band_move with "no ring speed-up up to 2 leads the search to a band that falls short". The case sped the ring up through BIAS and the search, so the search picked a band too low, and then returned the ring to its fit, which relied on a band whose rail at VDD is short of 600 MHz. Every band now reaches 600 MHz within the window (band 0 runs 785 MHz at VDD in the tt set), so no speed-up could build the case. The RTL was left unchanged.

The ring now runs fast by one factor through BIAS and the search and slow by another from the start of ACQUIRE, as a supply or temperature step would. The pair is found by a search over the tt set: the fast factor rises in 5% steps up to 2, and for each the slow factor falls in 1% steps down to 0.5. The first pair is kept at which the band the search picks runs short of the target at its rail at the slow factor, while a band one or two steps above reaches the target between 0 V and VDD. The band is taken as every band that the search rule gives within 3% of the fast factor, because a count can read one off the rule's own and the pair window can then tip either way. When no pair exists the case fails, as it did before. The time limits and the checks (search_check, hold_check, chosen < band <= chosen + 2) are unchanged.

The search found a fast factor of 1.05 and a slow factor of 0.68. At 1.05 the exact pair window over bands 1 and 2 is 67.53 against the limit of 67, so the search may take band 1 or 2. Their rails at 0.68 are listed below with those of the bands above.

==========  ===============
Band        Rail at 0.68
==========  ===============
1           561.1 MHz
2           593.7 MHz
3           628.8 MHz
4           679.8 MHz
==========  ===============

In the logic bench on commit c5f0edf (``signoff sim signoff/orplex.toml logic``, model on the tt parameter set, not transistors) the pair window read 68, so the search took band 1. The case passed with "ring 5% fast in the search and 32% slow after it, band 1 moved to 3, lock 17.64 us after ACQUIRE began, vctrl 1.082 V", and all 49 cases passed. The pytest suite passed (331 tests). Only the tt set is used by the case, and no other corner was run for it.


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
     - the fast band sweep (V2I, ring, four buffers into 0.5 pF and the divider), every band at VDD/2, then the picked bands at 9/16, 5/8, 3/4 and 1 of VDD and at 7/16, 3/8, 1/4 and 0 of VDD, each level's windows and time step set from the level run before it (note 9.9)
     - ph0 frequency; bands are those the search picks for N = 8 to 12 from the frequencies at VDD/2
   * - Pump currents
     - V2I and pump, up or down steered to vctrl, vctrl forced, DC sweep from VDD to 0 in 24 steps, each code
     - current into vctrl
   * - Hold path
     - the same deck with hold asserted, DC sweep in VDD/240 steps
     - zero crossing gives vmid, slope within 20 mV gives the resistance
   * - R, C1, C2
     - orplex_lf alone, AC 1 kHz to 1 GHz
     - least squares on the admittance, Y (1 + s R C1) = s (C1 + C2) + s^2 R C1 C2, which is linear in R C1, C1 + C2 and R C1 C2; the fit must match within 5% at every point
   * - PFD transfer
     - ref and fb through kit buffers, PFD into the pump, 21 offsets from -300 to +300 ps (every 10 ps within 50 ps, then 75, 100, 200 and 300 ps each side) in one 2.5 ns-a-cycle run
     - offset between the rising edges at the PFD inputs against the up minus down on-time; the both-on time at zero offset is the reset pulse
   * - V2I pole
     - the oscillator bench's pole deck (V2I into the ring held on its cycle), AC at 3/8, 1/2 and 5/8 of VDD
     - the lowest -3 dB frequency of the PMOS and NMOS starving paths over the three levels, because the search leaves the lock within VDD/8 of vmid
   * - Divider delay
     - kit buffer, ph0 buffer into 0.5 pF and the divider at N = 12, 600 MHz, 29 clock cycles
     - ph0 rise to the fb rise that it clocks
   * - Bias start
     - V2I and ring, band 4, vctrl at vmid, en rising at 2 ns, 700 ns (doubled while the end is not settled), 20 steps a cycle of 1.25 times band 4's frequency at vmid from the band sweep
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

9.9 Model bench cost
--------------------

The model bench should take under 2 minutes of simulator CPU a corner run, because the planted fault on the filter resistor reruns it at all ten corner runs. Nothing it measures has been dropped to save time. A first cut (commit 0711630) took the tuning sweeps from 52047 to 29334 accepted time points at tt and -40 C and the run from 424 to 299 s, with these rules.

1. Each level's windows come from the frequencies measured at the level run before it. The levels above vmid are run upward from vmid and hold 3.2 periods of the level below. The levels below are run downward, and a band may fall there to a set share of its frequency at the level above (DROP in ``orplex/fit.py``). A band that still shows fewer than three edges is measured again in twice the windows. The vmid run's windows hold 3.2 periods of 250 MHz rising by the bank's step, because band 0 ran 308 MHz or more at vmid in every fit.
2. The runs at 3/8 of VDD and above settle 20 ns before the first window. At 0 and VDD/4 the ring was still 0.06 to 0.24% off at 20 ns, so those levels keep 40 ns.
3. Below vmid the time step is 50 a cycle of the fastest band at the level above.

The second cut makes five more changes.

1. The bias start-up run takes 20 steps a cycle of 1.25 times band 4's frequency at vmid, in place of 50. The run was bound by its step (22890 points in 700 ns), and the settling time is taken against the run's own settled frequency. In a development run of the bias deck, 15 steps a cycle moved it by 1.8% at -40 C. The run stays 700 ns long, because at ss and -40 C a 600 ns run ends still settling (0.21% between its last two tenths) and would be repeated at twice the length.
2. Below vmid a band's share is also bounded from below by 0.7 of the V2I's sum current at the level over its sum current at the level above, and the higher bound sizes the windows. The sum current is read as the drop across the sum branch's degeneration resistor, from one DC sweep of the held oscillator in VDD/16 steps. At ss and -40 C the picked bands fell from VDD/4 to 0 by 0.87 to 0.89 against 0.92 for the current, and at the knee from 3/8 to 1/4 of VDD by 0.36 to 0.37 against 0.43. At ss and 125 C the frequency kept more than the current's ratio at every level below vmid. DROP at 7/16 and 3/8 of VDD is now 0.7 in place of 0.6, since the fits gave 0.79 or more there.
3. The divider-delay run lasts 29 clock cycles in place of 40. The delay is read at the fb edge near 46 ns in place of the one near 66 ns, and the two differed by 0.07 ps or less at ss.
4. Every DC sweep of the pump deck runs down from VDD in place of up from 0 V, and is read back in rising order on its grid. Each sweep begins with an operating point, which solves faster at VDD. At ss and -40 C the deck took 5 s in place of 11 s, and every current agreed within 2 pA.
5. The PFD offsets of 150 ps each side are left out, which leaves 21. Every point within 100 ps is kept, so the gain does not change. Each cycle's on-time depends slightly on the offset of the cycle before, which moved the points at -100 and +200 ps, now preceded by other offsets, by 1.8 and 7.4 ps at ss and -40 C and by 0.9 and 2.7 ps at 125 C. The other points, the filter, the V2I pole and the divider delay were unchanged.

The model bench was run at ss before and after the second cut (``signoff sim signoff/orplex.toml model --corner ss -j 2``, model on block fits from the schematic with estimated wire loads), with both temperatures at once on a shared machine. The before run is on commit 2e7a2eb and the after run on commit 99bcc3c. Their figures are listed below. CPU is the simulator CPU that the bench prints, and the bias run's time is taken from the files of its run folder.

========  ======  ======  ==========  ======  =========  =========  ======  ========  ========
Temp      Run     CPU     Tuning      Bias    bw_min     bw_max     pm_min  Window    lock_us
                          points      run
========  ======  ======  ==========  ======  =========  =========  ======  ========  ========
-40 C     before  264 s   27902       46 s    2.106 MHz  2.936 MHz  48.37   252.4 mV  10.64 us
-40 C     after   221 s   25202       20 s    2.106 MHz  2.935 MHz  48.39   252.4 mV  10.64 us
125 C     before  242 s   27845       38 s    1.054 MHz  1.835 MHz  56.76   189.0 mV  10.58 us
125 C     after   210 s   25321       18 s    1.054 MHz  1.835 MHz  56.76   189.0 mV  10.60 us
========  ======  ======  ==========  ======  =========  =========  ======  ========  ========

bw_max moved by -0.03%, pm_min by +0.04% and lock_us at 125 C by +0.19%. The other figures did not move. The bias start-up time moved from 419.2 to 417.9 ns at -40 C and from 394.8 to 392.8 ns at 125 C.

Some levers saved nothing or changed a figure, and were left out. A 66.7 ps maximum step in the vmid run in place of 33 ps took 27.5 s against about 29 s, because the edges set the step. A PFD run at a 25 ps maximum step misplaced the offsets by up to 20 ps, since the input edges were no longer resolved, and a 2.0 ns PFD cycle raised the gain by 0.55%. A hold sweep over 0.4 to 0.6 of VDD saved no CPU, and nodesets from a first solution made the pump deck take 181 s.

The bench still takes 210 to 221 s a corner run against the 120 s planned. A whole sign-off run with it took 120 CPU minutes before the filter fault's rerun of this bench joined it (README, CI time). At ss and -40 C the tuning sweeps take 155 to 163 s, the PFD transfer 20 s, the bias start-up 20 s, the divider delay 6 s, the cold starts 6 s and the pump currents 5 s. The sweeps hold nine runs, and each needs 20 to 40 ns of settling from its operating point, 5 ns after each band switch and three periods a band. Levels joined in one run by a step in vctrl would have to settle through the V2I's pole near 20 MHz, which is expected to take longer than that. After the second cut the bench was run at tt, ff, sf and fs as well (``signoff sim signoff/orplex.toml model`` at each corner on commit 918ab54, eight runs at once). Every run finished, its crossovers, margins and windows within 0.2% of the runs before the cut and lock_us within 0.6%, and the runs took 216 to 264 s of simulator CPU with the machine fully loaded.

A third cut (note 9.14) ran the tuning sweeps without the divider, which took the bench at ss from 222 and 213 s in the sign-off run on commit fd54409 to 157 and 145 s, and at tt from 241 and 229 s to 178 and 166 s (development runs, both temperatures at once). That is still above the 120 s planned, so after three recorded cuts the item stays on the pending list with this figure. What remains at ss and -40 C is about 100 s of tuning sweeps, a bias start-up run of 20 to 33 s whose length is set by the slowest corner, the PFD transfer (22 s) and the divider delay and pump runs (12 s). Each of these is already at the 50-steps-a-cycle step or at the window its figure needs, and fewer tuning levels near vmid would change Kvco at lock, which sets bw_high and bw_low with about 2% of margin at ss.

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

With the third table run of note 9.11, phase_margin is met at all ten runs without the fault, so the fault now has a passing item to turn. It is a [[fault]] entry of the sign-off configuration, which reruns the model bench on a patched copy at all ten runs. In the sign-off run of commit b9b4beb (README) the patched copy's least margin was 34.04 to 50.27 deg over the ten runs, under 45 deg at eight of them, so the fault was caught. That rerun took 37.6 minutes of simulator CPU. On a patched copy the model bench at tt (``signoff sim signoff/orplex.toml model --corner tt``, model on schematic fits) printed pm_min_deg 43.08 at -40 C and 37.77 at 125 C, against 54.48 and 55.46 without it, and bw_min_mhz fell to 1.027 and 0.771. The model on the generator's fits with R at 0.54 of its value gives a least margin of 33.8 to 49.6 deg over the ten runs, below 45 deg at nine of them.

9.11 Loop bandwidth and phase margin over temperature
-----------------------------------------------------

The crossover of a (band, N) pair with one pump code moved about fourfold between -40 and 125 C, because the oscillator's gain near vmid does (band 4 at tt: 733 MHz/V at -40 C against 185 MHz/V at 125 C, note 2.8), while Icp R was held by a voltage. The specification's 1 to 3 MHz is a span of three, and the margin falls where the crossover is high, since the half-period sampling delay, the V2I's pole and the filter's pole all add lag there. Three attempts were made, each listed with the figure it reached over the search's picks at the ten corner runs (model on the generator's schematic fits).

1. The table generated from the ten corner fits with the measured PFD gain (1.74 to 2.02) and the raised V2I pole (note 9.8). Crossovers 0.48 to 4.36 MHz and least margin 24.4 deg, also in the sign-off run of that design.
2. The pump's unit current taken from the V2I's sum current (note 6.12), so that it rises by 1.13 to 1.35 from -40 to 125 C, with the three-stage fb driver and the pair-window search in the same fits (``python3 -m orplex.pump_table --neighbours 0 --workers 6``, 3166 s of ngspice CPU). Crossovers 0.83 to 3.38 MHz and least margin 31.0 deg. The generator still judged each pair at every run where it locks inside the window, and over those runs its codes spanned 0.77 to 3.83 MHz.
3. One C2 plate and half the pump unit (note 6.13), and the generator judging each pair at the runs where the search picks it, because the loop locks in that pair there (a pair that no run picks is still judged wherever it locks inside the window). The fits were made again (the same command, 3002 s of ngspice CPU, 581 s of wall time), and the model over the picks gave crossovers 1.054 to 2.936 MHz, least margin 48.37 deg and at least 161 mV inside the window. The figures of each run are listed in note 9.13.

The third attempt meets bw_low, bw_high and phase_margin at all ten runs, with little margin on bw_high (ss and -40 C) and bw_low (ss and 125 C). The gain's spread with temperature is still there and sets those two ends. A control gain that tracks the ring's current, or a pump code trimmed by the logic from a measured gain, would widen the margin and belongs to the ring's corner work. The generated file lists every entry that misses the 1.3 to 2.3 MHz target at the runs that judge it.

9.12 Fit record
---------------

The fit record may hold no bias start-up time, because the loop bench starts its model in lock and needs none. The loop bench therefore skips the bias run (about a minute of CPU a corner), and a loop model asked to raise en without that time stops with an error. The generated parameter sets carry a "generated" line naming the command that wrote them, which the record's reader passes over.

9.13 Table run with one C2 plate and the smaller unit
-----------------------------------------------------

The committed table and parameter sets come from the generator's run of the third attempt in note 9.11 (``python3 -m orplex.pump_table --neighbours 0 --workers 6``, schematic with estimated wire loads). Its fits and the model's figures over the search's picks with the generated codes are listed below. Unit is code 0's current at vmid, and the codes are those of the picks for N = 8 to 12.

========  ========  ======  =====  =====  ======  =========  =============  ======  ======
Corner    Temp      R kOhm  C1 pF  C2 pF  Unit    Codes      Crossover MHz  PM deg  Window
                                          uA      N=8..12                           mV
========  ========  ======  =====  =====  ======  =========  =============  ======  ======
tt        -40 C     11.85   30.3   1.013  2.48    2,3,3,3,2  1.54 to 2.40   54.5    256
tt        125 C     12.20   30.3   1.014  3.02    6,4,4,7,5  1.07 to 2.17   55.5    165
ss        -40 C     13.02   32.8   1.113  1.62    3,4,3,5,5  2.11 to 2.94   48.4    252
ss        125 C     13.40   32.8   1.114  2.20    5,6,5,5,7  1.05 to 1.83   56.8    189
ff        -40 C     10.68   27.6   0.913  3.55    2,1,1,1,2  1.46 to 2.15   55.8    167
ff        125 C     10.99   27.6   0.914  4.04    2,3,3,3,3  1.10 to 1.47   53.9    177
sf        -40 C     11.85   30.3   1.013  1.98    2,2,4,3,3  1.50 to 2.73   51.7    241
sf        125 C     12.20   30.3   1.014  2.61    3,4,3,7,5  1.16 to 1.61   56.9    193
fs        -40 C     11.85   30.3   1.013  2.37    2,3,3,3,3  1.80 to 2.14   55.9    252
fs        125 C     12.20   30.3   1.014  2.90    3,4,3,5,5  1.09 to 1.62   56.8    161
========  ========  ======  =====  =====  ======  =========  =============  ======  ======

The model bench measures its own fits in its own run, and at ss and tt it printed the same crossovers, margins and windows (``signoff sim signoff/orplex.toml model --corner ss`` and ``--corner tt``).


9.14 Oscillator sweeps without the divider
------------------------------------------

The oscillator's frequency runs (the tuning sweeps of the model, vco and loop benches, and the single points of the div and pump benches) ran the whole orplex_osc, whose divider holds 126 of its 288 transistors and toggles on every ph0 edge. In a frequency run the divider is only the ph0 buffer's load, and that load is its clock inverter. The inverter and its two wire estimates are now a subcircuit of their own (orplex_div_clock) inside the divider's netlist, and the frequency runs place it alone where the divider was, in the transient and in its operating point. The divider's count, its delay and its holding at low frequency stay with the div bench's count runs, the model's divider-delay run and the loop's transistor run, which keep the whole divider.

The decks of the sign-off run on commit fd54409 at tt and -40 C were run again with the inverter alone, four at a time. The nine sweep runs took 107 s of simulator CPU in place of 171 s, and the 44 frequencies moved by -0.04 to +0.07%. Consecutive periods within one run of either deck differ by up to 0.1%, so the move lies within the scatter of the measurement itself. The benches were then run on the change (``signoff sim signoff/orplex.toml BENCH --corner CORNER -j 2``, schematic with estimated wire loads), the model and vco benches on commit 6d91b8a and the div and pump benches on commit d4a852e, which moved their points over as well:

================  ==========  =========  =====================================================================
Run               CPU before  CPU after  Figures after (before)
================  ==========  =========  =====================================================================
model, tt, -40 C  241 s       178 s      bw 1.540 (1.544) to 2.400 (2.401) MHz, PM 54.49 (54.48) deg
model, tt, 125 C  229 s       166 s      bw 1.080 (1.074) to 2.173 (2.177) MHz, PM 55.46 (55.44) deg
model, ss, -40 C  222 s       157 s      bw 2.107 (2.106) to 2.938 (2.935) MHz, PM 48.36 (48.39) deg
model, ss, 125 C  213 s       145 s      bw 1.065 (1.054) to 1.831 (1.835) MHz, PM 56.79 (56.76) deg
vco, tt, -40 C    85 s        47 s       range 119.49 (119.48) to 1244.5 (1244.74) MHz, overlap 82.16 (82.15)%
vco, tt, 125 C    82 s        44 s       range 252.72 (252.72) to 945.22 (945.18) MHz, overlap 50.37 (50.39)%
div, tt, -40 C    119 s       114 s      headroom 24.92 (24.92)%
div, tt, 125 C    93 s        89 s       headroom 27.45 (27.46)%
pump, tt, -40 C   101 s       86 s       spur -77.38 (-77.35) dBc
pump, tt, 125 C   92 s        77 s       spur -65.99 (-65.99) dBc
================  ==========  =========  =====================================================================

The before column is the sign-off run on commit fd54409, with eight benches sharing the machine. The after runs shared it with at most three other benches. The loop bench at tt on commit 6d91b8a took 117 s in its first step (band search, tuning curve and block fits) in place of 177 s, and printed phase_err_ps 9.42 (9.39), power_mw 4.140 (4.140) and model_err_pct 15.48 (16.09), with no count or sign error in 25 cycles. bw_min at ss and 125 C moved by 1%, because its pair (N = 11, band 5) locks at 0.666 V on the segment from 0.641 to 0.712 V, whose slope rose 1.5% as its upper point moved by 0.2 MHz. The windows moved by 0.4 mV or less and lock_us by 0.02 us or less.

In the whole sign-off run on commit 3145a38 (README, CI time) the model bench took 154 to 183 s a run, the vco bench 41 to 54 s and the whole run 21 min 19 s and 126 CPU minutes, against 27 min 56 s and 160 CPU minutes on commit fd54409. Every row with a bench was met, and the figures moved as in the development runs above. The settling run at ff moved from 8.83 to 11.66 ps. The three earlier runs all gave 8.83 ps, and the log of the one on commit ec81e91 shows that run stopped on "timestep too small" and repeated at half its step (note 7.14), while this time it ran through at its own step.


9.15 Specification's filter restored
------------------------------------

The loop filter is again R = 12 kOhm of rppd, C1 = 31 pF and C2 = 2 pF of cap_cmim, with C2 drawn as two plates of 1.0 pF. The two plates are those of the first filter, whose AC fit gave 2.02 pF at tt, so the value is already measured. The one-plate C2 (1.0 pF, pole-to-zero ratio 31, centred near 2.5 MHz) is withdrawn. It bought phase margin for a crossover that spread 1.07 to 2.94 MHz with the near-threshold V2I, a spread that the ratio-set loop gain of the architecture removes, and it is not the specification's filter. The filter now fits R 11.82 kOhm, C1 30.25 pF and C2 2.015 pF at tt and -40 C (model bench, run on commit 1e232c2), a ratio of 16.0 between pole and zero.

The planted fault on the zero resistor applies unchanged to the new deck (``git apply --check`` on a copy of the tree), because the resistor's line and its context did not move. Its first lines still describe a deliberate test bug.

9.16 V2I response in place of one pole
--------------------------------------

The fit kept one V2I pole, the lowest -3 dB frequency of the two starving paths at 3/8, 1/2 and 5/8 of VDD, and the model used it as a single-pole lag. The V2I is at least second order (local loop and mirrors), and a -3 dB point does not give the phase near the crossover. At tt and 27 C the old V2I's paths fall 3 dB at 19.1 (PMOS) and 21.3 MHz (NMOS) at VDD/4, while the lag the ring sees at 2.2 MHz is 8.2 deg, against 6.3 deg for a single pole at the response's own -3 dB point (development run of the pole deck at tt and 27 C, schematic with estimated wire loads).

The fit now keeps the response itself. One AC run of the pole deck (the V2I into the ring held on its cycle) steps vctrl through 1/4, 3/8, 1/2, 5/8 and 3/4 of VDD with ``alter``, each level with its own operating point, from 1 kHz to 3 GHz. The five levels cover the control window, where every pair that the search picks must lock. The ring's response is the mean of the PMOS and NMOS paths, each relative to its own value at 1 kHz, because a stage's period is a rise time set by the PMOS current plus a fall time set by the NMOS current, so a small change of frequency follows the mean of the two relative changes. Its gain and unwrapped lag are stored at 16 frequencies from 0.3 to 10 MHz. The run costs about 1 s of CPU.

The s-domain loop takes the gain and lag at the crossover and at the lock vctrl of each (band, N), interpolated linearly in vctrl and in frequency and held at the outer levels. Below 0.3 MHz and above 10 MHz the lag is taken proportional to frequency, which is a pole's behaviour below it and more than any lag above it. The edge-by-edge loop keeps one pole, the one whose lag matches the measured lag at 1, 1.5, 2, 2.5 and 3 MHz in least squares on tan(lag), at the lock vctrl of its band and N (at vmid where that pair does not lock). No pole frequency is assumed anywhere, so a V2I whose slowest pole lies at 40 MHz or more is carried as measured.

The fit record gains four entries (v2i_levels, v2i_frequency, v2i_gain and v2i_lag) and keeps v2i_pole, which now holds the least of the matched poles over the levels. A record without the response (the committed parameter sets of the logic bench) still loads, and the model then uses its v2i_pole as before. The committed sets were not regenerated.

The model bench at tt on commit 1e232c2 gave the V2I lags below (model on schematic block fits).

========  =======  ==========  ==========  ==========  ==========
Temp      vctrl    Lag 1 MHz   Lag 2 MHz   Lag 3 MHz   Matched
                                                       pole
========  =======  ==========  ==========  ==========  ==========
-40 C     0.300 V  4.04 deg    8.05 deg    12.04 deg   14.1 MHz
-40 C     0.600 V  2.34 deg    4.67 deg    7.00 deg    24.4 MHz
-40 C     0.900 V  1.45 deg    2.89 deg    4.33 deg    39.7 MHz
125 C     0.300 V  3.88 deg    7.74 deg    11.58 deg   14.7 MHz
125 C     0.600 V  2.56 deg    5.10 deg    7.65 deg    22.4 MHz
125 C     0.900 V  1.73 deg    3.44 deg    5.16 deg    33.2 MHz
========  =======  ==========  ==========  ==========  ==========

At the lock points of that run (0.50 to 0.74 V) the matched poles lie at 19.2 to 27.8 MHz.

9.17 Rule of the table generator
--------------------------------

The generator kept a code that met the 1.3 to 2.3 MHz goal and 45 deg wherever one existed, else the least violation. A spread of 1.77 in a, g and L fills that goal, and a code step is 25%, so no code could meet it at both ends of one entry's runs. For each (band, N) the generator now keeps the code with the largest worst-case limit margin over the runs that judge the pair (those where the search picks it, or every run where it locks inside the window if none picks it). The limit margin of one run is the least of ln(crossover / 1 MHz), ln(3 MHz / crossover) and (phase margin - 45 deg) / 20 deg. The 20 deg weighs a factor e of crossover, because from 2 to 2.4 MHz on the specification's filter, with the sampling delay, the phase margin falls 15 to 20 deg for a factor e. A tie goes to the code nearest the default code 4. The table's notes give, for every judged pair, the kept code, its crossover range against the 1.3 to 2.3 MHz goal, its least phase margin and its limit margin. The committed table was not regenerated, because the fits must first be made on the reworked V2I and ring. As a development evaluation the rule was applied to the four fits of the model bench runs at tt and ss (both temperatures, commit 4b16d84, table not written). Over those four runs the judged pairs reached limit margins of -0.135 to +0.392, and the least was band 5 at N = 11, judged at two picked runs, with code 4 at 0.87 to 2.30 MHz and 43.6 deg, where the spread between the runs leaves no code inside the limits.

9.18 Tail of the model's step response
--------------------------------------

On the 500 ps step at tt the loop bench compares the edge-by-edge model with the transistor run. With the specification's filter and the single-pole model (``signoff sim signoff/orplex.toml loop --corner tt`` on commit 58c0468, schematic with estimated wire loads) the first eight cycles agree within 12.4 ps, then the transistors reach -81.5 ps at cycle 14 while the model reaches -126.3 ps at cycle 18, and model_err_pct is 15.64.

The candidates were tried on that run's own fit and transistor waveforms by replaying the model's step (the bench's own model step, fed from its run folder). Each replay is listed with the model_err_pct it gives. The replay as fitted gives 15.75 against the bench's 15.64, because it reads the trimmed frequency from the bench's log to 1 kHz.

==========================================================  =============
Replay                                                      model_err_pct
==========================================================  =============
model as fitted                                             15.75
no V2I lag                                                  15.12
no both-on reset pulse (the pump's mismatch near lock)      15.73
PFD gain of 1 near zero in place of the measured 1.81       28.08
the pump's measured charge in place of the logic on-time    8.73
the same, and no V2I lag                                    7.39
==========================================================  =============

The V2I's lag and the pump's mismatch during the reset pulse move the figure by under 0.7 points. The missing term is the pump's charge near zero offset. The transistor run records the net charge that reaches the filter in each reference cycle. Within 60 ps of zero it rises 0.0235 to 0.0265 fC a ps of phase error, which is 2.5 to 2.8 times the pump's 9.33 uA (code 3 at 0.554 V) against the 1.81 that the logic on-times give. The PFD run of the fit (2.5 ns a cycle, code 4 at VDD/2, 13.43 uA, tt and 27 C) was repeated by hand with the current into the forced vctrl integrated over each cycle. The charge steps across zero: -1.24, -0.86 and +0.75 fC at -5, 0 and +5 ps of offset, and -1.98 and +1.97 fC at -50 and +50 ps. So the pump's switching delivers about 0.8 to 1 fC of charge whose sign is that of the leading input, which the PFD's on-times do not show.

The fit now integrates that current in the same PFD run and records the charge of each cycle with the code's current at VDD/2. The edge-by-edge loop sizes each cycle's net pulse so that the pump delivers the measured charge, scaled to the loop's own code and vctrl through the measured currents. That scaling takes the switching charge as proportional to the pump current, which no run has checked. The s-domain crossover and margin still use the slope of the logic on-times. The charge's slope within 50 ps of zero is higher, and the model bench now prints both (note 9.19). A crossover taken from the charge would rise by about that ratio, which would put the upper crossovers of the committed table over 3 MHz. Because the step is a jump rather than a slope, a small-signal crossover is not well defined there, and this is left as an open item for the table's next run.

A PFD run at 20 ns and at 19.9 ns a cycle stopped on "timestep too small" at the forced vctrl source near 101 ns, so the charge is taken from the 2.5 ns run of the fit. The least-squares slope of its charge within 50 ps of zero, which includes the step, stands for a PFD gain of 3.51 at -40 C and 3.68 at 125 C (model bench at tt, note 9.19), against 2.5 to 2.8 from the transistor loop's cycles within 60 to 100 ps of zero at 27 C. The edge-by-edge loop uses the charge point by point, not that slope.

9.19 Model and loop benches
---------------------------

The model bench was run at tt with the specification's filter (``signoff sim signoff/orplex.toml model --corner tt -j 1``, model on schematic block fits with estimated wire loads, today's V2I and ring), first with the V2I response (commit 1e232c2) and then with the pump's charge as well (commit 95a1552), and at ss on commit 4b16d84, whose code is that of 95a1552. The s-domain figures of the two runs agree, because the charge enters the edge-by-edge loop only. The figures are listed below with the one-plate filter's run of note 9.14 (commit 6d91b8a) for comparison. CPU is the simulator CPU that the bench prints, with other workers' benches sharing the machine.

=======  ========  =======  =========  =========  =========  ========  ========  ======
Corner   Temp      Commit   bw_min     bw_max     pm_min     Window    lock_us   CPU
=======  ========  =======  =========  =========  =========  ========  ========  ======
tt       -40 C     6d91b8a  1.540 MHz  2.400 MHz  54.49 deg  256 mV    10.64     178 s
tt       -40 C     1e232c2  1.474 MHz  2.255 MHz  46.81 deg  255.8 mV  10.620    165 s
tt       -40 C     95a1552  1.474 MHz  2.255 MHz  46.81 deg  255.8 mV  10.620    230 s
tt       125 C     6d91b8a  1.080 MHz  2.173 MHz  55.46 deg  165 mV    11.10     166 s
tt       125 C     1e232c2  1.042 MHz  2.049 MHz  47.96 deg  164.5 mV  11.100    201 s
tt       125 C     95a1552  1.042 MHz  2.049 MHz  47.96 deg  164.5 mV  11.100    196 s
ss       -40 C     6d91b8a  2.107 MHz  2.938 MHz  48.36 deg  252 mV    10.64     157 s
ss       -40 C     4b16d84  1.971 MHz  2.684 MHz  39.09 deg  252.2 mV  10.640    209 s
ss       125 C     6d91b8a  1.065 MHz  1.831 MHz  56.79 deg  189 mV    10.60     145 s
ss       125 C     4b16d84  1.023 MHz  1.722 MHz  48.73 deg  189.4 mV  10.620    198 s
=======  ========  =======  =========  =========  =========  ========  ========  ======

At tt every row of the model bench is met with the committed table, and the least phase margin is 46.81 deg at N = 9 (band 1, code 3, 2.255 MHz). The same fits evaluated with C2 halved give 54.25 deg at -40 C and 55.10 deg at 125 C, so the second plate costs 7.4 and 7.1 deg, and the measured V2I response in place of the old single pole moved the least margin by -0.24 and -0.36 deg. With the measured response the margins at the picks are 1.6 to 3.4 deg above those that one pole at the least matched frequency (14.1 MHz at -40 C) would give, and the crossovers move by under 1%. At ss and -40 C phase_margin fails on today's V2I and ring, as expected. Three of the five picks fall under 45 deg, the least at 39.1 deg at N = 11 (band 5, code 5, 2.684 MHz), and 41.4 and 43.4 deg at N = 9 and 12. The table's codes there put the crossover at 1.97 to 2.68 MHz, where the specification's filter, the sampling delay and the V2I's lag (10.5 deg at 3 MHz and 0.43 V) leave too little. The reworked V2I and ring are expected to mend this, and the table must be generated again on them.

The model bench was also run at the two crossings of the bw rows on commit 4b16d84, fast and hot at low supply (``--corner ff --at vdd=1.14 --at temp=125``) and slow and cold at high supply (``--corner ss --at vdd=1.26 --at temp=-40``). Their figures are listed below.

=====================  =========  =========  =========  ========  ========  ======
Run                    bw_min     bw_max     pm_min     Window    lock_us   CPU
=====================  =========  =========  =========  ========  ========  ======
ff, 125 C, 1.14 V      0.922 MHz  2.156 MHz  47.28 deg  166.3 mV  10.680    277 s
ss, -40 C, 1.26 V      1.888 MHz  2.203 MHz  45.49 deg  288.0 mV  10.600    234 s
=====================  =========  =========  =========  ========  ========  ======

At ff, 125 C and 1.14 V bw_low fails at N = 9 (band 2, code 2, 0.922 MHz) and N = 12 (band 4, code 3, 0.963 MHz), against 0.949 MHz with the one-plate filter (design review, review after the logic and model, R7). The second plate adds C2 to the filter's capacitance at the crossover, which lowers the gain there, and the committed table's codes were chosen on the one-plate filter. At ss, -40 C and 1.26 V every row is met, with 0.49 deg of phase margin to spare at N = 12 (band 4, code 3, 2.203 MHz). Note that ss at its own 1.14 V fails phase_margin at -40 C (above), while the high-supply crossing does not.

The loop bench at tt (``signoff sim signoff/orplex.toml loop --corner tt -j 1``) was run before and after the pump's charge entered the model, on the same filter, so the transistor runs are the same and only the model differs.

==========  =============  ===========  ========  ===================  =============  ================
Commit      phase_err_ps   power_mw     Cycles    Deepest transistor   Deepest model  model_err_pct
==========  =============  ===========  ========  ===================  =============  ================
58c0468     5.07           4.139        25        -81.5 ps (cycle 14)  -126.3 ps      15.64
95a1552     5.07           4.139        25        -81.5 ps (cycle 14)  -111.5 ps      8.81
==========  =============  ===========  ========  ===================  =============  ================

Both runs had no count or sign error. The run on commit 95a1552 took 32 s for the band search, 112 s for the tuning curve and block fits, 180 s for the settling run and 493 s for the transistor run. After the change the model follows the transistors within 10.2 ps over the first ten cycles. The tail is still deeper (-111.5 against -81.5 ps). Replays on this run's fit and waveforms (as fitted 8.95) split what remains among small terms. The transistor pre-runs of the bench give 689 MHz/V at 0.554 V (601.185 MHz at 0.5559 V and 600.082 MHz at 0.5543 V), 1.9% above the 676 MHz/V chord of the fitted curve from 0.525 to 0.600 V, and a replay with the gain raised by that 1.9% gave 7.74. The fit's charge, scaled to code 3 at 0.554 V (9.45 uA), predicts the transistor loop's charge of each cycle within 0.95 to 1.06 over the first seven cycles (125 to 503 ps), while the cycles from -18 to -82 ps carry 0.96 to 1.12 times the prediction (the cycle at +14.6 ps, which straddles the step, 0.53). A replay with 10% more pump charge gave 6.22. A replay without the V2I's lag gave 7.40. None of these was changed, because the tuning curve's local slope and the charge at the loop's own 20 ns period are not measured by the fit, and the V2I's lag is measured.

The charge also bears on the crossover rows. With the charge's slope within 50 ps in place of the on-times' slope, the model at tt would give crossovers of 2.69 to 4.00 MHz and margins of 28.7 to 43.2 deg at -40 C, and 1.95 to 3.74 MHz and 30.2 to 50.0 deg at 125 C, with the committed table. That slope includes the step at zero, which a small-signal crossover cannot represent, but the transistor loop's own cycles within 60 to 100 ps of zero still show 1.4 to 1.6 times the on-times' gain. The loop gain near lock may therefore be well above what the bw and phase_margin rows are judged on, and the next table run should settle which gain the s-domain model carries. The table and the parameter sets were not generated in this work, the model bench was not run at ff, sf and fs at their own temperatures, and the loop bench was run at tt only.

9.20 Table and loop figures on the ratio-set loop gain
------------------------------------------------------

The table and the logic bench's parameter sets were generated again on the threshold-free V2I with its current limit, the starved ring and the specification's filter (``python3 -m orplex.pump_table --neighbours 0 --workers 6`` on the tree of commit 5d4b264, 2873 s of ngspice CPU, 550 s of wall time). It judged 25 pairs. Over the runs that judge each pair the kept codes give crossovers of 1.18 to 2.66 MHz and 48.4 deg of phase margin or more, so every pair meets the specification's limits with a limit margin of +0.12 or more. 15 of the 25 pairs stay inside the 1.3 to 2.3 MHz goal at every run that judges them. A code step is 25% and a pair's runs spread by up to 1.8 (band 0, N = 8, picked at all ten runs), so the goal cannot hold at both ends of the widest pairs.

The whole sign-off run on commit 0daa397 (``signoff run signoff/orplex.toml``, 32 min 12 s on 8 cores, 189 CPU minutes, schematic with estimated wire loads) gave, over the ten model runs, crossovers of 1.182 MHz (ss and 125 C) to 2.655 MHz (ff and -40 C) and phase margins of 48.85 deg (ff and -40 C) or more, against 1.065 to 2.938 MHz and 48.36 deg with the one-plate filter. The lock lies 87.1 mV or more inside the window (ff and 125 C) against 161.3 mV before, because the starved ring's bands overlap by 88% or more and a pick may lock further from vmid. Cold lock takes 11.44 to 11.92 us. The loop bench gave phase errors of 1.61, 2.97 and 3.01 ps (tt, ss, ff), scatter_ps of 0.33, 0.13 and 5.69 ps, no count or sign error in 25 cycles, model_err_pct of 2.49, 2.72 and 8.07%, and 4.911 mW at tt (4.290 at ss, 5.571 at ff). The power rose from 4.140 mW, mostly in the V2I (note 2.30). In the same run ref_spur failed at tt and 125 C (-23.57 dBc) and logic_bench failed one case, both mended after it (notes 6.16 and 8.10).

The model and loop benches were run once outside CI at the crossings of the bw rows on commit 0daa397 (``signoff sim signoff/orplex.toml model loop --corner ff --at vdd=1.14 --at temp=125`` and ``--corner ss --at vdd=1.26 --at temp=-40``, schematic with estimated wire loads). The figures are listed below.

=====================  =========  =========  =========  ========  ========  ==========================================
Run                    bw_min     bw_max     pm_min     Window    lock_us   Loop bench
=====================  =========  =========  =========  ========  ========  ==========================================
ff, 125 C, 1.14 V      1.573 MHz  1.921 MHz  51.35 deg  50.2 mV   11.82     failed in its tuning sweep (below)
ss, -40 C, 1.26 V      1.604 MHz  2.582 MHz  45.87 deg  180 mV    11.48     4.88 ps, 25 cycles, no errors, 6.84%
=====================  =========  =========  =========  ========  ========  ==========================================

At ff, 125 C and 1.14 V the model bench meets every row, with 0.2 mV to spare on the lock window, and bw_low, which failed there with the one-plate filter (0.949 MHz), is now 1.573 MHz. The loop bench stopped in its tuning sweep, because band 2 did not oscillate at vctrl = VDD: the ring held n0 between 1.03 and 1.09 V with ph0 high. The current limit of note 2.38 was set at 1.26 V and 1.14 V at the CI corners, and at this crossing it leaves the lines too far above their window-top currents. The failure is listed on the pending list (crossing_stall_ff_hot_low_supply) and is not mended. The transistor run was therefore not made there on the present design. The loop bench's repair of note 7.16 was shown at both crossings on the earlier design (note 7.19). At ss, -40 C and 1.26 V every row of both benches is met. The phase margin keeps only 0.87 deg (45.87 deg), and the loop bench's settling run gave 4.88 ps with a scatter_ps of 4.03 ps, its transistor run 25 cycles with no count or sign error and 5.201 mW, and the model agreed within 6.84% of the step (1036 s of ngspice CPU for the loop bench).

9.21 Bench steps side by side
-----------------------------

The whole sign-off run on commit 0daa397 took 32 min 12 s, and the CI run on commit b24d045 41 min 6 s and 238 CPU minutes. The filter fault's rerun of the model bench came last and alone (4 runs at a time, 16.5 min), the loop bench's three runs took 16 to 20 min each with their settling and transistor runs in series, and the div bench's low end took 173 s of its 233 s at tt and -40 C. Each bench now runs its independent steps on two threads (``bench.run_jobs``), each thread driving one ngspice process in its own folder, and the runs below were cut. No step measures less than before.

1. Model and loop fits. After the vmid sweep the level chain up from vmid, the chain down from it, the pump currents followed by the bias start, the PFD, the divider delay, the V2I response and the filter run side by side. The pump table's generator keeps one thread a fit, because it runs six fits at once.
2. Bias start. The run begins 1 us long in place of 700 ns. Every 125 C run failed the 700 ns tail check and was made again at 1.4 us. On the development decks of the CI run the 1 us window gave 562.1 ns at ss and 125 C (579.7 ns at 1.4 us), 537.6 ns at fs and 125 C (549.0 ns) and 442.1 ns at tt and -40 C (415.0 ns at 700 ns), because the settled frequency is the mean of each run's own last tenth.
3. Loop bench. The transistor run starts from the behavioural lock at once, beside the settling run, and trims its own frequency as before. The settling run's final vctrl and C1 must lie within 1 mV of that start, or the transistor run is made again from them, so it still starts from the settling run's state.
4. vco bench. The two row levels and the two slope levels run side by side after vmid.
5. div bench. The fastest point and the swept count run beside the slowest point and the low-end count. The low end's clock is a square wave with 50 ps edges in place of a sine, whose corners are breakpoints, and its step is 20 a cycle capped at 200 ps in place of 50 ps. The sine through the kit buffer stopped with "timestep too small" at 400 ps and 1 ns steps, and ran at 200 ps in 64 s at tt and -40 C. The square clock at 1 ns gave the same counts in every interval there as the sine at 50 ps, in 41 s in place of 173 s, but in the sign-off run on commit 8141446 its uncapped step (841 ps at sf and -40 C) stopped with "timestep too small" at the divider's clock, and at ss and 125 C the steps under 1e-15 s at its corners printed equal times, which the edge finder refused. Hence the 200 ps cap, and the divider deck prints 13 digits (commit a77173e). The square clock was kept at 200 ps because it is the one that has run at all ten runs and both crossings. The div bench then met its row at all ten runs, 25.15% (ff and -40 C) to 27.68%, in 87 to 117 s of CPU a run with other runs sharing the machine.
6. Pump bench. The window ends' brackets run beside the locked offset.

The benches were run at tt with ``signoff sim signoff/orplex.toml BENCH --corner tt`` on commit 0b0e332, with another worker's runs sharing the machine (schematic with estimated wire loads). Their figures are those of the CI run on commit b24d045, except where the table says otherwise.

=====  =======================  =========================  ===============================================
Bench  Wall, each run           CPU, each run              Figures
=====  =======================  =========================  ===============================================
model  136 and 121 s            209 and 186 s              the same; lock_us 11.76 and 11.72 us (bias start)
loop   about 500 s (tt)         765 s (tt)                 see below
vco    61 s                     92 and 83 s                the same
div    about 60 s               88 and 85 s                the same; N = 15 judged 3 intervals at -40 C, not 4
pump   80 s                     108 and 98 s               the same
=====  =======================  =========================  ===============================================

The loop bench at tt gave phase_err_ps 1.61, scatter_ps 0.33, 25 cycles with no count or sign error and 4.912 mW, as before. Its transistor run started at 0.6095 V, the settling run's end, and was trimmed once by +0.54 mV to 600.004 MHz, where the run of commit b24d045 stayed untrimmed at 599.743 MHz. Without the 428 ppm frequency error, which had added 8.6 ps of fb delay each reference cycle, the transistors reached +27.5 ps at cycle 10 in place of +104.4 ps and undershot to -82.6 ps in place of -45.1 ps, and model_err_pct is 5.84% in place of 2.49%. The square clock starts the N = 15 divider one interval later at tt and -40 C, and LOW_CYCLES still leaves the three judged intervals that the low end needs.

9.22 Benches at the crossings
-----------------------------

The loop, model, vco, div and pump benches were run at the two crossings of the bw rows on commit a77173e (``signoff sim signoff/orplex.toml loop model vco div pump --corner ff --at vdd=1.14 --at temp=125 -j 3`` and ``--corner ss --at vdd=1.26 --at temp=-40``, schematic with estimated wire loads, other runs sharing the machine). Every row of the five benches is met at both. The figures are listed below.

==================  ==================  ==================
Figure              ff, 125 C, 1.14 V   ss, -40 C, 1.26 V
==================  ==================  ==================
phase_err_ps        0.80                5.30
scatter_ps          0.24                6.60
cycles, errors      25, 0, 0            25, 0, 0
model_err_pct       0.59                2.33
power_mw            4.702               5.225
bw_min_mhz          1.575               1.597
bw_max_mhz          1.922               2.578
pm_min_deg          51.34               45.92
window_margin_mv    50.0                179.9
lock_us             11.80               11.46
f_lo_mhz            365.57              253.04
f_hi_mhz            1075.26             998.09
overlap_pct         87.93               95.00
a_lock, span_min    0.748, 1.732        0.955, 2.513
headroom_pct        25.84               26.99
spur_dbc            -61.33              -94.86
==================  ==================  ==================

The loop bench's tuning sweep, which stalled in band 2 at vctrl = VDD at ff, 125 C and 1.14 V on the first current limit (note 9.20), now passes, and the search picks band 2 for N = 12 there. Two figures keep little margin. At ff, 125 C and 1.14 V band 0 runs 365.5 MHz at VDD/4, so N = 8 locks at 0.335 V, 50.0 mV above the window's bottom, on the limit itself. The search already picks the lowest band, so only a slower band 0 at the window's bottom can move it, which is ring work, and it stands on the pending list (crossing_lock_window). At ss, -40 C and 1.26 V the least phase margin is 45.92 deg, at the top of the crossover range (2.578 MHz), and the settling run's phase error changes by up to 6.60 ps from cycle to cycle in a noiseless run, the limit cycle of note 7.18.

9.23 Printed time digits
------------------------
In the same CI run the loop bench at tt stopped on "time must increase strictly" after its hand-over had trimmed the oscillator to 600.047 MHz. The transistor run's wrdata file held two rows at 189.42919 ns, because ngspice took two steps under 1e-15 s apart and printed eight digits. The divider deck already set twelve digits for the same reason (note 9.21). Every project run now sets them in the .spiceinit that the ngspice runner writes, and the divider deck's own line is gone.

9.24 Cost of the vco, div, pump and margins benches
---------------------------------------------------

Each bench was run at tt with ``signoff sim signoff/orplex.toml BENCH --corner tt -j 1 --out build/BENCH-profile`` on commit 556463c (schematic with estimated wire loads, other workers' runs sharing the machine at a load of 6 to 8 on 8 cores). For the profile, ``rusage all`` was added before the end of every deck's control block and each ngspice process was timed by ``/usr/bin/time``, both through a wrapper kept outside the repository. Start is the process's CPU less ngspice's analysis time (process start, model load and netlist parsing). The table gives the sums over one corner run.

=======  =====  ====  =======  ======  ======  =========  ===============
Bench    Temp.  Runs  ngspice  Start   OP      Transient  Accepted points
=======  =====  ====  =======  ======  ======  =========  ===============
vco      -40 C  11    88.5 s   3.1 s   1.7 s   86.4 s     21193
vco      125 C  11    83.3 s   4.0 s   1.1 s   81.6 s     20720
div      -40 C  6     100.3 s  0.9 s   5.6 s   103.2 s    22377
div      125 C  6     89.9 s   3.1 s   9.8 s   77.0 s     17576
pump     -40 C  22    106.1 s  11.2 s  17.9 s  76.9 s     21499
pump     125 C  22    96.5 s   11.7 s  12.9 s  72.0 s     21116
margins  -40 C  2     36.2 s   0.8 s   35.4 s  0          3024 DC points
margins  125 C  2     26.3 s   0.7 s   25.5 s  0          3024 DC points
=======  =====  ====  =======  ======  ======  =========  ===============

The analysis times are ngspice's own and can exceed the process's CPU by a few percent under load. Python took 0.2 to 0.5 s a run in every bench. The steps of each bench at -40 C are listed below (runs, accepted points and ngspice CPU).

=======  ==================================  ====  ======  ======
Bench    Step                                Runs  Points  CPU
=======  ==================================  ====  ======  ======
vco      sum-current DC sweep                1     0       0.7 s
vco      vmid, held OP and band run          2     6261    25.7 s
vco      VDD/4 and 3VDD/4, OP and band runs  4     10818   43.7 s
vco      slope levels, OP and band runs      4     4114    18.5 s
div      fastest point, OP and run           2     2612    8.6 s
div      slowest point, OP and run           2     1689    7.3 s
div      swept count                         1     3514    23.7 s
div      low-end count                       1     14562   60.7 s
pump     oscillator points, OP and run       12    4987    26.6 s
pump     locked offset, pump runs            5     9284    39.6 s
pump     window ends, pump runs              4     7228    30.6 s
pump     currents per code                   1     0       9.2 s
margins  one DC deck a rail                  2     0       36.2 s
=======  ==================================  ====  ======  ======

In the vco bench every band run spent about 3.9 ms an accepted point, and the windows at vmid held 6.5 to 8 periods where three edges are needed. In the div bench 9226 of the low end's points sat at its 200 ps cap, and each divider deck spent 2.3 to 4.8 s on its operating point, found by source stepping at -40 C and, after gmin and source stepping fail, by ngspice's transient fallback at 125 C. In the pump bench 1316 of each pump run's 1800 points sat at the 100 ps cap, each pump run spent 0.9 s in gmin stepping, and the current deck solved sixteen cold operating points. The margins decks took 31344 Newton iterations for 3024 points at -40 C and vctrl = 0 V, with 45 dynamic gmin steppings inside the sweeps.

The step count, not the process start, sets the cost of the vco, div and pump benches, and Newton iterations set the margins bench's.

9.25 Counted band windows in the vco bench
------------------------------------------

At vmid each band window held 3.2 periods of a floor (230 MHz rising by 1.05 a band) that covers every corner, so at tt it held 6.5 to 8 periods, and every band waited 5 ns after its switch. The vco bench now runs a counted band sweep (``tuning.run_bands_counted``). The control block stops the transient whenever ph0 crosses 10% or 90% of VDD, and after three full-swing cycles it closes the window and switches the band (``alter`` of the band bits' DC sources). The old window, doubled, still bounds each band, and a band with under three edges by then fails as the slow-band retry did. In the old runs the first whole cycle after a band switch was up to 4.2% off its settled period and the second within 0.12%, at every level of both temperatures. After a switch a window therefore opens at the first rising edge that follows a low, or after the old 5 ns if that comes first, and its cycles start at the second rising edge after the switch. Every level, band and slope point is still run, and the bench judges the same rows.

The table compares the bench at tt before (commit 556463c) and after (commit 31514d9), both with ``signoff sim signoff/orplex.toml vco --corner tt -j 1`` (schematic with estimated wire loads).

===========  ===============  ===============
Figure       -40 C            125 C
===========  ===============  ===============
f_lo_mhz     238.69 / 238.68  286.07 / 286.09
f_hi_mhz     1039.8 / 1040.1  919.55 / 919.9
overlap_pct  95.65 / 95.64    90.48 / 90.47
a_lock       1.027 / 1.025    0.798 / 0.797
span_min     2.782 / 2.783    1.931 / 1.931
points       21193 / 13890    20720 / 13593
ngspice CPU  88.5 / 61.0 s    83.3 / 55.3 s
===========  ===============  ===============

Each of the 24 band frequencies a run prints moved by 0.09% or less (band 2 at 3VDD/4 and -40 C, 768.7 to 769.4 MHz), inside the 0.1% scatter of consecutive periods in one run (note 9.14). The picked bands and lock points did not move. A development run of the bench with counted windows but the 5 ns settle kept after every switch gave 16186 and 16050 points and moved no frequency by more than 0.06%. After this change the settle after the held ring's release took 120 ns of the 350 ns that a temperature simulates, the windows 180 ns and the band settles 52 ns.

The bench was also run at the slowest corner, ss and -40 C (``signoff sim signoff/orplex.toml vco --corner ss --at temp=-40 -j 1``), on commits 556463c and 31514d9. Every frequency agreed within 0.04%, f_lo 247.16 MHz in both, f_hi 848.87 against 848.95 MHz, overlap 94.55 against 94.56%, a_lock 0.826 against 0.827 and span_min 2.267 in both, the picks did not move, and the run took 64.0 s of ngspice CPU in place of 100.7 s (13789 points in place of 20880). At ff and 125 C, where the bands run fastest (``--corner ff --at temp=125``), every frequency agreed within 0.07%, f_lo 273.13 against 273.15 MHz, f_hi 1033.73 against 1033.85 MHz, overlap 93.05 against 93.04%, a_lock 0.953 against 0.952 and span_min 2.294 in both, and the run took 64.6 s in place of 100.2 s (14369 points in place of 22058).

The settle after the held ring's release was then cut by level. The bench was run on commit 556463c at every corner and both temperature ends (``signoff sim signoff/orplex.toml vco -j 1``), and in each run's fixed windows the time after release from which ph0's period stayed within 0.15% of its settled value (the mean of the window's last three periods) was read. Over the ten runs it was 6.3 to 9.9 ns at vmid, 6.2 to 9.4 ns at 3VDD/4, 6.6 to 10.3 ns at 5VDD/8, 8.2 to 11.4 ns at 3VDD/8 and 8.9 to 14.5 ns at VDD/4, the longest at ss and 125 C. The settles are now 15 ns at vmid and above (from 20 ns), 20 ns at 3VDD/8 (unchanged) and 25 ns at VDD/4 (from 40 ns). The rails, run only for the plot, keep 40 ns at 0 V and 20 ns at VDD. The table compares the ten runs on commit 556463c with those on commit a1a9e09, both ``signoff sim signoff/orplex.toml vco -j 1`` (schematic with estimated wire loads). CPU is the bench's own figure.

=========  ===============  =================  =============  =============  ============  ==========
Run        f_lo_mhz         f_hi_mhz           overlap_pct    a_lock         Largest move  CPU
=========  ===============  =================  =============  =============  ============  ==========
tt, -40 C  238.69 / 238.63  1039.80 / 1040.24  95.65 / 95.66  1.027 / 1.025  0.064%        89 / 57 s
tt, 125 C  286.07 / 286.04  919.55 / 919.89    90.48 / 90.46  0.798 / 0.797  0.042%        84 / 51 s
ss, -40 C  247.16 / 247.15  848.87 / 848.90    94.55 / 94.55  0.826 / 0.827  0.032%        99 / 59 s
ss, 125 C  292.18 / 292.17  782.76 / 782.98    89.25 / 89.23  0.642 / 0.642  0.043%        89 / 53 s
ff, -40 C  217.41 / 217.41  1224.71 / 1224.77  97.18 / 97.18  1.359 / 1.359  0.075%        98 / 59 s
ff, 125 C  273.13 / 273.16  1033.73 / 1034.35  93.05 / 93.04  0.953 / 0.953  0.113%        101 / 57 s
sf, -40 C  259.80 / 259.79  971.23 / 971.60    94.96 / 94.96  0.927 / 0.928  0.049%        95 / 58 s
sf, 125 C  303.99 / 303.96  873.81 / 874.01    89.53 / 89.49  0.692 / 0.692  0.041%        84 / 54 s
fs, -40 C  257.27 / 257.22  988.64 / 988.63    94.02 / 94.04  0.873 / 0.874  0.052%        88 / 61 s
fs, 125 C  300.74 / 300.75  884.07 / 884.07    88.84 / 88.86  0.704 / 0.705  0.033%        95 / 55 s
=========  ===============  =================  =============  =============  ============  ==========

Largest move is the largest change of any of the 24 band frequencies a run prints (band 5 at 3VDD/4 at ff and 125 C, 884.4 to 883.4 MHz). span_min moved by 0.002 or less and the picked bands did not move. The ten runs took 564 s of CPU in place of 922 s, 39% less. A window now averages two periods where the old one averaged four to eight, so single-period scatter (0.1%) shows a little more in each figure.

9.26 Low end and start state of the div bench
---------------------------------------------

The low end judges counts alone, so its square clock now takes 30 steps a cycle (the rule for order) with the cap raised from 200 to 400 ps. At sf and -40 C the low-end deck stopped with "timestep too small" 1.08 ns into the run at 651 ps (30 steps a cycle uncapped), as it had at 841 ps, and also with a 50 ps first step under a 651 ps cap. At 400 ps it ran (48.3 s and 9210 points, against 58.4 s and 13129 points at 200 ps) and gave the same counts as at 200 ps, 9 intervals judged at N = 8 and 3 at N = 15, none wrong (hand runs of the bench's deck, schematic with estimated wire loads).

Each divider deck (the swept count and the low end) then spent 2.1 to 5.8 s on its operating point, found by source stepping at -40 C and by ngspice's transient fallback at 125 C, after gmin and source stepping fail on the dividers' dynamic nodes (note 3.3). Going straight to that fallback (``optran 1 0 0``) failed with "Transient op failed" at tt and both temperatures. The count runs now start with the supplies on and every other node at 0 V (``uic``), and the count skips the start-up intervals as before. The dividers then start in another phase, so the last whole N = 15 interval of the sweep ends at another frequency. Where no interval miscounts, headroom_pct is that interval's frequency over the oscillator's highest, a lower bound, and it moves within one N = 15 interval of the sweep (about 4%).

The table compares the bench at tt on commit 556463c, after the low-end step (commit 340b7b9) and after the start at 0 V (commit e7bf858), each with ``signoff sim signoff/orplex.toml div --corner tt -j 1`` (schematic with estimated wire loads).

======================  =================================================  =====================
Figure                  -40 C                                              125 C
======================  =================================================  =====================
headroom_pct            25.84 / 25.84 / 27.68                              27.22 / 27.22 / 27.58
N = 8 highest (MHz)     1462.0 / 1462.0 / 1464.7 1241.6 / 1241.6 / 1237.1
N = 15 highest (MHz)    1431.8 / 1431.8 / 1452.8 1233.7 / 1233.7 / 1238.2
low end judged, 8 / 15  9, 3 / 9, 4 / 8, 3                                 9, 3 / 9, 4 / 9, 4
low-end points          14562 / 10018 / 10013                              9468 / 7383 / 7409
operating points        5.6 / 5.0 / 0.7 s                                  9.8 / 11.7 / 0.4 s
ngspice CPU             100.3 / 88.1 / 107.4 s                             89.9 / 86.7 / 80.3 s
======================  =================================================  =====================

No interval miscounted in any run, and every run counted correctly to the end of the sweep. The step count fell by a fifth at -40 C and an eighth at 125 C, and the operating points by 4 to 11 s a run. The CPU column follows the machine's load as much as the bench (the last run at -40 C took 5.9 ms a point in the low end against 4.9 ms before with the same deck size), so the points and operating points are the figures to compare. At sf and -40 C the bench on commit e7bf858 met its row with 25.15% (N = 15 to 1324.6 MHz, oscillator 1058.4 MHz), against 26.77% for the same sweep from the old operating point, and judged 9 and 3 low-end intervals, none wrong (``signoff sim signoff/orplex.toml div --corner sf --at temp=-40 -j 1``).

The swept count still runs at 20 steps a cycle (note 3.6), under the project's 30 for runs that judge order. It was not changed here.

9.27 Pump currents in one sweep
-------------------------------

The current deck solved sixteen cold operating points (each code up, then down), each by dynamic gmin stepping. It now sweeps one case source over the sixteen cases (code in the low three bits, down in the fourth, through B sources), so each point starts from the one before. At tt it took 4.0 s in place of 9.2 s at -40 C and 3.6 s in place of 6.5 s at 125 C, and every current, mismatch, offset and the spur printed the same digits as before (``signoff sim signoff/orplex.toml pump --corner tt -j 1``, commit 556463c before and commit 5b379ed after, schematic with estimated wire loads).

A step cap of 400 ps (50 steps a reference cycle) in place of 100 ps in the nine pump and filter runs was tried and not kept. It halved their points (1809 to 841), but at 125 C the spur moved from -69.93 to -87.05 dBc. The locked offset moved from +0.98 to +1.51 ps, and with it the residual C1 drift of the last run from 12.09 to 1.98 uV a period and the ripple at 50 MHz from 53.8 to 7.5 uV. At -40 C the drift stayed near 11 uV and the spur moved by 0.28 dB. The ripple that the bench reads therefore follows the residual net charge of its last run, which the offset search leaves anywhere within its 2 ps tolerance, more than the step. The spur is conservative while that residual is large, but it is not repeatable to better than about 17 dB, and a change to the pump runs' numerics cannot be judged against it. The charge step of a pump run settles from its preset by a factor of about 0.42 a period (-21.87, -24.30, -25.38, -25.83, -26.01 and -26.07 uV in the first bracket run at tt and -40 C), so six cycles in place of seven would judge a drift 0.9% short and five 3% short. Any such change moves the locked offset and with it the spur, as the step cap did, so the pump runs were left as they are until the ripple is read at zero net charge. The pump bench's cost is about 90 to 105 s a run at tt.

9.28 Margins bench
------------------

Two changes were tried on the margins deck at tt and not kept. An iteration limit of 200 in place of 50 for the DC sweeps (itl2) left 43 gmin steppings of 45 and raised the Newton iterations from 31344 to 35604 at -40 C and vctrl = 0 V (hand run of the bench's deck). Running each input pair through the bands in turn, rather than each band through the pairs, gives neighbouring cases the same DC solution, since the bands differ only in capacitance and every band gave the same margins to 0.1 mV. It printed the same margins, but over the four rail runs the iterations fell only from 90113 to 86902 and gmin steppings rose at 125 C and VDD (14 to 28), with CPU inside the machine's load scatter (``signoff sim signoff/orplex.toml margins --corner tt -j 1``). The bench's time goes to Newton iterations within the DC sweeps (about 10 a point), and it stays at 26 to 36 s a run at tt.

The planted latch_polarity fault still fails read_margin. With tests/faults/latch_polarity.patch applied to a copy of commit 5b379ed, ``signoff sim signoff/orplex.toml margins --corner tt -j 1`` gave rsnm_mv -1199.9 at -40 and 125 C (read_margin missed) and wsnm_mv 552.3 and 522.7.

9.29 Tuning curves
------------------

doc/tuning_curves.png was made again on the present design by ``make tuning``, last on commit a1a9e09 (committed as 2df75a0), where the target ran end to end (exit 0). signoff sim was held to one run at a time (``-j 1``, added by a wrapper) on the shared machine. The vco bench ran at tt with the rails added (schematic with estimated wire loads), and the table gives its output frequency in MHz for three of the eight bands.

=====  ====  =====  =====  =====  ======  ======
Temp.  Band  0 V    VDD/4  VDD/2  3VDD/4  VDD
=====  ====  =====  =====  =====  ======  ======
-40 C  0     47.0   238.6  502.5  693.7   764.7
-40 C  3     52.9   279.2  593.8  810.8   892.7
-40 C  7     64.7   373.7  786.7  1040.2  1136.3
125 C  0     90.4   286.0  467.6  588.8   625.2
125 C  3     102.6  340.6  557.5  697.7   738.9
125 C  7     127.8  476.5  752.7  919.9   968.3
=====  ====  =====  =====  =====  ======  ======

The rows of that run are f_lo 238.63 and 286.04 MHz, f_hi 1040.2 and 919.89 MHz and overlap 95.66 and 90.46% at -40 and 125 C, those of the row run on the same commit. On commit 5b379ed the target's last step, the V2I hand run (``python -m orplex.tuning tt 27 build/pole``), stopped on "response is not flat below its pole", because the V2I's response peaks at VDD/2 (note 2.54). The hand run now prints each path's first -3 dB point and its peak (``tuning.first_fall``, commit ac938ef), and its three levels run in one ngspice process. At tt and 27 C it gave 86.6 and 84.0 MHz at VDD/4 for the PMOS and NMOS paths with no peak, 152.7 and 154.3 MHz at VDD/2 with peaks of 20.4 and 18.1% at 103.6 MHz, and 97.1 and 93.4 MHz at 3VDD/4 with no peak. The PNG is saved with 64 colours, 12 kB in place of 45 kB. The output buffers are being resized, so the plot is to be made again after that.

9.30 Bandwidth and phase margin over every pair that locks
----------------------------------------------------------

The rows bw_low, bw_high and phase_margin hold every band and N that locks, and the logic reaches pairs that the search does not pick, because ACQUIRE and LOCKED move the band a step on a persistent slip (design review R22). The model bench judged them only on the five pairs that the search picks. It now judges every (band, N), N = 8 to 12, whose lock vctrl lies inside the pump's window (VDD/4 to 3VDD/4) at the run, and the picks wherever they lock, each with its code from the pump-current table. It prints each pair's crossover and margin, pairs_judged, and the pair that gives each worst figure. lock_window stays on the picks, as its row says, and cold_lock is unchanged.

To judge a pair the bench needs the band's curve where the pair locks, so the fits now measure every band over the window, not only the picked ones. A band that the search does not pick is run at the window's levels (VDD/4, 3VDD/8, 7VDD/16, vmid, 9VDD/16, 5VDD/8 and 3VDD/4) in the same runs as the picked bands. It is run out from vmid only while a target still lies further out, that is downward while it runs faster than 400 MHz and upward while it runs slower than 600 MHz, since beyond that point no N can lock. The fit record keeps these points apart from the picked bands' whole curves (window_tuning, with no value where a band was not run), so the edge-by-edge loop of the cold start still takes such a band from its vmid point as before. The bench fails when a band was not run far enough out to settle every pair.

At tt every pair but a few at 125 C locks inside the window, because each band spans about 2.9 (-40 C) to 2.1 (125 C) over the window while the bank steps by 1.05 to 1.08 a band at vmid. The model bench at tt (``signoff sim signoff/orplex.toml model --corner tt -j 1`` on commit 73d3191, model on block fits from the schematic with estimated wire loads) judged 40 pairs at -40 C and 36 at 125 C, against 5 before. With the table of that commit, which held the default code 4 for every pair that no run picked, it gave 4.109 MHz and 31.87 deg at band 7 and N = 8 at -40 C, so the table had to be generated again over the same pairs (note 9.31).

9.31 Table over every pair that locks
-------------------------------------

The generator now keeps, for each pair, the code with the largest worst-case limit margin (note 9.17) over every corner run where the pair locks inside the window and every run where the search picks it, the same pairs that the model bench judges. Before, a pair that some run picked was judged only at its picked runs, so band 3 at N = 9, picked at no run where it locks, and every picked pair at its unpicked runs went unchecked (design notes 2.65). The committed table and the logic bench's parameter sets come from ``python3 -m orplex.pump_table --neighbours 0 --workers 4`` on commit 63a54de (2659 s user and 16 s system CPU, 2668 s of it ngspice and Icarus, 774 s of wall time with four runs at once and other work sharing the machine, schematic with estimated wire loads). The same command on commit 0aeb2cf, before the 0 V step of note 9.32, took 2330 s of ngspice CPU and wrote the same table, so only the parameter sets' 0 V points differ between the two. The generator is deterministic, and the model bench's own fits at tt and ff gave exactly the figures that the generator's fits give with its codes.

All 40 pairs are judged, each at 4 to 10 runs. 28 pairs keep a limit margin of +0.004 or more. 12 pairs are held by no code, and the least margin of each, with its code, the run that sets it and the next codes' least margins, is listed below (model on the generator's fits of commit 0aeb2cf, whose every point above 0 V the run on commit 63a54de repeated exactly).

=======  ==  ====  ======  ===============  ==========  =========  ===========================
Band     N   Code  Margin  Run              Crossover   PM         Codes either side
=======  ==  ====  ======  ===============  ==========  =========  ===========================
3        9   2     -0.025  ff, -40 C        3.08 MHz    46.2 deg   1: -0.102, 3: -0.279
4        10  2     -0.040  ff, -40 C        3.12 MHz    45.9 deg   1: -0.107, 3: -0.301
4        11  2     -0.013  ff, -40 C        3.04 MHz    46.6 deg   1: -0.270, 3: -0.262
5        8   1     -0.001  ss, 125 C        1.00 MHz    53.7 deg   0: -0.568, 2: -0.060
5        11  2     -0.052  ff, -40 C        3.16 MHz    45.6 deg   1: -0.213, 3: -0.320
5        12  2     -0.026  ff, -40 C        3.08 MHz    46.3 deg   1: -0.268, 3: -0.275
6        9   1     -0.020  ss, 125 C        0.98 MHz    53.7 deg   0: -0.585, 2: -0.074
6        11  2     -0.095  ff, -40 C        3.30 MHz    44.5 deg   1: -0.161, 3: -0.395
6        12  2     -0.067  ff, -40 C        3.21 MHz    45.2 deg   1: -0.225, 3: -0.344
7        10  1     -0.041  ss, 125 C        0.96 MHz    53.7 deg   0: -0.603, 2: -0.098
7        11  1     -0.011  ss, 125 C        0.99 MHz    54.1 deg   0: -0.578, 2: -0.067
7        12  2     -0.041  ff, -40 C        3.12 MHz    45.8 deg   1: -0.173, 3: -0.340
=======  ==  ====  ======  ===============  ==========  =========  ===========================

Band 4 at N = 11 and band 6 at N = 12 are pairs that the search picks at two runs each. The crossover of a failing pair spans 2.2 to 2.85 over the runs where it locks inside the window (band 6 at N = 11: 1.21 to 3.30 MHz with code 2). The specification's 1 MHz and the crossover near 3 MHz where the margin falls to 45 deg leave about 2.9, and codes 1 and 2 lie a factor of 1.5 apart, so a pair spanning more than about 1.9 fits only where the codes happen to fall right. The run that sets the top is always ff at -40 C and the one that sets the bottom ss at 125 C, so the spread is that of the loop gain over the corners (a at the lock point, L and the PFD gain), which the architecture trims with one code per pair. With the generated codes the model gives the worst figures below at each run.

=========  =====  ====================  ====================  ====================
Run        Pairs  bw_min                bw_max                pm_min
=========  =====  ====================  ====================  ====================
tt -40 C   40     1.659 (band 1, N 12)  2.452 (band 7, N 12)  48.75 (band 7, N 12)
tt 125 C   36     1.328 (band 2, N 12)  2.100 (band 3, N 9)   50.18 (band 3, N 9)
ss -40 C   40     1.034 (band 7, N 11)  1.674 (band 0, N 8)   53.01 (band 0, N 8)
ss 125 C   33     0.960 (band 7, N 10)  1.343 (band 0, N 8)   53.67 (band 5, N 8)
ff -40 C   40     1.982 (band 2, N 8)   3.301 (band 6, N 11)  44.47 (band 6, N 11)
ff 125 C   38     1.825 (band 1, N 12)  2.981 (band 7, N 12)  45.19 (band 7, N 12)
sf -40 C   40     1.429 (band 0, N 12)  2.198 (band 6, N 11)  50.32 (band 6, N 11)
sf 125 C   34     1.202 (band 1, N 11)  1.910 (band 1, N 8)   51.19 (band 1, N 8)
fs -40 C   39     1.398 (band 0, N 12)  2.199 (band 3, N 9)   50.43 (band 3, N 9)
fs 125 C   33     1.131 (band 7, N 11)  1.832 (band 1, N 8)   51.78 (band 1, N 8)
=========  =====  ====================  ====================  ====================

The model bench on commit 780432b, whose fits above 0 V are those of the committed code, confirmed tt and ff (``signoff sim signoff/orplex.toml model --corner tt -j 1`` and ``--corner ff``). At tt every row is met. At ff and -40 C bw_high (3.301 MHz) and phase_margin (44.47 deg) fail at band 6, N = 11, and at ss and 125 C bw_low would fail at band 7, N = 10 (0.960 MHz, from the generator's fits, not run as a bench). The logic bench passed its 49 cases with no failure and no unknown output on the new parameter sets (``signoff sim signoff/orplex.toml logic`` on commits 780432b and 63a54de).

Three evaluations were made on the generator's fits to see whether the table alone can hold the 12 pairs, each rescaling the pump's measured currents and choosing the codes again (model only, no circuit was changed):

1. The pump as drawn: 12 pairs below zero, the least -0.095 (band 6, N = 11).
2. Half the pump unit, so that the codes used move to 3 to 5 and a step falls to 1.2 to 1.33: 4 pairs below zero, the least -0.035 (band 6, N = 12, code 4, 0.97 to 2.73 MHz).
3. Two thirds of the unit: 7 pairs below zero, the least -0.030 (band 4, N = 12, code 4, 1.14 to 3.09 MHz).

A finer code step cuts the shortfall but leaves pairs whose crossover spans 2.8 over the runs, so the spread of the loop gain over the corners has to come down in the ring and the V2I, which the table cannot do.

9.32 Model bench cost
---------------------

In the clean-clone CI run the model bench took 201 to 256 s of CPU a run, and the filter fault's rerun as much again, against the architecture's 50 CPU minutes for the 20 runs (150 s a run). It was profiled at tt and -40 C on commit 556463c by running every deck of its run folder again alone with ngspice's ``rusage all`` (``python3 -m orplex.profile RUN_FOLDER SCRATCH``, a tool added in this work). The bench itself printed 207 s (``signoff sim signoff/orplex.toml model --corner tt -j 1`` on the same commit). Its steps are listed below. Start is the process start, the OSDI models and the netlist, about 0.47 s a process, of which 0.15 s is the netlist and models.

=============================  =====  =======  =======  ========
Step                           Runs   CPU      Start    Accepted
                                                        points
=============================  =====  =======  =======  ========
vmid sweep, 8 bands            2      25.0 s   0.9 s    5951
levels, picked bands           16     75.6 s   7.5 s    17389
0 V level again, longer        2      14.0 s   0.9 s    4507
sum-current sweep              1      0.7 s    0.5 s    DC
bias start-up (1 us)           1      46.8 s   0.5 s    16067
PFD transfer (23 cycles)       1      23.3 s   0.5 s    6470
pump currents and hold         1      7.7 s    0.5 s    DC
divider delay                  1      6.5 s    0.5 s    2090
V2I response, filter           2      2.1 s    0.9 s    AC
cold starts (Icarus, cocotb)   5      7.0 s              
model and its Python           1      under 2 s
=============================  =====  =======  =======  ========

The operating points cost 0.01 to 0.04 s in each band run, which starts from nodesets, 0.2 to 0.4 s in each held solution that makes them, and under 1 s in the other decks, about 5 s in all. The transients take about 90% of the time. Each level run spent 20 ns (40 ns at VDD/4 and 0 V) settling after the ring's release and 5 ns after every band switch, against 2 to 4 ns of window a band above vmid. At -40 C the 0 V level ran twice, because band 0 fell to 0.197 of its VDD/4 frequency there while its windows allowed 0.3.

Judging every pair that locks (note 9.30) adds up to five bands to the six levels inside the window, which the cuts below pay for in part. The band-switch and release transients were measured in development runs of the sweep deck with 20 ns windows back to back (every band at VDD/4 and 3VDD/4 at tt and -40 C, and at VDD/4 at ss at both ends, schematic with estimated wire loads).

1. After a band switch the first whole period of the new band already lay within the sweep's period-to-period scatter (0.1% at 3VDD/4, 0.03% at VDD/4), so a band waits 1.5 periods of its expected frequency, never more than the 5 ns of before.
2. After the release the ring was within 0.02% by 17.3 ns at tt and -40 C and by 17.0 ns at ss and -40 C at VDD/4, and within 0.05% at 17.9 ns and 0.002% at 21.3 ns at ss and 125 C, so VDD/4 settles 20 ns like the levels above it. 0 V keeps 40 ns.
3. At 0 V the ring fell further than the sum current (0.197 against 0.29 at tt and -40 C, 0.316 against 0.464 at 125 C), so that level's windows allow 0.55 of the sum current's ratio in place of 0.3 of the frequency, and its step is 50 a cycle of the fastest band's frequency scaled by that ratio. A band measured faster than the step allows is run again at the step of the level before.
4. Band 0 ran 438 MHz or more at vmid in all eleven fits of the generator and at least 1.5 times its VDD/4 frequency, which is 247 MHz at ss and -40 C, so the vmid sweep's windows hold 3.2 periods of 350 MHz rising by the bank's step in place of 250 MHz. A slower band is measured again in longer windows.

The fits before and after the four cuts are compared below at tt, before on commit 556463c and after on commit 63a54de (both by ``signoff sim signoff/orplex.toml model --corner tt -j 1``), with the old table's codes on the five picks so that only the fit differs. The filter, PFD transfer, pump currents, hold path, V2I response, divider delay and bias start did not move. The tolerance is the sweep's own period-to-period scatter of 0.1%.

=================================  ===================  ===================
Figure                             -40 C                125 C
=================================  ===================  ===================
picked bands' points, window       0.066% at most       0.036% at most
picked bands' points, VDD          0.026%               0.036%
picked bands' points, 0 V          0.153%               0.105%
every band at vmid                 0.034% at most       0.008% at most
picks' crossovers, same codes      0.18% at most        0.09% at most
picks' phase margins, same codes   0.03 deg at most     0.01 deg at most
=================================  ===================  ===================

The 0 V points moved most, with the coarser step there, and they enter only the cold start's loop below VDD/4. On the new table the bench gave at tt 40 pairs judged, 1.659 to 2.452 MHz and 48.75 deg at -40 C, and 36 pairs, 1.328 to 2.100 MHz and 50.18 deg at 125 C, with lock windows of 176.0 and 170.1 mV and cold locks of 11.24 and 11.12 us.

The same profile of the bench at tt and -40 C on commit 63a54de is listed below.

=============================  =====  =======  =======  ========
Step                           Runs   CPU      Start    Accepted
                                                        points
=============================  =====  =======  =======  ========
vmid sweep, 8 bands            2      20.9 s   0.9 s    4931
levels, picked and window      16     104.7 s  7.5 s    23550
bands (0 V alone)              (2)    (8.7 s)  (0.9 s)  (1606)
sum-current sweep              1      0.7 s    0.5 s    DC
bias start-up (1 us)           1      46.8 s   0.5 s    16067
PFD transfer (23 cycles)       1      23.1 s   0.5 s    6470
pump currents and hold         1      8.0 s    0.5 s    DC
divider delay                  1      6.2 s    0.5 s    2090
V2I response, filter           2      2.1 s    0.9 s    AC
cold starts (Icarus, cocotb)   5      7.0 s              
=============================  =====  =======  =======  ========

The bench printed 231 s of simulator CPU at -40 C and 215 s at 125 C, against 207 and 188 s before, while it now judges 40 and 36 pairs in place of 5. The cuts saved about 20 s at -40 C (0 V 14.1 s, vmid 4.2 s, the levels at 3VDD/4 and VDD 2.2 s) and the window bands cost about 31 s at the five levels from VDD/4 to 5VDD/8, where up to eight bands now run. At tt's rate the bench and its filter fault's rerun take about 75 CPU minutes over the 20 runs, and about 90 at the 13% rise on the 80 minutes of the last CI run, against the architecture's 50, so the bench is further from its line than before and model_bench_cpu stays on the pending list. What remains at tt and -40 C is the level runs (105 s, 20 ns of release settling each and up to eight bands), the bias start-up run (47 s, set by its 1 us window at 20 steps a cycle), and the PFD transfer (23 s at its 10 ps step).

Three levers were looked at and not taken. The nine held operating points cost about 0.75 s each, of which 0.47 s is the process, but each must become the nodesets of its own level's deck, with the first band of that level, which is known only once the level before has run, so they cannot share one process without a first band assumed in advance. Leaving out the PFD offsets at 30 and 40 ps each side would save about 4 s and moves the PFD gain by -0.14% (1.7765 to 1.7741 at -40 C on the fit of commit 556463c), which was not taken. A shorter bias window changes that figure, since its settled frequency is the run's own last tenth (note 9.21).

The planted fault on the zero resistor still fails phase_margin. On a copy of commit 780432b with ``tests/faults/filter_resistor_half.patch`` applied, the model bench at tt (``signoff sim signoff/orplex.toml model --corner tt -j 1``) fitted R at 6.391 and 6.578 kOhm and gave pm_min_deg 43.32 at -40 C (band 2, N = 8, code 1, 1.103 MHz) and 40.48 at 125 C (band 2, N = 12, code 2, 0.916 MHz), and bw_min_mhz 0.916 at 125 C, against 48.75 and 50.18 deg without it.

10. Jitter estimate
===================

ngspice has no periodic noise analysis and its devices are silent in a transient, so the jitter row is judged on an estimate. Each noise source is simulated where it enters the loop, turned into the output's phase with the loop open, shaped by the loop's transfer from the model fitted at the corner, and integrated from 10 kHz to 25 MHz. The reference is taken as noiseless. Every figure below is a model estimate built on .noise and the ring's impulse sensitivity function from the schematic with estimated wire loads.

10.1 Sources and their shaping
------------------------------

Every source is given as a one-sided spectral density on one frequency grid, with the budget line of architecture section 7 that it belongs to (ring, bias, pump, filter or PFD). How it reaches the output depends on where it enters, as the table below gives. G is the model's open-loop gain at the lock point (``orplex.model.loop_gain`` at the corner's fit, the picked band, N = 12 and the table's code), which carries 1/N, the sampling delay and the V2I's measured response. Kvco is dF/dvctrl at the lock in Hz/V, v2i the V2I's measured response relative to DC at the lock vctrl, and Z the filter's impedance from vctrl to vss with R, C1 and C2 from the fit's AC run.

=========  ===============================================  ==========================================================
Kind       Given as                                         Output phase, loop closed (rad^2/Hz)
=========  ===============================================  ==========================================================
phase      output excess phase, loop open (rad^2/Hz)        S |1/(1+G)|^2
vctrl      voltage at vctrl, loop open (V^2/Hz)             |v2i|^2 Kvco^2 S / f^2 |1/(1+G)|^2
current    current into vctrl, cycle average (A^2/Hz)       |v2i|^2 Kvco^2 |Z|^2 S / f^2 |1/(1+G)|^2
input      timing at the PFD's inputs (s^2/Hz)              (2 pi f_out)^2 S |G/(1+G)|^2
=========  ===============================================  ==========================================================

An input timing error t moves the reference's phase by 2 pi f_ref t, and the output follows the reference's phase through N G/(1+G). The output therefore sees (2 pi f_ref)^2 |N G/(1+G)|^2 S, which is (2 pi f_out)^2 |G/(1+G)|^2 S, so within the loop's bandwidth an input edge's timing error reaches the output as the same timing error. Written as (2 pi f_out)^2 |N G/(1+G)|^2 S, the shaping would count the PFD's noise N^2 = 144 times too high. The sources are taken as uncorrelated, so their variances add. Noise shared by the four ring stages through vbn and vbp is summed coherently inside the bias path's own source, not here.

The variance is sigma_phi^2 = integral of S_phi df from 10 kHz to 25 MHz, and the jitter is sigma_t = sigma_phi / (2 pi f_out). The bench prints each source's own integrated jitter and its share of the summed variance, each budget line's total and the sum. The free-running phase noise at 1 MHz is L = 10 log10(S_phi / 2) of the ring's and the bias path's sources together with the loop open.

The loop is taken in continuous time with the sampling delay of half a reference period and the divider's delay. Folding of noise above 25 MHz by the PFD's sampling is not included.

10.2 Frequency grid
-------------------

The sources are evaluated on 501 offsets from 1 kHz to 100 MHz, 100 a decade. The integral is a trapezoid in ln f over the grid's points inside the band, with both ends of the band added by log-log interpolation. At every run the bench integrates 1/(f^2 + fc^2) with fc = 2 MHz on the same grid and fails if the result is more than 0.1% off the closed form (atan(f2/fc) - atan(f1/fc)) / fc. The grid gives -2.5e-6. The tests in ``tests/test_jitter.py`` check each kind through a first-order loop G = fc / (j f) against its closed-form integral within 0.1%, and a white current into a node with a sinusoidal ISF against its closed-form jitter.

10.3 Loop gain near lock
------------------------

The pump's switching charge steps at zero offset (notes 9.18 and 9.19), so the loop that small noise sees is not the on-time loop of the bw rows. The bench therefore shapes every source twice: with the on-time PFD gain (``pfd_gain()``) and with the gain that the pump's measured charge stands for (``pfd_gain(charge=True)``), both least-squares slopes within 50 ps of zero. The near-lock loop is the on-time loop with its gain multiplied by their ratio. The larger of the two jitter figures is printed as jitter_ps, with the gain that gave it.

At tt (development run of the bench's operating-point step on the tree of commit 2d07d78, schematic with estimated wire loads) the fit gave the figures below for band 3, code 2 and N = 12, at a lock vctrl of 0.6192 V with dF/dvctrl of 678.7 MHz/V.

==================  ==========  ==========  ============
Gain                PFD gain    Crossover   Phase margin
==================  ==========  ==========  ============
on-time             1.766       1.576 MHz   53.9 deg
near lock (charge)  3.615       2.967 MHz   44.3 deg
==================  ==========  ==========  ============

The charge's slope includes the step at zero, which no small-signal gain represents, and it reads 2.05 times the on-time gain against the 1.4 to 1.6 that the transistor loop's own cycles within 60 to 100 ps of zero show (note 9.19). For jitter of a few ps the step acts like a bang-bang detector, whose effective gain depends on the rms phase error itself. That reading was not made. Where the oscillator's sources dominate, a higher gain lowers the integrated jitter until the margin falls, so the on-time figure is expected to be the larger. In the bench's run of note 10.18 the near-lock gain gave 14.11 ps against 19.72 ps at the on-time gain, so jitter_ps is the on-time figure.

10.4 Supply power and figure of merit
-------------------------------------

The figure of merit is FoM = 10 log10((sigma_t / 1 s)^2 (P / 1 mW)) after "Jitter Analysis and a Benchmarking Figure-of-Merit for Phase-Locked Loops" (Gao, Klumperink, Geraedts and Nauta, IEEE TCAS-II, 2009). The noise bench measures P itself in an open-loop run of the whole core on transistors (the loop bench's pre-run, ``pre_run``), with vctrl and C1 held at the lock level, the reference still and the PFD's fb input held low, for 55 ns. The core supply is averaged over the run's last whole fb period. The bank's floating plates settle within the first fb period, and at tt the second period's power (4.939 mW from 26.68 to 46.66 ns) agreed within 0.05% with the last three fb periods of the loop bench's 100 ns free run (4.937 mW), which costs about twice the CPU (33 s for the bench's 55 ns run against 64 to 81 s). Both runs were made on the tree of commit 2d07d78 at 600.6 MHz, and the bench's own run printed 4.939 mW. The loop bench's closed-loop transistor run gave 4.977 mW in the sign-off run on commit ab3fba3, 0.8% more. The open-loop run leaves out the PFD's switching on the reference and fb edges and the pump's reset pulse (both currents on for about 99 ps a reference cycle, code 2), which were estimated at a few uW, and the loop bench's window follows a 500 ps phase step. The difference was not split among these causes. The bench prints power_mw and fom_db beside jitter_ps, and the datasheet's figure of merit takes both from the same run.

10.5 Impulse sensitivity of the ring
------------------------------------
The ring's impulse sensitivity function (ISF) is read at tt, 27 C and 1.2 V on the oscillator of the other oscillator benches (V2I, ring, four buffers into their 0.5 pF loads and the divider's clock inverter on ph0), in the band that the search picks for N = 12 (band 3) with vctrl held by an ideal source at the lock level of the model's fit (0.6192 V). The deck is ``bench/noise_isf.sp``. After 20 ns of settling, 24 charge kicks of 1 fC go into n0, each a 4 ps trapezoid of current with 1 ps edges. The kicks are 5 periods plus 1/24 of a period apart, so each lands later in the cycle than the one before. The period is the ring's own, from a 40 ns unkicked run of the same deck, because the ring ran at 601.05 MHz rather than 600 MHz at the fit's lock level. Each kick also leaves the ring behind by its phase step, on average h dc times the charge, so the spacing is lengthened by that much, with h dc from the DC run below. The kicks then step through the period by 0.038 to 0.048 of it. The run holds 200 steps a period with trap integration. Each kick's phase step is the shift of ph0's rising edges against an unkicked run of the same deck (the kick source is kept at zero charge, so both runs share their breakpoints), read at the last ph0 edge before the next kick less the shift already there before it. In a development run of the deck before it was committed (vctrl 0.618 V, five kicks 8.4 ns apart), a kick's edge settled within 0.03 ps in two to three periods and then crept by about 0.01 ps a period while vbn recovered. The kick's phase is taken from n0's rising mid-level crossing before it and the period before that crossing.

The ring is unchanged by a shift of the node index and its rising edges run n0, n3, n2, n1, so node k's ISF is n0's a quarter period earlier for each step of k. The figures from ``python -m orplex.isf --corner tt --out build/isf`` on commit b13c8d2 are given in the table below (schematic with estimated wire loads).

=================================================  ==============================================
Figure                                             Value
=================================================  ==============================================
h rms over the cycle, n0                           1.482e13 rad/C (0.0148 rad/fC)
h dc over the cycle, n0                            -6.713e12 rad/C, -0.45 of the rms
Most negative and most positive h                  -0.0291 rad/fC at 0.32, +0.0152 at 0.91
2 uA DC into n0, against the unkicked run          -2143.2 kHz
The same from h dc times the current over 2 pi     -2136.7 kHz (0.1% of h rms times the current)
Kick of 0.5 and 2 fC at the first kick's phase     h at 1.0020 and 0.9934 of its value at 1 fC
=================================================  ==============================================

h is negative from about 0.04 to 0.71 of the period after n0 rises and positive over the rest, the part before n0 rises. The mean is a large share of the rms, so the ring's slow noise reaches its frequency strongly. The bench fails when the DC check differs from the ISF's mean by more than 10% of h rms times the current, or when a kick of half or twice the charge moves h by more than 5%. Before the spacing followed the ring's own period and h dc (commits cde34fb and d32806f), the kicks spread over 1.17 periods, and then over 0.93 with a gap of 0.074, and h rms, h dc and the phase noise below moved by 0.2%, 0.5% and 0.1 dB at most. The ring nodes swing from 0.057 to 1.068 V in this run, the partial swing of review R19, and the ISF is that of the ring as it stands.

The ISF's rms was checked once against a noise of known density outside the bench. A seeded white current of 2.0e-23 A^2/Hz (one-sided, a PWL source of independent samples every 8 ps) went into n0 of the same deck for 100 periods after 20 ns of settling, against the same deck with the source at zero. The period jitter of ph0 was 0.484 ps, where h rms predicts sqrt(h_rms^2 S_i T / 2) / (2 pi f) = 0.506 ps. A sigma from 99 periods is itself uncertain by about 7%, so the two agree. The two runs took 11 minutes of CPU, because the source's 21,000 breakpoints set the step.

10.6 Device noise over the cycle
--------------------------------
The ring's device noise is read at 16 points spaced evenly over one settled period of the unkicked run. At each point ``bench/noise_ring.sp`` holds n0 to n3 at the transient's levels with ideal sources, keeps the V2I, the buffers and the loads as in the transient, and runs .noise from 1 kHz to 100 MHz at 5 points a decade. Each hold source's current is turned into a voltage by a CCVS whose gain is that node's ISF at the point's phase, and the four CCVS are in series, so the noise of the sum is the phase-rate noise with the correlation of each device's noise between the four nodes kept. Controlled sources make no noise. With a summary asked for (``noise ... 1``) ngspice keeps every noise generator of every device in the noise1 plot, which the deck writes as an ASCII raw file. Only devices inside the ring instance count. Generators named flicker (PSP) or 1/f (rppd) are the flicker, and the rest of each device's total is taken as white. The white part averaged in power over the 16 points gives the phase rate's density, and the phase noise is that density over (2 pi f)^2. The V2I's own noise reaches the ring through vbn and vbp and belongs to the bias path's source, and the buffers' noise is not counted here.

10.7 Flicker of the ring
------------------------
A flicker generator is much slower than the cycle. Its amplitude follows the device's bias over the cycle, and only the mean over the cycle of its ISF-weighted current moves the frequency, so a power average over the points overestimates it. The estimate takes the sign of each device's weighted transfer from an AC run at 1 kHz at the same point, with a current source across the device's channel (drain to source) or the resistor, switched on alone. The signed amplitude at a point is that sign times the square root of the device's flicker in the phase-rate output. The device's rate density is the square of the mean of its signed amplitude over the 16 points. Stage 0's nine devices (XPS0, XPW0, XNW0, XNS0, XRP0, XRN0, the latch XL0, the tail XT02 and XRT02) are injected, and their copies in the other stages are counted by the ring's symmetry. Their power averages agreed with stage 0's within 0.01%. The band bank and band decode add no flicker in the power average (-274.5 dBc/Hz at 1 MHz). The power average over every device is printed beside the estimate as its bound, which it is by the Cauchy-Schwarz inequality.

A 2 uA DC current beside XNS0 (drain to source), the largest contributor, moved ph0 by +1627.8 kHz, where the mean of its transfer over the 16 points predicts +1508.6 kHz. That is 4.7% of the rms transfer times the current (the bench fails over 10%), and the prediction is 7.3% low, so XNS's flicker may be about 0.7 dB higher than estimated. The estimate also assumes that no injected device's current reverses over the cycle, and that the flicker of a device is one slow process scaled by its bias. The figures at 1 MHz from the same run are given below as L = 10 log10(S_phi / 2).

=============================================  ===================
Free-running ring at 1 MHz offset              dBc/Hz
=============================================  ===================
White (thermal) part                           -97.0
Flicker, estimate                              -106.5
Flicker, bound (power average)                 -93.5
White and flicker estimate together            -96.5
=============================================  ===================

The flicker by device at 1 MHz from the same run is listed below, each device with its copies, as the estimate and as the power average that bounds it.

==========  ========  ========  ===================================================
Device      Estimate  Bound     Role
==========  ========  ========  ===================================================
XNS         -108.1    -103.5    NMOS starving source
XPS         -115.7    -103.4    PMOS starving source
XL          -117.1    -96.2     NMOS latch
XNW         -117.2    -109.3    NMOS switch
XRN         -127.1    -122.7    NMOS source degeneration
XPW         -131.0    -100.0    PMOS switch
XT          -144.2    -127.0    latch tail
XRT         -154.1    -139.1    latch tail degeneration
XRP         -171.4    -158.4    PMOS source degeneration
==========  ========  ========  ===================================================

The flicker estimate crosses the white part near 110 kHz (1/f^3 below it). The NMOS starving sources set the ring's flicker. Their weighted transfer changes sign over 5 of the 16 points, where their flicker in the output is at least 30 dB below its peak, so the estimate stays within 4.6 dB of the bound. The latches and the PMOS switches carry the largest bounds, but their flicker falls on both signs of the transfer and cancels by 21 and 31 dB. Both figures are estimates from simulated sensitivities and device noise, not from a noise transient, because ngspice's devices are silent in a transient. The reference is taken as noiseless by the jitter estimate that uses them.

10.8 Approximations of the ring's noise estimate
------------------------------------------------
The estimate rests on the approximations listed below.

1. The frozen points are quasi-static. The held nodes are at the transient's levels, but every internal node (the starving sources' drains, the latch tails) is at its DC solution, and the cycle's capacitive currents are absent.
2. White noise is folded from every harmonic of the cycle, which the power average of the frozen low-frequency noise stands for. The white density is flat within 0.1% from 1 kHz to 100 MHz.
3. The ISF of n1 to n3 is n0's shifted by a quarter period, without mismatch, and the flicker of stages 1 to 3 is stage 0's by the same symmetry.
4. The ISF is linear to within 1% from 0.5 to 2 fC (note 10.5), and it is read on the ring as simulated, with its partial swing.
5. Only the ring's own devices are counted. The V2I, its mirrors and the bias lines are the bias path's source, and the buffers and divider are not counted.

10.9 Cost of the ring's noise runs
----------------------------------
The ring's part runs three 40 ns transients (the probe, DC into n0 and DC beside XNS0), then the unkicked, kicked and two linearity transients, then the 16 frozen points, each group on two workers and each run an ngspice process of its own. On commit b13c8d2, with other runs sharing the machine, it took 296 s of ngspice CPU (234 s in the seven transients and 62 s at the 16 frozen points) and 2.2 s of Python CPU, in 23 ngspice runs with 75,590 accepted time points. The split from ngspice's own transient times is given below.

====================================  =====  ===========  ===============  =====
Run                                   Runs   Simulated    Accepted points  CPU
====================================  =====  ===========  ===============  =====
Unkicked transient                    1      221.4 ns     27,060           81 s
Kicked transient (24 kicks)           1      221.4 ns     27,060           82 s
Linearity (0.5 and 2 fC)              2      28.4 ns      3,439 each       21 s
Probe, DC into n0, DC beside XNS0     3      40.0 ns      4,864 each       44 s
Frozen points (.noise, 9 AC runs)     16     .            .                62 s
====================================  =====  ===========  ===============  =====

The two long transients are over half of the cost. They hold the 24 kicks at five periods each, the least spacing at which a kick's edge has settled, and 200 steps a period. The operating point that the noise bench finds (vmid sweep and block fits) took 128 s more in that run. The part is within its 8 CPU minutes.

10.10 Ring frequency against vbn and vbp
----------------------------------------
Every figure in these notes is an estimate from .noise and simulated sensitivities of the schematic with estimated wire loads, at tt, 27 C and 1.2 V, with the reference taken as noiseless. ngspice has no periodic noise analysis and its devices are silent in a transient, so none of them is random jitter from a run. They come from ``python -m orplex.bias_noise --corner tt --out build/bias-final`` on commit a50d622, and every figure quoted here was the same in the run of that command on commit 252137d. The operating point is the noise bench's: band 3 (the search rule's pick at N = 12), pump code 2, lock at vctrl = 0.6192 V with a tuning slope of 678.7 MHz/V, a reset pulse of 99.2 ps and the fitted filter of 11.927 kOhm, 30.24 pF and 2.016 pF. The integrated figures in ps use the model's loop at that point (code 2) from 10 kHz to 25 MHz, as a development figure only, since the jitter row's number is the noise bench's.

The four stages share vbn and vbp, so the ring's frequency is read against each line as a whole. A DC source in series between the V2I's output and the ring's gates shifts one line by plus and minus 5 mV, with vctrl held at the lock level by an ideal source and the ring loaded by its buffers, the SoC load and the divider's clock inverter. Each of the four transients runs 35 ns at 100 steps a cycle from a state on the cycle, and the frequency is taken from interpolated ph0 crossings over whole cycles from 15 to 35 ns, whose halves must agree within 0.1%. The table below gives the result.

==========  ============  ============  ==============
Line        +5 mV         -5 mV         dF/dv
==========  ============  ============  ==============
vbn         610.332 MHz   591.547 MHz   1879 MHz/V
vbp         599.312 MHz   602.501 MHz   -318.9 MHz/V
==========  ============  ============  ==============

vbp moves the ring 0.170 times as much as vbn, and in the opposite sense. The same transients at plus and minus 10 mV (``orplex.bias_noise.shift_run`` on commit bf95933, outside the bench) gave 1876.5 and -319.7 MHz/V, within 0.25%, so the 5 mV shifts lie in the linear range. Taken through the V2I's small-signal gain from vctrl (0.318 V/V to vbn and 0.314 V/V to vbp at 10 kHz, from the same .noise runs), the two figures give a gain of 697.5 MHz/V from vctrl, 2.8% above the slope of the measured tuning curve, which checks both the shifts and the V2I's transfer.

10.11 Correlation of the two lines
----------------------------------
Every V2I device moves vbn and vbp together, so its noise must reach the frequency as k_n v_n + k_p v_p and never as a sum of powers. .noise cannot return a device's complex transfer, so the V2I is run three times in one ngspice process, with the output on vbn, on vbp and across the two. For each generator the cross density is (S_n + S_p - S_across) / 2, and the frequency density k_n^2 S_n + k_p^2 S_p + 2 k_n k_p C follows. At 1 MHz the lines' correlation is -0.83 (a source that raises vbn lowers vbp), and with sensitivities of opposite sign the cross term is 22% of the frequency noise, which a power sum would lose. A copy of the run's V2I deck with a noiseless controlled source summing 1879 MHz/V v(vbn) and -318.9 MHz/V v(vbp) as its one output (commit a3639af) gave the same frequency density to every printed digit, at every point, in total and for XPT alone. Running the three outputs in place of the controlled source lets the V2I's run proceed beside the shift transients, before the sensitivities are known.

10.12 Bias path noise by entry
------------------------------
The V2I is run at the lock vctrl from an ideal source, with the ring's gates frozen as its load (its four nodes tied, as in the loop bench's ring load) and the pump's reference diodes on ibias and iunit. Referred to vctrl through the gain of 10.10, its noise is 571.2 nV/rtHz at 10 kHz and 91.93 nV/rtHz at 1 MHz, against 604.7 and 96.3 nV/rtHz at VDD/2 in the noise run of note 2.29. The free-running phase noise of the bias path is -86.9 dBc/Hz at 1 MHz. The noise of the ring's frozen gates and of the pump diodes reaching the lines is 6e-7 of the V2I's and is left out. The table below gives the free-running phase noise at 1 MHz, each entry's share of the frequency noise at 1 MHz and 10 kHz, and the jitter each gives alone with the model's loop from 10 kHz to 25 MHz. The split follows architecture section 2: sources referred to vctrl (the amplifier, Rv, the current limit and the vmid divider) against the sum-side sources (the floor chain with the constant-gm reference, the transconductor XPT with every mirror of it, and the bias diodes). XPT sits on the sum side because the local loop holds its own current at vctrl / Rv, so its channel noise is written onto g and copied to the sum at the full mirror ratio.

=========================  ============  ============  =============  ============
Entry                      At 1 MHz      Share, 1 MHz  Share, 10 kHz  With loop
=========================  ============  ============  =============  ============
Control, thermal           -96.6 dBc/Hz  10.16%         0.3%           6.84 ps
Control, flicker           -95.6 dBc/Hz  13.7%         35.2%          6.52 ps
Floor chain, thermal                     38.0%         1.8%           10.06 ps
Floor chain, flicker                     8.0%          36.0%          4.95 ps
XPT and mirrors, thermal                 17.8%         0.5%           8.83 ps
XPT and mirrors, flicker                 8.4%          21.4%          5.10 ps
Bias diodes, thermal                     1.6%          0.04%          2.63 ps
Bias diodes, flicker                     1.9%          4.8%           2.41 ps
Sum side, thermal          -89.3 dBc/Hz  57.4%         2.3%           13.64 ps
Sum side, flicker          -94.3 dBc/Hz  18.2%         62.2%          7.50 ps
Whole bias path            -86.9 dBc/Hz  100%          100%           18.26 ps
=========================  ============  ============  =============  ============

The method has three approximations. The ring's gates are frozen at one bias, while in oscillation their capacitance and the lines' impedance swing with every cycle. The ring follows vbn and vbp quasi-statically, with the sensitivities measured at DC, which holds far below 600 MHz. vctrl is ideal, while in the loop it sees the filter, which matters little because the V2I's input is a gate.

Thermal noise is 70% of the integrated bias path and flicker 30% (15.3 and 9.9 ps alone). The loop's 1/(1+G) is -2.6 dB at 1 MHz and peaks at +2.7 dB near 3.2 MHz, so the integral is set between about 1 and 10 MHz, where thermal noise leads. At 10 kHz flicker is 97% of the density, but there the loop suppresses far more than its 37 dB at 100 kHz.

10.13 Bias path against its 5 ps line (open)
--------------------------------------------
The bias path alone gives 18.26 ps with the model's loop, against the architecture's 5 ps line for the V2I and bias mirrors and over the specification's 15 ps for the whole loop, and its flicker part alone (9.9 ps) is twice the line. The leading generators, each with the jitter it gives alone, are listed below.

=======  ========  =================  ========  ==========
Device   Noise     Entry              Jitter    Share
=======  ========  =================  ========  ==========
XPT      thermal   XPT and mirrors    7.07 ps   15.1%
XRF      thermal   floor chain        5.08 ps   7.8%
XPT      flicker   XPT and mirrors    4.41 ps   5.9%
XBP1     thermal   floor chain        4.21 ps   5.3%
XBP2     thermal   floor chain        4.05 ps   5.0%
XBN1     thermal   floor chain        3.59 ps   3.9%
XPNG     thermal   XPT and mirrors    3.54 ps   3.8%
XPF      thermal   floor chain        3.31 ps   3.3%
XRV      thermal   control            3.07 ps   2.8%
XRPI     thermal   XPT and mirrors    3.02 ps   2.8%
XAN4     flicker   control            2.89 ps   2.5%
XAN6     flicker   control            2.76 ps   2.3%
XAP6     flicker   control            2.57 ps   2.0%
XBN1     flicker   floor chain        2.52 ps   1.9%
=======  ========  =================  ========  ==========

Three causes stand out. XPT is the master of every copy and its degeneration XRPI is one square of rppd, so the copies see its channel noise almost undegenerated (21% of the power with its flicker). The floor filter's 100 kOhm XRF and the 1 pF gate capacitor put their corner near 1.6 MHz, inside the band where the loop does not suppress, so the resistor's own noise and the constant-gm reference's (XBP1, XBP2, XBN1, XRB) pass to the floor mirror unfiltered (38% of the power with their flicker). The flicker part is led by XPT, the amplifier's 0.5 um output mirrors XAN4, XAN6, XAP6 and XAP4 (note 2.29) and the reference devices XBN1, XBP1 and XBP2. Following design review R27 and R28, the sum-side devices are to be cut by degeneration and area (XRPI and the copies' degenerations raised together, so the ratios stay), and the floor's RC is to reach a lower corner with a smaller resistor and a larger capacitor, within the 0.5 us bound of design review R30. None of these was adopted here, because they change the V2I that every bench uses, and the bias line stands on the pending list.

One of them was run as a trial on copies of the cells outside the repository, with the V2I's noise run of commit a50d622 and the sensitivities and loop of the run above. The floor's RC carries no DC current, so the operating point and the sensitivities stay as they were. XRF was shortened to 47.5 um and the gate capacitor XCF widened four and twenty times (the widest is 2000 um² of gate). The trial sums the V2I's devices, which gives 18.22 ps as drawn against the 18.26 ps of the sources. The results are listed below.

===================================================  ===========  ===========
Floor filter                                         Floor chain  Bias path
===================================================  ===========  ===========
100 kOhm and 1 pF, 0.1 us (as drawn)                 11.21 ps     18.22 ps
25 kOhm and 4 pF, 0.1 us                             8.59 ps      16.73 ps
25 kOhm and 20 pF, 0.5 us (the bound of review R30)  5.47 ps      15.38 ps
===================================================  ===========  ===========

The floor alone cannot bring the bias path to 5 ps. The sum side without the floor (XPT, its copies and the diodes, 10.17 ps) and the control side (9.4 ps) each exceed the line, and Rv's thermal noise alone gives 3.07 ps, about what the filter's equal resistor gives (note 10.15), because both reach the ring through the same Kvco. Meeting the line therefore needs every entry cut by about 3.6 in amplitude, which is a change of the V2I's design (degeneration and area throughout, and a lower Kvco or Rv with the filter's R), not a trim.

10.14 Pump noise
----------------
At lock both legs conduct only through the reset pulse. .noise of orplex_cp with up and dn both asserted, code 2, vctrl held at the lock level by an ideal source, and the V2I supplying ibias, iunit and vmid gives 3.25 pA/rtHz into vctrl at 1 MHz and 11.0 pA/rtHz at 10 kHz, 99.7% of it from the pump's own devices at 1 MHz and the rest from the V2I's iunit copies. The on-state density is then averaged over the reference cycle. White noise gated by a pulse train keeps the duty (99.2 ps / 20 ns = 4.96e-3) of its density, and noise much slower than the reference is carried by the train's mean, so flicker keeps the duty squared. That gives 0.215 pA/rtHz at 1 MHz, -118.1 dBc/Hz of open-loop phase noise at 1 MHz and 0.70 ps with the loop. The scaling is an estimate: it takes the pulse as rectangular with both legs fully on, and leaves out the switches' transitions, the charge they share with the dump node and the reference's sampling of the pump current.

10.15 Filter noise
------------------
.noise of orplex_lf alone at the lock vctrl, with the pump open and a noiseless 1 GOhm controlled conductance setting the DC level (corner near 5 Hz), gives 13.24 nV/rtHz at vctrl at 10 kHz and 13.11 nV/rtHz at 1 MHz. Its thermal part is 1.009 of 4kTR through C2 against R and C1 in series, with the fitted R, C1 and C2, at 1 MHz, and the bench fails when that ratio is outside 0.75 to 1.25. The rppd's 1/f noise is negligible (7e-19 of the density at 10 kHz). Through the V2I and the ring it gives -104.1 dBc/Hz at 1 MHz with the loop open and 2.70 ps with the loop, over the budget's 2 ps line for the filter. The design review's 1.8 ps for the filter and pump together was an estimate before the V2I and the filter were fitted.

10.16 PFD edge noise
--------------------
At lock the net pump charge depends on the arrival of the up edge against the dn edge, so the PFD's noise is taken on both paths from the inputs to up and dn (six stages each) and referred to the input edges. The reset path is common to both pulses and is left out. Each stage is held at its trip point: its gates on the path input are cut from that net and driven by an ideal source, gates on nets that switch after the edge (upn and dnn on the edge gates) are held at their level before it, and DC sweeps of the PFD alone put the stage's output at VDD/2. .noise of the stage's output at that point, with the pump as load, gives the thermal noise integrated to 1 THz, and the output's slew at its crossing comes from a transient with ref and fb rising together through kit buffers. The table below gives each stage of the ref path.

==========  ===========  ===========  ==========
Node        Noise, rms   Slew         Edge, rms
==========  ===========  ===========  ==========
refb        2.909 mV     32.97 V/ns   88.2 fs
ref_gate    2.439 mV     7.48 V/ns    326.1 fs
upn         1.245 mV     12.68 V/ns   98.2 fs
up_buf1     1.611 mV     22.88 V/ns   70.4 fs
up_buf2     1.461 mV     30.30 V/ns   48.2 fs
up          1.604 mV     31.20 V/ns   51.4 fs
==========  ===========  ===========  ==========

The fb path gives the same figures within 1%, except fb_gate at 1.901 mV and 254.5 fs. The twelve stages give 475 fs rms an edge pair, one sample a reference cycle, which is a white timing density of 2 sigma^2 / f_ref = 9.0e-33 s^2/Hz. Flicker at each node is taken as a slow shift of its crossing (v / slew), which brings the density to 3.35e-32 s^2/Hz at 1 MHz. With the loop this is 0.44 ps. The method is an estimate. The noise bandwidth of the held stage stands for the one the edge sees, the stages are taken as independent, and the stages after the held node settle at their own DC response to it, which sets the node's Miller load. At fbb an earlier version, seeded from sweeps that held the pump and V2I too, settled with the stages after the node switched and gave 3.403 mV against 2.915 mV, and ref_gate and fb_gate differ by as much (2.44 against 1.90 mV in mirrored circuits), so the stage figures are good to about 30%, which does not matter against the bias path.

10.17 Cost
----------
The sources run once in the noise bench, after the operating point that the bench finds for every source (117 and 137 s of ngspice CPU at tt in the two runs above, on two workers). The table below gives the sources' own runs, each timed alone with ``/usr/bin/time`` on the decks that the run on commit a50d622 wrote.

==============================  =====  ===============  ==========
Run                             Runs   CPU a run        CPU
==============================  =====  ===============  ==========
Bias-line shifts (35 ns)        4      9.9 to 11.4 s    41.4 s
V2I .noise, three outputs       1      1.8 s            1.8 s
Pump .noise                     1      2.2 s            2.2 s
Filter .noise                   1      0.2 s            0.2 s
PFD edges (2.5 ns)              1      7.4 s            7.4 s
PFD trip sweeps                 12     0.6 to 1.4 s     11.0 s
PFD stage .noise                12     1.6 to 6.6 s     31.6 s
All                             32                      95.5 s
==============================  =====  ===============  ==========

The command itself reported 95 s of ngspice CPU for the sources, on two workers, and about 10 s of Python over the whole command, most of it reading the ASCII noise files (7 to 8 MB each for the V2I and the pump). The shifts are 43% of it. Before the PFD's trip sweeps were moved to the PFD alone (commit 252137d) they cost 5.8 to 43.6 s each, because the pump and V2I were swept with it, and the stage runs needed source stepping from a fresh operating point (about 5 s each) until they were seeded with the sweeps' node voltages. Nothing was cut from the shifts, which keep 100 steps a cycle.

10.18 Noise bench at tt
-----------------------
The noise bench (``bench/noise.py``) finds the operating point as the loop bench's first step does (the search rule's band at N = 12 from the fits' vmid sweep, the block fits with that band's curve, the lock vctrl and Kvco from the fitted curve, and the table's code), runs the ring's sources (notes 10.5 to 10.9) and the bias path's, pump's, filter's and PFD's (notes 10.10 to 10.17), measures the core's supply power in an open-loop run at the lock (note 10.4), and shapes every source by the model's loop (notes 10.1 to 10.3). It fails when a source module is missing or raises, when a source's density is not finite and positive on the grid, or when a figure it returns is not a number. Until the sources existed the chain was run end to end with made-up spectra outside the tree, which only showed that it works.

``signoff sim signoff/orplex.toml noise --corner tt -j 1 --out build/noise-tt`` on commit 40d2d57 (schematic with estimated wire loads, model shaping, reference noiseless) gave the figures below, each a model estimate from .noise and the ISF. The jitter is the on-time figure, which is the larger. The bench prints every source's own figures beside its share.

=============================  ===========  ===========  ==============
Source                         On-time      Near lock    Share, on-time
=============================  ===========  ===========  ==============
Ring thermal                   6.592 ps     5.419 ps     11.18%
Ring flicker                   1.839 ps     1.130 ps     0.87%
Bias path, control, thermal    6.856 ps     5.638 ps     12.09%
Bias path, control, flicker    6.549 ps     4.021 ps     11.03%
Bias path, sum side, thermal   13.686 ps    9.831 ps     48.16%
Bias path, sum side, flicker   7.539 ps     4.337 ps     14.61%
Pump                           0.703 ps     0.658 ps     0.13%
Filter resistor                2.703 ps     2.067 ps     1.88%
PFD edges                      0.444 ps     0.513 ps     0.05%
Sum                            19.720 ps    14.107 ps    100%
=============================  ===========  ===========  ==============

The free-running phase noise of the ring and the bias path at 1 MHz is -86.47 dBc/Hz. The core took 4.939 mW in the open-loop run, so the figure of merit is -207.17 dB. The bias path gives 93% of the variance, and its sum side alone (13.69 and 7.54 ps) is over the ring's whole line. The row (15 ps) is not met, and its mend is the bias path (note 10.13).

The bench took 625 s of ngspice CPU and 6 min 9 s of wall time on two workers (operating point 140 s, ring sources 348 s, bias path, pump, filter and PFD sources 104 s, supply power 33 s, shaping 0.1 s of Python), in 80 ngspice runs. The operating point is the loop bench's first step and was not cut. The two long transients of the ISF are a third of the bench.

10.19 Floor filter at 200 kOhm
------------------------------
The floor filter's resistor XRF is doubled to 200 kOhm (rppd, w = 0.5 um, l = 380 um) with the same 1 pF gate capacitor XCF, which lowers the filter's corner from 1.41 MHz to 701 kHz at tt and 27 C (0.23 us) and to 640 kHz at ss and 125 C (0.25 us). The corner is read from the AC transfer from nb to nf in a development deck of the V2I with the noise bench's frozen ring load (not committed). The reference devices' noise above the corner is cut by about 6 dB where the loop no longer suppresses it. The resistor's own noise stays about as it was, because its density doubles while the corner halves. The RC carries no DC current except XCF's gate leakage, so the operating point stays. The added area is 190 um of 0.5 um rppd.

``python -m orplex.bias_noise --corner tt --out build/bn-a1b`` on commit 63f9892 gave the figures below against the same command on commit 3d3820f (schematic with estimated wire loads, model's loop, estimate). The lock point stayed at band 3 and 0.6194 V (0.6192 V before), with a slope of 678.9 MHz/V (678.7 MHz/V before).

=========================  ============  ============
Figure                     3d3820f       63f9892
=========================  ============  ============
Floor chain, thermal       10.06 ps      8.75 ps
Floor chain, flicker       4.95 ps       4.24 ps
Bias path at 1 MHz         -86.9 dBc/Hz  -87.6 dBc/Hz
Bias path with loop        18.26 ps      17.37 ps
=========================  ============  ============

The static behaviour and the rows stay. ``signoff sim signoff/orplex.toml vco --corner C -j 1 --out build/a1b-vco-C`` for tt, ss and ff on commit 63f9892 (schematic with estimated wire loads) gave the figures below against the last CI run on commit 2d07d78, whose V2I differs only in XRF. No band at any level moved more than 0.084% at tt, and a_lock moved by 0.001 at most, so the pump-current table stands.

======  =====  ========================  ========================  ===============  ===============  ===============  ===========
Corner  Temp.  f_lo_mhz                  f_hi_mhz                  overlap_pct      a_lock           span_min         Largest move
======  =====  ========================  ========================  ===============  ===============  ===============  ===========
tt      -40 C  238.63 / 238.61           1040.24 / 1040.01         95.66 / 95.64    1.025 / 1.025    2.783 / 2.783    0.084%
tt      125 C  286.04 / 285.92           919.89 / 919.91           90.46 / 90.47    0.797 / 0.797    1.931 / 1.932    0.066%
ss      -40 C  247.15 / 247.15           848.90 / 848.95           94.55 / 94.55    0.827 / 0.827    2.267 / 2.267    0.040%
ss      125 C  292.17 / 292.14           782.98 / 782.82           89.23 / 89.22    0.642 / 0.642    1.693 / 1.692    0.041%
ff      -40 C  217.41 / 217.39           1224.77 / 1224.75         97.18 / 97.17    1.359 / 1.358    3.485 / 3.485    0.045%
ff      125 C  273.16 / 272.70           1034.35 / 1033.87         93.04 / 93.06    0.953 / 0.952    2.294 / 2.298    0.201%
======  =====  ========================  ========================  ===============  ===============  ===============  ===========

The move at ff and 125 C comes from XCF's gate leakage, whose drop across XRF doubles with the resistor (nb less nf at vctrl = 0.3 V is 1.14 mV against 0.57 mV, and the floor current is 0.3% lower, in the development deck). ``signoff sim signoff/orplex.toml model --corner tt -j 1 --out build/a1b-model-tt`` on the same commit (model on block fits from the schematic with estimated wire loads, 660 s of simulator CPU and 6 min of wall time) gave the figures below (CI run first, then this commit).

======  ===============  ===============  ===============  ===============  ===============  ==============  ===============
Temp.   bw_min_mhz       bw_max_mhz       pm_min_deg       window (mV)      lock_us          Bias start      V2I pole, 0.3 V
======  ===============  ===============  ===============  ===============  ===============  ==============  ===============
-40 C   1.659 / 1.664    2.452 / 2.460    48.75 / 48.69    176.0 / 176.1    11.24 / 11.26    463 / 839 ns    39.9 / 39.9 MHz
125 C   1.328 / 1.332    2.100 / 2.107    50.18 / 50.17    170.1 / 170.2    11.12 / 11.16    560 / 960 ns    33.3 / 33.7 MHz
======  ===============  ===============  ===============  ===============  ===============  ==============  ===============

The same bench at ss (``--corner ss --out build/a1b-model-ss``, same commit, 656 s of simulator CPU) gave the figures below in the same order. bw_min_mhz at 125 C was already under 1 MHz in the CI run.

======  ===============  ===============  ===============  ===============  ===============  ==============
Temp.   bw_min_mhz       bw_max_mhz       pm_min_deg       window (mV)      lock_us          Bias start
======  ===============  ===============  ===============  ===============  ===============  ==============
-40 C   1.034 / 1.036    1.674 / 1.680    53.01 / 53.06    194.5 / 194.5    11.20 / 11.22    480 / 868 ns
125 C   0.960 / 0.961    1.343 / 1.345    53.67 / 53.84    195.9 / 196.0    11.12 / 11.14    567 / 963 ns
======  ===============  ===============  ===============  ===============  ===============  ==============

The bias start (en to the ring within 1%) grows by about 0.4 us and stays well inside the 2.2 us of BIAS, and lock_us rises by 0.02 to 0.04 us. The fit's bias run no longer settles within its first 1 us window and is repeated at 2 us at both temperatures, which raises the model bench's simulator CPU at tt from 255 and 242 s in the CI run to 334 and 326 s. Since the planted filter fault reruns this bench at all ten corner runs, a first window of 2 us in the fit would save the wasted 1 us run. The V2I's fitted lag at 1 MHz fell slightly at every level except 0.9 V at -40 C (1.01 to 1.02 deg), most at 0.6 V and -40 C (1.07 to 0.89 deg). Its cause was not traced further, although nb, the filter's input, is also the gate line of the amplifier's NMOS tail. The fitted pole at 0.3 V was already under the architecture's 40 MHz at 125 C and is unchanged. XRF's own thermal noise is now the largest floor generator (5.21 ps alone), while XBP1, XBP2 and XBN1 fell from 4.21, 4.05 and 3.59 ps to 3.09, 2.98 and 2.63 ps.

10.20 Floor filter with a larger capacitor, not kept
----------------------------------------------------
The first form of this change followed design review R30's bound directly. XRF was cut to 25 kOhm (l = 47.5 um) and XCF widened to an NMOS gate of 40 by 40 um in four fingers (1600 um², 18.0 pF at tt), which put the corner at 362 kHz at tt (0.44 us), 331 kHz at ss and 125 C (0.48 us) and 391 kHz at ff and -40 C (0.41 us). ``python -m orplex.bias_noise --corner tt --out build/bn-a1`` on commit 4ed3ca3 gave 15.44 ps for the bias path with the loop (18.26 ps before), -89.0 dBc/Hz at 1 MHz, and the floor chain's thermal and flicker parts fell to 4.87 and 2.92 ps. It was taken back on commit 9b3d59e for two reasons.

First, the model bench failed at tt (``signoff sim signoff/orplex.toml model --corner tt -j 1 --out build/a1-model-tt`` on commit 4ed3ca3, 1186 s of CPU and 14 min of wall time), because the fit's bias start-up run was still settling at the end of its longest window, 4 us, at both temperatures (-0.31% at -40 C and -0.71% at 125 C between the last two shares of the window). At -40 C the ring in that run climbed from 600.8 MHz at 0.1 us through 643 MHz at 1 us to 703 MHz at 3.9 us. A transient of the V2I alone from en (development deck with the noise bench's frozen ring load, vctrl at 0.6 V, 4 us at a 1 ns step, not committed) shows the cause. XCF is charged from nb, and the beta multiplier has only its own 10 uA for it, so nb sagged to 0.36 V at 0.1 us against its final 0.44 V, the start-up kick stayed active, and nb was still 2 mV short after 4 us. With the drawn filter nb, nf and vbn were within 1 mV of their final values 0.76 us after en at tt and -40 C, 0.83 us at ss and -40 C and 0.91 us at ff and 125 C. Because the needed charge, and not the time constant alone, sets the delay, every form with more capacitance settled later in the same deck, as the table below shows. The MIM forms use one cap_cmim plate each, so they have no gate leakage. Re-using XE3 as a switch across XRF while the start-up node st is high did not help (3.68 to 3.88 us with 25 kOhm and 1600 um²), because the charge still comes from nb.

==================================================  =========  ==============  ==============
Floor filter                                        Corner     Bias path       nb, nf, vbn
                                                    at tt      (trial)         within 1 mV
==================================================  =========  ==============  ==============
100 kOhm and 1 pF of gate (as drawn)                1.41 MHz   18.22 ps        0.76 to 0.91 us
200 kOhm and 1 pF of gate (kept)                    701 kHz    17.35 ps        1.36 to 1.53 us
300 kOhm and 1 pF of gate                           464 kHz    16.85 ps        1.96 to 2.18 us
100 kOhm and cap_cmim 36 by 36 um, 1296 um²         824 kHz    17.01 ps        1.41 to 1.93 us
100 kOhm and cap_cmim 50 by 50 um, 2500 um²         433 kHz    16.02 ps        2.62 to 3.39 us
25 kOhm and 1600 um² of gate                        362 kHz    15.46 ps        over 4 us
Buffered by a 40 uA diode, 25 kOhm and 1600 um²     362 kHz    15.64 ps        2.61 to 2.80 us
==================================================  =========  ==============  ==============

The trial column sums the V2I's devices from its noise run alone, with the sensitivities and the loop of the run on commit 3d3820f (development runs on copies of the cells, not committed), which gives 18.22 ps as drawn against the bench's 18.26 ps. The settling column covers tt and -40 C, ss and -40 C and ff and 125 C. A floor filter at R30's 0.5 us therefore needs its own source, such as the buffered form in the last row, where nb settled within 0.3 us and only the filter's own RC remained (about six time constants to 1 mV). It adds two devices that the noise bench must place in its floor entry, and 40 uA.

Second, the gate capacitor leaks. Its gate current through XRF lowered nf against nb at vctrl = 0.3 V by 0.43 mV at tt and 125 C (0.15 mV as drawn) and by 1.53 mV at ff and 125 C (0.57 mV), and the floor current at ff and 125 C by 1.3%. ``signoff sim signoff/orplex.toml vco --corner ff -j 1`` on commit 4ed3ca3 gave f_lo_mhz of 270.93 at 125 C against 273.16 in the last CI run, and the largest move of any band and level there was 0.96%. At tt the largest was 0.25% (bands 0 to 7 at 0.3 V and 125 C), a_lock moved from 1.025 and 0.797 to 1.027 and 0.798, and at ss no level moved more than 0.075%. Since the leakage's drop scales with the time constant, a slow filter with a gate capacitor also moves the floor at the fast hot corner.

10.21 Transconductor degeneration, not kept
-------------------------------------------
At the lock point (tt, 27 C, vctrl = 0.6192 V) XPT carries 51.7 uA with a transconductance of 0.42 mS, and XRPI is 293 Ohm, so gm R is only 0.12. The local loop holds XPT's drain current, so its channel noise moves g by i/gm and reaches every copy as k i/(1 + gm R), with R the degeneration at XPT's own source. XRPI and every copy's degeneration (XRPN, XRPX, XRPU and XRPC) were lengthened together by a factor F, which keeps the ratios. The table below gives the trials on copies of the cells of commit 4ed3ca3 (with the 0.44 us filter of note 10.20). L is the local loop gain at 1 kHz by the series-source break of design note 2.25 at vctrl = 3VDD/4, and the pole is the NMOS path's from the tuning module's first_fall in the deck of v2i_pole (development runs, not committed).

=====================================  ========  ========  ========  ========
Figure                                 F = 1     F = 2     F = 3     F = 4
=====================================  ========  ========  ========  ========
Bias path with loop (trial)            15.46 ps  14.82 ps  14.32 ps  13.93 ps
L, ss, 1.14 V, -40 C                   81.6      67.7      55.7      44.8
L, ss, 1.14 V, 125 C                   34.0      23.2      9.3       2.0
L, fs, 1.14 V, 125 C                   25.2      13.4      2.9       0.86
L, tt, 27 C, vctrl = 0.9 V             60.3      47.2      34.5      19.5
Pole at 3VDD/4, ss, 125 C              47.7 MHz  39.3 MHz
Pole at 3VDD/4, fs, 125 C              41.3 MHz  35.3 MHz
Pole at 3VDD/4, sf, 125 C              52.6 MHz  42.7 MHz
=====================================  ========  ========  ========  ========

At ss and -40 C, the point that the architecture names, L stays above 10 up to F = 4. The hot corners set the limit, because XPT already sits at the edge of saturation at 3VDD/4 there (0.26 V across it at ss and 125 C against a saturation voltage of 0.29 V), and every added millivolt across XRPI comes out of that. F = 2 already puts the pole under 40 MHz at ss and fs at 125 C, so no factor was kept. The gain is small for a second reason. A degenerated source gives 4kT gm (γ + gm R) / (1 + gm R)² of current noise, so the resistor beats the channel only once its drop exceeds about 2 / (γ gm / I), about 0.3 V here, which is more than XPT's whole headroom at 3VDD/4. XPT's thermal noise is therefore bounded by the window's top, not by its sizing.

10.22 Amplifier mirrors and reference by area, not kept
-------------------------------------------------------
Further causes were tried on copies of the cells, with the trial sums of note 10.20 and the pole runs of note 10.21 at tt, ss, ff, sf and fs (development runs, not committed). The table below lists them with the response's peak over its low-frequency gain at VDD/2, where the V2I already peaks (1.20 at tt and 27 C, 1.34 at ss and -40 C and 1.48 at ff and -40 C as drawn).

==========================================  ==========  ================  ==================================================
Change                                      Bias path   Peak at VDD/2     Other
==========================================  ==========  ================  ==================================================
None (filter of note 10.20)                 15.46 ps    1.20, 1.34, 1.48
Output mirrors at four times the area       14.80 ps    1.81, 2.13, 2.47  XAP4 and XAP6 at 16/1 um, XAN4 and XAN6 at 4/1 um,
                                                                          peaks at VDD/4 and 3VDD/4 too
Folding mirrors at four times the area      15.22 ps    1.37, 1.51, 1.79  XAP3 and XAP5 at 16/1 um, XAN3 and XAN5 at 4/1 um,
                                                                          VDD/4 pole at ss, 125 C 48.0 MHz (54.9 MHz)
Both                                        14.56 ps    2.33, 2.83, 3.69
Floor diode and copies degenerated          14.99 ps                      20 kOhm for XPF and four new resistors, floor at
                                                                          0 V 5.3% low at tt, XNF short of headroom at ss
                                                                          and 125 C
Reference, its tails and XNF at 4 um        17.06 ps    1.21, 1.35, 1.51  same W/L, on the drawn filter (18.22 ps), floor
                                                                          2.3 to 6.2% low, and with XNF at 5 um 1.7% low to
                                                                          5.1% high, VDD/4 pole at ss, -40 C 40.5 / 39.5
                                                                          MHz (61.4 / 59.3 MHz)
==========================================  ==========  ================  ==================================================

The amplifier's mirrors do not load rv, but each is a pole inside the local loop, and four times the gate area raises the peak at VDD/2 at tt from 1.20 to 1.81 for the output mirrors and to 2.33 for both. The floor diode's degeneration moves the floor's DC level through XNF's drain voltage and adds devices, and the longer reference changes the floor's temperature dependence and slows the amplifier's tails. Each would need the pump-current table generated again, and none was kept.

10.23 Bias path against its 5 ps line (open)
--------------------------------------------
With the filter of note 10.19 the bias path gives 17.37 ps with the loop, still 3.5 times the architecture's 5 ps line and over the specification's 15 ps alone. The table below gives its entries from the noise command on commit 63f9892, with what bounds each one.

=======================  ==========  ==========  ===================================================
Entry                    Thermal     Flicker     Bound found here
=======================  ==========  ==========  ===================================================
Control                  6.84 ps     6.52 ps     Rv, equal to the filter's R, and the amplifier's
                                                 mirrors, poles of the local loop (note 10.22)
Floor chain              8.75 ps     4.24 ps     XCF must be charged by the reference (note 10.20)
XPT and mirrors          8.82 ps     5.09 ps     XPT's headroom at 3VDD/4 when hot (note 10.21)
Bias diodes              2.63 ps     2.41 ps     not tried
=======================  ==========  ==========  ===================================================

No entry can be cut by 3.5 in amplitude by sizing within the present V2I. The floor can reach about 15.6 ps of bias path with a buffered filter source at R30's time constant (note 10.20), which needs two devices and whose own RC took 2.6 to 2.8 us to settle within 1 mV, so the search's first count would have to be judged against R30 again. The sum side then stays near 10 ps from XPT and its copies alone, because XPT's current noise is copied at the full ratio to every line and its degeneration is bounded by the window's top. Meeting the line therefore needs a change of the V2I's architecture, such as a master that carries a larger share of the line current or more headroom above 3VDD/4, and is left open.

10.24 Runs not made
-------------------
For the kept filter the noise command ran at tt only, the model bench at tt and ss, and the vco bench at tt, ss and ff. sf and fs were not run with either bench, and the model bench was not run at ff. The enable start-up of the whole loop was judged only through the model bench's bias run at tt and through development transients of the V2I. The trials of notes 10.20 to 10.22 are development runs, and only the floor filter forms of commits 4ed3ca3 and 63f9892 went through the noise command itself. The pump-current table was not generated again, because no band moved by more than 0.2% and a_lock by more than 0.001. Design notes 2.23, 2.29 and 9.4 and the floor figures of notes 10.12 and 10.13 still describe the 100 kOhm filter.

10.25 Noise bench with the 200 kOhm floor filter
------------------------------------------------
The fit's bias run now starts with a 2 us window in place of 1 us, because with the floor filter of note 10.19 its first window no longer settled at tt and ss and every run was made twice. ``signoff sim signoff/orplex.toml model --corner tt -j 1 --out build/model-tt2`` on commit ed77da1 gave a bias start of 838.7 and 960.4 ns at -40 and 125 C in one run each, the rows as in note 10.19, and 278 and 291 s of simulator CPU a run against 240 to 258 s in the last CI run.

``signoff sim signoff/orplex.toml noise --corner tt -j 1 --out build/noise-tt2`` on the same commit (schematic with estimated wire loads, model shaping, reference noiseless) gave the figures below, each a model estimate from .noise and the ISF, against the run of note 10.18.

=============================  ============  ============  ==============
Source                         40d2d57       ed77da1       Share, ed77da1
=============================  ============  ============  ==============
Ring thermal                   6.592 ps      6.588 ps      12.16%
Ring flicker                   1.839 ps      1.841 ps      0.95%
Bias path, control, thermal    6.856 ps      6.853 ps      13.15%
Bias path, control, flicker    6.549 ps      6.542 ps      11.99%
Bias path, sum side, thermal   13.686 ps     12.742 ps     45.47%
Bias path, sum side, flicker   7.539 ps      7.081 ps      14.04%
Pump                           0.703 ps      0.704 ps      0.14%
Filter resistor                2.703 ps      2.706 ps      2.05%
PFD edges                      0.444 ps      0.444 ps      0.06%
Sum, on-time gain              19.720 ps     18.897 ps     100%
Sum, gain near lock            14.107 ps     13.694 ps
=============================  ============  ============  ==============

The free-running phase noise of the ring and the bias path at 1 MHz is -87.07 dBc/Hz, and the figure of merit is -207.54 dB with the run's 4.939 mW. The bench took 512 s of ngspice CPU and 5 min 7 s of wall time in 80 ngspice runs (operating point 120 s, ring sources 275 s, bias path, pump, filter and PFD sources 87 s, supply power 30 s). The jitter row stays unmet at 18.90 ps after the three attempts of notes 10.19 to 10.22, and the bias path is its cause (note 10.23).

11. Ring layout
===============

11.1 Floorplan
--------------
The ring is drawn by the klayout.db script layout/orplex_ring.py from the kit's PCells (nmos, pmos, rppd, ptap1) and one plain n-well tie cell. It reads the devices and sizes from the ring's schematic and places all 110 in a single row with their active areas on one line. Drains, sources and resistor ends are strapped on Metal1 to a Metal2 stub that climbs to a Metal3 track in the channel above the row. Gate fingers are joined by a poly bar below the active and contacted once, 1 um below it, and the gate stub drops to a track in the channel below. A net with pads in both channels is joined by one vertical Metal4 link inside both of its spans. The cell measures 611.3 by 77.8 um (47,525 um2, signoff's figure orplex_ring.area_um2 in ``signoff run signoff/ring.toml`` on commit 24c366a). The four 36 um rppd sources take a quarter of the row's length. A larger bank only lengthens the middle of the row, because the script places and wires every device from the schematic again. The layout is drawn by ``make ring-layout`` into build/ring/orplex_ring.gds, and doc/ring_layout.png is drawn by ``make ring-png`` with the same script.

11.2 Device placement
---------------------
The row runs from left to right as follows.

===========================  ============================================================
Group                        Devices
===========================  ============================================================
Band decode                  XIN2 to XIN0, then XIP2 to XIP0
Stage PMOS                   XPS0 to XPS3, XPW0 to XPW3
Ring NMOS                    XNW0 to XNW3, XL0 to XL3
Bank units                   XCN and XCP by node (0 to 3), bit 2 to bit 0
Bank switches and keepers    XSP, XKN, XSN, XKP by node, bit 2 to bit 0
Sources and tails            XNS0 to XNS3, XT02, XT13
Resistors                    XRN0 to XRN3, XRT02, XRT13, XRP0 to XRP3
===========================  ============================================================

Every device that touches a ring node (XPW, XNW, XL, XCN, XCP) sits in one stretch of the row, so the ring tracks span 190.3 um. Each run of PMOS shares one n-well. Well and substrate ties are placed at every change of device type and about every 12 um, against the deck's 20 um latch-up rules (LU.a, LU.b). The kit's ntap1 also draws nBuLay, which merges with the buried layer that the deck grows under a wide well and broke NBL.a even at 1 um, so the script copies its other layers into a plain cell. Multi-finger devices keep the schematic's ng, and every strip gets its own stub.

11.3 Symmetry of n0 to n3
-------------------------
The first drawing (commit 4121a1d) put the ring tracks side by side with the other nets in name order. Adjacent ring tracks coupled by 37 to 39 fF, and n0, the outer one, had only one ring neighbour, so the ring nodes carried 65.8 to 95.7 fF. With the ring tracks shielded and their stubs made equal (commit e2c3c96) the totals agreed within 3.3%, but the quad bench still gave 7.285 deg at tt against 0.153 deg on the schematic (``signoff sim build/ring/probe.toml quad --corner tt -j 1 --schematic``). The ring links stood side by side (4.46 fF from n0 to n1, 2.91 fF from n0 to n2), and the tail t13 lay beside the vdd track with 39 fF to it while t02 had none. The drawing now follows four rules:

- n0 to n3 lie in a band next to the row, each between two vss shields, on the same span. The order is reversed below the row, so every ring link has the same length.
- Every ring stub runs to the far edge of its band, so it crosses the other three ring tracks whichever track is its own.
- The latch tails and the stage nets (vp, vn, sp, sn, st) also lie one between two shields, with a common span in each family.
- The four ring links are 10 um apart and other links keep 3 um from them. Ring devices of different nodes stand 3 um further apart than the 1 um device gap.

The extracted wiring capacitance of each ring node and its coupling to the others is given below (``signoff extract build/ring/probe.toml orplex_ring``, Magic, capacitance only, commit 24c366a).

=====  ===========  ==========  ==========  ==========  ==========
Node   Total (fF)   to n0       to n1       to n2       to n3
=====  ===========  ==========  ==========  ==========  ==========
n0     72.54        ...         1.75        1.01        1.34
n1     72.80        1.75        ...         1.64        1.04
n2     72.41        1.01        1.64        ...         1.69
n3     72.64        1.34        1.04        1.69        ...
=====  ===========  ==========  ==========  ==========  ==========

The quad bench, run on the extracted ring with the schematics of the V2I, the buffers and the divider, gave the quadrature errors below. Each run is ``signoff sim build/ring/probe.toml quad --corner C -j 1``, at no mismatch, on commit 24c366a. The configuration build/ring/probe.toml is a scratch copy of signoff/ring.toml that lists the three other cells as schematics and uses the schematic with XSN00 to XSN30 at 0.18 um (note 11.4), and it is not committed.

======  ==========  =======  ===========  ================  ==============================
Corner  Error       Band     vctrl        Frequency         Bands at vmid (MHz)
======  ==========  =======  ===========  ================  ==============================
tt      0.139 deg   4        0.6021 V     599.75 MHz        534.1 (band 2) to 704.1 (band 7)
ss      0.160 deg   7        0.8659 V     598.51 MHz        422.8 (band 2) to 537.7 (band 7)
ff      0.142 deg   1        0.6260 V     600.44 MHz        567.8 (band 0) to 744.8 (band 4)
======  ==========  =======  ===========  ================  ==============================

The ring nodes now carry 72.5 fF of wire in place of the schematic's 3 fF estimate. At tt the bands read at vmid moved down by about one band (band 4 runs 598.4 MHz against 660.2 MHz on the schematic). At ss and 125 C band 7 reaches 600 MHz only at vctrl = 0.866 V, so the slow corner is left with little margin at the top of the window. This belongs to the extraction factor and the loop on the extraction, which are not part of this work. Doubling the ring band's pitch to 4.8 um was tried and gave 70.2 fF a node for 59,262 um2, so it was not kept. Most of the load comes from the two 190 um ring tracks of each node and their shields, and a shorter span needs the bank units in a second row.

11.4 DRC and LVS
----------------
The schematic gave the four smallest bank switches (XSN00 to XSN30) w=0.1825u, which is off the kit's 5 nm grid. The PCell draws 0.18 um, 1.4% under, and 0.185 um would be 1.4% over, so neither was within signoff's 1% and no drawing could match. The schematic now gives 0.18u, which moves each switch's resistance by 1.4% in the unit that switches the least capacitance. The 3 fF and 10 fF wire estimates (XW0 to XWB0) are ideal elements that LVS refuses, so ``make ring-layout`` also writes build/ring/orplex_ring.spice, the schematic without its cparasitic lines, and signoff/ring.toml names that file. The extraction replaces those estimates.

``make ring-layout`` and ``signoff run signoff/ring.toml`` on the merged tree with the 0.18u switches gave the results below (58.6 s of wall time and 2.4 CPU minutes).

==========  ========  ====================================================================
Check       Result    Remarks
==========  ========  ====================================================================
lock        pass      ring.limits.toml unchanged
drc         pass      zero markers in the kit's main and extra rules; density and antenna
                      rules are not run
lvs         pass      every device, net and port of orplex_ring
pex         pass      4,359.5 fF of wiring, capacitance only
spec        fail      ring_quadrature met on the extraction, but not counted (note 11.5)
==========  ========  ====================================================================

11.5 Quadrature on the extraction
---------------------------------
bench/quad.py instantiates orplex_v2i, orplex_buf and orplex_div beside the ring and looks up their inner nets in the netlist that signoff writes, so signoff/ring.toml lists those three with their schematics and no layout, and the quad bench takes all four cells. In the run of note 11.4 the extracted ring gave 0.139 deg at tt (band 4 picked), 0.160 deg at ss (band 7) and 0.142 deg at ff (band 1), without mismatch, against the row's 5 deg. signoff does not count the row, because the bench's other three cells have no layout yet, and it stands on the pending list until they are drawn or the row can be judged on the ring alone.

At ss and 125 C the search read band 7 at only 537.7 MHz at vmid on the extraction, so N = 12 locks near 0.866 V, above the window's top. Each ring node carries 72.4 to 72.8 fF of wire against the schematic's 3 fF estimate, and at tt the bands dropped by about one. The range must be restored by scaling the V2I's current with Rv, its mirrors and the pump fraction together (architecture section 3), and the bank's units must be rescaled against the extracted fixed load. Neither is done, the rows of signoff/orplex.toml still run on the schematic, and the planted bank-bit fault is not drawn. Mismatch and the sf and fs corners were not run on the extraction, and the long Metal3 band lines (band and bandb, 106 to 251 fF each) were not shortened.

11.6 Characteristics against the drawn ring and mismatch
--------------------------------------------------------
The README and the datasheet gave three characteristics that the part does not hold. The range row was shown as met with no word of the drawn ring, although on the extraction band 7 at ss and 125 C reaches 600 MHz only near 0.866 V, above the window's top at 1.14 V (598.5 MHz at 0.866 V, note 11.3). The quadrature row was shown as met under mismatch, although the pooled sigma of 1.426 to 1.780 deg puts about 2% of parts past 5 deg at ss (note 4.8), and only the quad bench's ten fixed samples a corner stayed under it. The pin table still gave the pump unit as 2.5 uA at vmid at tt, the figure of note 6.13, while the loop table of the same datasheet gave the pump bench's 2.74 uA at -40 C and 3.09 uA at 125 C.

The first two misses were shown by runs of the oscillator on the extracted ring that are not among the project's benches. At ss and 125 C band 7 stayed under 600 MHz at the window's top. With the kit's mismatch, samples beyond the quad bench's ten missed 5 deg at sf and fs while the ring nodes stayed close to quadrature, so the spread came from the four buffers, which the schematic shares. Other samples on the schematic ring at sf stayed under 5 deg, so the drawn ring is not shown to be worse. Those runs are not committed and their figures are not given here. For the project's own benches, mismatch and the sf and fs corners are still not run on the extraction (note 11.5).

The characteristics had been written from the rows that signoff judges on the schematic and from the fixed samples, and the pin table had not followed the unit's change. The README's results, the datasheet's sections 2, 6, 7 and 9 and the pending entry quadrature_sigma now state the misses, and the rows stay open under ring_layout and quadrature_sigma.
