* orplex PFD edges and stage noise
* ------------------------------------------------------------------------------
* noise_pfd.sp  PFD edges and stage noise
* ------------------------------------------------------------------------------
.param vctrl   = 0.6
.param code    = 2
.param force   = 0
.param held    = 1.2
.param edge    = 1n
.param stop    = 2.5n
.param step    = 2p

* Runs after the corner's include lines, the kit's cells and the PFD's instance
* with its control lines. ref and fb rise together through kit buffers, as in
* lock, and the pump loads up, upb, dn and dnb with vctrl held at the lock level.
* A stage's noise run drives its cut path input from force and any gate held at
* its level before the edge from held.

.option method=trap

* ==============================================================================
* Supply and controls
* ==============================================================================
.param bit0 = {code - 2 * floor(code / 2)}
.param bit1 = {floor(code / 2) - 2 * floor(code / 4)}
.param bit2 = {floor(code / 4)}

vdd       vdd       0 {vdd}
vdd_clock vdd_clock 0 {vdd}
ven       en        0 {vdd}
vhold     hold      0 0
vicp2     icp2      0 {vdd * bit2}
vicp1     icp1      0 {vdd * bit1}
vicp0     icp0      0 {vdd * bit0}
vforce    force     0 dc {force} ac 1
vheld     held      0 {held}
vctrl_source vctrl  0 {vctrl}

* ==============================================================================
* Inputs through kit buffers, 100 ps edges
* ==============================================================================
vref_source ref_source 0 pwl(0 0 {edge} 0 {edge + 100p} {vdd})
vfb_source  fb_source  0 pwl(0 0 {edge} 0 {edge + 100p} {vdd})
xref_buffer ref ref_source vdd_clock 0 sg13g2_buf_2
xfb_buffer  fb  fb_source  vdd_clock 0 sg13g2_buf_2
xw_ref   ref   0 cparasitic c=10f
xw_fb    fb    0 cparasitic c=10f

* ==============================================================================
* Pump as load, with its bias
* ==============================================================================
xcp     up upb dn dnb icp2 icp1 icp0 hold ibias iunit vmid vctrl vdd 0 orplex_cp
xv2i    en vctrl vbp vbn ibias iunit vmid vdd 0                          orplex_v2i

xw_up    up    0 cparasitic c=5f
xw_upb   upb   0 cparasitic c=5f
xw_dn    dn    0 cparasitic c=5f
xw_dnb   dnb   0 cparasitic c=5f
xw_ibias ibias 0 cparasitic c=10f
xw_iunit iunit 0 cparasitic c=10f
xw_vmid  vmid  0 cparasitic c=10f
xw_vbp   vbp   0 cparasitic c=10f
xw_vbn   vbn   0 cparasitic c=10f

* PFD idle before the edges
.nodeset v(xpfd.ref_latch)=0 v(xpfd.fb_latch)=0 v(xpfd.ref_set)={vdd} v(xpfd.fb_set)={vdd}
.nodeset v(xpfd.rst)={vdd} v(xpfd.rst_mid)=0 v(xpfd.rst_ref)={vdd} v(xpfd.rst_fb)={vdd}

.tran {step} {stop} 0 {step}
.end
