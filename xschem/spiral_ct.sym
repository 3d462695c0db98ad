v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=primitive
format="@spiceprefix@name @pinlist spiral_ct l=@l k=@k"
template="name=L1 spiceprefix=X l=1n k=0.6"
}
V {}
S {}
E {}
L 4 -30 0 -20 0 {}
L 4 20 0 30 0 {}
L 4 0 -20 0 -30 {}
L 4 0 10 0 30 {}
A 4 -15 0 5 0 180 {}
A 4 -5 0 5 0 180 {}
A 4 5 0 5 0 180 {}
A 4 15 0 5 0 180 {}
B 5 -32.5 -2.5 -27.5 2.5 {name=p dir=inout}
B 5 27.5 -2.5 32.5 2.5 {name=n dir=inout}
B 5 -2.5 -32.5 2.5 -27.5 {name=ct dir=inout}
B 5 -2.5 27.5 2.5 32.5 {name=sub dir=inout}
T {@name} 10 -25 0 0 0.2 0.2 {}
T {@l} 10 10 0 0 0.2 0.2 {}
