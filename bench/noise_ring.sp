* orplex ring device noise at one frozen point of the cycle
* ------------------------------------------------------------------------------
* noise_ring.sp  ISF-weighted device noise of the ring, nodes held
* ------------------------------------------------------------------------------
.param band      = 3
.param vctrl     = 0.6
.param v0        = 0.6
.param v1        = 0.6
.param v2        = 0.6
.param v3        = 0.6
.param g0        = 0
.param g1        = 0
.param g2        = 0
.param g3        = 0
.param fstart    = 1e3
.param fstop     = 1e8
.param fpoints   = 5
.param ftransfer = 1e3

* Runs after the corner's include lines, which give the models with .param
* vdd, the cells and orplex_div.spice for the divider's clock inverter.
* g0 to g3 are node n0 to n3's ISF at this point in rad/pC, so one volt of
* v(rate) stands for 1e12 rad/s of excess phase rate.

.csparam fstart    = {fstart}
.csparam fstop     = {fstop}
.csparam fpoints   = {fpoints}
.csparam ftransfer = {ftransfer}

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
vctrl   vctrl   0 {vctrl}

* ==============================================================================
* Oscillator, ring nodes held at the transient's levels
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

* wire estimates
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

* held ring nodes
vhold0  n0 0 {v0}
vhold1  n1 0 {v1}
vhold2  n2 0 {v2}
vhold3  n3 0 {v3}

* ==============================================================================
* ISF-weighted sum of the held nodes' currents
* ==============================================================================
* Each hold source takes the current that the ring drives into its node.
* Controlled sources make no noise, so v(rate) keeps the correlation of one
* device's noise between the four nodes.
hw0     rate  sum1  vhold0 {g0}
hw1     sum1  sum2  vhold1 {g1}
hw2     sum2  sum3  vhold2 {g2}
hw3     sum3  0     vhold3 {g3}

* .noise needs an input; this one drives nothing
vinput  input 0 dc 0 ac 1

* ==============================================================================
* Drain-to-source injections for the flicker's signed transfer
* ==============================================================================
* One device a line, between the nodes that its channel or body noise sits
* across, each switched on alone in its own AC run. Stage 0, latch XL0 and
* tail XT02 stand for their copies, which the ring's symmetry shifts by a
* quarter period a stage.
iinj_xps0  xring.vp0  xring.sp0  dc 0 ac 0
iinj_xpw0  n1         xring.vp0  dc 0 ac 0
iinj_xnw0  n1         xring.vn0  dc 0 ac 0
iinj_xns0  xring.vn0  xring.sn0  dc 0 ac 0
iinj_xrp0  vdd        xring.sp0  dc 0 ac 0
iinj_xrn0  xring.sn0  0          dc 0 ac 0
iinj_xl0   n0         xring.t02  dc 0 ac 0
iinj_xt02  xring.t02  xring.st02 dc 0 ac 0
iinj_xrt02 xring.st02 0          dc 0 ac 0

.control
set filetype=ascii
noise v(rate) vinput dec $&fpoints $&fstart $&fstop 1
setplot noise1
write noise_ring.raw
foreach device xps0 xpw0 xnw0 xns0 xrp0 xrn0 xl0 xt02 xrt02
  alter @iinj_{$device}[acmag] = 1
  ac lin 1 $&ftransfer $&ftransfer
  echo transfer $device
  print real(v(rate))
  alter @iinj_{$device}[acmag] = 0
end
rusage totiter
.endc

.end
