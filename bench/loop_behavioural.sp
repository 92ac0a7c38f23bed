Orplex loop on behavioural stand-ins for checking loop numbers, never part of the IP
* ------------------------------------------------------------------------------
* loop_behavioural.sp  behavioural stand-in for loop numbers, never IP
* ------------------------------------------------------------------------------
* Ideal sources, B-sources and delay lines are used throughout. They are
* allowed here only because this deck checks the loop arithmetic and holds no
* block of the IP.

* loop
.param fref   = 50e6
.param ndiv   = 12
.param f0     = 600e6
.param kvco   = 420e6
.param vlock  = 0.6
.param icp    = 25u

* start
.param vstart = 0.62
.param tlead  = 1n
.param tfirst = 5n

* logic levels and edges
.param twopi  = 6.283185307
.param vhigh  = 1.2
.param tedge  = 100p
.param width  = {twopi*fref*tedge/(2*1.098612289)}
.func  high(v)          {0.5*(1 + tanh((v - vhigh/2)/0.03))}
.func  square(phase)    {vhigh/2*(1 + tanh(sin(twopi*phase)/width))}
.func  edge(now, late)  {high(now)*(1 - high(late))}
.func  keep(v)          {vhigh/2*(1 + tanh((v - vhigh/2)/0.05)) - v}

* ------------------------------------------------------------------------------
* reference
* ------------------------------------------------------------------------------
* The reference is drawn from its phase like the feedback, so both carry the
* same 100 ps edges (10 to 90%).
Bref      ref      0        V = square(fref*(time + tlead - tfirst))

* ------------------------------------------------------------------------------
* oscillator and divider
* ------------------------------------------------------------------------------
* The capacitor integrates only the deviation from f0, in cycles, and f0*time
* is added outside it. The integrated node then stays near zero, so the
* timestep control never works on 1800 cycles of phase. Its initial value puts
* the first feedback edge exactly at tfirst.
Bvco      0        excess   I = 1n*kvco*(v(vctrl) - vlock)
Cvco      excess   0        1n        ic={-kvco*(vstart - vlock)*tfirst}
Rvco      excess   0        1T

Bosc      osc      0        V = vhigh/2*(1 + sin(twopi*(f0*(time - tfirst) + v(excess))))

* phase-domain divide, one edge every ndiv cycles
Bfb       fb       0        V = square((f0*(time - tfirst) + v(excess))/ndiv)

* ------------------------------------------------------------------------------
* tristate PFD
* ------------------------------------------------------------------------------
* rising-edge detectors
Tref      ref      0        ref_late  0   z0=50  td=80p
Rref      ref_late 0        50
Tfb       fb       0        fb_late   0   z0=50  td=80p
Rfb       fb_late  0        50

* Each flip-flop is a 50 fF node. A rising edge opens an 80 ps set window,
* reset wins over set, and the keep term holds the node at a rail in between.
Bup       0        up       I = 1m*(edge(v(ref), v(ref_late))*(1 - high(v(reset)))*(vhigh - v(up))
+                                   - high(v(reset))*v(up)) + 0.2m*keep(v(up))
Cup       up       0        50f       ic=0
Bdn       0        dn       I = 1m*(edge(v(fb), v(fb_late))*(1 - high(v(reset)))*(vhigh - v(dn))
+                                   - high(v(reset))*v(dn)) + 0.2m*keep(v(dn))
Cdn       dn       0        50f       ic=0

* reset, about 150 ps with the flip-flops' own response
Band      both     0        V = vhigh*high(v(up))*high(v(dn))
Treset    both     0        reset     0   z0=50  td=120p
Rreset    reset    0        50

* ------------------------------------------------------------------------------
* pump and filter
* ------------------------------------------------------------------------------
* pump, code 4, matched
Bcp       0        vctrl    I = icp*(v(up) - v(dn))/vhigh

R1        vctrl    zero     12k
C1        zero     0        31p       ic={vstart}
C2        vctrl    0        2p        ic={vstart}

* ------------------------------------------------------------------------------
* run
* ------------------------------------------------------------------------------
.option method=trap reltol=1e-4
.tran 1p 3u 0 33p uic

.control
run
wrdata loop_behavioural.dat v(ref) v(fb) v(vctrl)
.endc

.end
