* ---------------------------------------------------------------- bias.sp  delta-Vbe bias with start-up and mirrors

.subckt bias vdd vss en iring ibuf0 ibuf1 ibuf2 ibuf3 ibuf4 ibuf5 ibuf6 ibuf7 icp idac

* enable level shift
* The en gate sees 1.2 V at most, so one hv NMOS against a weak pull-up makes the 1.8 V enable.
* enb must rise with vdd while en is low. The 20 um pull-up it had took about 50 ns, and the
* bias started and ran the ring in the meantime. xcen lifts enb with the ramp and xmenpu holds it.
xmen     enb   en    vss  vss  sg13_hv_nmos w=2u    l=0.5u  ng=1 as=0.68p  ad=0.68p  ps=4.68u  pd=4.68u
xmenpu   enb   vss   vdd  vdd  sg13_hv_pmos w=0.3u  l=2u    ng=1 as=0.10p  ad=0.10p  ps=1.28u  pd=1.28u    $ about 3 uA against xmen
xcen     vdd   enb   cap_cmim w=4u l=4u                                                              $ 24 fF, twice the gates on enb
xmeninp  ena   enb   vdd  vdd  sg13_hv_pmos w=2u    l=0.5u  ng=1 as=0.68p  ad=0.68p  ps=4.68u  pd=4.68u
xmeninn  ena   enb   vss  vss  sg13_hv_nmos w=1u    l=0.5u  ng=1 as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u

* core mirror
xmp1     base  pbias vdd  vdd  sg13_hv_pmos w=20u   l=1u    ng=4 as=6.80p  ad=6.80p  ps=40.7u  pd=40.7u
xmp2     pbias pbias vdd  vdd  sg13_hv_pmos w=20u   l=1u    ng=4 as=6.80p  ad=6.80p  ps=40.7u  pd=40.7u

* delta-Vbe pair, 1 to 8
xq1      base  base  vss  vss  npn13G2 Nx=1
xq2a     pbias base  emit vss  npn13G2 Nx=1
xq2b     pbias base  emit vss  npn13G2 Nx=1
xq2c     pbias base  emit vss  npn13G2 Nx=1
xq2d     pbias base  emit vss  npn13G2 Nx=1
xq2e     pbias base  emit vss  npn13G2 Nx=1
xq2f     pbias base  emit vss  npn13G2 Nx=1
xq2g     pbias base  emit vss  npn13G2 Nx=1
xq2h     pbias base  emit vss  npn13G2 Nx=1
xrptat   emit  vss   vss  rppd w=2u l=8.4u

* start-up
* While the core is off, kickb sits low and the injector feeds the base node.
* A 1/10 copy of the core current then lifts kickb and shuts the injector off.
xmsusns  kickb pbias vdd  vdd  sg13_hv_pmos w=8u    l=1u    ng=2 as=2.72p  ad=2.72p  ps=16.7u  pd=16.7u
xmsupd   kickb ena   vss  vss  sg13_hv_nmos w=0.3u  l=4u    ng=1 as=0.10p  ad=0.10p  ps=1.28u  pd=1.28u
xmsuinj  base  kickb vdd  vdd  sg13_hv_pmos w=1u    l=0.5u  ng=1 as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u
* The mirror gates hold about 3 pF, so the core alone needs 60 ns to pull pbias
* down; kick pulls it down directly until the core current lifts kickb.
xmkickp  kick  kickb vdd  vdd  sg13_hv_pmos w=1u    l=0.5u  ng=1 as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u
xmkickn  kick  kickb vss  vss  sg13_hv_nmos w=0.5u  l=0.5u  ng=1 as=0.17p  ad=0.17p  ps=1.68u  pd=1.68u
xmsupb   pbias kick  vss  vss  sg13_hv_nmos w=2u    l=0.5u  ng=1 as=0.68p  ad=0.68p  ps=4.68u  pd=4.68u

* disable clamps
xmoffp   pbias ena   vdd  vdd  sg13_hv_pmos w=2u    l=0.5u  ng=1 as=0.68p  ad=0.68p  ps=4.68u  pd=4.68u
xmoffb   base  enb   vss  vss  sg13_hv_nmos w=2u    l=0.5u  ng=1 as=0.68p  ad=0.68p  ps=4.68u  pd=4.68u
xmoffk   kickb ena   vdd  vdd  sg13_hv_pmos w=1u    l=0.5u  ng=1 as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u

* pbias decoupling
xcpb     vdd   pbias cap_cmim w=8u  l=8u

* 100 uA sources
xmring   iring pbias vdd  vdd  sg13_hv_pmos w=40u   l=1u    ng=8 as=13.6p  ad=13.6p  ps=80.7u  pd=80.7u
xmbuf0   ibuf0 pbias vdd  vdd  sg13_hv_pmos w=40u   l=1u    ng=8 as=13.6p  ad=13.6p  ps=80.7u  pd=80.7u
xmbuf1   ibuf1 pbias vdd  vdd  sg13_hv_pmos w=40u   l=1u    ng=8 as=13.6p  ad=13.6p  ps=80.7u  pd=80.7u
xmbuf2   ibuf2 pbias vdd  vdd  sg13_hv_pmos w=40u   l=1u    ng=8 as=13.6p  ad=13.6p  ps=80.7u  pd=80.7u
xmbuf3   ibuf3 pbias vdd  vdd  sg13_hv_pmos w=40u   l=1u    ng=8 as=13.6p  ad=13.6p  ps=80.7u  pd=80.7u
xmbuf4   ibuf4 pbias vdd  vdd  sg13_hv_pmos w=40u   l=1u    ng=8 as=13.6p  ad=13.6p  ps=80.7u  pd=80.7u
xmbuf5   ibuf5 pbias vdd  vdd  sg13_hv_pmos w=40u   l=1u    ng=8 as=13.6p  ad=13.6p  ps=80.7u  pd=80.7u
xmbuf6   ibuf6 pbias vdd  vdd  sg13_hv_pmos w=40u   l=1u    ng=8 as=13.6p  ad=13.6p  ps=80.7u  pd=80.7u
xmbuf7   ibuf7 pbias vdd  vdd  sg13_hv_pmos w=40u   l=1u    ng=8 as=13.6p  ad=13.6p  ps=80.7u  pd=80.7u

* 50 uA sinks
xqcp     icp   base  vss  vss  npn13G2 Nx=1
xqdac    idac  base  vss  vss  npn13G2 Nx=1

.ends bias
