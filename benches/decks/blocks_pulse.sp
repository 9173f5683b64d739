* ---------------------------------------------------------------- blocks_pulse.sp  pulse delay and width per code
.include "header.spice"
.include "cells.spice"

vdd    vdd    0  {vdd}
vdig   vdig   0  {vdig}
ven    en     0  {vdig}

* reference through the pin and the top's input inverters
vref   refsrc 0  pulse(0 {vdig} 2n 50p 50p 3.95n 8n)
rref   refsrc refin  50
cpad   refin  0  100f                                $ pad and wire
xrefa  refb   refin  vdig 0  sg13g2_inv_2
xrefb  ref    refb   vdig 0  sg13g2_inv_4
cref   ref    0      10f                             $ wire load, estimated

* registers
vb2    band2  0  0
vb1    band1  0  0
vb0    band0  0  0
vc6    code6  0  {vdig}
vc5    code5  0  0
vc4    code4  0  0
vc3    code3  0  0
vc2    code2  0  0
vc1    code1  0  0
vc0    code0  0  0
vinj   inj_en 0  {vdig}
@SOURCES@

xbias  vdd 0 en iring ib0 ib1 ib2 ib3 ib4 ib5 ib6 ib7 icp idac  bias
xring  vdd 0 ctl band2 band1 band0 injg p0 p1 p2 p3 n0 n1 n2 n3 iring  ring
xdac   vdd vdig 0 code6 code5 code4 code3 code2 code1 code0 idac ctl  dac
xcpload icp icp vdd vdd sg13_hv_pmos w=20u l=1u ng=2 as=6.8p ad=6.8p ps=41.36u pd=41.36u
xpulse vdd vdig 0 ref inj_en width1 width0 fine3 fine2 fine1 fine0 injg  pulsegen

.options method=trap klu
.save v(refin) v(injg)
.tran 1p @TSTOP@ 0 10p
.control
run
set wr_singlescale
set wr_vecnames
wrdata pulse.dat v(refin) v(injg)
.endc
.end
