* ---------------------------------------------------------------- dac.sp  7-bit current DAC into ctl

* ---------------------------------------------------------------- level shift
.subckt dac_shift vdd vdig vss in on off
xinv     inb   in    vdig vss  sg13g2_inv_1
xmin     on    in    vss  vss  sg13_hv_nmos w=2u    l=0.5u  ng=1 as=0.68p  ad=0.68p  ps=4.68u  pd=4.68u
xminb    off   inb   vss  vss  sg13_hv_nmos w=2u    l=0.5u  ng=1 as=0.68p  ad=0.68p  ps=4.68u  pd=4.68u
xmlat    on    off   vdd  vdd  sg13_hv_pmos w=0.5u  l=0.5u  ng=1 as=0.17p  ad=0.17p  ps=1.68u  pd=1.68u
xmlatb   off   on    vdd  vdd  sg13_hv_pmos w=0.5u  l=0.5u  ng=1 as=0.17p  ad=0.17p  ps=1.68u  pd=1.68u
.ends dac_shift

* ---------------------------------------------------------------- weighted cell
* Each bit steers n unit sources either into ctl or into vss, so the sources never
* leave saturation when the code toggles.
.subckt dac_cell vdd vss pgate on off ctl n=1
xmsrc    tail  pgate vdd  vdd  sg13_hv_pmos w=1u    l=2u    ng=1 m={n} as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u
xmout    ctl   on    tail vdd  sg13_hv_pmos w=1u    l=0.5u  ng=1 m={n} as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u
xmdump   vss   off   tail vdd  sg13_hv_pmos w=1u    l=0.5u  ng=1 m={n} as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u
.ends dac_cell

* ---------------------------------------------------------------- dac
.subckt dac vdd vdig vss code6 code5 code4 code3 code2 code1 code0 iref ctl

* reference diode, 32 units
xmref    iref  iref  vdd  vdd  sg13_hv_pmos w=1u    l=2u    ng=1 m=32 as=0.34p ad=0.34p ps=2.68u  pd=2.68u
xcref    vdd   iref  cap_cmim w=10u l=10u

* level shifters
xls6     vdd vdig vss code6 on6 off6 dac_shift
xls5     vdd vdig vss code5 on5 off5 dac_shift
xls4     vdd vdig vss code4 on4 off4 dac_shift
xls3     vdd vdig vss code3 on3 off3 dac_shift
xls2     vdd vdig vss code2 on2 off2 dac_shift
xls1     vdd vdig vss code1 on1 off1 dac_shift
xls0     vdd vdig vss code0 on0 off0 dac_shift

* binary cells
xbit6    vdd vss iref on6 off6 sum dac_cell n=64
xbit5    vdd vss iref on5 off5 sum dac_cell n=32
xbit4    vdd vss iref on4 off4 sum dac_cell n=16
xbit3    vdd vss iref on3 off3 sum dac_cell n=8
xbit2    vdd vss iref on2 off2 sum dac_cell n=4
xbit1    vdd vss iref on1 off1 sum dac_cell n=2
xbit0    vdd vss iref on0 off0 sum dac_cell n=1

* ---------------------------------------------------------------- output mirrors
* The sum is turned twice so that the pole can sit on a PMOS gate line that carries
* no code current. Both mirrors are 1:1, which keeps the step and its monotonic codes.
xmsum    sum   sum   vss  vss  sg13_hv_nmos w=20u   l=1u    ng=4 as=6.8p  ad=6.8p  ps=42.7u  pd=42.7u   $ 0.45 V overdrive at 200 uA
xmturn   pdio  sum   vss  vss  sg13_hv_nmos w=20u   l=1u    ng=4 as=6.8p  ad=6.8p  ps=42.7u  pd=42.7u
xmdio    pdio  pdio  vdd  vdd  sg13_hv_pmos w=40u   l=0.5u  ng=8 as=13.6p ad=13.6p ps=80.7u  pd=80.7u   $ ctl keeps 0.4 V of headroom
xmout    ctl   gline vdd  vdd  sg13_hv_pmos w=40u   l=0.5u  ng=8 as=13.6p ad=13.6p ps=80.7u  pd=80.7u

* path pole
* About four reference cycles on the gate line spread each delta-sigma toggle over
* several cycles. The pump enters ctl directly and keeps its own speed.
* The resistor is a triode NMOS. An rppd here carries no DC current, and with it the
* ring's operating point fails to converge.
xmpole   gline vdd   pdio vss  sg13_hv_nmos w=2.3u  l=1u    ng=1 as=0.78p  ad=0.78p  ps=5.3u   pd=5.3u    $ 34 ns at tt on the blocks bench
xcpole   vdd   gline cap_cmim w=18u l=18u                                                       $ 0.5 pF, the gates add to it

* wire load, estimated
cwsum    sum   vss   20f
cwline   gline vss   5f

.ends dac
