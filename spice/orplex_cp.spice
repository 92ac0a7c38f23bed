* ------------------------------------------------------------------------------
* orplex_cp.spice  current-steering charge pump with replica matching
* ------------------------------------------------------------------------------

.subckt orplex_cp up upb dn dnb icp2 icp1 icp0 hold ibias iunit vmid vctrl vdd vss

* ------------------------------------------------------------------------------
* bias and control logic
* ------------------------------------------------------------------------------

* bias diodes
XB1   ibias    ibias    vss      vss      sg13_lv_nmos  w=4u    l=2u             ; 10 uA diode, long to match the tails
XB2   pbias    ibias    vss      vss      sg13_lv_nmos  w=4u    l=2u             ; 10 uA into the PMOS diode
XB3   pbias    pbias    vdd      vdd      sg13_lv_pmos  w=8u    l=2u             ; PMOS tail reference

* static inverters
XL1   holdb    hold     vss      vss      sg13_lv_nmos  w=0.5u  l=0.13u          ; static, minimum
XL2   holdb    hold     vdd      vdd      sg13_lv_pmos  w=1u    l=0.13u          ; static, minimum
XL3   icp0b    icp0     vss      vss      sg13_lv_nmos  w=0.5u  l=0.13u          ; static, minimum
XL4   icp0b    icp0     vdd      vdd      sg13_lv_pmos  w=1u    l=0.13u          ; static, minimum
XL5   icp1b    icp1     vss      vss      sg13_lv_nmos  w=0.5u  l=0.13u          ; static, minimum
XL6   icp1b    icp1     vdd      vdd      sg13_lv_pmos  w=1u    l=0.13u          ; static, minimum
XL7   icp2b    icp2     vss      vss      sg13_lv_nmos  w=0.5u  l=0.13u          ; static, minimum
XL8   icp2b    icp2     vdd      vdd      sg13_lv_pmos  w=1u    l=0.13u          ; static, minimum

* ------------------------------------------------------------------------------
* unit current reference
* ------------------------------------------------------------------------------

* iunit is a sixth of the V2I's sum current, so Icp rises with the current the ring runs
* on and offsets part of the gain the oscillator loses when hot.
XU1   iunit    iunit    vss      vss      sg13_lv_nmos  w=8u    l=2u    ng=4     ; four units, so a unit is 1/24 of the sum (2.5 uA at tt) and the codes step finely

* ------------------------------------------------------------------------------
* current legs
* ------------------------------------------------------------------------------

* Every leg has its own code and steering switches scaled with its current, so the
* switch drops match the replica at every code.

* down legs, binary
XN0   dleg0    iunit    vss      vss      sg13_lv_nmos  w=2u    l=2u             ; unit, always on
XN1   dleg1    iunit    vss      vss      sg13_lv_nmos  w=2u    l=2u             ; one unit
XN2   dleg2    iunit    vss      vss      sg13_lv_nmos  w=4u    l=2u    ng=2     ; two units
XN3   dleg3    iunit    vss      vss      sg13_lv_nmos  w=8u    l=2u    ng=4     ; four units
XN4   dsw0     vdd      dleg0    vss      sg13_lv_nmos  w=0.5u  l=0.13u          ; dummy code switch
XN5   dsw1     icp0     dleg1    vss      sg13_lv_nmos  w=0.5u  l=0.13u          ; code switch
XN6   dsw2     icp1     dleg2    vss      sg13_lv_nmos  w=1u    l=0.13u ng=2     ; code switch
XN7   dsw3     icp2     dleg3    vss      sg13_lv_nmos  w=2u    l=0.13u ng=4     ; code switch

* up legs, binary
XP0   uleg0    pgate    vdd      vdd      sg13_lv_pmos  w=4u    l=2u             ; unit, always on
XP1   uleg1    pgate    vdd      vdd      sg13_lv_pmos  w=4u    l=2u             ; one unit
XP2   uleg2    pgate    vdd      vdd      sg13_lv_pmos  w=8u    l=2u    ng=2     ; two units
XP3   uleg3    pgate    vdd      vdd      sg13_lv_pmos  w=16u   l=2u    ng=4     ; four units
XP4   usw0     vss      uleg0    vdd      sg13_lv_pmos  w=1u    l=0.13u          ; dummy code switch
XP5   usw1     icp0b    uleg1    vdd      sg13_lv_pmos  w=1u    l=0.13u          ; code switch
XP6   usw2     icp1b    uleg2    vdd      sg13_lv_pmos  w=2u    l=0.13u ng=2     ; code switch
XP7   usw3     icp2b    uleg3    vdd      sg13_lv_pmos  w=4u    l=0.13u ng=4     ; code switch

* ------------------------------------------------------------------------------
* steering switches
* ------------------------------------------------------------------------------

* Hold is merged into the switch drive, so no series gate sits in the vctrl path
* and both currents park on dump. Every drive is one gate and one inverter deep.

* switch drive
XG1   upvn     upb      vdd      vdd      sg13_lv_pmos  w=4u    l=0.13u          ; NOR upb, hold
XG2   upv      hold     upvn     vdd      sg13_lv_pmos  w=4u    l=0.13u          ; NOR upb, hold
XG3   upv      upb      vss      vss      sg13_lv_nmos  w=1u    l=0.13u          ; NOR upb, hold
XG4   upv      hold     vss      vss      sg13_lv_nmos  w=1u    l=0.13u          ; NOR upb, hold
XG5   upvb     upv      vss      vss      sg13_lv_nmos  w=1u    l=0.13u          ; vctrl switch gate, low for up, sized to pass 100 ps pulses at ss -40 C
XG6   upvb     upv      vdd      vdd      sg13_lv_pmos  w=2u    l=0.13u          ; vctrl switch gate
XG7   updn     up       vss      vss      sg13_lv_nmos  w=2u    l=0.13u          ; NAND up, holdb
XG8   upd      holdb    updn     vss      sg13_lv_nmos  w=2u    l=0.13u          ; NAND up, holdb
XG9   upd      up       vdd      vdd      sg13_lv_pmos  w=2u    l=0.13u          ; NAND up, holdb
XG10  upd      holdb    vdd      vdd      sg13_lv_pmos  w=2u    l=0.13u          ; NAND up, holdb
XG11  updb     upd      vss      vss      sg13_lv_nmos  w=1u    l=0.13u          ; dump switch gate, high for up
XG12  updb     upd      vdd      vdd      sg13_lv_pmos  w=2u    l=0.13u          ; dump switch gate
XG13  dnvn     dn       vss      vss      sg13_lv_nmos  w=2u    l=0.13u          ; NAND dn, holdb
XG14  dnv      holdb    dnvn     vss      sg13_lv_nmos  w=2u    l=0.13u          ; NAND dn, holdb
XG15  dnv      dn       vdd      vdd      sg13_lv_pmos  w=2u    l=0.13u          ; NAND dn, holdb
XG16  dnv      holdb    vdd      vdd      sg13_lv_pmos  w=2u    l=0.13u          ; NAND dn, holdb
XG17  dnvb     dnv      vss      vss      sg13_lv_nmos  w=1u    l=0.13u          ; vctrl switch gate, high for dn
XG18  dnvb     dnv      vdd      vdd      sg13_lv_pmos  w=2u    l=0.13u          ; vctrl switch gate
XG19  dndn     dnb      vdd      vdd      sg13_lv_pmos  w=4u    l=0.13u          ; NOR dnb, hold
XG20  dnd      hold     dndn     vdd      sg13_lv_pmos  w=4u    l=0.13u          ; NOR dnb, hold
XG21  dnd      dnb      vss      vss      sg13_lv_nmos  w=1u    l=0.13u          ; NOR dnb, hold
XG22  dnd      hold     vss      vss      sg13_lv_nmos  w=1u    l=0.13u          ; NOR dnb, hold
XG23  dndb     dnd      vss      vss      sg13_lv_nmos  w=1u    l=0.13u          ; dump switch gate, low for dn
XG24  dndb     dnd      vdd      vdd      sg13_lv_pmos  w=2u    l=0.13u          ; dump switch gate

* up steering
XS1   usw0     upvb     vctrl    vdd      sg13_lv_pmos  w=0.5u  l=0.13u          ; unit to vctrl
XS2   usw1     upvb     vctrl    vdd      sg13_lv_pmos  w=0.5u  l=0.13u          ; unit to vctrl
XS3   usw2     upvb     vctrl    vdd      sg13_lv_pmos  w=1u    l=0.13u ng=2     ; two units to vctrl
XS4   usw3     upvb     vctrl    vdd      sg13_lv_pmos  w=2u    l=0.13u ng=4     ; four units to vctrl
XS5   usw0     updb     dump     vdd      sg13_lv_pmos  w=0.5u  l=0.13u          ; unit to dump
XS6   usw1     updb     dump     vdd      sg13_lv_pmos  w=0.5u  l=0.13u          ; unit to dump
XS7   usw2     updb     dump     vdd      sg13_lv_pmos  w=1u    l=0.13u ng=2     ; two units to dump
XS8   usw3     updb     dump     vdd      sg13_lv_pmos  w=2u    l=0.13u ng=4     ; four units to dump

* down steering
XS9   dsw0     dnvb     vctrl    vss      sg13_lv_nmos  w=0.3u  l=0.13u          ; unit to vctrl
XS10  dsw1     dnvb     vctrl    vss      sg13_lv_nmos  w=0.3u  l=0.13u          ; unit to vctrl
XS11  dsw2     dnvb     vctrl    vss      sg13_lv_nmos  w=0.6u  l=0.13u ng=2     ; two units to vctrl
XS12  dsw3     dnvb     vctrl    vss      sg13_lv_nmos  w=1.2u  l=0.13u ng=4     ; four units to vctrl
XS13  dsw0     dndb     dump     vss      sg13_lv_nmos  w=0.3u  l=0.13u          ; unit to dump
XS14  dsw1     dndb     dump     vss      sg13_lv_nmos  w=0.3u  l=0.13u          ; unit to dump
XS15  dsw2     dndb     dump     vss      sg13_lv_nmos  w=0.6u  l=0.13u ng=2     ; two units to dump
XS16  dsw3     dndb     dump     vss      sg13_lv_nmos  w=1.2u  l=0.13u ng=4     ; four units to dump

* ------------------------------------------------------------------------------
* replica and matching amplifier
* ------------------------------------------------------------------------------

* replica branch
* Two units rather than one raise the replica's gm, because pgate carries about 1 pF of leg gates.
XM1   rlegp    pgate    vdd      vdd      sg13_lv_pmos  w=8u    l=2u    ng=2     ; up replica, two units
XM2   rswp     vss      rlegp    vdd      sg13_lv_pmos  w=2u    l=0.13u ng=2     ; code switch replica
XM3   replica  vss      rswp     vdd      sg13_lv_pmos  w=1u    l=0.13u ng=2     ; steering switch replica
XM4   rlegn    iunit    vss      vss      sg13_lv_nmos  w=4u    l=2u    ng=2     ; down replica, two units
XM5   rswn     vdd      rlegn    vss      sg13_lv_nmos  w=1u    l=0.13u ng=2     ; code switch replica
XM6   replica  vdd      rswn     vss      sg13_lv_nmos  w=0.6u  l=0.13u ng=2     ; steering switch replica
XM7   replica  pgate                      cap_cmim      w=25.8u l=25.8u          ; 1 pF Miller capacitor

* complementary input pairs, replica against vctrl
XM8   mata     replica  matn     vss      sg13_lv_nmos  w=2u    l=1u             ; NMOS pair
XM9   matc     vctrl    matn     vss      sg13_lv_nmos  w=2u    l=1u             ; NMOS pair
XM10  matn     ibias    vss      vss      sg13_lv_nmos  w=0.5u  l=2u             ; 1.25 uA tail, slow on purpose
XM11  matb     replica  matp     vdd      sg13_lv_pmos  w=4u    l=1u             ; PMOS pair
XM12  mate     vctrl    matp     vdd      sg13_lv_pmos  w=4u    l=1u             ; PMOS pair
XM13  matp     pbias    vdd      vdd      sg13_lv_pmos  w=1u    l=2u             ; 1.25 uA tail, slow on purpose

* summing mirrors
XM14  mata     mata     vdd      vdd      sg13_lv_pmos  w=2u    l=1u             ; diode
XM15  matc     matc     vdd      vdd      sg13_lv_pmos  w=2u    l=1u             ; diode
XM16  matb     matc     vdd      vdd      sg13_lv_pmos  w=2u    l=1u             ; cross mirror
XM17  matb     matb     vss      vss      sg13_lv_nmos  w=1u    l=1u             ; diode
XM18  mate     mate     vss      vss      sg13_lv_nmos  w=1u    l=1u             ; diode
XM19  mata     mate     vss      vss      sg13_lv_nmos  w=1u    l=1u             ; cross mirror
XM20  pgate    mata     vdd      vdd      sg13_lv_pmos  w=2u    l=1u             ; output source
XM21  pgate    matb     vss      vss      sg13_lv_nmos  w=1u    l=1u             ; output sink

* ------------------------------------------------------------------------------
* dump buffer
* ------------------------------------------------------------------------------

* complementary input pairs, dump against vctrl
XD1   dmpa     dump     dmpn     vss      sg13_lv_nmos  w=4u    l=1u             ; NMOS pair
XD2   dmpc     vctrl    dmpn     vss      sg13_lv_nmos  w=4u    l=1u             ; NMOS pair
XD3   dmpn     ibias    vss      vss      sg13_lv_nmos  w=2u    l=2u             ; 5 uA tail
XD4   dmpb     dump     dmpp     vdd      sg13_lv_pmos  w=8u    l=1u             ; PMOS pair
XD5   dmpe     vctrl    dmpp     vdd      sg13_lv_pmos  w=8u    l=1u             ; PMOS pair
XD6   dmpp     pbias    vdd      vdd      sg13_lv_pmos  w=4u    l=2u             ; 5 uA tail

* summing mirrors
XD7   dmpa     dmpa     vdd      vdd      sg13_lv_pmos  w=2u    l=1u             ; diode
XD8   dmpc     dmpc     vdd      vdd      sg13_lv_pmos  w=2u    l=1u             ; diode
XD9   dmpb     dmpc     vdd      vdd      sg13_lv_pmos  w=2u    l=1u             ; cross mirror
XD10  dmpb     dmpb     vss      vss      sg13_lv_nmos  w=1u    l=1u             ; diode
XD11  dmpe     dmpe     vss      vss      sg13_lv_nmos  w=1u    l=1u             ; diode
XD12  dmpa     dmpe     vss      vss      sg13_lv_nmos  w=1u    l=1u             ; cross mirror
XD13  dmpo     dmpa     vdd      vdd      sg13_lv_pmos  w=2u    l=1u             ; first stage output
XD14  dmpo     dmpb     vss      vss      sg13_lv_nmos  w=1u    l=1u             ; first stage output

* output stage
* The sink is ten down units on iunit, so it tracks Icp and covers code 7 with two units to spare.
XD15  dump     iunit    vss      vss      sg13_lv_nmos  w=20u   l=2u    ng=10    ; ten units, sinks the parked up current
XD16  dump     dmpo     vdd      vdd      sg13_lv_pmos  w=16u   l=0.5u  ng=4     ; common source, sources the parked down current
XD17  dmpo     dump                       cap_cmim      w=18u   l=18u            ; 0.5 pF Miller capacitor
XD18  dump     vss                        cap_cmim      w=25.8u l=25.8u          ; 1 pF, holds dump through short pulses

* ------------------------------------------------------------------------------
* hold buffer and switch
* ------------------------------------------------------------------------------

* first stage
XH1   holdmir  holdout  holdt    vss      sg13_lv_nmos  w=8u    l=0.5u           ; input pair
XH2   holdgate vmid     holdt    vss      sg13_lv_nmos  w=8u    l=0.5u           ; input pair, gate only on vmid
XH3   holdt    hold     holdtb   vss      sg13_lv_nmos  w=2u    l=0.13u          ; enable
XH4   holdtb   ibias    vss      vss      sg13_lv_nmos  w=4u    l=2u             ; 10 uA tail
XH5   holdmir  holdmir  vdd      vdd      sg13_lv_pmos  w=4u    l=0.5u           ; mirror load
XH6   holdgate holdmir  vdd      vdd      sg13_lv_pmos  w=4u    l=0.5u           ; mirror load
XH7   holdgate hold     vdd      vdd      sg13_lv_pmos  w=1u    l=0.13u          ; turns the output stage off out of hold

* output stage
XH8   holdout  holdgate vdd      vdd      sg13_lv_pmos  w=48u   l=0.5u  ng=12    ; 60 uA idle, sources the C1 charge
XH9   holdout  hold     holdsb   vss      sg13_lv_nmos  w=8u    l=0.13u          ; enable
XH10  holdsb   ibias    vss      vss      sg13_lv_nmos  w=24u   l=2u    ng=6     ; 60 uA sink
XH11  holdgate holdout                    cap_cmim      w=25.8u l=25.8u          ; 1 pF Miller capacitor

* switch to vctrl
XH12  holdout  hold     vctrl    vss      sg13_lv_nmos  w=20u   l=0.3u  ng=4     ; 0.4 kOhm at ss -40 C, not minimum length because the halo raises Vt
XH13  holdout  holdb    vctrl    vdd      sg13_lv_pmos  w=8u    l=0.3u  ng=2     ; PMOS half, kept small because its junctions leak into vctrl when hot

* Out of hold the buffer output is tied to dump, so the open switch sees only the dump error and leaks little.
XH14  holdout  holdb    dump     vss      sg13_lv_nmos  w=1u    l=0.13u          ; leakage guard
XH15  holdout  hold     dump     vdd      sg13_lv_pmos  w=2u    l=0.13u          ; leakage guard

* ------------------------------------------------------------------------------
* wire estimates
* ------------------------------------------------------------------------------

XW1   vctrl    vss                        cparasitic    c=10f                    ; wire estimate, output to the filter
XW2   dump     vss                        cparasitic    c=5f                     ; wire estimate, across the legs
XW3   dmpo     vss                        cparasitic    c=2f                     ; wire estimate
XW4   upvb     vss                        cparasitic    c=3f                     ; wire estimate, to four switches
XW5   updb     vss                        cparasitic    c=3f                     ; wire estimate, to four switches
XW6   dnvb     vss                        cparasitic    c=3f                     ; wire estimate, to four switches
XW7   dndb     vss                        cparasitic    c=3f                     ; wire estimate, to four switches
XW8   pgate    vss                        cparasitic    c=5f                     ; wire estimate, across the legs
XW9   iunit    vss                        cparasitic    c=5f                     ; wire estimate, across the legs
XW10  ibias    vss                        cparasitic    c=5f                     ; wire estimate, bias to all tails
XW11  pbias    vss                        cparasitic    c=3f                     ; wire estimate
XW12  replica  vss                        cparasitic    c=2f                     ; wire estimate
XW13  holdout  vss                        cparasitic    c=5f                     ; wire estimate, to the hold switch
XW14  holdgate vss                        cparasitic    c=2f                     ; wire estimate
XW15  vmid     vss                        cparasitic    c=5f                     ; wire estimate, from the V2I
XW16  holdb    vss                        cparasitic    c=3f                     ; wire estimate
XW17  up       vss                        cparasitic    c=2f                     ; wire estimate
XW18  upb      vss                        cparasitic    c=2f                     ; wire estimate
XW19  dn       vss                        cparasitic    c=2f                     ; wire estimate
XW20  dnb      vss                        cparasitic    c=2f                     ; wire estimate

.ends orplex_cp
