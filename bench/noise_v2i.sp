* orplex V2I noise on the ring's bias lines
* ------------------------------------------------------------------------------
* noise_v2i.sp  V2I noise on the ring's bias lines
* ------------------------------------------------------------------------------
.param band    = 3
.param vctrl   = 0.6

* Runs after the corner's include lines. vctrl is held by an ideal source at the
* lock level, and the ring's gates load vbn and vbp with its nodes tied, so it
* cannot oscillate. The noise is taken on vbn, on vbp and across the two, which
* gives each source's correlation between the lines.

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
vctrl_source vctrl 0 dc {vctrl} ac 1

* ==============================================================================
* V2I and its loads
* ==============================================================================
xv2i        en vctrl vbp vbn ibias iunit vmid vdd 0       orplex_v2i
xring_load  vbp vbn band2 band1 band0 ring ring ring ring vdd 0 orplex_ring
xibias      ibias ibias 0 0 sg13_lv_nmos w=4u l=2u
xiunit      iunit iunit 0 0 sg13_lv_nmos w=8u l=2u ng=4

xw_vbp   vbp   0 cparasitic c=10f
xw_vbn   vbn   0 cparasitic c=10f
xw_ibias ibias 0 cparasitic c=10f
xw_iunit iunit 0 cparasitic c=10f
xw_vmid  vmid  0 cparasitic c=10f

.control
set sqrnoise
set filetype=ascii
noise v(vbn) vctrl_source dec 20 1k 100meg 1
setplot previous
write vbn.raw
noise v(vbp) vctrl_source dec 20 1k 100meg 1
setplot previous
write vbp.raw
noise v(vbn, vbp) vctrl_source dec 20 1k 100meg 1
setplot previous
write across.raw
.endc
.end
