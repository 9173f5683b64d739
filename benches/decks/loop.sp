* ---------------------------------------------------------------- loop.sp  whole peglock loop on transistors
* Every analog block is transistors and the product logic runs through
* d_cosim. The analog nodes start from the front end's run at the same codes.
.include "@HEADER@"
.include "@NETLIST@"
.include "@ROOT@/circuits/peglock.sp"

* ---------------------------------------------------------------- supplies
vdd    vdd    0  {vdd}
vdig   vdig   0  {vdig}
ven    en     0  {vdig}

* ---------------------------------------------------------------- reference, 50 ohm source
* held low until the control section places the first edge
vref   refsrc 0  pulse(0 {vdig} 1 50p 50p 3.95n 8n)
rref   refsrc refin  50
cpad   refin  0  100f                                $ pad and wire

* ---------------------------------------------------------------- reset and register bus
* The Verilated flops start at zero, and a reset that starts low has no
* falling edge, so the reference domain takes its reset values only on a
* ref_clk edge while rst_n is low. One edge that only the logic sees stands
* in for a reference that runs during reset; without it rate and width read 0
* until the reference starts, and div ran at /16 before it. The domain then
* leaves reset through its synchroniser on the first two reference edges.
* The bus resets the registers on its first pclk edge, then writes the
* calibration restore.
vrst   rst_n  0  pwl(0 0 30p 0 35p {vdig})
vwake  wake   0  pwl(0 0 10p 0 12p {vdig} 20p {vdig} 22p 0)
@BUS@

* ---------------------------------------------------------------- logic through d_cosim
abridge [@BUS_ANALOG@ early rst_n cnt div refin wake] [@BUS_DIGITAL@ d_early d_rst_n d_cnt d_div d_pad d_wake] to_logic
.model to_logic adc_bridge(in_low={vdig/2} in_high={vdig/2} rise_delay=1p fall_delay=1p)
aref   [d_pad d_wake] d_ref  ref_or
.model ref_or d_or(rise_delay=1p fall_delay=1p)
alogic [@BUS_WORD@ d_early d_rst_n d_cnt d_div d_ref]
+      [d_band2 d_band1 d_band0 d_code6 d_code5 d_code4 d_code3 d_code2 d_code1 d_code0
+       d_pump_en d_gain1 d_gain0 d_inj_en d_width1 d_width0
+       d_align6 d_align5 d_align4 d_align3 d_align2 d_align1 d_align0
+       d_rate1 d_rate0 d_lock d_state2 d_state1 d_state0] logic
.model logic d_cosim simulation="@COSIM@" delay=100p
aout   [d_band2 d_band1 d_band0 d_code6 d_code5 d_code4 d_code3 d_code2 d_code1 d_code0
+       d_pump_en d_gain1 d_gain0 d_inj_en d_width1 d_width0
+       d_align6 d_align5 d_align4 d_align3 d_align2 d_align1 d_align0 d_rate1 d_rate0 d_lock]
+      [l_band2 l_band1 l_band0 l_code6 l_code5 l_code4 l_code3 l_code2 l_code1 l_code0
+       l_pump_en l_gain1 l_gain0 l_inj_en l_width1 l_width0
+       l_align6 l_align5 l_align4 l_align3 l_align2 l_align1 l_align0 l_rate1 l_rate0 lock] to_cells
.model to_cells dac_bridge(out_low=0 out_high={vdig} t_rise=30p t_fall=30p)

* ---------------------------------------------------------------- output cells of the logic
xoband2  band2   l_band2   vdig 0  sg13g2_buf_1
xoband1  band1   l_band1   vdig 0  sg13g2_buf_1
xoband0  band0   l_band0   vdig 0  sg13g2_buf_1
xocode6  code6   l_code6   vdig 0  sg13g2_buf_1
xocode5  code5   l_code5   vdig 0  sg13g2_buf_1
xocode4  code4   l_code4   vdig 0  sg13g2_buf_1
xocode3  code3   l_code3   vdig 0  sg13g2_buf_1
xocode2  code2   l_code2   vdig 0  sg13g2_buf_1
xocode1  code1   l_code1   vdig 0  sg13g2_buf_1
xocode0  code0   l_code0   vdig 0  sg13g2_buf_1
xopump   pump_en l_pump_en vdig 0  sg13g2_buf_1
xogain1  gain1   l_gain1   vdig 0  sg13g2_buf_1
xogain0  gain0   l_gain0   vdig 0  sg13g2_buf_1
xoinj    inj_en  l_inj_en  vdig 0  sg13g2_buf_1
xowidth1 width1  l_width1  vdig 0  sg13g2_buf_1
xowidth0 width0  l_width0  vdig 0  sg13g2_buf_1
xoalign6 align6  l_align6  vdig 0  sg13g2_buf_1
xoalign5 align5  l_align5  vdig 0  sg13g2_buf_1
xoalign4 align4  l_align4  vdig 0  sg13g2_buf_1
xoalign3 align3  l_align3  vdig 0  sg13g2_buf_1
xoalign2 align2  l_align2  vdig 0  sg13g2_buf_1
xoalign1 align1  l_align1  vdig 0  sg13g2_buf_1
xoalign0 align0  l_align0  vdig 0  sg13g2_buf_1
xorate1  rate1   l_rate1   vdig 0  sg13g2_buf_1
xorate0  rate0   l_rate0   vdig 0  sg13g2_buf_1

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

* the early flop's reader
cearly early 0 5f                                    $ wire to the logic, estimated

* The operating point of the whole clock does not converge on its own. For it,
* every front-end node is held at its value from the front end's run and every
* other node of the top at 0 V, as at power-up; the transient then frees them.
.include "@PRESET@"
.options method=trap klu reltol=@RELTOL@
.save v(xtop.ref) v(div) v(cnt) v(ph0) v(ph1) v(ph2) v(ph3) v(ph4) v(ph5) v(ph6) v(ph7) v(xtop.injg)
+     v(xtop.ctl) v(xtop.p0) v(xtop.n0) v(xtop.idac) v(inj_en) v(pump_en) v(early) v(code6) v(code5) v(code4)
+     v(code3) v(code2) v(code1) v(code0) v(align6) v(align5) v(align4) v(align3) v(align2) v(align1) v(align0)
+     v(band2) v(band1) v(band0) v(lock) i(vdd) i(vdig)
.tran 1p @TSTOP@ 0 @TMAX@
.control
set wr_singlescale
set wr_vecnames
* With d_cosim in the deck ngspice cuts trtol from 7 to 1, which doubled the
* Newton iterations at ff. xtrtol keeps the default.
set xtrtol=7
@CONTROL@
.endc
.end
