* ---------------------------------------------------------------- ring_phase.sp  phase-domain ring, buffers and divider

.func fraction(x)  {x - floor(x)}
.func modulo(x, m) {x - m * floor(x / m)}
.func square(u, s) {0.5 * (tanh((u - 0.25) / s) - tanh((u - 0.75) / s))}

.subckt ring_phase vdd vss iring ctl injg align6 align5 align4 shift div cnt
+ nominal=2.5 ratio=20 period=8 wrap_time=4 pulse_width=0.1 edge=0.04 count_edge=0.02

* ---------------------------------------------------------------- control network on transistors
* The devices of circuits/ring.sp that hold ctl, its offset and their mirror,
* repeated so that the pump, the dac and the bias see their real load. The
* stage tails' base current, a few percent of the diode's, is left out.
* The npn devices run without self-heating. With it, the pump lock at tt and
* ff stopped on a time step too small, with NaN in a device temperature.
XQBI  iring iring vss  vss  npn13G2  Nx=2  selft=0
XQMR  pref  iring vss  vss  npn13G2  Nx=1  selft=0
XMP0  pref  pref  vdd  vdd  sg13_hv_pmos  w=12.5u l=0.5u  ng=5   as=3.75p  ad=3.75p  ps=28u   pd=28u    $ 50 uA
XMPO  ctl   pref  vdd  vdd  sg13_hv_pmos  w=17.5u l=0.5u  ng=7   as=5.25p  ad=5.25p  ps=39u   pd=39u    $ 70 uA offset

XQCT  ctl   ctl   vss  vss  npn13G2  Nx=2  selft=0
XCS   ctl   vss        cap_cmim      w=51.5u  l=51.5u                                                $ 4 pF
Cwc   ctl   vss   20f                                  $ wire load, estimated

* injection switch as the pulse generator's load, its channel on vdd where
* the ring holds it near 1.55 V
XSW   vdd   injg  vdd  vdd  sg13_hv_pmos  w=32u  l=0.4u   ng=4  as=9.6p  ad=9.6p  ps=64.6u  pd=64.6u

* ---------------------------------------------------------------- frequency and pulse
* ring_frequency (GHz against v(ctl)), ring_gamma (rad against theta) and
* divider_delay (ring cycles against the retime code) come from the bench's fit.
bfreq  freq  vss  v = ring_frequency(v(ctl))
blow   low   vss  v = 0.5 * (1 - tanh((v(injg) - 0.9) / 0.03))
btheta theta vss  v = 2 * pi * fraction(v(hold) + nominal * wrap_time + v(freq) * pulse_width / 2)
bkick  kick  vss  v = ring_gamma(v(theta)) / (2 * pi * pulse_width) * v(low)

* ---------------------------------------------------------------- phase integrator
* deviation is the ring phase in cycles less nominal * time. The wrapped
* phase adds nominal times the time modulo two reference periods, which
* moves it by a whole number of div and cnt cycles at each wrap.
cdev   deviation vss  1p
bdev   vss deviation  i = 1e-3 * (v(freq) - nominal + v(kick))
bwrap  wrapped   vss  v = v(deviation) + v(shift) + nominal * modulo(time * 1e9 - wrap_time, 2 * period)

* The pulse's centre is taken from the phase held at injg's falling edge. The
* tracking term follows the phase's slope, so the 200 ps pull-in needs no
* small steps.
chold  hold  vss  1p
bhold  vss   hold i = (1 - v(low)) * (1e-3 * (v(freq) + v(kick)) + 5e-3 * (v(wrapped) - v(hold)))

* ---------------------------------------------------------------- div and cnt
* div rises divider_delay cycles after every ratio-th rising crossing of p0 - n0, and
* cnt is the ring divided by four.
bcode  code  vss  v = (4 * v(align6) + 2 * v(align5) + v(align4)) / vdig
bdiv   div   vss  v = vdig * square(fraction((v(wrapped) + nominal * wrap_time - divider_delay(v(code))) / ratio + 0.25), edge * nominal / (2.2 * ratio))
bcnt   cnt   vss  v = vdig * square(fraction((v(wrapped) + nominal * wrap_time) / 4 + 0.25), count_edge * nominal / 8.8)

.ends ring_phase
