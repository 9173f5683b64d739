* ---------------------------------------------------------------- blocks_lv.sp  lv device stress through supply ramps
.include "header.spice"
.include "cells.spice"
.include "peglock.sp"

* supplies, bias enable and registers
@SOURCES@

* reference at rest through the pin
rref   refin  0  50
cpad   refin  0  100f                                $ pad and wire

xtop vdd vdig 0 refin en ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 div early
+    band2 band1 band0 code6 code5 code4 code3 code2 code1 code0 pump_en gain1 gain0
+    inj_en width1 width0 align6 align5 align4 align3 align2 align1 align0 rate1 rate0  peglock

xl0    ph0 0 cap_cmim w=5.15u l=5.15u
xl1    ph1 0 cap_cmim w=5.15u l=5.15u
xl2    ph2 0 cap_cmim w=5.15u l=5.15u
xl3    ph3 0 cap_cmim w=5.15u l=5.15u
xl4    ph4 0 cap_cmim w=5.15u l=5.15u
xl5    ph5 0 cap_cmim w=5.15u l=5.15u
xl6    ph6 0 cap_cmim w=5.15u l=5.15u
xl7    ph7 0 cap_cmim w=5.15u l=5.15u
cearly early  0  5f                                  $ wire to the logic, estimated

* Gear with 20 ps steps. Trap with 100 ps steps rang on the 50 ps edges and made
* up to 0.45 V of the stress it reported.
.options method=gear klu
@SAVE@
.tran 10p @TSTOP@ 0 20p uic
.control
run
set wr_singlescale
set wr_vecnames
@WRITE@
.endc
.end
