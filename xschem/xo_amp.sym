v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@spiceprefix@name @pinlist @symname"
template="name=AMP spiceprefix=X"
}
V {}
S {}
E {}
L 4 -60 -60 60 -60 {}
L 4 60 -60 60 60 {}
L 4 60 60 -60 60 {}
L 4 -60 60 -60 -60 {}
L 4 -80 -30 -60 -30 {}
L 4 60 -30 80 -30 {}
L 4 -80 0 -60 0 {}
L 4 -80 30 -60 30 {}
L 4 0 -80 0 -60 {}
L 4 0 60 0 80 {}
L 4 -30 -15 -30 15 {}
L 4 -30 -15 0 0 {}
L 4 -30 15 0 0 {}
B 5 -82.5 -32.5 -77.5 -27.5 {name=xi dir=inout}
B 5 77.5 -32.5 82.5 -27.5 {name=xo dir=inout}
B 5 -82.5 -2.5 -77.5 2.5 {name=en dir=in}
B 5 -82.5 27.5 -77.5 32.5 {name=ib dir=inout}
B 5 -2.5 -82.5 2.5 -77.5 {name=vdd dir=inout}
B 5 -2.5 77.5 2.5 82.5 {name=vss dir=inout}
T {@name} 65 -80 0 0 0.2 0.2 {}
T {@symname} 65 65 0 0 0.2 0.2 {}
T {xi} -55 -37.5 0 0 0.15 0.15 {layer=7}
T {en} -55 -7.5 0 0 0.15 0.15 {layer=7}
T {ib} -55 22.5 0 0 0.15 0.15 {layer=7}
T {xo} 55 -37.5 0 1 0.15 0.15 {layer=7}
T {vdd} 5 -57.5 0 0 0.15 0.15 {layer=7}
T {vss} 5 45 0 0 0.15 0.15 {layer=7}
