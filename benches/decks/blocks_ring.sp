* ---------------------------------------------------------------- blocks_ring.sp  ring frequency over band and code
.include "header.spice"
.include "cells.spice"
.include "dac_held.sp"

vdd    vdd    0  {vdd}
vdig   vdig   0  {vdig}
ven    en     0  {vdig}

* bank register, stepping through the run
@BANDS@

xbias  vdd 0 en iring ib0 ib1 ib2 ib3 ib4 ib5 ib6 ib7 icp idac  bias
xring  vdd 0 ctl band2 band1 band0 vdd p0 p1 p2 p3 n0 n1 n2 n3 iring  ring
xdac   vdd 0 idac ctl  dac_held iturn=@ITURN@

* idle pump, its reference sunk by a diode as in the cp
xcpload icp icp vdd vdd sg13_hv_pmos w=20u l=1u ng=2 as=6.8p ad=6.8p ps=41.36u pd=41.36u

xbuf0  vdd vdig 0 p0 n0 ph0 ib0  buffer
xbuf1  vdd vdig 0 p1 n1 ph1 ib1  buffer
xbuf2  vdd vdig 0 p2 n2 ph2 ib2  buffer
xbuf3  vdd vdig 0 p3 n3 ph3 ib3  buffer
xbuf4  vdd vdig 0 n0 p0 ph4 ib4  buffer
xbuf5  vdd vdig 0 n1 p1 ph5 ib5  buffer
xbuf6  vdd vdig 0 n2 p2 ph6 ib6  buffer
xbuf7  vdd vdig 0 n3 p3 ph7 ib7  buffer

* samplers, 40 fF each
xl0    ph0 0 cap_cmim w=5.15u l=5.15u
xl1    ph1 0 cap_cmim w=5.15u l=5.15u
xl2    ph2 0 cap_cmim w=5.15u l=5.15u
xl3    ph3 0 cap_cmim w=5.15u l=5.15u
xl4    ph4 0 cap_cmim w=5.15u l=5.15u
xl5    ph5 0 cap_cmim w=5.15u l=5.15u
xl6    ph6 0 cap_cmim w=5.15u l=5.15u
xl7    ph7 0 cap_cmim w=5.15u l=5.15u

* The kick starts the ring from its operating point, so ctl and the DAC's gate
* line are settled at the first edge and a code costs a few ns a band. Steps of
* 12 ps give 30 to 60 a period, 21 on band 0 at ff, where 16 ps against 8 ps made
* a period 0.6 % longer at tt.
.ic v(p0)=1.7 v(n0)=1.4
.options method=trap klu
.save v(p0) v(n0)
.control
set wr_singlescale
set wr_vecnames
@POINTS@
.endc
.end
