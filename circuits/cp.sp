* ---------------------------------------------------------------- cp.sp  steered charge pump with gain and enable

.subckt cp vdd vdig vss up dn pump_en gain1 gain0 iref ctl

* reference legs
xmref    iref    iref    vdd     vdd  sg13_hv_pmos w=20u    l=1u    ng=2  as=6.8p    ad=6.8p    ps=41.36u  pd=41.36u  $ 50 uA
xmcopy   nbias   iref    vdd     vdd  sg13_hv_pmos w=5u     l=1u    ng=1  as=1.7p    ad=1.7p    ps=10.68u  pd=10.68u  $ 12.5 uA
xmndio   nbias   nbias   ndio    vss  sg13_hv_nmos w=2.5u   l=1u    ng=1  as=0.85p   ad=0.85p   ps=5.68u   pd=5.68u
xsndio   ndio    vdig    vss     vss  sg13_hv_nmos w=2u     l=0.45u ng=1  as=0.68p   ad=0.68p   ps=4.68u   pd=4.68u
xmnoff   nbias   enb     vss     vss  sg13_hv_nmos w=2u     l=0.45u ng=1  as=0.68p   ad=0.68p   ps=4.68u   pd=4.68u
xmnen    enb     pump_en vss     vss  sg13_lv_nmos w=0.5u   l=0.13u ng=1  as=0.145p  ad=0.145p  ps=1.58u   pd=1.58u
xmpen    enb     pump_en vdig    vdig sg13_lv_pmos w=1u     l=0.13u ng=1  as=0.29p   ad=0.29p   ps=2.58u   pd=2.58u
xcref    vdd     iref    cap_cmim w=15u l=15u
xcnb     nbias   vss     cap_cmim w=15u l=15u

* replica sink, 1/8 scale
* The replica carries the selected units through the same switches as the up sink,
* and its PMOS diode sets the dn source, so both directions follow the gain bits alike.
xmrd     pgate   pgate   vdd     vdd  sg13_hv_pmos w=20u    l=1u    ng=4  as=6.8p    ad=6.8p    ps=42.72u  pd=42.72u
xmr0     pgate   nbias   r0      vss  sg13_hv_nmos w=2.5u   l=1u    ng=1  as=0.85p   ad=0.85p   ps=5.68u   pd=5.68u
xmr1     pgate   nbias   r1      vss  sg13_hv_nmos w=2.5u   l=1u    ng=1  as=0.85p   ad=0.85p   ps=5.68u   pd=5.68u
xmr2     pgate   nbias   r2      vss  sg13_hv_nmos w=5u     l=1u    ng=2  as=1.7p    ad=1.7p    ps=11.36u  pd=11.36u
xsr0     r0      vdig    vss     vss  sg13_hv_nmos w=2u     l=0.45u ng=1  as=0.68p   ad=0.68p   ps=4.68u   pd=4.68u
xsr1     r1      gain0   vss     vss  sg13_hv_nmos w=2u     l=0.45u ng=1  as=0.68p   ad=0.68p   ps=4.68u   pd=4.68u
xsr2     r2      gain1   vss     vss  sg13_hv_nmos w=4u     l=0.45u ng=1  as=1.36p   ad=1.36p   ps=8.68u   pd=8.68u
xcpg     vdd     pgate   cap_cmim w=15u l=15u

* up sink, 100 to 400 uA
* Every unit, diode and replica uses 2.5 um fingers, so narrow-width effects cancel.
xms0     ntail   nbias   s0      vss  sg13_hv_nmos w=20u    l=1u    ng=8  as=6.8p    ad=6.8p    ps=45.44u  pd=45.44u
xms1     ntail   nbias   s1      vss  sg13_hv_nmos w=20u    l=1u    ng=8  as=6.8p    ad=6.8p    ps=45.44u  pd=45.44u
xms2     ntail   nbias   s2      vss  sg13_hv_nmos w=40u    l=1u    ng=16 as=13.6p   ad=13.6p   ps=90.88u  pd=90.88u
xss0     s0      vdig    vss     vss  sg13_hv_nmos w=16u    l=0.45u ng=2  as=5.44p   ad=5.44p   ps=33.36u  pd=33.36u
xss1     s1      gain0   vss     vss  sg13_hv_nmos w=16u    l=0.45u ng=2  as=5.44p   ad=5.44p   ps=33.36u  pd=33.36u
xss2     s2      gain1   vss     vss  sg13_hv_nmos w=32u    l=0.45u ng=4  as=10.88p  ad=10.88p  ps=66.72u  pd=66.72u

* dn source, 100 to 400 uA
* 31 fingers against the 32 of an exact copy trim the drain-voltage error of the sink.
xmsrc    ptail   pgate   vdd     vdd  sg13_hv_pmos w=155u   l=1u    ng=31 as=52.7p   ad=52.7p   ps=331.08u pd=331.08u

* steering pairs
* Both sources run all the time and only change branch, so their tails stay put and
* short pulses deliver their charge. The up pair is lv and dumps into vdig, which keeps
* its gates small and the sink tail near 0.5 V. ctl stays below about 1 V.
xmupon   ctl     upon    ntail   vss  sg13_lv_nmos w=6u     l=0.13u ng=1  as=1.74p   ad=1.74p   ps=12.58u  pd=12.58u
xmupdp   vdig    updump  ntail   vss  sg13_lv_nmos w=6u     l=0.13u ng=1  as=1.74p   ad=1.74p   ps=12.58u  pd=12.58u
xmdnon   ctl     dnon    ptail   vdd  sg13_hv_pmos w=32u    l=0.45u ng=4  as=10.88p  ad=10.88p  ps=66.72u  pd=66.72u
xmdndp   vss     dndump  ptail   vdd  sg13_hv_pmos w=32u    l=0.45u ng=4  as=10.88p  ad=10.88p  ps=66.72u  pd=66.72u

* steering drivers
* The dump gate of each pair switches one stage after its ctl gate, so the pairs overlap
* at the leading edge and break at the trailing edge, where the tail dip is refilled
* from the dump side and not from ctl.
xmpau1   upb     up      vdig    vdig sg13_lv_pmos w=2u     l=0.13u ng=1  as=0.58p   ad=0.58p   ps=4.58u   pd=4.58u
xmpbu1   upb     pump_en vdig    vdig sg13_lv_pmos w=2u     l=0.13u ng=1  as=0.58p   ad=0.58p   ps=4.58u   pd=4.58u
xmnau1   upb     up      nu1     vss  sg13_lv_nmos w=2u     l=0.13u ng=1  as=0.58p   ad=0.58p   ps=4.58u   pd=4.58u
xmnbu1   nu1     pump_en vss     vss  sg13_lv_nmos w=2u     l=0.13u ng=1  as=0.58p   ad=0.58p   ps=4.58u   pd=4.58u
xmnu2    upon    upb     vss     vss  sg13_lv_nmos w=2u     l=0.13u ng=1  as=0.58p   ad=0.58p   ps=4.58u   pd=4.58u
xmpu2    upon    upb     vdig    vdig sg13_lv_pmos w=4u     l=0.13u ng=1  as=1.16p   ad=1.16p   ps=8.58u   pd=8.58u
xmnu3    updump  upon    vss     vss  sg13_lv_nmos w=1.5u   l=0.13u ng=1  as=0.435p  ad=0.435p  ps=3.58u   pd=3.58u
xmpu3    updump  upon    vdig    vdig sg13_lv_pmos w=3u     l=0.13u ng=1  as=0.87p   ad=0.87p   ps=6.58u   pd=6.58u
xmpad0   dnb     dn      vdig    vdig sg13_lv_pmos w=2u     l=0.13u ng=1  as=0.58p   ad=0.58p   ps=4.58u   pd=4.58u
xmpbd0   dnb     pump_en vdig    vdig sg13_lv_pmos w=2u     l=0.13u ng=1  as=0.58p   ad=0.58p   ps=4.58u   pd=4.58u
xmnad0   dnb     dn      nd0     vss  sg13_lv_nmos w=2u     l=0.13u ng=1  as=0.58p   ad=0.58p   ps=4.58u   pd=4.58u
xmnbd0   nd0     pump_en vss     vss  sg13_lv_nmos w=2u     l=0.13u ng=1  as=0.58p   ad=0.58p   ps=4.58u   pd=4.58u
xmnd1    dnd     dnb     vss     vss  sg13_lv_nmos w=2.5u   l=0.13u ng=1  as=0.725p  ad=0.725p  ps=5.58u   pd=5.58u
xmpd1    dnd     dnb     vdig    vdig sg13_lv_pmos w=5u     l=0.13u ng=1  as=1.45p   ad=1.45p   ps=10.58u  pd=10.58u
xmnd2    dnon    dnd     vss     vss  sg13_lv_nmos w=6u     l=0.13u ng=1  as=1.74p   ad=1.74p   ps=12.58u  pd=12.58u
xmpd2    dnon    dnd     vdig    vdig sg13_lv_pmos w=12u    l=0.13u ng=2  as=3.48p   ad=3.48p   ps=25.16u  pd=25.16u
xmnd3    dndump  dnon    vss     vss  sg13_lv_nmos w=3u     l=0.13u ng=1  as=0.87p   ad=0.87p   ps=6.58u   pd=6.58u
xmpd3    dndump  dnon    vdig    vdig sg13_lv_pmos w=6u     l=0.13u ng=1  as=1.74p   ad=1.74p   ps=12.58u  pd=12.58u

.ends cp
