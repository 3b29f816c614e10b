* ---------------------------------------------------------------------------
* nodeset_off_bolmira.spice    Operating-point guesses, EN low
* ---------------------------------------------------------------------------
* Guesses for the cfia inside a bolmira named xdut, with EN low and every
* current off. From these the operating point converges in one Newton run,
* where gmin and source stepping through the 294 divider cells and the
* latches of clock_driver take minutes.
.nodeset v(xdut.xamplifier.on)=0 v(xdut.xamplifier.onb)={vdd}
.nodeset v(xdut.xamplifier.p1)={vdd} v(xdut.xamplifier.p1b)=0 v(xdut.xamplifier.p2)=0 v(xdut.xamplifier.p2b)={vdd}
.nodeset v(xdut.xamplifier.m0)={vdd} v(xdut.xamplifier.m0b)=0 v(xdut.xamplifier.m1)=0 v(xdut.xamplifier.m1b)={vdd}
.nodeset v(xdut.xamplifier.h)={vdd} v(xdut.xamplifier.hb)=0 v(xdut.xamplifier.l)=0 v(xdut.xamplifier.lb)={vdd}
.nodeset v(xdut.xamplifier.xclk.chop_high)=0 v(xdut.xamplifier.xclk.chop_low)={vdd}
.nodeset v(xdut.xamplifier.xclk.dem_high)=0 v(xdut.xamplifier.xclk.dem_low)={vdd}
.nodeset v(xdut.xamplifier.xclk.range_high)=0 v(xdut.xamplifier.xclk.range_low)={vdd}
.nodeset v(xdut.xamplifier.xclk.en_high)=0 v(xdut.xamplifier.xclk.en_low)={vdd}
.nodeset v(xdut.xamplifier.nbias)=0 v(xdut.xamplifier.vbp_tail)={vdd} v(xdut.xamplifier.vbp_src)={vdd} v(xdut.xamplifier.vbp_casc)={vdd}
.nodeset v(xdut.xamplifier.vbn_casc)=0 v(xdut.xamplifier.cmc)={vdd}
.nodeset v(xdut.xamplifier.xp_p)={vdd} v(xdut.xamplifier.xp_n)={vdd} v(xdut.xamplifier.xn_p)=0 v(xdut.xamplifier.xn_n)=0
.nodeset v(xdut.xamplifier.xout.vbp_ab)={vdd} v(xdut.xamplifier.xout.vbn_ab)=0
