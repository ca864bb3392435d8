v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {xo_zpd: zero-phase detector of xo against xi, its bit on q} -460 -900 0 0 0.5 0.5 {}
T {Drawn by scripts/draw_xo_zpd.py from the tables of src/hadris/cells/xo_zpd.py. Edit the tables, not this file.} -460 -850 0 0 0.25 0.25 {}
T {MTN and MTP pass xo onto t1 while en is high. R1 with C1 and R2 with C2 shift its phase onto n2, and C3 couples n2 onto a1.} -460 -820 0 0 0.25 0.25 {}
T {C4 couples xi onto a2. Each line squares its input in a first common-source stage held at its own input level by the pseudo-resistors MR and MQ, a second stage like the first and an inverter.} -460 -790 0 0 0.25 0.25 {}
T {MS11, MS12, MS21 and MS22, copies of the diode MPD that carries the ib_zpd current through MSW, load the stages.} -460 -760 0 0 0.25 0.25 {}
T {Each line inverts three times, so clk rises as a1 falls through its trip point, and the flip-flop MFF then takes d, the inverse of the level of a2, onto q.} -460 -730 0 0 0.25 0.25 {}
T {en low opens MTN, MTP and MSW, lets MPU turn the starve mirror off, pulls c1 and c2 low through MK12 and MK22, and holds q low through rn.} -460 -700 0 0 0.25 0.25 {}
C {iopin.sym} -400 -600 0 0 {name=p1 lab=xo}
C {iopin.sym} -400 -550 0 0 {name=p2 lab=xi}
C {ipin.sym} -400 -500 0 0 {name=p3 lab=en}
C {iopin.sym} -400 -450 0 0 {name=p4 lab=ib_zpd}
C {opin.sym} -400 -400 0 0 {name=p5 lab=q}
C {iopin.sym} -400 -350 0 0 {name=p6 lab=vdd}
C {iopin.sym} -400 -300 0 0 {name=p7 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -600 0 0 {name=MEI
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
N 20 -630 60 -630 {lab=enb}
C {lab_pin.sym} 60 -630 0 1 {name=l8 sig_type=std_logic lab=enb}
N -20 -600 -60 -600 {lab=en}
C {lab_pin.sym} -60 -600 0 0 {name=l9 sig_type=std_logic lab=en}
N 20 -570 60 -570 {lab=vss}
C {lab_pin.sym} 60 -570 0 1 {name=l10 sig_type=std_logic lab=vss}
N 20 -600 60 -600 {lab=vss}
C {lab_pin.sym} 60 -600 0 1 {name=l11 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -600 0 0 {name=MEIP
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
N 420 -570 460 -570 {lab=enb}
C {lab_pin.sym} 460 -570 0 1 {name=l12 sig_type=std_logic lab=enb}
N 380 -600 340 -600 {lab=en}
C {lab_pin.sym} 340 -600 0 0 {name=l13 sig_type=std_logic lab=en}
N 420 -630 460 -630 {lab=vdd}
C {lab_pin.sym} 460 -630 0 1 {name=l14 sig_type=std_logic lab=vdd}
N 420 -600 460 -600 {lab=vdd}
C {lab_pin.sym} 460 -600 0 1 {name=l15 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -600 0 0 {name=MPD
l=2u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
N 820 -570 860 -570 {lab=pd}
C {lab_pin.sym} 860 -570 0 1 {name=l16 sig_type=std_logic lab=pd}
N 780 -600 740 -600 {lab=pd}
C {lab_pin.sym} 740 -600 0 0 {name=l17 sig_type=std_logic lab=pd}
N 820 -630 860 -630 {lab=vdd}
C {lab_pin.sym} 860 -630 0 1 {name=l18 sig_type=std_logic lab=vdd}
N 820 -600 860 -600 {lab=vdd}
C {lab_pin.sym} 860 -600 0 1 {name=l19 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 -600 0 0 {name=MSW
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
N 1220 -630 1260 -630 {lab=pd}
C {lab_pin.sym} 1260 -630 0 1 {name=l20 sig_type=std_logic lab=pd}
N 1180 -600 1140 -600 {lab=en}
C {lab_pin.sym} 1140 -600 0 0 {name=l21 sig_type=std_logic lab=en}
N 1220 -570 1260 -570 {lab=ib_zpd}
C {lab_pin.sym} 1260 -570 0 1 {name=l22 sig_type=std_logic lab=ib_zpd}
N 1220 -600 1260 -600 {lab=vss}
C {lab_pin.sym} 1260 -600 0 1 {name=l23 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 -600 0 0 {name=MPU
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
N 1620 -570 1660 -570 {lab=pd}
C {lab_pin.sym} 1660 -570 0 1 {name=l24 sig_type=std_logic lab=pd}
N 1580 -600 1540 -600 {lab=en}
C {lab_pin.sym} 1540 -600 0 0 {name=l25 sig_type=std_logic lab=en}
N 1620 -630 1660 -630 {lab=vdd}
C {lab_pin.sym} 1660 -630 0 1 {name=l26 sig_type=std_logic lab=vdd}
N 1620 -600 1660 -600 {lab=vdd}
C {lab_pin.sym} 1660 -600 0 1 {name=l27 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 -600 0 0 {name=MFFcn
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
N 2020 -630 2060 -630 {lab=MFF_clkb}
C {lab_pin.sym} 2060 -630 0 1 {name=l28 sig_type=std_logic lab=MFF_clkb}
N 1980 -600 1940 -600 {lab=clk}
C {lab_pin.sym} 1940 -600 0 0 {name=l29 sig_type=std_logic lab=clk}
N 2020 -570 2060 -570 {lab=vss}
C {lab_pin.sym} 2060 -570 0 1 {name=l30 sig_type=std_logic lab=vss}
N 2020 -600 2060 -600 {lab=vss}
C {lab_pin.sym} 2060 -600 0 1 {name=l31 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -350 0 0 {name=MFFcp
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
N 20 -320 60 -320 {lab=MFF_clkb}
C {lab_pin.sym} 60 -320 0 1 {name=l32 sig_type=std_logic lab=MFF_clkb}
N -20 -350 -60 -350 {lab=clk}
C {lab_pin.sym} -60 -350 0 0 {name=l33 sig_type=std_logic lab=clk}
N 20 -380 60 -380 {lab=vdd}
C {lab_pin.sym} 60 -380 0 1 {name=l34 sig_type=std_logic lab=vdd}
N 20 -350 60 -350 {lab=vdd}
C {lab_pin.sym} 60 -350 0 1 {name=l35 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -350 0 0 {name=MFFdn
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
N 420 -380 460 -380 {lab=MFF_master}
C {lab_pin.sym} 460 -380 0 1 {name=l36 sig_type=std_logic lab=MFF_master}
N 380 -350 340 -350 {lab=MFF_clkb}
C {lab_pin.sym} 340 -350 0 0 {name=l37 sig_type=std_logic lab=MFF_clkb}
N 420 -320 460 -320 {lab=d}
C {lab_pin.sym} 460 -320 0 1 {name=l38 sig_type=std_logic lab=d}
N 420 -350 460 -350 {lab=vss}
C {lab_pin.sym} 460 -350 0 1 {name=l39 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -350 0 0 {name=MFFdp
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
N 820 -320 860 -320 {lab=MFF_master}
C {lab_pin.sym} 860 -320 0 1 {name=l40 sig_type=std_logic lab=MFF_master}
N 780 -350 740 -350 {lab=clk}
C {lab_pin.sym} 740 -350 0 0 {name=l41 sig_type=std_logic lab=clk}
N 820 -380 860 -380 {lab=d}
C {lab_pin.sym} 860 -380 0 1 {name=l42 sig_type=std_logic lab=d}
N 820 -350 860 -350 {lab=vdd}
C {lab_pin.sym} 860 -350 0 1 {name=l43 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 -350 0 0 {name=MFFmna
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
N 1220 -380 1260 -380 {lab=MFF_masterb}
C {lab_pin.sym} 1260 -380 0 1 {name=l44 sig_type=std_logic lab=MFF_masterb}
N 1180 -350 1140 -350 {lab=MFF_master}
C {lab_pin.sym} 1140 -350 0 0 {name=l45 sig_type=std_logic lab=MFF_master}
N 1220 -320 1260 -320 {lab=MFFm_stack}
C {lab_pin.sym} 1260 -320 0 1 {name=l46 sig_type=std_logic lab=MFFm_stack}
N 1220 -350 1260 -350 {lab=vss}
C {lab_pin.sym} 1260 -350 0 1 {name=l47 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 -350 0 0 {name=MFFmnb
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
N 1620 -380 1660 -380 {lab=MFFm_stack}
C {lab_pin.sym} 1660 -380 0 1 {name=l48 sig_type=std_logic lab=MFFm_stack}
N 1580 -350 1540 -350 {lab=en}
C {lab_pin.sym} 1540 -350 0 0 {name=l49 sig_type=std_logic lab=en}
N 1620 -320 1660 -320 {lab=vss}
C {lab_pin.sym} 1660 -320 0 1 {name=l50 sig_type=std_logic lab=vss}
N 1620 -350 1660 -350 {lab=vss}
C {lab_pin.sym} 1660 -350 0 1 {name=l51 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 -350 0 0 {name=MFFmpa
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
N 2020 -320 2060 -320 {lab=MFF_masterb}
C {lab_pin.sym} 2060 -320 0 1 {name=l52 sig_type=std_logic lab=MFF_masterb}
N 1980 -350 1940 -350 {lab=MFF_master}
C {lab_pin.sym} 1940 -350 0 0 {name=l53 sig_type=std_logic lab=MFF_master}
N 2020 -380 2060 -380 {lab=vdd}
C {lab_pin.sym} 2060 -380 0 1 {name=l54 sig_type=std_logic lab=vdd}
N 2020 -350 2060 -350 {lab=vdd}
C {lab_pin.sym} 2060 -350 0 1 {name=l55 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -100 0 0 {name=MFFmpb
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
N 20 -70 60 -70 {lab=MFF_masterb}
C {lab_pin.sym} 60 -70 0 1 {name=l56 sig_type=std_logic lab=MFF_masterb}
N -20 -100 -60 -100 {lab=en}
C {lab_pin.sym} -60 -100 0 0 {name=l57 sig_type=std_logic lab=en}
N 20 -130 60 -130 {lab=vdd}
C {lab_pin.sym} 60 -130 0 1 {name=l58 sig_type=std_logic lab=vdd}
N 20 -100 60 -100 {lab=vdd}
C {lab_pin.sym} 60 -100 0 1 {name=l59 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -100 0 0 {name=MFFhn
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
N 420 -130 460 -130 {lab=MFF_masterf}
C {lab_pin.sym} 460 -130 0 1 {name=l60 sig_type=std_logic lab=MFF_masterf}
N 380 -100 340 -100 {lab=MFF_masterb}
C {lab_pin.sym} 340 -100 0 0 {name=l61 sig_type=std_logic lab=MFF_masterb}
N 420 -70 460 -70 {lab=vss}
C {lab_pin.sym} 460 -70 0 1 {name=l62 sig_type=std_logic lab=vss}
N 420 -100 460 -100 {lab=vss}
C {lab_pin.sym} 460 -100 0 1 {name=l63 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -100 0 0 {name=MFFhp
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
N 820 -70 860 -70 {lab=MFF_masterf}
C {lab_pin.sym} 860 -70 0 1 {name=l64 sig_type=std_logic lab=MFF_masterf}
N 780 -100 740 -100 {lab=MFF_masterb}
C {lab_pin.sym} 740 -100 0 0 {name=l65 sig_type=std_logic lab=MFF_masterb}
N 820 -130 860 -130 {lab=vdd}
C {lab_pin.sym} 860 -130 0 1 {name=l66 sig_type=std_logic lab=vdd}
N 820 -100 860 -100 {lab=vdd}
C {lab_pin.sym} 860 -100 0 1 {name=l67 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 -100 0 0 {name=MFFfn
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
N 1220 -130 1260 -130 {lab=MFF_master}
C {lab_pin.sym} 1260 -130 0 1 {name=l68 sig_type=std_logic lab=MFF_master}
N 1180 -100 1140 -100 {lab=clk}
C {lab_pin.sym} 1140 -100 0 0 {name=l69 sig_type=std_logic lab=clk}
N 1220 -70 1260 -70 {lab=MFF_masterf}
C {lab_pin.sym} 1260 -70 0 1 {name=l70 sig_type=std_logic lab=MFF_masterf}
N 1220 -100 1260 -100 {lab=vss}
C {lab_pin.sym} 1260 -100 0 1 {name=l71 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 -100 0 0 {name=MFFfp
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
N 1620 -70 1660 -70 {lab=MFF_master}
C {lab_pin.sym} 1660 -70 0 1 {name=l72 sig_type=std_logic lab=MFF_master}
N 1580 -100 1540 -100 {lab=MFF_clkb}
C {lab_pin.sym} 1540 -100 0 0 {name=l73 sig_type=std_logic lab=MFF_clkb}
N 1620 -130 1660 -130 {lab=MFF_masterf}
C {lab_pin.sym} 1660 -130 0 1 {name=l74 sig_type=std_logic lab=MFF_masterf}
N 1620 -100 1660 -100 {lab=vdd}
C {lab_pin.sym} 1660 -100 0 1 {name=l75 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 -100 0 0 {name=MFFtn
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
N 2020 -130 2060 -130 {lab=MFF_slave}
C {lab_pin.sym} 2060 -130 0 1 {name=l76 sig_type=std_logic lab=MFF_slave}
N 1980 -100 1940 -100 {lab=clk}
C {lab_pin.sym} 1940 -100 0 0 {name=l77 sig_type=std_logic lab=clk}
N 2020 -70 2060 -70 {lab=MFF_masterb}
C {lab_pin.sym} 2060 -70 0 1 {name=l78 sig_type=std_logic lab=MFF_masterb}
N 2020 -100 2060 -100 {lab=vss}
C {lab_pin.sym} 2060 -100 0 1 {name=l79 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 150 0 0 {name=MFFtp
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
N 20 180 60 180 {lab=MFF_slave}
C {lab_pin.sym} 60 180 0 1 {name=l80 sig_type=std_logic lab=MFF_slave}
N -20 150 -60 150 {lab=MFF_clkb}
C {lab_pin.sym} -60 150 0 0 {name=l81 sig_type=std_logic lab=MFF_clkb}
N 20 120 60 120 {lab=MFF_masterb}
C {lab_pin.sym} 60 120 0 1 {name=l82 sig_type=std_logic lab=MFF_masterb}
N 20 150 60 150 {lab=vdd}
C {lab_pin.sym} 60 150 0 1 {name=l83 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 150 0 0 {name=MFFon
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
N 420 120 460 120 {lab=q}
C {lab_pin.sym} 460 120 0 1 {name=l84 sig_type=std_logic lab=q}
N 380 150 340 150 {lab=MFF_slave}
C {lab_pin.sym} 340 150 0 0 {name=l85 sig_type=std_logic lab=MFF_slave}
N 420 180 460 180 {lab=vss}
C {lab_pin.sym} 460 180 0 1 {name=l86 sig_type=std_logic lab=vss}
N 420 150 460 150 {lab=vss}
C {lab_pin.sym} 460 150 0 1 {name=l87 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 150 0 0 {name=MFFop
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
N 820 180 860 180 {lab=q}
C {lab_pin.sym} 860 180 0 1 {name=l88 sig_type=std_logic lab=q}
N 780 150 740 150 {lab=MFF_slave}
C {lab_pin.sym} 740 150 0 0 {name=l89 sig_type=std_logic lab=MFF_slave}
N 820 120 860 120 {lab=vdd}
C {lab_pin.sym} 860 120 0 1 {name=l90 sig_type=std_logic lab=vdd}
N 820 150 860 150 {lab=vdd}
C {lab_pin.sym} 860 150 0 1 {name=l91 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 150 0 0 {name=MFFrna
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
N 1220 120 1260 120 {lab=MFF_slavef}
C {lab_pin.sym} 1260 120 0 1 {name=l92 sig_type=std_logic lab=MFF_slavef}
N 1180 150 1140 150 {lab=q}
C {lab_pin.sym} 1140 150 0 0 {name=l93 sig_type=std_logic lab=q}
N 1220 180 1260 180 {lab=MFFr_stack}
C {lab_pin.sym} 1260 180 0 1 {name=l94 sig_type=std_logic lab=MFFr_stack}
N 1220 150 1260 150 {lab=vss}
C {lab_pin.sym} 1260 150 0 1 {name=l95 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 150 0 0 {name=MFFrnb
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
N 1620 120 1660 120 {lab=MFFr_stack}
C {lab_pin.sym} 1660 120 0 1 {name=l96 sig_type=std_logic lab=MFFr_stack}
N 1580 150 1540 150 {lab=en}
C {lab_pin.sym} 1540 150 0 0 {name=l97 sig_type=std_logic lab=en}
N 1620 180 1660 180 {lab=vss}
C {lab_pin.sym} 1660 180 0 1 {name=l98 sig_type=std_logic lab=vss}
N 1620 150 1660 150 {lab=vss}
C {lab_pin.sym} 1660 150 0 1 {name=l99 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 150 0 0 {name=MFFrpa
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
N 2020 180 2060 180 {lab=MFF_slavef}
C {lab_pin.sym} 2060 180 0 1 {name=l100 sig_type=std_logic lab=MFF_slavef}
N 1980 150 1940 150 {lab=q}
C {lab_pin.sym} 1940 150 0 0 {name=l101 sig_type=std_logic lab=q}
N 2020 120 2060 120 {lab=vdd}
C {lab_pin.sym} 2060 120 0 1 {name=l102 sig_type=std_logic lab=vdd}
N 2020 150 2060 150 {lab=vdd}
C {lab_pin.sym} 2060 150 0 1 {name=l103 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 400 0 0 {name=MFFrpb
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
N 20 430 60 430 {lab=MFF_slavef}
C {lab_pin.sym} 60 430 0 1 {name=l104 sig_type=std_logic lab=MFF_slavef}
N -20 400 -60 400 {lab=en}
C {lab_pin.sym} -60 400 0 0 {name=l105 sig_type=std_logic lab=en}
N 20 370 60 370 {lab=vdd}
C {lab_pin.sym} 60 370 0 1 {name=l106 sig_type=std_logic lab=vdd}
N 20 400 60 400 {lab=vdd}
C {lab_pin.sym} 60 400 0 1 {name=l107 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 400 0 0 {name=MFFkn
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
N 420 370 460 370 {lab=MFF_slave}
C {lab_pin.sym} 460 370 0 1 {name=l108 sig_type=std_logic lab=MFF_slave}
N 380 400 340 400 {lab=MFF_clkb}
C {lab_pin.sym} 340 400 0 0 {name=l109 sig_type=std_logic lab=MFF_clkb}
N 420 430 460 430 {lab=MFF_slavef}
C {lab_pin.sym} 460 430 0 1 {name=l110 sig_type=std_logic lab=MFF_slavef}
N 420 400 460 400 {lab=vss}
C {lab_pin.sym} 460 400 0 1 {name=l111 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 400 0 0 {name=MFFkp
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
N 820 430 860 430 {lab=MFF_slave}
C {lab_pin.sym} 860 430 0 1 {name=l112 sig_type=std_logic lab=MFF_slave}
N 780 400 740 400 {lab=clk}
C {lab_pin.sym} 740 400 0 0 {name=l113 sig_type=std_logic lab=clk}
N 820 370 860 370 {lab=MFF_slavef}
C {lab_pin.sym} 860 370 0 1 {name=l114 sig_type=std_logic lab=MFF_slavef}
N 820 400 860 400 {lab=vdd}
C {lab_pin.sym} 860 400 0 1 {name=l115 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 400 0 0 {name=MP13
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
N 1220 430 1260 430 {lab=clk}
C {lab_pin.sym} 1260 430 0 1 {name=l116 sig_type=std_logic lab=clk}
N 1180 400 1140 400 {lab=c1}
C {lab_pin.sym} 1140 400 0 0 {name=l117 sig_type=std_logic lab=c1}
N 1220 370 1260 370 {lab=vdd}
C {lab_pin.sym} 1260 370 0 1 {name=l118 sig_type=std_logic lab=vdd}
N 1220 400 1260 400 {lab=vdd}
C {lab_pin.sym} 1260 400 0 1 {name=l119 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 400 0 0 {name=MN13
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
N 1620 370 1660 370 {lab=clk}
C {lab_pin.sym} 1660 370 0 1 {name=l120 sig_type=std_logic lab=clk}
N 1580 400 1540 400 {lab=c1}
C {lab_pin.sym} 1540 400 0 0 {name=l121 sig_type=std_logic lab=c1}
N 1620 430 1660 430 {lab=vss}
C {lab_pin.sym} 1660 430 0 1 {name=l122 sig_type=std_logic lab=vss}
N 1620 400 1660 400 {lab=vss}
C {lab_pin.sym} 1660 400 0 1 {name=l123 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 400 0 0 {name=MP23
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
N 2020 430 2060 430 {lab=d}
C {lab_pin.sym} 2060 430 0 1 {name=l124 sig_type=std_logic lab=d}
N 1980 400 1940 400 {lab=c2}
C {lab_pin.sym} 1940 400 0 0 {name=l125 sig_type=std_logic lab=c2}
N 2020 370 2060 370 {lab=vdd}
C {lab_pin.sym} 2060 370 0 1 {name=l126 sig_type=std_logic lab=vdd}
N 2020 400 2060 400 {lab=vdd}
C {lab_pin.sym} 2060 400 0 1 {name=l127 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 650 0 0 {name=MN23
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
N 20 620 60 620 {lab=d}
C {lab_pin.sym} 60 620 0 1 {name=l128 sig_type=std_logic lab=d}
N -20 650 -60 650 {lab=c2}
C {lab_pin.sym} -60 650 0 0 {name=l129 sig_type=std_logic lab=c2}
N 20 680 60 680 {lab=vss}
C {lab_pin.sym} 60 680 0 1 {name=l130 sig_type=std_logic lab=vss}
N 20 650 60 650 {lab=vss}
C {lab_pin.sym} 60 650 0 1 {name=l131 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 650 0 0 {name=MK12
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
N 420 620 460 620 {lab=c1}
C {lab_pin.sym} 460 620 0 1 {name=l132 sig_type=std_logic lab=c1}
N 380 650 340 650 {lab=enb}
C {lab_pin.sym} 340 650 0 0 {name=l133 sig_type=std_logic lab=enb}
N 420 680 460 680 {lab=vss}
C {lab_pin.sym} 460 680 0 1 {name=l134 sig_type=std_logic lab=vss}
N 420 650 460 650 {lab=vss}
C {lab_pin.sym} 460 650 0 1 {name=l135 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 650 0 0 {name=MK22
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
N 820 620 860 620 {lab=c2}
C {lab_pin.sym} 860 620 0 1 {name=l136 sig_type=std_logic lab=c2}
N 780 650 740 650 {lab=enb}
C {lab_pin.sym} 740 650 0 0 {name=l137 sig_type=std_logic lab=enb}
N 820 680 860 680 {lab=vss}
C {lab_pin.sym} 860 680 0 1 {name=l138 sig_type=std_logic lab=vss}
N 820 650 860 650 {lab=vss}
C {lab_pin.sym} 860 650 0 1 {name=l139 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 650 0 0 {name=MN12
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
N 1220 620 1260 620 {lab=c1}
C {lab_pin.sym} 1260 620 0 1 {name=l140 sig_type=std_logic lab=c1}
N 1180 650 1140 650 {lab=b1}
C {lab_pin.sym} 1140 650 0 0 {name=l141 sig_type=std_logic lab=b1}
N 1220 680 1260 680 {lab=vss}
C {lab_pin.sym} 1260 680 0 1 {name=l142 sig_type=std_logic lab=vss}
N 1220 650 1260 650 {lab=vss}
C {lab_pin.sym} 1260 650 0 1 {name=l143 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 650 0 0 {name=MN22
l=0.13u
w=4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
N 1620 620 1660 620 {lab=c2}
C {lab_pin.sym} 1660 620 0 1 {name=l144 sig_type=std_logic lab=c2}
N 1580 650 1540 650 {lab=b2}
C {lab_pin.sym} 1540 650 0 0 {name=l145 sig_type=std_logic lab=b2}
N 1620 680 1660 680 {lab=vss}
C {lab_pin.sym} 1660 680 0 1 {name=l146 sig_type=std_logic lab=vss}
N 1620 650 1660 650 {lab=vss}
C {lab_pin.sym} 1660 650 0 1 {name=l147 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 650 0 0 {name=MS12
l=2u
w=40u
ng=4
m=1
model=sg13_lv_pmos
spiceprefix=X}
N 2020 680 2060 680 {lab=c1}
C {lab_pin.sym} 2060 680 0 1 {name=l148 sig_type=std_logic lab=c1}
N 1980 650 1940 650 {lab=pd}
C {lab_pin.sym} 1940 650 0 0 {name=l149 sig_type=std_logic lab=pd}
N 2020 620 2060 620 {lab=vdd}
C {lab_pin.sym} 2060 620 0 1 {name=l150 sig_type=std_logic lab=vdd}
N 2020 650 2060 650 {lab=vdd}
C {lab_pin.sym} 2060 650 0 1 {name=l151 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 900 0 0 {name=MS22
l=2u
w=40u
ng=4
m=1
model=sg13_lv_pmos
spiceprefix=X}
N 20 930 60 930 {lab=c2}
C {lab_pin.sym} 60 930 0 1 {name=l152 sig_type=std_logic lab=c2}
N -20 900 -60 900 {lab=pd}
C {lab_pin.sym} -60 900 0 0 {name=l153 sig_type=std_logic lab=pd}
N 20 870 60 870 {lab=vdd}
C {lab_pin.sym} 60 870 0 1 {name=l154 sig_type=std_logic lab=vdd}
N 20 900 60 900 {lab=vdd}
C {lab_pin.sym} 60 900 0 1 {name=l155 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 900 0 0 {name=MTN
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
N 420 870 460 870 {lab=t1}
C {lab_pin.sym} 460 870 0 1 {name=l156 sig_type=std_logic lab=t1}
N 380 900 340 900 {lab=en}
C {lab_pin.sym} 340 900 0 0 {name=l157 sig_type=std_logic lab=en}
N 420 930 460 930 {lab=xo}
C {lab_pin.sym} 460 930 0 1 {name=l158 sig_type=std_logic lab=xo}
N 420 900 460 900 {lab=vss}
C {lab_pin.sym} 460 900 0 1 {name=l159 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 900 0 0 {name=MTP
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
N 820 930 860 930 {lab=t1}
C {lab_pin.sym} 860 930 0 1 {name=l160 sig_type=std_logic lab=t1}
N 780 900 740 900 {lab=enb}
C {lab_pin.sym} 740 900 0 0 {name=l161 sig_type=std_logic lab=enb}
N 820 870 860 870 {lab=xo}
C {lab_pin.sym} 860 870 0 1 {name=l162 sig_type=std_logic lab=xo}
N 820 900 860 900 {lab=vdd}
C {lab_pin.sym} 860 900 0 1 {name=l163 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 900 0 0 {name=MS11
l=2u
w=40u
ng=4
m=1
model=sg13_lv_pmos
spiceprefix=X}
N 1220 930 1260 930 {lab=b1}
C {lab_pin.sym} 1260 930 0 1 {name=l164 sig_type=std_logic lab=b1}
N 1180 900 1140 900 {lab=pd}
C {lab_pin.sym} 1140 900 0 0 {name=l165 sig_type=std_logic lab=pd}
N 1220 870 1260 870 {lab=vdd}
C {lab_pin.sym} 1260 870 0 1 {name=l166 sig_type=std_logic lab=vdd}
N 1220 900 1260 900 {lab=vdd}
C {lab_pin.sym} 1260 900 0 1 {name=l167 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 900 0 0 {name=MS21
l=2u
w=40u
ng=4
m=1
model=sg13_lv_pmos
spiceprefix=X}
N 1620 930 1660 930 {lab=b2}
C {lab_pin.sym} 1660 930 0 1 {name=l168 sig_type=std_logic lab=b2}
N 1580 900 1540 900 {lab=pd}
C {lab_pin.sym} 1540 900 0 0 {name=l169 sig_type=std_logic lab=pd}
N 1620 870 1660 870 {lab=vdd}
C {lab_pin.sym} 1660 870 0 1 {name=l170 sig_type=std_logic lab=vdd}
N 1620 900 1660 900 {lab=vdd}
C {lab_pin.sym} 1660 900 0 1 {name=l171 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 900 0 0 {name=MN11
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
N 2020 870 2060 870 {lab=b1}
C {lab_pin.sym} 2060 870 0 1 {name=l172 sig_type=std_logic lab=b1}
N 1980 900 1940 900 {lab=a1}
C {lab_pin.sym} 1940 900 0 0 {name=l173 sig_type=std_logic lab=a1}
N 2020 930 2060 930 {lab=vss}
C {lab_pin.sym} 2060 930 0 1 {name=l174 sig_type=std_logic lab=vss}
N 2020 900 2060 900 {lab=vss}
C {lab_pin.sym} 2060 900 0 1 {name=l175 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1150 0 0 {name=MN21
l=0.13u
w=4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
N 20 1120 60 1120 {lab=b2}
C {lab_pin.sym} 60 1120 0 1 {name=l176 sig_type=std_logic lab=b2}
N -20 1150 -60 1150 {lab=a2}
C {lab_pin.sym} -60 1150 0 0 {name=l177 sig_type=std_logic lab=a2}
N 20 1180 60 1180 {lab=vss}
C {lab_pin.sym} 60 1180 0 1 {name=l178 sig_type=std_logic lab=vss}
N 20 1150 60 1150 {lab=vss}
C {lab_pin.sym} 60 1150 0 1 {name=l179 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1150 0 0 {name=MR1
l=10u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
N 420 1120 460 1120 {lab=a1}
C {lab_pin.sym} 460 1120 0 1 {name=l180 sig_type=std_logic lab=a1}
N 380 1150 340 1150 {lab=vdd}
C {lab_pin.sym} 340 1150 0 0 {name=l181 sig_type=std_logic lab=vdd}
N 420 1180 460 1180 {lab=b1}
C {lab_pin.sym} 460 1180 0 1 {name=l182 sig_type=std_logic lab=b1}
N 420 1150 460 1150 {lab=vss}
C {lab_pin.sym} 460 1150 0 1 {name=l183 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1150 0 0 {name=MR2
l=10u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
N 820 1120 860 1120 {lab=a2}
C {lab_pin.sym} 860 1120 0 1 {name=l184 sig_type=std_logic lab=a2}
N 780 1150 740 1150 {lab=vdd}
C {lab_pin.sym} 740 1150 0 0 {name=l185 sig_type=std_logic lab=vdd}
N 820 1180 860 1180 {lab=b2}
C {lab_pin.sym} 860 1180 0 1 {name=l186 sig_type=std_logic lab=b2}
N 820 1150 860 1150 {lab=vss}
C {lab_pin.sym} 860 1150 0 1 {name=l187 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 1150 0 0 {name=MQ1
l=3.5u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
N 1220 1180 1260 1180 {lab=a1}
C {lab_pin.sym} 1260 1180 0 1 {name=l188 sig_type=std_logic lab=a1}
N 1180 1150 1140 1150 {lab=vss}
C {lab_pin.sym} 1140 1150 0 0 {name=l189 sig_type=std_logic lab=vss}
N 1220 1120 1260 1120 {lab=b1}
C {lab_pin.sym} 1260 1120 0 1 {name=l190 sig_type=std_logic lab=b1}
N 1220 1150 1260 1150 {lab=vdd}
C {lab_pin.sym} 1260 1150 0 1 {name=l191 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 1150 0 0 {name=MQ2
l=3.5u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
N 1620 1180 1660 1180 {lab=a2}
C {lab_pin.sym} 1660 1180 0 1 {name=l192 sig_type=std_logic lab=a2}
N 1580 1150 1540 1150 {lab=vss}
C {lab_pin.sym} 1540 1150 0 0 {name=l193 sig_type=std_logic lab=vss}
N 1620 1120 1660 1120 {lab=b2}
C {lab_pin.sym} 1660 1120 0 1 {name=l194 sig_type=std_logic lab=b2}
N 1620 1150 1660 1150 {lab=vdd}
C {lab_pin.sym} 1660 1150 0 1 {name=l195 sig_type=std_logic lab=vdd}
C {sg13g2_pr/rppd.sym} 2000 1150 0 0 {name=R1
w=0.5e-6
l=15e-6
model=rppd
body=vss
spiceprefix=X
b=9
m=1}
N 2000 1120 2040 1120 {lab=t1}
C {lab_pin.sym} 2040 1120 0 1 {name=l196 sig_type=std_logic lab=t1}
N 2000 1180 2040 1180 {lab=n1}
C {lab_pin.sym} 2040 1180 0 1 {name=l197 sig_type=std_logic lab=n1}
C {sg13g2_pr/rppd.sym} 0 1400 0 0 {name=R2
w=0.5e-6
l=15e-6
model=rppd
body=vss
spiceprefix=X
b=9
m=1}
N 0 1370 40 1370 {lab=n1}
C {lab_pin.sym} 40 1370 0 1 {name=l198 sig_type=std_logic lab=n1}
N 0 1430 40 1430 {lab=n2}
C {lab_pin.sym} 40 1430 0 1 {name=l199 sig_type=std_logic lab=n2}
C {sg13g2_pr/cap_cmim.sym} 400 1400 0 0 {name=C3
model=cap_cmim
w=10e-6
l=10e-6
m=1
spiceprefix=X}
N 400 1370 440 1370 {lab=a1}
C {lab_pin.sym} 440 1370 0 1 {name=l200 sig_type=std_logic lab=a1}
N 400 1430 440 1430 {lab=n2}
C {lab_pin.sym} 440 1430 0 1 {name=l201 sig_type=std_logic lab=n2}
C {sg13g2_pr/cap_cmim.sym} 800 1400 0 0 {name=C4
model=cap_cmim
w=10e-6
l=10e-6
m=1
spiceprefix=X}
N 800 1370 840 1370 {lab=a2}
C {lab_pin.sym} 840 1370 0 1 {name=l202 sig_type=std_logic lab=a2}
N 800 1430 840 1430 {lab=xi}
C {lab_pin.sym} 840 1430 0 1 {name=l203 sig_type=std_logic lab=xi}
C {sg13g2_pr/cap_cmim.sym} 1200 1400 0 0 {name=C2
model=cap_cmim
w=10e-6
l=10e-6
m=1
spiceprefix=X}
N 1200 1370 1240 1370 {lab=n2}
C {lab_pin.sym} 1240 1370 0 1 {name=l204 sig_type=std_logic lab=n2}
N 1200 1430 1240 1430 {lab=vss}
C {lab_pin.sym} 1240 1430 0 1 {name=l205 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1600 1400 0 0 {name=C1
model=cap_cmim
w=11e-6
l=11e-6
m=1
spiceprefix=X}
N 1600 1370 1640 1370 {lab=n1}
C {lab_pin.sym} 1640 1370 0 1 {name=l206 sig_type=std_logic lab=n1}
N 1600 1430 1640 1430 {lab=vss}
C {lab_pin.sym} 1640 1430 0 1 {name=l207 sig_type=std_logic lab=vss}
