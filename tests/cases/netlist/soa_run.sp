netlist case: two listed HBTs, a shorted dummy, and an instance with one HBT more
.subckt bias c b gnd
XQ2 c b gnd gnd npn13g2 nx=4
.ends bias
.subckt amp c1 c2 b gnd
XQ1 c1 b gnd gnd npn13g2 nx=8
X4 gnd gnd gnd gnd npn13g2 nx=1
xbias c2 b gnd bias
XR1 b gnd gnd rppd w=1u l=10u
.ends amp
.subckt amp_more c1 c2 b gnd
XQ1 c1 b gnd gnd npn13g2 nx=8
XQ3 c2 b gnd gnd npn13g2 nx=1
xbias c2 b gnd bias
.ends amp_more
xdut c1 c2 b 0 amp
xfull c1 c2 b 0 amp_more
.end
