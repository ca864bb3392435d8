v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@spiceprefix@name @pinlist @symname w=@w l=@l ng=@ng"
template="name=D1 w=10u l=0.5u ng=2 spiceprefix=X"
}
V {}
S {}
E {}
L 4 -20 0 -5 0 {}
L 4 -5 -20 -5 20 {}
L 4 5 -20 5 20 {}
L 4 -5 -20 5 -20 {}
L 4 -5 20 5 20 {}
B 5 -22.5 -2.5 -17.5 2.5 {name=t dir=inout}
T {@name} 10 -25 0 0 0.2 0.2 {}
T {dummies_nmos} 10 -10 0 0 0.2 0.2 {}
T {@ng x (@w / @ng) / @l} 10 5 0 0 0.2 0.2 {layer=13}
T {t} -17.5 -12.5 0 0 0.15 0.15 {layer=7}
