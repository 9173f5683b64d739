* ---------------------------------------------------------------- model_probe.sp  phase response probe for the loop model

.include "@HEADER@"
.include "@NETLIST@"
.include "@DACHELD@"

* ---------------------------------------------------------------- supplies and registers
vdd    vdd    0  {vdd}
vdig   vdig   0  {vdig}
ven    en     0  {vdig}
@REGISTERS@
vinj   inj_en 0  pwl(0 0 @INJ_ON@ 0 @INJ_RISE@ {vdig})

* ---------------------------------------------------------------- reference, 50 ohm source
vref   refsrc 0  pwl(@REFERENCE@)
rref   refsrc refin  50
cpad   refin  0  100f                                $ pad and wire

xrefa  refb   refin  vdig 0  sg13g2_inv_2
xrefb  ref    refb   vdig 0  sg13g2_inv_4
cref   ref    0      10f                             $ wire load, estimated

* ---------------------------------------------------------------- front end
xbias  vdd 0 en iring ib0 ib1 ib2 ib3 ib4 ib5 ib6 ib7 icp idac  bias
xring  vdd 0 ctl band2 band1 band0 injg p0 p1 p2 p3 n0 n1 n2 n3 iring  ring
xdac   vdd 0 idac ctl  dac_held iturn=@ITURN@
xpulse vdd vdig 0 ref inj_en width1 width0 fine3 fine2 fine1 fine0 injg  pulsegen

* the pump's bias leg, idle as in the loop with the pump off
xcpload icp icp vdd vdd sg13_hv_pmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

xbuf0  vdd vdig 0 p0 n0 ph0 ib0  buffer
xbuf1  vdd vdig 0 p1 n1 ph1 ib1  buffer
xbuf2  vdd vdig 0 p2 n2 ph2 ib2  buffer
xbuf3  vdd vdig 0 p3 n3 ph3 ib3  buffer
xbuf4  vdd vdig 0 n0 p0 ph4 ib4  buffer
xbuf5  vdd vdig 0 n1 p1 ph5 ib5  buffer
xbuf6  vdd vdig 0 n2 p2 ph6 ib6  buffer
xbuf7  vdd vdig 0 n3 p3 ph7 ib7  buffer

xl0    ph0 0 cap_cmim w=5.15u l=5.15u                $ 40 fF sampler
xl1    ph1 0 cap_cmim w=5.15u l=5.15u
xl2    ph2 0 cap_cmim w=5.15u l=5.15u
xl3    ph3 0 cap_cmim w=5.15u l=5.15u
xl4    ph4 0 cap_cmim w=5.15u l=5.15u
xl5    ph5 0 cap_cmim w=5.15u l=5.15u
xl6    ph6 0 cap_cmim w=5.15u l=5.15u
xl7    ph7 0 cap_cmim w=5.15u l=5.15u

* ---------------------------------------------------------------- run
.ic v(p0)=1.7 v(n0)=1.4
.options method=trap
.save v(p0) v(n0) v(injg) v(refin)
.tran 1p @TSTOP@ 0 @TMAX@
.control
set wr_singlescale
set wr_vecnames
run
let dp0 = v(p0) - v(n0)
wrdata @NAME@.dat dp0 v(injg) v(refin)
.endc
.end
