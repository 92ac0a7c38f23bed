* ------------------------------------------------------------------------------
* orplex_pfd.spice  tristate phase-frequency detector
* ------------------------------------------------------------------------------

.subckt orplex_pfd ref fb up upb dn dnb vdd vss

* input inverters
XNIR   refb       ref        vss        vss  sg13_lv_nmos  w=1u    l=0.13u  ; sized against the kit buffer's drive
XPIR   refb       ref        vdd        vdd  sg13_lv_pmos  w=2u    l=0.13u  ; balanced with XNIR
XNIF   fbb        fb         vss        vss  sg13_lv_nmos  w=1u    l=0.13u  ; same as the ref side
XPIF   fbb        fb         vdd        vdd  sg13_lv_pmos  w=2u    l=0.13u  ; same as the ref side

* ref edge gate
XNGR0  ref_gs     upn        vss        vss  sg13_lv_nmos  w=0.8u  l=0.13u  ; small to keep upn light
XNGR1  ref_gate   refb       ref_gs     vss  sg13_lv_nmos  w=0.8u  l=0.13u  ; small to keep upn light
XPGR0  ref_gate   refb       vdd        vdd  sg13_lv_pmos  w=1u    l=0.13u  ; rising edge starts up
XPGR1  ref_gate   upn        vdd        vdd  sg13_lv_pmos  w=1u    l=0.13u  ; small to keep upn light

* ref set-reset latch
XNSR0  ref_ss     ref_latch  vss        vss  sg13_lv_nmos  w=1u    l=0.13u  ; drives the reset NAND and XNOR1
XNSR1  ref_set    ref_gate   ref_ss     vss  sg13_lv_nmos  w=1u    l=0.13u  ; drives the reset NAND and XNOR1
XPSR0  ref_set    ref_gate   vdd        vdd  sg13_lv_pmos  w=1u    l=0.13u  ; drives the reset NAND and XNOR1
XPSR1  ref_set    ref_latch  vdd        vdd  sg13_lv_pmos  w=1u    l=0.13u  ; drives the reset NAND and XNOR1
XNLR0  ref_ls     rst_ref    vss        vss  sg13_lv_nmos  w=0.5u  l=0.13u  ; off the timing path, minimum load on rst_ref
XNLR1  ref_latch  ref_set    ref_ls     vss  sg13_lv_nmos  w=0.5u  l=0.13u  ; off the timing path
XPLR0  ref_latch  ref_set    vdd        vdd  sg13_lv_pmos  w=0.5u  l=0.13u  ; off the timing path
XPLR1  ref_latch  rst_ref    vdd        vdd  sg13_lv_pmos  w=0.5u  l=0.13u  ; off the timing path, minimum load on rst_ref

* up output NAND
XNOR0  ref_os0    rst_ref    vss        vss  sg13_lv_nmos  w=3u    l=0.13u  ; wide stack so upn falls well before reset
XNOR1  ref_os1    ref_set    ref_os0    vss  sg13_lv_nmos  w=3u    l=0.13u  ; wide stack so upn falls well before reset
XNOR2  upn        ref_gate   ref_os1    vss  sg13_lv_nmos  w=3u    l=0.13u  ; last input on top for a fast fall
XPOR0  upn        ref_gate   vdd        vdd  sg13_lv_pmos  w=0.5u  l=0.13u  ; idle hold only
XPOR1  upn        ref_set    vdd        vdd  sg13_lv_pmos  w=0.5u  l=0.13u  ; idle hold only
XPOR2  upn        rst_ref    vdd        vdd  sg13_lv_pmos  w=3u    l=0.13u  ; ends the reset pulse, sets its width

* fb edge gate
XNGF0  fb_gs      dnn        vss        vss  sg13_lv_nmos  w=0.8u  l=0.13u  ; mirror of the ref side
XNGF1  fb_gate    fbb        fb_gs      vss  sg13_lv_nmos  w=0.8u  l=0.13u  ; mirror of the ref side
XPGF0  fb_gate    fbb        vdd        vdd  sg13_lv_pmos  w=1u    l=0.13u  ; mirror of the ref side
XPGF1  fb_gate    dnn        vdd        vdd  sg13_lv_pmos  w=1u    l=0.13u  ; mirror of the ref side

* fb set-reset latch
XNSF0  fb_ss      fb_latch   vss        vss  sg13_lv_nmos  w=1u    l=0.13u  ; mirror of the ref side
XNSF1  fb_set     fb_gate    fb_ss      vss  sg13_lv_nmos  w=1u    l=0.13u  ; mirror of the ref side
XPSF0  fb_set     fb_gate    vdd        vdd  sg13_lv_pmos  w=1u    l=0.13u  ; mirror of the ref side
XPSF1  fb_set     fb_latch   vdd        vdd  sg13_lv_pmos  w=1u    l=0.13u  ; mirror of the ref side
XNLF0  fb_ls      rst_fb     vss        vss  sg13_lv_nmos  w=0.5u  l=0.13u  ; mirror of the ref side
XNLF1  fb_latch   fb_set     fb_ls      vss  sg13_lv_nmos  w=0.5u  l=0.13u  ; mirror of the ref side
XPLF0  fb_latch   fb_set     vdd        vdd  sg13_lv_pmos  w=0.5u  l=0.13u  ; mirror of the ref side
XPLF1  fb_latch   rst_fb     vdd        vdd  sg13_lv_pmos  w=0.5u  l=0.13u  ; mirror of the ref side

* dn output NAND
XNOF0  fb_os0     rst_fb     vss        vss  sg13_lv_nmos  w=3u    l=0.13u  ; mirror of the ref side
XNOF1  fb_os1     fb_set     fb_os0     vss  sg13_lv_nmos  w=3u    l=0.13u  ; mirror of the ref side
XNOF2  dnn        fb_gate    fb_os1     vss  sg13_lv_nmos  w=3u    l=0.13u  ; mirror of the ref side
XPOF0  dnn        fb_gate    vdd        vdd  sg13_lv_pmos  w=0.5u  l=0.13u  ; mirror of the ref side
XPOF1  dnn        fb_set     vdd        vdd  sg13_lv_pmos  w=0.5u  l=0.13u  ; mirror of the ref side
XPOF2  dnn        rst_fb     vdd        vdd  sg13_lv_pmos  w=3u    l=0.13u  ; mirror of the ref side

* reset NAND
* The pull-down is two stacks in parallel with the ref and fb gate inputs in
* swapped order, so a late ref and a late fb edge see the same reset timing.
XNRA0  rst_a0     fb_set     vss        vss  sg13_lv_nmos  w=3u    l=0.13u  ; half of the pull-down
XNRA1  rst_a1     ref_set    rst_a0     vss  sg13_lv_nmos  w=3u    l=0.13u  ; half of the pull-down
XNRA2  rst_a2     fb_gate    rst_a1     vss  sg13_lv_nmos  w=3u    l=0.13u  ; half of the pull-down
XNRA3  rst        ref_gate   rst_a2     vss  sg13_lv_nmos  w=3u    l=0.13u  ; ref gate on top in this stack
XNRB0  rst_b0     fb_set     vss        vss  sg13_lv_nmos  w=3u    l=0.13u  ; half of the pull-down
XNRB1  rst_b1     ref_set    rst_b0     vss  sg13_lv_nmos  w=3u    l=0.13u  ; half of the pull-down
XNRB2  rst_b2     ref_gate   rst_b1     vss  sg13_lv_nmos  w=3u    l=0.13u  ; half of the pull-down
XNRB3  rst        fb_gate    rst_b2     vss  sg13_lv_nmos  w=3u    l=0.13u  ; fb gate on top in this stack
XPRA0  rst        ref_gate   vdd        vdd  sg13_lv_pmos  w=0.6u  l=0.13u  ; release is off the timing path
XPRA1  rst        fb_gate    vdd        vdd  sg13_lv_pmos  w=0.6u  l=0.13u  ; release is off the timing path
XPRA2  rst        ref_set    vdd        vdd  sg13_lv_pmos  w=0.6u  l=0.13u  ; release is off the timing path
XPRA3  rst        fb_set     vdd        vdd  sg13_lv_pmos  w=0.6u  l=0.13u  ; release is off the timing path

* reset delay
* Both inverters are skewed for the falling reset edge, which sets 100 to 150 ps
* at ss. The release edge is slow, and that only lengthens the latch reset.
XNC0   rst_mid    rst        vss        vss  sg13_lv_nmos  w=0.5u  l=0.13u  ; weak, release edge only
XPC0   rst_mid    rst        vdd        vdd  sg13_lv_pmos  w=3.5u  l=0.13u  ; strong, carries the reset edge
XNCR   rst_ref    rst_mid    vss        vss  sg13_lv_nmos  w=3.5u  l=0.13u  ; strong, carries the reset edge
XPCR   rst_ref    rst_mid    vdd        vdd  sg13_lv_pmos  w=1u    l=0.13u  ; weak, release edge only
XNCF   rst_fb     rst_mid    vss        vss  sg13_lv_nmos  w=3.5u  l=0.13u  ; same as XNCR for the fb side
XPCF   rst_fb     rst_mid    vdd        vdd  sg13_lv_pmos  w=1u    l=0.13u  ; same as XPCR for the fb side

* up and upb drivers
* upb has one stage fewer than up, so its two stages are sized for the same
* delay as the three of up.
XNUP1  up_buf1    upn        vss        vss  sg13_lv_nmos  w=1.2u  l=0.13u  ; fan-out near 1.3
XPUP1  up_buf1    upn        vdd        vdd  sg13_lv_pmos  w=2.4u  l=0.13u  ; fan-out near 1.3
XNUP2  up_buf2    up_buf1    vss        vss  sg13_lv_nmos  w=1.6u  l=0.13u  ; fan-out near 1.3
XPUP2  up_buf2    up_buf1    vdd        vdd  sg13_lv_pmos  w=3.2u  l=0.13u  ; fan-out near 1.3
XNUP3  up         up_buf2    vss        vss  sg13_lv_nmos  w=2u    l=0.13u  ; drives the pump switch gates
XPUP3  up         up_buf2    vdd        vdd  sg13_lv_pmos  w=4u    l=0.13u  ; drives the pump switch gates
XNUB1  upb_buf    upn        vss        vss  sg13_lv_nmos  w=0.4u  l=0.13u  ; slow stage, matches the up delay
XPUB1  upb_buf    upn        vdd        vdd  sg13_lv_pmos  w=1u    l=0.13u  ; slow stage, matches the up delay
XNUB2  upb        upb_buf    vss        vss  sg13_lv_nmos  w=1.2u  l=0.13u  ; drives the pump switch gates
XPUB2  upb        upb_buf    vdd        vdd  sg13_lv_pmos  w=2u    l=0.13u  ; weaker rise matches the up fall

* dn and dnb drivers
XNDN1  dn_buf1    dnn        vss        vss  sg13_lv_nmos  w=1.2u  l=0.13u  ; same as XNUP1
XPDN1  dn_buf1    dnn        vdd        vdd  sg13_lv_pmos  w=2.4u  l=0.13u  ; same as XPUP1
XNDN2  dn_buf2    dn_buf1    vss        vss  sg13_lv_nmos  w=1.6u  l=0.13u  ; same as XNUP2
XPDN2  dn_buf2    dn_buf1    vdd        vdd  sg13_lv_pmos  w=3.2u  l=0.13u  ; same as XPUP2
XNDN3  dn         dn_buf2    vss        vss  sg13_lv_nmos  w=2u    l=0.13u  ; same as XNUP3
XPDN3  dn         dn_buf2    vdd        vdd  sg13_lv_pmos  w=4u    l=0.13u  ; same as XPUP3
XNDB1  dnb_buf    dnn        vss        vss  sg13_lv_nmos  w=0.4u  l=0.13u  ; same as XNUB1
XPDB1  dnb_buf    dnn        vdd        vdd  sg13_lv_pmos  w=1u    l=0.13u  ; same as XPUB1
XNDB2  dnb        dnb_buf    vss        vss  sg13_lv_nmos  w=1.2u  l=0.13u  ; same as XNUB2
XPDB2  dnb        dnb_buf    vdd        vdd  sg13_lv_pmos  w=2u    l=0.13u  ; same as XPUB2

* wire estimates
XW1    refb       vss        cparasitic  c=2f                                ; wire estimate, local
XW2    fbb        vss        cparasitic  c=2f                                ; wire estimate, local
XW3    ref_gate   vss        cparasitic  c=2f                                ; wire estimate, local
XW4    ref_set    vss        cparasitic  c=2f                                ; wire estimate, local
XW5    ref_latch  vss        cparasitic  c=2f                                ; wire estimate, local
XW6    fb_gate    vss        cparasitic  c=2f                                ; wire estimate, local
XW7    fb_set     vss        cparasitic  c=2f                                ; wire estimate, local
XW8    fb_latch   vss        cparasitic  c=2f                                ; wire estimate, local
XW9    upn        vss        cparasitic  c=2f                                ; wire estimate, local
XW10   dnn        vss        cparasitic  c=2f                                ; wire estimate, local
XW11   up_buf1    vss        cparasitic  c=2f                                ; wire estimate, local
XW12   up_buf2    vss        cparasitic  c=2f                                ; wire estimate, local
XW13   upb_buf    vss        cparasitic  c=2f                                ; wire estimate, local
XW14   dn_buf1    vss        cparasitic  c=2f                                ; wire estimate, local
XW15   dn_buf2    vss        cparasitic  c=2f                                ; wire estimate, local
XW16   dnb_buf    vss        cparasitic  c=2f                                ; wire estimate, local
XW17   rst        vss        cparasitic  c=2f                                ; wire estimate, reset NAND to chain
XW18   rst_mid    vss        cparasitic  c=2f                                ; wire estimate, local
XW19   rst_ref    vss        cparasitic  c=3f                                ; wire estimate, half the block
XW20   rst_fb     vss        cparasitic  c=3f                                ; wire estimate, half the block

.ends orplex_pfd
