v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {rppd resistor of 10 segments of w x l in series on the substrate sub, the dummies' tie on dummy and no dummy drawn} -160 -220 0 0 0.3 0.3 {}
T {This schematic holds 10 segments for any value of segments, since xschem takes no instance count from a parameter} -160 -180 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 0 0 0 {name=R[1:10]
w=w
l=l
model=rppd
body=sub
spiceprefix=X
b=0
m=1}
N 0 -30 0 -60 {lab=a,n[1:9]}
C {lab_pin.sym} 0 -60 0 0 {name=l1 sig_type=std_logic lab=a,n[1:9]}
N 0 30 0 60 {lab=n[1:9],b}
C {lab_pin.sym} 0 60 0 0 {name=l2 sig_type=std_logic lab=n[1:9],b}
C {iopin.sym} -160 -120 0 0 {name=p1 lab=a}
C {iopin.sym} -160 -100 0 0 {name=p2 lab=b}
C {iopin.sym} -160 -80 0 0 {name=p3 lab=dummy}
C {iopin.sym} -160 -60 0 0 {name=p4 lab=sub}
