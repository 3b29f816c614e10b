* small extracted netlist with coupling and a dummy, extracted by Magic
.subckt divider top bottom tap vss
X0 top tap vss rppd l=22.855u w=6u b=0
X1 tap bottom vss rppd l=22.855u w=6u b=0
X2 vss vss vss rppd l=22.855u w=6u b=0
Cw0 tap top 1e-15
Cw1 tap vss 2f
Cw2 bottom tap 0.5e-15
Cw3 top 0 3e-15
Rtie0 top top_label 1m
.ends divider
