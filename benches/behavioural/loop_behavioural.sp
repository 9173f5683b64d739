* ---------------------------------------------------------------- loop_behavioural.sp  behavioural peglock loop
* Design aid only: never part of a sign-off bench.

.param fref   = 125e6
.param ndiv   = 20
.param f0     = 2.65e9       $ ring at zero control current
.param ki     = 1.5e12       $ Hz/A, falls with control current
.param rctl   = 3k
.param cctl   = 1.3p         $ control pole 41 MHz
.param icp    = 300u
.param code0  = 64
.param lsb    = 1.5625u
.param tinj   = 100p         $ switch closed
.param talign = 0            $ pulse delay after ref
.param phase0 = 200p         $ starting reference error
.param ninj   = 40           $ reference cycles on the pump

* ---------------------------------------------------------------- reference and pulse
vref   ref   0  pulse(0 1.2 {phase0} 50p 50p {0.5/fref-50p} {1/fref})
vinj   injp  0  pulse(0 1 {phase0+talign+ninj/fref} 20p 20p {tinj-20p} {1/fref})

* ---------------------------------------------------------------- ring: quadrature state with amplitude control
cx  x  0  1p
cy  y  0  1p
bx  0  x  i = 1p*( -2*pi*v(freq)*v(y) + 2e9*(1 - v(x)*v(x) - v(y)*v(y))*v(x) - 1e11*v(injp)*v(x) )
by  0  y  i = 1p*(  2*pi*v(freq)*v(x) + 2e9*(1 - v(x)*v(x) - v(y)*v(y))*v(y) )
bf  freq 0  v = f0 - ki*v(ctl)/rctl
.ic v(x)=1 v(y)=0

* ---------------------------------------------------------------- control node, pump and integral current
rctl  ctl  0  {rctl}
cctl  ctl  0  {cctl}
bcp   0  ctl  i = icp*(v(dna) - v(upa))*(time < ninj/fref)
idac  0  ctl  {code0*lsb}

* ---------------------------------------------------------------- divider and pfd
bph   ph0  0  v = 0.6*(1 + tanh(v(x)/0.05))
aadc  [ph0 ref] [ringd refd] adc1
adiv  ringd divd fdiv
.model fdiv d_fdiv(div_factor={ndiv} rise_delay=1p fall_delay=1p)
aup   one refd null rst  upd  upbar  dff1
adn   one divd null rst  dnd  dnbar  dff1
arst  [upd dnd] rst0 and1
adly  rst0 rst dly1
.model dly1 d_buffer(rise_delay=60p fall_delay=60p)
.model and1 d_and(rise_delay=5p fall_delay=5p)
.model dff1 d_dff(clk_delay=10p set_delay=10p reset_delay=10p rise_delay=5p fall_delay=5p)
aone  one  pullup1
.model pullup1 d_pullup
.model adc1 adc_bridge(in_low=0.6 in_high=0.6 rise_delay=1p fall_delay=1p)
ada   [divd upd dnd] [div upa dna] dac1
.model dac1 dac_bridge(out_low=0 out_high=1 t_rise=20p t_fall=20p)

.tran 2p {(ninj+24)/fref}
.options method=trap
.control
set wr_singlescale
set wr_vecnames
run
let n = 0
let e = 0
meas tran tr1 when v(ref)=0.6 rise=60
meas tran td1 when v(div)=0.5 rise=60
print td1-tr1
wrdata loop_behavioural.dat v(ref) v(div) v(x)
.endc
.end
