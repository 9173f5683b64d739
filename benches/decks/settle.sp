* ---------------------------------------------------------------- settle.sp  settling run with the behavioural ring
* Bias, pulse generator, pfd, pump and dac are transistors. The ring, its
* buffers and the divider are the phase-domain model fitted at the corner.
.include "@HEADER@"
.include "@NETLIST@"
.include "@ROOT@/benches/behavioural/ring_phase.sp"
.include "@FIT@"

* ---------------------------------------------------------------- supplies
vdd    vdd    0  pwl(0 0 2n {vdd})
vdig   vdig   0  pwl(0 0 2n {vdig})
ven    en     0  pwl(0 0 2n {vdig})

* ---------------------------------------------------------------- reference, 50 ohm source
vref   refsrc 0  pulse(0 {vdig} @REF_START@ 50p 50p 3.95n 8n)
rref   refsrc refin  50
cpad   refin  0  100f                                $ pad and wire

* input inverters of the top
xrefa  refb   refin  vdig 0  sg13g2_inv_2
xrefb  ref    refb   vdig 0  sg13g2_inv_4
cref   ref    0      10f                             $ wire load, estimated

* ---------------------------------------------------------------- reset and register bus
* Both resets are released after clock edges, because the logic's flops start
* at zero in Verilator and see no falling edge of a reset that starts low.
vrst     rst_n    0  pwl(0 0 @RESET_RELEASE@ 0 @RESET_RISE@ {vdig})
vpresetn presetn  0  pwl(0 0 21n 0 21.05n {vdig})
@BUS@

* ---------------------------------------------------------------- blocks on transistors
xbias  vdd 0 en iring ibuf0 ibuf1 ibuf2 ibuf3 ibuf4 ibuf5 ibuf6 ibuf7 icp idac  bias
xpulse vdd vdig 0 ref inj_en width1 width0 align3 align2 align1 align0 injg  pulsegen
xpfd   vdig 0 ref div up dn early  pfd
xcp    vdd vdig 0 up dn pump_en gain1 gain0 icp ctl  cp
xdac   vdd vdig 0 code6 code5 code4 code3 code2 code1 code0 idac ctl  dac

* buffer bias inputs, the diode of circuits/buffer.sp
xmb0   ibuf0 ibuf0 0 0  sg13_hv_nmos w=10u l=0.5u ng=2 as=3.0p ad=3.0p ps=20.6u pd=20.6u
xmb1   ibuf1 ibuf1 0 0  sg13_hv_nmos w=10u l=0.5u ng=2 as=3.0p ad=3.0p ps=20.6u pd=20.6u
xmb2   ibuf2 ibuf2 0 0  sg13_hv_nmos w=10u l=0.5u ng=2 as=3.0p ad=3.0p ps=20.6u pd=20.6u
xmb3   ibuf3 ibuf3 0 0  sg13_hv_nmos w=10u l=0.5u ng=2 as=3.0p ad=3.0p ps=20.6u pd=20.6u
xmb4   ibuf4 ibuf4 0 0  sg13_hv_nmos w=10u l=0.5u ng=2 as=3.0p ad=3.0p ps=20.6u pd=20.6u
xmb5   ibuf5 ibuf5 0 0  sg13_hv_nmos w=10u l=0.5u ng=2 as=3.0p ad=3.0p ps=20.6u pd=20.6u
xmb6   ibuf6 ibuf6 0 0  sg13_hv_nmos w=10u l=0.5u ng=2 as=3.0p ad=3.0p ps=20.6u pd=20.6u
xmb7   ibuf7 ibuf7 0 0  sg13_hv_nmos w=10u l=0.5u ng=2 as=3.0p ad=3.0p ps=20.6u pd=20.6u

* the early flop's reader
cearly early 0 5f                                    $ wire to the logic, estimated

* ---------------------------------------------------------------- behavioural ring, buffers and divider
* shift is the phase offset in ring cycles that sets the starting error.
vshift shift  0  0
xring  vdd 0 iring ctl injg align6 align5 align4 shift div cnt  ring_phase
+      nominal=@NOMINAL@ ratio=@RATIO@ period=8 wrap_time=@WRAP_TIME@ pulse_width=@PULSE_WIDTH@

* ---------------------------------------------------------------- run monitor
* High in the band search only. With the band override, a return to it from
* the pump lock restarts the same pump lock from the preset code, so the run
* ends there.
bsearch search 0  v = v(state1) * (1 - v(state0) / {vdig}) * (1 - v(state2) / {vdig})

* ---------------------------------------------------------------- logic through d_cosim
abridge [@BUS_ANALOG@ early rst_n cnt div ref] [@BUS_DIGITAL@ d_early d_rst_n d_cnt d_div d_ref] to_logic
.model to_logic adc_bridge(in_low={vdig/2} in_high={vdig/2} rise_delay=1p fall_delay=1p)
azero  d_zero  low_level
.model low_level d_pulldown
alogic [@BUS_WORD@ d_early d_rst_n d_cnt d_div d_ref]
+      [d_band2 d_band1 d_band0 d_code6 d_code5 d_code4 d_code3 d_code2 d_code1 d_code0
+       d_pump_en d_gain1 d_gain0 d_inj_en d_width1 d_width0
+       d_align6 d_align5 d_align4 d_align3 d_align2 d_align1 d_align0
+       d_rate1 d_rate0 d_lock d_state2 d_state1 d_state0] logic
.model logic d_cosim simulation="@COSIM@" delay=100p
aout   [d_band2 d_band1 d_band0 d_code6 d_code5 d_code4 d_code3 d_code2 d_code1 d_code0
+       d_pump_en d_gain1 d_gain0 d_inj_en d_width1 d_width0
+       d_align6 d_align5 d_align4 d_align3 d_align2 d_align1 d_align0 d_lock d_state2 d_state1 d_state0]
+      [band2 band1 band0 code6 code5 code4 code3 code2 code1 code0
+       pump_en gain1 gain0 inj_en width1 width0
+       align6 align5 align4 align3 align2 align1 align0 lock state2 state1 state0] to_cells
.model to_cells dac_bridge(out_low=0 out_high={vdig} t_rise=50p t_fall=50p)

* The operating point of the bias with its start-up does not always converge,
* so the run starts from every node at 0 V with the supplies ramping in 2 ns.
.options method=trap klu
.save v(ref) v(div) v(injg) v(ctl) v(inj_en) v(pump_en) v(early) v(search) v(lock)
+     v(band2) v(band1) v(band0) v(code6) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0)
+     v(align6) v(align5) v(align4) v(align3) v(align2) v(align1) v(align0)
+     v(state2) v(state1) v(state0) v(xring.freq) v(xring.wrapped) v(xring.theta) v(xring.kick)
.tran 1p @TSTOP@ 0 @TMAX@ uic
.control
set wr_singlescale
set wr_vecnames
@CONTROL@
.endc
.end
