* ---------------------------------------------------------------- model_pulse.sp  pulse delay for the drift slopes

.include "@HEADER@"
.include "@NETLIST@"

* ---------------------------------------------------------------- supplies and registers
vdd    vdd    0  {vdd}
vdig   vdig   0  {vdig}
vinj   inj_en 0  {vdig}
@REGISTERS@

* ---------------------------------------------------------------- reference, 50 ohm source
vref   refsrc 0  pulse(0 {vdig} 2n 50p 50p 3.95n 8n)
rref   refsrc refin  50
cpad   refin  0  100f                                $ pad and wire

xrefa  refb   refin  vdig 0  sg13g2_inv_2
xrefb  ref    refb   vdig 0  sg13g2_inv_4
cref   ref    0      10f                             $ wire load, estimated

* ---------------------------------------------------------------- pulse generator and its load
xpulse vdd vdig 0 ref inj_en width1 width0 fine3 fine2 fine1 fine0 injg  pulsegen

* The ring is the switch gate's load. Its bias input is grounded, so it stands idle with its
* outputs near vdd and costs no time steps, while the switch's gate is the real device.
xring  vdd 0 ctl 0 0 0 injg p0 p1 p2 p3 n0 n1 n2 n3 0  ring

* ---------------------------------------------------------------- run
.options method=trap
.save v(refin) v(injg)
.tran 1p 11.5n 0 10p
.control
set wr_singlescale
set wr_vecnames
run
wrdata @NAME@.dat v(refin) v(injg)
.endc
.end
