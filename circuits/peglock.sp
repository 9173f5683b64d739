* ---------------------------------------------------------------- peglock.sp  top: analog blocks of the clock
* Included by the benches, not listed as a cell. The logic drives the register
* ports from outside; ph0..ph7 carry the samplers' load in the bench.

.subckt peglock vdd vdig vss refin en ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 div cnt early
+ band2 band1 band0 code6 code5 code4 code3 code2 code1 code0 pump_en gain1 gain0
+ inj_en width1 width0 align6 align5 align4 align3 align2 align1 align0 rate1 rate0

* reference input buffer
xrefa  refb  refin vdig vss  sg13g2_inv_2
xrefb  ref   refb  vdig vss  sg13g2_inv_4
cref   ref   vss   10f                                 $ wire load, estimated

* bias
xbias  vdd vss en iring ibuf0 ibuf1 ibuf2 ibuf3 ibuf4 ibuf5 ibuf6 ibuf7 icp idac  bias

* ring with bank and injection switch
xring  vdd vss ctl band2 band1 band0 injg p0 p1 p2 p3 n0 n1 n2 n3 iring  ring

* injection pulse
xpulse vdd vdig vss ref inj_en width1 width0 align3 align2 align1 align0 injg  pulsegen

* phase buffers: k takes (pk, nk), k+4 takes (nk, pk)
xbuf0  vdd vdig vss p0 n0 ph0 ibuf0  buffer
xbuf1  vdd vdig vss p1 n1 ph1 ibuf1  buffer
xbuf2  vdd vdig vss p2 n2 ph2 ibuf2  buffer
xbuf3  vdd vdig vss p3 n3 ph3 ibuf3  buffer
xbuf4  vdd vdig vss n0 p0 ph4 ibuf4  buffer
xbuf5  vdd vdig vss n1 p1 ph5 ibuf5  buffer
xbuf6  vdd vdig vss n2 p2 ph6 ibuf6  buffer
xbuf7  vdd vdig vss n3 p3 ph7 ibuf7  buffer

* feedback divider and phase detector
xdiv   vdig vss ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 rate1 rate0 align6 align5 align4 div cnt  divider
xpfd   vdig vss ref div up dn early  pfd

* proportional and integral currents
xcp    vdd vdig vss up dn pump_en gain1 gain0 icp ctl  cp
xdac   vdd vdig vss code6 code5 code4 code3 code2 code1 code0 idac ctl  dac

.ends peglock
