v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@spiceprefix@name @pinlist @symname w=@w l=@l units=@units"
template="name=M1 w=2u l=0.5u units=1 spiceprefix=X"
}
V {}
S {}
E {}
L 4 -40 -50 40 -50 {}
L 4 40 -50 40 50 {}
L 4 40 50 -40 50 {}
L 4 -40 50 -40 -50 {}
L 4 -60 -30 -40 -30 {}
T {d_a} -37.5 -42.5 0 0 0.15 0.15 {layer=7}
L 4 40 -30 60 -30 {}
T {d_b} 37.5 -42.5 0 1 0.15 0.15 {layer=7}
L 4 -60 10 -40 10 {}
T {g_a} -37.5 -2.5 0 0 0.15 0.15 {layer=7}
L 4 40 10 60 10 {}
T {g_b} 37.5 -2.5 0 1 0.15 0.15 {layer=7}
L 4 0 50 0 70 {}
T {s} 2.5 35 0 0 0.15 0.15 {layer=7}
L 4 -60 30 -40 30 {}
T {b} -37.5 17.5 0 0 0.15 0.15 {layer=7}
B 5 -62.5 -32.5 -57.5 -27.5 {name=d_a dir=inout}
B 5 57.5 -32.5 62.5 -27.5 {name=d_b dir=inout}
B 5 -62.5 7.5 -57.5 12.5 {name=g_a dir=in}
B 5 57.5 7.5 62.5 12.5 {name=g_b dir=in}
B 5 -2.5 67.5 2.5 72.5 {name=s dir=inout}
B 5 -62.5 27.5 -57.5 32.5 {name=b dir=inout}
T {@name} 45 -65 0 0 0.2 0.2 {}
T {pair_nmos} 45 55 0 0 0.2 0.2 {}
T {@units units of @w / @l} 45 70 0 0 0.2 0.2 {layer=13}
