v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {xo_clk: clock squarer from xi to clk_out} -460 -900 0 0 0.5 0.5 {}
T {Drawn by scripts/draw_xo_clk.py from its device table. Edit the table, not this file.} -460 -850 0 0 0.25 0.25 {}
T {CC couples xi onto g1, the input of the first stage MP1 and MN1, whose current MS1 takes from the diode MPD at three times ib_clk.} -460 -820 0 0 0.25 0.25 {}
T {The replica MPR and MNR, starved by MSR, sits at the first stage's trip point vtrip, and the transmission gate MRB and MRBP holds the mean of g1 there.} -460 -790 0 0 0.25 0.25 {}
T {MN2 and MP2, the NAND MNA and MPA with ready, and MN4 and MP4 square o1 into clk_out.} -460 -760 0 0 0.25 0.25 {}
T {ready low opens MSW, lets MPU turn the starve mirror off, pulls vtrip and o1 low through MVL and MOD, and holds clk_out low.} -460 -730 0 0 0.25 0.25 {}
C {iopin.sym} -400 -600 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -550 0 0 {name=p2 lab=vss}
C {iopin.sym} -400 -500 0 0 {name=p3 lab=xi}
C {ipin.sym} -400 -450 0 0 {name=p4 lab=ready}
C {iopin.sym} -400 -400 0 0 {name=p5 lab=ib_clk}
C {opin.sym} -400 -350 0 0 {name=p6 lab=clk_out}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -600 0 0 {name=MPD
l=2u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
N 20 -570 60 -570 {lab=pd}
C {lab_pin.sym} 60 -570 0 1 {name=l7 sig_type=std_logic lab=pd}
N -20 -600 -60 -600 {lab=pd}
C {lab_pin.sym} -60 -600 0 0 {name=l8 sig_type=std_logic lab=pd}
N 20 -630 60 -630 {lab=vdd}
C {lab_pin.sym} 60 -630 0 1 {name=l9 sig_type=std_logic lab=vdd}
N 20 -600 60 -600 {lab=vdd}
C {lab_pin.sym} 60 -600 0 1 {name=l10 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -600 0 0 {name=MSW
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
N 420 -630 460 -630 {lab=pd}
C {lab_pin.sym} 460 -630 0 1 {name=l11 sig_type=std_logic lab=pd}
N 380 -600 340 -600 {lab=ready}
C {lab_pin.sym} 340 -600 0 0 {name=l12 sig_type=std_logic lab=ready}
N 420 -570 460 -570 {lab=ib_clk}
C {lab_pin.sym} 460 -570 0 1 {name=l13 sig_type=std_logic lab=ib_clk}
N 420 -600 460 -600 {lab=vss}
C {lab_pin.sym} 460 -600 0 1 {name=l14 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -600 0 0 {name=MPU
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
N 820 -570 860 -570 {lab=pd}
C {lab_pin.sym} 860 -570 0 1 {name=l15 sig_type=std_logic lab=pd}
N 780 -600 740 -600 {lab=ready}
C {lab_pin.sym} 740 -600 0 0 {name=l16 sig_type=std_logic lab=ready}
N 820 -630 860 -630 {lab=vdd}
C {lab_pin.sym} 860 -630 0 1 {name=l17 sig_type=std_logic lab=vdd}
N 820 -600 860 -600 {lab=vdd}
C {lab_pin.sym} 860 -600 0 1 {name=l18 sig_type=std_logic lab=vdd}
C {sg13g2_pr/cap_cmim.sym} 1200 -600 0 0 {name=CC
model=cap_cmim
w=9.0e-6
l=4.0e-6
m=1
spiceprefix=X}
N 1200 -630 1240 -630 {lab=g1}
C {lab_pin.sym} 1240 -630 0 1 {name=l19 sig_type=std_logic lab=g1}
N 1200 -570 1240 -570 {lab=xi}
C {lab_pin.sym} 1240 -570 0 1 {name=l20 sig_type=std_logic lab=xi}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 -600 0 0 {name=MS1
l=2u
w=6u
ng=3
m=1
model=sg13_lv_pmos
spiceprefix=X}
N 1620 -570 1660 -570 {lab=s1}
C {lab_pin.sym} 1660 -570 0 1 {name=l21 sig_type=std_logic lab=s1}
N 1580 -600 1540 -600 {lab=pd}
C {lab_pin.sym} 1540 -600 0 0 {name=l22 sig_type=std_logic lab=pd}
N 1620 -630 1660 -630 {lab=vdd}
C {lab_pin.sym} 1660 -630 0 1 {name=l23 sig_type=std_logic lab=vdd}
N 1620 -600 1660 -600 {lab=vdd}
C {lab_pin.sym} 1660 -600 0 1 {name=l24 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 -600 0 0 {name=MP1
l=0.13u
w=2.4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
N 2020 -570 2060 -570 {lab=o1}
C {lab_pin.sym} 2060 -570 0 1 {name=l25 sig_type=std_logic lab=o1}
N 1980 -600 1940 -600 {lab=g1}
C {lab_pin.sym} 1940 -600 0 0 {name=l26 sig_type=std_logic lab=g1}
N 2020 -630 2060 -630 {lab=s1}
C {lab_pin.sym} 2060 -630 0 1 {name=l27 sig_type=std_logic lab=s1}
N 2020 -600 2060 -600 {lab=vdd}
C {lab_pin.sym} 2060 -600 0 1 {name=l28 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -350 0 0 {name=MN1
l=0.13u
w=1.2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
N 20 -380 60 -380 {lab=o1}
C {lab_pin.sym} 60 -380 0 1 {name=l29 sig_type=std_logic lab=o1}
N -20 -350 -60 -350 {lab=g1}
C {lab_pin.sym} -60 -350 0 0 {name=l30 sig_type=std_logic lab=g1}
N 20 -320 60 -320 {lab=vss}
C {lab_pin.sym} 60 -320 0 1 {name=l31 sig_type=std_logic lab=vss}
N 20 -350 60 -350 {lab=vss}
C {lab_pin.sym} 60 -350 0 1 {name=l32 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -350 0 0 {name=MSR
l=2u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
N 420 -320 460 -320 {lab=sr}
C {lab_pin.sym} 460 -320 0 1 {name=l33 sig_type=std_logic lab=sr}
N 380 -350 340 -350 {lab=pd}
C {lab_pin.sym} 340 -350 0 0 {name=l34 sig_type=std_logic lab=pd}
N 420 -380 460 -380 {lab=vdd}
C {lab_pin.sym} 460 -380 0 1 {name=l35 sig_type=std_logic lab=vdd}
N 420 -350 460 -350 {lab=vdd}
C {lab_pin.sym} 460 -350 0 1 {name=l36 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -350 0 0 {name=MPR
l=0.13u
w=0.4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
N 820 -320 860 -320 {lab=vtrip}
C {lab_pin.sym} 860 -320 0 1 {name=l37 sig_type=std_logic lab=vtrip}
N 780 -350 740 -350 {lab=vtrip}
C {lab_pin.sym} 740 -350 0 0 {name=l38 sig_type=std_logic lab=vtrip}
N 820 -380 860 -380 {lab=sr}
C {lab_pin.sym} 860 -380 0 1 {name=l39 sig_type=std_logic lab=sr}
N 820 -350 860 -350 {lab=vdd}
C {lab_pin.sym} 860 -350 0 1 {name=l40 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 -350 0 0 {name=MNR
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
N 1220 -380 1260 -380 {lab=vtrip}
C {lab_pin.sym} 1260 -380 0 1 {name=l41 sig_type=std_logic lab=vtrip}
N 1180 -350 1140 -350 {lab=vtrip}
C {lab_pin.sym} 1140 -350 0 0 {name=l42 sig_type=std_logic lab=vtrip}
N 1220 -320 1260 -320 {lab=vss}
C {lab_pin.sym} 1260 -320 0 1 {name=l43 sig_type=std_logic lab=vss}
N 1220 -350 1260 -350 {lab=vss}
C {lab_pin.sym} 1260 -350 0 1 {name=l44 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 -350 0 0 {name=MRB
l=10u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
N 1620 -380 1660 -380 {lab=g1}
C {lab_pin.sym} 1660 -380 0 1 {name=l45 sig_type=std_logic lab=g1}
N 1580 -350 1540 -350 {lab=vdd}
C {lab_pin.sym} 1540 -350 0 0 {name=l46 sig_type=std_logic lab=vdd}
N 1620 -320 1660 -320 {lab=vtrip}
C {lab_pin.sym} 1660 -320 0 1 {name=l47 sig_type=std_logic lab=vtrip}
N 1620 -350 1660 -350 {lab=vss}
C {lab_pin.sym} 1660 -350 0 1 {name=l48 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 -350 0 0 {name=MRBP
l=3.5u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
N 2020 -320 2060 -320 {lab=g1}
C {lab_pin.sym} 2060 -320 0 1 {name=l49 sig_type=std_logic lab=g1}
N 1980 -350 1940 -350 {lab=vss}
C {lab_pin.sym} 1940 -350 0 0 {name=l50 sig_type=std_logic lab=vss}
N 2020 -380 2060 -380 {lab=vtrip}
C {lab_pin.sym} 2060 -380 0 1 {name=l51 sig_type=std_logic lab=vtrip}
N 2020 -350 2060 -350 {lab=vdd}
C {lab_pin.sym} 2060 -350 0 1 {name=l52 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -100 0 0 {name=MRIN
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
N 20 -130 60 -130 {lab=readyb}
C {lab_pin.sym} 60 -130 0 1 {name=l53 sig_type=std_logic lab=readyb}
N -20 -100 -60 -100 {lab=ready}
C {lab_pin.sym} -60 -100 0 0 {name=l54 sig_type=std_logic lab=ready}
N 20 -70 60 -70 {lab=vss}
C {lab_pin.sym} 60 -70 0 1 {name=l55 sig_type=std_logic lab=vss}
N 20 -100 60 -100 {lab=vss}
C {lab_pin.sym} 60 -100 0 1 {name=l56 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -100 0 0 {name=MRIP
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
N 420 -70 460 -70 {lab=readyb}
C {lab_pin.sym} 460 -70 0 1 {name=l57 sig_type=std_logic lab=readyb}
N 380 -100 340 -100 {lab=ready}
C {lab_pin.sym} 340 -100 0 0 {name=l58 sig_type=std_logic lab=ready}
N 420 -130 460 -130 {lab=vdd}
C {lab_pin.sym} 460 -130 0 1 {name=l59 sig_type=std_logic lab=vdd}
N 420 -100 460 -100 {lab=vdd}
C {lab_pin.sym} 460 -100 0 1 {name=l60 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 -100 0 0 {name=MVL
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
N 820 -130 860 -130 {lab=vtrip}
C {lab_pin.sym} 860 -130 0 1 {name=l61 sig_type=std_logic lab=vtrip}
N 780 -100 740 -100 {lab=readyb}
C {lab_pin.sym} 740 -100 0 0 {name=l62 sig_type=std_logic lab=readyb}
N 820 -70 860 -70 {lab=vss}
C {lab_pin.sym} 860 -70 0 1 {name=l63 sig_type=std_logic lab=vss}
N 820 -100 860 -100 {lab=vss}
C {lab_pin.sym} 860 -100 0 1 {name=l64 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 -100 0 0 {name=MOD
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
N 1220 -130 1260 -130 {lab=o1}
C {lab_pin.sym} 1260 -130 0 1 {name=l65 sig_type=std_logic lab=o1}
N 1180 -100 1140 -100 {lab=readyb}
C {lab_pin.sym} 1140 -100 0 0 {name=l66 sig_type=std_logic lab=readyb}
N 1220 -70 1260 -70 {lab=vss}
C {lab_pin.sym} 1260 -70 0 1 {name=l67 sig_type=std_logic lab=vss}
N 1220 -100 1260 -100 {lab=vss}
C {lab_pin.sym} 1260 -100 0 1 {name=l68 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 -100 0 0 {name=MN2
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
N 1620 -130 1660 -130 {lab=o2}
C {lab_pin.sym} 1660 -130 0 1 {name=l69 sig_type=std_logic lab=o2}
N 1580 -100 1540 -100 {lab=o1}
C {lab_pin.sym} 1540 -100 0 0 {name=l70 sig_type=std_logic lab=o1}
N 1620 -70 1660 -70 {lab=vss}
C {lab_pin.sym} 1660 -70 0 1 {name=l71 sig_type=std_logic lab=vss}
N 1620 -100 1660 -100 {lab=vss}
C {lab_pin.sym} 1660 -100 0 1 {name=l72 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 -100 0 0 {name=MP2
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
N 2020 -70 2060 -70 {lab=o2}
C {lab_pin.sym} 2060 -70 0 1 {name=l73 sig_type=std_logic lab=o2}
N 1980 -100 1940 -100 {lab=o1}
C {lab_pin.sym} 1940 -100 0 0 {name=l74 sig_type=std_logic lab=o1}
N 2020 -130 2060 -130 {lab=vdd}
C {lab_pin.sym} 2060 -130 0 1 {name=l75 sig_type=std_logic lab=vdd}
N 2020 -100 2060 -100 {lab=vdd}
C {lab_pin.sym} 2060 -100 0 1 {name=l76 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 150 0 0 {name=MNA1
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
N 20 120 60 120 {lab=o3}
C {lab_pin.sym} 60 120 0 1 {name=l77 sig_type=std_logic lab=o3}
N -20 150 -60 150 {lab=o2}
C {lab_pin.sym} -60 150 0 0 {name=l78 sig_type=std_logic lab=o2}
N 20 180 60 180 {lab=na}
C {lab_pin.sym} 60 180 0 1 {name=l79 sig_type=std_logic lab=na}
N 20 150 60 150 {lab=vss}
C {lab_pin.sym} 60 150 0 1 {name=l80 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 150 0 0 {name=MNA2
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
N 420 120 460 120 {lab=na}
C {lab_pin.sym} 460 120 0 1 {name=l81 sig_type=std_logic lab=na}
N 380 150 340 150 {lab=ready}
C {lab_pin.sym} 340 150 0 0 {name=l82 sig_type=std_logic lab=ready}
N 420 180 460 180 {lab=vss}
C {lab_pin.sym} 460 180 0 1 {name=l83 sig_type=std_logic lab=vss}
N 420 150 460 150 {lab=vss}
C {lab_pin.sym} 460 150 0 1 {name=l84 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 150 0 0 {name=MPA1
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
N 820 180 860 180 {lab=o3}
C {lab_pin.sym} 860 180 0 1 {name=l85 sig_type=std_logic lab=o3}
N 780 150 740 150 {lab=o2}
C {lab_pin.sym} 740 150 0 0 {name=l86 sig_type=std_logic lab=o2}
N 820 120 860 120 {lab=vdd}
C {lab_pin.sym} 860 120 0 1 {name=l87 sig_type=std_logic lab=vdd}
N 820 150 860 150 {lab=vdd}
C {lab_pin.sym} 860 150 0 1 {name=l88 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 150 0 0 {name=MPA2
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
N 1220 180 1260 180 {lab=o3}
C {lab_pin.sym} 1260 180 0 1 {name=l89 sig_type=std_logic lab=o3}
N 1180 150 1140 150 {lab=ready}
C {lab_pin.sym} 1140 150 0 0 {name=l90 sig_type=std_logic lab=ready}
N 1220 120 1260 120 {lab=vdd}
C {lab_pin.sym} 1260 120 0 1 {name=l91 sig_type=std_logic lab=vdd}
N 1220 150 1260 150 {lab=vdd}
C {lab_pin.sym} 1260 150 0 1 {name=l92 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 150 0 0 {name=MN4
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
N 1620 120 1660 120 {lab=clk_out}
C {lab_pin.sym} 1660 120 0 1 {name=l93 sig_type=std_logic lab=clk_out}
N 1580 150 1540 150 {lab=o3}
C {lab_pin.sym} 1540 150 0 0 {name=l94 sig_type=std_logic lab=o3}
N 1620 180 1660 180 {lab=vss}
C {lab_pin.sym} 1660 180 0 1 {name=l95 sig_type=std_logic lab=vss}
N 1620 150 1660 150 {lab=vss}
C {lab_pin.sym} 1660 150 0 1 {name=l96 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 150 0 0 {name=MP4
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
N 2020 180 2060 180 {lab=clk_out}
C {lab_pin.sym} 2060 180 0 1 {name=l97 sig_type=std_logic lab=clk_out}
N 1980 150 1940 150 {lab=o3}
C {lab_pin.sym} 1940 150 0 0 {name=l98 sig_type=std_logic lab=o3}
N 2020 120 2060 120 {lab=vdd}
C {lab_pin.sym} 2060 120 0 1 {name=l99 sig_type=std_logic lab=vdd}
N 2020 150 2060 150 {lab=vdd}
C {lab_pin.sym} 2060 150 0 1 {name=l100 sig_type=std_logic lab=vdd}
