=========================================
Orplex PLL clock generator, datasheet
=========================================

1. Description
==============

Orplex is an integer-N charge-pump PLL in IHP SG13G2 1.2 V CMOS. It multiplies a 50 MHz reference by N = 8 to 12 and delivers four quadrature phases at 400 to 600 MHz. The oscillator is an even ring of four current-starved inverters held in oscillation by two NMOS-only cross-coupled latches, one on (n0, n2) and one on (n1, n3). Two latches of the same polarity one stage apart need only the write margin and the high read margin, after "An Optimal Design Method for CMOS Even-Stage Ring Oscillators Containing Plural Latches" (SSDM 2009), Sections 2 and 4. Each stage delay is a quarter period, so rising edges run n0, n3, n2, n1 a quarter period apart and give ph0, ph90, ph180 and ph270 through four equal buffers.

This edition of the datasheet covers the first transistor loop, run from preset codes. The control logic (start-up sequencer, band search, lock detection, registers), the loop model and the ring's layout are not built yet. Every figure below comes from the schematic with estimated wire loads.

2. Pins
=======

The top level, orplex_core, has the pins below. Codes are static logic levels from the control logic, most significant bit first.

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
     - pump current, (code + 1) x 5 uA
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

3. Loop
=======

The loop numbers below were set from the plan's oscillator gain and checked on behavioural stand-ins (bench/loop_behavioural.sp, which is not the IP). The behavioural run (`make behavioural`) gave a crossover of 1.59 MHz, a phase margin of 62.2 degrees continuous and 56.5 degrees with half a reference period of sampling delay, and settled within 50 ps in 1.12 us from 20 mV and 1 ns off.

.. list-table::
   :header-rows: 1

   * - Quantity
     - Value
   * - Pump current
     - (code + 1) x 5 uA, unit current vmid / 60 kOhm of the filter's rppd
   * - Filter
     - R = 12 kOhm rppd, C1 = 31 pF, C2 = 2 pF cap_cmim
   * - Zero, pole
     - 0.43 MHz, 7.0 MHz
   * - PFD reset pulse
     - 102 ps at tt, 149.5 ps at ss and 125 C, 76.5 ps at ff and 125 C

4. Characteristics
==================

The table below gives the characteristics measured so far. Each comes from the schematic with estimated wire loads, in the sign-off run of 2026-12-21 (`make check`) unless its line names another run. The limits are the specification's.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Condition
     - Value
     - Limit
   * - Phase error, last 20 reference cycles after lock
     - 600 MHz, N = 12, tt / ss / ff
     - 23.5 / 14.2 / 10.1 ps
     - 50 ps at most
   * - Supply power, locked, four buffers into 0.5 pF each
     - 600 MHz, tt / ss / ff
     - 4.02 / 3.57 / 4.71 mW
     - 9 mW at tt (stretch 6)
   * - Lowest output frequency (band 0, VDD/4)
     - every corner, -40 and 125 C
     - 270 MHz worst (ff, 125 C)
     - 400 MHz at most
   * - Highest output frequency (band 7, 3VDD/4)
     - every corner, -40 and 125 C
     - 658 MHz worst (ss, 125 C)
     - 600 MHz at least
   * - Band overlap, least over adjacent bands
     - every corner, -40 and 125 C
     - 3.8% (ff, 125 C), not met
     - 10% at least
   * - Band picked for 600 MHz and settled vctrl
     - tt / ss / ff
     - band 5, 0.575 V / band 7, 0.483 V / band 3, 0.716 V
     -
   * - Transistor loop run time, 3 us
     - tt, one thread
     - 3338 s
     -

The oscillator rows at fs and -40 C come from `signoff sim signoff/orplex.toml vco --corner fs`, because that run timed out in the sign-off run (design notes, operating point that never finished).

5. Blocks
=========

The blocks and their measured figures are listed below, each from its own development testbench at the corner named.

.. list-table::
   :header-rows: 1

   * - Block
     - Structure
     - Measured
   * - orplex_pfd
     - nine-NAND tristate PFD, skewed two-inverter reset delay, matched true and complement outputs
     - reset pulse 102 ps (tt), 149.5 ps (ss, 125 C); output skew 12 ps or less; 32 uW at 50 MHz (tt)
   * - orplex_cp
     - current steering with binary legs, replica matching amplifier, two-stage dump buffer, buffered hold path
     - up and down within 1.39% over VDD/4 to 3VDD/4 at every corner and code 0, 4, 7; dump node within 16 mV; hold path 456 Ohm at ss and -40 C; 177 uW at code 4 (tt)
   * - orplex_lf
     - 12 kOhm rppd, 25 plates for C1, 2 plates for C2
     - zero 0.427 MHz, pole 7.00 MHz (tt)
   * - orplex_v2i
     - beta-multiplier reference with start-up, filtered floor current, degenerated transconductor, one branch setting vbp and vbn
     - 10 uA to the pump; vmid 0.600 V (tt)
   * - orplex_ring
     - four starved inverters, two NMOS latches on tails, three-bit weighted MOS-capacitor bank
     - ring and V2I 0.93 mW at 630 MHz (tt)
   * - orplex_buf
     - four tapered inverters, first stage 1/2 um at 0.26 um
     - 0.73 mW each at 600 MHz into 0.5 pF (tt); edges 53/48 ps
   * - orplex_div
     - three TSPC 2/3 cells on the inverted clock
     - correct to 2.68 GHz (tt), 1.76 GHz (ss, -40 C), 3.6 GHz (ff); 63 uW at 600 MHz (tt)

6. Limitations
==============

The rows that are not yet met, or have no bench, are listed with their reasons in the pending list (signoff/pending) and in the design notes. The main ones for a user are the ring's start-up from a symmetric state at low current, its compressed control gain above VDD/2, and its rise and fall delay difference at the skewed corners, which costs quadrature.
