* orplex pump noise with both legs on
* ------------------------------------------------------------------------------
* noise_pump.sp  pump noise with both legs on
* ------------------------------------------------------------------------------
.param vctrl   = 0.6
.param code    = 2

* Runs after the corner's include lines. Up and down are both asserted, as they
* are through the reset pulse in lock, and vctrl is held at the lock level. The
* output is the current into vctrl, read by a noiseless controlled source at
* 1 V/A. The V2I supplies ibias, iunit and vmid as it does in the loop.

* ==============================================================================
* Supply and controls
* ==============================================================================
.param bit0 = {code - 2 * floor(code / 2)}
.param bit1 = {floor(code / 2) - 2 * floor(code / 4)}
.param bit2 = {floor(code / 4)}

vdd     vdd     0 {vdd}
ven     en      0 {vdd}
vhold   hold    0 0
vicp2   icp2    0 {vdd * bit2}
vicp1   icp1    0 {vdd * bit1}
vicp0   icp0    0 {vdd * bit0}
vup     up      0 {vdd}
vupb    upb     0 0
vdn     dn      0 {vdd}
vdnb    dnb     0 0
vctrl_source vctrl_held 0 dc {vctrl} ac 1
vsense  vctrl_held vctrl 0

* ==============================================================================
* Pump and its bias
* ==============================================================================
xcp     up upb dn dnb icp2 icp1 icp0 hold ibias iunit vmid vctrl vdd 0 orplex_cp
xv2i    en vctrl vbp vbn ibias iunit vmid vdd 0                          orplex_v2i

xw_vctrl vctrl 0 cparasitic c=10f
xw_ibias ibias 0 cparasitic c=10f
xw_iunit iunit 0 cparasitic c=10f
xw_vmid  vmid  0 cparasitic c=10f
xw_vbp   vbp   0 cparasitic c=10f
xw_vbn   vbn   0 cparasitic c=10f

* ==============================================================================
* Current into vctrl, noiseless
* ==============================================================================
hcurrent current 0 vsense 1

.control
set sqrnoise
set filetype=ascii
noise v(current) vctrl_source dec 20 1k 100meg 1
setplot previous
write pump.raw
.endc
.end
