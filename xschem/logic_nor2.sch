v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {logic_nor2: two-input NOR from a and b to y} -460 -900 0 0 0.5 0.5 {}
T {Drawn by scripts/draw_logic.py from hadris.logic. Edit the table, not this file.} -460 -850 0 0 0.25 0.25 {}
T {The pmos stack has a at the bottom, next to y.} -460 -820 0 0 0.25 0.25 {}
C {ipin.sym} -400 -600 0 0 {name=p1 lab=a}
C {ipin.sym} -400 -550 0 0 {name=p2 lab=b}
C {opin.sym} -400 -500 0 0 {name=p3 lab=y}
C {iopin.sym} -400 -450 0 0 {name=p4 lab=vdd}
C {iopin.sym} -400 -400 0 0 {name=p5 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -600 0 0 {name=MNA
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
N 20 -630 60 -630 {lab=y}
C {lab_pin.sym} 60 -630 0 1 {name=l6 sig_type=std_logic lab=y}
N -20 -600 -60 -600 {lab=a}
C {lab_pin.sym} -60 -600 0 0 {name=l7 sig_type=std_logic lab=a}
N 20 -570 60 -570 {lab=vss}
C {lab_pin.sym} 60 -570 0 1 {name=l8 sig_type=std_logic lab=vss}
N 20 -600 60 -600 {lab=vss}
C {lab_pin.sym} 60 -600 0 1 {name=l9 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -600 0 0 {name=MNB
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
N 420 -630 460 -630 {lab=y}
C {lab_pin.sym} 460 -630 0 1 {name=l10 sig_type=std_logic lab=y}
N 380 -600 340 -600 {lab=b}
C {lab_pin.sym} 340 -600 0 0 {name=l11 sig_type=std_logic lab=b}
N 420 -570 460 -570 {lab=vss}
C {lab_pin.sym} 460 -570 0 1 {name=l12 sig_type=std_logic lab=vss}
N 420 -600 460 -600 {lab=vss}
C {lab_pin.sym} 460 -600 0 1 {name=l13 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -600 0 0 {name=MPA
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
N 820 -570 860 -570 {lab=y}
C {lab_pin.sym} 860 -570 0 1 {name=l14 sig_type=std_logic lab=y}
N 780 -600 740 -600 {lab=a}
C {lab_pin.sym} 740 -600 0 0 {name=l15 sig_type=std_logic lab=a}
N 820 -630 860 -630 {lab=m_stack}
C {lab_pin.sym} 860 -630 0 1 {name=l16 sig_type=std_logic lab=m_stack}
N 820 -600 860 -600 {lab=vdd}
C {lab_pin.sym} 860 -600 0 1 {name=l17 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -600 0 0 {name=MPB
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
N 1220 -570 1260 -570 {lab=m_stack}
C {lab_pin.sym} 1260 -570 0 1 {name=l18 sig_type=std_logic lab=m_stack}
N 1180 -600 1140 -600 {lab=b}
C {lab_pin.sym} 1140 -600 0 0 {name=l19 sig_type=std_logic lab=b}
N 1220 -630 1260 -630 {lab=vdd}
C {lab_pin.sym} 1260 -630 0 1 {name=l20 sig_type=std_logic lab=vdd}
N 1220 -600 1260 -600 {lab=vdd}
C {lab_pin.sym} 1260 -600 0 1 {name=l21 sig_type=std_logic lab=vdd}
