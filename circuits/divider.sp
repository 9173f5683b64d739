* ---------------------------------------------------------------- divider.sp  divide by 16, 18 or 20 with retime
.subckt divider vdig vss ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 rate1 rate0 phase2 phase1 phase0 div cnt

* ---------------------------------------------------------------- prescaler
* The prescaler runs on ph2 because stage 2 carries only a dummy switch. On ph0 it
* lost whole edges at ss whenever the pulse landed near stage 0's transition.
xdiv2   vdig vss ph2 c1 div2
xload0  vdig vss ph0 div2_load
xload1  vdig vss ph1 div2_load
xload3  vdig vss ph3 div2_load
xload4  vdig vss ph4 div2_load
xload5  vdig vss ph5 div2_load
xload6  vdig vss ph6 div2_load
xload7  vdig vss ph7 div2_load

* rate decode (00 /16, 01 /18, 1x /20)
xprog1  p1 rate1 rate0 vdig vss sg13g2_nor2b_1

* ---------------------------------------------------------------- 2/3 chain
xcell1  vdig vss c1 p1    mod2 c2 mod1 div23
xcell2  vdig vss c2 rate1 mod3 c3 mod2 div23
xcell3  vdig vss c3 vss   vdig c4 mod3 div23

* ---------------------------------------------------------------- phase taps
* One inverter on every phase is the whole mux load, so all eight phases see the
* same gate whichever code is selected.
xtp0  tap0 ph0 vdig vdig sg13_lv_pmos w=1.6u l=0.13u ng=1 as=0.48p ad=0.48p ps=3.8u pd=3.8u   $ drives one mux input
xtn0  tap0 ph0 vss  vss  sg13_lv_nmos w=0.8u l=0.13u ng=1 as=0.24p ad=0.24p ps=2.2u pd=2.2u
xtp1  tap1 ph1 vdig vdig sg13_lv_pmos w=1.6u l=0.13u ng=1 as=0.48p ad=0.48p ps=3.8u pd=3.8u
xtn1  tap1 ph1 vss  vss  sg13_lv_nmos w=0.8u l=0.13u ng=1 as=0.24p ad=0.24p ps=2.2u pd=2.2u
xtp2  tap2 ph2 vdig vdig sg13_lv_pmos w=1.6u l=0.13u ng=1 as=0.48p ad=0.48p ps=3.8u pd=3.8u
xtn2  tap2 ph2 vss  vss  sg13_lv_nmos w=0.8u l=0.13u ng=1 as=0.24p ad=0.24p ps=2.2u pd=2.2u
xtp3  tap3 ph3 vdig vdig sg13_lv_pmos w=1.6u l=0.13u ng=1 as=0.48p ad=0.48p ps=3.8u pd=3.8u
xtn3  tap3 ph3 vss  vss  sg13_lv_nmos w=0.8u l=0.13u ng=1 as=0.24p ad=0.24p ps=2.2u pd=2.2u
xtp4  tap4 ph4 vdig vdig sg13_lv_pmos w=1.6u l=0.13u ng=1 as=0.48p ad=0.48p ps=3.8u pd=3.8u
xtn4  tap4 ph4 vss  vss  sg13_lv_nmos w=0.8u l=0.13u ng=1 as=0.24p ad=0.24p ps=2.2u pd=2.2u
xtp5  tap5 ph5 vdig vdig sg13_lv_pmos w=1.6u l=0.13u ng=1 as=0.48p ad=0.48p ps=3.8u pd=3.8u
xtn5  tap5 ph5 vss  vss  sg13_lv_nmos w=0.8u l=0.13u ng=1 as=0.24p ad=0.24p ps=2.2u pd=2.2u
xtp6  tap6 ph6 vdig vdig sg13_lv_pmos w=1.6u l=0.13u ng=1 as=0.48p ad=0.48p ps=3.8u pd=3.8u
xtn6  tap6 ph6 vss  vss  sg13_lv_nmos w=0.8u l=0.13u ng=1 as=0.24p ad=0.24p ps=2.2u pd=2.2u
xtp7  tap7 ph7 vdig vdig sg13_lv_pmos w=1.6u l=0.13u ng=1 as=0.48p ad=0.48p ps=3.8u pd=3.8u
xtn7  tap7 ph7 vss  vss  sg13_lv_nmos w=0.8u l=0.13u ng=1 as=0.24p ad=0.24p ps=2.2u pd=2.2u

* ---------------------------------------------------------------- select tree
* Each level is one inverting 2:1 mux of two gated inverters, so every phase edge passes
* through gates only. The transmission gates and restore inverters it replaced left their
* output at 0.84 V of 1.14 V at ss and -40 C, where both thresholds sit near mid-rail.
xinv2   phase2n phase2 vdig vss sg13g2_inv_1
xinv1   phase1n phase1 vdig vss sg13g2_inv_1
xinv0   phase0n phase0 vdig vss sg13g2_inv_1

* phase0
xm01    m01  tap0 tap1 phase0n phase0  vdig vss  divider_mux
xm23    m23  tap2 tap3 phase0n phase0  vdig vss  divider_mux
xm45    m45  tap4 tap5 phase0n phase0  vdig vss  divider_mux
xm67    m67  tap6 tap7 phase0n phase0  vdig vss  divider_mux

* phase1
* The upper two levels use the wide mux. At the first level's width the middle level
* narrowed a short phase pulse the most, and at 62 % phase duty, ss and -40 C clk then
* bottomed at 0.17 V, not 0.02 V.
xm03    m03  m01  m23  phase1n phase1  vdig vss  divider_mux_wide
xm47    m47  m45  m67  phase1n phase1  vdig vss  divider_mux_wide

* phase2
xm07    clka m03  m47  phase2n phase2  vdig vss  divider_mux_wide

* selected clock and its inverse
* The output mux and xclkp are wide to bring clk early at ss, where code 5's edge comes
* close to the change of held.
xclkbp  clkb clka vdig vdig sg13_lv_pmos w=1.6u l=0.13u ng=1 as=0.48p ad=0.48p ps=3.8u pd=3.8u   $ early flop and xclkp
xclkbn  clkb clka vss  vss  sg13_lv_nmos w=0.8u l=0.13u ng=1 as=0.24p ad=0.24p ps=2.6u pd=2.6u
xclkp   clk  clkb vdig vdig sg13_lv_pmos w=2.4u l=0.13u ng=1 as=0.72p ad=0.72p ps=5.4u pd=5.4u   $ both last flops
xclkn   clk  clkb vss  vss  sg13_lv_nmos w=1.2u l=0.13u ng=1 as=0.36p ad=0.36p ps=3.0u pd=3.0u

* ---------------------------------------------------------------- retime
* held changes a fixed time after a ph2 edge. The codes whose clock edge lands near
* that change take it through early, clocked half a period before the last flops.
* Codes 2 to 5 use held directly, codes 6, 7, 0 and 1 the copy through early. The
* choice is made after both last flops, because a select tree at their inputs slowed
* the data edge by some 70 ps at tt and ate the setup margin.
xheld   vdig vss c4    c1   held    div23_flop

* The load on held delays its change by some 35 ps at ss, so that code 5's clock edge
* no longer lands just before it. At 25 to 30 ps the last flop at ss took held partly in
* that edge, and code 5's div edge came 45 to 170 ps off its step.
xcheld  held  vss  cap_cmim w=1.83u l=1.83u                            $ 5 fF

xearly  vdig vss held  clkb early   div23_flop
xlast   vdig vss held  clk  direct  div23_flop
xlaste  vdig vss early clk  delayed div23_flop

xpick00 delayed pick0 phase1n phase1  vdig vss  divider_pass
xpick01 direct  pick0 phase1  phase1n vdig vss  divider_pass
xpick10 direct  pick1 phase1n phase1  vdig vss  divider_pass
xpick11 delayed pick1 phase1  phase1n vdig vss  divider_pass
xpick20 pick0   out   phase2n phase2  vdig vss  divider_pass
xpick21 pick1   out   phase2  phase2n vdig vss  divider_pass
xout    div out vdig vss sg13g2_buf_2

* ---------------------------------------------------------------- counting clock
* The logic's frequency counter takes the ring divided by 4, from c1.
xcount  vdig vss c1 cntq div2_count
xcntout cnt cntq vdig vss sg13g2_buf_2                  $ the wire to the logic's counter

* wire load, estimated
cwclk   clk   vss  4f
cwclkb  clkb  vss  4f
cwclka  clka  vss  2f
cwc1    c1    vss  4f
cwcntq  cntq  vss  1f
cwcnt   cnt   vss  10f                                 $ across to the logic
.ends

* ---------------------------------------------------------------- transmission gate
.subckt divider_pass a y on off vdig vss
xn  y  on   a  vss   sg13_lv_nmos w=0.8u l=0.13u ng=1 as=0.24p ad=0.24p ps=2.2u pd=2.2u   $ one gate pair between inverters
xp  y  off  a  vdig  sg13_lv_pmos w=1.6u l=0.13u ng=1 as=0.48p ad=0.48p ps=3.8u pd=3.8u
.ends

* ---------------------------------------------------------------- select tree mux
* y is the inverse of a while sa is high and of b while sb is high. The select devices
* sit next to y, so the idle input reaches y only through their overlap.
.subckt divider_mux y a b sa sb vdig vss
xpa   pa  a   vdig vdig  sg13_lv_pmos w=2.4u l=0.13u ng=1 as=0.72p ad=0.72p ps=5.4u pd=5.4u   $ stacked, twice the width of an inverter
xpsa  y   sb  pa   vdig  sg13_lv_pmos w=2.4u l=0.13u ng=1 as=0.72p ad=0.72p ps=5.4u pd=5.4u
xna   na  a   vss  vss   sg13_lv_nmos w=1.2u l=0.13u ng=1 as=0.36p ad=0.36p ps=3.0u pd=3.0u
xnsa  y   sa  na   vss   sg13_lv_nmos w=1.2u l=0.13u ng=1 as=0.36p ad=0.36p ps=3.0u pd=3.0u
xpb   pb  b   vdig vdig  sg13_lv_pmos w=2.4u l=0.13u ng=1 as=0.72p ad=0.72p ps=5.4u pd=5.4u
xpsb  y   sa  pb   vdig  sg13_lv_pmos w=2.4u l=0.13u ng=1 as=0.72p ad=0.72p ps=5.4u pd=5.4u
xnb   nb  b   vss  vss   sg13_lv_nmos w=1.2u l=0.13u ng=1 as=0.36p ad=0.36p ps=3.0u pd=3.0u
xnsb  y   sb  nb   vss   sg13_lv_nmos w=1.2u l=0.13u ng=1 as=0.36p ad=0.36p ps=3.0u pd=3.0u
.ends

* ---------------------------------------------------------------- select tree wide mux
.subckt divider_mux_wide y a b sa sb vdig vss
xpa   pa  a   vdig vdig  sg13_lv_pmos w=3.2u l=0.13u ng=1 as=0.96p ad=0.96p ps=7.0u pd=7.0u
xpsa  y   sb  pa   vdig  sg13_lv_pmos w=3.2u l=0.13u ng=1 as=0.96p ad=0.96p ps=7.0u pd=7.0u
xna   na  a   vss  vss   sg13_lv_nmos w=1.6u l=0.13u ng=1 as=0.48p ad=0.48p ps=3.8u pd=3.8u
xnsa  y   sa  na   vss   sg13_lv_nmos w=1.6u l=0.13u ng=1 as=0.48p ad=0.48p ps=3.8u pd=3.8u
xpb   pb  b   vdig vdig  sg13_lv_pmos w=3.2u l=0.13u ng=1 as=0.96p ad=0.96p ps=7.0u pd=7.0u
xpsb  y   sa  pb   vdig  sg13_lv_pmos w=3.2u l=0.13u ng=1 as=0.96p ad=0.96p ps=7.0u pd=7.0u
xnb   nb  b   vss  vss   sg13_lv_nmos w=1.6u l=0.13u ng=1 as=0.48p ad=0.48p ps=3.8u pd=3.8u
xnsb  y   sb  nb   vss   sg13_lv_nmos w=1.6u l=0.13u ng=1 as=0.48p ad=0.48p ps=3.8u pd=3.8u
.ends
