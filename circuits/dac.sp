* ---------------------------------------------------------------- dac.sp  7-bit current DAC into ctl

* ---------------------------------------------------------------- level shift
* The latch pulls either side down fast through its hv NMOS and up slowly through the
* weak PMOS. Each side is buffered on to one switch gate, so the switch that turns on
* always moves first and the one that turns off follows, in both directions alike.
* A cell turns on when on falls, two inverters after the input, and off when off falls,
* one or three inverters after it. The split pull-down on off lands between the two, so
* turn-on and turn-off keep the same latency at every corner. A turn-off one stage early
* moved 30 to 60 ps of 63 units' current out of the sum at the major carry.
.subckt dac_shift vdd vdig vss in on off
xinva    inb   in    vdig vss  sg13g2_inv_1
xinvb    ina   inb   vdig vss  sg13g2_inv_1
xinvc    inc   ina   vdig vss  sg13g2_inv_1
xmin     on    ina   vss  vss  sg13_hv_nmos w=2u    l=0.5u  ng=1 as=0.68p  ad=0.68p  ps=4.68u  pd=4.68u
xminb    off   inb   vss  vss  sg13_hv_nmos w=1.3u  l=0.5u  ng=1 as=0.44p  ad=0.44p  ps=3.28u  pd=3.28u   $ weights set on the glitch bench at ss, tt, ff
xminc    off   inc   vss  vss  sg13_hv_nmos w=0.7u  l=0.5u  ng=1 as=0.24p  ad=0.24p  ps=2.08u  pd=2.08u
xmlat    on    off   vdd  vdd  sg13_hv_pmos w=0.5u  l=0.5u  ng=1 as=0.17p  ad=0.17p  ps=1.68u  pd=1.68u
xmlatb   off   on    vdd  vdd  sg13_hv_pmos w=0.5u  l=0.5u  ng=1 as=0.17p  ad=0.17p  ps=1.68u  pd=1.68u
.ends dac_shift

* ---------------------------------------------------------------- switch gate driver
.subckt dac_drive vdd vss in out
xmn1     mid   in    vss  vss  sg13_hv_nmos w=0.5u  l=0.5u  ng=1 as=0.17p  ad=0.17p  ps=1.68u  pd=1.68u   $ mid-rail threshold keeps the switches' overlap
xmp1     mid   in    vdd  vdd  sg13_hv_pmos w=1.3u  l=0.5u  ng=1 as=0.44p  ad=0.44p  ps=3.28u  pd=3.28u
xmn2     out   mid   vss  vss  sg13_hv_nmos w=2u    l=0.5u  ng=1 as=0.68p  ad=0.68p  ps=4.68u  pd=4.68u   $ 16 switch gates in about 0.1 ns
xmp2     out   mid   vdd  vdd  sg13_hv_pmos w=5u    l=0.5u  ng=1 as=1.70p  ad=1.70p  ps=10.7u  pd=10.7u   $ rise as fast as the fall
.ends dac_drive

* ---------------------------------------------------------------- current cell
* Each cell steers n unit sources into ctl's mirror or into the spill diode, so the
* sources never leave saturation. Every cell has the same driver, so the cells of the
* top bits switch together and the smaller ones a little earlier on both edges.
.subckt dac_cell vdd vdig vss pgate in sum spill n=1
xshift   vdd   vdig  vss  in   lon  loff  dac_shift
xdron    vdd   vss   lon  gon  dac_drive
xdroff   vdd   vss   loff goff dac_drive
xmsrc    tail  pgate vdd  vdd  sg13_hv_pmos w=1u    l=2u    ng=1 m={n} as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u
xmout    sum   gon   tail vdd  sg13_hv_pmos w=1u    l=1.5u  ng=1 m={n} as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u   $ long, to stay saturated while both are on
xmdump   spill goff  tail vdd  sg13_hv_pmos w=1u    l=1.5u  ng=1 m={n} as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u

* wire load, estimated
cwon     gon   vss   5f
cwoff    goff  vss   5f
.ends dac_cell

* ---------------------------------------------------------------- dac
.subckt dac vdd vdig vss code6 code5 code4 code3 code2 code1 code0 iref ctl

* reference diode, 32 units
xmref    iref  iref  vdd  vdd  sg13_hv_pmos w=1u    l=2u    ng=1 m=32 as=0.34p ad=0.34p ps=2.68u  pd=2.68u
xcref    vdd   iref  cap_cmim w=10u l=10u

* ---------------------------------------------------------------- cells
* The three top bits are unary cells of 16 units, so every large cell has the same
* driver and load. Each code input drives four level-shifter inputs, real or padding, so
* the logic sees one load on every bit and all bits arrive together. A shifter's input
* is one inverter, so an inverter pads it.
xbit6a   vdd vdig vss iref code6 sum spill dac_cell n=16
xbit6b   vdd vdig vss iref code6 sum spill dac_cell n=16
xbit6c   vdd vdig vss iref code6 sum spill dac_cell n=16
xbit6d   vdd vdig vss iref code6 sum spill dac_cell n=16

xbit5a   vdd vdig vss iref code5 sum spill dac_cell n=16
xbit5b   vdd vdig vss iref code5 sum spill dac_cell n=16
xpad5a   pad5a  code5 vdig vss  sg13g2_inv_1
xpad5b   pad5b  code5 vdig vss  sg13g2_inv_1

xbit4    vdd vdig vss iref code4 sum spill dac_cell n=16
xpad4a   pad4a  code4 vdig vss  sg13g2_inv_1
xpad4b   pad4b  code4 vdig vss  sg13g2_inv_1
xpad4c   pad4c  code4 vdig vss  sg13g2_inv_1

xbit3    vdd vdig vss iref code3 sum spill dac_cell n=8
xpad3a   pad3a  code3 vdig vss  sg13g2_inv_1
xpad3b   pad3b  code3 vdig vss  sg13g2_inv_1
xpad3c   pad3c  code3 vdig vss  sg13g2_inv_1

xbit2    vdd vdig vss iref code2 sum spill dac_cell n=4
xpad2a   pad2a  code2 vdig vss  sg13g2_inv_1
xpad2b   pad2b  code2 vdig vss  sg13g2_inv_1
xpad2c   pad2c  code2 vdig vss  sg13g2_inv_1

xbit1    vdd vdig vss iref code1 sum spill dac_cell n=2
xpad1a   pad1a  code1 vdig vss  sg13g2_inv_1
xpad1b   pad1b  code1 vdig vss  sg13g2_inv_1
xpad1c   pad1c  code1 vdig vss  sg13g2_inv_1

xbit0    vdd vdig vss iref code0 sum spill dac_cell n=1
xpad0a   pad0a  code0 vdig vss  sg13g2_inv_1
xpad0b   pad0b  code0 vdig vss  sg13g2_inv_1
xpad0c   pad0c  code0 vdig vss  sg13g2_inv_1

* spill diode, a copy of the sum diode
* A cell's switches share its current while both are on, so both drains sit on alike
* diodes. With 20 um diodes and 0.5 um switches the drains parted by 0.16 V at code 32
* and the uneven share left 0.4 code-cycles of glitch there at tt.
xmspill  spill spill vss  vss  sg13_hv_nmos w=60u   l=1u    ng=12 as=20.4p ad=20.4p ps=128u   pd=128u 

* ---------------------------------------------------------------- output mirrors
* The sum is turned twice so that the pole can sit on a PMOS gate line that carries
* no code current. Both mirrors are 1:1, which keeps the step and its monotonic codes.
xmsum    sum   sum   vss  vss  sg13_hv_nmos w=60u   l=1u    ng=12 as=20.4p ad=20.4p ps=128u   pd=128u    $ wide, so sum and spill stay close at any code
xmturn   pdio  sum   vss  vss  sg13_hv_nmos w=59.04u l=1u   ng=12 as=20.1p ad=20.1p ps=126u   pd=126u    $ 1.6 % short, the wide sum diode sits lower than pdio
xmdio    pdio  pdio  vdd  vdd  sg13_hv_pmos w=40u   l=0.5u  ng=8 as=13.6p ad=13.6p ps=80.7u  pd=80.7u   $ ctl keeps 0.4 V of headroom
xmout    ctl   gline vdd  vdd  sg13_hv_pmos w=40u   l=0.5u  ng=8 as=13.6p ad=13.6p ps=80.7u  pd=80.7u

* path pole
* About four reference cycles on the gate line spread each delta-sigma toggle over
* several cycles. The pump enters ctl directly and keeps its own speed.
* The resistor is a transmission gate. pdio falls as the code rises, so the NMOS with
* its gate on vdd conducts more and the PMOS with its gate on vss less. The PMOS sits
* in its own well on pdio, free of body effect, and carries the low codes, where the
* NMOS alone gave 280 ns at code 32. An rppd here carries no DC current, and with it
* the operating point failed to converge, alone or beside the gate. One-LSB code steps
* at codes 16, 64 and 112 gave 29 to 34 ns at tt, 36 to 53 ns at ss and 18 to 20 ns at
* ff. The PMOS's spread over process and temperature sets the corners apart.
xmpole   gline vdd   pdio vss   sg13_hv_nmos w=1.3u  l=2u    ng=1 as=0.44p  ad=0.44p  ps=3.28u   pd=3.28u   $ sized with the PMOS for a flat pole over the codes
xmpolep  gline vss   pdio pdio  sg13_hv_pmos w=2.2u  l=2u    ng=1 as=0.75p  ad=0.75p  ps=5.08u   pd=5.08u
xcpole   vdd   gline cap_cmim w=17.6u l=17.6u                                                   $ 0.48 pF, the gates add to it

* sum and spill filters
* The switch gates couple into the sum at each toggle, falling edges first and rising ones
* after, so the sum takes a short dip and a rise of equal charge, which the mirrors and the
* triode pole would rectify into a net charge. The caps average them. The spill gets the
* same cap, so that both drains move alike and the shared current still splits evenly.
xcsum    sum   vss   cap_cmim w=26u l=26u                                                       $ 1 pF, about 2 ns with the sum diode
xcspill  spill vss   cap_cmim w=26u l=26u

* wire load, estimated
cwsum    sum   vss   20f
cwspill  spill vss   20f
cwline   gline vss   5f

.ends dac
