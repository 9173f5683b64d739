* ---------------------------------------------------------------- div2.sp  TSPC divide-by-2
.subckt div2 vdig vss clk out

* input stage
xp1  n1   q    vdig vdig sg13_lv_pmos w=0.6u  l=0.13u ng=1 as=0.18p  ad=0.18p  ps=1.8u pd=1.8u
xp2  x    clk  n1   vdig sg13_lv_pmos w=0.6u  l=0.13u ng=1 as=0.18p  ad=0.18p  ps=1.8u pd=1.8u
xn1  x    q    vss  vss  sg13_lv_nmos w=0.3u  l=0.13u ng=1 as=0.09p  ad=0.09p  ps=1.2u pd=1.2u

* precharge stage
xp3  y    clk  vdig vdig sg13_lv_pmos w=0.6u  l=0.13u ng=1 as=0.18p  ad=0.18p  ps=1.8u pd=1.8u
xn2  y    x    n2   vss  sg13_lv_nmos w=0.6u  l=0.13u ng=1 as=0.18p  ad=0.18p  ps=1.8u pd=1.8u
xn3  n2   clk  vss  vss  sg13_lv_nmos w=0.6u  l=0.13u ng=1 as=0.18p  ad=0.18p  ps=1.8u pd=1.8u

* output stage, fed back to the input
xp4  q    y    vdig vdig sg13_lv_pmos w=0.6u  l=0.13u ng=1 as=0.18p  ad=0.18p  ps=1.8u pd=1.8u
xn4  q    clk  n3   vss  sg13_lv_nmos w=0.6u  l=0.13u ng=1 as=0.18p  ad=0.18p  ps=1.8u pd=1.8u
xn5  n3   y    vss  vss  sg13_lv_nmos w=0.6u  l=0.13u ng=1 as=0.18p  ad=0.18p  ps=1.8u pd=1.8u

* output driver
xp6  out  q    vdig vdig sg13_lv_pmos w=1.2u  l=0.13u ng=1 as=0.36p  ad=0.36p  ps=3.0u pd=3.0u
xn6  out  q    vss  vss  sg13_lv_nmos w=0.6u  l=0.13u ng=1 as=0.18p  ad=0.18p  ps=1.8u pd=1.8u
.ends

* ---------------------------------------------------------------- clock load replica
* The four clocked gates of div2 folded into one device of each type, channels held at
* the rail that the real ones see most of the cycle. Placed on every phase but ph2.
.subckt div2_load vdig vss clk
xp   vdig clk  vdig vdig sg13_lv_pmos w=1.2u  l=0.13u ng=1 as=0.36p  ad=0.36p  ps=3.0u pd=3.0u   $ xp2 and xp3
xn   vss  clk  vss  vss  sg13_lv_nmos w=1.2u  l=0.13u ng=1 as=0.36p  ad=0.36p  ps=3.0u pd=3.0u   $ xn3 and xn4
.ends

* ---------------------------------------------------------------- counting divide-by-2
* div2 near half width, on c1. It toggles at half the prescaler's rate, and every
* gate on c1 delays the 2/3 chain and the retime flop that c1 also clocks.
.subckt div2_count vdig vss clk out
xp1  n1   q    vdig vdig sg13_lv_pmos w=0.4u  l=0.13u ng=1 as=0.12p  ad=0.12p  ps=1.4u pd=1.4u   $ stacked, so wider than xn1
xp2  x    clk  n1   vdig sg13_lv_pmos w=0.4u  l=0.13u ng=1 as=0.12p  ad=0.12p  ps=1.4u pd=1.4u
xn1  x    q    vss  vss  sg13_lv_nmos w=0.3u  l=0.13u ng=1 as=0.09p  ad=0.09p  ps=1.2u pd=1.2u   $ least width

xp3  y    clk  vdig vdig sg13_lv_pmos w=0.3u  l=0.13u ng=1 as=0.09p  ad=0.09p  ps=1.2u pd=1.2u
xn2  y    x    n2   vss  sg13_lv_nmos w=0.3u  l=0.13u ng=1 as=0.09p  ad=0.09p  ps=1.2u pd=1.2u
xn3  n2   clk  vss  vss  sg13_lv_nmos w=0.3u  l=0.13u ng=1 as=0.09p  ad=0.09p  ps=1.2u pd=1.2u

xp4  q    y    vdig vdig sg13_lv_pmos w=0.3u  l=0.13u ng=1 as=0.09p  ad=0.09p  ps=1.2u pd=1.2u
xn4  q    clk  n3   vss  sg13_lv_nmos w=0.3u  l=0.13u ng=1 as=0.09p  ad=0.09p  ps=1.2u pd=1.2u
xn5  n3   y    vss  vss  sg13_lv_nmos w=0.3u  l=0.13u ng=1 as=0.09p  ad=0.09p  ps=1.2u pd=1.2u

* output, into the buffer of cnt a few um away
xp6  out  q    vdig vdig sg13_lv_pmos w=0.6u  l=0.13u ng=1 as=0.18p  ad=0.18p  ps=1.8u pd=1.8u
xn6  out  q    vss  vss  sg13_lv_nmos w=0.3u  l=0.13u ng=1 as=0.09p  ad=0.09p  ps=1.2u pd=1.2u

* wire load, estimated
cwx  x    vss  0.3f
cwy  y    vss  0.3f
cwq  q    vss  0.5f
.ends
