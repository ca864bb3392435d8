v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {logic_tgate: transmission gate between a and y, closed while en is high and enb low} -460 -900 0 0 0.5 0.5 {}
T {Drawn by scripts/draw_logic.py from hadris.logic. Edit the table, not this file.} -460 -850 0 0 0.25 0.25 {}
C {iopin.sym} -400 -600 0 0 {name=p1 lab=a}
C {iopin.sym} -400 -550 0 0 {name=p2 lab=y}
C {ipin.sym} -400 -500 0 0 {name=p3 lab=en}
C {ipin.sym} -400 -450 0 0 {name=p4 lab=enb}
C {iopin.sym} -400 -400 0 0 {name=p5 lab=vdd}
C {iopin.sym} -400 -350 0 0 {name=p6 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -600 0 0 {name=MN
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
N 20 -630 60 -630 {lab=y}
C {lab_pin.sym} 60 -630 0 1 {name=l7 sig_type=std_logic lab=y}
N -20 -600 -60 -600 {lab=en}
C {lab_pin.sym} -60 -600 0 0 {name=l8 sig_type=std_logic lab=en}
N 20 -570 60 -570 {lab=a}
C {lab_pin.sym} 60 -570 0 1 {name=l9 sig_type=std_logic lab=a}
N 20 -600 60 -600 {lab=vss}
C {lab_pin.sym} 60 -600 0 1 {name=l10 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -600 0 0 {name=MP
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
N 420 -570 460 -570 {lab=y}
C {lab_pin.sym} 460 -570 0 1 {name=l11 sig_type=std_logic lab=y}
N 380 -600 340 -600 {lab=enb}
C {lab_pin.sym} 340 -600 0 0 {name=l12 sig_type=std_logic lab=enb}
N 420 -630 460 -630 {lab=a}
C {lab_pin.sym} 460 -630 0 1 {name=l13 sig_type=std_logic lab=a}
N 420 -600 460 -600 {lab=vdd}
C {lab_pin.sym} 460 -600 0 1 {name=l14 sig_type=std_logic lab=vdd}
