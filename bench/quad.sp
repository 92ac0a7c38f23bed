Orplex quadrature of the loaded oscillator at one band and vctrl
* ------------------------------------------------------------------------------
* quad.sp  four-phase oscillator with divider for the quad bench
* ------------------------------------------------------------------------------
* The corner comes from corner.spice beside the deck: the models, .temp and
* .param vdd, then the v2i, ring, buf and div cells. The bench writes it from
* the sign-off header and netlist. For a hand run, write it from the kit's
* corner libraries and spice/orplex_{v2i,ring,buf,div}.spice, and copy the
* kit's .spiceinit beside the deck.

* settings
.param band   = 4
.param vctrl  = 0.6
.param tstop  = 60n
.param tstep  = 33.3p

.include corner.spice
.option method=trap

* ==============================================================================
* Supply and static controls
* ==============================================================================
vdd       vdd           0   {vdd}
ven       en            0   {vdd}

* band code from the band parameter
vband2    band2         0   {vdd*floor(band/4)}
vband1    band1         0   {vdd*(floor(band/2) - 2*floor(band/4))}
vband0    band0         0   {vdd*(band - 2*floor(band/2))}

* divider p = 4 for N = 12
vp2       p2            0   {vdd}
vp1       p1            0   0
vp0       p0            0   0

* vctrl through the filter's 12 kOhm rppd
vctrl_source vctrl_source 0 {vctrl}
xrs       vctrl_source  vctrl  0  rppd  w=1u l=40u

* ==============================================================================
* Oscillator as orplex_osc wires it
* ==============================================================================
xv2i      en vctrl vbp vbn ibias iunit vmid vdd 0        orplex_v2i
xring     vbp vbn band2 band1 band0 n0 n1 n2 n3 vdd 0    orplex_ring

* rising edges run n0, n3, n2, n1
xbuf0     n0 ph0   vdd 0                                 orplex_buf
xbuf90    n3 ph90  vdd 0                                 orplex_buf
xbuf180   n2 ph180 vdd 0                                 orplex_buf
xbuf270   n1 ph270 vdd 0                                 orplex_buf
xdiv      ph0 p2 p1 p0 fb vdd 0                          orplex_div

* ==============================================================================
* Loads
* ==============================================================================
* pump's reference diodes
xibias    ibias ibias 0 0  sg13_lv_nmos  w=4u  l=2u       ; the pump's ibias diode
xiunit    iunit iunit 0 0  sg13_lv_nmos  w=8u  l=2u ng=4  ; the pump's unit diode

* PFD's fb input inverter
xfb_n     fbb   fb    0   0    sg13_lv_nmos  w=1u  l=0.13u  ; as the PFD's fb input
xfb_p     fbb   fb    vdd vdd  sg13_lv_pmos  w=2u  l=0.13u  ; as the PFD's fb input

* SoC clock load, 0.5 pF a phase
xload0    ph0   0  cap_cmim  w=18.26u l=18.26u
xload90   ph90  0  cap_cmim  w=18.26u l=18.26u
xload180  ph180 0  cap_cmim  w=18.26u l=18.26u
xload270  ph270 0  cap_cmim  w=18.26u l=18.26u

* wire estimates
xw_n0     n0     0  cparasitic  c=3f
xw_n1     n1     0  cparasitic  c=3f
xw_n2     n2     0  cparasitic  c=3f
xw_n3     n3     0  cparasitic  c=3f
xw_vbp    vbp    0  cparasitic  c=10f
xw_vbn    vbn    0  cparasitic  c=10f
xw_ph0    ph0    0  cparasitic  c=5f
xw_load0  ph0    0  cparasitic  c=10f
xw_load90 ph90   0  cparasitic  c=10f
xw_load180 ph180 0  cparasitic  c=10f
xw_load270 ph270 0  cparasitic  c=10f
xw_fb     fb     0  cparasitic  c=10f
xw_vctrl  vctrl  0  cparasitic  c=10f
xw_ibias  ibias  0  cparasitic  c=10f
xw_iunit  iunit  0  cparasitic  c=10f
xw_vmid   vmid   0  cparasitic  c=10f

* ==============================================================================
* Start state
* ==============================================================================
* The ring starts on its cycle, because its symmetric point is metastable and a
* noiseless run can stay there. The divider's dynamic nodes have no DC solution
* at some corners, so they are held at 0 V through the operating point to keep
* ngspice off its transient fallback, which would drop every .ic.
.ic v(n0)={vdd} v(n1)={vdd} v(n2)=0 v(n3)=0
.ic v(xdiv.ck)=0 v(xdiv.fbo1)=0 v(xdiv.fbo2)=0 v(xdiv.fo1)=0 v(xdiv.fo2)=0 v(xdiv.fo3)=0
.ic v(xdiv.mod1)=0 v(xdiv.mod1b)=0 v(xdiv.mod2)=0 v(xdiv.mod2b)=0 v(xdiv.mod3)=0 v(xdiv.mod3b)=0
.ic v(xdiv.z1)=0 v(xdiv.z2)=0 v(xdiv.z3)=0
.ic v(xdiv.xcell1.a1)=0 v(xdiv.xcell1.a2)=0 v(xdiv.xcell1.a3)=0 v(xdiv.xcell1.a4)=0 v(xdiv.xcell1.a5)=0
.ic v(xdiv.xcell1.n1)=0 v(xdiv.xcell1.n2)=0 v(xdiv.xcell1.n3)=0 v(xdiv.xcell1.n4)=0 v(xdiv.xcell1.n5)=0
.ic v(xdiv.xcell1.n6)=0 v(xdiv.xcell1.n7)=0 v(xdiv.xcell1.n8)=0 v(xdiv.xcell1.pl)=0 v(xdiv.xcell1.plb)=0
.ic v(xdiv.xcell1.xf)=0 v(xdiv.xcell1.xm)=0 v(xdiv.xcell1.yf)=0 v(xdiv.xcell1.ym)=0
.ic v(xdiv.xcell2.a1)=0 v(xdiv.xcell2.a2)=0 v(xdiv.xcell2.a3)=0 v(xdiv.xcell2.a4)=0 v(xdiv.xcell2.a5)=0
.ic v(xdiv.xcell2.n1)=0 v(xdiv.xcell2.n2)=0 v(xdiv.xcell2.n3)=0 v(xdiv.xcell2.n4)=0 v(xdiv.xcell2.n5)=0
.ic v(xdiv.xcell2.n6)=0 v(xdiv.xcell2.n7)=0 v(xdiv.xcell2.n8)=0 v(xdiv.xcell2.pl)=0 v(xdiv.xcell2.plb)=0
.ic v(xdiv.xcell2.xf)=0 v(xdiv.xcell2.xm)=0 v(xdiv.xcell2.yf)=0 v(xdiv.xcell2.ym)=0
.ic v(xdiv.xcell3.a1)=0 v(xdiv.xcell3.a2)=0 v(xdiv.xcell3.a3)=0 v(xdiv.xcell3.a4)=0 v(xdiv.xcell3.a5)=0
.ic v(xdiv.xcell3.n1)=0 v(xdiv.xcell3.n2)=0 v(xdiv.xcell3.n3)=0 v(xdiv.xcell3.n4)=0 v(xdiv.xcell3.n5)=0
.ic v(xdiv.xcell3.n6)=0 v(xdiv.xcell3.n7)=0 v(xdiv.xcell3.n8)=0 v(xdiv.xcell3.pl)=0 v(xdiv.xcell3.plb)=0
.ic v(xdiv.xcell3.xf)=0 v(xdiv.xcell3.xm)=0 v(xdiv.xcell3.yf)=0 v(xdiv.xcell3.ym)=0

* ==============================================================================
* Run
* ==============================================================================
.tran {tstep} {tstop} 0 {tstep}

.control
save v(ph0) v(ph90) v(ph180) v(ph270) v(n0) v(n1) v(n2) v(n3) v(fb)
run
wrdata quad.txt v(ph0) v(ph90) v(ph180) v(ph270) v(n0) v(n1) v(n2) v(n3) v(fb)
.endc

.end
