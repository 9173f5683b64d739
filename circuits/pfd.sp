* ---------------------------------------------------------------- pfd.sp  tri-state PFD and early flop

.subckt pfd vdig vss ref div up dn early

* constant one
xtie     one   vdig  vss   sg13g2_tiehi

* phase detector flops
xffup    qup   qupb  ref   one   rstb  vdig vss sg13g2_dfrbp_1
xffdn    qdn   qdnb  div   one   rstb  vdig vss sg13g2_dfrbp_1

* reset path
* The delay keeps both outputs high long enough for the pump to switch fully, which
* removes the dead zone around zero phase error.
xnand    both  qup   qdn   vdig  vss   sg13g2_nand2_1
xdelay   rstb  both  vdig  vss   sg13g2_dlygate4sd1_1

* output drivers
xbufup   up    qup   vdig  vss   sg13g2_buf_4
xbufdn   dn    qdn   vdig  vss   sg13g2_buf_4

* early sample and retime
* The sampling clock is delayed by one buffer to cancel most of the flop's setup time,
* so early flips within about 15 to 35 ps of div and ref rising together.
xclkd    refe  ref    vdig  vss   sg13g2_buf_1
xearly1  sample refe  div    one   vdig  vss   sg13g2_dfrbpq_1
xearly2  early  refe  sample one   vdig  vss   sg13g2_dfrbpq_1

.ends pfd
