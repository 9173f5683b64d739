* ---------------------------------------------------------------- loop_behavioural.sp  behavioural peglock loop
* Design aid only, never part of a sign-off bench. Run from the project root
* after make logic.

.param fref   = 125e6
.param ndiv   = 20
.param f0     = 2.65e9       $ ring at zero control current
.param ki     = 1.5e12       $ Hz/A, falls with control current
.param rctl   = 3k
.param cctl   = 1.3p         $ control pole 41 MHz
.param icp    = 300u
.param lsb    = 1.5625u
.param tinj   = 100p         $ switch closed
.param talign = 0            $ pulse delay after ref
.param phase0 = 200p         $ starting reference error

* ---------------------------------------------------------------- reference and pulse
vref   ref   0  pulse(0 1.2 {phase0+4n} 50p 50p {0.5/fref-50p} {1/fref})
vinj   injp  0  pulse(0 1 {phase0+4n+talign} 20p 20p {tinj-20p} {1/fref})
vrst   rstn  0  pwl(0 0 1n 0 1.05n 1.2)

* ---------------------------------------------------------------- ring: quadrature state with amplitude control
cx  x  0  1p
cy  y  0  1p
bx  0  x  i = 1p*( -2*pi*v(freq)*v(y) + 2e9*(1 - v(x)*v(x) - v(y)*v(y))*v(x) - 1e11*v(injp)*v(inj_en)*v(x)/1.2 )
by  0  y  i = 1p*(  2*pi*v(freq)*v(x) + 2e9*(1 - v(x)*v(x) - v(y)*v(y))*v(y) )
bf  freq 0  v = f0 - ki*v(ctl)/rctl
.ic v(x)=0 v(y)=-1

* ---------------------------------------------------------------- control node, pump and integral current
rctl  ctl  0  {rctl}
cctl  ctl  0  {cctl}
bcp   0  ctl  i = icp*(v(dna) - v(upa))*v(pump_en)/1.2
bdac  0  ctl  i = lsb*(64*v(code6) + 32*v(code5) + 16*v(code4) + 8*v(code3) + 4*v(code2) + 2*v(code1) + v(code0))/1.2

* ---------------------------------------------------------------- divider and pfd
bph   ph0  0  v = 0.6*(1 + tanh(v(x)/0.05))
aadc  [ph0 ref rstn] [ringd refd rstd] adc1
adiv  ringd divd fdiv
.model fdiv d_fdiv(div_factor={ndiv} rise_delay=1p fall_delay=1p)
aup   one refd null rst  upd  upbar  dff1
adn   one divd null rst  dnd  dnbar  dff1
arst  [upd dnd] rst0 and1
adly  rst0 rst dly1
.model dly1 d_buffer(rise_delay=60p fall_delay=60p)
.model and1 d_and(rise_delay=5p fall_delay=5p)
aear1 divd refd null null early1 early1b dff1
aear2 early1 refd null null earlyd early2b dff1
.model dff1 d_dff(clk_delay=10p set_delay=10p reset_delay=10p rise_delay=5p fall_delay=5p)
aone  one  pullup1
azero zero pulldown1
.model pullup1 d_pullup
.model pulldown1 d_pulldown
.model adc1 adc_bridge(in_low=0.6 in_high=0.6 rise_delay=1p fall_delay=1p)
ada   [divd upd dnd] [div upa dna] dac1
.model dac1 dac_bridge(out_low=0 out_high=1 t_rise=20p t_fall=20p)

* ---------------------------------------------------------------- logic through d_cosim
* in_word: band 011, code 64, align 0, rate 10, gain 10, width 01,
* integral shift 3, tracking drop 2, early, rst_n, ref
alogic [zero one one
+       one zero zero zero zero zero zero
+       zero zero zero zero zero zero zero
+       one zero  one zero  zero one
+       zero one one  zero one zero
+       earlyd rstd refd]
+      [band2 band1 band0 c6 c5 c4 c3 c2 c1 c0 pe g1 g0 ie w1 w0
+       a6 a5 a4 a3 a2 a1 a0 r1 r0 s2 s1 s0] logic
.model logic d_cosim simulation="./build/logic/peglock_cosim.so" delay=10p
aout  [c6 c5 c4 c3 c2 c1 c0 pe ie] [code6 code5 code4 code3 code2 code1 code0 pump_en inj_en] dac2
.model dac2 dac_bridge(out_low=0 out_high=1.2 t_rise=20p t_fall=20p)

.tran 2p 520n
.options method=trap
.control
set wr_singlescale
set wr_vecnames
run
let code = (64*v(code6) + 32*v(code5) + 16*v(code4) + 8*v(code3) + 4*v(code2) + 2*v(code1) + v(code0))/1.2
wrdata build/behavioural/loop_behavioural.dat v(ref) v(div) v(x) v(ctl) code v(inj_en)
.endc
.end
