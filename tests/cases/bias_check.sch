v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {A 1:8 npn array as two diodes and a 10-segment resistor to vss, for the bias primitives' netlist test} -160 -260 0 0 0.3 0.3 {}
C {npn_array.sym} 0 0 0 0 {name=Q1 ratio=8 le=0.9u spiceprefix=X}
C {lab_pin.sym} -60 -30 0 0 {name=l1 sig_type=std_logic lab=a}
C {lab_pin.sym} -60 0 0 0 {name=l2 sig_type=std_logic lab=a}
C {lab_pin.sym} -60 30 0 0 {name=l3 sig_type=std_logic lab=vss}
C {lab_pin.sym} 60 -30 0 1 {name=l4 sig_type=std_logic lab=b}
C {lab_pin.sym} 60 0 0 1 {name=l5 sig_type=std_logic lab=b}
C {lab_pin.sym} 60 30 0 1 {name=l6 sig_type=std_logic lab=vss}
C {lab_pin.sym} -20 70 0 0 {name=l7 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 70 0 0 {name=l12 sig_type=std_logic lab=vss}
C {resistor.sym} 300 0 0 0 {name=R1 segments=10 w=1u l=10u spiceprefix=X}
C {lab_pin.sym} 300 -40 0 0 {name=l8 sig_type=std_logic lab=r}
C {lab_pin.sym} 300 40 0 0 {name=l9 sig_type=std_logic lab=vss}
C {lab_pin.sym} 270 -10 0 0 {name=l10 sig_type=std_logic lab=vss}
C {lab_pin.sym} 270 10 0 0 {name=l11 sig_type=std_logic lab=vss}
C {iopin.sym} -160 -200 0 0 {name=p1 lab=a}
C {iopin.sym} -160 -180 0 0 {name=p2 lab=b}
C {iopin.sym} -160 -160 0 0 {name=p3 lab=r}
C {iopin.sym} -160 -140 0 0 {name=p4 lab=vss}
