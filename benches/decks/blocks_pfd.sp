* ---------------------------------------------------------------- blocks_pfd.sp  PFD reset pulse and early offset
.include "header.spice"
.include "cells.spice"

vdd    vdd    0  {vdd}
vdig   vdig   0  {vdig}
ven    en     0  {vdig}

* reference through the pin and the top's input inverters
vref   refsrc 0  @REFPWL@
rref   refsrc refin  50
cpad   refin  0  100f                                $ pad and wire
xrefa  refb   refin  vdig 0  sg13g2_inv_2
xrefb  ref    refb   vdig 0  sg13g2_inv_4
cref   ref    0      10f                             $ wire load, estimated

* div through the divider's output buffer
vdivs  divsrc 0  @DIVPWL@
rdiv   divsrc divin  50
xdivb  div    divin  vdig 0  sg13g2_buf_2
cdiv   div    0      5f                              $ wire load, estimated

xbias  vdd 0 en iring ib0 ib1 ib2 ib3 ib4 ib5 ib6 ib7 icp idac  bias
xpfd   vdig 0 ref div up dn early  pfd
xcp    vdd vdig 0 up dn vdig 0 0 icp ctl  cp
xqct   ctl    ctl  0 0  npn13G2 Nx=2               $ the ring's control diode
xcct   ctl    0    cap_cmim w=51.5u l=51.5u        $ the ring's 4 pF
cearly early  0    5f                              $ wire to the logic, estimated

.options method=trap klu
.save v(ref) v(div) v(up) v(dn) v(early)
.tran 1p @TSTOP@ 0 10p
.control
run
set wr_singlescale
set wr_vecnames
wrdata pfd.dat v(ref) v(div) v(up) v(dn) v(early)
.endc
.end
