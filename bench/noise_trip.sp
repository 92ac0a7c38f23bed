* orplex PFD stage trip points
* ------------------------------------------------------------------------------
* noise_trip.sp  PFD stage trip points
* ------------------------------------------------------------------------------
.param force   = 0
.param held    = 1.2

* Runs after the corner's include lines and the cut PFD's instance with its
* control lines. The PFD is swept alone, because at DC its loads are gates that
* draw no current, and the pump and V2I made each sweep 4 to 30 times slower.

vdd     vdd     0 {vdd}
vforce  force   0 {force}
vheld   held    0 {held}
vref    ref     0 0
vfb     fb      0 0

* PFD idle before the edges
.nodeset v(xpfd.ref_latch)=0 v(xpfd.fb_latch)=0 v(xpfd.ref_set)={vdd} v(xpfd.fb_set)={vdd}
.nodeset v(xpfd.rst)={vdd} v(xpfd.rst_mid)=0 v(xpfd.rst_ref)={vdd} v(xpfd.rst_fb)={vdd}
.end
