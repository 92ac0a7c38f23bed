* ------------------------------------------------------------------------------
* orplex_div.spice  divide-by-8-to-15 TSPC modulus chain
* ------------------------------------------------------------------------------

* ------------------------------------------------------------------------------
* 2/3 cell
* ------------------------------------------------------------------------------

* Two rising-edge TSPC flip-flops on fin. The prescaler stage holds z = not fo
* and toggles, or holds for one more fin period when modout and the latched p
* are both high. The modulus stage samples modin and fo, so modout is high for
* exactly one fin period in every output cycle.
.subckt orplex_div_cell fin modin p fo z modout modoutb vdd vss

* prescaler stage 1, xf = not (z and (modoutb or plb))
* The clocked PMOS sits next to xf. With it at the supply end, charge held in
* the stack lifted xf during evaluation and discharged yf, so fo dropped edges.
XMP1  xf       fin      a1   vdd  sg13_lv_pmos  w=1.0u  l=0.13u ; clock device next to xf, see above
XMP2  a1       z        vdd  vdd  sg13_lv_pmos  w=1.0u  l=0.13u ; toggle pull-up, matches XMP1
XMP3  a2       modoutb  vdd  vdd  sg13_lv_pmos  w=1.0u  l=0.13u ; swallow path, three in series
XMP4  a1       plb      a2   vdd  sg13_lv_pmos  w=1.0u  l=0.13u ; swallow path, three in series
XMN1  xf       z        n1   vss  sg13_lv_nmos  w=0.5u  l=0.13u ; two in series, half the PMOS width
XMN2  n1       modoutb  vss  vss  sg13_lv_nmos  w=0.5u  l=0.13u ; pull-down while modout is low
XMN3  n1       plb      vss  vss  sg13_lv_nmos  w=0.5u  l=0.13u ; pull-down while p is low

* prescaler stages 2 and 3
XMP5  yf       fin      vdd  vdd  sg13_lv_pmos  w=0.6u  l=0.13u ; precharge, small to load fin lightly
XMN4  yf       xf       n2   vss  sg13_lv_nmos  w=1.0u  l=0.13u ; fast discharge keeps the z glitch small
XMN5  n2       fin      vss  vss  sg13_lv_nmos  w=1.0u  l=0.13u ; fast discharge keeps the z glitch small
XMP6  z        yf       vdd  vdd  sg13_lv_pmos  w=1.0u  l=0.13u ; drives stage 1 and the fo inverter
XMN6  z        yf       n3   vss  sg13_lv_nmos  w=1.0u  l=0.13u ; two in series, equal to XMP6
XMN7  n3       fin      vss  vss  sg13_lv_nmos  w=1.0u  l=0.13u ; two in series, equal to XMP6

* output inverter
XMP7  fo       z        vdd  vdd  sg13_lv_pmos  w=1.0u  l=0.13u ; drives the next cell's clock and wire
XMN8  fo       z        vss  vss  sg13_lv_nmos  w=0.5u  l=0.13u ; drives the next cell's clock and wire

* modulus stage 1, xm = not (modin and fo)
XMP8  xm       fin      a3   vdd  sg13_lv_pmos  w=1.0u  l=0.13u ; clock device next to xm, as XMP1
XMP9  a3       modin    vdd  vdd  sg13_lv_pmos  w=1.0u  l=0.13u ; NAND pull-up
XMP10 a3       fo       vdd  vdd  sg13_lv_pmos  w=1.0u  l=0.13u ; NAND pull-up
XMN9  xm       modin    n4   vss  sg13_lv_nmos  w=0.5u  l=0.13u ; two in series, half the PMOS width
XMN10 n4       fo       vss  vss  sg13_lv_nmos  w=0.5u  l=0.13u ; two in series, half the PMOS width

* modulus stages 2 and 3
XMP11 ym       fin      vdd  vdd  sg13_lv_pmos  w=0.6u  l=0.13u ; precharge, small to load fin lightly
XMN11 ym       xm       n5   vss  sg13_lv_nmos  w=1.0u  l=0.13u ; fast discharge, as XMN4
XMN12 n5       fin      vss  vss  sg13_lv_nmos  w=1.0u  l=0.13u ; fast discharge, as XMN5
XMP12 modoutb  ym       vdd  vdd  sg13_lv_pmos  w=1.0u  l=0.13u ; drives stage 1, latch and inverters
XMN13 modoutb  ym       n6   vss  sg13_lv_nmos  w=1.0u  l=0.13u ; two in series, equal to XMP12
XMN14 n6       fin      vss  vss  sg13_lv_nmos  w=1.0u  l=0.13u ; two in series, equal to XMP12

* modulus inverter
XMP13 modout   modoutb  vdd  vdd  sg13_lv_pmos  w=1.0u  l=0.13u ; drives the previous cell and wire
XMN15 modout   modoutb  vss  vss  sg13_lv_nmos  w=0.5u  l=0.13u ; drives the previous cell and wire

* program latch
* The latch is open while modout is low and holds p through the modout pulse,
* when the prescaler stage reads it. It is static because cell 3 can hold for
* several nanoseconds at the lowest input frequency.
XMP14 a4       modout   vdd  vdd  sg13_lv_pmos  w=0.3u  l=0.13u ; slow path, near minimum
XMP15 plb      p        a4   vdd  sg13_lv_pmos  w=0.3u  l=0.13u ; slow path, near minimum
XMN16 plb      p        n7   vss  sg13_lv_nmos  w=0.3u  l=0.13u ; slow path, near minimum
XMN17 n7       modoutb  vss  vss  sg13_lv_nmos  w=0.3u  l=0.13u ; slow path, near minimum
XMP16 pl       plb      vdd  vdd  sg13_lv_pmos  w=0.3u  l=0.13u ; feedback inverter, near minimum
XMN18 pl       plb      vss  vss  sg13_lv_nmos  w=0.3u  l=0.13u ; feedback inverter, near minimum
XMP17 a5       modoutb  vdd  vdd  sg13_lv_pmos  w=0.3u  l=0.13u ; hold path, near minimum
XMP18 plb      pl       a5   vdd  sg13_lv_pmos  w=0.3u  l=0.13u ; hold path, near minimum
XMN19 plb      pl       n8   vss  sg13_lv_nmos  w=0.3u  l=0.13u ; hold path, near minimum
XMN20 n8       modout   vss  vss  sg13_lv_nmos  w=0.3u  l=0.13u ; hold path, near minimum

.ends orplex_div_cell

* ------------------------------------------------------------------------------
* clock inverter
* ------------------------------------------------------------------------------

* The divider's whole load on ph0. The oscillator's frequency runs place it
* alone in place of the divider.
.subckt orplex_div_clock clk ck vdd vss
XMP1   ck    clk    vdd  vdd  sg13_lv_pmos  w=2.0u  l=0.13u ; sets the clk input capacitance
XMN1   ck    clk    vss  vss  sg13_lv_nmos  w=1.0u  l=0.13u ; sets the clk input capacitance
XC1    clk   vss    cparasitic  c=2f ; wire estimate, clock input
XC2    ck    vss    cparasitic  c=2f ; wire estimate, clock across cell 1
.ends orplex_div_clock

* ------------------------------------------------------------------------------
* divider
* ------------------------------------------------------------------------------

* fb = clk / (8 + 4 p2 + 2 p1 + p0). The chain runs on ck = not clk, so fb rises
* after a falling edge of clk and stays high for one clk period.
.subckt orplex_div clk p2 p1 p0 fb vdd vss

* clock inverter
Xclock clk   ck     vdd  vss  orplex_div_clock

* modulus chain
Xcell1 ck    mod2   p0   fo1  z1  mod1  mod1b  vdd  vss  orplex_div_cell
Xcell2 fo1   mod3   p1   fo2  z2  mod2  mod2b  vdd  vss  orplex_div_cell
Xcell3 fo2   vdd    p2   fo3  z3  mod3  mod3b  vdd  vss  orplex_div_cell

* keepers, cell 3
* z and modoutb float while the cell's clock is low, which lasts several input
* periods in cell 3. A weak inverter from each output back onto its node holds it
* against hot leakage. Cells 1 and 2 have none: their holds are short, keepers
* there slowed the chain, and with keepers in cell 2 too the oscillator's
* operating point failed at tt.
XK1    z3    fo3    vdd  vdd  sg13_lv_pmos  w=0.15u l=0.5u  ; W/L 0.3, about 4% of the NMOS stack it fights
XK2    z3    fo3    vss  vss  sg13_lv_nmos  w=0.15u l=0.5u  ; about 4% of the pull-up it fights
XK3    mod3b mod3   vdd  vdd  sg13_lv_pmos  w=0.15u l=0.5u  ; as XK1
XK4    mod3b mod3   vss  vss  sg13_lv_nmos  w=0.15u l=0.5u  ; as XK2

* output driver
* Three inverters tapered by two keep fb = not mod1b and give fb an edge near ref's at
* the PFD. A single 2/1 um inverter on mod1b gave twice ref's edge at ss.
XMP2   fbo1  mod1b  vdd  vdd  sg13_lv_pmos  w=1.0u  l=0.13u ; half the old driver, lighter on mod1b
XMN2   fbo1  mod1b  vss  vss  sg13_lv_nmos  w=0.5u  l=0.13u ; half the old driver, lighter on mod1b
XMP3   fbo2  fbo1   vdd  vdd  sg13_lv_pmos  w=2.0u  l=0.13u ; taper of two
XMN3   fbo2  fbo1   vss  vss  sg13_lv_nmos  w=1.0u  l=0.13u ; taper of two
XMP4   fb    fbo2   vdd  vdd  sg13_lv_pmos  w=4.0u  l=0.13u ; taper of two, drives the PFD and wire
XMN4   fb    fbo2   vss  vss  sg13_lv_nmos  w=2.0u  l=0.13u ; taper of two, fall edge not used by the PFD

* wire estimates
XC3    fo1   vss    cparasitic  c=3f ; wire estimate, cell 1 to cell 2
XC4    fo2   vss    cparasitic  c=3f ; wire estimate, cell 2 to cell 3
XC5    mod2  vss    cparasitic  c=3f ; wire estimate, cell 2 to cell 1
XC6    mod3  vss    cparasitic  c=3f ; wire estimate, cell 3 to cell 2
XC7    p2    vss    cparasitic  c=5f ; wire estimate, ratio input across the block
XC8    p1    vss    cparasitic  c=5f ; wire estimate, ratio input across the block
XC9    p0    vss    cparasitic  c=5f ; wire estimate, ratio input across the block
XC10   fb    vss    cparasitic  c=2f ; wire estimate, driver to block edge

.ends orplex_div
