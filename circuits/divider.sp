* ---------------------------------------------------------------- divider.sp  divide by 16, 18 or 20 with retime
.subckt divider vdig vss ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 rate1 rate0 phase2 phase1 phase0 div

* ---------------------------------------------------------------- prescaler
xdiv2   vdig vss ph0 c1 div2
xload1  vdig vss ph1 div2_load
xload2  vdig vss ph2 div2_load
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
xtp0  tap0 ph0 vdig vdig sg13_lv_pmos w=0.8u l=0.13u ng=1 as=0.24p ad=0.24p ps=2.2u pd=2.2u
xtn0  tap0 ph0 vss  vss  sg13_lv_nmos w=0.4u l=0.13u ng=1 as=0.12p ad=0.12p ps=1.4u pd=1.4u
xtp1  tap1 ph1 vdig vdig sg13_lv_pmos w=0.8u l=0.13u ng=1 as=0.24p ad=0.24p ps=2.2u pd=2.2u
xtn1  tap1 ph1 vss  vss  sg13_lv_nmos w=0.4u l=0.13u ng=1 as=0.12p ad=0.12p ps=1.4u pd=1.4u
xtp2  tap2 ph2 vdig vdig sg13_lv_pmos w=0.8u l=0.13u ng=1 as=0.24p ad=0.24p ps=2.2u pd=2.2u
xtn2  tap2 ph2 vss  vss  sg13_lv_nmos w=0.4u l=0.13u ng=1 as=0.12p ad=0.12p ps=1.4u pd=1.4u
xtp3  tap3 ph3 vdig vdig sg13_lv_pmos w=0.8u l=0.13u ng=1 as=0.24p ad=0.24p ps=2.2u pd=2.2u
xtn3  tap3 ph3 vss  vss  sg13_lv_nmos w=0.4u l=0.13u ng=1 as=0.12p ad=0.12p ps=1.4u pd=1.4u
xtp4  tap4 ph4 vdig vdig sg13_lv_pmos w=0.8u l=0.13u ng=1 as=0.24p ad=0.24p ps=2.2u pd=2.2u
xtn4  tap4 ph4 vss  vss  sg13_lv_nmos w=0.4u l=0.13u ng=1 as=0.12p ad=0.12p ps=1.4u pd=1.4u
xtp5  tap5 ph5 vdig vdig sg13_lv_pmos w=0.8u l=0.13u ng=1 as=0.24p ad=0.24p ps=2.2u pd=2.2u
xtn5  tap5 ph5 vss  vss  sg13_lv_nmos w=0.4u l=0.13u ng=1 as=0.12p ad=0.12p ps=1.4u pd=1.4u
xtp6  tap6 ph6 vdig vdig sg13_lv_pmos w=0.8u l=0.13u ng=1 as=0.24p ad=0.24p ps=2.2u pd=2.2u
xtn6  tap6 ph6 vss  vss  sg13_lv_nmos w=0.4u l=0.13u ng=1 as=0.12p ad=0.12p ps=1.4u pd=1.4u
xtp7  tap7 ph7 vdig vdig sg13_lv_pmos w=0.8u l=0.13u ng=1 as=0.24p ad=0.24p ps=2.2u pd=2.2u
xtn7  tap7 ph7 vss  vss  sg13_lv_nmos w=0.4u l=0.13u ng=1 as=0.12p ad=0.12p ps=1.4u pd=1.4u

* ---------------------------------------------------------------- phase select
xinv2   phase2n phase2 vdig vss sg13g2_inv_1
xinv1   phase1n phase1 vdig vss sg13g2_inv_1
xinv0   phase0n phase0 vdig vss sg13g2_inv_1
xdec0   sel0 phase2n phase1n phase0n vdig vss sg13g2_and3_1
xdec1   sel1 phase2n phase1n phase0  vdig vss sg13g2_and3_1
xdec2   sel2 phase2n phase1  phase0n vdig vss sg13g2_and3_1
xdec3   sel3 phase2n phase1  phase0  vdig vss sg13g2_and3_1
xdec4   sel4 phase2  phase1n phase0n vdig vss sg13g2_and3_1
xdec5   sel5 phase2  phase1n phase0  vdig vss sg13g2_and3_1
xdec6   sel6 phase2  phase1  phase0n vdig vss sg13g2_and3_1
xdec7   sel7 phase2  phase1  phase0  vdig vss sg13g2_and3_1

* mux tree
xgate0  g0 tap0 sel0 vdig vss sg13g2_nand2_1
xgate1  g1 sel1 tap1 vdig vss sg13g2_nand2_1
xgate2  g2 tap2 sel2 vdig vss sg13g2_nand2_1
xgate3  g3 sel3 tap3 vdig vss sg13g2_nand2_1
xgate4  g4 tap4 sel4 vdig vss sg13g2_nand2_1
xgate5  g5 sel5 tap5 vdig vss sg13g2_nand2_1
xgate6  g6 tap6 sel6 vdig vss sg13g2_nand2_1
xgate7  g7 sel7 tap7 vdig vss sg13g2_nand2_1
xpair0  u0 g0 g1 vdig vss sg13g2_nand2_1
xpair1  u1 g3 g2 vdig vss sg13g2_nand2_1
xpair2  u2 g4 g5 vdig vss sg13g2_nand2_1
xpair3  u3 g7 g6 vdig vss sg13g2_nand2_1
xquad0  v0 u0 u1 vdig vss sg13g2_nor2_1
xquad1  v1 u3 u2 vdig vss sg13g2_nor2_1
xoct    w  v0 v1 vdig vss sg13g2_nand2_1
xclk    clksel w vdig vss sg13g2_inv_1

* ---------------------------------------------------------------- fixed-phase replicas
* Copies of the mux path held on ph2, ph3 and ph7 clock the retime stages,
* so their edges track the selected clock over corners. Every other tap gets
* an idle gate so that all taps carry the same load.
xrep0   r0 tap0 vss  vdig vss sg13g2_nand2_1
xrep1   r1 vss  tap1 vdig vss sg13g2_nand2_1
xrep2   r2 tap2 vdig vdig vss sg13g2_nand2_1
xrep3   r3 vdig tap3 vdig vss sg13g2_nand2_1
xrep4   r4 tap4 vss  vdig vss sg13g2_nand2_1
xrep5   r5 vss  tap5 vdig vss sg13g2_nand2_1
xrep6   r6 tap6 vss  vdig vss sg13g2_nand2_1
xrep7   r7 vdig tap7 vdig vss sg13g2_nand2_1

xpa2    ua2 vdig r2 vdig vss sg13g2_nand2_1
xqa2    va2 vss ua2 vdig vss sg13g2_nor2_1
xoa2    wa2 va2 vdig vdig vss sg13g2_nand2_1
xca2    clk2 wa2 vdig vss sg13g2_inv_1

xpa3    ua3 r3 vdig vdig vss sg13g2_nand2_1
xqa3    va3 vss ua3 vdig vss sg13g2_nor2_1
xoa3    wa3 va3 vdig vdig vss sg13g2_nand2_1
xca3    clk3 wa3 vdig vss sg13g2_inv_1

xpa7    ua7 r7 vdig vdig vss sg13g2_nand2_1
xqa7    va7 ua7 vss vdig vss sg13g2_nor2_1
xoa7    wa7 vdig va7 vdig vss sg13g2_nand2_1
xca7    clk7 wa7 vdig vss sg13g2_inv_1

* ---------------------------------------------------------------- retime
* held follows the prescaler on c1. lead takes it on ph2 and mid on ph7,
* lag takes it on ph3, half a period before mid. Codes 2 to 5 sample mid and
* codes 6, 7, 0 and 1 sample lag, so the data is about half a period from
* the selected edge. The final clock passes three buffers that match the
* launch delay of mid and lag, which keeps that spacing over corners.
xheld   vdig vss c4   c1   held div23_flop
xlead   vdig vss held clk2 lead div23_flop
xmid    vdig vss lead clk7 mid  div23_flop
xlag    vdig vss held clk3 lag  div23_flop
xhalf   usemid phase2 phase1 vdig vss sg13g2_xor2_1
xpick   pick lag mid usemid vdig vss sg13g2_mux2_1

xdly1   clkd1 clksel vdig vss sg13g2_buf_1
xdly2   clkd2 clkd1  vdig vss sg13g2_buf_1
xdly3   clkf  clkd2  vdig vss sg13g2_buf_1
xfinal  vdig vss pick clkf out div23_flop
xout    div out vdig vss sg13g2_buf_2
.ends
