v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {xo_amp: core amplifier of the Pierce oscillator} -460 -520 0 0 0.5 0.5 {}
T {MN is the transconductor. MP is its current source, with its gate pg AC-coupled to xi by CC.} -460 -470 0 0 0.25 0.25 {}
T {MR mirrors the ib reference 8:1 and sees the same swing on pg. CF filters its drain and MRB returns the drain to pg,} -460 -440 0 0 0.25 0.25 {}
T {so that the mean current of MP stays at 8 times the reference in oscillation. MRF1 and MRF2 set the DC point.} -460 -410 0 0 0.25 0.25 {}
C {iopin.sym} -400 -300 0 0 {name=p1 lab=xi}
C {iopin.sym} -400 -240 0 0 {name=p2 lab=xo}
C {ipin.sym} -400 -180 0 0 {name=p3 lab=en}
C {iopin.sym} -400 -120 0 0 {name=p4 lab=ib}
C {iopin.sym} -400 -60 0 0 {name=p5 lab=vdd}
C {iopin.sym} -400 0 0 0 {name=p6 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -300 0 0 {name=MR
l=0.5u
w=30u
ng=6
m=1
model=sg13_lv_pmos
spiceprefix=X}
N 20 -330 60 -330 {lab=vdd}
C {lab_pin.sym} 60 -330 0 1 {name=l7 sig_type=std_logic lab=vdd}
N 20 -300 60 -300 {lab=vdd}
C {lab_pin.sym} 60 -300 0 1 {name=l8 sig_type=std_logic lab=vdd}
N 20 -270 60 -270 {lab=ib}
C {lab_pin.sym} 60 -270 0 1 {name=l9 sig_type=std_logic lab=ib}
N -20 -300 -60 -300 {lab=pg}
C {lab_pin.sym} -60 -300 0 0 {name=l10 sig_type=std_logic lab=pg}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -300 0 0 {name=MP
l=0.5u
w=240u
ng=48
m=1
model=sg13_lv_pmos
spiceprefix=X}
N 320 -330 360 -330 {lab=vdd}
C {lab_pin.sym} 360 -330 0 1 {name=l11 sig_type=std_logic lab=vdd}
N 320 -300 360 -300 {lab=vdd}
C {lab_pin.sym} 360 -300 0 1 {name=l12 sig_type=std_logic lab=vdd}
N 320 -270 360 -270 {lab=xo}
C {lab_pin.sym} 360 -270 0 1 {name=l13 sig_type=std_logic lab=xo}
N 280 -300 240 -300 {lab=pg}
C {lab_pin.sym} 240 -300 0 0 {name=l14 sig_type=std_logic lab=pg}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -300 0 0 {name=MOFF
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
N 620 -330 660 -330 {lab=vdd}
C {lab_pin.sym} 660 -330 0 1 {name=l15 sig_type=std_logic lab=vdd}
N 620 -300 660 -300 {lab=vdd}
C {lab_pin.sym} 660 -300 0 1 {name=l16 sig_type=std_logic lab=vdd}
N 620 -270 660 -270 {lab=pg}
C {lab_pin.sym} 660 -270 0 1 {name=l17 sig_type=std_logic lab=pg}
N 580 -300 540 -300 {lab=en}
C {lab_pin.sym} 540 -300 0 0 {name=l18 sig_type=std_logic lab=en}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 -300 0 0 {name=MRB
l=2.5u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
N 920 -330 960 -330 {lab=ib}
C {lab_pin.sym} 960 -330 0 1 {name=l19 sig_type=std_logic lab=ib}
N 920 -300 960 -300 {lab=vdd}
C {lab_pin.sym} 960 -300 0 1 {name=l20 sig_type=std_logic lab=vdd}
N 920 -270 960 -270 {lab=pg}
C {lab_pin.sym} 960 -270 0 1 {name=l21 sig_type=std_logic lab=pg}
N 880 -300 840 -300 {lab=vss}
C {lab_pin.sym} 840 -300 0 0 {name=l22 sig_type=std_logic lab=vss}
C {dummies_pmos.sym} 1260 -300 0 0 {name=DP
w=10u
l=0.5u
ng=2
spiceprefix=X}
N 1240 -300 1200 -300 {lab=vdd}
C {lab_pin.sym} 1200 -300 0 0 {name=l23 sig_type=std_logic lab=vdd}
C {sg13g2_pr/cap_cmim.sym} 0 0 0 0 {name=CC
model=cap_cmim
w=36.46e-6
l=36.46e-6
m=1
spiceprefix=X}
N 0 -30 40 -30 {lab=pg}
C {lab_pin.sym} 40 -30 0 1 {name=l24 sig_type=std_logic lab=pg}
N 0 30 40 30 {lab=xi}
C {lab_pin.sym} 40 30 0 1 {name=l25 sig_type=std_logic lab=xi}
C {sg13g2_pr/cap_cmim.sym} 300 0 0 0 {name=CF
model=cap_cmim
w=25.765e-6
l=25.765e-6
m=1
spiceprefix=X}
N 300 -30 340 -30 {lab=ib}
C {lab_pin.sym} 340 -30 0 1 {name=l26 sig_type=std_logic lab=ib}
N 300 30 340 30 {lab=vdd}
C {lab_pin.sym} 340 30 0 1 {name=l27 sig_type=std_logic lab=vdd}
C {mim_array.sym} 600 0 0 0 {name=CL2
w=20u
l=20u
count=12
spiceprefix=X}
N 600 -30 640 -30 {lab=xi}
C {lab_pin.sym} 640 -30 0 1 {name=l28 sig_type=std_logic lab=xi}
N 600 30 640 30 {lab=vss}
C {lab_pin.sym} 640 30 0 1 {name=l29 sig_type=std_logic lab=vss}
C {mim_array.sym} 900 0 0 0 {name=CL1
w=20u
l=20u
count=13
spiceprefix=X}
N 900 -30 940 -30 {lab=xo}
C {lab_pin.sym} 940 -30 0 1 {name=l30 sig_type=std_logic lab=xo}
N 900 30 940 30 {lab=vss}
C {lab_pin.sym} 940 30 0 1 {name=l31 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 300 0 0 {name=MN
l=0.5u
w=120u
ng=24
m=1
model=sg13_lv_nmos
spiceprefix=X}
N 20 270 60 270 {lab=xo}
C {lab_pin.sym} 60 270 0 1 {name=l32 sig_type=std_logic lab=xo}
N 20 300 60 300 {lab=vss}
C {lab_pin.sym} 60 300 0 1 {name=l33 sig_type=std_logic lab=vss}
N 20 330 60 330 {lab=nf}
C {lab_pin.sym} 60 330 0 1 {name=l34 sig_type=std_logic lab=nf}
N -20 300 -60 300 {lab=xi}
C {lab_pin.sym} -60 300 0 0 {name=l35 sig_type=std_logic lab=xi}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 300 0 0 {name=MEN
l=0.13u
w=20u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X}
N 320 270 360 270 {lab=nf}
C {lab_pin.sym} 360 270 0 1 {name=l36 sig_type=std_logic lab=nf}
N 320 300 360 300 {lab=vss}
C {lab_pin.sym} 360 300 0 1 {name=l37 sig_type=std_logic lab=vss}
N 320 330 360 330 {lab=vss}
C {lab_pin.sym} 360 330 0 1 {name=l38 sig_type=std_logic lab=vss}
N 280 300 240 300 {lab=en}
C {lab_pin.sym} 240 300 0 0 {name=l39 sig_type=std_logic lab=en}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 300 0 0 {name=MRF1
l=10u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
N 620 270 660 270 {lab=xo}
C {lab_pin.sym} 660 270 0 1 {name=l40 sig_type=std_logic lab=xo}
N 620 300 660 300 {lab=vss}
C {lab_pin.sym} 660 300 0 1 {name=l41 sig_type=std_logic lab=vss}
N 620 330 660 330 {lab=rf}
C {lab_pin.sym} 660 330 0 1 {name=l42 sig_type=std_logic lab=rf}
N 580 300 540 300 {lab=en}
C {lab_pin.sym} 540 300 0 0 {name=l43 sig_type=std_logic lab=en}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 300 0 0 {name=MRF2
l=10u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
N 920 270 960 270 {lab=rf}
C {lab_pin.sym} 960 270 0 1 {name=l44 sig_type=std_logic lab=rf}
N 920 300 960 300 {lab=vss}
C {lab_pin.sym} 960 300 0 1 {name=l45 sig_type=std_logic lab=vss}
N 920 330 960 330 {lab=xi}
C {lab_pin.sym} 960 330 0 1 {name=l46 sig_type=std_logic lab=xi}
N 880 300 840 300 {lab=en}
C {lab_pin.sym} 840 300 0 0 {name=l47 sig_type=std_logic lab=en}
C {dummies_gone.sym} 1260 300 0 0 {name=DN
w=10u
l=0.5u
ng=2
spiceprefix=X}
N 1240 300 1200 300 {lab=vss}
C {lab_pin.sym} 1200 300 0 0 {name=l48 sig_type=std_logic lab=vss}
C {guard_ring.sym} 1260 -100 0 0 {name=GP
spiceprefix=X}
N 1240 -100 1200 -100 {lab=vdd}
C {lab_pin.sym} 1200 -100 0 0 {name=l49 sig_type=std_logic lab=vdd}
C {guard_ring.sym} 1260 100 0 0 {name=GN
spiceprefix=X}
N 1240 100 1200 100 {lab=vss}
C {lab_pin.sym} 1200 100 0 0 {name=l50 sig_type=std_logic lab=vss}
