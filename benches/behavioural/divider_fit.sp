* ---------------------------------------------------------------- divider_fit.sp  divider delay for each retime phase
.include "@HEADER@"
.include "@NETLIST@"

* ---------------------------------------------------------------- supplies
vdd    vdd    0  pwl(0 0 2n {vdd})
vdig   vdig   0  pwl(0 0 2n {vdig})
ven    en     0  pwl(0 0 2n {vdig})

* ---------------------------------------------------------------- registers
@REGISTERS@
vrate1 rate1  0  {vdig}
vrate0 rate0  0  0
@PHASES@

* ---------------------------------------------------------------- blocks
xbias  vdd 0 en iring ib0 ib1 ib2 ib3 ib4 ib5 ib6 ib7 icp idac  bias
xring  vdd 0 ctl band2 band1 band0 vdd p0 p1 p2 p3 n0 n1 n2 n3 iring  ring
xdiv   vdig 0 ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 rate1 rate0 phase2 phase1 phase0 div cnt  divider

* pump reference sunk by a diode, as in the cp
xcpload icp icp vdd vdd sg13_hv_pmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* The DAC sits at code 0, where it carries no current. Its reference diode and its
* output device, off, stand in for it, and the run skips its switches and shifters.
xdacref idac idac vdd vdd sg13_hv_pmos w=1u  l=2u   ng=1 m=32 as=0.34p  ad=0.34p  ps=2.68u pd=2.68u   $ the DAC's reference diode
xdacout ctl  vdd  vdd vdd sg13_hv_pmos w=40u l=0.5u ng=8      as=13.6p  ad=13.6p  ps=80.7u pd=80.7u   $ the DAC's output device

* the pfd as the divider's load, its reference input held low
xpfd   vdig 0 0 div up dn early  pfd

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

* The operating point with the divider does not converge, so the run starts
* from every node at 0 V with the supplies ramping in 2 ns.
.options method=trap klu
.save v(p0) v(n0) v(div)
.tran 1p @TSTOP@ 0 @TMAX@ uic
.control
set wr_singlescale
set wr_vecnames
run
let dp0 = v(p0) - v(n0)
wrdata divider.dat dp0 v(div)
rusage time
.endc
.end
