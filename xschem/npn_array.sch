v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {npn13G2 pair of 1 : ratio units on the substrate sub, the dummies' tie on dummy and no dummy drawn} -160 -240 0 0 0.3 0.3 {}
T {The kit's npn13G2 symbol passes only Nx, so each instance gives its own format with le and m} -160 -200 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 0 0 0 0 {name=QA
model=npn13G2
spiceprefix=X
Nx=1
le=le
we=0.07u
m=1
format="@spiceprefix@name @pinlist @model Nx=@Nx le=@le we=@we m=@m"}
N 20 -30 60 -30 {lab=c_a}
C {lab_pin.sym} 60 -30 0 1 {name=l1 sig_type=std_logic lab=c_a}
N -20 0 -60 0 {lab=b_a}
C {lab_pin.sym} -60 0 0 0 {name=l2 sig_type=std_logic lab=b_a}
N 20 30 60 30 {lab=e_a}
C {lab_pin.sym} 60 30 0 1 {name=l3 sig_type=std_logic lab=e_a}
N 20 0 60 0 {lab=sub}
C {lab_pin.sym} 60 0 0 1 {name=l4 sig_type=std_logic lab=sub}
C {sg13g2_pr/npn13G2.sym} 240 0 0 0 {name=QB
model=npn13G2
spiceprefix=X
Nx=1
le=le
we=0.07u
m=ratio
format="@spiceprefix@name @pinlist @model Nx=@Nx le=@le we=@we m=@m"}
N 260 -30 300 -30 {lab=c_b}
C {lab_pin.sym} 300 -30 0 1 {name=l5 sig_type=std_logic lab=c_b}
N 220 0 180 0 {lab=b_b}
C {lab_pin.sym} 180 0 0 0 {name=l6 sig_type=std_logic lab=b_b}
N 260 30 300 30 {lab=e_b}
C {lab_pin.sym} 300 30 0 1 {name=l7 sig_type=std_logic lab=e_b}
N 260 0 300 0 {lab=sub}
C {lab_pin.sym} 300 0 0 1 {name=l8 sig_type=std_logic lab=sub}
C {iopin.sym} -160 -140 0 0 {name=p1 lab=c_a}
C {ipin.sym} -160 -120 0 0 {name=p2 lab=b_a}
C {iopin.sym} -160 -100 0 0 {name=p3 lab=e_a}
C {iopin.sym} -160 -80 0 0 {name=p4 lab=c_b}
C {ipin.sym} -160 -60 0 0 {name=p5 lab=b_b}
C {iopin.sym} -160 -40 0 0 {name=p6 lab=e_b}
C {iopin.sym} -160 -20 0 0 {name=p7 lab=dummy}
C {iopin.sym} -160 0 0 0 {name=p8 lab=sub}
