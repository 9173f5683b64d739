* ---------------------------------------------------------------- blocks_lv.sp  lv device stress through supply ramps
.include "header.spice"
.include "cells.spice"
.include "peglock.sp"

* supplies and bias enable
@SOURCES@

* reference at rest through the pin
rref   refin  0  50
cpad   refin  0  100f                                $ pad and wire

* The logic holds its reset values from its own supply, band at 111 and the rest at 0.
xtop vdd vdig 0 refin en ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 div cnt early
+    vdig vdig vdig 0 0 0 0 0 0 0 0 0 0
+    0 0 0 0 0 0 0 0 0 0 0 0  peglock

xl0    ph0 0 cap_cmim w=5.15u l=5.15u
xl1    ph1 0 cap_cmim w=5.15u l=5.15u
xl2    ph2 0 cap_cmim w=5.15u l=5.15u
xl3    ph3 0 cap_cmim w=5.15u l=5.15u
xl4    ph4 0 cap_cmim w=5.15u l=5.15u
xl5    ph5 0 cap_cmim w=5.15u l=5.15u
xl6    ph6 0 cap_cmim w=5.15u l=5.15u
xl7    ph7 0 cap_cmim w=5.15u l=5.15u
cearly early  0  5f                                  $ wire to the logic, estimated

.options method=trap klu
@SAVE@
.tran 10p @TSTOP@ 0 100p uic
.control
run
set wr_singlescale
set wr_vecnames
@WRITE@
.endc
.end
