v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {logic_dffr: master-slave D flip-flop with an asynchronous active-low reset} -460 -900 0 0 0.5 0.5 {}
T {Drawn by scripts/draw_logic.py from hadris.logic. Edit the table, not this file.} -460 -850 0 0 0.25 0.25 {}
T {q takes d on the rising edge of clk and is held low while rn is low.} -460 -820 0 0 0.25 0.25 {}
T {The master is open while clk is low, the slave while clk is high, and one inverter makes clkb.} -460 -790 0 0 0.25 0.25 {}
T {Each latch keeps its state through a NAND with rn, which forces the master's output high and the slave's output q low.} -460 -760 0 0 0.25 0.25 {}
C {ipin.sym} -400 -600 0 0 {name=p1 lab=d}
C {ipin.sym} -400 -550 0 0 {name=p2 lab=clk}
C {ipin.sym} -400 -500 0 0 {name=p3 lab=rn}
C {opin.sym} -400 -450 0 0 {name=p4 lab=q}
C {iopin.sym} -400 -400 0 0 {name=p5 lab=vdd}
C {iopin.sym} -400 -350 0 0 {name=p6 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -600 0 0 {name=MCN
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
N 20 -630 60 -630 {lab=m_clkb}
C {lab_pin.sym} 60 -630 0 1 {name=l7 sig_type=std_logic lab=m_clkb}
N -20 -600 -60 -600 {lab=clk}
C {lab_pin.sym} -60 -600 0 0 {name=l8 sig_type=std_logic lab=clk}
N 20 -570 60 -570 {lab=vss}
C {lab_pin.sym} 60 -570 0 1 {name=l9 sig_type=std_logic lab=vss}
N 20 -600 60 -600 {lab=vss}
C {lab_pin.sym} 60 -600 0 1 {name=l10 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -600 0 0 {name=MCP
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
N 420 -570 460 -570 {lab=m_clkb}
C {lab_pin.sym} 460 -570 0 1 {name=l11 sig_type=std_logic lab=m_clkb}
N 380 -600 340 -600 {lab=clk}
C {lab_pin.sym} 340 -600 0 0 {name=l12 sig_type=std_logic lab=clk}
N 420 -630 460 -630 {lab=vdd}
C {lab_pin.sym} 460 -630 0 1 {name=l13 sig_type=std_logic lab=vdd}
N 420 -600 460 -600 {lab=vdd}
C {lab_pin.sym} 460 -600 0 1 {name=l14 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 -600 0 0 {name=MDN
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
N 820 -630 860 -630 {lab=m_master}
C {lab_pin.sym} 860 -630 0 1 {name=l15 sig_type=std_logic lab=m_master}
N 780 -600 740 -600 {lab=m_clkb}
C {lab_pin.sym} 740 -600 0 0 {name=l16 sig_type=std_logic lab=m_clkb}
N 820 -570 860 -570 {lab=d}
C {lab_pin.sym} 860 -570 0 1 {name=l17 sig_type=std_logic lab=d}
N 820 -600 860 -600 {lab=vss}
C {lab_pin.sym} 860 -600 0 1 {name=l18 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -600 0 0 {name=MDP
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
N 1220 -570 1260 -570 {lab=m_master}
C {lab_pin.sym} 1260 -570 0 1 {name=l19 sig_type=std_logic lab=m_master}
N 1180 -600 1140 -600 {lab=clk}
C {lab_pin.sym} 1140 -600 0 0 {name=l20 sig_type=std_logic lab=clk}
N 1220 -630 1260 -630 {lab=d}
C {lab_pin.sym} 1260 -630 0 1 {name=l21 sig_type=std_logic lab=d}
N 1220 -600 1260 -600 {lab=vdd}
C {lab_pin.sym} 1260 -600 0 1 {name=l22 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 -600 0 0 {name=MMNA
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
N 1620 -630 1660 -630 {lab=m_masterb}
C {lab_pin.sym} 1660 -630 0 1 {name=l23 sig_type=std_logic lab=m_masterb}
N 1580 -600 1540 -600 {lab=m_master}
C {lab_pin.sym} 1540 -600 0 0 {name=l24 sig_type=std_logic lab=m_master}
N 1620 -570 1660 -570 {lab=mm_stack}
C {lab_pin.sym} 1660 -570 0 1 {name=l25 sig_type=std_logic lab=mm_stack}
N 1620 -600 1660 -600 {lab=vss}
C {lab_pin.sym} 1660 -600 0 1 {name=l26 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 -600 0 0 {name=MMNB
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
N 2020 -630 2060 -630 {lab=mm_stack}
C {lab_pin.sym} 2060 -630 0 1 {name=l27 sig_type=std_logic lab=mm_stack}
N 1980 -600 1940 -600 {lab=rn}
C {lab_pin.sym} 1940 -600 0 0 {name=l28 sig_type=std_logic lab=rn}
N 2020 -570 2060 -570 {lab=vss}
C {lab_pin.sym} 2060 -570 0 1 {name=l29 sig_type=std_logic lab=vss}
N 2020 -600 2060 -600 {lab=vss}
C {lab_pin.sym} 2060 -600 0 1 {name=l30 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -350 0 0 {name=MMPA
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
N 20 -320 60 -320 {lab=m_masterb}
C {lab_pin.sym} 60 -320 0 1 {name=l31 sig_type=std_logic lab=m_masterb}
N -20 -350 -60 -350 {lab=m_master}
C {lab_pin.sym} -60 -350 0 0 {name=l32 sig_type=std_logic lab=m_master}
N 20 -380 60 -380 {lab=vdd}
C {lab_pin.sym} 60 -380 0 1 {name=l33 sig_type=std_logic lab=vdd}
N 20 -350 60 -350 {lab=vdd}
C {lab_pin.sym} 60 -350 0 1 {name=l34 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -350 0 0 {name=MMPB
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
N 420 -320 460 -320 {lab=m_masterb}
C {lab_pin.sym} 460 -320 0 1 {name=l35 sig_type=std_logic lab=m_masterb}
N 380 -350 340 -350 {lab=rn}
C {lab_pin.sym} 340 -350 0 0 {name=l36 sig_type=std_logic lab=rn}
N 420 -380 460 -380 {lab=vdd}
C {lab_pin.sym} 460 -380 0 1 {name=l37 sig_type=std_logic lab=vdd}
N 420 -350 460 -350 {lab=vdd}
C {lab_pin.sym} 460 -350 0 1 {name=l38 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 -350 0 0 {name=MHN
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
N 820 -380 860 -380 {lab=m_masterf}
C {lab_pin.sym} 860 -380 0 1 {name=l39 sig_type=std_logic lab=m_masterf}
N 780 -350 740 -350 {lab=m_masterb}
C {lab_pin.sym} 740 -350 0 0 {name=l40 sig_type=std_logic lab=m_masterb}
N 820 -320 860 -320 {lab=vss}
C {lab_pin.sym} 860 -320 0 1 {name=l41 sig_type=std_logic lab=vss}
N 820 -350 860 -350 {lab=vss}
C {lab_pin.sym} 860 -350 0 1 {name=l42 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -350 0 0 {name=MHP
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
N 1220 -320 1260 -320 {lab=m_masterf}
C {lab_pin.sym} 1260 -320 0 1 {name=l43 sig_type=std_logic lab=m_masterf}
N 1180 -350 1140 -350 {lab=m_masterb}
C {lab_pin.sym} 1140 -350 0 0 {name=l44 sig_type=std_logic lab=m_masterb}
N 1220 -380 1260 -380 {lab=vdd}
C {lab_pin.sym} 1260 -380 0 1 {name=l45 sig_type=std_logic lab=vdd}
N 1220 -350 1260 -350 {lab=vdd}
C {lab_pin.sym} 1260 -350 0 1 {name=l46 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 -350 0 0 {name=MFN
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
N 1620 -380 1660 -380 {lab=m_master}
C {lab_pin.sym} 1660 -380 0 1 {name=l47 sig_type=std_logic lab=m_master}
N 1580 -350 1540 -350 {lab=clk}
C {lab_pin.sym} 1540 -350 0 0 {name=l48 sig_type=std_logic lab=clk}
N 1620 -320 1660 -320 {lab=m_masterf}
C {lab_pin.sym} 1660 -320 0 1 {name=l49 sig_type=std_logic lab=m_masterf}
N 1620 -350 1660 -350 {lab=vss}
C {lab_pin.sym} 1660 -350 0 1 {name=l50 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 -350 0 0 {name=MFP
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
N 2020 -320 2060 -320 {lab=m_master}
C {lab_pin.sym} 2060 -320 0 1 {name=l51 sig_type=std_logic lab=m_master}
N 1980 -350 1940 -350 {lab=m_clkb}
C {lab_pin.sym} 1940 -350 0 0 {name=l52 sig_type=std_logic lab=m_clkb}
N 2020 -380 2060 -380 {lab=m_masterf}
C {lab_pin.sym} 2060 -380 0 1 {name=l53 sig_type=std_logic lab=m_masterf}
N 2020 -350 2060 -350 {lab=vdd}
C {lab_pin.sym} 2060 -350 0 1 {name=l54 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -100 0 0 {name=MTN
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
N 20 -130 60 -130 {lab=m_slave}
C {lab_pin.sym} 60 -130 0 1 {name=l55 sig_type=std_logic lab=m_slave}
N -20 -100 -60 -100 {lab=clk}
C {lab_pin.sym} -60 -100 0 0 {name=l56 sig_type=std_logic lab=clk}
N 20 -70 60 -70 {lab=m_masterb}
C {lab_pin.sym} 60 -70 0 1 {name=l57 sig_type=std_logic lab=m_masterb}
N 20 -100 60 -100 {lab=vss}
C {lab_pin.sym} 60 -100 0 1 {name=l58 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -100 0 0 {name=MTP
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
N 420 -70 460 -70 {lab=m_slave}
C {lab_pin.sym} 460 -70 0 1 {name=l59 sig_type=std_logic lab=m_slave}
N 380 -100 340 -100 {lab=m_clkb}
C {lab_pin.sym} 340 -100 0 0 {name=l60 sig_type=std_logic lab=m_clkb}
N 420 -130 460 -130 {lab=m_masterb}
C {lab_pin.sym} 460 -130 0 1 {name=l61 sig_type=std_logic lab=m_masterb}
N 420 -100 460 -100 {lab=vdd}
C {lab_pin.sym} 460 -100 0 1 {name=l62 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 -100 0 0 {name=MON
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
N 820 -130 860 -130 {lab=q}
C {lab_pin.sym} 860 -130 0 1 {name=l63 sig_type=std_logic lab=q}
N 780 -100 740 -100 {lab=m_slave}
C {lab_pin.sym} 740 -100 0 0 {name=l64 sig_type=std_logic lab=m_slave}
N 820 -70 860 -70 {lab=vss}
C {lab_pin.sym} 860 -70 0 1 {name=l65 sig_type=std_logic lab=vss}
N 820 -100 860 -100 {lab=vss}
C {lab_pin.sym} 860 -100 0 1 {name=l66 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -100 0 0 {name=MOP
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
N 1220 -70 1260 -70 {lab=q}
C {lab_pin.sym} 1260 -70 0 1 {name=l67 sig_type=std_logic lab=q}
N 1180 -100 1140 -100 {lab=m_slave}
C {lab_pin.sym} 1140 -100 0 0 {name=l68 sig_type=std_logic lab=m_slave}
N 1220 -130 1260 -130 {lab=vdd}
C {lab_pin.sym} 1260 -130 0 1 {name=l69 sig_type=std_logic lab=vdd}
N 1220 -100 1260 -100 {lab=vdd}
C {lab_pin.sym} 1260 -100 0 1 {name=l70 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 -100 0 0 {name=MRNA
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
N 1620 -130 1660 -130 {lab=m_slavef}
C {lab_pin.sym} 1660 -130 0 1 {name=l71 sig_type=std_logic lab=m_slavef}
N 1580 -100 1540 -100 {lab=q}
C {lab_pin.sym} 1540 -100 0 0 {name=l72 sig_type=std_logic lab=q}
N 1620 -70 1660 -70 {lab=mr_stack}
C {lab_pin.sym} 1660 -70 0 1 {name=l73 sig_type=std_logic lab=mr_stack}
N 1620 -100 1660 -100 {lab=vss}
C {lab_pin.sym} 1660 -100 0 1 {name=l74 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 -100 0 0 {name=MRNB
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
N 2020 -130 2060 -130 {lab=mr_stack}
C {lab_pin.sym} 2060 -130 0 1 {name=l75 sig_type=std_logic lab=mr_stack}
N 1980 -100 1940 -100 {lab=rn}
C {lab_pin.sym} 1940 -100 0 0 {name=l76 sig_type=std_logic lab=rn}
N 2020 -70 2060 -70 {lab=vss}
C {lab_pin.sym} 2060 -70 0 1 {name=l77 sig_type=std_logic lab=vss}
N 2020 -100 2060 -100 {lab=vss}
C {lab_pin.sym} 2060 -100 0 1 {name=l78 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 150 0 0 {name=MRPA
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
N 20 180 60 180 {lab=m_slavef}
C {lab_pin.sym} 60 180 0 1 {name=l79 sig_type=std_logic lab=m_slavef}
N -20 150 -60 150 {lab=q}
C {lab_pin.sym} -60 150 0 0 {name=l80 sig_type=std_logic lab=q}
N 20 120 60 120 {lab=vdd}
C {lab_pin.sym} 60 120 0 1 {name=l81 sig_type=std_logic lab=vdd}
N 20 150 60 150 {lab=vdd}
C {lab_pin.sym} 60 150 0 1 {name=l82 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 150 0 0 {name=MRPB
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
N 420 180 460 180 {lab=m_slavef}
C {lab_pin.sym} 460 180 0 1 {name=l83 sig_type=std_logic lab=m_slavef}
N 380 150 340 150 {lab=rn}
C {lab_pin.sym} 340 150 0 0 {name=l84 sig_type=std_logic lab=rn}
N 420 120 460 120 {lab=vdd}
C {lab_pin.sym} 460 120 0 1 {name=l85 sig_type=std_logic lab=vdd}
N 420 150 460 150 {lab=vdd}
C {lab_pin.sym} 460 150 0 1 {name=l86 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 150 0 0 {name=MKN
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
N 820 120 860 120 {lab=m_slave}
C {lab_pin.sym} 860 120 0 1 {name=l87 sig_type=std_logic lab=m_slave}
N 780 150 740 150 {lab=m_clkb}
C {lab_pin.sym} 740 150 0 0 {name=l88 sig_type=std_logic lab=m_clkb}
N 820 180 860 180 {lab=m_slavef}
C {lab_pin.sym} 860 180 0 1 {name=l89 sig_type=std_logic lab=m_slavef}
N 820 150 860 150 {lab=vss}
C {lab_pin.sym} 860 150 0 1 {name=l90 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 150 0 0 {name=MKP
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
N 1220 180 1260 180 {lab=m_slave}
C {lab_pin.sym} 1260 180 0 1 {name=l91 sig_type=std_logic lab=m_slave}
N 1180 150 1140 150 {lab=clk}
C {lab_pin.sym} 1140 150 0 0 {name=l92 sig_type=std_logic lab=clk}
N 1220 120 1260 120 {lab=m_slavef}
C {lab_pin.sym} 1260 120 0 1 {name=l93 sig_type=std_logic lab=m_slavef}
N 1220 150 1260 150 {lab=vdd}
C {lab_pin.sym} 1260 150 0 1 {name=l94 sig_type=std_logic lab=vdd}
