* ---------------------------------------------------------------- blocks_dac.sp  DAC currents at the ring's codes
.include "header.spice"
.include "cells.spice"

vdd    vdd    0  {vdd}
vdig   vdig   0  {vdig}
ven    en     0  {vdig}

* DAC code, set by alter
vc6    code6  0  0
vc5    code5  0  0
vc4    code4  0  0
vc3    code3  0  0
vc2    code2  0  0
vc1    code1  0  0
vc0    code0  0  0

xbias  vdd 0 en iring ib0 ib1 ib2 ib3 ib4 ib5 ib6 ib7 icp idac  bias
xdac   vdd vdig 0 code6 code5 code4 code3 code2 code1 code0 idac ctl  dac

* The bias outputs end in the diodes that take them in the ring, the buffers and the
* pump, and ctl in the ring's control diode.
xqbi   iring iring 0 0  npn13G2 Nx=2
xmb0   ib0 ib0 0 0  sg13_hv_nmos w=10u l=0.5u ng=2 as=3.0p ad=3.0p ps=20.6u pd=20.6u
xmb1   ib1 ib1 0 0  sg13_hv_nmos w=10u l=0.5u ng=2 as=3.0p ad=3.0p ps=20.6u pd=20.6u
xmb2   ib2 ib2 0 0  sg13_hv_nmos w=10u l=0.5u ng=2 as=3.0p ad=3.0p ps=20.6u pd=20.6u
xmb3   ib3 ib3 0 0  sg13_hv_nmos w=10u l=0.5u ng=2 as=3.0p ad=3.0p ps=20.6u pd=20.6u
xmb4   ib4 ib4 0 0  sg13_hv_nmos w=10u l=0.5u ng=2 as=3.0p ad=3.0p ps=20.6u pd=20.6u
xmb5   ib5 ib5 0 0  sg13_hv_nmos w=10u l=0.5u ng=2 as=3.0p ad=3.0p ps=20.6u pd=20.6u
xmb6   ib6 ib6 0 0  sg13_hv_nmos w=10u l=0.5u ng=2 as=3.0p ad=3.0p ps=20.6u pd=20.6u
xmb7   ib7 ib7 0 0  sg13_hv_nmos w=10u l=0.5u ng=2 as=3.0p ad=3.0p ps=20.6u pd=20.6u
xcpload icp icp vdd vdd sg13_hv_pmos w=20u l=1u ng=2 as=6.8p ad=6.8p ps=41.36u pd=41.36u
xqct   ctl ctl 0 0  npn13G2 Nx=2

* The turning mirror's current depends on the code and the bias alone. Without the
* ring and the buffers it came out the same to six digits at tt in 7 s against 17 s.
.options klu
.control
@POINTS@
.endc
.end
