* orplex ring start-up from a held preset
* ------------------------------------------------------------------------------
* ring.sp  ring start-up from a held preset
* ------------------------------------------------------------------------------
.param band   = 0
.param vctrl  = 0
.param preset = 0.5
.param tstop  = 30n
.param tmax   = 33p
.param window = 30n

* Runs after the corner's include lines, which give the models with .param
* vdd, the cells and orplex_div.spice for the divider's clock inverter.
* All four ring nodes are held at preset times VDD through the operating point
* and released at t = 0.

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

* vctrl through a filter-sized rppd
vctrl_source vctrl_source 0 {vctrl}
xrs     vctrl_source vctrl 0 rppd w=1u l=40u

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
* Held preset and release
* ==============================================================================
.ic v(n0)={preset * vdd} v(n1)={preset * vdd} v(n2)={preset * vdd} v(n3)={preset * vdd}

* a time point exactly at the end of the first window, where the bench halts
vwindow window_end 0 pwl(0 0 {window} 0)

.tran {tmax} {tstop} 0 {tmax}

* The bench loads this deck in ngspice's pipe mode and runs it with "stop when
* time > t" breakpoints, writing ring.txt at each halt, so .control only saves.
.control
save v(n0) v(n1) v(n2) v(n3) v(ph0) v(ph90) v(ph180) v(ph270) v(vbp) v(vbn)
.endc

.end
