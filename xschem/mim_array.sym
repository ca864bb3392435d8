v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@spiceprefix@name @pinlist @symname w=@w l=@l count=@count"
template="name=C1 w=20u l=20u count=1 spiceprefix=X"
}
V {}
S {}
E {}
L 4 0 -30 0 -5 {}
L 4 0 5 0 30 {}
L 4 -15 -5 15 -5 {}
L 4 -15 5 15 5 {}
L 4 -25 -12.5 25 -12.5 {}
L 4 -25 12.5 25 12.5 {}
L 4 -25 -12.5 -25 12.5 {}
L 4 25 -12.5 25 12.5 {}
B 5 -2.5 -32.5 2.5 -27.5 {name=top dir=inout}
B 5 -2.5 27.5 2.5 32.5 {name=bottom dir=inout}
T {@name} 30 -30 0 0 0.2 0.2 {}
T {mim_array} 30 -15 0 0 0.2 0.2 {}
T {@count x @w x @l} 30 0 0 0 0.2 0.2 {layer=13}
T {top} 5 -27.5 0 0 0.15 0.15 {layer=7}
T {bottom} 5 17.5 0 0 0.15 0.15 {layer=7}
