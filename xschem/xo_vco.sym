v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@spiceprefix@name @pinlist @symname"
template="name=VCO spiceprefix=X"
}
V {}
S {}
E {}
L 4 -80 -120 80 -120 {}
L 4 80 -120 80 120 {}
L 4 80 120 -80 120 {}
L 4 -80 120 -80 -120 {}
L 4 -100 -100 -80 -100 {}
B 5 -102.5 -102.5 -97.5 -97.5 {name=en dir=in}
T {en} -75 -106 0 0 0.15 0.15 {}
L 4 -100 -60 -80 -60 {}
B 5 -102.5 -62.5 -97.5 -57.5 {name=coarse dir=in}
T {coarse} -75 -66 0 0 0.15 0.15 {}
L 4 -100 -20 -80 -20 {}
B 5 -102.5 -22.5 -97.5 -17.5 {name=down dir=in}
T {down} -75 -26 0 0 0.15 0.15 {}
L 4 -100 20 -80 20 {}
B 5 -102.5 17.5 -97.5 22.5 {name=up dir=in}
T {up} -75 14 0 0 0.15 0.15 {}
L 4 -100 60 -80 60 {}
B 5 -102.5 57.5 -97.5 62.5 {name=ib_ring dir=inout}
T {ib_ring} -75 54 0 0 0.15 0.15 {}
L 4 -100 100 -80 100 {}
B 5 -102.5 97.5 -97.5 102.5 {name=ib_sweep dir=inout}
T {ib_sweep} -75 94 0 0 0.15 0.15 {}
L 4 80 -100 100 -100 {}
B 5 97.5 -102.5 102.5 -97.5 {name=xo dir=inout}
T {xo} 75 -106 0 1 0.15 0.15 {}
L 4 80 -60 100 -60 {}
B 5 97.5 -62.5 102.5 -57.5 {name=ring dir=out}
T {ring} 75 -66 0 1 0.15 0.15 {}
L 4 80 -20 100 -20 {}
B 5 97.5 -22.5 102.5 -17.5 {name=clamp dir=out}
T {clamp} 75 -26 0 1 0.15 0.15 {}
L 4 80 20 100 20 {}
B 5 97.5 17.5 102.5 22.5 {name=vctrl dir=inout}
T {vctrl} 75 14 0 1 0.15 0.15 {}
L 4 80 60 100 60 {}
B 5 97.5 57.5 102.5 62.5 {name=vco_trim dir=inout}
T {vco_trim} 75 54 0 1 0.15 0.15 {}
L 4 0 -140 0 -120 {}
B 5 -2.5 -142.5 2.5 -137.5 {name=vdd dir=inout}
L 4 0 120 0 140 {}
B 5 -2.5 137.5 2.5 142.5 {name=vss dir=inout}
T {@name} 85 -140 0 0 0.2 0.2 {}
T {@symname} 85 125 0 0 0.2 0.2 {}
