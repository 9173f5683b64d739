* ---------------------------------------------------------- ring_stage.sp  interpolating CML delay stage

.subckt ring_stage vdd vss inp inn outp outn biasa biasb band2 band1 band0 swg

* loads
XRLp  vdd   outp  vss  rppd          w=2u     l=2.6u                    $ 355 ohm
XRLn  vdd   outn  vss  rppd          w=2u     l=2.6u

* direct pair
XQA1  outn  inp   ta   vss  npn13G2  Nx=1
XQA2  outp  inn   ta   vss  npn13G2  Nx=1

* delayed pair, Cx behind Rb
XRBp  inp   xp    vss  rppd          w=2u     l=1.04u                   $ 170 ohm
XRBn  inn   xn    vss  rppd          w=2u     l=1.04u
XCXp  xp    vss        cap_cmim      w=5.85u  l=5.85u                   $ Cx 52 fF
XCXn  xn    vss        cap_cmim      w=5.85u  l=5.85u
XQB1  outn  xp    tb   vss  npn13G2  Nx=1
XQB2  outp  xn    tb   vss  npn13G2  Nx=1

* tails, sum held by the ring bias
XQTA  ta    biasa vss  vss  npn13G2  Nx=8
XQTB  tb    biasb vss  vss  npn13G2  Nx=8

* fixed load C0
* The 96 um switch and its dummies add about 30 fF to every output, so C0 gives up that much
* and more to keep band 0 fast.
XC0p  outp  vss        cap_cmim      w=3.6u   l=3.6u                    $ 20 fF
XC0n  outn  vss        cap_cmim      w=3.6u   l=3.6u

* band bank, Cu 2Cu 4Cu less 4, 3 and 2.5 %
* The bank steps are trimmed so that every step, n to n+1 and the carries alike, stays
* about a third of a band below the band's width at ss, where the DAC range is narrowest.
XK0p  outp  k0p        cap_cmim      w=3.95u  l=3.95u                   $ Cu 23.4 fF
XK1p  outp  k1p        cap_cmim      w=3.95u  l=7.98u
XK2p  outp  k2p        cap_cmim      w=7.96u  l=7.96u
XK0n  outn  k0n        cap_cmim      w=3.95u  l=3.95u
XK1n  outn  k1n        cap_cmim      w=3.95u  l=7.98u
XK2n  outn  k2n        cap_cmim      w=7.96u  l=7.96u

XS0p  k0p   band0 vss  vss  sg13_lv_nmos  w=4u   l=0.13u  ng=1  as=1.2p  ad=1.2p  ps=8.6u   pd=8.6u
XS1p  k1p   band1 vss  vss  sg13_lv_nmos  w=8u   l=0.13u  ng=2  as=2.4p  ad=2.4p  ps=17.2u  pd=17.2u
XS2p  k2p   band2 vss  vss  sg13_lv_nmos  w=16u  l=0.13u  ng=4  as=4.8p  ad=4.8p  ps=34.4u  pd=34.4u
XS0n  k0n   band0 vss  vss  sg13_lv_nmos  w=4u   l=0.13u  ng=1  as=1.2p  ad=1.2p  ps=8.6u   pd=8.6u
XS1n  k1n   band1 vss  vss  sg13_lv_nmos  w=8u   l=0.13u  ng=2  as=2.4p  ad=2.4p  ps=17.2u  pd=17.2u
XS2n  k2n   band2 vss  vss  sg13_lv_nmos  w=16u  l=0.13u  ng=4  as=4.8p  ad=4.8p  ps=34.4u  pd=34.4u

* The bank plates sit near 1.6 V. An open switch leaves its drain coupled to the output, so every
* drain is bled to vss to keep it near 0 V while the supplies ramp.
XB0p  k0p   vss   vss  rppd          w=0.5u   l=40u                     $ 20 kohm
XB1p  k1p   vss   vss  rppd          w=0.5u   l=40u
XB2p  k2p   vss   vss  rppd          w=0.5u   l=40u
XB0n  k0n   vss   vss  rppd          w=0.5u   l=40u
XB1n  k1n   vss   vss  rppd          w=0.5u   l=40u
XB2n  k2n   vss   vss  rppd          w=0.5u   l=40u

* injection switch or its dummy
XSW   outp  swg   outn vdd  sg13_hv_pmos  w=96u  l=0.4u   ng=12 as=28.8p ad=28.8p ps=192.6u pd=192.6u   $ about 175 ohm at ss, 128 um added no lock range

* wire load, estimated
Cwp   outp  vss   8f
Cwn   outn  vss   8f

.ends ring_stage
