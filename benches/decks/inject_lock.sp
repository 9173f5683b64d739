* ---------------------------------------------------------------- inject_lock.sp  ring and injector ahead of the loop run
* The front end carries the top's instance and net names, so that its node
* voltages preset the same nodes of the whole-loop deck.
.include "@HEADER@"
.include "@NETLIST@"

.subckt front vdd vdig vss refin en ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 div
+ band2 band1 band0 code6 code5 code4 code3 code2 code1 code0 pump_en gain1 gain0
+ inj_en width1 width0 align3 align2 align1 align0

* reference input buffer
xrefa  refb  refin vdig vss  sg13g2_inv_2
xrefb  ref   refb  vdig vss  sg13g2_inv_4
cref   ref   vss   10f                                 $ wire load, estimated

xbias  vdd vss en iring ibuf0 ibuf1 ibuf2 ibuf3 ibuf4 ibuf5 ibuf6 ibuf7 icp idac  bias
xring  vdd vss ctl band2 band1 band0 injg p0 p1 p2 p3 n0 n1 n2 n3 iring  ring
xpulse vdd vdig vss ref inj_en width1 width0 align3 align2 align1 align0 injg  pulsegen

xbuf0  vdd vdig vss p0 n0 ph0 ibuf0  buffer
xbuf1  vdd vdig vss p1 n1 ph1 ibuf1  buffer
xbuf2  vdd vdig vss p2 n2 ph2 ibuf2  buffer
xbuf3  vdd vdig vss p3 n3 ph3 ibuf3  buffer
xbuf4  vdd vdig vss n0 p0 ph4 ibuf4  buffer
xbuf5  vdd vdig vss n1 p1 ph5 ibuf5  buffer
xbuf6  vdd vdig vss n2 p2 ph6 ibuf6  buffer
xbuf7  vdd vdig vss n3 p3 ph7 ibuf7  buffer

* the phase detector loads ref as in the top, with div held low and the pump's inputs idle
xpfd   vdig vss ref div up dn early  pfd
xcp    vdd vdig vss vss vss pump_en gain1 gain0 icp ctl  cp
xdac   vdd vdig vss code6 code5 code4 code3 code2 code1 code0 idac ctl  dac
.ends front

* ---------------------------------------------------------------- supplies and registers
* supplies held from the start, or ramped in 2 ns where the start has no operating point
vdd    vdd    0  pwl(0 @FROM_VDD@ 2n {vdd})
vdig   vdig   0  pwl(0 @FROM_VDIG@ 2n {vdig})
ven    en     0  pwl(0 @FROM_VDIG@ 2n {vdig})
vdiv   div    0  0
@REGISTERS@

* ---------------------------------------------------------------- reference, 50 ohm source
vref   refsrc 0  @REFERENCE@
rref   refsrc refin  50
cpad   refin  0  100f                                $ pad and wire

xtop vdd vdig 0 refin en ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 div
+    band2 band1 band0 code6 code5 code4 code3 code2 code1 code0 pump_en gain1 gain0
+    inj_en width1 width0 align3 align2 align1 align0  front

* samplers, 40 fF each
xl0 ph0 0 cap_cmim w=5.15u l=5.15u
xl1 ph1 0 cap_cmim w=5.15u l=5.15u
xl2 ph2 0 cap_cmim w=5.15u l=5.15u
xl3 ph3 0 cap_cmim w=5.15u l=5.15u
xl4 ph4 0 cap_cmim w=5.15u l=5.15u
xl5 ph5 0 cap_cmim w=5.15u l=5.15u
xl6 ph6 0 cap_cmim w=5.15u l=5.15u
xl7 ph7 0 cap_cmim w=5.15u l=5.15u

* The operating point is held with stage 0 unbalanced, so the ring starts at
* once while ctl and the gate lines begin settled.
@KICK@
.options method=trap klu reltol=@RELTOL@
.control
set wr_singlescale
set wr_vecnames
set filetype=ascii
@CONTROL@
.endc
.end
