* ---------------------------------------------------------------- div2.sp  TSPC flops and divide-by-2
.subckt div2 vdig vss clk q

* input stage
xp1  n1   q    vdig vdig sg13_lv_pmos w=0.8u  l=0.13u ng=1 as=0.24p  ad=0.24p  ps=2.2u pd=2.2u
xp2  x    clk  n1   vdig sg13_lv_pmos w=0.8u  l=0.13u ng=1 as=0.24p  ad=0.24p  ps=2.2u pd=2.2u
xn1  x    q    vss  vss  sg13_lv_nmos w=0.4u  l=0.13u ng=1 as=0.12p  ad=0.12p  ps=1.4u pd=1.4u

* precharge stage
xp3  y    clk  vdig vdig sg13_lv_pmos w=0.6u  l=0.13u ng=1 as=0.18p  ad=0.18p  ps=1.8u pd=1.8u
xn2  y    x    n2   vss  sg13_lv_nmos w=0.8u  l=0.13u ng=1 as=0.24p  ad=0.24p  ps=2.2u pd=2.2u
xn3  n2   clk  vss  vss  sg13_lv_nmos w=0.8u  l=0.13u ng=1 as=0.24p  ad=0.24p  ps=2.2u pd=2.2u

* output stage, fed back to the input
xp4  q    y    vdig vdig sg13_lv_pmos w=1.2u  l=0.13u ng=1 as=0.36p  ad=0.36p  ps=3.0u pd=3.0u
xn4  q    clk  n3   vss  sg13_lv_nmos w=0.6u  l=0.13u ng=1 as=0.18p  ad=0.18p  ps=1.8u pd=1.8u
xn5  n3   y    vss  vss  sg13_lv_nmos w=0.6u  l=0.13u ng=1 as=0.18p  ad=0.18p  ps=1.8u pd=1.8u
.ends

* ---------------------------------------------------------------- rising-edge flop
* q is the inverse of d sampled on the rising edge of clk. q floats while
* clk is low, so it feeds flop inputs or an inverter, never a clock.
.subckt tspc vdig vss d clk q
xp1  n1   d    vdig vdig sg13_lv_pmos w=0.8u  l=0.13u ng=1 as=0.24p  ad=0.24p  ps=2.2u pd=2.2u
xp2  x    clk  n1   vdig sg13_lv_pmos w=0.8u  l=0.13u ng=1 as=0.24p  ad=0.24p  ps=2.2u pd=2.2u
xn1  x    d    vss  vss  sg13_lv_nmos w=0.4u  l=0.13u ng=1 as=0.12p  ad=0.12p  ps=1.4u pd=1.4u

xp3  y    clk  vdig vdig sg13_lv_pmos w=0.6u  l=0.13u ng=1 as=0.18p  ad=0.18p  ps=1.8u pd=1.8u
xn2  y    x    n2   vss  sg13_lv_nmos w=0.8u  l=0.13u ng=1 as=0.24p  ad=0.24p  ps=2.2u pd=2.2u
xn3  n2   clk  vss  vss  sg13_lv_nmos w=0.8u  l=0.13u ng=1 as=0.24p  ad=0.24p  ps=2.2u pd=2.2u

xp4  q    y    vdig vdig sg13_lv_pmos w=0.8u  l=0.13u ng=1 as=0.24p  ad=0.24p  ps=2.2u pd=2.2u
xn4  q    clk  n3   vss  sg13_lv_nmos w=0.6u  l=0.13u ng=1 as=0.18p  ad=0.18p  ps=1.8u pd=1.8u
xn5  n3   y    vss  vss  sg13_lv_nmos w=0.6u  l=0.13u ng=1 as=0.18p  ad=0.18p  ps=1.8u pd=1.8u
.ends

* ---------------------------------------------------------------- falling-edge flop
* Complement of tspc: q is the inverse of d sampled on the falling edge of clk.
.subckt tspc_fall vdig vss d clk q
xn1  n1   d    vss  vss  sg13_lv_nmos w=0.6u  l=0.13u ng=1 as=0.18p  ad=0.18p  ps=1.8u pd=1.8u
xn2  x    clk  n1   vss  sg13_lv_nmos w=0.6u  l=0.13u ng=1 as=0.18p  ad=0.18p  ps=1.8u pd=1.8u
xp1  x    d    vdig vdig sg13_lv_pmos w=0.6u  l=0.13u ng=1 as=0.18p  ad=0.18p  ps=1.8u pd=1.8u

xn3  y    clk  vss  vss  sg13_lv_nmos w=0.4u  l=0.13u ng=1 as=0.12p  ad=0.12p  ps=1.4u pd=1.4u
xp2  y    x    n2   vdig sg13_lv_pmos w=1.2u  l=0.13u ng=1 as=0.36p  ad=0.36p  ps=3.0u pd=3.0u
xp3  n2   clk  vdig vdig sg13_lv_pmos w=1.2u  l=0.13u ng=1 as=0.36p  ad=0.36p  ps=3.0u pd=3.0u

xn4  q    y    vss  vss  sg13_lv_nmos w=0.6u  l=0.13u ng=1 as=0.18p  ad=0.18p  ps=1.8u pd=1.8u
xp4  q    clk  n3   vdig sg13_lv_pmos w=1.0u  l=0.13u ng=1 as=0.3p   ad=0.3p   ps=2.6u pd=2.6u
xp5  n3   y    vdig vdig sg13_lv_pmos w=1.0u  l=0.13u ng=1 as=0.3p   ad=0.3p   ps=2.6u pd=2.6u
.ends
