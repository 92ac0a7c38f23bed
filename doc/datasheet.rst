=========================================
Orplex PLL clock generator, datasheet
=========================================

1. Description
==============

Orplex is an integer-N charge-pump PLL in IHP SG13G2 1.2 V CMOS. It multiplies a 50 MHz reference by N = 8 to 12 and delivers four quadrature phases at 400 to 600 MHz. The oscillator is an even ring of four current-starved inverters held in oscillation by two NMOS-only cross-coupled latches, one on (n0, n2) and one on (n1, n3). Two latches of the same polarity one stage apart need only the write margin and the high read margin, after "An Optimal Design Method for CMOS Even-Stage Ring Oscillators Containing Plural Latches" (SSDM 2009), Sections 2 and 4. Rising edges run n0, n3, n2, n1 a quarter period apart and give ph0, ph90, ph180 and ph270 through four equal buffers.

The control logic (orplex_ctrl) brings the loop up from reset without software. It biases the loop, searches the oscillator's band with the control voltage held at mid-rail, sets the pump current from a table indexed by band and N, acquires, and watches the lock. This edition covers the analog core, the logic, the jitter estimate and the ring's first drawing. The rows still run on the ring's schematic, and the logic's OpenROAD flow is not built yet. Every analog figure below comes from the schematic with estimated wire loads, and every loop-dynamics figure from the model fitted to those schematics.

.. code-block:: text

    ref ──► PFD ──up/dn──► CP ──► LF ──vctrl──► V2I ──vbp/vbn──► RING ──n0..n3──► BUF x4 ──► ph0 ph90 ph180 ph270
             ▲              ▲ icp[2:0]         ibias, iunit, vmid ◄┘   ▲ band[2:0]            │ (0.5 pF each)
             └───── fb ◄─── DIV (8 + p[2:0]) ◄──────────────────────────────────────────────┘ (from ph0)
    orplex_ctrl (clk_ref): en, hold, band, icp, p ──► analog core        fb ──► orplex_ctrl

2. Pins
=======

The analog core, orplex_core, has the pins below. Codes are most significant bit first.

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Function
   * - ref
     - in
     - 50 MHz reference, CMOS levels
   * - en
     - in
     - bias enable, high runs
   * - hold
     - in
     - high parks both pump currents and ties vctrl to vmid
   * - band2..band0
     - in
     - oscillator band, higher code faster
   * - icp2..icp0
     - in
     - pump current, (code + 1) units, a unit being a 24th of the V2I's sum current (2.74 uA at -40 C to 3.09 uA at 125 C at vmid at tt, pump bench in the CI runs on commits e92bc47 and 3e07664)
   * - p2..p0
     - in
     - divide ratio 8 + p
   * - ph0, ph90, ph180, ph270
     - out
     - quadrature clocks, each into up to 0.5 pF
   * - fb
     - out
     - divided clock to the control logic's counter
   * - vctrl
     - out
     - control voltage, for test only
   * - vdd, vss
     - supply
     - 1.2 V +-5%

The control logic, orplex_ctrl, has the pins below. It drives en, hold, band, icp and p of the core and counts its fb.

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Function
   * - clk_ref
     - in
     - the 50 MHz reference
   * - rst_n
     - in
     - reset, asserted asynchronously and released synchronously
   * - fb
     - in
     - divided clock from the core
   * - addr[3:0], wdata[7:0], we
     - in
     - register port, synchronous to clk_ref
   * - rdata[7:0]
     - out
     - register read data, from the rising edge after the address
   * - en, hold, band[2:0], icp[2:0], p[2:0]
     - out
     - controls of the core
   * - lock
     - out
     - clock-valid flag

3. Operating modes
==================

After reset the sequencer runs the states below without software. lock is set in LOCKED only and is the clock-valid flag, because the output runs off frequency during the search.

.. list-table::
   :header-rows: 1

   * - State
     - Outputs
     - Leaves when
   * - OFF
     - en = 0, hold = 1
     - CTRL.en is set
   * - BIAS
     - en = 1, hold = 1, band 4
     - 110 reference cycles have passed, so C1 has charged to vmid through the zero resistor
   * - SEARCH
     - hold = 1, N latched
     - three binary steps from band 4 are done, each 8 cycles of settling and a 32-cycle count, and then one 67-cycle count over the band and its upper neighbour, which takes the upper band on 67 or fewer, 156 cycles in all
   * - ACQUIRE
     - hold = 0, pump code from the table
     - 256 reference cycles in a row add exactly one fb count each (to LOCKED); a 128-cycle count off by more than one in the same direction as four windows earlier moves the band that way, and so does a second slip after 64 or more clean cycles in the same band and direction, twice at most in all; 16 windows without lock lead to FAIL
   * - LOCKED
     - lock = 1
     - a reference cycle adds other than one fb count; lol is set, and with auto_relock the band is kept and ACQUIRE tried; a second slip in the same band and direction moves the band, or starts a new search where no step is left
   * - FAIL
     - hold = 1, cal_fail = 1 (sticky)
     - 16 windows have passed (to BIAS)
   * - LOST
     - hold = 0
     - auto_relock is set (to ACQUIRE)

Any change of NDIV or of the manual band restarts the sequence at BIAS. N = 13 to 15 reach the divider, lie outside the specification, set STATUS bit 3 and use the N = 12 column of the pump-current table.

4. Registers
============

The register port is synchronous to clk_ref. A write takes effect on the rising edge at which we is high. The registers are listed below.

.. list-table::
   :header-rows: 1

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
     - 0 lock, 1 lol, 2 cal_fail, 3 N above 12, 6:4 state (0 OFF to 6 LOST)
     - 0x00, then 0x10 (BIAS)
     - read; bits 1 and 2 clear on a written one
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
     - generated from the model fits
     - read and write; columns 5 to 7 read 0
   * - 0x6
     - COUNT
     - 7:0 count of the last search or acquisition window
     - 0x00
     - read

5. Loop
=======

The loop's blocks are listed below with their values at tt, as the model bench fits them from the schematics (model bench at tt and -40 C and the loop bench at tt).

.. list-table::
   :header-rows: 1

   * - Quantity
     - Value
   * - Pump current
     - (code + 1) units, the unit being a 24th of the V2I's sum current (2.74 uA at -40 C and 3.09 uA at 125 C at vmid at tt, pump bench)
   * - Filter
     - R = 11.8 kOhm rppd, C1 = 30.3 pF, C2 = 2.02 pF cap_cmim, pole-to-zero ratio 16 (AC fit at tt)
   * - PFD
     - net on-time 1.8 times the offset within 20 ps of zero, 0.9 to 1.0 beyond 100 ps; reset pulse 99 ps
   * - V2I
     - sum current vctrl/Rv plus a 13 uA floor (83.3 uA/V at tt), Rv equal to R; local loop gain 25.1 or more over the window at every corner and both temperature ends; measured gain and lag carried from 0.3 to 10 MHz
   * - Divider delay
     - 1.09 ns from the ph0 edge to the fb edge (loop bench's fit at tt, three-stage fb driver)
   * - Hold path
     - 280 Ohm to vmid

6. Characteristics
==================

The table below gives the characteristics measured so far, from the clean-clone CI run of 2026-12-24 on commit 2d07d78 (README, section 1), which repeated every figure of the sign-off run on commit ab3fba3, and the jitter rows from the noise bench at tt on commit ed77da1. Loop rows come from the schematic with estimated wire loads, the loop-dynamics rows from the model fitted to it. The limits are the specification's.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Condition
     - Value
     - Limit
   * - Phase error, last 20 cycles of the settling run
     - 600 MHz, N = 12, tt / ss / ff
     - 1.46 / 3.90 / 6.24 ps
     - 50 ps at most
   * - Transistor run from a 500 ps step: cycles, count errors, wrong-sign cycles
     - tt / ss / ff
     - 25, 0, 0 / 25, 0, 0 / 25, 0, 0 (9, 11 and 6 late and 15, 12 and 13 early cycles judged for sign)
     - 10 at least, 0, 0
   * - Model against transistors on the same step
     - tt / ss / ff
     - 3.12 / 2.58 / 4.10%
     - 20% at most
   * - Supply power, locked, four buffers into 0.5 pF each
     - 600 MHz, tt / ss / ff
     - 4.977 / 4.324 / 5.634 mW
     - 9 mW at tt (stretch 6)
   * - Loop crossover over every band and N that locks inside the window
     - every corner, -40 and 125 C, 33 to 40 pairs a run
     - 0.960 to 3.301 MHz (goal 1.3 to 2.3 MHz), not met at ss and 125 C and at ff and -40 C
     - 1 to 3 MHz
   * - Phase margin, sampling delay and the V2I's measured lag included
     - every corner, -40 and 125 C
     - 44.47 to 53.67 deg, not met at ff and -40 C (band 6, N = 11)
     - 45 deg at least
   * - Lock distance from the window's ends
     - every corner, -40 and 125 C
     - 148.4 to 201.0 mV
     - 50 mV at least
   * - Cold start, enable to lock, worst N
     - every corner, -40 and 125 C
     - 10.92 to 11.50 us
     - 15 us at most
   * - Lowest output frequency (band 0, VDD/4)
     - every corner, -40 and 125 C
     - 217.41 to 303.96 MHz
     - 400 MHz at most
   * - Highest output frequency (band 7, 3VDD/4)
     - every corner, -40 and 125 C
     - 782.98 to 1224.77 MHz on the schematic; fails on the extracted ring at ss and 125 C, where band 7 reaches 600 MHz only near 0.866 V, above the window's top (598.5 MHz at 0.866 V, quad bench on the extracted ring, commit 24c366a, design notes 11.3 and 11.5)
     - 600 MHz at least
   * - Band overlap, least over adjacent bands
     - every corner, -40 and 125 C
     - 88.86% to 97.18%
     - 10% at least
   * - Divider headroom over the fastest oscillator (band 7, VDD)
     - every corner, -40 and 125 C
     - 25.15% to 27.69%
     - 10% at least
   * - Reference spur
     - every corner, -40 and 125 C
     - -89.31 to -58.04 dBc
     - -30 dBc at most
   * - Integrated jitter, 10 kHz to 25 MHz, reference noiseless (model estimate from .noise and the ring's ISF, schematic)
     - 600 MHz, N = 12, tt, 27 C
     - not met: 18.90 ps rms with the on-time PFD gain, 13.69 ps with the pump charge's gain near lock; the larger is judged
     - 15 ps at most (stretch 12)
   * - Free-running phase noise at 1 MHz, ring and bias path (model estimate, schematic)
     - 600 MHz, tt, 27 C
     - -87.07 dBc/Hz (ring alone -96.5 dBc/Hz)
     - reported
   * - Figure of merit, 10 log10((sigma_t / 1 s)^2 (P / 1 mW)) after Gao, Klumperink, Geraedts and Nauta, "Jitter Analysis and a Benchmarking Figure-of-Merit for Phase-Locked Loops" (IEEE TCAS-II, 2009)
     - 600 MHz, tt, 27 C, jitter and core power (4.939 mW, open-loop run at the lock) of the noise bench's run
     - -207.54 dB
     - reported
   * - Area
     - 
     - orplex_ring 47,525 um2 as first drawn (one row, signoff/ring.toml, DRC and LVS clean); the other blocks are not drawn
     - reported only

The jitter is an estimate, because ngspice has no periodic noise analysis and its devices are silent in a transient. Each source is simulated where it enters the loop, the ring's own devices through its impulse sensitivity function and .noise at 16 points of its cycle, the V2I's through .noise on vbn and vbp and the ring's measured sensitivity to each line, and the pump, filter and PFD through .noise at their lock bias. Every source is shaped by the model's loop at tt, and the reference is taken as noiseless (design notes 10.1 to 10.25). The phase error that a noiseless settling run shows from cycle to cycle is deterministic and is not part of it. The plot below gives the phase noise by source. The bias path gives 85% of the variance, led by the thermal noise of the transconductor's copies and of the floor chain, and the ring gives 6.84 ps.

.. image:: phase_noise.png
   :alt: Phase noise at 600 MHz by source and in sum, 10 kHz to 25 MHz, tt

The trade of starving against the band bank is listed below with its noise column, from the figures of the present design. The ring takes its range from the control, and every source referred to vctrl reaches the output through Kvco/f, 1.131 /V at the lock at tt.

.. list-table::
   :header-rows: 1

   * - Range from
     - Effect on range and overlap
     - Power and area
     - Noise
   * - Starving (the control)
     - each band spans 1.693 or more over the window (vco bench), so the bands overlap by 88.86% or more
     - the V2I's sum current follows vctrl, 1.235 mW for the V2I at vmid
     - vctrl-referred sources (amplifier, Rv, filter) enter through Kvco/f of 1.131 /V: 25% of the variance from the V2I's control side and 2.1% from the filter
   * - The band bank
     - three weighted units, steps of 1.05 to 1.08 at vmid, 0.45 of its first size
     - gate capacitance only, no current
     - none of its own (its devices add -274.5 dBc/Hz at 1 MHz); a wider bank would let Kvco/f fall and the vctrl-referred noise with it

7. Ring margins and trade-offs
==============================

The ring's two latches are NMOS, one on (n0, n2) and one on (n1, n3), so they have the same polarity and sit one stage apart. Each latch with the two stages that drive its nodes forms a pseudo-SRAM. The ring can only stick in a state with one node pair low and the other high, and it leaves that state when the latch whose nodes are both pulled up resolves. Two NMOS latches one stage apart therefore need the write margin and the read margin with both nodes pulled up (RSNM_H), and no other. The margins bench traces both pseudo-SRAMs' curves at every band and at vctrl of 0 V and VDD (design notes 2.55). The table below gives the least margins over the ten corner runs of the sign-off run.

.. list-table::
   :header-rows: 1

   * - Margin
     - Least over the ten runs
     - Where
     - Limit
   * - Read margin the placement needs (RSNM_H)
     - 62 mV
     - vctrl = VDD
     - 50 mV at least
   * - Write margin (WSNM)
     - 706.1 mV
     - vctrl = 0 V
     - 50 mV at least

Starving moves the read margin. At vctrl = VDD the stages' PMOS sources carry their largest current, and the latch must hold its low node low against two pull-ups, so the read margin is least there (40 mV at VDD against 354 mV at 0 V with the first 2 um latches at tt, design notes 2.56). The band bank is gate capacitance and does not move the DC margins, and every band gave the same figures. The margin sweep (``make margins-sweep``, design notes 2.57) gives the trade against the latch NMOS width at tt, least over -40, 27 and 125 C.

.. list-table::
   :header-rows: 1

   * - Latch width
     - Read margin, vctrl = 0 V
     - Read margin, vctrl = VDD
     - Write margin, least
   * - 1 um
     - -6 mV
     - -486 mV
     - 905 mV
   * - 2 um
     - 296 mV
     - 18 mV
     - 798 mV
   * - 3 um (drawn)
     - 354 mV
     - 112 mV
     - 749 mV
   * - 4 um
     - 388 mV
     - 176 mV
     - 716 mV
   * - 6 um
     - 420 mV
     - 256 mV
     - 675 mV

A wider latch gains read margin and loses a little write margin, but it loads every ring node. With 4 um latches the ring ran 8 to 16% slower at VDD and band 0 fell to 43.9 MHz at 0 V at tt and -40 C, which delays the escape from the balanced state at start-up, and the gain a at the cold corners rose so far above the hot corners' that one pump code per band and N no longer held the crossover inside 1 to 3 MHz (design notes 2.63 to 2.65). 3 um is the narrowest width with read margin at every corner run.

The placements of the reference's Fig. 7 were run on copies of the ring at tt (design notes 2.58). The table gives the read margin each needs at vctrl = VDD.

.. list-table::
   :header-rows: 1

   * - Placement
     - Margins needed
     - Read margin at VDD
   * - NMOS latches on both pairs, one stage apart (drawn)
     - WSNM, RSNM_H of both
     - 40 mV (2 um latches)
   * - PMOS latches on both pairs, one stage apart
     - WSNM, RSNM_L of both
     - 276 mV
   * - NMOS on (n0, n2), PMOS on (n1, n3)
     - none leaves the stuck states
     - -1200 mV
   * - NMOS and PMOS on (n0, n2)
     - WSNM, RSNM_H and RSNM_L of one pseudo-SRAM
     - 40 mV, with the write failing at 0 V (-270 mV)

PMOS latches would keep more read margin at VDD, because their tail resolves against the stages' weaker NMOS sources, but they oppose the rise, which the starved PMOS sources already limit (design notes 2.66). Complementary latches one stage apart never leave the stuck state, which is the planted fault latch_polarity. Starving against the band bank is traded in design notes 2.21: the ring takes its range from the control, each band spanning 1.692 or more over the window, and the bank only covers the corners' spread.

The output phases' spacing and duty cycle at 600 MHz under mismatch come from the quad bench, and the start-up from the ring bench. The table below gives them from the sign-off run.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Condition
     - Value
     - Limit
   * - Largest departure of an adjacent phase spacing from 90 deg
     - 600 MHz, no trim, 10 mismatch samples at each corner
     - not met under mismatch: 4.179 deg at worst over the ten fixed samples a corner (ss, sample 7, schematic), but the pooled sigma in the next row puts about 2% of parts past 5 deg at ss, and mismatch samples beyond the ten fail at sf and fs (design notes 11.6)
     - 5 deg at most
   * - Pooled sigma of a phase spacing over the 10 samples
     - 600 MHz, tt / ss / ff / sf / fs
     - 1.476 / 1.780 / 1.426 / 1.613 / 1.566 deg, over the plan's 1.2 deg (design notes 4.8)
     - reported
   * - Duty cycle of ph0 to ph270
     - 600 MHz, every corner
     - 50.7 to 55.5%
     - reported
   * - Start-up, full swing in correct order, from presets low, high, mid
     - every band, vctrl 0 V and VDD, 3 samples, every corner, -40 and 125 C
     - not met: partial swing at vctrl = VDD at 25 of 30 runs; the longest good start 5.378 to 23.801 ns (23.801 ns at sf and -40 C with the stricter early verdict of design notes 2.92), and 26.15 ns at ss and 20.27 ns at sf, both at -40 C, over 30 samples of the slowest case (design notes 2.88)
     - 20 ns at most


8. Blocks
=========

The blocks and their measured figures are listed below, each from the bench or development testbench named.

.. list-table::
   :header-rows: 1

   * - Block
     - Structure
     - Measured
   * - orplex_pfd
     - nine-NAND tristate PFD, skewed two-inverter reset delay, matched true and complement outputs
     - reset pulse 68 ps (ff, -40 C) to 143 ps (ss, 125 C) in the model's fits
   * - orplex_cp
     - current steering with binary legs, unit current from the V2I, replica matching amplifier, two-stage dump buffer, buffered hold path
     - static offset -9.42 ps (tt, -40 C) to +7.91 ps (fs, 125 C) in lock (pump bench, sign-off run)
   * - orplex_lf
     - 12 kOhm rppd, 25 plates for C1, two plates for C2
     - zero 0.44 MHz, pole near 7 MHz (tt, AC fit)
   * - orplex_v2i
     - beta-multiplier reference with start-up, filtered floor current (200 kOhm and 1 pF, 0.23 us), threshold-free transconductor (complementary folded amplifier holding vctrl across Rv through a PMOS), current limit above the window that follows VDD/Rv through a replica of Rv held at VDD/4, separate vbp and vbn lines from one summing branch, a sixth of the sum to the pump
     - -3 dB pole 41.4 MHz or more at every corner and both temperature ends, peaking by up to 49% near 100 to 143 MHz at VDD/2 at -40 C (design notes 2.54), 1.235 mW at vmid, lines stopped at 1.11 to 1.16 times their window-top current above the window (tt, development runs, design notes 2.48 and 2.50)
   * - orplex_ring
     - four starved inverters (sources 6x and 1.8x the sum, switches 20 and 7.5 um at 0.26 um), two NMOS latches of 3/0.13 um pairs on tails at 9x the sum, three-bit weighted MOS-capacitor bank (1 : 2.12 : 4.46) at 0.45 of its first size, with its switched-out plates held at a rail
     - a = d ln f / d ln I of 0.642 or more at every pick's lock point, each band spanning 1.693 or more over the window (vco bench, sign-off run), read margin 62 mV or more and write margin 706.1 mV or more (margins bench, sign-off run)
   * - orplex_buf
     - four tapered inverters, first stage 1/2 um at 0.26 um
     - 0.73 mW each at 600 MHz into 0.5 pF (tt, development testbench of the first loop)
   * - orplex_div
     - three TSPC 2/3 cells on the inverted clock, keepers on cell 3's stage-3 outputs, three-inverter tapered fb driver
     - correct to 2.74 GHz at N = 15 (tt, development run), fb edge 63 to 72 ps at ss (development run)
   * - orplex_ctrl
     - sequencer, Gray fb counter sampled on the falling clock edge, lock detector, registers and the 8 x 5 pump-current table
     - 291 flip-flops and 28,000 um2 of mapped cells from Yosys at typical, before the flow

9. Limitations
==============

The rows that have no bench yet stand in the pending list (signoff/pending) with their reasons: the logic's flow. The jitter estimate is 18.90 ps at tt against 15 ps, and the bias path must come down, which needs a change of the V2I's architecture (design notes 10.23). The buffers' and the divider's noise are not in the estimate. The crossover and phase-margin rows are judged over every band and N that locks inside the window, and 12 of the 40 pairs are held by no pump code: bw_high and phase_margin fail at ff and -40 C (3.301 MHz and 44.47 deg at band 6, N = 11) and bw_low at ss and 125 C (0.960 MHz at band 7, N = 10), because a pair's crossover spans 2.2 to 2.85 over the corner runs (design notes 9.31). Two of the failing pairs, band 4 at N = 11 and band 6 at N = 12, are pairs that the search picks at other runs. The ring's start-up rows are not met: at vctrl = VDD the ring nodes' high level stops short of 90% of VDD (down to 77.58% at ff and 125 C), and at ss and -40 C the slowest start took 20.295 ns in the sign-off run and 26.15 ns over 30 samples. The quadrature row is not met under mismatch. The pooled sigma of a spacing is 1.426 to 1.780 deg against the plan's 1.2 deg, so some parts miss 5 deg, and samples beyond the ten fail at sf and fs (design notes 11.6). On the drawn ring the range row fails at ss and 125 C until the V2I's current is scaled for the extracted wiring. The pump's switching charge steps at zero offset, so the transistor loop's gain near lock is 1.4 to 1.6 times the on-time gain on which the crossover is judged (design notes 9.18 and 9.19). In a noiseless settling run the phase error changes by up to 7.67 ps from cycle to cycle at ff (0.28 ps at tt). This is deterministic jitter and is not included in any random jitter figure. The crossings of the supply and temperature ranges were run on the earlier 2 um ring (design notes 9.22). The margin trade-offs, quadrature and duty cycle are in section 7.
