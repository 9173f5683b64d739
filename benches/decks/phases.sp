* ---------------------------------------------------------------- phases.sp  every phase and div of the top, free-running
.include "@HEADER@"
.include "@NETLIST@"
.include "@ROOT@/circuits/peglock.sp"

* ---------------------------------------------------------------- supplies, ramped from 0 V
vdd    vdd    0  pwl(0 0 2n {vdd})
vdig   vdig   0  pwl(0 0 2n {vdig})
ven    en     0  pwl(0 0 2n {vdig})

* reference held low through its source impedance
rref   refin  0  100
cpad   refin  0  100f                                $ pad and wire

* ---------------------------------------------------------------- register inputs
* Each register bit leaves the logic through a kit buffer, as on the chip.
@REGISTERS@

* ---------------------------------------------------------------- the clock
xtop vdd vdig 0 refin en ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 div cnt early
+    band2 band1 band0 code6 code5 code4 code3 code2 code1 code0 pump_en gain1 gain0
+    inj_en width1 width0 align6 align5 align4 align3 align2 align1 align0 rate1 rate0  peglock

* samplers, 40 fF each
xl0 ph0 0 cap_cmim w=5.15u l=5.15u
xl1 ph1 0 cap_cmim w=5.15u l=5.15u
xl2 ph2 0 cap_cmim w=5.15u l=5.15u
xl3 ph3 0 cap_cmim w=5.15u l=5.15u
xl4 ph4 0 cap_cmim w=5.15u l=5.15u
xl5 ph5 0 cap_cmim w=5.15u l=5.15u
xl6 ph6 0 cap_cmim w=5.15u l=5.15u
xl7 ph7 0 cap_cmim w=5.15u l=5.15u

* the logic's inputs on cnt and early
xcntin cntb cnt   vdig 0  sg13g2_inv_1
xerlin erlb early vdig 0  sg13g2_inv_1

* Every node starts at 0 V with the supplies; a short kick on p0 starts the ring.
ikick  0 xtop.p0  pwl(0 0 2.5n 0 2.55n 200u 2.75n 200u 2.8n 0)

.options method=trap klu
.save v(xtop.p0) v(xtop.n0) v(ph0) v(ph1) v(ph2) v(ph3) v(ph4) v(ph5) v(ph6) v(ph7) v(div) v(cnt)
.tran 1p @TSTOP@ @TSTART@ @TMAX@ uic
.control
run
set wr_singlescale
set wr_vecnames
let ring = v(xtop.p0) - v(xtop.n0) + @HALF@
wrdata phases.dat ring v(ph0) v(ph1) v(ph2) v(ph3) v(ph4) v(ph5) v(ph6) v(ph7) v(div) v(cnt)
rusage all
.endc
.end
