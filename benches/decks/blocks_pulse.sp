* ---------------------------------------------------------------- blocks_pulse.sp  pulse delay and width per code
.include "header.spice"
.include "cells.spice"

vdd    vdd    0  {vdd}
vdig   vdig   0  {vdig}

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
vinj   inj_en 0  {vdig}
@SOURCES@

* The ring's bias input is grounded, so its tails carry no current and the ring stays
* still. Running, it was started by the first pulse and every later pulse met it at
* another phase, which moved the delay by some ps from code to code. Still, both ends of
* the switch sit at vdd, 0.2 to 0.3 V above their running level, which made the delays
* 3 to 5 ps longer in a 42 ns run at tt; the steps can then be long. A still ring needs
* neither the bias nor the DAC, so ctl rests on the ring's own diode.
xring  vdd 0 ctl band2 band1 band0 injg p0 p1 p2 p3 n0 n1 n2 n3 0  ring
xpulse vdd vdig 0 ref inj_en width1 width0 fine3 fine2 fine1 fine0 injg  pulsegen

* The operating point failed at tt and ff without injg's resting level.
.nodeset v(injg)={vdd}
.options method=trap klu
.save v(refin) v(injg)
.tran 1p @TSTOP@ 0 100p
.control
run
set wr_singlescale
set wr_vecnames
wrdata pulse.dat v(refin) v(injg)
.endc
.end
