* orplex ring impulse sensitivity from charge kicks
* ------------------------------------------------------------------------------
* noise_isf.sp  charge kicks and DC injection into ring node n0
* ------------------------------------------------------------------------------
.param band     = 3
.param vctrl    = 0.6
.param tstop    = 100n
.param tmax     = 8.3p
.param charge   = 0
.param kfirst   = 20n
.param kspacing = 5n
.param kedge    = 1p
.param kwidth   = 2p
.param idc      = 0
.param idrain   = 0

* Runs after the corner's include lines, which give the models with .param
* vdd, the cells and orplex_div.spice for the divider's clock inverter.
* The kick source stays in the deck at zero charge, so the unkicked run keeps
* the kicked run's breakpoints and time steps up to the first kick.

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

* vctrl held at the lock level by an ideal source
vctrl   vctrl   0 {vctrl}

* ==============================================================================
* Oscillator
* ==============================================================================
xv2i    en vctrl vbp vbn ibias iunit vmid vdd 0           orplex_v2i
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
xw_vctrl vctrl 0 cparasitic c=10f
xw_ibias ibias 0 cparasitic c=10f
xw_iunit iunit 0 cparasitic c=10f
xw_vmid  vmid  0 cparasitic c=10f

* ==============================================================================
* Kicks and DC injections
* ==============================================================================
* one trapezoid of the given charge every kspacing from kfirst
.param kpeak = {charge / (kwidth + kedge)}
ikick   0 n0 pulse(0 {kpeak} {kfirst} {kedge} {kedge} {kwidth} {kspacing})
iinject 0 n0 {idc}

* DC current beside stage 0's NMOS starving device, drain to source
idrain  xring.vn0 xring.sn0 {idrain}

* ==============================================================================
* Start on the cycle
* ==============================================================================
* The ring's symmetric point is metastable, so the run starts from a state on
* the cycle, one eighth of a period after n0 rises.
.ic v(n0)={vdd} v(n1)={vdd} v(n2)=0 v(n3)=0

.tran {tmax} {tstop} 0 {tmax}

.control
save v(n0) v(n1) v(n2) v(n3) v(ph0) v(vbp) v(vbn)
run
wrdata isf.txt v(n0) v(n1) v(n2) v(n3) v(ph0) v(vbp) v(vbn)
rusage totiter traniter tranpoints tranaccept tranrejected trantime
.endc

.end
