* ----------------------------------------------------------------------- ring.sp  four-stage CML ring

.subckt ring vdd vss ctl band2 band1 band0 injg p0 p1 p2 p3 n0 n1 n2 n3 bias

* bias input and pmos reference
XQBI  bias  bias  vss  vss  npn13G2  Nx=1
XQMR  pref  bias  vss  vss  npn13G2  Nx=1
XMP0  pref  pref  vdd  vdd  sg13_hv_pmos  w=100u  l=2u  ng=20  as=30p   ad=30p   ps=212u  pd=212u   $ 100 uA
XMPT  na    pref  vdd  vdd  sg13_hv_pmos  w=240u  l=2u  ng=48  as=72p   ad=72p   ps=509u  pd=509u   $ 240 uA total
XMPO  ctl   pref  vdd  vdd  sg13_hv_pmos  w=15u   l=2u  ng=3   as=4.5p  ad=4.5p  ps=31.8u pd=31.8u  $ 15 uA offset

* control load and smoothing
* The offset current keeps the control diode conducting at zero DAC code, so the node pole stays
* above 40 MHz there.
XQCT  ctl   ctl   vss  vss  npn13G2  Nx=2
XCS   ctl   vss        cap_cmim      w=25u  l=25u                                                    $ 0.94 pF

* direct tail reference, 240 uA minus the control current
XQSB  na    ctl   vss  vss  npn13G2  Nx=2
XQNA  na    na    vss  vss  npn13G2  Nx=2

* wire load, estimated
Cwc   ctl   vss   20f
Cwa   na    vss   20f

* stages, the last one crossed
X0    vdd  vss  n3  p3  p0  n0  na  ctl  band2  band1  band0  injg  ring_stage
X1    vdd  vss  p0  n0  p1  n1  na  ctl  band2  band1  band0  vdd   ring_stage
X2    vdd  vss  p1  n1  p2  n2  na  ctl  band2  band1  band0  vdd   ring_stage
X3    vdd  vss  p2  n2  p3  n3  na  ctl  band2  band1  band0  vdd   ring_stage

.ends ring
