* ---------------------------------------------------------------- divider.sp  divide by 16, 18 or 20 with retime
.subckt divider vdig vss ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 rate1 rate0 phase2 phase1 phase0 div

* ---------------------------------------------------------------- prescaler
xpre    vdig vss ph0 c1 div2

* clock load replicas
* One PMOS and one NMOS with the summed widths of the div2 clock devices.
xdp1  vdig ph1 vdig vdig sg13_lv_pmos w=1.4u l=0.13u ng=1 as=0.42p ad=0.42p ps=3.4u pd=3.4u
xdn1  vss  ph1 vss  vss  sg13_lv_nmos w=1.4u l=0.13u ng=1 as=0.42p ad=0.42p ps=3.4u pd=3.4u
xdp2  vdig ph2 vdig vdig sg13_lv_pmos w=1.4u l=0.13u ng=1 as=0.42p ad=0.42p ps=3.4u pd=3.4u
xdn2  vss  ph2 vss  vss  sg13_lv_nmos w=1.4u l=0.13u ng=1 as=0.42p ad=0.42p ps=3.4u pd=3.4u
xdp3  vdig ph3 vdig vdig sg13_lv_pmos w=1.4u l=0.13u ng=1 as=0.42p ad=0.42p ps=3.4u pd=3.4u
xdn3  vss  ph3 vss  vss  sg13_lv_nmos w=1.4u l=0.13u ng=1 as=0.42p ad=0.42p ps=3.4u pd=3.4u
xdp4  vdig ph4 vdig vdig sg13_lv_pmos w=1.4u l=0.13u ng=1 as=0.42p ad=0.42p ps=3.4u pd=3.4u
xdn4  vss  ph4 vss  vss  sg13_lv_nmos w=1.4u l=0.13u ng=1 as=0.42p ad=0.42p ps=3.4u pd=3.4u
xdp5  vdig ph5 vdig vdig sg13_lv_pmos w=1.4u l=0.13u ng=1 as=0.42p ad=0.42p ps=3.4u pd=3.4u
xdn5  vss  ph5 vss  vss  sg13_lv_nmos w=1.4u l=0.13u ng=1 as=0.42p ad=0.42p ps=3.4u pd=3.4u
xdp6  vdig ph6 vdig vdig sg13_lv_pmos w=1.4u l=0.13u ng=1 as=0.42p ad=0.42p ps=3.4u pd=3.4u
xdn6  vss  ph6 vss  vss  sg13_lv_nmos w=1.4u l=0.13u ng=1 as=0.42p ad=0.42p ps=3.4u pd=3.4u
xdp7  vdig ph7 vdig vdig sg13_lv_pmos w=1.4u l=0.13u ng=1 as=0.42p ad=0.42p ps=3.4u pd=3.4u
xdn7  vss  ph7 vss  vss  sg13_lv_nmos w=1.4u l=0.13u ng=1 as=0.42p ad=0.42p ps=3.4u pd=3.4u

* ---------------------------------------------------------------- 2/3 chain
* The last cell has its program input tied low, which leaves a toggle whose
* output c4 is also its inverted modulus output.
xcell1  vdig vss c1 rate1 rate0 mod2 c2 div23_first
xcell2  vdig vss c2 rate1 c4 c3 mod2 div23
xcell3  vdig vss c3 c4 div2

* ---------------------------------------------------------------- phase taps
xtp0  tap0 ph0 vdig vdig sg13_lv_pmos w=0.8u l=0.13u ng=1 as=0.24p ad=0.24p ps=2.2u pd=2.2u
xtn0  tap0 ph0 vss  vss  sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.18p ad=0.18p ps=1.8u pd=1.8u
xtp1  tap1 ph1 vdig vdig sg13_lv_pmos w=0.8u l=0.13u ng=1 as=0.24p ad=0.24p ps=2.2u pd=2.2u
xtn1  tap1 ph1 vss  vss  sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.18p ad=0.18p ps=1.8u pd=1.8u
xtp2  tap2 ph2 vdig vdig sg13_lv_pmos w=0.8u l=0.13u ng=1 as=0.24p ad=0.24p ps=2.2u pd=2.2u
xtn2  tap2 ph2 vss  vss  sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.18p ad=0.18p ps=1.8u pd=1.8u
xtp3  tap3 ph3 vdig vdig sg13_lv_pmos w=0.8u l=0.13u ng=1 as=0.24p ad=0.24p ps=2.2u pd=2.2u
xtn3  tap3 ph3 vss  vss  sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.18p ad=0.18p ps=1.8u pd=1.8u
xtp4  tap4 ph4 vdig vdig sg13_lv_pmos w=0.8u l=0.13u ng=1 as=0.24p ad=0.24p ps=2.2u pd=2.2u
xtn4  tap4 ph4 vss  vss  sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.18p ad=0.18p ps=1.8u pd=1.8u
xtp5  tap5 ph5 vdig vdig sg13_lv_pmos w=0.8u l=0.13u ng=1 as=0.24p ad=0.24p ps=2.2u pd=2.2u
xtn5  tap5 ph5 vss  vss  sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.18p ad=0.18p ps=1.8u pd=1.8u
xtp6  tap6 ph6 vdig vdig sg13_lv_pmos w=0.8u l=0.13u ng=1 as=0.24p ad=0.24p ps=2.2u pd=2.2u
xtn6  tap6 ph6 vss  vss  sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.18p ad=0.18p ps=1.8u pd=1.8u
xtp7  tap7 ph7 vdig vdig sg13_lv_pmos w=0.8u l=0.13u ng=1 as=0.24p ad=0.24p ps=2.2u pd=2.2u
xtn7  tap7 ph7 vss  vss  sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.18p ad=0.18p ps=1.8u pd=1.8u

* ---------------------------------------------------------------- phase select
xsp2  phase2b phase2 vdig vdig sg13_lv_pmos w=0.4u l=0.13u ng=1 as=0.12p ad=0.12p ps=1.4u pd=1.4u
xsn2  phase2b phase2 vss  vss  sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u
xsp1  phase1b phase1 vdig vdig sg13_lv_pmos w=0.4u l=0.13u ng=1 as=0.12p ad=0.12p ps=1.4u pd=1.4u
xsn1  phase1b phase1 vss  vss  sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u
xsp0  phase0b phase0 vdig vdig sg13_lv_pmos w=0.4u l=0.13u ng=1 as=0.12p ad=0.12p ps=1.4u pd=1.4u
xsn0  phase0b phase0 vss  vss  sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u

* NMOS pass tree, every path passes three gates
* The timing edge is the falling edge of the tap, which NMOS passes at full
* strength. xrest restores the high level that the NMOS gates leave at about
* vdig - Vt, so the buffer draws no static current.
xa0   a0   phase0b tap0 vss sg13_lv_nmos w=0.8u l=0.13u ng=1 as=0.24p ad=0.24p ps=2.2u pd=2.2u
xa1   a0   phase0  tap1 vss sg13_lv_nmos w=0.8u l=0.13u ng=1 as=0.24p ad=0.24p ps=2.2u pd=2.2u
xa2   a1   phase0b tap2 vss sg13_lv_nmos w=0.8u l=0.13u ng=1 as=0.24p ad=0.24p ps=2.2u pd=2.2u
xa3   a1   phase0  tap3 vss sg13_lv_nmos w=0.8u l=0.13u ng=1 as=0.24p ad=0.24p ps=2.2u pd=2.2u
xa4   a2   phase0b tap4 vss sg13_lv_nmos w=0.8u l=0.13u ng=1 as=0.24p ad=0.24p ps=2.2u pd=2.2u
xa5   a2   phase0  tap5 vss sg13_lv_nmos w=0.8u l=0.13u ng=1 as=0.24p ad=0.24p ps=2.2u pd=2.2u
xa6   a3   phase0b tap6 vss sg13_lv_nmos w=0.8u l=0.13u ng=1 as=0.24p ad=0.24p ps=2.2u pd=2.2u
xa7   a3   phase0  tap7 vss sg13_lv_nmos w=0.8u l=0.13u ng=1 as=0.24p ad=0.24p ps=2.2u pd=2.2u
xb0   b0   phase1b a0   vss sg13_lv_nmos w=0.8u l=0.13u ng=1 as=0.24p ad=0.24p ps=2.2u pd=2.2u
xb1   b0   phase1  a1   vss sg13_lv_nmos w=0.8u l=0.13u ng=1 as=0.24p ad=0.24p ps=2.2u pd=2.2u
xb2   b1   phase1b a2   vss sg13_lv_nmos w=0.8u l=0.13u ng=1 as=0.24p ad=0.24p ps=2.2u pd=2.2u
xb3   b1   phase1  a3   vss sg13_lv_nmos w=0.8u l=0.13u ng=1 as=0.24p ad=0.24p ps=2.2u pd=2.2u
xc0   clkb phase2b b0   vss sg13_lv_nmos w=0.8u l=0.13u ng=1 as=0.24p ad=0.24p ps=2.2u pd=2.2u
xc1   clkb phase2  b1   vss sg13_lv_nmos w=0.8u l=0.13u ng=1 as=0.24p ad=0.24p ps=2.2u pd=2.2u

* clock buffer and level restorer
xkp   clk  clkb vdig vdig sg13_lv_pmos w=0.4u l=0.13u ng=1 as=0.12p ad=0.12p ps=1.4u pd=1.4u
xkn   clk  clkb vss  vss  sg13_lv_nmos w=1.6u l=0.13u ng=1 as=0.48p ad=0.48p ps=3.8u pd=3.8u
xrest clkb clk  vdig vdig sg13_lv_pmos w=0.3u l=0.6u  ng=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u

* ---------------------------------------------------------------- retime
* held takes c4 on c1, a fixed delay after ph0. Codes 4 to 7 retime held
* directly. For codes 0 to 3 held changes near the selected edge, so late
* takes it on the opposite clock edge first. late samples the inverted
* copy, which keeps the same output polarity for all codes.
xheld   vdig vss c4 c1 held tspc
xhp   heldb held vdig vdig sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.18p ad=0.18p ps=1.8u pd=1.8u
xhn   heldb held vss  vss  sg13_lv_nmos w=0.4u l=0.13u ng=1 as=0.12p ad=0.12p ps=1.4u pd=1.4u
xlate   vdig vss heldb clk late tspc_fall
xpick0  late sel phase2b phase2 vdig vss pass
xpick1  held sel phase2  phase2b vdig vss pass

xfinal  vdig vss sel clk out tspc
xop   div out vdig vdig sg13_lv_pmos w=1.6u l=0.13u ng=1 as=0.48p ad=0.48p ps=3.8u pd=3.8u
xon   div out vss  vss  sg13_lv_nmos w=0.8u l=0.13u ng=1 as=0.24p ad=0.24p ps=2.2u pd=2.2u
.ends

* ---------------------------------------------------------------- transmission gate
* Conducts between a and b while en is high (enb low).
.subckt pass a b en enb vdig vss
xn    a en  b vss  sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.18p ad=0.18p ps=1.8u pd=1.8u
xp    a enb b vdig sg13_lv_pmos w=0.8u l=0.13u ng=1 as=0.24p ad=0.24p ps=2.2u pd=2.2u
.ends
