* ---------------------------------------------------------------------------
* nodeset_cfia.spice    Operating-point guesses for a cfia named xdut
* ---------------------------------------------------------------------------
* Without these guesses the operating point falls back to gmin and source
* stepping through the 294 divider cells and the latches of clock_driver,
* which takes minutes and can land on the state with both outputs at VDD.
.nodeset v(outp)={vdd/2} v(outn)={vdd/2} v(xdut.cm)={vdd/2} v(xdut.fbp)={vdd/2} v(xdut.fbn)={vdd/2}
.nodeset v(xdut.xp_p)={vdd-0.8} v(xdut.xp_n)={vdd-0.8} v(xdut.xn_p)=0.75 v(xdut.xn_n)=0.75
.nodeset v(xdut.fold_p)=0.49 v(xdut.fold_n)=0.49 v(xdut.cmc)={vdd-1.1}
.nodeset v(xdut.p1)={vdd} v(xdut.p1b)=0 v(xdut.p2)=0 v(xdut.p2b)={vdd}
.nodeset v(xdut.m0)={vdd} v(xdut.m0b)=0 v(xdut.m1)=0 v(xdut.m1b)={vdd}
.nodeset v(xdut.on)={vdd} v(xdut.onb)=0
.nodeset v(xdut.xclk.chop_high)=0 v(xdut.xclk.chop_low)={vdd}
.nodeset v(xdut.xclk.dem_high)=0 v(xdut.xclk.dem_low)={vdd}
.nodeset v(xdut.xclk.en_high)={vdd} v(xdut.xclk.en_low)=0
