v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@spiceprefix@name @pinlist @symname ratio=@ratio le=@le"
template="name=Q1 ratio=8 le=0.9u spiceprefix=X"
}
V {}
S {}
E {}
L 4 -40 -50 40 -50 {}
L 4 40 -50 40 50 {}
L 4 40 50 -40 50 {}
L 4 -40 50 -40 -50 {}
L 4 -60 -30 -40 -30 {}
T {c_a} -37.5 -42.5 0 0 0.15 0.15 {layer=7}
L 4 -60 0 -40 0 {}
T {b_a} -37.5 -12.5 0 0 0.15 0.15 {layer=7}
L 4 -60 30 -40 30 {}
T {e_a} -37.5 17.5 0 0 0.15 0.15 {layer=7}
L 4 40 -30 60 -30 {}
T {c_b} 37.5 -42.5 0 1 0.15 0.15 {layer=7}
L 4 40 0 60 0 {}
T {b_b} 37.5 -12.5 0 1 0.15 0.15 {layer=7}
L 4 40 30 60 30 {}
T {e_b} 37.5 17.5 0 1 0.15 0.15 {layer=7}
L 4 -20 50 -20 70 {}
T {dummy} -17.5 35 0 0 0.15 0.15 {layer=7}
L 4 20 50 20 70 {}
T {sub} 22.5 35 0 0 0.15 0.15 {layer=7}
B 5 -62.5 -32.5 -57.5 -27.5 {name=c_a dir=inout}
B 5 -62.5 -2.5 -57.5 2.5 {name=b_a dir=in}
B 5 -62.5 27.5 -57.5 32.5 {name=e_a dir=inout}
B 5 57.5 -32.5 62.5 -27.5 {name=c_b dir=inout}
B 5 57.5 -2.5 62.5 2.5 {name=b_b dir=in}
B 5 57.5 27.5 62.5 32.5 {name=e_b dir=inout}
B 5 -22.5 67.5 -17.5 72.5 {name=dummy dir=inout}
B 5 17.5 67.5 22.5 72.5 {name=sub dir=inout}
T {@name} 45 -65 0 0 0.2 0.2 {}
T {npn_array} 45 55 0 0 0.2 0.2 {}
T {1 : @ratio npn13G2, le = @le} 45 70 0 0 0.2 0.2 {layer=13}
