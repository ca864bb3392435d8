v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@spiceprefix@name @pinlist @symname"
template="name=INV spiceprefix=X"
}
V {}
S {}
E {}
L 4 -80 -100 80 -100 {}
L 4 80 -100 80 100 {}
L 4 80 100 -80 100 {}
L 4 -80 100 -80 -100 {}
L 4 -100 -60 -80 -60 {}
B 5 -102.5 -62.5 -97.5 -57.5 {name=a dir=in}
T {a} -75 -66 0 0 0.15 0.15 {}
L 4 -100 -20 -80 -20 {}
B 5 -102.5 -22.5 -97.5 -17.5 {name=y dir=out}
T {y} -75 -26 0 0 0.15 0.15 {}
L 4 -100 20 -80 20 {}
B 5 -102.5 17.5 -97.5 22.5 {name=vdd dir=inout}
T {vdd} -75 14 0 0 0.15 0.15 {}
L 4 -100 60 -80 60 {}
B 5 -102.5 57.5 -97.5 62.5 {name=vss dir=inout}
T {vss} -75 54 0 0 0.15 0.15 {}
T {@name} 85 -115 0 0 0.2 0.2 {}
T {@symname} 85 105 0 0 0.2 0.2 {}
