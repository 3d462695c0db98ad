* cells of a small netlist case
.subckt leaf a b gnd
XR1 a mid gnd rsil w=12.5e-6 l=21.9e-6 m=1 b=0
XQ1 b mid gnd gnd npn13g2 nx=8
.ends leaf
.subckt pair p n gnd
xleft p inner gnd leaf
xright n inner gnd leaf
XR2 inner gnd gnd rppd w=0.5u
+ l=72u b=3
.ends pair
