* ---------------------------------------------------------------- buffer.sp  ring phase to CMOS clock buffer
.subckt buffer vdd vdig vss inp inn out bias

* bias mirror
xmb   bias  bias  vss   vss   sg13_hv_nmos w=10u  l=0.5u  ng=2  as=3.0p   ad=3.0p   ps=20.6u  pd=20.6u

* input followers
xmfp  fp    bias  vss   vss   sg13_hv_nmos w=10u  l=0.5u  ng=2  as=3.0p   ad=3.0p   ps=20.6u  pd=20.6u
xmfn  fn    bias  vss   vss   sg13_hv_nmos w=10u  l=0.5u  ng=2  as=3.0p   ad=3.0p   ps=20.6u  pd=20.6u
xqfp  vdd   inp   fp    vss   npn13G2 Nx=1
xqfn  vdd   inn   fn    vss   npn13G2 Nx=1

* ---------------------------------------------------------------- limiting pair
* The ring swings only 0.24 V pp a side at ss and -40 C, too little for the CMOS
* stage at 1.14 V. The npn pair takes the differential swing and limits it to the
* tail times the load, 0.5 V pp a side at that corner.
xcbp  basep fp    cap_cmim w=8u l=8u                                                    $ 96 fF, about 5 base loads
xcbn  basen fn    cap_cmim w=8u l=8u
xrcp  basep cm    vss   rppd  w=0.5u l=38.5u                                            $ 20 kohm, matched pair
xrcn  basen cm    vss   rppd  w=0.5u l=38.5u

* The shared base bias sits 100 uA times 4.5 kohm below vdd. That PTAT drop tracks
* the pair's Vbe, so the tail keeps about 0.5 V from -40 to 125 C, and it tracks
* the loads' drop, so the pair stays out of saturation.
xmcm  cm    bias  vss   vss   sg13_hv_nmos w=10u  l=0.5u  ng=2  as=3.0p   ad=3.0p   ps=20.6u  pd=20.6u
xrcm  vdd   cm    vss   rppd  w=1u   l=17.3u                                            $ 4.5 kohm

xqap  coln  basep tail  vss   npn13G2 Nx=1
xqan  colp  basen tail  vss   npn13G2 Nx=1
xmt   tail  bias  vss   vss   sg13_hv_nmos w=20u  l=0.5u  ng=4  as=6.0p   ad=6.0p   ps=41.2u  pd=41.2u   $ 200 uA
xrlp  vdd   colp  vss   rppd  w=1u   l=11.5u                                            $ 3 kohm
xrln  vdd   coln  vss   rppd  w=1u   l=11.5u

* ---------------------------------------------------------------- level shift
xmsp  emp   bias  vss   vss   sg13_hv_nmos w=10u  l=0.5u  ng=2  as=3.0p   ad=3.0p   ps=20.6u  pd=20.6u
xmsn  emn   bias  vss   vss   sg13_hv_nmos w=10u  l=0.5u  ng=2  as=3.0p   ad=3.0p   ps=20.6u  pd=20.6u
xqp   vdd   colp  emp   vss   npn13G2 Nx=1
xqn   vdd   coln  emn   vss   npn13G2 Nx=1

* Emitter bleeds keep each follower conducting with the bias off, so the emitter
* stays below 1.26 V with the collectors at 1.89 V and 125 C.
xrbp  emp   vss   vss   rppd  w=0.5u l=27u
xrbn  emn   vss   vss   rppd  w=0.5u l=27u

* ---------------------------------------------------------------- CMOS stage
* coupling and self bias
xccp  gp    emp   cap_cmim w=8u l=8u
xccn  gn    emn   cap_cmim w=8u l=8u
xrfp  gp    ap    vss   rppd  w=0.5u l=60u
xrfn  gn    an    vss   rppd  w=0.5u l=60u

* input inverters
xn1p  ap    gp    vss   vss   sg13_lv_nmos w=4u    l=0.13u ng=1  as=1.2p   ad=1.2p   ps=8.6u   pd=8.6u
xp1p  ap    gp    vdig  vdig  sg13_lv_pmos w=8u    l=0.13u ng=2  as=2.4p   ad=2.4p   ps=16.6u  pd=16.6u
xn1n  an    gn    vss   vss   sg13_lv_nmos w=4u    l=0.13u ng=1  as=1.2p   ad=1.2p   ps=8.6u   pd=8.6u
xp1n  an    gn    vdig  vdig  sg13_lv_pmos w=8u    l=0.13u ng=2  as=2.4p   ad=2.4p   ps=16.6u  pd=16.6u

* first cross coupling
xn2a  an    ap    vss   vss   sg13_lv_nmos w=0.3u  l=0.13u ng=1  as=0.09p  ad=0.09p  ps=1.2u   pd=1.2u
xp2a  an    ap    vdig  vdig  sg13_lv_pmos w=0.6u  l=0.13u ng=1  as=0.18p  ad=0.18p  ps=1.8u   pd=1.8u
xn2b  ap    an    vss   vss   sg13_lv_nmos w=0.3u  l=0.13u ng=1  as=0.09p  ad=0.09p  ps=1.2u   pd=1.2u
xp2b  ap    an    vdig  vdig  sg13_lv_pmos w=0.6u  l=0.13u ng=1  as=0.18p  ad=0.18p  ps=1.8u   pd=1.8u

* second inverters
xn3p  bp    ap    vss   vss   sg13_lv_nmos w=3u    l=0.13u ng=1  as=0.9p   ad=0.9p   ps=6.6u   pd=6.6u
xp3p  bp    ap    vdig  vdig  sg13_lv_pmos w=6u    l=0.13u ng=2  as=1.8p   ad=1.8p   ps=12.6u  pd=12.6u
xn3n  bn    an    vss   vss   sg13_lv_nmos w=3u    l=0.13u ng=1  as=0.9p   ad=0.9p   ps=6.6u   pd=6.6u
xp3n  bn    an    vdig  vdig  sg13_lv_pmos w=6u    l=0.13u ng=2  as=1.8p   ad=1.8p   ps=12.6u  pd=12.6u

* second cross coupling
xn4a  bn    bp    vss   vss   sg13_lv_nmos w=0.3u  l=0.13u ng=1  as=0.09p  ad=0.09p  ps=1.2u   pd=1.2u
xp4a  bn    bp    vdig  vdig  sg13_lv_pmos w=0.6u  l=0.13u ng=1  as=0.18p  ad=0.18p  ps=1.8u   pd=1.8u
xn4b  bp    bn    vss   vss   sg13_lv_nmos w=0.3u  l=0.13u ng=1  as=0.09p  ad=0.09p  ps=1.2u   pd=1.2u
xp4b  bp    bn    vdig  vdig  sg13_lv_pmos w=0.6u  l=0.13u ng=1  as=0.18p  ad=0.18p  ps=1.8u   pd=1.8u

* output driver
xn5   out   bn    vss   vss   sg13_lv_nmos w=6u    l=0.13u ng=2  as=1.8p   ad=1.8p   ps=12.6u  pd=12.6u
xp5   out   bn    vdig  vdig  sg13_lv_pmos w=12u   l=0.13u ng=4  as=3.6p   ad=3.6p   ps=24.6u  pd=24.6u

* The replica driver keeps the two paths equally loaded.
xn5d  spare bp    vss   vss   sg13_lv_nmos w=6u    l=0.13u ng=2  as=1.8p   ad=1.8p   ps=12.6u  pd=12.6u
xp5d  spare bp    vdig  vdig  sg13_lv_pmos w=12u   l=0.13u ng=4  as=3.6p   ad=3.6p   ps=24.6u  pd=24.6u

* wire load, estimated
cwcp  colp  vss   2f
cwcn  coln  vss   2f
.ends buffer
