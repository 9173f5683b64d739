* ---------------------------------------------------------------- gamma.sp  ring phase response to the injection pulse
.include "@HEADER@"
.include "@NETLIST@"

* ---------------------------------------------------------------- supplies
vdd    vdd    0  {vdd}
vdig   vdig   0  {vdig}
ven    en     0  {vdig}

* ring and pulse generator on their own sources, for their power
vring  vdd_ring   0  {vdd}
vpulse vdd_pulse  0  {vdd}
vpdig  vdig_pulse 0  {vdig}

* ---------------------------------------------------------------- registers
@REGISTERS@
vinj   inj_en 0  @INJ_EN@

* ---------------------------------------------------------------- reference, 50 ohm source
vref   refsrc 0  pwl(@REFERENCE@)
rref   refsrc refin  50
cpad   refin  0  100f                                $ pad and wire

* input inverters of the top
xrefa  refb   refin  vdig 0  sg13g2_inv_2
xrefb  ref    refb   vdig 0  sg13g2_inv_4
cref   ref    0      10f                             $ wire load, estimated

* ---------------------------------------------------------------- blocks
xbias  vdd 0 en iring ib0 ib1 ib2 ib3 ib4 ib5 ib6 ib7 icp idac  bias
xring  vdd_ring 0 ctl band2 band1 band0 injg p0 p1 p2 p3 n0 n1 n2 n3 iring  ring
xpulse vdd_pulse vdig_pulse 0 ref inj_en width1 width0 fine3 fine2 fine1 fine0 injg  pulsegen

* ---------------------------------------------------------------- control current
* The DAC holds one code for the whole run, so only its output device is simulated, with its
* gate line held at the voltage of the whole DAC's operating point at this code and corner. Its
* reference diode and cap stay on the bias. The whole DAC took about 40 % of a run's CPU.
@DAC@

* pump reference sunk by a diode, as in the cp
xcpload icp icp vdd vdd sg13_hv_pmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* ---------------------------------------------------------------- buffers and samplers
xbuf0  vdd vdig 0 p0 n0 ph0 ib0  buffer
xbuf1  vdd vdig 0 p1 n1 ph1 ib1  buffer
xbuf2  vdd vdig 0 p2 n2 ph2 ib2  buffer
xbuf3  vdd vdig 0 p3 n3 ph3 ib3  buffer
xbuf4  vdd vdig 0 n0 p0 ph4 ib4  buffer
xbuf5  vdd vdig 0 n1 p1 ph5 ib5  buffer
xbuf6  vdd vdig 0 n2 p2 ph6 ib6  buffer
xbuf7  vdd vdig 0 n3 p3 ph7 ib7  buffer

xl0    ph0 0 cap_cmim w=5.15u l=5.15u                $ 40 fF sampler
xl1    ph1 0 cap_cmim w=5.15u l=5.15u
xl2    ph2 0 cap_cmim w=5.15u l=5.15u
xl3    ph3 0 cap_cmim w=5.15u l=5.15u
xl4    ph4 0 cap_cmim w=5.15u l=5.15u
xl5    ph5 0 cap_cmim w=5.15u l=5.15u
xl6    ph6 0 cap_cmim w=5.15u l=5.15u
xl7    ph7 0 cap_cmim w=5.15u l=5.15u

.ic v(p0)=1.7 v(n0)=1.4
.options method=trap
.save v(p0) v(n0) v(injg) v(ref) v(ctl) i(vring) i(vpulse) i(vpdig) @n.xdacmout.nsg13_hv_pmos[ids]
.tran 1p @TSTOP@ 0 @TMAX@
.control
set wr_singlescale
set wr_vecnames
run
let dp0 = v(p0) - v(n0)
wrdata @NAME@.dat dp0 v(injg) v(ref)
meas tran iring avg i(vring) from=@FROM@ to=@TSTOP@
meas tran ipulse avg i(vpulse) from=@FROM@ to=@TSTOP@
meas tran ipdig avg i(vpdig) from=@FROM@ to=@TSTOP@
let ring_mw = -iring * @VDD@ * 1e3
let pulse_mw = -(ipulse * @VDD@ + ipdig * @VDIG@) * 1e3
echo "ring_power_mw = $&ring_mw"
echo "pulse_power_mw = $&pulse_mw"
let control = @n.xdacmout.nsg13_hv_pmos[ids]
let control_ua = control[0] * 1e6
echo "control_ua = $&control_ua"
rusage all
.endc
.end
