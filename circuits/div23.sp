* ---------------------------------------------------------------- div23.sp  2/3 divider cell
* ---------------------------------------------------------------- TSPC flip-flop
* No keeper on the output stage. A keeper added about 40 ps of clock to
* output at ss, which the retime hops can't afford.
.subckt div23_flop vdig vss d clk q
xp1  n1   d    vdig vdig sg13_lv_pmos w=0.8u  l=0.13u ng=1 as=0.24p  ad=0.24p  ps=2.2u pd=2.2u
xp2  x    clk  n1   vdig sg13_lv_pmos w=0.8u  l=0.13u ng=1 as=0.24p  ad=0.24p  ps=2.2u pd=2.2u
xn1  x    d    vss  vss  sg13_lv_nmos w=0.4u  l=0.13u ng=1 as=0.12p  ad=0.12p  ps=1.4u pd=1.4u

xp3  y    clk  vdig vdig sg13_lv_pmos w=0.6u  l=0.13u ng=1 as=0.18p  ad=0.18p  ps=1.8u pd=1.8u
xn2  y    x    n2   vss  sg13_lv_nmos w=1.0u  l=0.13u ng=1 as=0.3p   ad=0.3p   ps=2.6u pd=2.6u
xn3  n2   clk  vss  vss  sg13_lv_nmos w=1.0u  l=0.13u ng=1 as=0.3p   ad=0.3p   ps=2.6u pd=2.6u

xp4  qb   y    vdig vdig sg13_lv_pmos w=1.0u  l=0.13u ng=1 as=0.3p   ad=0.3p   ps=2.6u pd=2.6u
xn4  qb   clk  n3   vss  sg13_lv_nmos w=0.8u  l=0.13u ng=1 as=0.24p  ad=0.24p  ps=2.2u pd=2.2u
xn5  n3   y    vss  vss  sg13_lv_nmos w=0.8u  l=0.13u ng=1 as=0.24p  ad=0.24p  ps=2.2u pd=2.2u

* output
xp6  q    qb   vdig vdig sg13_lv_pmos w=0.8u  l=0.13u ng=1 as=0.24p  ad=0.24p  ps=2.2u pd=2.2u
xn6  q    qb   vss  vss  sg13_lv_nmos w=0.4u  l=0.13u ng=1 as=0.12p  ad=0.12p  ps=1.4u pd=1.4u
.ends

* ---------------------------------------------------------------- divider cell
* out divides clk by 2, or by 3 once in each out cycle where modin and p
* are both high. modout is high for one clk period in each such cycle.
.subckt div23 vdig vss clk p modin out modout
xtoggle  vdig vss tnext clk out    div23_flop
xmod     vdig vss mnext clk modout div23_flop

* next state
xswallow tnext modout p     out vdig vss sg13g2_a21oi_1
xenable  mnext out    modin     vdig vss sg13g2_and2_1
.ends
