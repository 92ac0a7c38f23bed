* ------------------------------------------------------------------------------
* orplex_buf.spice  ring node to SoC clock load buffer
* ------------------------------------------------------------------------------

.subckt orplex_buf in out vdd vss

* The input stage has a weak PMOS, so x1 rises late on slow ring edges. Stages 2
* to 4 are skewed alternately to cancel it at 200 ps input edges.

* input stage
XN1  x1   in   vss  vss  sg13_lv_nmos  w=1u   l=0.26u  ng=1   ; long for delay matching between the four phases
XP1  x1   in   vdd  vdd  sg13_lv_pmos  w=2u   l=0.26u  ng=1   ; area set by the quadrature mismatch budget

* taper
XN2  x2   x1   vss  vss  sg13_lv_nmos  w=3u   l=0.13u  ng=2   ; strong fall offsets the late rise of x1
XP2  x2   x1   vdd  vdd  sg13_lv_pmos  w=3u   l=0.13u  ng=2   ; small to keep the input stage's load light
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
