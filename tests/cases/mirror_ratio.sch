v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Two NMOS mirrors, 1:3 and 3:1, each with its gate on d_a, for the ratio test} -160 -260 0 0 0.3 0.3 {}
C {mirror_nmos.sym} 0 0 0 0 {name=M1 w=2u l=0.5u na=1 nb=3 spiceprefix=X}
C {lab_pin.sym} -60 -30 0 0 {name=l1 sig_type=std_logic lab=a1}
C {lab_pin.sym} -60 0 0 0 {name=l2 sig_type=std_logic lab=a1}
C {lab_pin.sym} 60 -30 0 1 {name=l3 sig_type=std_logic lab=b1}
C {lab_pin.sym} 0 70 0 0 {name=l4 sig_type=std_logic lab=vss}
C {lab_pin.sym} 60 30 0 1 {name=l5 sig_type=std_logic lab=vss}
C {mirror_nmos.sym} 300 0 0 0 {name=M2 w=2u l=0.5u na=3 nb=1 spiceprefix=X}
C {lab_pin.sym} 240 -30 0 0 {name=l6 sig_type=std_logic lab=a2}
C {lab_pin.sym} 240 0 0 0 {name=l7 sig_type=std_logic lab=a2}
C {lab_pin.sym} 360 -30 0 1 {name=l8 sig_type=std_logic lab=b2}
C {lab_pin.sym} 300 70 0 0 {name=l9 sig_type=std_logic lab=vss}
C {lab_pin.sym} 360 30 0 1 {name=l10 sig_type=std_logic lab=vss}
C {iopin.sym} -160 -200 0 0 {name=p1 lab=a1}
C {iopin.sym} -160 -180 0 0 {name=p2 lab=b1}
C {iopin.sym} -160 -160 0 0 {name=p3 lab=a2}
C {iopin.sym} -160 -140 0 0 {name=p4 lab=b2}
C {iopin.sym} -160 -120 0 0 {name=p5 lab=vss}
