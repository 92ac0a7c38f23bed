* ------------------------------------------------------------------------------
* orplex_core.spice  Orplex PLL top level
* ------------------------------------------------------------------------------

* ==============================================================================
* Oscillator with bias, output buffers and divider
* ==============================================================================
.subckt orplex_osc en vctrl band2 band1 band0 p2 p1 p0 ph0 ph90 ph180 ph270 fb ibias iunit vmid vdd vss
xv2i    en vctrl vbp vbn ibias iunit vmid vdd vss          orplex_v2i
xring   vbp vbn band2 band1 band0 n0 n1 n2 n3 vdd vss      orplex_ring

* rising edges run n0, n3, n2, n1
xbuf0   n0 ph0   vdd vss                                   orplex_buf
xbuf90  n3 ph90  vdd vss                                   orplex_buf
xbuf180 n2 ph180 vdd vss                                   orplex_buf
xbuf270 n1 ph270 vdd vss                                   orplex_buf
xdiv    ph0 p2 p1 p0 fb vdd vss                            orplex_div

* wire estimates between blocks
xw_n0   n0    vss cparasitic c=3f
xw_n1   n1    vss cparasitic c=3f
xw_n2   n2    vss cparasitic c=3f
xw_n3   n3    vss cparasitic c=3f
xw_vbp  vbp   vss cparasitic c=10f
xw_vbn  vbn   vss cparasitic c=10f
xw_ph0  ph0   vss cparasitic c=5f
.ends orplex_osc

* ==============================================================================
* Whole loop
* ==============================================================================
.subckt orplex_core ref en hold band2 band1 band0 icp2 icp1 icp0 p2 p1 p0
+ ph0 ph90 ph180 ph270 fb vctrl vdd vss
xpfd    ref fb up upb dn dnb vdd vss                       orplex_pfd
xcp     up upb dn dnb icp2 icp1 icp0 hold ibias iunit vmid vctrl vdd vss  orplex_cp
xlf     vctrl vss                                          orplex_lf
xosc    en vctrl band2 band1 band0 p2 p1 p0 ph0 ph90 ph180 ph270 fb ibias iunit vmid vdd vss  orplex_osc

* wire estimates between blocks
xw_up    up    vss cparasitic c=5f
xw_upb   upb   vss cparasitic c=5f
xw_dn    dn    vss cparasitic c=5f
xw_dnb   dnb   vss cparasitic c=5f
xw_fb    fb    vss cparasitic c=10f
xw_vctrl vctrl vss cparasitic c=10f
xw_ibias ibias vss cparasitic c=10f
xw_iunit iunit vss cparasitic c=10f
xw_vmid  vmid  vss cparasitic c=10f
.ends orplex_core
