* ---------------------------------------------------------------- blocks_control.sp  DAC, pump and control node
.include "header.spice"
.include "cells.spice"

vdd    vdd    0  {vdd}
vdig   vdig   0  {vdig}
ven    en     0  {vdig}

* registers and pump inputs
vb2    band2  0  0
vb1    band1  0  0
vb0    band0  0  0
@SOURCES@

xbias  vdd 0 en iring ib0 ib1 ib2 ib3 ib4 ib5 ib6 ib7 icp idac  bias
xring  vdd 0 ctl band2 band1 band0 vdd p0 p1 p2 p3 n0 n1 n2 n3 iring  ring
xdac   vdd vdig 0 code6 code5 code4 code3 code2 code1 code0 idac ctl  dac
xcp    vdd vdig 0 up dn pump_en gain1 gain0 icp ctl  cp

* The ring is left at its operating point without a kick. The currents and poles
* measured here do not need it to run, and a still ring keeps the run short. Gear
* integration, because trap stopped on the bias core at tt after the DAC step.
.options method=gear klu
.save v(ctl) @n.xdac.xmout.nsg13_hv_pmos[ids] @n.xcp.xmupon.nsg13_lv_nmos[ids]
+     @n.xcp.xmdnon.nsg13_hv_pmos[ids] v(p0) v(n0)
.tran 0.1n @TSTOP@ 0 0.2n
.control
run
set wr_singlescale
set wr_vecnames
let idac = @n.xdac.xmout.nsg13_hv_pmos[ids]
let iup = @n.xcp.xmupon.nsg13_lv_nmos[ids]
let idn = -@n.xcp.xmdnon.nsg13_hv_pmos[ids]
wrdata control.dat v(ctl) idac iup idn v(p0) v(n0)
.endc
.end
