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
xtp0  tap0 ph0 vdig vdig sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.36p ad=0.36p ps=3.0u pd=3.0u   $ drives one gate pair of the tree
xtn0  tap0 ph0 vss  vss  sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.18p ad=0.18p ps=1.8u pd=1.8u
xtp1  tap1 ph1 vdig vdig sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.36p ad=0.36p ps=3.0u pd=3.0u
xtn1  tap1 ph1 vss  vss  sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.18p ad=0.18p ps=1.8u pd=1.8u
xtp2  tap2 ph2 vdig vdig sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.36p ad=0.36p ps=3.0u pd=3.0u
xtn2  tap2 ph2 vss  vss  sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.18p ad=0.18p ps=1.8u pd=1.8u
xtp3  tap3 ph3 vdig vdig sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.36p ad=0.36p ps=3.0u pd=3.0u
xtn3  tap3 ph3 vss  vss  sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.18p ad=0.18p ps=1.8u pd=1.8u
xtp4  tap4 ph4 vdig vdig sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.36p ad=0.36p ps=3.0u pd=3.0u
xtn4  tap4 ph4 vss  vss  sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.18p ad=0.18p ps=1.8u pd=1.8u
xtp5  tap5 ph5 vdig vdig sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.36p ad=0.36p ps=3.0u pd=3.0u
xtn5  tap5 ph5 vss  vss  sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.18p ad=0.18p ps=1.8u pd=1.8u
xtp6  tap6 ph6 vdig vdig sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.36p ad=0.36p ps=3.0u pd=3.0u
xtn6  tap6 ph6 vss  vss  sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.18p ad=0.18p ps=1.8u pd=1.8u
xtp7  tap7 ph7 vdig vdig sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.36p ad=0.36p ps=3.0u pd=3.0u
xtn7  tap7 ph7 vss  vss  sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.18p ad=0.18p ps=1.8u pd=1.8u

* ---------------------------------------------------------------- select tree
xinv2   phase2n phase2 vdig vss sg13g2_inv_1
xinv1   phase1n phase1 vdig vss sg13g2_inv_1
xinv0   phase0n phase0 vdig vss sg13g2_inv_1

* phase0
xs01    tap0 m01  phase0n phase0  vdig vss  divider_pass
xs10    tap1 m01  phase0  phase0n vdig vss  divider_pass
xs23    tap2 m23  phase0n phase0  vdig vss  divider_pass
xs32    tap3 m23  phase0  phase0n vdig vss  divider_pass
xs45    tap4 m45  phase0n phase0  vdig vss  divider_pass
xs54    tap5 m45  phase0  phase0n vdig vss  divider_pass
xs67    tap6 m67  phase0n phase0  vdig vss  divider_pass
xs76    tap7 m67  phase0  phase0n vdig vss  divider_pass

* Each level is restored by an inverter. Three gates in series without them left msel
* short of both rails at 2.5 GHz.
xr01    r01  m01  vdig vss  divider_restore
xr23    r23  m23  vdig vss  divider_restore
xr45    r45  m45  vdig vss  divider_restore
xr67    r67  m67  vdig vss  divider_restore

* phase1
xs03    r01  m03  phase1n phase1  vdig vss  divider_pass
xs30    r23  m03  phase1  phase1n vdig vss  divider_pass
xs47    r45  m47  phase1n phase1  vdig vss  divider_pass
xs74    r67  m47  phase1  phase1n vdig vss  divider_pass
xr03    r03  m03  vdig vss  divider_restore
xr47    r47  m47  vdig vss  divider_restore

* phase2
xs07    r03  msel phase2n phase2  vdig vss  divider_pass
xs70    r47  msel phase2  phase2n vdig vss  divider_pass

* selected clock and its inverse
xselp   clka msel vdig vdig sg13_lv_pmos w=0.8u l=0.13u ng=1 as=0.24p ad=0.24p ps=2.2u pd=2.2u
xseln   clka msel vss  vss  sg13_lv_nmos w=0.4u l=0.13u ng=1 as=0.12p ad=0.12p ps=1.4u pd=1.4u
xclkbp  clkb clka vdig vdig sg13_lv_pmos w=1.6u l=0.13u ng=1 as=0.48p ad=0.48p ps=3.8u pd=3.8u   $ early flop and xclkp
xclkbn  clkb clka vss  vss  sg13_lv_nmos w=0.8u l=0.13u ng=1 as=0.24p ad=0.24p ps=2.6u pd=2.6u
xclkp   clk  clkb vdig vdig sg13_lv_pmos w=1.6u l=0.13u ng=1 as=0.48p ad=0.48p ps=3.8u pd=3.8u   $ both last flops
xclkn   clk  clkb vss  vss  sg13_lv_nmos w=0.8u l=0.13u ng=1 as=0.24p ad=0.24p ps=2.6u pd=2.6u

* ---------------------------------------------------------------- retime
* held changes a fixed time after a ph2 edge. The codes whose clock edge lands near
* that change take it through early, clocked half a period before the last flops.
* Codes 2 to 5 use held directly, codes 6, 7, 0 and 1 the copy through early. The
* choice is made after both last flops, because a select tree at their inputs slowed
* the data edge by some 70 ps at tt and ate the setup margin.
xheld   vdig vss c4    c1   held    div23_flop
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
cwmsel  msel  vss  2f
cwc1    c1    vss  4f
cwcntq  cntq  vss  1f
cwcnt   cnt   vss  10f                                 $ across to the logic
.ends

* ---------------------------------------------------------------- transmission gate
.subckt divider_pass a y on off vdig vss
xn  y  on   a  vss   sg13_lv_nmos w=0.8u l=0.13u ng=1 as=0.24p ad=0.24p ps=2.2u pd=2.2u   $ one gate pair between inverters
xp  y  off  a  vdig  sg13_lv_pmos w=1.6u l=0.13u ng=1 as=0.48p ad=0.48p ps=3.8u pd=3.8u
.ends

* ---------------------------------------------------------------- select tree inverter
.subckt divider_restore y a vdig vss
xp  y  a  vdig vdig  sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.36p ad=0.36p ps=3.0u pd=3.0u   $ two gates and a wire
xn  y  a  vss  vss   sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.18p ad=0.18p ps=1.8u pd=1.8u
.ends
