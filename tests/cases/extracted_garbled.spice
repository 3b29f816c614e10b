* extracted netlist whose capacitor value cannot be read
.subckt divider top bottom tap vss
X0 top tap vss rppd l=22.855u w=6u b=0
Cw0 tap top one_femtofarad
.ends divider
