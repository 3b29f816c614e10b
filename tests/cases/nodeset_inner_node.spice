* ---------------------------------------------------------------------------
* nodeset_inner_node.spice    Guesses naming one node inside a device
* ---------------------------------------------------------------------------
* Deliberate test input. v(xdut.xout.xccn1.1) is the node between the series
* resistor and the plates of a MIM capacitor in the kit's cap_cmim, which is
* no net of the simulated netlist. Every other guess names a net of it.
.if (abs(vdd - 3.3) < 0.01)
.nodeset v(outp)              = 1.6552
.nodeset v(xdut.fbp)          = 1.6552
.nodeset v(xdut.xgm.taila)    = 2.3525
.nodeset v(xdut.xout.xccn1.1) = 0.7377
.nodeset v(xdut.xout.vbp_ab)  = 1.2432
.else
Dno_guesses no_guesses 0 no_operating_point_guesses_match_this_corner
.endif
