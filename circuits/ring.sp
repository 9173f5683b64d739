* ----------------------------------------------------------------------- ring.sp  four-stage CML ring

.subckt ring vdd vss ctl band2 band1 band0 injg p0 p1 p2 p3 n0 n1 n2 n3 bias

* bias input and pmos reference
XQBI  bias  bias  vss  vss  npn13G2  Nx=2
XQMR  pref  bias  vss  vss  npn13G2  Nx=1
* The mirror gates hang on a 50 uA reference, so L stays short to let the ring bias
* settle within a few ns after enable.
XMP0  pref  pref  vdd  vdd  sg13_hv_pmos  w=12.5u l=0.5u  ng=5   as=3.75p  ad=3.75p  ps=28u   pd=28u    $ 50 uA
XMPT  na    pref  vdd  vdd  sg13_hv_pmos  w=75u   l=0.5u  ng=15  as=22.5p  ad=22.5p  ps=159u  pd=159u   $ 300 uA total
XMPO  ctl   pref  vdd  vdd  sg13_hv_pmos  w=17.5u l=0.5u  ng=7   as=5.25p  ad=5.25p  ps=39u   pd=39u    $ 70 uA offset

* control load and smoothing
* The 70 uA offset keeps a quarter of every tail in the delayed pair at zero DAC code, because the
* interpolation is flat and not monotonic below that. It also holds the node pole above 40 MHz.
XQCT  ctl   ctl   vss  vss  npn13G2  Nx=2
XCS   ctl   vss        cap_cmim      w=51.5u  l=51.5u                                                $ 4 pF

* direct tail reference, 300 uA minus the control current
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
