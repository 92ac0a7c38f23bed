* ------------------------------------------------------------------------------
* orplex_v2i.spice  control voltage to ring starving bias
* ------------------------------------------------------------------------------

.subckt orplex_v2i en vctrl vbp vbn ibias iunit vmid vdd vss

* ------------------------------------------------------------------------------
* enable
* ------------------------------------------------------------------------------
XEP  enb en vdd vdd   sg13_lv_pmos w=1u l=0.13u      ; logic inverter
XEN  enb en vss vss   sg13_lv_nmos w=0.5u l=0.13u    ; logic inverter
XE1  pb en vdd vdd    sg13_lv_pmos w=0.5u l=0.13u    ; parks the reference off
XE2  nb enb vss vss   sg13_lv_nmos w=0.5u l=0.13u    ; parks the reference off
XE3  nf enb vss vss   sg13_lv_nmos w=0.5u l=0.13u    ; drains the floor filter at once
XE4  ge en vss vss    sg13_lv_nmos w=4u l=0.13u      ; transconductor foot, 60 Ohm against 3 kOhm
XE5  vbi en vdd vdd   sg13_lv_pmos w=1u l=0.13u      ; holds the sum node off
XE6  vbn enb vss vss  sg13_lv_nmos w=1u l=0.13u      ; vbn to vss stops the ring
XE7  vbp en vdd vdd   sg13_lv_pmos w=1u l=0.13u      ; vbp to vdd stops the ring

* ------------------------------------------------------------------------------
* constant-gm reference, 10 uA
* ------------------------------------------------------------------------------
XBP1 nb pb vdd vdd    sg13_lv_pmos w=4u l=2u         ; long mirror for matching
XBP2 pb pb vdd vdd    sg13_lv_pmos w=4u l=2u         ; long mirror for matching
XBN1 nb nb vss vss    sg13_lv_nmos w=2u l=2u         ; unit device of the beta multiplier
XBN2 pb nb rb vss     sg13_lv_nmos w=8u l=2u ng=4    ; K = 4 against XBN1
XRB  rb vss vss       rppd         w=0.5u l=24u b=0  ; 12.7 kOhm sets 10 uA at tt

* start-up
* XS1 pulls pb low while nb sits at vss, and XS2 releases it once the loop conducts.
XS1  pb st vss vss    sg13_lv_nmos w=0.5u l=0.5u     ; kick into the PMOS gate
XS2  st nb vss vss    sg13_lv_nmos w=1u l=0.5u       ; strong against XS3 when running
XS3  st nb sx vdd     sg13_lv_pmos w=0.5u l=4u       ; weak pull-up, sub-uA when running
XS4  sx enb vdd vdd   sg13_lv_pmos w=0.5u l=0.13u    ; no start-up current when disabled
XS5  st enb vss vss   sg13_lv_nmos w=0.5u l=0.13u    ; holds the kick off when disabled

* charge pump bias
XOB  ibias pb vdd vdd sg13_lv_pmos w=4u l=2u         ; copy of XBP2, 10 uA out

* ------------------------------------------------------------------------------
* floor current, filtered
* ------------------------------------------------------------------------------
* The RC sits on the floor mirror gate only, outside the vctrl path, so it adds no
* pole to the loop. The 0.1 us time constant settles well inside the bias phase.
XRF  nb nf vss        rppd         w=0.5u l=190u b=0 ; 100 kOhm filter resistor
XCF  vss nf vss vss   sg13_lv_nmos w=10u l=10u ng=2  ; about 1 pF gate capacitor
XNF  vbi nf vss vss   sg13_lv_nmos w=2.4u l=2u ng=2  ; 1.2x XBN1, 12 uA floor, low enough that hot bands still span 1.3

* ------------------------------------------------------------------------------
* transconductor
* ------------------------------------------------------------------------------
XNG  vbi vctrl sg vss sg13_lv_nmos w=8u l=1u ng=2    ; long for flicker noise, Vgs near Vt
XRG  sg ge vss        rppd         w=1u l=12u b=0    ; 3.2 kOhm degeneration sets Kvco

* ------------------------------------------------------------------------------
* sum branch and starving bias
* ------------------------------------------------------------------------------
* Floor and transconductor currents add in the vbi diode, and vbn and vbp are
* both copied from it. vbp is fed through its own light diode (vbx) rather than
* from vbn, so each starving line sees one heavy pole and not two in series.
XRPI vdd pi vss       rppd         w=2u l=2u b=0     ; degeneration
XPI  vbi vbi pi vdd   sg13_lv_pmos w=24u l=1u ng=4   ; wide for headroom under XNG

* vbn line
XRPN vdd pn vss       rppd         w=4u l=2u b=0     ; degeneration, scaled with XPN
XPN  vbn vbi pn vdd   sg13_lv_pmos w=48u l=1u ng=8   ; 2x the sum, gm for a vbn pole near 37 MHz
XND  vbn vbn nd vss   sg13_lv_nmos w=8u l=1u ng=2    ; vbn diode, ring sources keep their 2.4x and 18x
XRND nd vss vss       rppd         w=1u l=2u b=0     ; degeneration, same density as the ring's

* vbp line
XRPX vdd px vss       rppd         w=2u l=2u b=0     ; degeneration, matches XRPI
XPX  vbx vbi px vdd   sg13_lv_pmos w=24u l=1u ng=4   ; 1:1 copy of the sum
XNX  vbx vbx nx vss   sg13_lv_nmos w=4u l=1u         ; light diode, only XNP on its gate
XRNX nx vss vss       rppd         w=0.5u l=2u b=0   ; degeneration
XNP  vbp vbx np vss   sg13_lv_nmos w=16u l=1u ng=4   ; 4x copy into the vbp diode
XRNP np vss vss       rppd         w=2u l=2u b=0     ; degeneration, scaled with XNP
XPD  vbp vbp pd vdd   sg13_lv_pmos w=24u l=1u ng=4   ; 1/3 of a ring source, so 12x the sum; vbp stays above 0.2 V
XRPD vdd pd vss       rppd         w=4u l=2u b=0     ; degeneration, same density as the ring's

* pump unit current
* The pump takes its unit current from the sum, so that Icp follows the ring's current
* over temperature and not a fixed reference.
XRPU vdd pu vss       rppd         w=0.5u l=3u b=0   ; degeneration, six times XRPI for a sixth of its current
XPU  iunit vbi pu vdd sg13_lv_pmos w=4u l=1u         ; 1/6 of XPI, 10 uA at vmid at tt, what the pump's fixed reference gave

* ------------------------------------------------------------------------------
* vmid divider
* ------------------------------------------------------------------------------
XRM1 vdd vmid vss     rppd         w=0.5u l=55u b=0  ; 29 kOhm, 15 kOhm source with XRM2
XRM2 vmid vss vss     rppd         w=0.5u l=55u b=0  ; matches XRM1

* ------------------------------------------------------------------------------
* wire estimates
* ------------------------------------------------------------------------------
XWBI vbi vss          cparasitic   c=5f              ; wire estimate, sum node
XWBP vbp vss          cparasitic   c=10f             ; wire estimate, vbp leaves the block
XWBN vbn vss          cparasitic   c=10f             ; wire estimate, vbn leaves the block
XWIB ibias vss        cparasitic   c=10f             ; wire estimate, to the charge pump
XWIU iunit vss        cparasitic   c=10f             ; wire estimate, to the charge pump
XWVM vmid vss         cparasitic   c=10f             ; wire estimate, to the charge pump
XWNF nf vss           cparasitic   c=2f              ; wire estimate, local
XWBX vbx vss          cparasitic   c=5f              ; wire estimate, local

.ends orplex_v2i
