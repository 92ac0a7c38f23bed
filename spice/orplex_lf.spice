* ------------------------------------------------------------------------------
* orplex_lf.spice  second-order loop filter
* ------------------------------------------------------------------------------

.subckt orplex_lf vctrl vss

* zero resistor
XR1   vctrl  zero  vss  rppd      w=2u     l=21.4u  b=3  ; 12 kOhm at 260 Ohm/sq

* integrating capacitor, 25 plates of 1.24 pF
XC1   zero   vss   cap_cmim       w=28.7u  l=28.7u       ; C1 plate, 31 pF in all
XC2   zero   vss   cap_cmim       w=28.7u  l=28.7u       ; C1 plate
XC3   zero   vss   cap_cmim       w=28.7u  l=28.7u       ; C1 plate
XC4   zero   vss   cap_cmim       w=28.7u  l=28.7u       ; C1 plate
XC5   zero   vss   cap_cmim       w=28.7u  l=28.7u       ; C1 plate
XC6   zero   vss   cap_cmim       w=28.7u  l=28.7u       ; C1 plate
XC7   zero   vss   cap_cmim       w=28.7u  l=28.7u       ; C1 plate
XC8   zero   vss   cap_cmim       w=28.7u  l=28.7u       ; C1 plate
XC9   zero   vss   cap_cmim       w=28.7u  l=28.7u       ; C1 plate
XC10  zero   vss   cap_cmim       w=28.7u  l=28.7u       ; C1 plate
XC11  zero   vss   cap_cmim       w=28.7u  l=28.7u       ; C1 plate
XC12  zero   vss   cap_cmim       w=28.7u  l=28.7u       ; C1 plate
XC13  zero   vss   cap_cmim       w=28.7u  l=28.7u       ; C1 plate
XC14  zero   vss   cap_cmim       w=28.7u  l=28.7u       ; C1 plate
XC15  zero   vss   cap_cmim       w=28.7u  l=28.7u       ; C1 plate
XC16  zero   vss   cap_cmim       w=28.7u  l=28.7u       ; C1 plate
XC17  zero   vss   cap_cmim       w=28.7u  l=28.7u       ; C1 plate
XC18  zero   vss   cap_cmim       w=28.7u  l=28.7u       ; C1 plate
XC19  zero   vss   cap_cmim       w=28.7u  l=28.7u       ; C1 plate
XC20  zero   vss   cap_cmim       w=28.7u  l=28.7u       ; C1 plate
XC21  zero   vss   cap_cmim       w=28.7u  l=28.7u       ; C1 plate
XC22  zero   vss   cap_cmim       w=28.7u  l=28.7u       ; C1 plate
XC23  zero   vss   cap_cmim       w=28.7u  l=28.7u       ; C1 plate
XC24  zero   vss   cap_cmim       w=28.7u  l=28.7u       ; C1 plate
XC25  zero   vss   cap_cmim       w=28.7u  l=28.7u       ; C1 plate

* ripple capacitor, 2 pF
XC26  vctrl  vss   cap_cmim       w=25.8u  l=25.8u       ; C2 half, 1.0 pF, the plate the first filter used
XC27  vctrl  vss   cap_cmim       w=25.8u  l=25.8u       ; C2 half, pole near 7 MHz at 16 times the zero

* wire estimates
XW1   zero   vss   cparasitic     c=10f                  ; wire estimate, bus across the C1 array

.ends orplex_lf
