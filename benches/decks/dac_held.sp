* ---------------------------------------------------------------- dac_held.sp  DAC output stage held at one code

* The DAC's own reference diode, output mirror and path pole, with a current source in
* place of the cells and the turning mirror. Set to the turning mirror's current that an
* operating point of the whole DAC gave at the code, it drives ctl through the same device
* as the DAC does, and a deck that holds one code no longer simulates the DAC's cells.
.subckt dac_held vdd vss iref ctl iturn=0

* reference diode, 32 units, the bias output's load
xmref    iref  iref  vdd  vdd  sg13_hv_pmos w=1u    l=2u    ng=1 m=32 as=0.34p ad=0.34p ps=2.68u  pd=2.68u
xcref    vdd   iref  cap_cmim w=10u l=10u

* turning mirror's current at the code
iturn    pdio  vss   dc {iturn}

* output mirror and path pole, as in the DAC
xmdio    pdio  pdio  vdd  vdd  sg13_hv_pmos w=40u   l=0.5u  ng=8 as=13.6p ad=13.6p ps=80.7u  pd=80.7u
xmout    ctl   gline vdd  vdd  sg13_hv_pmos w=40u   l=0.5u  ng=8 as=13.6p ad=13.6p ps=80.7u  pd=80.7u
xmpole   gline vdd   pdio vss   sg13_hv_nmos w=1.3u  l=2u    ng=1 as=0.44p  ad=0.44p  ps=3.28u   pd=3.28u
xmpolep  gline vss   pdio pdio  sg13_hv_pmos w=2.2u  l=2u    ng=1 as=0.75p  ad=0.75p  ps=5.08u   pd=5.08u
xcpole   vdd   gline cap_cmim w=17.6u l=17.6u
cwline   gline vss   5f

.ends dac_held
