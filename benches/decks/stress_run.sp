* ---------------------------------------------------------------- stress_run.sp  lv device stress in operation at 2.5 GHz
.include "header.spice"
.include "cells.spice"
.include "peglock.sp"

* supplies up from zero, bias on
vdd    vdd    0  pwl(0 0 2n {vdd})
vdig   vdig   0  pwl(0 0 1n 0 3n {vdig})
ven    en     0  pwl(0 0 1n 0 3n {vdig})

* reference at 125 MHz through the pin, 50 ohm source
vref   refsrc 0  pulse(0 {vdig} 5n 50p 50p 3.95n 8n)
rref   refsrc refin  50
cpad   refin  0  100f                                $ pad and wire

* registers at the band and code of 2.5 GHz, division by 20, pulses on, pump off
@SOURCES@

xtop vdd vdig 0 refin en ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 div cnt early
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

* The ring starts from the first injection pulses, which land on stage 0 alone.
* reltol stays at 1e-3. At 2e-3 the run took a quarter less CPU time, but its peak at ff
* read 1.562 V, on the divider during the start, against 1.606 V on the PFD.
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
