v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@spiceprefix@name @pinlist @symname"
template="name=TG spiceprefix=X"
}
V {}
S {}
E {}
L 4 -80 -140 80 -140 {}
L 4 80 -140 80 140 {}
L 4 80 140 -80 140 {}
L 4 -80 140 -80 -140 {}
L 4 -100 -100 -80 -100 {}
B 5 -102.5 -102.5 -97.5 -97.5 {name=a dir=inout}
T {a} -75 -106 0 0 0.15 0.15 {}
L 4 -100 -60 -80 -60 {}
B 5 -102.5 -62.5 -97.5 -57.5 {name=y dir=inout}
T {y} -75 -66 0 0 0.15 0.15 {}
L 4 -100 -20 -80 -20 {}
B 5 -102.5 -22.5 -97.5 -17.5 {name=en dir=in}
T {en} -75 -26 0 0 0.15 0.15 {}
L 4 -100 20 -80 20 {}
B 5 -102.5 17.5 -97.5 22.5 {name=enb dir=in}
T {enb} -75 14 0 0 0.15 0.15 {}
L 4 -100 60 -80 60 {}
B 5 -102.5 57.5 -97.5 62.5 {name=vdd dir=inout}
T {vdd} -75 54 0 0 0.15 0.15 {}
L 4 -100 100 -80 100 {}
B 5 -102.5 97.5 -97.5 102.5 {name=vss dir=inout}
T {vss} -75 94 0 0 0.15 0.15 {}
T {@name} 85 -155 0 0 0.2 0.2 {}
T {@symname} 85 145 0 0 0.2 0.2 {}
