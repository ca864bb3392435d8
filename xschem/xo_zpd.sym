v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@spiceprefix@name @pinlist @symname"
template="name=ZPD spiceprefix=X"
}
V {}
S {}
E {}
L 4 -80 -160 80 -160 {}
L 4 80 -160 80 160 {}
L 4 80 160 -80 160 {}
L 4 -80 160 -80 -160 {}
L 4 -100 -120 -80 -120 {}
B 5 -102.5 -122.5 -97.5 -117.5 {name=xo dir=inout}
T {xo} -75 -126 0 0 0.15 0.15 {}
L 4 -100 -80 -80 -80 {}
B 5 -102.5 -82.5 -97.5 -77.5 {name=xi dir=inout}
T {xi} -75 -86 0 0 0.15 0.15 {}
L 4 -100 -40 -80 -40 {}
B 5 -102.5 -42.5 -97.5 -37.5 {name=en dir=in}
T {en} -75 -46 0 0 0.15 0.15 {}
L 4 -100 0 -80 0 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=ib_zpd dir=inout}
T {ib_zpd} -75 -6 0 0 0.15 0.15 {}
L 4 -100 40 -80 40 {}
B 5 -102.5 37.5 -97.5 42.5 {name=q dir=out}
T {q} -75 34 0 0 0.15 0.15 {}
L 4 -100 80 -80 80 {}
B 5 -102.5 77.5 -97.5 82.5 {name=vdd dir=inout}
T {vdd} -75 74 0 0 0.15 0.15 {}
L 4 -100 120 -80 120 {}
B 5 -102.5 117.5 -97.5 122.5 {name=vss dir=inout}
T {vss} -75 114 0 0 0.15 0.15 {}
T {@name} 85 -175 0 0 0.2 0.2 {}
T {@symname} 85 165 0 0 0.2 0.2 {}
