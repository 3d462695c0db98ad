v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=primitive
format="@spiceprefix@name @pinlist spiral l=@l"
template="name=L1 spiceprefix=X l=0.5n"
}
V {}
S {}
E {}
L 4 0 -30 0 -20 {}
L 4 0 20 0 30 {}
L 4 0 0 20 0 {}
A 4 0 -15 5 270 180 {}
A 4 0 -5 5 270 180 {}
A 4 0 5 5 270 180 {}
A 4 0 15 5 270 180 {}
B 5 -2.5 -32.5 2.5 -27.5 {name=p dir=inout}
B 5 -2.5 27.5 2.5 32.5 {name=n dir=inout}
B 5 17.5 -2.5 22.5 2.5 {name=sub dir=inout}
T {@name} 10 -25 0 0 0.2 0.2 {}
T {@l} 10 10 0 0 0.2 0.2 {}
