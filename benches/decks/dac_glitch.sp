* ---------------------------------------------------------------- dac_glitch.sp  DAC charge at a code toggle
.include "header.spice"
.include "cells.spice"

vdd    vdd    0  {vdd}
vdig   vdig   0  {vdig}
ven    en     0  {vdig}

* registers
vb2    band2  0  0
vb1    band1  0  0
vb0    band0  0  0

* code sources and their standard-cell drivers
@SOURCES@

xbias  vdd 0 en iring ib0 ib1 ib2 ib3 ib4 ib5 ib6 ib7 icp idac  bias
xring  vdd 0 ctl band2 band1 band0 vdd p0 p1 p2 p3 n0 n1 n2 n3 iring  ring
xdac   vdd vdig 0 code6 code5 code4 code3 code2 code1 code0 idac ctl  dac

* The ring is left at its operating point without a kick, as on the control node bench,
* so ctl sees the ring's load and the run stays short. Gear as there, without KLU, which
* lost the operating point of the bias core at ss, code 37.
.options method=gear
.save v(ctl) @n.xdac.xmout.nsg13_hv_pmos[ids]
.control
@CONTROL@
.endc
.end
