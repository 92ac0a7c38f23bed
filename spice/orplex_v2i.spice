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
XE4  pf en vdd vdd    sg13_lv_pmos w=1u l=0.13u      ; holds the floor line off
XE5  g en vdd vdd     sg13_lv_pmos w=1u l=0.13u      ; holds the transconductor lines off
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
* pole to the loop. XCF charges from nb, and the beta multiplier can spare little
* current for it, so a larger XCF slows the whole reference's start and not only
* the floor (with 18 pF on 25 kOhm the bias had not settled 4 us after en). The
* time constant is therefore raised through XRF alone, to about 0.23 us, which
* settles within 1.6 us of en.
XRF  nb nf vss        rppd         w=0.5u l=380u b=0 ; 200 kOhm, corner near 700 kHz, below the band the loop leaves unsuppressed
XCF  vss nf vss vss   sg13_lv_nmos w=10u l=10u ng=2  ; about 1 pF gate capacitor, little charge below threshold
XNF  pf nf vss vss    sg13_lv_nmos w=2.4u l=2u ng=2  ; 1.2x XBN1, 12 uA floor through XPF

* ------------------------------------------------------------------------------
* transconductor
* ------------------------------------------------------------------------------
* The amplifier holds rv at vctrl, so XPT carries vctrl / Rv whatever its threshold.
* XPT and the floor diode XPF share the sum degeneration, so XRPI carries exactly
* the sum, and every line below repeats the pair at its own ratio.
XRPI  vdd pi vss       rppd         w=2u l=2u b=0     ; sum degeneration, its drop reads the sum
XPT   rv g pi vdd      sg13_lv_pmos w=24u l=1u ng=4   ; wide for headroom at 3VDD/4, ss, 1.14 V
XPF   pf pf pi vdd     sg13_lv_pmos w=6u l=1u         ; floor diode
XRV   rv vss vss       rppd         w=2u l=21.4u b=3  ; Rv, the filter's zero resistor, 12 kOhm

* amplifier inputs
* Each pair alone covers part of the window at 1.14 V and -40 C, the NMOS pair above
* about VDD/2 and the PMOS pair below it. The rv-side gates are kept small because
* with Rv they set the local loop's second pole.
XAN1  d1 vctrl tn vss  sg13_lv_nmos w=3u l=1u         ; long for flicker noise, small for the rv pole
XAN2  d2 rv tn vss     sg13_lv_nmos w=3u l=1u         ; pair of XAN1
XANT  tn nb vss vss    sg13_lv_nmos w=6u l=2u         ; 3x XBN1, 30 uA, the most that stays flat at VDD/2 cold
XAP1  f vctrl tp vdd   sg13_lv_pmos w=5u l=1u         ; long for flicker noise, small for the rv pole
XAP2  e rv tp vdd      sg13_lv_pmos w=5u l=1u         ; pair of XAP1
XAPT  tp pb vdd vdd    sg13_lv_pmos w=20u l=2u        ; 5x XBP2, 50 uA for speed at VDD/4

* amplifier folding
* Every input drain goes to a diode and only two mirror outputs reach g. An input
* drain on g would run out of headroom, the NMOS one near 3VDD/4 and the PMOS one
* near VDD/4 when hot.
XAP3  d1 d1 vdd vdd    sg13_lv_pmos w=8u l=0.5u       ; low Vsg keeps XAN1 saturated at 3VDD/4
XAP5  e d1 vdd vdd     sg13_lv_pmos w=8u l=0.5u       ; folds XAN1 into e
XAN3  f f vss vss      sg13_lv_nmos w=2u l=0.5u       ; diode
XAN5  d2 f vss vss     sg13_lv_nmos w=2u l=0.5u       ; folds XAP1 into d2

* amplifier output
XAP4  d2 d2 vdd vdd    sg13_lv_pmos w=8u l=0.5u       ; short for a fast mirror pole
XAP6  g d2 vdd vdd     sg13_lv_pmos w=8u l=0.5u       ; pulls g up
XAN6  e e vss vss      sg13_lv_nmos w=2u l=0.5u       ; short for a fast mirror pole
XAN4  g e vss vss      sg13_lv_nmos w=2u l=0.5u       ; pulls g down

* ------------------------------------------------------------------------------
* current limit
* ------------------------------------------------------------------------------
* Above the window XPT leaves saturation and the amplifier pulls g toward vss, while
* every copy of XPT stays saturated and runs far above the sum. XPC copies XPT at 1/8
* and is compared at c with the limit current from XQ2. Once XPC outruns it, c falls
* and XCLP pulls g up, so g stops at the limit. c sits near vdd in the window.

* limit reference
* The pair holds the top of XRC, the same rppd as Rv, at VDD/4 from the vmid divider, so
* the limit is VDD/Rv times a fixed ratio like the window top, whatever XPR's threshold.
XLT   tl pb vdd vdd    sg13_lv_pmos w=1u l=2u         ; quarter of XBP2, 2.5 uA tail
XLA   gc q1 tl vdd     sg13_lv_pmos w=4u l=1u         ; VDD/4 side of the pair
XLB   ld rc tl vdd     sg13_lv_pmos w=4u l=1u         ; pair of XLA
XLN1  ld ld ls vss     sg13_lv_nmos w=2u l=2u         ; mirror load
XLN2  gc ld ls vss     sg13_lv_nmos w=2u l=2u         ; mirror load, output to gc
XE11  ls en vss vss    sg13_lv_nmos w=2u l=0.13u      ; opens the pair's path from gc to vss when disabled
XRPR  vdd pr vss       rppd         w=0.5u l=4u b=0   ; degeneration, matches XRPR2
XPR   rc gc pr vdd     sg13_lv_pmos w=3u l=1u         ; narrow, so gc stays inside the pair's output range
XRC   rc vss vss       rppd         w=2u l=50u b=3    ; 2.23 Rv, lines stop 1.11 to 1.16x above the window top
XE9   gc en vdd vdd    sg13_lv_pmos w=0.5u l=0.13u    ; parks gc with XPR off

* limit current into c
XRPR2 vdd pr2 vss      rppd         w=0.5u l=4u b=0   ; matches XRPR
XPR2  n1 gc pr2 vdd    sg13_lv_pmos w=3u l=1u         ; copy of XPR
XN1   n1 n1 vss vss    sg13_lv_nmos w=4u l=4u         ; long for matching and output resistance
XN2   q n1 vss vss     sg13_lv_nmos w=4u l=4u         ; copy of XN1
XQ1   q q vdd vdd      sg13_lv_pmos w=48u l=2u ng=8   ; wide, so XQ2 holds c within a few Vt of vdd
XQ2   c q vdd vdd      sg13_lv_pmos w=48u l=2u ng=8   ; copy of XQ1, the limit current into c

* copy of XPT out of c
XRPC  vdd pc vss       rppd         w=0.5u l=4u b=0   ; eight times XRPI, matches XPT's degeneration
XPC   m g pc vdd       sg13_lv_pmos w=3u l=1u         ; 1/8 of XPT, its drain held by XM1
XM1   m m vss vss      sg13_lv_nmos w=4u l=4u         ; matches XN1
XM2   c m vss vss      sg13_lv_nmos w=4u l=4u         ; copy of XM1
XE10  c en vdd vdd     sg13_lv_pmos w=0.5u l=0.13u    ; parks c with XCLP off
XCLP  g c vdd vdd      sg13_lv_pmos w=2u l=1u         ; pulls g up once c falls, narrow to damp the limit's own loop

* ------------------------------------------------------------------------------
* starving bias
* ------------------------------------------------------------------------------
* vbp is fed through its own light diode (vbx) rather than from vbn, so each
* starving line sees one heavy pole and not two in series. Each ring diode has a
* twin of its own density, which adds gm on its line for a faster pole and leaves
* the ring's ratios to the sum as they were.

* vbn line
XRPN  vdd pn vss       rppd         w=6u l=2u b=0     ; degeneration, a third of XRPI
XPNG  vbn g pn vdd     sg13_lv_pmos w=72u l=1u ng=12  ; 3x XPT
XPNF  vbn pf pn vdd    sg13_lv_pmos w=18u l=1u ng=3   ; 3x XPF
XND   vbn vbn nd vss   sg13_lv_nmos w=8u l=1u ng=2    ; vbn diode at 2x the sum, ring NMOS sources at 1.8x and tails at 9x
XRND  nd vss vss       rppd         w=1u l=2u b=0     ; degeneration, same density as the ring's
XNDB  vbn vbn ndb vss  sg13_lv_nmos w=4u l=1u         ; half of XND at its density, for a faster vbn pole
XRNDB ndb vss vss      rppd         w=0.5u l=2u b=0   ; degeneration, half of XRND

* vbp line
XRPX  vdd px vss       rppd         w=4u l=2u b=0     ; degeneration, half of XRPI
XPXG  vbx g px vdd     sg13_lv_pmos w=48u l=1u ng=8   ; 2x XPT
XPXF  vbx pf px vdd    sg13_lv_pmos w=12u l=1u ng=2   ; 2x XPF
XNX   vbx vbx nx vss   sg13_lv_nmos w=8u l=1u ng=2    ; light diode at 2x the sum, for a fast vbx pole
XRNX  nx vss vss       rppd         w=1u l=2u b=0     ; degeneration
XNP   vbp vbx np vss   sg13_lv_nmos w=32u l=1u ng=8   ; 4x XNX, so 8x the sum, 4x into each vbp diode
XRNP  np vss vss       rppd         w=4u l=2u b=0     ; degeneration, scaled with XNP
XPD   vbp vbp pd vdd   sg13_lv_pmos w=24u l=1u ng=4   ; vbp diode at 4x the sum, 2/3 of a ring source, which runs at 6x
XRPD  vdd pd vss       rppd         w=4u l=2u b=0     ; degeneration, same density as the ring's
XPDB  vbp vbp pdb vdd  sg13_lv_pmos w=24u l=1u ng=4   ; twin of XPD, for a faster vbp pole
XRPDB vdd pdb vss      rppd         w=4u l=2u b=0     ; degeneration, matches XRPD

* pump unit current
* The pump takes its unit current from the sum, so that Icp follows the ring's current
* over temperature and not a fixed reference.
XRPU  vdd pu vss       rppd         w=0.5u l=3u b=0   ; degeneration, six times XRPI for a sixth of its current
XPUG  iunit g pu vdd   sg13_lv_pmos w=4u l=1u         ; 1/6 of XPT
XPUF  iunit pf pu vdd  sg13_lv_pmos w=1u l=1u         ; 1/6 of XPF

* ------------------------------------------------------------------------------
* vmid divider
* ------------------------------------------------------------------------------
XRM1 vdd q3 vss       rppd         w=0.5u l=27.5u b=0 ; 14 kOhm, 14 kOhm source with XRM3 and XRM4
XRM2 q3 vmid vss      rppd         w=0.5u l=27.5u b=0 ; matches XRM1
XRM3 vmid q1 vss      rppd         w=0.5u l=27.5u b=0 ; matches XRM1
XRM4 q1 vss vss       rppd         w=0.5u l=27.5u b=0 ; matches XRM1, its top is the limit's VDD/4

* ------------------------------------------------------------------------------
* wire estimates
* ------------------------------------------------------------------------------
XWG  g vss            cparasitic   c=10f             ; wire estimate, gate line to every copy
XWPF pf vss           cparasitic   c=10f             ; wire estimate, floor gate line
XWRV rv vss           cparasitic   c=5f              ; wire estimate, local
XWBP vbp vss          cparasitic   c=10f             ; wire estimate, vbp leaves the block
XWBN vbn vss          cparasitic   c=10f             ; wire estimate, vbn leaves the block
XWIB ibias vss        cparasitic   c=10f             ; wire estimate, to the charge pump
XWIU iunit vss        cparasitic   c=10f             ; wire estimate, to the charge pump
XWVM vmid vss         cparasitic   c=10f             ; wire estimate, to the charge pump
XWNF nf vss           cparasitic   c=2f              ; wire estimate, local
XWBX vbx vss          cparasitic   c=5f              ; wire estimate, local
XWD1 d1 vss           cparasitic   c=2f              ; wire estimate, local
XWD2 d2 vss           cparasitic   c=2f              ; wire estimate, local
XWE  e vss            cparasitic   c=2f              ; wire estimate, local
XWF  f vss            cparasitic   c=2f              ; wire estimate, local
XWTN tn vss           cparasitic   c=2f              ; wire estimate, local
XWTP tp vss           cparasitic   c=2f              ; wire estimate, local
XWC  c vss            cparasitic   c=2f              ; wire estimate, local
XWGC gc vss           cparasitic   c=2f              ; wire estimate, local
XWM  m vss            cparasitic   c=2f              ; wire estimate, local
XWQ  q vss            cparasitic   c=5f              ; wire estimate, across XQ1 and XQ2
XWN1 n1 vss           cparasitic   c=2f              ; wire estimate, local
XWRC rc vss           cparasitic   c=2f              ; wire estimate, local
XWLD ld vss           cparasitic   c=2f              ; wire estimate, local
XWTL tl vss           cparasitic   c=2f              ; wire estimate, local
XWLS ls vss           cparasitic   c=2f              ; wire estimate, local
XWQ1 q1 vss           cparasitic   c=5f              ; wire estimate, from the vmid divider

.ends orplex_v2i
