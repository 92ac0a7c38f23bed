* orplex loop filter noise at vctrl
* ------------------------------------------------------------------------------
* noise_filter.sp  loop filter noise at vctrl
* ------------------------------------------------------------------------------
.param vctrl   = 0.6

* Runs after the corner's include lines. The pump is an open circuit. A 1 GOhm
* controlled conductance to the lock level sets vctrl at DC without adding noise,
* and its corner lies near 5 Hz, far below the noise grid.

vctrl_source vctrl_level 0 dc {vctrl} ac 1
gbias   vctrl 0 vctrl vctrl_level 1n

xlf     vctrl 0 orplex_lf
xw_vctrl vctrl 0 cparasitic c=10f

.control
set sqrnoise
set filetype=ascii
noise v(vctrl) vctrl_source dec 20 1k 100meg 1
setplot previous
write filter.raw
.endc
.end
