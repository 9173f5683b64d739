* ---------------------------------------------------------------- divider_top.sp  divider and counting clock at the top frequency
.include "@HEADER@"
.include "@NETLIST@"

vdd    vdd    0  {vdd}
vdig   vdig   0  {vdig}
ven    en     0  {vdig}

* band 0 and code 0, the ring's top frequency
vb2    band2  0  0
vb1    band1  0  0
vb0    band0  0  0
vc6    code6  0  0
vc5    code5  0  0
vc4    code4  0  0
vc3    code3  0  0
vc2    code2  0  0
vc1    code1  0  0
vc0    code0  0  0

xbias  vdd 0 en iring ib0 ib1 ib2 ib3 ib4 ib5 ib6 ib7 icp idac  bias
xring  vdd 0 ctl band2 band1 band0 vdd p0 p1 p2 p3 n0 n1 n2 n3 iring  ring
xdac   vdd vdig 0 code6 code5 code4 code3 code2 code1 code0 idac ctl  dac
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

* divider at /20 and retime code 0 into the phase detector, reference held low
* The divider's supply comes up after the operating point, as in the blocks bench.
vdigd  vdigd  0  pwl(0 0 1n {vdig})
vr1    rate1  0  {vdig}
vr0    rate0  0  0
vph2   phase2 0  0
vph1   phase1 0  0
vph0   phase0 0  0
xdiv   vdigd 0 ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 rate1 rate0 phase2 phase1 phase0 div cnt  divider
xpfd   vdigd 0 0 div up dn early  pfd

* the logic's input on cnt
xcntin cntb cnt vdigd 0  sg13g2_inv_1

.ic v(p0)=1.7 v(n0)=1.4
.options method=trap klu
.save v(p0) v(n0) v(div) v(cnt) v(xdiv.c1) v(xdiv.c2) v(xdiv.c4) v(xdiv.held) v(xdiv.early) v(xdiv.clk)
+     v(xdiv.direct) v(xdiv.delayed) v(xdiv.out)
.tran 1p @TSTOP@ 0 @TMAX@
.control
run
set wr_singlescale
set wr_vecnames
let dp0 = v(p0) - v(n0)
wrdata divider_top.dat dp0 v(div) v(cnt) v(xdiv.c1) v(xdiv.c2) v(xdiv.c4) v(xdiv.held) v(xdiv.early) v(xdiv.clk) v(xdiv.direct) v(xdiv.delayed) v(xdiv.out)
.endc
.end
