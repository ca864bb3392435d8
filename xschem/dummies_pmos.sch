v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Dummy PMOS fingers with gate, source, drain and body on t} -160 -140 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=M1
l=l
w=w
ng=ng
m=1
model=sg13_lv_pmos
spiceprefix=X}
N 20 -30 60 -30 {lab=t}
C {lab_pin.sym} 60 -30 0 1 {name=l1 sig_type=std_logic lab=t}
N 20 0 60 0 {lab=t}
C {lab_pin.sym} 60 0 0 1 {name=l2 sig_type=std_logic lab=t}
N 20 30 60 30 {lab=t}
C {lab_pin.sym} 60 30 0 1 {name=l3 sig_type=std_logic lab=t}
N -20 0 -60 0 {lab=t}
C {lab_pin.sym} -60 0 0 0 {name=l4 sig_type=std_logic lab=t}
C {iopin.sym} -160 -60 0 0 {name=p5 lab=t}
