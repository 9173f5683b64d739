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
xbit6    vdd vss iref on6 off6 ctl dac_cell n=64
xbit5    vdd vss iref on5 off5 ctl dac_cell n=32
xbit4    vdd vss iref on4 off4 ctl dac_cell n=16
xbit3    vdd vss iref on3 off3 ctl dac_cell n=8
xbit2    vdd vss iref on2 off2 ctl dac_cell n=4
xbit1    vdd vss iref on1 off1 ctl dac_cell n=2
xbit0    vdd vss iref on0 off0 ctl dac_cell n=1

.ends dac
