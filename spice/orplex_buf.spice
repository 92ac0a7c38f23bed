* ------------------------------------------------------------------------------
* orplex_buf.spice  ring node to SoC clock load buffer
* ------------------------------------------------------------------------------

.subckt orplex_buf in out vdd vss

* The ring node crosses mid-rail at about 1.8 V/ns, so the rising edge's timing
* offset is the input stage's trip-point offset over that slew. XN1 takes the
* stage's area and XP1 stays weak, so the trip point follows XN1's threshold.
* Each um2 of gate here loads a ring node and slows every band by about 10%.
* The low trip point and the weak XP1 delay every falling edge, so the phases
* stay high for about 70% of the period.

* input stage
XN1  x1   in   vss  vss  sg13_lv_nmos  w=3u   l=0.26u  ng=2   ; 0.78 um2, sets the rising edge's offset
XP1  x1   in   vdd  vdd  sg13_lv_pmos  w=1u   l=0.26u  ng=1   ; weak, keeps the trip point on XN1

* taper
XN2  x2   x1   vss  vss  sg13_lv_nmos  w=3u   l=0.13u  ng=2   ; strong fall offsets the late rise of x1
XP2  x2   x1   vdd  vdd  sg13_lv_pmos  w=5u   l=0.13u  ng=2   ; fast x1 fall, sharp x2 rise
XN3  x3   x2   vss  vss  sg13_lv_nmos  w=8u   l=0.13u  ng=4   ; taper of about 4 from stage 2
XP3  x3   x2   vdd  vdd  sg13_lv_pmos  w=19u  l=0.13u  ng=6   ; strong rise evens the rising and falling delays

* output stage
XN4  out  x3   vss  vss  sg13_lv_nmos  w=28u  l=0.13u  ng=8   ; fall under 80 ps into 0.5 pF at ss
XP4  out  x3   vdd  vdd  sg13_lv_pmos  w=62u  l=0.13u  ng=16  ; rise under 80 ps into 0.5 pF at ss

* wire estimates
XC1  x1   vss  cparasitic  c=2f                               ; wire estimate, local
XC2  x2   vss  cparasitic  c=2f                               ; wire estimate, local
XC3  x3   vss  cparasitic  c=3f                               ; wire estimate, gate line over 16 fingers

.ends orplex_buf
