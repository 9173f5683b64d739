* ------------------------------------------------------------ pulsegen.sp  injection pulse generator
.subckt pulsegen vdd vdig vss ref inj_en width1 width0 fine3 fine2 fine1 fine0 injg

* ---------------------------------------------------------------- enable latch
* inj_en changes just after the rising edge of ref, so it passes only while ref is low and is
* held through the high half that makes the pulse. width and fine are not retimed.
xenable  enable       inj_en       ref          vdig         vdig         vss          sg13g2_dllrq_1

* ---------------------------------------------------------------- start edge, 1.2 V
* fine delay driver
XMan     ref_r        ref          vss          vss          sg13_lv_nmos w=3u    l=0.13u ng=3  as=0.9p  ad=0.9p  ps=6.6u   pd=6.6u
XRf      ref_b        ref_r        vss          rppd         w=0.5u       l=1.4u                                                     $ sets the fine step with the capacitors
XMap     ref_b        ref          vdig         vdig         sg13_lv_pmos w=1.5u  l=0.13u ng=2  as=0.45p ad=0.45p ps=3.6u   pd=3.6u

* fine delay, binary capacitors switched at the top plate
* The switches sit between ref_b and the capacitors, whose bottom plates are grounded. An off
* capacitor then holds its charge with nothing coupling ref_b into it. Switched at the bottom
* plate, an off capacitor's plate was pumped up by each edge of ref_b, and the first pulse
* after the operating point, a pause or a code change came up to 35 ps late.
* ref_b is low when the logic changes fine, so a capacitor is switched at 0 V.
xfinv0   fine_n0      fine0        vdig         vss          sg13g2_inv_1
xfinv1   fine_n1      fine1        vdig         vss          sg13g2_inv_1
xfinv2   fine_n2      fine2        vdig         vss          sg13g2_inv_1
xfinv3   fine_n3      fine3        vdig         vss          sg13g2_inv_1
XMfn0    fine_top0    fine0        ref_b        vss          sg13_lv_nmos w=0.5u  l=0.13u ng=1  as=0.15p ad=0.15p ps=1.6u   pd=1.6u     $ one unit, scaled with its capacitor
XMfp0    fine_top0    fine_n0      ref_b        vdig         sg13_lv_pmos w=1u    l=0.13u ng=1  as=0.3p  ad=0.3p  ps=2.6u   pd=2.6u     $ carries the top half of the fall
XMfn1    fine_top1    fine1        ref_b        vss          sg13_lv_nmos w=1u    l=0.13u ng=1  as=0.3p  ad=0.3p  ps=2.6u   pd=2.6u
XMfp1    fine_top1    fine_n1      ref_b        vdig         sg13_lv_pmos w=2u    l=0.13u ng=2  as=0.6p  ad=0.6p  ps=4.6u   pd=4.6u
XMfn2    fine_top2    fine2        ref_b        vss          sg13_lv_nmos w=2u    l=0.13u ng=2  as=0.6p  ad=0.6p  ps=4.6u   pd=4.6u
XMfp2    fine_top2    fine_n2      ref_b        vdig         sg13_lv_pmos w=4u    l=0.13u ng=4  as=1.2p  ad=1.2p  ps=8.6u   pd=8.6u
XMfn3    fine_top3    fine3        ref_b        vss          sg13_lv_nmos w=4u    l=0.13u ng=4  as=1.2p  ad=1.2p  ps=8.6u   pd=8.6u
XMfp3    fine_top3    fine_n3      ref_b        vdig         sg13_lv_pmos w=8u    l=0.13u ng=8  as=2.4p  ad=2.4p  ps=16.6u  pd=16.6u
xCf0     vss          fine_top0    cap_cmim     w=1.42u      l=1.42u                                                               $ 1 unit
xCf1     vss          fine_top1    cap_cmim     w=1.42u      l=2.84u
xCf2     vss          fine_top2    cap_cmim     w=2.84u      l=2.84u
xCf3     vss          fine_top3    cap_cmim     w=2.84u      l=5.8u                                                                $ 2 % over 8 units, for the unit's larger rim

* start is held high while disabled, so the width chain and the shifter rest with the
* pull-up on and the width capacitors at ground
XMsn1    start        ref_b        start_s      vss          sg13_lv_nmos w=6u    l=0.13u ng=6  as=1.8p  ad=1.8p  ps=12.6u  pd=12.6u
XMsn2    start_s      enable       vss          vss          sg13_lv_nmos w=6u    l=0.13u ng=6  as=1.8p  ad=1.8p  ps=12.6u  pd=12.6u
XMsp1    start        ref_b        vdig         vdig         sg13_lv_pmos w=6u    l=0.13u ng=6  as=1.8p  ad=1.8p  ps=12.6u  pd=12.6u
XMsp2    start        enable       vdig         vdig         sg13_lv_pmos w=3u    l=0.13u ng=3  as=0.9p  ad=0.9p  ps=6.6u   pd=6.6u

* ---------------------------------------------------------------- width delay
XMw1n    width_b      start        vss          vss          sg13_lv_nmos w=3u    l=0.13u ng=4  as=0.9p  ad=0.9p  ps=6.6u   pd=6.6u     $ sets the width at code 0
XMw1p    width_b      start        vdig         vdig         sg13_lv_pmos w=1u    l=0.13u ng=1  as=0.3p  ad=0.3p  ps=2.6u   pd=2.6u

* width capacitors, switched at the top plate like the fine ones
* width changes with fine, while width_b is low, so a capacitor is switched at 0 V. The PMOS
* carries the fall of width_b down to the threshold of XMw2, where the NMOS has little gate drive.
xwinv0   width_n0     width0       vdig         vss          sg13g2_inv_1
xwinv1   width_n1     width1       vdig         vss          sg13g2_inv_1
XMwn0    width_top0   width0       width_b      vss          sg13_lv_nmos w=1u    l=0.13u ng=1  as=0.3p  ad=0.3p  ps=2.6u   pd=2.6u
XMwp0    width_top0   width_n0     width_b      vdig         sg13_lv_pmos w=4u    l=0.13u ng=4  as=1.2p  ad=1.2p  ps=8.6u   pd=8.6u     $ larger, fewer ps lost at ss
XMwn1    width_top1   width1       width_b      vss          sg13_lv_nmos w=2u    l=0.13u ng=2  as=0.6p  ad=0.6p  ps=4.6u   pd=4.6u
XMwp1    width_top1   width_n1     width_b      vdig         sg13_lv_pmos w=8u    l=0.13u ng=8  as=2.4p  ad=2.4p  ps=16.6u  pd=16.6u
xCw0     vss          width_top0   cap_cmim     w=3.6u       l=3.6u
xCw1     vss          width_top1   cap_cmim     w=3.6u       l=7.2u

XMw2n    width_d      width_b      vss          vss          sg13_lv_nmos w=1.5u  l=0.13u ng=2  as=0.45p ad=0.45p ps=3.6u   pd=3.6u
XMw2p    width_d      width_b      vdig         vdig         sg13_lv_pmos w=4u    l=0.13u ng=4  as=1.2p  ad=1.2p  ps=8.6u   pd=8.6u
XMw3n    open         width_d      vss          vss          sg13_lv_nmos w=6u    l=0.13u ng=6  as=1.8p  ad=1.8p  ps=12.6u  pd=12.6u
XMw3p    open         width_d      vdig         vdig         sg13_lv_pmos w=2u    l=0.13u ng=2  as=0.6p  ad=0.6p  ps=4.6u   pd=4.6u
XMw4n    stop         open         vss          vss          sg13_lv_nmos w=2u    l=0.13u ng=2  as=0.6p  ad=0.6p  ps=4.6u   pd=4.6u
XMw4p    stop         open         vdig         vdig         sg13_lv_pmos w=8u    l=0.13u ng=8  as=2.4p  ad=2.4p  ps=16.6u  pd=16.6u
XMw5n    shift_low    stop         vss          vss          sg13_lv_nmos w=24u   l=0.13u ng=24 as=7.2p  ad=7.2p  ps=48.6u  pd=48.6u
XMw5p    shift_low    stop         vdig         vdig         sg13_lv_pmos w=4u    l=0.13u ng=4  as=1.2p  ad=1.2p  ps=8.6u   pd=8.6u

* ---------------------------------------------------------------- pull-down drive
* pulse = start and open and enable; only the end of the pulse is timed through open
XMgn1    pulse_b      start        gate_s1      vss          sg13_lv_nmos w=16u   l=0.13u ng=16 as=4.8p  ad=4.8p  ps=32.6u  pd=32.6u    $ stack of three into the 64 um XMpn and XMpp
XMgn2    gate_s1      open         gate_s2      vss          sg13_lv_nmos w=16u   l=0.13u ng=16 as=4.8p  ad=4.8p  ps=32.6u  pd=32.6u
XMgn3    gate_s2      enable       vss          vss          sg13_lv_nmos w=16u   l=0.13u ng=16 as=4.8p  ad=4.8p  ps=32.6u  pd=32.6u
XMgp1    pulse_b      start        vdig         vdig         sg13_lv_pmos w=0.5u  l=0.13u ng=1  as=0.15p ad=0.15p ps=1.6u   pd=1.6u
XMgp2    pulse_b      open         vdig         vdig         sg13_lv_pmos w=8u    l=0.13u ng=8  as=2.4p  ad=2.4p  ps=16.6u  pd=16.6u     $ ends the pulse
XMgp3    pulse_b      enable       vdig         vdig         sg13_lv_pmos w=0.5u  l=0.13u ng=1  as=0.15p ad=0.15p ps=1.6u   pd=1.6u
XMpn     pulse        pulse_b      vss          vss          sg13_lv_nmos w=16u   l=0.13u ng=16 as=4.8p  ad=4.8p  ps=32.6u  pd=32.6u
XMpp     pulse        pulse_b      vdig         vdig         sg13_lv_pmos w=48u   l=0.13u ng=48 as=14.4p ad=14.4p ps=96.6u  pd=96.6u    $ fan-out of two into XMdn and XMdp
XMdn     pull_low     pulse        vss          vss          sg13_lv_nmos w=96u   l=0.13u ng=96 as=28.8p ad=28.8p ps=192.6u pd=192.6u   $ a third of XMon, whose source it grounds
XMdp     pull_low     pulse        vdig         vdig         sg13_lv_pmos w=16u   l=0.13u ng=16 as=4.8p  ad=4.8p  ps=32.6u  pd=32.6u

* ---------------------------------------------------------------- level shifter, 1.2 V to 1.8 V
* XMls2 and XMon are gated from vdig, so their lv sources can rise no higher than vdig less a
* threshold. XMls1 keeps its gate at vdd because it times the end of the pulse. Gated from vdig
* it ended the pulse about 100 ps later at ss, while shift_low is held at vdig by XMw5p anyway.
* The pull-up gate falls fast at the end of the pulse and rises after the falling edge of ref.
XMls1    up_gate      vdd          shift_low    vss          sg13_hv_nmos w=48u   l=0.45u ng=24 as=14.4p ad=14.4p ps=96.6u  pd=96.6u
XMls2    up_gate_b    vdig         stop         vss          sg13_hv_nmos w=4u    l=0.45u ng=2  as=1.2p  ad=1.2p  ps=8.6u   pd=8.6u
XMls3    up_gate      up_gate_b    vdd          vdd          sg13_hv_pmos w=6u    l=0.4u  ng=6  as=1.8p  ad=1.8p  ps=12.6u  pd=12.6u    $ XMop off again before the next edge at ss
XMls4    up_gate_b    up_gate      vdd          vdd          sg13_hv_pmos w=0.5u  l=0.4u  ng=1  as=0.15p ad=0.15p ps=1.6u   pd=1.6u

* ---------------------------------------------------------------- output stage
* injg drives the 96 um switch gate of stage 0, about 0.3 pF with the wire
* XMop turning off at the falling edge of ref lifts injg about 50 mV over vdd. XMkeep brings
* it back before the next pulse. With a 1 um keeper it took tens of ns, and the first pulse
* after a pause started 3 ps early and came 5 ps wider at ss.
XMop     injg         up_gate      vdd          vdd          sg13_hv_pmos w=96u   l=0.4u  ng=48 as=28.8p ad=28.8p ps=192.6u pd=192.6u   $ injg back to vdd in about 120 ps at ss
XMon     injg         vdig         pull_low     vss          sg13_hv_nmos w=288u  l=0.45u ng=144 as=86.4p ad=86.4p ps=576.6u pd=576.6u $ injg below 0.3 V at ss with 1.14 V of gate drive
XMkeep   injg         vss          vdd          vdd          sg13_hv_pmos w=8u    l=0.45u ng=2  as=2.4p  ad=2.4p  ps=16.6u  pd=16.6u  $ injg back to vdd within 4 ns

* wire load, estimated
Cwref    ref_b        vss          2f
Cwen     enable       vss          2f
Cwstart  start        vss          4f
Cwwidth  width_b      vss          2f
Cwwd     width_d      vss          2f
Cwopen   open         vss          3f
Cwstop   stop         vss          3f
Cwshift  shift_low    vss          4f
Cwpb     pulse_b      vss          3f
Cwpl     pulse        vss          4f
Cwpulse  pull_low     vss          4f
Cwup     up_gate      vss          4f
Cwupb    up_gate_b    vss          2f
Cwinj    injg         vss          20f                                                                    $ route to stage 0 of the ring
.ends pulsegen
