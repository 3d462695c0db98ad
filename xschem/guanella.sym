v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=primitive
format="@spiceprefix@name @pinlist guanella"
template="name=T1 spiceprefix=X"
}
V {}
S {}
E {}
B 4 -40 -40 40 40 {}
B 5 -42.5 -22.5 -37.5 -17.5 {name=bal_p dir=inout}
B 5 -42.5 17.5 -37.5 22.5 {name=bal_n dir=inout}
B 5 -42.5 -2.5 -37.5 2.5 {name=ct dir=inout}
B 5 37.5 -22.5 42.5 -17.5 {name=unbal dir=inout}
B 5 37.5 17.5 42.5 22.5 {name=unbal_ret dir=inout}
B 5 -2.5 37.5 2.5 42.5 {name=ring dir=inout}
T {@name} -30 -55 0 0 0.2 0.2 {}
T {guanella 1:4} -30 -10 0 0 0.2 0.2 {}
