v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@spiceprefix@name @pinlist @symname"
template="name=NOR spiceprefix=X"
}
V {}
S {}
E {}
L 4 -80 -120 80 -120 {}
L 4 80 -120 80 120 {}
L 4 80 120 -80 120 {}
L 4 -80 120 -80 -120 {}
L 4 -100 -80 -80 -80 {}
B 5 -102.5 -82.5 -97.5 -77.5 {name=a dir=in}
T {a} -75 -86 0 0 0.15 0.15 {}
L 4 -100 -40 -80 -40 {}
B 5 -102.5 -42.5 -97.5 -37.5 {name=b dir=in}
T {b} -75 -46 0 0 0.15 0.15 {}
L 4 -100 0 -80 0 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=y dir=out}
T {y} -75 -6 0 0 0.15 0.15 {}
L 4 -100 40 -80 40 {}
B 5 -102.5 37.5 -97.5 42.5 {name=vdd dir=inout}
T {vdd} -75 34 0 0 0.15 0.15 {}
L 4 -100 80 -80 80 {}
B 5 -102.5 77.5 -97.5 82.5 {name=vss dir=inout}
T {vss} -75 74 0 0 0.15 0.15 {}
T {@name} 85 -135 0 0 0.2 0.2 {}
T {@symname} 85 125 0 0 0.2 0.2 {}
