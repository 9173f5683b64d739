* ---------------------------------------------------------------- div23.sp  2/3 divider cells
* ---------------------------------------------------------------- TSPC back end
* Precharge and output stages of a rising-edge TSPC flop. The cells below
* put their next-state logic into the input stage that drives x.
.subckt tspc_back vdig vss x clk q
xp3  y    clk  vdig vdig sg13_lv_pmos w=0.6u  l=0.13u ng=1 as=0.18p  ad=0.18p  ps=1.8u pd=1.8u
xn2  y    x    n2   vss  sg13_lv_nmos w=0.8u  l=0.13u ng=1 as=0.24p  ad=0.24p  ps=2.2u pd=2.2u
xn3  n2   clk  vss  vss  sg13_lv_nmos w=0.8u  l=0.13u ng=1 as=0.24p  ad=0.24p  ps=2.2u pd=2.2u

xp4  q    y    vdig vdig sg13_lv_pmos w=1.0u  l=0.13u ng=1 as=0.3p   ad=0.3p   ps=2.6u pd=2.6u
xn4  q    clk  n3   vss  sg13_lv_nmos w=0.6u  l=0.13u ng=1 as=0.18p  ad=0.18p  ps=1.8u pd=1.8u
xn5  n3   y    vss  vss  sg13_lv_nmos w=0.6u  l=0.13u ng=1 as=0.18p  ad=0.18p  ps=1.8u pd=1.8u
.ends

* ---------------------------------------------------------------- first cell
* Swallows a clk cycle when rate is 01. Both flops hold inverted state
* (outb, modb), so rate1 enters the toggle logic and rate0 the modulus logic
* without a decoder.
.subckt div23_first vdig vss clk rate1 rate0 modin out

* toggle: outb = out + mod & !rate1
xtn1 xt   outb nt1  vss  sg13_lv_nmos w=0.6u  l=0.13u ng=1 as=0.18p  ad=0.18p  ps=1.8u pd=1.8u
xtn2 nt1  modb vss  vss  sg13_lv_nmos w=0.6u  l=0.13u ng=1 as=0.18p  ad=0.18p  ps=1.8u pd=1.8u
xtn3 nt1  rate1 vss vss  sg13_lv_nmos w=0.6u  l=0.13u ng=1 as=0.18p  ad=0.18p  ps=1.8u pd=1.8u
xtp1 nt2  outb vdig vdig sg13_lv_pmos w=1.0u  l=0.13u ng=1 as=0.3p   ad=0.3p   ps=2.6u pd=2.6u
xtp2 nt3  modb vdig vdig sg13_lv_pmos w=1.0u  l=0.13u ng=1 as=0.3p   ad=0.3p   ps=2.6u pd=2.6u
xtp3 nt2  rate1 nt3 vdig sg13_lv_pmos w=1.0u  l=0.13u ng=1 as=0.3p   ad=0.3p   ps=2.6u pd=2.6u
xtp4 xt   clk  nt2  vdig sg13_lv_pmos w=1.0u  l=0.13u ng=1 as=0.3p   ad=0.3p   ps=2.6u pd=2.6u
xtog vdig vss xt clk outb tspc_back

* modulus: modb = !(out & modin & rate0)
xmn1 xm   rate0 nm1 vss  sg13_lv_nmos w=0.8u  l=0.13u ng=1 as=0.24p  ad=0.24p  ps=2.2u pd=2.2u
xmn2 nm1  out  nm2  vss  sg13_lv_nmos w=0.8u  l=0.13u ng=1 as=0.24p  ad=0.24p  ps=2.2u pd=2.2u
xmn3 nm2  modin vss vss  sg13_lv_nmos w=0.8u  l=0.13u ng=1 as=0.24p  ad=0.24p  ps=2.2u pd=2.2u
xmp1 nm3  out  vdig vdig sg13_lv_pmos w=0.8u  l=0.13u ng=1 as=0.24p  ad=0.24p  ps=2.2u pd=2.2u
xmp2 nm3  modin vdig vdig sg13_lv_pmos w=0.8u  l=0.13u ng=1 as=0.24p  ad=0.24p  ps=2.2u pd=2.2u
xmp3 nm3  rate0 vdig vdig sg13_lv_pmos w=0.8u  l=0.13u ng=1 as=0.24p  ad=0.24p  ps=2.2u pd=2.2u
xmp4 xm   clk  nm3  vdig sg13_lv_pmos w=0.8u  l=0.13u ng=1 as=0.24p  ad=0.24p  ps=2.2u pd=2.2u
xmod vdig vss xm clk modb tspc_back

* output, clock of the next cell
xop  out  outb vdig vdig sg13_lv_pmos w=1.2u  l=0.13u ng=1 as=0.36p  ad=0.36p  ps=3.0u pd=3.0u
xon  out  outb vss  vss  sg13_lv_nmos w=0.6u  l=0.13u ng=1 as=0.18p  ad=0.18p  ps=1.8u pd=1.8u
.ends

* ---------------------------------------------------------------- middle cell
* Swallows a clk cycle when p is high. Takes the next cell's modulus output
* inverted (modinb) and gives its own modulus output true (mod).
.subckt div23 vdig vss clk p modinb outb mod

* toggle: out = !(out | mod & p)
xtn1 xt   out  vss  vss  sg13_lv_nmos w=0.4u  l=0.13u ng=1 as=0.12p  ad=0.12p  ps=1.4u pd=1.4u
xtn2 xt   mod  nt1  vss  sg13_lv_nmos w=0.6u  l=0.13u ng=1 as=0.18p  ad=0.18p  ps=1.8u pd=1.8u
xtn3 nt1  p    vss  vss  sg13_lv_nmos w=0.6u  l=0.13u ng=1 as=0.18p  ad=0.18p  ps=1.8u pd=1.8u
xtp1 nt2  out  vdig vdig sg13_lv_pmos w=1.2u  l=0.13u ng=1 as=0.36p  ad=0.36p  ps=3.0u pd=3.0u
xtp2 nt3  mod  nt2  vdig sg13_lv_pmos w=1.2u  l=0.13u ng=1 as=0.36p  ad=0.36p  ps=3.0u pd=3.0u
xtp3 nt3  p    nt2  vdig sg13_lv_pmos w=1.2u  l=0.13u ng=1 as=0.36p  ad=0.36p  ps=3.0u pd=3.0u
xtp4 xt   clk  nt3  vdig sg13_lv_pmos w=1.2u  l=0.13u ng=1 as=0.36p  ad=0.36p  ps=3.0u pd=3.0u
xtog vdig vss xt clk out tspc_back

* modulus: mod = !outb & !modinb
xmn1 xm   outb vss  vss  sg13_lv_nmos w=0.4u  l=0.13u ng=1 as=0.12p  ad=0.12p  ps=1.4u pd=1.4u
xmn2 xm   modinb vss vss sg13_lv_nmos w=0.4u  l=0.13u ng=1 as=0.12p  ad=0.12p  ps=1.4u pd=1.4u
xmp1 nm1  outb vdig vdig sg13_lv_pmos w=1.0u  l=0.13u ng=1 as=0.3p   ad=0.3p   ps=2.6u pd=2.6u
xmp2 nm2  modinb nm1 vdig sg13_lv_pmos w=1.0u l=0.13u ng=1 as=0.3p   ad=0.3p   ps=2.6u pd=2.6u
xmp3 xm   clk  nm2  vdig sg13_lv_pmos w=1.0u  l=0.13u ng=1 as=0.3p   ad=0.3p   ps=2.6u pd=2.6u
xmod vdig vss xm clk mod tspc_back

* inverted output, clock of the last cell
xop  outb out  vdig vdig sg13_lv_pmos w=0.8u  l=0.13u ng=1 as=0.24p  ad=0.24p  ps=2.2u pd=2.2u
xon  outb out  vss  vss  sg13_lv_nmos w=0.4u  l=0.13u ng=1 as=0.12p  ad=0.12p  ps=1.4u pd=1.4u
.ends
