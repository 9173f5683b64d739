* ---------------------------------------------------------------- pfd.sp  tri-state PFD and early flop

.subckt pfd vdig vss ref div up dn early

* ref and div halves
* A half holds its set node high while its clock is low and fires on the rising
* edge. rst discharges the set node, which stays low until the clock falls again.
xmpcu    hu      ref     vdig    vdig sg13_lv_pmos w=2u     l=0.13u ng=1  as=0.58p   ad=0.58p   ps=4.58u   pd=4.58u
xmpru    su      rst     hu      vdig sg13_lv_pmos w=2u     l=0.13u ng=1  as=0.58p   ad=0.58p   ps=4.58u   pd=4.58u
xmnru    su      rst     vss     vss  sg13_lv_nmos w=1.5u   l=0.13u ng=1  as=0.435p  ad=0.435p  ps=3.58u   pd=3.58u
xmpau    upb     ref     vdig    vdig sg13_lv_pmos w=2u     l=0.13u ng=1  as=0.58p   ad=0.58p   ps=4.58u   pd=4.58u
xmpbu    upb     su      vdig    vdig sg13_lv_pmos w=2u     l=0.13u ng=1  as=0.58p   ad=0.58p   ps=4.58u   pd=4.58u
xmnau    upb     ref     nu      vss  sg13_lv_nmos w=3u     l=0.13u ng=1  as=0.87p   ad=0.87p   ps=6.58u   pd=6.58u
xmnbu    nu      su      vss     vss  sg13_lv_nmos w=3u     l=0.13u ng=1  as=0.87p   ad=0.87p   ps=6.58u   pd=6.58u
xmnou    up      upb     vss     vss  sg13_lv_nmos w=2u     l=0.13u ng=1  as=0.58p   ad=0.58p   ps=4.58u   pd=4.58u
xmpou    up      upb     vdig    vdig sg13_lv_pmos w=4u     l=0.13u ng=1  as=1.16p   ad=1.16p   ps=8.58u   pd=8.58u

xmpcd    hd      div     vdig    vdig sg13_lv_pmos w=2u     l=0.13u ng=1  as=0.58p   ad=0.58p   ps=4.58u   pd=4.58u
xmprd    sd      rst     hd      vdig sg13_lv_pmos w=2u     l=0.13u ng=1  as=0.58p   ad=0.58p   ps=4.58u   pd=4.58u
xmnrd    sd      rst     vss     vss  sg13_lv_nmos w=1.5u   l=0.13u ng=1  as=0.435p  ad=0.435p  ps=3.58u   pd=3.58u
xmpad    dnb     div     vdig    vdig sg13_lv_pmos w=2u     l=0.13u ng=1  as=0.58p   ad=0.58p   ps=4.58u   pd=4.58u
xmpbd    dnb     sd      vdig    vdig sg13_lv_pmos w=2u     l=0.13u ng=1  as=0.58p   ad=0.58p   ps=4.58u   pd=4.58u
xmnad    dnb     div     nd      vss  sg13_lv_nmos w=3u     l=0.13u ng=1  as=0.87p   ad=0.87p   ps=6.58u   pd=6.58u
xmnbd    nd      sd      vss     vss  sg13_lv_nmos w=3u     l=0.13u ng=1  as=0.87p   ad=0.87p   ps=6.58u   pd=6.58u
xmnod    dn      dnb     vss     vss  sg13_lv_nmos w=2u     l=0.13u ng=1  as=0.58p   ad=0.58p   ps=4.58u   pd=4.58u
xmpod    dn      dnb     vdig    vdig sg13_lv_pmos w=4u     l=0.13u ng=1  as=1.16p   ad=1.16p   ps=8.58u   pd=8.58u

* reset
* The NOR of the two half outputs is the whole reset delay, so the shortest up and dn
* pulses are about 180 ps at tt and the pump sees both for that time every cycle.
xmpar    rst     upb     pr      vdig sg13_lv_pmos w=4u     l=0.13u ng=1  as=1.16p   ad=1.16p   ps=8.58u   pd=8.58u
xmpbr    pr      dnb     vdig    vdig sg13_lv_pmos w=4u     l=0.13u ng=1  as=1.16p   ad=1.16p   ps=8.58u   pd=8.58u
xmnar    rst     upb     vss     vss  sg13_lv_nmos w=1.5u   l=0.13u ng=1  as=0.435p  ad=0.435p  ps=3.58u   pd=3.58u
xmnbr    rst     dnb     vss     vss  sg13_lv_nmos w=1.5u   l=0.13u ng=1  as=0.435p  ad=0.435p  ps=3.58u   pd=3.58u

* early sample and retime
* div reaches the first flop four stages late against two on ref, because a TSPC flop
* still takes a rising input for some 30 ps after its clock edge. early then flips
* where up and dn are equal. ref and div see the same first inverter as load.
xmnk0    divb    div     vss     vss  sg13_lv_nmos w=0.5u   l=0.13u ng=1  as=0.145p  ad=0.145p  ps=1.58u   pd=1.58u
xmpk0    divb    div     vdig    vdig sg13_lv_pmos w=1u     l=0.13u ng=1  as=0.29p   ad=0.29p   ps=2.58u   pd=2.58u
xmnk1    divc    divb    vss     vss  sg13_lv_nmos w=0.5u   l=0.13u ng=1  as=0.145p  ad=0.145p  ps=1.58u   pd=1.58u
xmpk1    divc    divb    vdig    vdig sg13_lv_pmos w=1u     l=0.13u ng=1  as=0.29p   ad=0.29p   ps=2.58u   pd=2.58u
xmnk2    divf    divc    vss     vss  sg13_lv_nmos w=0.3u   l=0.13u ng=1  as=0.087p  ad=0.087p  ps=1.18u   pd=1.18u
xmpk2    divf    divc    vdig    vdig sg13_lv_pmos w=0.6u   l=0.13u ng=1  as=0.174p  ad=0.174p  ps=1.78u   pd=1.78u
xmnk3    divd    divf    vss     vss  sg13_lv_nmos w=0.5u   l=0.13u ng=1  as=0.145p  ad=0.145p  ps=1.58u   pd=1.58u
xmpk3    divd    divf    vdig    vdig sg13_lv_pmos w=1u     l=0.13u ng=1  as=0.29p   ad=0.29p   ps=2.58u   pd=2.58u
xmnc0    refb    ref     vss     vss  sg13_lv_nmos w=0.5u   l=0.13u ng=1  as=0.145p  ad=0.145p  ps=1.58u   pd=1.58u
xmpc0    refb    ref     vdig    vdig sg13_lv_pmos w=1u     l=0.13u ng=1  as=0.29p   ad=0.29p   ps=2.58u   pd=2.58u
xmnc1    refc    refb    vss     vss  sg13_lv_nmos w=1u     l=0.13u ng=1  as=0.29p   ad=0.29p   ps=2.58u   pd=2.58u
xmpc1    refc    refb    vdig    vdig sg13_lv_pmos w=2u     l=0.13u ng=1  as=0.58p   ad=0.58p   ps=4.58u   pd=4.58u
xmpde    ae      divd    vdig    vdig sg13_lv_pmos w=1u     l=0.13u ng=1  as=0.29p   ad=0.29p   ps=2.58u   pd=2.58u
xmpke    xe      refc    ae      vdig sg13_lv_pmos w=1u     l=0.13u ng=1  as=0.29p   ad=0.29p   ps=2.58u   pd=2.58u
xmnde    xe      divd    vss     vss  sg13_lv_nmos w=0.5u   l=0.13u ng=1  as=0.145p  ad=0.145p  ps=1.58u   pd=1.58u
xmpye    ye      refc    vdig    vdig sg13_lv_pmos w=1u     l=0.13u ng=1  as=0.29p   ad=0.29p   ps=2.58u   pd=2.58u
xmnye    ye      xe      be      vss  sg13_lv_nmos w=0.5u   l=0.13u ng=1  as=0.145p  ad=0.145p  ps=1.58u   pd=1.58u
xmnke    be      refc    vss     vss  sg13_lv_nmos w=0.5u   l=0.13u ng=1  as=0.145p  ad=0.145p  ps=1.58u   pd=1.58u
xmpqe    qbe     ye      vdig    vdig sg13_lv_pmos w=1u     l=0.13u ng=1  as=0.29p   ad=0.29p   ps=2.58u   pd=2.58u
xmnqe    qbe     refc    ce      vss  sg13_lv_nmos w=0.5u   l=0.13u ng=1  as=0.145p  ad=0.145p  ps=1.58u   pd=1.58u
xmnze    ce      ye      vss     vss  sg13_lv_nmos w=0.5u   l=0.13u ng=1  as=0.145p  ad=0.145p  ps=1.58u   pd=1.58u
xmnse    sample  qbe     vss     vss  sg13_lv_nmos w=0.5u   l=0.13u ng=1  as=0.145p  ad=0.145p  ps=1.58u   pd=1.58u
xmpse    sample  qbe     vdig    vdig sg13_lv_pmos w=1u     l=0.13u ng=1  as=0.29p   ad=0.29p   ps=2.58u   pd=2.58u
xmpdt    at      sample  vdig    vdig sg13_lv_pmos w=1u     l=0.13u ng=1  as=0.29p   ad=0.29p   ps=2.58u   pd=2.58u
xmpkt    xt      refc    at      vdig sg13_lv_pmos w=1u     l=0.13u ng=1  as=0.29p   ad=0.29p   ps=2.58u   pd=2.58u
xmndt    xt      sample  vss     vss  sg13_lv_nmos w=0.5u   l=0.13u ng=1  as=0.145p  ad=0.145p  ps=1.58u   pd=1.58u
xmpyt    yt      refc    vdig    vdig sg13_lv_pmos w=1u     l=0.13u ng=1  as=0.29p   ad=0.29p   ps=2.58u   pd=2.58u
xmnyt    yt      xt      bt      vss  sg13_lv_nmos w=0.5u   l=0.13u ng=1  as=0.145p  ad=0.145p  ps=1.58u   pd=1.58u
xmnkt    bt      refc    vss     vss  sg13_lv_nmos w=0.5u   l=0.13u ng=1  as=0.145p  ad=0.145p  ps=1.58u   pd=1.58u
xmpqt    qbt     yt      vdig    vdig sg13_lv_pmos w=1u     l=0.13u ng=1  as=0.29p   ad=0.29p   ps=2.58u   pd=2.58u
xmnqt    qbt     refc    ct      vss  sg13_lv_nmos w=0.5u   l=0.13u ng=1  as=0.145p  ad=0.145p  ps=1.58u   pd=1.58u
xmnzt    ct      yt      vss     vss  sg13_lv_nmos w=0.5u   l=0.13u ng=1  as=0.145p  ad=0.145p  ps=1.58u   pd=1.58u
xmnst    early   qbt     vss     vss  sg13_lv_nmos w=0.5u   l=0.13u ng=1  as=0.145p  ad=0.145p  ps=1.58u   pd=1.58u
xmpst    early   qbt     vdig    vdig sg13_lv_pmos w=1u     l=0.13u ng=1  as=0.29p   ad=0.29p   ps=2.58u   pd=2.58u

.ends pfd
