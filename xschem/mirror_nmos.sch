v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Mirror of NMOS A and B with na and nb units of two fingers, w each, dummies left to the caller} -160 -200 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MA
l=l
w=w
ng=2
m=na
model=sg13_lv_nmos
spiceprefix=X}
N 20 -30 60 -30 {lab=d_a}
C {lab_pin.sym} 60 -30 0 1 {name=l1 sig_type=std_logic lab=d_a}
N 20 0 60 0 {lab=b}
C {lab_pin.sym} 60 0 0 1 {name=l2 sig_type=std_logic lab=b}
N 20 30 60 30 {lab=s}
C {lab_pin.sym} 60 30 0 1 {name=l3 sig_type=std_logic lab=s}
N -20 0 -60 0 {lab=g}
C {lab_pin.sym} -60 0 0 0 {name=l4 sig_type=std_logic lab=g}
C {sg13g2_pr/sg13_lv_nmos.sym} 240 0 0 0 {name=MB
l=l
w=w
ng=2
m=nb
model=sg13_lv_nmos
spiceprefix=X}
N 260 -30 300 -30 {lab=d_b}
C {lab_pin.sym} 300 -30 0 1 {name=l5 sig_type=std_logic lab=d_b}
N 260 0 300 0 {lab=b}
C {lab_pin.sym} 300 0 0 1 {name=l6 sig_type=std_logic lab=b}
N 260 30 300 30 {lab=s}
C {lab_pin.sym} 300 30 0 1 {name=l7 sig_type=std_logic lab=s}
N 220 0 180 0 {lab=g}
C {lab_pin.sym} 180 0 0 0 {name=l8 sig_type=std_logic lab=g}
C {iopin.sym} -160 -120 0 0 {name=p1 lab=d_a}
C {iopin.sym} -160 -100 0 0 {name=p2 lab=d_b}
C {ipin.sym} -160 -80 0 0 {name=p3 lab=g}
C {iopin.sym} -160 -60 0 0 {name=p4 lab=s}
C {iopin.sym} -160 -40 0 0 {name=p5 lab=b}
