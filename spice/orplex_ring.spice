* ------------------------------------------------------------------------------
* orplex_ring.spice  latched four-stage starved ring with band bank
* ------------------------------------------------------------------------------

.subckt orplex_ring vbp vbn band2 band1 band0 n0 n1 n2 n3 vdd vss

* ------------------------------------------------------------------------------
* band decode
* ------------------------------------------------------------------------------
XIP2  bandb2 band2 vdd vdd sg13_lv_pmos w=1u l=0.13u      ; static level, size only for edge rate
XIN2  bandb2 band2 vss vss sg13_lv_nmos w=0.5u l=0.13u    ; static level, size only for edge rate
XIP1  bandb1 band1 vdd vdd sg13_lv_pmos w=1u l=0.13u      ; static level, size only for edge rate
XIN1  bandb1 band1 vss vss sg13_lv_nmos w=0.5u l=0.13u    ; static level, size only for edge rate
XIP0  bandb0 band0 vdd vdd sg13_lv_pmos w=1u l=0.13u      ; static level, size only for edge rate
XIN0  bandb0 band0 vss vss sg13_lv_nmos w=0.5u l=0.13u    ; static level, size only for edge rate

* ------------------------------------------------------------------------------
* starved inverters, node k drives node k+1
* ------------------------------------------------------------------------------
* stage 0
XRP0  vdd sp0 vss          rppd         w=36u l=2u b=0    ; a sixth of the scaled drop, for the high level
XPS0  vp0 vbp sp0 vdd      sg13_lv_pmos w=36u l=1u ng=6   ; 6x the sum, sets the rise near vmid
XPW0  n1 n0 vp0 vdd        sg13_lv_pmos w=20u l=0.26u ng=4 ; 2x min L for flicker noise; wide, so the source limits
XNW0  n1 n0 vn0 vss        sg13_lv_nmos w=7.5u l=0.26u    ; 2x min L for flicker noise; wide, so the sources limit
XNS0  vn0 vbn sn0 vss      sg13_lv_nmos w=7.2u l=1u ng=2  ; 1.8x the sum, a fifth of the tail
XRN0  sn0 vss vss          rppd         w=0.9u l=2u b=0   ; degeneration, scaled with XNS

* stage 1
XRP1  vdd sp1 vss          rppd         w=36u l=2u b=0    ; a sixth of the scaled drop, for the high level
XPS1  vp1 vbp sp1 vdd      sg13_lv_pmos w=36u l=1u ng=6   ; 6x the sum, sets the rise near vmid
XPW1  n2 n1 vp1 vdd        sg13_lv_pmos w=20u l=0.26u ng=4 ; 2x min L for flicker noise; wide, so the source limits
XNW1  n2 n1 vn1 vss        sg13_lv_nmos w=7.5u l=0.26u    ; 2x min L for flicker noise; wide, so the sources limit
XNS1  vn1 vbn sn1 vss      sg13_lv_nmos w=7.2u l=1u ng=2  ; 1.8x the sum, a fifth of the tail
XRN1  sn1 vss vss          rppd         w=0.9u l=2u b=0   ; degeneration, scaled with XNS

* stage 2
XRP2  vdd sp2 vss          rppd         w=36u l=2u b=0    ; a sixth of the scaled drop, for the high level
XPS2  vp2 vbp sp2 vdd      sg13_lv_pmos w=36u l=1u ng=6   ; 6x the sum, sets the rise near vmid
XPW2  n3 n2 vp2 vdd        sg13_lv_pmos w=20u l=0.26u ng=4 ; 2x min L for flicker noise; wide, so the source limits
XNW2  n3 n2 vn2 vss        sg13_lv_nmos w=7.5u l=0.26u    ; 2x min L for flicker noise; wide, so the sources limit
XNS2  vn2 vbn sn2 vss      sg13_lv_nmos w=7.2u l=1u ng=2  ; 1.8x the sum, a fifth of the tail
XRN2  sn2 vss vss          rppd         w=0.9u l=2u b=0   ; degeneration, scaled with XNS

* stage 3
XRP3  vdd sp3 vss          rppd         w=36u l=2u b=0    ; a sixth of the scaled drop, for the high level
XPS3  vp3 vbp sp3 vdd      sg13_lv_pmos w=36u l=1u ng=6   ; 6x the sum, sets the rise near vmid
XPW3  n0 n3 vp3 vdd        sg13_lv_pmos w=20u l=0.26u ng=4 ; 2x min L for flicker noise; wide, so the source limits
XNW3  n0 n3 vn3 vss        sg13_lv_nmos w=7.5u l=0.26u    ; 2x min L for flicker noise; wide, so the sources limit
XNS3  vn3 vbn sn3 vss      sg13_lv_nmos w=7.2u l=1u ng=2  ; 1.8x the sum, a fifth of the tail
XRN3  sn3 vss vss          rppd         w=0.9u l=2u b=0   ; degeneration, scaled with XNS

* ------------------------------------------------------------------------------
* NMOS latches on (n0, n2) and (n1, n3)
* ------------------------------------------------------------------------------
* Both latches are NMOS and sit one stage apart, so only WSNM and RSNM_H must
* be positive ("An Optimal Design Method for CMOS Even-Stage Ring Oscillators
* Containing Plural Latches", Sections 2 and 4, Fig. 7(a)). Each pair returns
* through its own tail on vbn, so the latch current tracks the starving current.
XL0   n0 n2 t02 vss        sg13_lv_nmos w=3u l=0.13u      ; holds its low node under the stage PMOS at vctrl = VDD
XL2   n2 n0 t02 vss        sg13_lv_nmos w=3u l=0.13u      ; pair of XL0
XT02  t02 vbn st02 vss     sg13_lv_nmos w=36u l=1u ng=9   ; tail 9x the sum, 1.5x the PMOS source
XRT02 st02 vss vss         rppd         w=4.5u l=2u b=0   ; degeneration, scaled with XT

XL1   n1 n3 t13 vss        sg13_lv_nmos w=3u l=0.13u      ; holds its low node under the stage PMOS at vctrl = VDD
XL3   n3 n1 t13 vss        sg13_lv_nmos w=3u l=0.13u      ; pair of XL1
XT13  t13 vbn st13 vss     sg13_lv_nmos w=36u l=1u ng=9   ; tail 9x the sum, 1.5x the PMOS source
XRT13 st13 vss vss         rppd         w=4.5u l=2u b=0   ; degeneration, scaled with XT

* ------------------------------------------------------------------------------
* band bank, a low band bit switches its unit in
* ------------------------------------------------------------------------------
* Each unit pairs an NMOS and a PMOS gate capacitor so rise and fall see the same
* charge. Frequency follows 1/C, so three binary units cannot give equal steps.
* Units are weighted 1 : 2.12 : 4.46, within 0.5% of the least largest step for
* a bank of 2.66. They are scaled to 0.45 of that bank, because each band spans
* about 2 over the window once the stage follows its current, and the bank only
* has to cover the corners' spread at vmid.
* A switched-out plate is held at the far rail, where the unit's channel cannot
* form. Left floating, its charge depended on the band history and moved band 7
* by 7% at ss and -40 C.
* node n0
XCN02 cn02 n0 cn02 vss     sg13_lv_nmos w=1.625u l=1u      ; bit 2 unit, inversion capacitor
XSN02 cn02 bandb2 vss vss  sg13_lv_nmos w=0.8125u l=0.13u  ; switch, R well under the stage delay
XKN02 cn02 bandb2 vdd vdd  sg13_lv_pmos w=0.3u l=0.13u    ; holds the off plate at vdd, see above
XCP02 cp02 n0 cp02 vdd     sg13_lv_pmos w=1.625u l=1u      ; bit 2 unit, matches XCN02
XSP02 cp02 band2 vdd vdd   sg13_lv_pmos w=1.625u l=0.13u   ; switch, 2x XSN for equal R
XKP02 cp02 band2 vss vss   sg13_lv_nmos w=0.3u l=0.13u    ; holds the off plate at vss, see above
XCN01 cn01 n0 cn01 vss     sg13_lv_nmos w=0.774u l=1u      ; bit 1 unit, inversion capacitor
XSN01 cn01 bandb1 vss vss  sg13_lv_nmos w=0.387u l=0.13u   ; switch, R well under the stage delay
XKN01 cn01 bandb1 vdd vdd  sg13_lv_pmos w=0.3u l=0.13u    ; holds the off plate at vdd, see above
XCP01 cp01 n0 cp01 vdd     sg13_lv_pmos w=0.774u l=1u      ; bit 1 unit, matches XCN01
XSP01 cp01 band1 vdd vdd   sg13_lv_pmos w=0.774u l=0.13u   ; switch, 2x XSN for equal R
XKP01 cp01 band1 vss vss   sg13_lv_nmos w=0.3u l=0.13u    ; holds the off plate at vss, see above
XCN00 cn00 n0 cn00 vss     sg13_lv_nmos w=0.365u l=1u      ; bit 0 unit, inversion capacitor
XSN00 cn00 bandb0 vss vss  sg13_lv_nmos w=0.18u l=0.13u    ; switch, R well under the stage delay; 0.18 on the 5 nm grid
XKN00 cn00 bandb0 vdd vdd  sg13_lv_pmos w=0.3u l=0.13u    ; holds the off plate at vdd, see above
XCP00 cp00 n0 cp00 vdd     sg13_lv_pmos w=0.365u l=1u      ; bit 0 unit, matches XCN00
XSP00 cp00 band0 vdd vdd   sg13_lv_pmos w=0.365u l=0.13u   ; switch, 2x XSN for equal R
XKP00 cp00 band0 vss vss   sg13_lv_nmos w=0.3u l=0.13u    ; holds the off plate at vss, see above

* node n1
XCN12 cn12 n1 cn12 vss     sg13_lv_nmos w=1.625u l=1u      ; bit 2 unit, inversion capacitor
XSN12 cn12 bandb2 vss vss  sg13_lv_nmos w=0.8125u l=0.13u  ; switch, R well under the stage delay
XKN12 cn12 bandb2 vdd vdd  sg13_lv_pmos w=0.3u l=0.13u    ; holds the off plate at vdd, see above
XCP12 cp12 n1 cp12 vdd     sg13_lv_pmos w=1.625u l=1u      ; bit 2 unit, matches XCN12
XSP12 cp12 band2 vdd vdd   sg13_lv_pmos w=1.625u l=0.13u   ; switch, 2x XSN for equal R
XKP12 cp12 band2 vss vss   sg13_lv_nmos w=0.3u l=0.13u    ; holds the off plate at vss, see above
XCN11 cn11 n1 cn11 vss     sg13_lv_nmos w=0.774u l=1u      ; bit 1 unit, inversion capacitor
XSN11 cn11 bandb1 vss vss  sg13_lv_nmos w=0.387u l=0.13u   ; switch, R well under the stage delay
XKN11 cn11 bandb1 vdd vdd  sg13_lv_pmos w=0.3u l=0.13u    ; holds the off plate at vdd, see above
XCP11 cp11 n1 cp11 vdd     sg13_lv_pmos w=0.774u l=1u      ; bit 1 unit, matches XCN11
XSP11 cp11 band1 vdd vdd   sg13_lv_pmos w=0.774u l=0.13u   ; switch, 2x XSN for equal R
XKP11 cp11 band1 vss vss   sg13_lv_nmos w=0.3u l=0.13u    ; holds the off plate at vss, see above
XCN10 cn10 n1 cn10 vss     sg13_lv_nmos w=0.365u l=1u      ; bit 0 unit, inversion capacitor
XSN10 cn10 bandb0 vss vss  sg13_lv_nmos w=0.18u l=0.13u    ; switch, R well under the stage delay; 0.18 on the 5 nm grid
XKN10 cn10 bandb0 vdd vdd  sg13_lv_pmos w=0.3u l=0.13u    ; holds the off plate at vdd, see above
XCP10 cp10 n1 cp10 vdd     sg13_lv_pmos w=0.365u l=1u      ; bit 0 unit, matches XCN10
XSP10 cp10 band0 vdd vdd   sg13_lv_pmos w=0.365u l=0.13u   ; switch, 2x XSN for equal R
XKP10 cp10 band0 vss vss   sg13_lv_nmos w=0.3u l=0.13u    ; holds the off plate at vss, see above

* node n2
XCN22 cn22 n2 cn22 vss     sg13_lv_nmos w=1.625u l=1u      ; bit 2 unit, inversion capacitor
XSN22 cn22 bandb2 vss vss  sg13_lv_nmos w=0.8125u l=0.13u  ; switch, R well under the stage delay
XKN22 cn22 bandb2 vdd vdd  sg13_lv_pmos w=0.3u l=0.13u    ; holds the off plate at vdd, see above
XCP22 cp22 n2 cp22 vdd     sg13_lv_pmos w=1.625u l=1u      ; bit 2 unit, matches XCN22
XSP22 cp22 band2 vdd vdd   sg13_lv_pmos w=1.625u l=0.13u   ; switch, 2x XSN for equal R
XKP22 cp22 band2 vss vss   sg13_lv_nmos w=0.3u l=0.13u    ; holds the off plate at vss, see above
XCN21 cn21 n2 cn21 vss     sg13_lv_nmos w=0.774u l=1u      ; bit 1 unit, inversion capacitor
XSN21 cn21 bandb1 vss vss  sg13_lv_nmos w=0.387u l=0.13u   ; switch, R well under the stage delay
XKN21 cn21 bandb1 vdd vdd  sg13_lv_pmos w=0.3u l=0.13u    ; holds the off plate at vdd, see above
XCP21 cp21 n2 cp21 vdd     sg13_lv_pmos w=0.774u l=1u      ; bit 1 unit, matches XCN21
XSP21 cp21 band1 vdd vdd   sg13_lv_pmos w=0.774u l=0.13u   ; switch, 2x XSN for equal R
XKP21 cp21 band1 vss vss   sg13_lv_nmos w=0.3u l=0.13u    ; holds the off plate at vss, see above
XCN20 cn20 n2 cn20 vss     sg13_lv_nmos w=0.365u l=1u      ; bit 0 unit, inversion capacitor
XSN20 cn20 bandb0 vss vss  sg13_lv_nmos w=0.18u l=0.13u    ; switch, R well under the stage delay; 0.18 on the 5 nm grid
XKN20 cn20 bandb0 vdd vdd  sg13_lv_pmos w=0.3u l=0.13u    ; holds the off plate at vdd, see above
XCP20 cp20 n2 cp20 vdd     sg13_lv_pmos w=0.365u l=1u      ; bit 0 unit, matches XCN20
XSP20 cp20 band0 vdd vdd   sg13_lv_pmos w=0.365u l=0.13u   ; switch, 2x XSN for equal R
XKP20 cp20 band0 vss vss   sg13_lv_nmos w=0.3u l=0.13u    ; holds the off plate at vss, see above

* node n3
XCN32 cn32 n3 cn32 vss     sg13_lv_nmos w=1.625u l=1u      ; bit 2 unit, inversion capacitor
XSN32 cn32 bandb2 vss vss  sg13_lv_nmos w=0.8125u l=0.13u  ; switch, R well under the stage delay
XKN32 cn32 bandb2 vdd vdd  sg13_lv_pmos w=0.3u l=0.13u    ; holds the off plate at vdd, see above
XCP32 cp32 n3 cp32 vdd     sg13_lv_pmos w=1.625u l=1u      ; bit 2 unit, matches XCN32
XSP32 cp32 band2 vdd vdd   sg13_lv_pmos w=1.625u l=0.13u   ; switch, 2x XSN for equal R
XKP32 cp32 band2 vss vss   sg13_lv_nmos w=0.3u l=0.13u    ; holds the off plate at vss, see above
XCN31 cn31 n3 cn31 vss     sg13_lv_nmos w=0.774u l=1u      ; bit 1 unit, inversion capacitor
XSN31 cn31 bandb1 vss vss  sg13_lv_nmos w=0.387u l=0.13u   ; switch, R well under the stage delay
XKN31 cn31 bandb1 vdd vdd  sg13_lv_pmos w=0.3u l=0.13u    ; holds the off plate at vdd, see above
XCP31 cp31 n3 cp31 vdd     sg13_lv_pmos w=0.774u l=1u      ; bit 1 unit, matches XCN31
XSP31 cp31 band1 vdd vdd   sg13_lv_pmos w=0.774u l=0.13u   ; switch, 2x XSN for equal R
XKP31 cp31 band1 vss vss   sg13_lv_nmos w=0.3u l=0.13u    ; holds the off plate at vss, see above
XCN30 cn30 n3 cn30 vss     sg13_lv_nmos w=0.365u l=1u      ; bit 0 unit, inversion capacitor
XSN30 cn30 bandb0 vss vss  sg13_lv_nmos w=0.18u l=0.13u    ; switch, R well under the stage delay; 0.18 on the 5 nm grid
XKN30 cn30 bandb0 vdd vdd  sg13_lv_pmos w=0.3u l=0.13u    ; holds the off plate at vdd, see above
XCP30 cp30 n3 cp30 vdd     sg13_lv_pmos w=0.365u l=1u      ; bit 0 unit, matches XCN30
XSP30 cp30 band0 vdd vdd   sg13_lv_pmos w=0.365u l=0.13u   ; switch, 2x XSN for equal R
XKP30 cp30 band0 vss vss   sg13_lv_nmos w=0.3u l=0.13u    ; holds the off plate at vss, see above

* ------------------------------------------------------------------------------
* wire estimates
* ------------------------------------------------------------------------------
XW0   n0 vss               cparasitic   c=3f              ; wire estimate, ring node
XW1   n1 vss               cparasitic   c=3f              ; wire estimate, ring node
XW2   n2 vss               cparasitic   c=3f              ; wire estimate, ring node
XW3   n3 vss               cparasitic   c=3f              ; wire estimate, ring node
XWBP  vbp vss              cparasitic   c=10f             ; wire estimate, bias line across the cell
XWBN  vbn vss              cparasitic   c=10f             ; wire estimate, bias line across the cell
XWB2  band2 vss            cparasitic   c=5f              ; wire estimate, band line
XWB1  band1 vss            cparasitic   c=5f              ; wire estimate, band line
XWB0  band0 vss            cparasitic   c=5f              ; wire estimate, band line

.ends orplex_ring
