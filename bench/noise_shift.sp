* orplex ring frequency against a shift of its bias lines
* ------------------------------------------------------------------------------
* noise_shift.sp  ring frequency against a shift of its bias lines
* ------------------------------------------------------------------------------
.param band    = 3
.param vctrl   = 0.6
.param shiftn  = 0
.param shiftp  = 0
.param tstop   = 30n
.param tstep   = 33p

* Runs after the corner's include lines. vctrl is held by an ideal source at the
* lock level. A DC source in series with each bias line moves the ring's gates
* against the V2I's output, and the ring starts on its cycle from a held state.

.option method=trap

* ==============================================================================
* Supply, enable and band code
* ==============================================================================
.param bit0 = {band - 2 * floor(band / 2)}
.param bit1 = {floor(band / 2) - 2 * floor(band / 4)}
.param bit2 = {floor(band / 4)}

vdd     vdd     0 {vdd}
ven     en      0 {vdd}
vband2  band2   0 {vdd * bit2}
vband1  band1   0 {vdd * bit1}
vband0  band0   0 {vdd * bit0}
vctrl_source vctrl 0 {vctrl}

* ==============================================================================
* Oscillator with the bias lines cut
* ==============================================================================
xv2i    en vctrl vbp_v2i vbn_v2i ibias iunit vmid vdd 0   orplex_v2i
vshift_n vbn vbn_v2i {shiftn}
vshift_p vbp vbp_v2i {shiftp}
xring   vbp vbn band2 band1 band0 n0 n1 n2 n3 vdd 0       orplex_ring

* rising edges run n0, n3, n2, n1
xbuf0   n0 ph0   vdd 0                                    orplex_buf
xbuf90  n3 ph90  vdd 0                                    orplex_buf
xbuf180 n2 ph180 vdd 0                                    orplex_buf
xbuf270 n1 ph270 vdd 0                                    orplex_buf

* divider's load on ph0, pump's reference diodes
xdivclk ph0 ck vdd 0                                      orplex_div_clock
xibias  ibias ibias 0 0 sg13_lv_nmos w=4u l=2u
xiunit  iunit iunit 0 0 sg13_lv_nmos w=8u l=2u ng=4

* SoC clock loads and their wires
xload_ph0   ph0   0 cap_cmim w=18.26u l=18.26u
xwire_ph0   ph0   0 cparasitic c=10f
xload_ph90  ph90  0 cap_cmim w=18.26u l=18.26u
xwire_ph90  ph90  0 cparasitic c=10f
xload_ph180 ph180 0 cap_cmim w=18.26u l=18.26u
xwire_ph180 ph180 0 cparasitic c=10f
xload_ph270 ph270 0 cap_cmim w=18.26u l=18.26u
xwire_ph270 ph270 0 cparasitic c=10f

* ==============================================================================
* Wire estimates
* ==============================================================================
xw_n0    n0    0 cparasitic c=3f
xw_n1    n1    0 cparasitic c=3f
xw_n2    n2    0 cparasitic c=3f
xw_n3    n3    0 cparasitic c=3f
xw_vbp   vbp   0 cparasitic c=10f
xw_vbn   vbn   0 cparasitic c=10f
xw_ph0   ph0   0 cparasitic c=5f
xw_ibias ibias 0 cparasitic c=10f
xw_iunit iunit 0 cparasitic c=10f
xw_vmid  vmid  0 cparasitic c=10f

* ==============================================================================
* Start on the cycle
* ==============================================================================
.ic v(n0)={vdd} v(n1)={vdd} v(n2)=0 v(n3)=0
.tran {tstep} {tstop} 0 {tstep}

.control
save v(ph0) v(vbn) v(vbp)
run
wrdata shift.txt v(ph0) v(vbn) v(vbp)
.endc
.end
