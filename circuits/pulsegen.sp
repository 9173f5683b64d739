* ------------------------------------------------------------ pulsegen.sp  injection pulse generator
.subckt pulsegen vdd vdig vss ref inj_en width1 width0 fine3 fine2 fine1 fine0 injg

* settings retimed on the falling edge of ref
* The logic updates inj_en, width and fine just after the rising edge of ref, which is when the
* pulse is being made, so every setting is taken over half a cycle later while ref is low.
xrefb    refb  ref     vdig vss  sg13g2_inv_2
xrstb    rstb  inj_en  ref  vdig vss  sg13g2_or2_1
xenable  en          refb  inj_en  rstb  vdig vss  sg13g2_dfrbpq_1
xfine0   f0    f0b   refb  fine0   vdig  vdig vss  sg13g2_dfrbp_1
xfine1   f1    f1b   refb  fine1   vdig  vdig vss  sg13g2_dfrbp_1
xfine2   f2    f2b   refb  fine2   vdig  vdig vss  sg13g2_dfrbp_1
xfine3   f3    f3b   refb  fine3   vdig  vdig vss  sg13g2_dfrbp_1
xwidth0  w0    w0b   refb  width0  vdig  vdig vss  sg13g2_dfrbp_1
xwidth1  w1    w1b   refb  width1  vdig  vdig vss  sg13g2_dfrbp_1

* gated reference, also the fine delay driver
XMgn1    fnode ref   gs    vss   sg13_lv_nmos w=2u    l=0.13u ng=2 as=0.6p  ad=0.6p  ps=4.6u  pd=4.6u
XMgn2    gs    en    vss   vss   sg13_lv_nmos w=2u    l=0.13u ng=2 as=0.6p  ad=0.6p  ps=4.6u  pd=4.6u
XMgp1    fnode ref   vdig  vdig  sg13_lv_pmos w=1u    l=0.13u ng=1 as=0.3p  ad=0.3p  ps=2.6u  pd=2.6u
XMgp2    fnode en    vdig  vdig  sg13_lv_pmos w=1u    l=0.13u ng=1 as=0.3p  ad=0.3p  ps=2.6u  pd=2.6u

* fine delay, binary switched capacitors
XMfs0    fc0   f0b   fnode vdig  sg13_lv_pmos w=1u    l=0.13u ng=1 as=0.3p  ad=0.3p  ps=2.6u  pd=2.6u
XMfs1    fc1   f1b   fnode vdig  sg13_lv_pmos w=2u    l=0.13u ng=2 as=0.6p  ad=0.6p  ps=4.6u  pd=4.6u
XMfs2    fc2   f2b   fnode vdig  sg13_lv_pmos w=4u    l=0.13u ng=4 as=1.2p  ad=1.2p  ps=8.6u  pd=8.6u
XMfs3    fc3   f3b   fnode vdig  sg13_lv_pmos w=8u    l=0.13u ng=8 as=2.4p  ad=2.4p  ps=16.6u pd=16.6u
xCf0     fc0   vss   cap_cmim w=1.6u l=1.6u
xCf1     fc1   vss   cap_cmim w=1.6u l=3.2u
xCf2     fc2   vss   cap_cmim w=3.2u l=3.2u
xCf3     fc3   vss   cap_cmim w=3.2u l=6.4u
xfineinv d     fnode  vdig  vss  sg13g2_inv_2

* width delay, binary switched capacitors
XMwdn    wnode d     vss   vss   sg13_lv_nmos w=0.5u  l=0.13u ng=1 as=0.15p ad=0.15p ps=1.6u  pd=1.6u
XMwdp    wnode d     vdig  vdig  sg13_lv_pmos w=0.75u l=0.13u ng=1 as=0.23p ad=0.23p ps=2.1u  pd=2.1u
XMws0    wc0   w0b   wnode vdig  sg13_lv_pmos w=2u    l=0.13u ng=2 as=0.6p  ad=0.6p  ps=4.6u  pd=4.6u
XMws1    wc1   w1b   wnode vdig  sg13_lv_pmos w=4u    l=0.13u ng=4 as=1.2p  ad=1.2p  ps=8.6u  pd=8.6u
xCw0     wc0   vss   cap_cmim w=3.2u l=3.2u
xCw1     wc1   vss   cap_cmim w=3.2u l=6.4u
xwidthi1 e     wnode  vdig  vss  sg13g2_inv_2
xwidthi2 eb    e      vdig  vss  sg13g2_inv_2

* pull-down pulse, lv drive of the hv pull-down
* A floating fine capacitor that is switched back on can dip fnode while ref is low, so ref
* masks the pulse.
xpulsen  pb    d     eb2   ref   vdig vss  sg13g2_nand3_1
xpulse   p     pb    vdig  vss   sg13g2_inv_8
xendd1   eb1   eb    vdig  vss   sg13g2_inv_1
xendd2   eb2   eb1   vdig  vss   sg13g2_inv_1

* pull-up on from the end of the pulse to the falling edge of ref, and while disabled
xupn     up    eb    en    vdig  vss  sg13g2_nand2_2
xupb     upb   up    vdig  vss   sg13g2_inv_1

* level shifter, its node la drives the pull-up gate
* Only the falling edge of la is timed. Its slow rise, through the small PMOS, ends well within
* the half cycle of ref low, and the keeper holds injg while the pull-up is off.
XMls1    la    up    vss   vss   sg13_hv_nmos w=8u    l=0.45u ng=4 as=2.4p  ad=2.4p  ps=16.6u pd=16.6u
XMls2    lb    upb   vss   vss   sg13_hv_nmos w=1u    l=0.45u ng=1 as=0.3p  ad=0.3p  ps=2.6u  pd=2.6u
XMls3    la    lb    vdd   vdd   sg13_hv_pmos w=0.6u  l=0.45u ng=1 as=0.18p ad=0.18p ps=1.8u  pd=1.8u
XMls4    lb    la    vdd   vdd   sg13_hv_pmos w=0.6u  l=0.45u ng=1 as=0.18p ad=0.18p ps=1.8u  pd=1.8u

* output stage and keeper
XMop     injg  la    vdd   vdd   sg13_hv_pmos w=20u   l=0.45u ng=8 as=6p    ad=6p    ps=40.6u pd=40.6u
XMon     injg  p     vss   vss   sg13_hv_nmos w=32u   l=0.45u ng=16 as=9.6p ad=9.6p  ps=64.6u pd=64.6u
XMkeep   injg  vss   vdd   vdd   sg13_hv_pmos w=0.3u  l=2u    ng=1 as=0.09p ad=0.09p ps=1.2u  pd=1.2u

* wire load, estimated
Cwf      fnode vss   2f
Cww      wnode vss   2f
Cwp      p     vss   3f
Cwg      la    vss   3f
.ends pulsegen
