* ---------------------------------------------------------------- blocks_divider.sp  divider delay per coarse code
.include "header.spice"
.include "cells.spice"
.include "dac_held.sp"

vdd    vdd    0  {vdd}
vdig   vdig   0  {vdig}
ven    en     0  {vdig}

* registers, the coarse code from the counter below, the DAC's code held by its output stage
@SOURCES@

xbias  vdd 0 en iring ib0 ib1 ib2 ib3 ib4 ib5 ib6 ib7 icp idac  bias
xring  vdd 0 ctl band2 band1 band0 vdd p0 p1 p2 p3 n0 n1 n2 n3 iring  ring
xdac   vdd 0 idac ctl  dac_held iturn=@ITURN@
xcpload icp icp vdd vdd sg13_hv_pmos w=20u l=1u ng=2 as=6.8p ad=6.8p ps=41.36u pd=41.36u

xbuf0  vdd vdig 0 p0 n0 ph0 ib0  buffer
xbuf1  vdd vdig 0 p1 n1 ph1 ib1  buffer
xbuf2  vdd vdig 0 p2 n2 ph2 ib2  buffer
xbuf3  vdd vdig 0 p3 n3 ph3 ib3  buffer
xbuf4  vdd vdig 0 n0 p0 ph4 ib4  buffer
xbuf5  vdd vdig 0 n1 p1 ph5 ib5  buffer
xbuf6  vdd vdig 0 n2 p2 ph6 ib6  buffer
xbuf7  vdd vdig 0 n3 p3 ph7 ib7  buffer

xl0    ph0 0 cap_cmim w=5.15u l=5.15u
xl1    ph1 0 cap_cmim w=5.15u l=5.15u
xl2    ph2 0 cap_cmim w=5.15u l=5.15u
xl3    ph3 0 cap_cmim w=5.15u l=5.15u
xl4    ph4 0 cap_cmim w=5.15u l=5.15u
xl5    ph5 0 cap_cmim w=5.15u l=5.15u
xl6    ph6 0 cap_cmim w=5.15u l=5.15u
xl7    ph7 0 cap_cmim w=5.15u l=5.15u

* divider into the phase detector, reference held low
* The divider's supply comes up after the operating point. With the TSPC flops powered
* the operating point does not converge, and a start under uic costs 100 ns of settling.
vdigd  vdigd  0  pwl(0 0 1n {vdig})
xdiv   vdigd 0 ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 rate1 rate0 phase2 phase1 phase0 div cnt  divider
xpfd   vdigd 0 0 div up dn early  pfd

* coarse code from a ripple counter on div
* Each code is set just after a div edge and holds for a whole div period, so every
* div edge shows the code of the edge before it, and eight periods show all eight.
xcount0 phase0 phasen0 div     phasen0 vdigd vdigd 0  sg13g2_dfrbp_1
xcount1 phase1 phasen1 phasen0 phasen1 vdigd vdigd 0  sg13g2_dfrbp_1
xcount2 phase2 phasen2 phasen1 phasen2 vdigd vdigd 0  sg13g2_dfrbp_1

* Steps of 12 ps as on the ring tune. Against 8 ps they moved the delays by under 1 ps at tt
* and cut the run's CPU time by a third.
.ic v(p0)=1.7 v(n0)=1.4
.options method=trap klu
.save v(p0) v(n0) v(div) v(xdiv.c1) v(xdiv.c4) v(xdiv.held) v(xdiv.early)
+     v(xdiv.clk) v(xdiv.clkb) v(phase2) v(phase1) v(phase0)
.tran 1p @TSTOP@ 0 12p
.control
run
set wr_singlescale
set wr_vecnames
let dp0 = v(p0) - v(n0)
wrdata divider.dat dp0 v(div) v(xdiv.c1) v(xdiv.c4) v(xdiv.held) v(xdiv.early) v(xdiv.clk) v(xdiv.clkb) v(phase2) v(phase1) v(phase0)
.endc
.end
