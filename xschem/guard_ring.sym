v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@spiceprefix@name @pinlist @symname"
template="name=G1 spiceprefix=X"
}
V {}
S {}
E {}
L 4 -20 0 -10 0 {}
L 4 -10 -15 30 -15 {}
L 4 30 -15 30 15 {}
L 4 30 15 -10 15 {}
L 4 -10 15 -10 -15 {}
L 4 -5 -10 25 -10 {}
L 4 25 -10 25 10 {}
L 4 25 10 -5 10 {}
L 4 -5 10 -5 -10 {}
B 5 -22.5 -2.5 -17.5 2.5 {name=supply dir=inout}
T {@name} 35 -20 0 0 0.2 0.2 {}
T {guard_ring} 35 -5 0 0 0.2 0.2 {}
T {supply} -17.5 -12.5 0 0 0.15 0.15 {layer=7}
