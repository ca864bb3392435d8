v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {xo_bias: PTAT current reference and mirrors} -460 -900 0 0 0.5 0.5 {}
T {Drawn by scripts/draw_xo_bias.py from its device table. Edit the table, not this file.} -460 -850 0 0 0.25 0.25 {}
T {XQ holds the unit npn QA at va and eight npn QB at vr, each with its base on its collector. XR of ten rppd segments joins vb to vr.} -460 -820 0 0 0.25 0.25 {}
T {XMA, XML and MT force vb to va, so that the branch current of XMP is VT ln 8 over XR, a PTAT current of 2 uA at tt.} -460 -790 0 0 0.25 0.25 {}
T {vpg feeds the pmos outputs MPR and MPS and, through MPN and MND, the nmos line vn of the outputs MNA, MNZ, MNC and MNT, in units of 1 uA.} -460 -760 0 0 0.25 0.25 {}
T {MSP holds st high while the core is off, so that MST pulls vpg down. MSD pulls st low once vn carries current.} -460 -730 0 0 0.25 0.25 {}
T {en low lets MOFF pull vpg to vdd and opens MSE, which turns every branch off.} -460 -700 0 0 0.25 0.25 {}
C {iopin.sym} -400 -600 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -550 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 -500 0 0 {name=p3 lab=en}
C {iopin.sym} -400 -450 0 0 {name=p4 lab=ib_amp}
C {iopin.sym} -400 -400 0 0 {name=p5 lab=ib_ring}
C {iopin.sym} -400 -350 0 0 {name=p6 lab=ib_sweep}
C {iopin.sym} -400 -300 0 0 {name=p7 lab=ib_zpd}
C {iopin.sym} -400 -250 0 0 {name=p8 lab=ib_clk}
C {iopin.sym} -400 -200 0 0 {name=p9 lab=ib_timer}
C {npn_array.sym} 0 -600 0 0 {name=XQ
ratio=8
le=0.9u
spiceprefix=X}
N -60 -630 -100 -630 {lab=va}
C {lab_pin.sym} -100 -630 0 0 {name=l10 sig_type=std_logic lab=va}
N -60 -600 -100 -600 {lab=va}
C {lab_pin.sym} -100 -600 0 0 {name=l11 sig_type=std_logic lab=va}
N -60 -570 -100 -570 {lab=vss}
C {lab_pin.sym} -100 -570 0 0 {name=l12 sig_type=std_logic lab=vss}
N 60 -630 100 -630 {lab=vr}
C {lab_pin.sym} 100 -630 0 1 {name=l13 sig_type=std_logic lab=vr}
N 60 -600 100 -600 {lab=vr}
C {lab_pin.sym} 100 -600 0 1 {name=l14 sig_type=std_logic lab=vr}
N 60 -570 100 -570 {lab=vss}
C {lab_pin.sym} 100 -570 0 1 {name=l15 sig_type=std_logic lab=vss}
N -20 -530 -60 -530 {lab=vss}
C {lab_pin.sym} -60 -530 0 0 {name=l16 sig_type=std_logic lab=vss}
N 20 -530 60 -530 {lab=vss}
C {lab_pin.sym} 60 -530 0 1 {name=l17 sig_type=std_logic lab=vss}
C {resistor.sym} 400 -600 0 0 {name=XR
segments=10
w=1u
l=10.7u
spiceprefix=X}
N 400 -640 440 -640 {lab=vb}
C {lab_pin.sym} 440 -640 0 1 {name=l18 sig_type=std_logic lab=vb}
N 400 -560 440 -560 {lab=vr}
C {lab_pin.sym} 440 -560 0 1 {name=l19 sig_type=std_logic lab=vr}
N 370 -610 330 -610 {lab=vss}
C {lab_pin.sym} 330 -610 0 0 {name=l20 sig_type=std_logic lab=vss}
N 370 -590 330 -590 {lab=vss}
C {lab_pin.sym} 330 -590 0 0 {name=l21 sig_type=std_logic lab=vss}
C {mirror_pmos.sym} 800 -600 0 0 {name=XMP
w=2u
l=4u
na=2
nb=2
spiceprefix=X}
N 740 -630 700 -630 {lab=va}
C {lab_pin.sym} 700 -630 0 0 {name=l22 sig_type=std_logic lab=va}
N 860 -630 900 -630 {lab=vb}
C {lab_pin.sym} 900 -630 0 1 {name=l23 sig_type=std_logic lab=vb}
N 740 -600 700 -600 {lab=vpg}
C {lab_pin.sym} 700 -600 0 0 {name=l24 sig_type=std_logic lab=vpg}
N 800 -530 840 -530 {lab=vdd}
C {lab_pin.sym} 840 -530 0 1 {name=l25 sig_type=std_logic lab=vdd}
N 860 -570 900 -570 {lab=vdd}
C {lab_pin.sym} 900 -570 0 1 {name=l26 sig_type=std_logic lab=vdd}
C {dummies_pmos.sym} 1200 -600 0 0 {name=XDP
w=4u
l=4u
ng=4
spiceprefix=X}
N 1180 -600 1140 -600 {lab=vdd}
C {lab_pin.sym} 1140 -600 0 0 {name=l27 sig_type=std_logic lab=vdd}
C {pair_nmos.sym} 1600 -600 0 0 {name=XMA
w=2u
l=2u
units=2
spiceprefix=X}
N 1540 -630 1500 -630 {lab=o1}
C {lab_pin.sym} 1500 -630 0 0 {name=l28 sig_type=std_logic lab=o1}
N 1660 -630 1700 -630 {lab=vpg}
C {lab_pin.sym} 1700 -630 0 1 {name=l29 sig_type=std_logic lab=vpg}
N 1540 -590 1500 -590 {lab=vb}
C {lab_pin.sym} 1500 -590 0 0 {name=l30 sig_type=std_logic lab=vb}
N 1660 -590 1700 -590 {lab=va}
C {lab_pin.sym} 1700 -590 0 1 {name=l31 sig_type=std_logic lab=va}
N 1600 -530 1640 -530 {lab=tail}
C {lab_pin.sym} 1640 -530 0 1 {name=l32 sig_type=std_logic lab=tail}
N 1540 -570 1500 -570 {lab=vss}
C {lab_pin.sym} 1500 -570 0 0 {name=l33 sig_type=std_logic lab=vss}
C {dummies_nmos.sym} 2000 -600 0 0 {name=XDA
w=4u
l=2u
ng=4
spiceprefix=X}
N 1980 -600 1940 -600 {lab=vss}
C {lab_pin.sym} 1940 -600 0 0 {name=l34 sig_type=std_logic lab=vss}
C {mirror_pmos.sym} 0 -350 0 0 {name=XML
w=2u
l=4u
na=1
nb=1
spiceprefix=X}
N -60 -380 -100 -380 {lab=o1}
C {lab_pin.sym} -100 -380 0 0 {name=l35 sig_type=std_logic lab=o1}
N 60 -380 100 -380 {lab=vpg}
C {lab_pin.sym} 100 -380 0 1 {name=l36 sig_type=std_logic lab=vpg}
N -60 -350 -100 -350 {lab=o1}
C {lab_pin.sym} -100 -350 0 0 {name=l37 sig_type=std_logic lab=o1}
N 0 -280 40 -280 {lab=vdd}
C {lab_pin.sym} 40 -280 0 1 {name=l38 sig_type=std_logic lab=vdd}
N 60 -320 100 -320 {lab=vdd}
C {lab_pin.sym} 100 -320 0 1 {name=l39 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -350 0 0 {name=MT
l=8u
w=1u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X}
N 420 -380 460 -380 {lab=tail}
C {lab_pin.sym} 460 -380 0 1 {name=l40 sig_type=std_logic lab=tail}
N 380 -350 340 -350 {lab=vn}
C {lab_pin.sym} 340 -350 0 0 {name=l41 sig_type=std_logic lab=vn}
N 420 -320 460 -320 {lab=vss}
C {lab_pin.sym} 460 -320 0 1 {name=l42 sig_type=std_logic lab=vss}
N 420 -350 460 -350 {lab=vss}
C {lab_pin.sym} 460 -350 0 1 {name=l43 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -350 0 0 {name=MPN
l=4u
w=4u
ng=4
m=1
model=sg13_lv_pmos
spiceprefix=X}
N 820 -320 860 -320 {lab=vn}
C {lab_pin.sym} 860 -320 0 1 {name=l44 sig_type=std_logic lab=vn}
N 780 -350 740 -350 {lab=vpg}
C {lab_pin.sym} 740 -350 0 0 {name=l45 sig_type=std_logic lab=vpg}
N 820 -380 860 -380 {lab=vdd}
C {lab_pin.sym} 860 -380 0 1 {name=l46 sig_type=std_logic lab=vdd}
N 820 -350 860 -350 {lab=vdd}
C {lab_pin.sym} 860 -350 0 1 {name=l47 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 -350 0 0 {name=MND
l=8u
w=1u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X}
N 1220 -380 1260 -380 {lab=vn}
C {lab_pin.sym} 1260 -380 0 1 {name=l48 sig_type=std_logic lab=vn}
N 1180 -350 1140 -350 {lab=vn}
C {lab_pin.sym} 1140 -350 0 0 {name=l49 sig_type=std_logic lab=vn}
N 1220 -320 1260 -320 {lab=vss}
C {lab_pin.sym} 1260 -320 0 1 {name=l50 sig_type=std_logic lab=vss}
N 1220 -350 1260 -350 {lab=vss}
C {lab_pin.sym} 1260 -350 0 1 {name=l51 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 -350 0 0 {name=MPR
l=4u
w=10u
ng=10
m=1
model=sg13_lv_pmos
spiceprefix=X}
N 1620 -320 1660 -320 {lab=ib_ring}
C {lab_pin.sym} 1660 -320 0 1 {name=l52 sig_type=std_logic lab=ib_ring}
N 1580 -350 1540 -350 {lab=vpg}
C {lab_pin.sym} 1540 -350 0 0 {name=l53 sig_type=std_logic lab=vpg}
N 1620 -380 1660 -380 {lab=vdd}
C {lab_pin.sym} 1660 -380 0 1 {name=l54 sig_type=std_logic lab=vdd}
N 1620 -350 1660 -350 {lab=vdd}
C {lab_pin.sym} 1660 -350 0 1 {name=l55 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 -350 0 0 {name=MPS
l=4u
w=2u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X}
N 2020 -320 2060 -320 {lab=ib_sweep}
C {lab_pin.sym} 2060 -320 0 1 {name=l56 sig_type=std_logic lab=ib_sweep}
N 1980 -350 1940 -350 {lab=vpg}
C {lab_pin.sym} 1940 -350 0 0 {name=l57 sig_type=std_logic lab=vpg}
N 2020 -380 2060 -380 {lab=vdd}
C {lab_pin.sym} 2060 -380 0 1 {name=l58 sig_type=std_logic lab=vdd}
N 2020 -350 2060 -350 {lab=vdd}
C {lab_pin.sym} 2060 -350 0 1 {name=l59 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -100 0 0 {name=MNA
l=8u
w=5u
ng=10
m=1
model=sg13_lv_nmos
spiceprefix=X}
N 20 -130 60 -130 {lab=ib_amp}
C {lab_pin.sym} 60 -130 0 1 {name=l60 sig_type=std_logic lab=ib_amp}
N -20 -100 -60 -100 {lab=vn}
C {lab_pin.sym} -60 -100 0 0 {name=l61 sig_type=std_logic lab=vn}
N 20 -70 60 -70 {lab=vss}
C {lab_pin.sym} 60 -70 0 1 {name=l62 sig_type=std_logic lab=vss}
N 20 -100 60 -100 {lab=vss}
C {lab_pin.sym} 60 -100 0 1 {name=l63 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -100 0 0 {name=MNZ
l=8u
w=1u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X}
N 420 -130 460 -130 {lab=ib_zpd}
C {lab_pin.sym} 460 -130 0 1 {name=l64 sig_type=std_logic lab=ib_zpd}
N 380 -100 340 -100 {lab=vn}
C {lab_pin.sym} 340 -100 0 0 {name=l65 sig_type=std_logic lab=vn}
N 420 -70 460 -70 {lab=vss}
C {lab_pin.sym} 460 -70 0 1 {name=l66 sig_type=std_logic lab=vss}
N 420 -100 460 -100 {lab=vss}
C {lab_pin.sym} 460 -100 0 1 {name=l67 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 -100 0 0 {name=MNC
l=8u
w=1u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X}
N 820 -130 860 -130 {lab=ib_clk}
C {lab_pin.sym} 860 -130 0 1 {name=l68 sig_type=std_logic lab=ib_clk}
N 780 -100 740 -100 {lab=vn}
C {lab_pin.sym} 740 -100 0 0 {name=l69 sig_type=std_logic lab=vn}
N 820 -70 860 -70 {lab=vss}
C {lab_pin.sym} 860 -70 0 1 {name=l70 sig_type=std_logic lab=vss}
N 820 -100 860 -100 {lab=vss}
C {lab_pin.sym} 860 -100 0 1 {name=l71 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 -100 0 0 {name=MNT
l=8u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
N 1220 -130 1260 -130 {lab=ib_timer}
C {lab_pin.sym} 1260 -130 0 1 {name=l72 sig_type=std_logic lab=ib_timer}
N 1180 -100 1140 -100 {lab=vn}
C {lab_pin.sym} 1140 -100 0 0 {name=l73 sig_type=std_logic lab=vn}
N 1220 -70 1260 -70 {lab=vss}
C {lab_pin.sym} 1260 -70 0 1 {name=l74 sig_type=std_logic lab=vss}
N 1220 -100 1260 -100 {lab=vss}
C {lab_pin.sym} 1260 -100 0 1 {name=l75 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 -100 0 0 {name=MC
l=10u
w=10u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X}
N 1620 -70 1660 -70 {lab=vdd}
C {lab_pin.sym} 1660 -70 0 1 {name=l76 sig_type=std_logic lab=vdd}
N 1580 -100 1540 -100 {lab=vpg}
C {lab_pin.sym} 1540 -100 0 0 {name=l77 sig_type=std_logic lab=vpg}
N 1620 -130 1660 -130 {lab=vdd}
C {lab_pin.sym} 1660 -130 0 1 {name=l78 sig_type=std_logic lab=vdd}
N 1620 -100 1660 -100 {lab=vdd}
C {lab_pin.sym} 1660 -100 0 1 {name=l79 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 -100 0 0 {name=MOFF
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
N 2020 -70 2060 -70 {lab=vpg}
C {lab_pin.sym} 2060 -70 0 1 {name=l80 sig_type=std_logic lab=vpg}
N 1980 -100 1940 -100 {lab=en}
C {lab_pin.sym} 1940 -100 0 0 {name=l81 sig_type=std_logic lab=en}
N 2020 -130 2060 -130 {lab=vdd}
C {lab_pin.sym} 2060 -130 0 1 {name=l82 sig_type=std_logic lab=vdd}
N 2020 -100 2060 -100 {lab=vdd}
C {lab_pin.sym} 2060 -100 0 1 {name=l83 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 150 0 0 {name=MSP
l=20u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
N 20 180 60 180 {lab=st}
C {lab_pin.sym} 60 180 0 1 {name=l84 sig_type=std_logic lab=st}
N -20 150 -60 150 {lab=va}
C {lab_pin.sym} -60 150 0 0 {name=l85 sig_type=std_logic lab=va}
N 20 120 60 120 {lab=vdd}
C {lab_pin.sym} 60 120 0 1 {name=l86 sig_type=std_logic lab=vdd}
N 20 150 60 150 {lab=vdd}
C {lab_pin.sym} 60 150 0 1 {name=l87 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 150 0 0 {name=MSD
l=1u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
N 420 120 460 120 {lab=st}
C {lab_pin.sym} 460 120 0 1 {name=l88 sig_type=std_logic lab=st}
N 380 150 340 150 {lab=vn}
C {lab_pin.sym} 340 150 0 0 {name=l89 sig_type=std_logic lab=vn}
N 420 180 460 180 {lab=vss}
C {lab_pin.sym} 460 180 0 1 {name=l90 sig_type=std_logic lab=vss}
N 420 150 460 150 {lab=vss}
C {lab_pin.sym} 460 150 0 1 {name=l91 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 150 0 0 {name=MST
l=1u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
N 820 120 860 120 {lab=vpg}
C {lab_pin.sym} 860 120 0 1 {name=l92 sig_type=std_logic lab=vpg}
N 780 150 740 150 {lab=st}
C {lab_pin.sym} 740 150 0 0 {name=l93 sig_type=std_logic lab=st}
N 820 180 860 180 {lab=sx}
C {lab_pin.sym} 860 180 0 1 {name=l94 sig_type=std_logic lab=sx}
N 820 150 860 150 {lab=vss}
C {lab_pin.sym} 860 150 0 1 {name=l95 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 150 0 0 {name=MSE
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
N 1220 120 1260 120 {lab=sx}
C {lab_pin.sym} 1260 120 0 1 {name=l96 sig_type=std_logic lab=sx}
N 1180 150 1140 150 {lab=en}
C {lab_pin.sym} 1140 150 0 0 {name=l97 sig_type=std_logic lab=en}
N 1220 180 1260 180 {lab=vss}
C {lab_pin.sym} 1260 180 0 1 {name=l98 sig_type=std_logic lab=vss}
N 1220 150 1260 150 {lab=vss}
C {lab_pin.sym} 1260 150 0 1 {name=l99 sig_type=std_logic lab=vss}
