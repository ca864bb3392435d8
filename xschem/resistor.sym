v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@spiceprefix@name @pinlist @symname segments=@segments w=@w l=@l"
template="name=R1 segments=10 w=1u l=10u spiceprefix=X"
}
V {}
S {}
E {}
L 4 0 -40 0 -20 {}
L 4 0 20 0 40 {}
L 4 -10 -20 10 -20 {}
L 4 10 -20 10 20 {}
L 4 10 20 -10 20 {}
L 4 -10 20 -10 -20 {}
L 4 -30 -10 -10 -10 {}
L 4 -30 10 -10 10 {}
B 5 -2.5 -42.5 2.5 -37.5 {name=a dir=inout}
B 5 -2.5 37.5 2.5 42.5 {name=b dir=inout}
B 5 -32.5 -12.5 -27.5 -7.5 {name=dummy dir=inout}
B 5 -32.5 7.5 -27.5 12.5 {name=sub dir=inout}
T {a} 5 -37.5 0 0 0.15 0.15 {layer=7}
T {b} 5 27.5 0 0 0.15 0.15 {layer=7}
T {dummy} -27.5 -22.5 0 0 0.15 0.15 {layer=7}
T {sub} -27.5 12.5 0 0 0.15 0.15 {layer=7}
T {@name} 15 -30 0 0 0.2 0.2 {}
T {resistor} 15 -15 0 0 0.2 0.2 {}
T {@segments x @w / @l} 15 0 0 0 0.2 0.2 {layer=13}
