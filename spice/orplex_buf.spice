* ------------------------------------------------------------------------------
* orplex_buf.spice  ring node to SoC clock load buffer
* ------------------------------------------------------------------------------

.subckt orplex_buf in out vdd vss

* The ring node crosses mid-rail at about 1.8 V/ns at tt, so the rising edge's
* timing offset is XN1's threshold offset over that slew. XN1 carries the area
* for the quadrature budget and XP1 stays weak, so the NMOS alone sets the trip
* point. Every um2 of gate here loads a ring node. Stages 2 to 4 are skewed
* alternately to even the phases' rise and fall.

* input stage
XN1  x1   in   vss  vss  sg13_lv_nmos  w=8u   l=0.26u  ng=4   ; 2.08 um2, sets the rising edge's offset
XP1  x1   in   vdd  vdd  sg13_lv_pmos  w=2u   l=0.26u  ng=1   ; weak, keeps the trip point on XN1

* taper
XN2  x2   x1   vss  vss  sg13_lv_nmos  w=5u   l=0.13u  ng=2   ; x1 rises slowly through XP1
XP2  x2   x1   vdd  vdd  sg13_lv_pmos  w=8u   l=0.13u  ng=4   ; fast x1 fall, sharp x2 rise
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
