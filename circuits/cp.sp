* ---------------------------------------------------------------- cp.sp  charge pump with gain and enable

* ---------------------------------------------------------------- static level shift
.subckt cp_shift vdd vdig vss in on off
xinv     inb   in    vdig vss  sg13g2_inv_1
xmin     off   in    vss  vss  sg13_hv_nmos w=2u    l=0.5u  ng=1 as=0.68p  ad=0.68p  ps=4.68u  pd=4.68u
xminb    on    inb   vss  vss  sg13_hv_nmos w=2u    l=0.5u  ng=1 as=0.68p  ad=0.68p  ps=4.68u  pd=4.68u
xmlat    off   on    vdd  vdd  sg13_hv_pmos w=0.5u  l=0.5u  ng=1 as=0.17p  ad=0.17p  ps=1.68u  pd=1.68u
xmlatb   on    off   vdd  vdd  sg13_hv_pmos w=0.5u  l=0.5u  ng=1 as=0.17p  ad=0.17p  ps=1.68u  pd=1.68u
.ends cp_shift

* ---------------------------------------------------------------- 100 uA sink, steered
* Sources and sinks run all the time and are steered either into ctl or into a rail,
* so their tails never collapse between pulses and no charge is shared with ctl.
.subckt cp_sink ctl ngate steer dump vdd vss
xmcur    tail  ngate vss  vss  sg13_hv_nmos w=80u   l=2u    ng=16 as=27.2p ad=27.2p  ps=161u   pd=161u
xmout    ctl   steer tail vss  sg13_hv_nmos w=8u    l=0.45u ng=2 as=2.72p  ad=2.72p  ps=16.7u  pd=16.7u
xmdump   vdd   dump  tail vss  sg13_hv_nmos w=8u    l=0.45u ng=2 as=2.72p  ad=2.72p  ps=16.7u  pd=16.7u
.ends cp_sink

* ---------------------------------------------------------------- 100 uA source, steered
* The tail stays near 0.9 V or above, so gates driven 0 to vdig switch each branch fully.
.subckt cp_source ctl pgate steer dump vdd vss
xmcur    tail  pgate vdd  vdd  sg13_hv_pmos w=40u   l=1u    ng=8 as=13.6p  ad=13.6p  ps=80.7u  pd=80.7u
xmout    ctl   steer tail vdd  sg13_hv_pmos w=8u    l=0.45u ng=2 as=2.72p  ad=2.72p  ps=16.7u  pd=16.7u
xmdump   vss   dump  tail vdd  sg13_hv_pmos w=8u    l=0.45u ng=2 as=2.72p  ad=2.72p  ps=16.7u  pd=16.7u
.ends cp_source

* ---------------------------------------------------------------- cp
.subckt cp vdd vdig vss up dn pump_en gain1 gain0 iref ctl

* reference legs
* The NMOS diode sits under a replica of the steering switch, so its drain matches the sink tails.
xmref    iref  iref  vdd  vdd  sg13_hv_pmos w=20u   l=1u    ng=4 as=6.80p  ad=6.80p  ps=40.7u  pd=40.7u
xmcopy   nbias iref  vdd  vdd  sg13_hv_pmos w=20u   l=1u    ng=4 as=6.80p  ad=6.80p  ps=40.7u  pd=40.7u
xmnrep   nbias vdig  ntail vss sg13_hv_nmos w=4u    l=0.45u ng=1 as=1.36p  ad=1.36p  ps=8.68u  pd=8.68u
xmndio   ntail nbias vss  vss  sg13_hv_nmos w=40u   l=2u    ng=8 as=13.6p  ad=13.6p  ps=80.7u  pd=80.7u
xcpb     vdd   iref  cap_cmim w=15u l=15u
xcnb     nbias vss   cap_cmim w=15u l=15u

* unit select
* pump_en and the gain bits gate the bias of each unit group, so a disabled pump draws
* no current.
xand0    sel1  gain0 pump_en vdig vss sg13g2_and2_1
xand1    sel2  gain1 pump_en vdig vss sg13g2_and2_1
xls0     vdd vdig vss pump_en on0 off0 cp_shift
xls1     vdd vdig vss sel1    on1 off1 cp_shift
xls2     vdd vdig vss sel2    on2 off2 cp_shift
xmpp0    pb0   on0   iref  vss sg13_hv_nmos w=1u    l=0.5u  ng=1 as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u
xmpu0    pb0   on0   vdd   vdd sg13_hv_pmos w=1u    l=0.5u  ng=1 as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u
xmnp0    nb0   on0   nbias vss sg13_hv_nmos w=1u    l=0.5u  ng=1 as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u
xmnd0    nb0   off0  vss   vss sg13_hv_nmos w=1u    l=0.5u  ng=1 as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u
xmpp1    pb1   on1   iref  vss sg13_hv_nmos w=1u    l=0.5u  ng=1 as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u
xmpu1    pb1   on1   vdd   vdd sg13_hv_pmos w=1u    l=0.5u  ng=1 as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u
xmnp1    nb1   on1   nbias vss sg13_hv_nmos w=1u    l=0.5u  ng=1 as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u
xmnd1    nb1   off1  vss   vss sg13_hv_nmos w=1u    l=0.5u  ng=1 as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u
xmpp2    pb2   on2   iref  vss sg13_hv_nmos w=1u    l=0.5u  ng=1 as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u
xmpu2    pb2   on2   vdd   vdd sg13_hv_pmos w=1u    l=0.5u  ng=1 as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u
xmnp2    nb2   on2   nbias vss sg13_hv_nmos w=1u    l=0.5u  ng=1 as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u
xmnd2    nb2   off2  vss   vss sg13_hv_nmos w=1u    l=0.5u  ng=1 as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u

* steering drivers, one set per unit group
* Each group is gated at its drivers as well as at its bias. A disabled group must keep
* its dump branch on, or its floating tails would share charge with ctl on every pulse.
* The ctl branch switches one stage before the dump branch in both directions, so up and
* dn overlap at the leading edge and break at the trailing edge alike.
xupd0    updump0 up    pump_en vdig vss sg13g2_nand2_2
xupb0    upb0    up    pump_en vdig vss sg13g2_nand2_1
xupon0   upon0   upb0  vdig vss sg13g2_inv_4
xdnon0   dnon0   dn    pump_en vdig vss sg13g2_nand2_2
xdnb0    dnb0    dn    pump_en vdig vss sg13g2_nand2_1
xdnd0    dndump0 dnb0  vdig vss sg13g2_inv_4

xupd1    updump1 up    sel1 vdig vss sg13g2_nand2_2
xupb1    upb1    up    sel1 vdig vss sg13g2_nand2_1
xupon1   upon1   upb1  vdig vss sg13g2_inv_4
xdnon1   dnon1   dn    sel1 vdig vss sg13g2_nand2_2
xdnb1    dnb1    dn    sel1 vdig vss sg13g2_nand2_1
xdnd1    dndump1 dnb1  vdig vss sg13g2_inv_4

xupd2    updump2 up    sel2 vdig vss sg13g2_nand2_2
xupd2b   updump2 up    sel2 vdig vss sg13g2_nand2_2
xupb2    upb2    up    sel2 vdig vss sg13g2_nand2_1
xupon2   upon2   upb2  vdig vss sg13g2_inv_8
xdnon2   dnon2   dn    sel2 vdig vss sg13g2_nand2_2
xdnon2b  dnon2   dn    sel2 vdig vss sg13g2_nand2_2
xdnb2    dnb2    dn    sel2 vdig vss sg13g2_nand2_1
xdnd2    dndump2 dnb2  vdig vss sg13g2_inv_8

* up sinks: 100 uA on pump_en, 100 uA more on gain0, 200 uA more on gain1
xsink0   ctl nb0 upon0 updump0 vdd vss cp_sink
xsink1   ctl nb1 upon1 updump1 vdd vss cp_sink
xsink2   ctl nb2 upon2 updump2 vdd vss cp_sink
xsink3   ctl nb2 upon2 updump2 vdd vss cp_sink

* dn sources
xsrc0    ctl pb0 dnon0 dndump0 vdd vss cp_source
xsrc1    ctl pb1 dnon1 dndump1 vdd vss cp_source
xsrc2    ctl pb2 dnon2 dndump2 vdd vss cp_source
xsrc3    ctl pb2 dnon2 dndump2 vdd vss cp_source

.ends cp
