* orplex latch margins, DC curves of both latch pseudo-SRAMs
* ------------------------------------------------------------------------------
* margins.sp  latch pseudo-SRAM curves for the margins bench
* ------------------------------------------------------------------------------
* The corner's header and cells go right after the title line (bench.Corner.includes()).

* ==============================================================================
* Settings
* ==============================================================================
.param vctrl=0
.param first_band=0 last_band=7
.param low=0 high={vdd}
.param span={vdd} step={vdd/10}

.csparam first_band={first_band}
.csparam last_band={last_band}
.csparam span={span}
.csparam step={step}

.option method=trap

* ==============================================================================
* Bias and ring
* ==============================================================================
vdd    vdd    0 {vdd}
ven    en     0 {vdd}
vvctrl vctrl  0 {vctrl}

* case = 4 band + pair, swept outside delta; pair 0 to 3 is read high, read low,
* write a low and write a high
vcase case 0 0
bband2 band2 0 v = {high} * u(v(case) - 15.5)
bband1 band1 0 v = {high} * (u(v(case) - 7.5) - u(v(case) - 15.5) + u(v(case) - 23.5))
bband0 band0 0 v = {high} * (u(v(case) - 3.5) - u(v(case) - 7.5) + u(v(case) - 11.5) - u(v(case) - 15.5)
+                              + u(v(case) - 19.5) - u(v(case) - 23.5) + u(v(case) - 27.5))

xv2i  en vctrl vbp vbn ibias iunit vmid vdd 0      orplex_v2i
xring vbp vbn band2 band1 band0 n0 n1 n2 n3 vdd 0  orplex_ring

* pump reference diodes on ibias and iunit
xibias ibias ibias 0 0 sg13_lv_nmos w=4u l=2u
xiunit iunit iunit 0 0 sg13_lv_nmos w=8u l=2u ng=4

* ==============================================================================
* Node fixtures
* ==============================================================================
* Each ring node is either held at an input level (bp, bq) or traced (et), chosen by
* switching its two resistors between 1 mOhm and 1 TOhm. A traced curve leaves one
* latch node free and holds its partner at the free node minus delta, so every
* point is the free node's zero-current point on a line of slope one. Forcing one
* node and reading the other folds, because both latch devices share one tail.
vdelta delta 0 0

* input p drives a and q drives b: p high for pairs 1 and 2, q high for pairs 1 and 3
.func pair(c) {c - 4 * floor(c / 4 + 0.1)}
bp p 0 v = {low} + ({high} - {low}) * (u(pair(v(case)) - 0.5) - u(pair(v(case)) - 2.5))
bq q 0 v = {low} + ({high} - {low}) * (u(pair(v(case)) - 0.5) - u(pair(v(case)) - 1.5) + u(pair(v(case)) - 2.5))

rh0 p n0 1e12
rh1 q n1 1e12
rh2 q n2 1e12
rh3 p n3 1e12

et0 t0 0 vol='v(n2)+v(delta)'
et2 t2 0 vol='v(n0)-v(delta)'
et1 t1 0 vol='v(n3)+v(delta)'
et3 t3 0 vol='v(n1)-v(delta)'
rt0 t0 n0 1e12
rt1 t1 n1 1e12
rt2 t2 n2 1e12
rt3 t3 n3 1e12

* ==============================================================================
* Sweeps
* ==============================================================================
* Order in margins.txt: latch A (a = n0, b = n2) then B (a = n1, b = n3), curve of
* a then of b, and within each sweep case outside and delta = a - b inside. Then
* the first band's cases again with delta falling, in the same order.
.control
set appendwrite
shell rm -f margins.txt
let start = -span
let fall = -step
let on = 1e-3
let off = 1e12
let first_case = 4 * first_band
let last_case = 4 * last_band + 3
let fall_case = 4 * first_band + 3

let pass = 0
while pass < 2
  if pass = 0
    let top_case = last_case
  else
    let top_case = fall_case
  end

  * latch A: p = n3 drives n0, q = n1 drives n2
  alter rh0 = $&off
  alter rh2 = $&off
  alter rt1 = $&off
  alter rt3 = $&off
  alter rh3 = $&on
  alter rh1 = $&on
  alter rt0 = $&off
  alter rt2 = $&on
  if pass = 0
    dc vdelta $&start $&span $&step vcase $&first_case $&top_case 1
  else
    dc vdelta $&span $&start $&fall vcase $&first_case $&top_case 1
  end
  wrdata margins.txt v(delta) v(case) v(n0) v(n1) v(n2) v(n3)
  alter rt2 = $&off
  alter rt0 = $&on
  if pass = 0
    dc vdelta $&start $&span $&step vcase $&first_case $&top_case 1
  else
    dc vdelta $&span $&start $&fall vcase $&first_case $&top_case 1
  end
  wrdata margins.txt v(delta) v(case) v(n0) v(n1) v(n2) v(n3)

  * latch B: p = n0 drives n1, q = n2 drives n3
  alter rt0 = $&off
  alter rh3 = $&off
  alter rh1 = $&off
  alter rh0 = $&on
  alter rh2 = $&on
  alter rt3 = $&on
  if pass = 0
    dc vdelta $&start $&span $&step vcase $&first_case $&top_case 1
  else
    dc vdelta $&span $&start $&fall vcase $&first_case $&top_case 1
  end
  wrdata margins.txt v(delta) v(case) v(n0) v(n1) v(n2) v(n3)
  alter rt3 = $&off
  alter rt1 = $&on
  if pass = 0
    dc vdelta $&start $&span $&step vcase $&first_case $&top_case 1
  else
    dc vdelta $&span $&start $&fall vcase $&first_case $&top_case 1
  end
  wrdata margins.txt v(delta) v(case) v(n0) v(n1) v(n2) v(n3)
  alter rt1 = $&off

  let pass = pass + 1
end
rusage totiter
.endc

.end
