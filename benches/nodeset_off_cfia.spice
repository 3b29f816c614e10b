* ---------------------------------------------------------------------------
* nodeset_off_cfia.spice    Operating-point guesses, EN low
* ---------------------------------------------------------------------------
* Guesses for a cfia named xdut, with EN low and every current off. From these the
* operating point converges in one Newton run, where gmin and source stepping
* through the 294 divider cells and the latches of clock_driver take minutes.
.nodeset v(xdut.on)=0 v(xdut.onb)={vdd}
.nodeset v(xdut.p1)={vdd} v(xdut.p1b)=0 v(xdut.p2)=0 v(xdut.p2b)={vdd}
.nodeset v(xdut.m0)={vdd} v(xdut.m0b)=0 v(xdut.m1)=0 v(xdut.m1b)={vdd}
.nodeset v(xdut.h)={vdd} v(xdut.hb)=0 v(xdut.l)=0 v(xdut.lb)={vdd}
.nodeset v(xdut.xclk.chop_high)=0 v(xdut.xclk.chop_low)={vdd}
.nodeset v(xdut.xclk.dem_high)=0 v(xdut.xclk.dem_low)={vdd}
.nodeset v(xdut.xclk.range_high)=0 v(xdut.xclk.range_low)={vdd}
.nodeset v(xdut.xclk.en_high)=0 v(xdut.xclk.en_low)={vdd}
.nodeset v(xdut.nbias)=0 v(xdut.vbp_tail)={vdd} v(xdut.vbp_src)={vdd} v(xdut.vbp_casc)={vdd}
.nodeset v(xdut.vbn_casc)=0 v(xdut.cmc)={vdd}
.nodeset v(xdut.xp_p)={vdd} v(xdut.xp_n)={vdd} v(xdut.xn_p)=0 v(xdut.xn_n)=0
