v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {xo_vco: current-starved ring, V-to-I with floor, sweep generator and injection buffer} -460 -900 0 0 0.5 0.5 {}
T {Drawn by scripts/draw_xo_vco.py from its device table. Edit the table, not this file.} -460 -850 0 0 0.25 0.25 {}
T {The ring's current is the floor, a copy MFL of ib_ring and the resistor RFL from vco_trim, both switched by MFS, plus the V-to-I MVI with RVI, all into the diode MPD at vco_trim.} -460 -820 0 0 0.25 0.25 {}
T {MPD and MPC feed the starving PMOS and, through MND, the starving NMOS of the five stages.} -460 -790 0 0 0.25 0.25 {}
T {C_CTRL on vctrl is precharged to vdd by MPRE while en is low. coarse discharges it through RCO, down and up switch PTAT copies of ib_sweep into it.} -460 -760 0 0 0.25 0.25 {}
T {MCL clamps vctrl from below. Its current, mirrored by MCD and MCM against the sink MLD, raises clamp through two inverters.} -460 -730 0 0 0.25 0.25 {}
T {MQ1 and MQ2 square the ring into ring. The NAND and NOR of ring and en drive MPO and MNO, a tristate inverter onto xo while en is high.} -460 -700 0 0 0.25 0.25 {}
C {iopin.sym} -400 -600 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -550 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 -500 0 0 {name=p3 lab=en}
C {ipin.sym} -400 -450 0 0 {name=p4 lab=coarse}
C {ipin.sym} -400 -400 0 0 {name=p5 lab=down}
C {ipin.sym} -400 -350 0 0 {name=p6 lab=up}
C {iopin.sym} -400 -300 0 0 {name=p7 lab=ib_ring}
C {iopin.sym} -400 -250 0 0 {name=p8 lab=ib_sweep}
C {iopin.sym} -400 -200 0 0 {name=p9 lab=vctrl}
C {iopin.sym} -400 -150 0 0 {name=p10 lab=vco_trim}
C {opin.sym} -400 -100 0 0 {name=p11 lab=ring}
C {opin.sym} -400 -50 0 0 {name=p12 lab=clamp}
C {iopin.sym} -400 0 0 0 {name=p13 lab=xo}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -600 0 0 {name=MENN
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
N 20 -630 60 -630 {lab=enb}
C {lab_pin.sym} 60 -630 0 1 {name=l14 sig_type=std_logic lab=enb}
N 20 -600 60 -600 {lab=vss}
C {lab_pin.sym} 60 -600 0 1 {name=l15 sig_type=std_logic lab=vss}
N 20 -570 60 -570 {lab=vss}
C {lab_pin.sym} 60 -570 0 1 {name=l16 sig_type=std_logic lab=vss}
N -20 -600 -60 -600 {lab=en}
C {lab_pin.sym} -60 -600 0 0 {name=l17 sig_type=std_logic lab=en}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -600 0 0 {name=MENP
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
N 320 -630 360 -630 {lab=vdd}
C {lab_pin.sym} 360 -630 0 1 {name=l18 sig_type=std_logic lab=vdd}
N 320 -600 360 -600 {lab=vdd}
C {lab_pin.sym} 360 -600 0 1 {name=l19 sig_type=std_logic lab=vdd}
N 320 -570 360 -570 {lab=enb}
C {lab_pin.sym} 360 -570 0 1 {name=l20 sig_type=std_logic lab=enb}
N 280 -600 240 -600 {lab=en}
C {lab_pin.sym} 240 -600 0 0 {name=l21 sig_type=std_logic lab=en}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -600 0 0 {name=MPD
l=1u
w=18u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X}
N 620 -630 660 -630 {lab=vdd}
C {lab_pin.sym} 660 -630 0 1 {name=l22 sig_type=std_logic lab=vdd}
N 620 -600 660 -600 {lab=vdd}
C {lab_pin.sym} 660 -600 0 1 {name=l23 sig_type=std_logic lab=vdd}
N 620 -570 660 -570 {lab=vco_trim}
C {lab_pin.sym} 660 -570 0 1 {name=l24 sig_type=std_logic lab=vco_trim}
N 580 -600 540 -600 {lab=vco_trim}
C {lab_pin.sym} 540 -600 0 0 {name=l25 sig_type=std_logic lab=vco_trim}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 -600 0 0 {name=MPC
l=1u
w=18u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X}
N 920 -630 960 -630 {lab=vdd}
C {lab_pin.sym} 960 -630 0 1 {name=l26 sig_type=std_logic lab=vdd}
N 920 -600 960 -600 {lab=vdd}
C {lab_pin.sym} 960 -600 0 1 {name=l27 sig_type=std_logic lab=vdd}
N 920 -570 960 -570 {lab=nbias}
C {lab_pin.sym} 960 -570 0 1 {name=l28 sig_type=std_logic lab=nbias}
N 880 -600 840 -600 {lab=vco_trim}
C {lab_pin.sym} 840 -600 0 0 {name=l29 sig_type=std_logic lab=vco_trim}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 -600 0 0 {name=MND
l=1u
w=6u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
N 1220 -630 1260 -630 {lab=nbias}
C {lab_pin.sym} 1260 -630 0 1 {name=l30 sig_type=std_logic lab=nbias}
N 1220 -600 1260 -600 {lab=vss}
C {lab_pin.sym} 1260 -600 0 1 {name=l31 sig_type=std_logic lab=vss}
N 1220 -570 1260 -570 {lab=vss}
C {lab_pin.sym} 1260 -570 0 1 {name=l32 sig_type=std_logic lab=vss}
N 1180 -600 1140 -600 {lab=nbias}
C {lab_pin.sym} 1140 -600 0 0 {name=l33 sig_type=std_logic lab=nbias}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 -600 0 0 {name=MPOFF
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
N 1520 -630 1560 -630 {lab=vdd}
C {lab_pin.sym} 1560 -630 0 1 {name=l34 sig_type=std_logic lab=vdd}
N 1520 -600 1560 -600 {lab=vdd}
C {lab_pin.sym} 1560 -600 0 1 {name=l35 sig_type=std_logic lab=vdd}
N 1520 -570 1560 -570 {lab=vco_trim}
C {lab_pin.sym} 1560 -570 0 1 {name=l36 sig_type=std_logic lab=vco_trim}
N 1480 -600 1440 -600 {lab=en}
C {lab_pin.sym} 1440 -600 0 0 {name=l37 sig_type=std_logic lab=en}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 -600 0 0 {name=MNOFF
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
N 1820 -630 1860 -630 {lab=nbias}
C {lab_pin.sym} 1860 -630 0 1 {name=l38 sig_type=std_logic lab=nbias}
N 1820 -600 1860 -600 {lab=vss}
C {lab_pin.sym} 1860 -600 0 1 {name=l39 sig_type=std_logic lab=vss}
N 1820 -570 1860 -570 {lab=vss}
C {lab_pin.sym} 1860 -570 0 1 {name=l40 sig_type=std_logic lab=vss}
N 1780 -600 1740 -600 {lab=enb}
C {lab_pin.sym} 1740 -600 0 0 {name=l41 sig_type=std_logic lab=enb}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 -600 0 0 {name=MRB
l=2u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
N 2120 -630 2160 -630 {lab=ib_ring}
C {lab_pin.sym} 2160 -630 0 1 {name=l42 sig_type=std_logic lab=ib_ring}
N 2120 -600 2160 -600 {lab=vss}
C {lab_pin.sym} 2160 -600 0 1 {name=l43 sig_type=std_logic lab=vss}
N 2120 -570 2160 -570 {lab=vss}
C {lab_pin.sym} 2160 -570 0 1 {name=l44 sig_type=std_logic lab=vss}
N 2080 -600 2040 -600 {lab=ib_ring}
C {lab_pin.sym} 2040 -600 0 0 {name=l45 sig_type=std_logic lab=ib_ring}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -450 0 0 {name=MFL
l=2u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
N 20 -480 60 -480 {lab=vco_trim}
C {lab_pin.sym} 60 -480 0 1 {name=l46 sig_type=std_logic lab=vco_trim}
N 20 -450 60 -450 {lab=vss}
C {lab_pin.sym} 60 -450 0 1 {name=l47 sig_type=std_logic lab=vss}
N 20 -420 60 -420 {lab=fls}
C {lab_pin.sym} 60 -420 0 1 {name=l48 sig_type=std_logic lab=fls}
N -20 -450 -60 -450 {lab=ib_ring}
C {lab_pin.sym} -60 -450 0 0 {name=l49 sig_type=std_logic lab=ib_ring}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -450 0 0 {name=MFS
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
N 320 -480 360 -480 {lab=fls}
C {lab_pin.sym} 360 -480 0 1 {name=l50 sig_type=std_logic lab=fls}
N 320 -450 360 -450 {lab=vss}
C {lab_pin.sym} 360 -450 0 1 {name=l51 sig_type=std_logic lab=vss}
N 320 -420 360 -420 {lab=vss}
C {lab_pin.sym} 360 -420 0 1 {name=l52 sig_type=std_logic lab=vss}
N 280 -450 240 -450 {lab=en}
C {lab_pin.sym} 240 -450 0 0 {name=l53 sig_type=std_logic lab=en}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -450 0 0 {name=MVI
l=1u
w=4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
N 620 -480 660 -480 {lab=vco_trim}
C {lab_pin.sym} 660 -480 0 1 {name=l54 sig_type=std_logic lab=vco_trim}
N 620 -450 660 -450 {lab=vss}
C {lab_pin.sym} 660 -450 0 1 {name=l55 sig_type=std_logic lab=vss}
N 620 -420 660 -420 {lab=src}
C {lab_pin.sym} 660 -420 0 1 {name=l56 sig_type=std_logic lab=src}
N 580 -450 540 -450 {lab=vctrl}
C {lab_pin.sym} 540 -450 0 0 {name=l57 sig_type=std_logic lab=vctrl}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 -450 0 0 {name=MTL
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
N 920 -480 960 -480 {lab=tail}
C {lab_pin.sym} 960 -480 0 1 {name=l58 sig_type=std_logic lab=tail}
N 920 -450 960 -450 {lab=vss}
C {lab_pin.sym} 960 -450 0 1 {name=l59 sig_type=std_logic lab=vss}
N 920 -420 960 -420 {lab=vss}
C {lab_pin.sym} 960 -420 0 1 {name=l60 sig_type=std_logic lab=vss}
N 880 -450 840 -450 {lab=en}
C {lab_pin.sym} 840 -450 0 0 {name=l61 sig_type=std_logic lab=en}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 -450 0 0 {name=MSB
l=4u
w=8u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X}
N 1220 -480 1260 -480 {lab=ib_sweep}
C {lab_pin.sym} 1260 -480 0 1 {name=l62 sig_type=std_logic lab=ib_sweep}
N 1220 -450 1260 -450 {lab=vss}
C {lab_pin.sym} 1260 -450 0 1 {name=l63 sig_type=std_logic lab=vss}
N 1220 -420 1260 -420 {lab=vss}
C {lab_pin.sym} 1260 -420 0 1 {name=l64 sig_type=std_logic lab=vss}
N 1180 -450 1140 -450 {lab=ib_sweep}
C {lab_pin.sym} 1140 -450 0 0 {name=l65 sig_type=std_logic lab=ib_sweep}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 -450 0 0 {name=MCW
l=0.5u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
N 1520 -480 1560 -480 {lab=cs}
C {lab_pin.sym} 1560 -480 0 1 {name=l66 sig_type=std_logic lab=cs}
N 1520 -450 1560 -450 {lab=vss}
C {lab_pin.sym} 1560 -450 0 1 {name=l67 sig_type=std_logic lab=vss}
N 1520 -420 1560 -420 {lab=vss}
C {lab_pin.sym} 1560 -420 0 1 {name=l68 sig_type=std_logic lab=vss}
N 1480 -450 1440 -450 {lab=coarse}
C {lab_pin.sym} 1440 -450 0 0 {name=l69 sig_type=std_logic lab=coarse}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 -450 0 0 {name=MDS
l=4u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
N 1820 -480 1860 -480 {lab=ds}
C {lab_pin.sym} 1860 -480 0 1 {name=l70 sig_type=std_logic lab=ds}
N 1820 -450 1860 -450 {lab=vss}
C {lab_pin.sym} 1860 -450 0 1 {name=l71 sig_type=std_logic lab=vss}
N 1820 -420 1860 -420 {lab=vss}
C {lab_pin.sym} 1860 -420 0 1 {name=l72 sig_type=std_logic lab=vss}
N 1780 -450 1740 -450 {lab=ib_sweep}
C {lab_pin.sym} 1740 -450 0 0 {name=l73 sig_type=std_logic lab=ib_sweep}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 -450 0 0 {name=MDW
l=0.5u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
N 2120 -480 2160 -480 {lab=vctrl}
C {lab_pin.sym} 2160 -480 0 1 {name=l74 sig_type=std_logic lab=vctrl}
N 2120 -450 2160 -450 {lab=vss}
C {lab_pin.sym} 2160 -450 0 1 {name=l75 sig_type=std_logic lab=vss}
N 2120 -420 2160 -420 {lab=ds}
C {lab_pin.sym} 2160 -420 0 1 {name=l76 sig_type=std_logic lab=ds}
N 2080 -450 2040 -450 {lab=down}
C {lab_pin.sym} 2040 -450 0 0 {name=l77 sig_type=std_logic lab=down}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -300 0 0 {name=MUC
l=4u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
N 20 -330 60 -330 {lab=uc}
C {lab_pin.sym} 60 -330 0 1 {name=l78 sig_type=std_logic lab=uc}
N 20 -300 60 -300 {lab=vss}
C {lab_pin.sym} 60 -300 0 1 {name=l79 sig_type=std_logic lab=vss}
N 20 -270 60 -270 {lab=vss}
C {lab_pin.sym} 60 -270 0 1 {name=l80 sig_type=std_logic lab=vss}
N -20 -300 -60 -300 {lab=ib_sweep}
C {lab_pin.sym} -60 -300 0 0 {name=l81 sig_type=std_logic lab=ib_sweep}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -300 0 0 {name=MUW
l=0.5u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
N 320 -330 360 -330 {lab=pu}
C {lab_pin.sym} 360 -330 0 1 {name=l82 sig_type=std_logic lab=pu}
N 320 -300 360 -300 {lab=vss}
C {lab_pin.sym} 360 -300 0 1 {name=l83 sig_type=std_logic lab=vss}
N 320 -270 360 -270 {lab=uc}
C {lab_pin.sym} 360 -270 0 1 {name=l84 sig_type=std_logic lab=uc}
N 280 -300 240 -300 {lab=up}
C {lab_pin.sym} 240 -300 0 0 {name=l85 sig_type=std_logic lab=up}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -300 0 0 {name=MUD
l=4u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
N 620 -330 660 -330 {lab=vdd}
C {lab_pin.sym} 660 -330 0 1 {name=l86 sig_type=std_logic lab=vdd}
N 620 -300 660 -300 {lab=vdd}
C {lab_pin.sym} 660 -300 0 1 {name=l87 sig_type=std_logic lab=vdd}
N 620 -270 660 -270 {lab=pu}
C {lab_pin.sym} 660 -270 0 1 {name=l88 sig_type=std_logic lab=pu}
N 580 -300 540 -300 {lab=pu}
C {lab_pin.sym} 540 -300 0 0 {name=l89 sig_type=std_logic lab=pu}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 -300 0 0 {name=MUS
l=4u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
N 920 -330 960 -330 {lab=vdd}
C {lab_pin.sym} 960 -330 0 1 {name=l90 sig_type=std_logic lab=vdd}
N 920 -300 960 -300 {lab=vdd}
C {lab_pin.sym} 960 -300 0 1 {name=l91 sig_type=std_logic lab=vdd}
N 920 -270 960 -270 {lab=vctrl}
C {lab_pin.sym} 960 -270 0 1 {name=l92 sig_type=std_logic lab=vctrl}
N 880 -300 840 -300 {lab=pu}
C {lab_pin.sym} 840 -300 0 0 {name=l93 sig_type=std_logic lab=pu}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -300 0 0 {name=MPRE
l=0.5u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
N 1220 -330 1260 -330 {lab=vdd}
C {lab_pin.sym} 1260 -330 0 1 {name=l94 sig_type=std_logic lab=vdd}
N 1220 -300 1260 -300 {lab=vdd}
C {lab_pin.sym} 1260 -300 0 1 {name=l95 sig_type=std_logic lab=vdd}
N 1220 -270 1260 -270 {lab=vctrl}
C {lab_pin.sym} 1260 -270 0 1 {name=l96 sig_type=std_logic lab=vctrl}
N 1180 -300 1140 -300 {lab=en}
C {lab_pin.sym} 1140 -300 0 0 {name=l97 sig_type=std_logic lab=en}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 -300 0 0 {name=MCL
l=1u
w=4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
N 1520 -330 1560 -330 {lab=clampd}
C {lab_pin.sym} 1560 -330 0 1 {name=l98 sig_type=std_logic lab=clampd}
N 1520 -300 1560 -300 {lab=vss}
C {lab_pin.sym} 1560 -300 0 1 {name=l99 sig_type=std_logic lab=vss}
N 1520 -270 1560 -270 {lab=vctrl}
C {lab_pin.sym} 1560 -270 0 1 {name=l100 sig_type=std_logic lab=vctrl}
N 1480 -300 1440 -300 {lab=nbias}
C {lab_pin.sym} 1440 -300 0 0 {name=l101 sig_type=std_logic lab=nbias}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 -300 0 0 {name=MCD
l=2u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
N 1820 -330 1860 -330 {lab=vdd}
C {lab_pin.sym} 1860 -330 0 1 {name=l102 sig_type=std_logic lab=vdd}
N 1820 -300 1860 -300 {lab=vdd}
C {lab_pin.sym} 1860 -300 0 1 {name=l103 sig_type=std_logic lab=vdd}
N 1820 -270 1860 -270 {lab=clampd}
C {lab_pin.sym} 1860 -270 0 1 {name=l104 sig_type=std_logic lab=clampd}
N 1780 -300 1740 -300 {lab=clampd}
C {lab_pin.sym} 1740 -300 0 0 {name=l105 sig_type=std_logic lab=clampd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 -300 0 0 {name=MCM
l=2u
w=4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
N 2120 -330 2160 -330 {lab=vdd}
C {lab_pin.sym} 2160 -330 0 1 {name=l106 sig_type=std_logic lab=vdd}
N 2120 -300 2160 -300 {lab=vdd}
C {lab_pin.sym} 2160 -300 0 1 {name=l107 sig_type=std_logic lab=vdd}
N 2120 -270 2160 -270 {lab=clampn}
C {lab_pin.sym} 2160 -270 0 1 {name=l108 sig_type=std_logic lab=clampn}
N 2080 -300 2040 -300 {lab=clampd}
C {lab_pin.sym} 2040 -300 0 0 {name=l109 sig_type=std_logic lab=clampd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -150 0 0 {name=MLD
l=4u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
N 20 -180 60 -180 {lab=clampn}
C {lab_pin.sym} 60 -180 0 1 {name=l110 sig_type=std_logic lab=clampn}
N 20 -150 60 -150 {lab=vss}
C {lab_pin.sym} 60 -150 0 1 {name=l111 sig_type=std_logic lab=vss}
N 20 -120 60 -120 {lab=vss}
C {lab_pin.sym} 60 -120 0 1 {name=l112 sig_type=std_logic lab=vss}
N -20 -150 -60 -150 {lab=ib_sweep}
C {lab_pin.sym} -60 -150 0 0 {name=l113 sig_type=std_logic lab=ib_sweep}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -150 0 0 {name=MCR
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
N 320 -180 360 -180 {lab=clampn}
C {lab_pin.sym} 360 -180 0 1 {name=l114 sig_type=std_logic lab=clampn}
N 320 -150 360 -150 {lab=vss}
C {lab_pin.sym} 360 -150 0 1 {name=l115 sig_type=std_logic lab=vss}
N 320 -120 360 -120 {lab=vss}
C {lab_pin.sym} 360 -120 0 1 {name=l116 sig_type=std_logic lab=vss}
N 280 -150 240 -150 {lab=enb}
C {lab_pin.sym} 240 -150 0 0 {name=l117 sig_type=std_logic lab=enb}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -150 0 0 {name=MF1N
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
N 620 -180 660 -180 {lab=clampb}
C {lab_pin.sym} 660 -180 0 1 {name=l118 sig_type=std_logic lab=clampb}
N 620 -150 660 -150 {lab=vss}
C {lab_pin.sym} 660 -150 0 1 {name=l119 sig_type=std_logic lab=vss}
N 620 -120 660 -120 {lab=vss}
C {lab_pin.sym} 660 -120 0 1 {name=l120 sig_type=std_logic lab=vss}
N 580 -150 540 -150 {lab=clampn}
C {lab_pin.sym} 540 -150 0 0 {name=l121 sig_type=std_logic lab=clampn}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 -150 0 0 {name=MF1P
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
N 920 -180 960 -180 {lab=vdd}
C {lab_pin.sym} 960 -180 0 1 {name=l122 sig_type=std_logic lab=vdd}
N 920 -150 960 -150 {lab=vdd}
C {lab_pin.sym} 960 -150 0 1 {name=l123 sig_type=std_logic lab=vdd}
N 920 -120 960 -120 {lab=clampb}
C {lab_pin.sym} 960 -120 0 1 {name=l124 sig_type=std_logic lab=clampb}
N 880 -150 840 -150 {lab=clampn}
C {lab_pin.sym} 840 -150 0 0 {name=l125 sig_type=std_logic lab=clampn}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 -150 0 0 {name=MF2N
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
N 1220 -180 1260 -180 {lab=clamp}
C {lab_pin.sym} 1260 -180 0 1 {name=l126 sig_type=std_logic lab=clamp}
N 1220 -150 1260 -150 {lab=vss}
C {lab_pin.sym} 1260 -150 0 1 {name=l127 sig_type=std_logic lab=vss}
N 1220 -120 1260 -120 {lab=vss}
C {lab_pin.sym} 1260 -120 0 1 {name=l128 sig_type=std_logic lab=vss}
N 1180 -150 1140 -150 {lab=clampb}
C {lab_pin.sym} 1140 -150 0 0 {name=l129 sig_type=std_logic lab=clampb}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 -150 0 0 {name=MF2P
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
N 1520 -180 1560 -180 {lab=vdd}
C {lab_pin.sym} 1560 -180 0 1 {name=l130 sig_type=std_logic lab=vdd}
N 1520 -150 1560 -150 {lab=vdd}
C {lab_pin.sym} 1560 -150 0 1 {name=l131 sig_type=std_logic lab=vdd}
N 1520 -120 1560 -120 {lab=clamp}
C {lab_pin.sym} 1560 -120 0 1 {name=l132 sig_type=std_logic lab=clamp}
N 1480 -150 1440 -150 {lab=clampb}
C {lab_pin.sym} 1440 -150 0 0 {name=l133 sig_type=std_logic lab=clampb}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 -150 0 0 {name=MRST
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
N 1820 -180 1860 -180 {lab=n1}
C {lab_pin.sym} 1860 -180 0 1 {name=l134 sig_type=std_logic lab=n1}
N 1820 -150 1860 -150 {lab=vss}
C {lab_pin.sym} 1860 -150 0 1 {name=l135 sig_type=std_logic lab=vss}
N 1820 -120 1860 -120 {lab=vss}
C {lab_pin.sym} 1860 -120 0 1 {name=l136 sig_type=std_logic lab=vss}
N 1780 -150 1740 -150 {lab=enb}
C {lab_pin.sym} 1740 -150 0 0 {name=l137 sig_type=std_logic lab=enb}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 -150 0 0 {name=MSP1
l=1u
w=18u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X}
N 2120 -180 2160 -180 {lab=vdd}
C {lab_pin.sym} 2160 -180 0 1 {name=l138 sig_type=std_logic lab=vdd}
N 2120 -150 2160 -150 {lab=vdd}
C {lab_pin.sym} 2160 -150 0 1 {name=l139 sig_type=std_logic lab=vdd}
N 2120 -120 2160 -120 {lab=a1}
C {lab_pin.sym} 2160 -120 0 1 {name=l140 sig_type=std_logic lab=a1}
N 2080 -150 2040 -150 {lab=vco_trim}
C {lab_pin.sym} 2040 -150 0 0 {name=l141 sig_type=std_logic lab=vco_trim}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MIP1
l=0.5u
w=4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
N 20 -30 60 -30 {lab=a1}
C {lab_pin.sym} 60 -30 0 1 {name=l142 sig_type=std_logic lab=a1}
N 20 0 60 0 {lab=vdd}
C {lab_pin.sym} 60 0 0 1 {name=l143 sig_type=std_logic lab=vdd}
N 20 30 60 30 {lab=n2}
C {lab_pin.sym} 60 30 0 1 {name=l144 sig_type=std_logic lab=n2}
N -20 0 -60 0 {lab=n1}
C {lab_pin.sym} -60 0 0 0 {name=l145 sig_type=std_logic lab=n1}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 0 0 0 {name=MIN1
l=0.5u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
N 320 -30 360 -30 {lab=n2}
C {lab_pin.sym} 360 -30 0 1 {name=l146 sig_type=std_logic lab=n2}
N 320 0 360 0 {lab=vss}
C {lab_pin.sym} 360 0 0 1 {name=l147 sig_type=std_logic lab=vss}
N 320 30 360 30 {lab=b1}
C {lab_pin.sym} 360 30 0 1 {name=l148 sig_type=std_logic lab=b1}
N 280 0 240 0 {lab=n1}
C {lab_pin.sym} 240 0 0 0 {name=l149 sig_type=std_logic lab=n1}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 0 0 0 {name=MSN1
l=1u
w=6u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
N 620 -30 660 -30 {lab=b1}
C {lab_pin.sym} 660 -30 0 1 {name=l150 sig_type=std_logic lab=b1}
N 620 0 660 0 {lab=vss}
C {lab_pin.sym} 660 0 0 1 {name=l151 sig_type=std_logic lab=vss}
N 620 30 660 30 {lab=vss}
C {lab_pin.sym} 660 30 0 1 {name=l152 sig_type=std_logic lab=vss}
N 580 0 540 0 {lab=nbias}
C {lab_pin.sym} 540 0 0 0 {name=l153 sig_type=std_logic lab=nbias}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 0 0 0 {name=MSP2
l=1u
w=18u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X}
N 920 -30 960 -30 {lab=vdd}
C {lab_pin.sym} 960 -30 0 1 {name=l154 sig_type=std_logic lab=vdd}
N 920 0 960 0 {lab=vdd}
C {lab_pin.sym} 960 0 0 1 {name=l155 sig_type=std_logic lab=vdd}
N 920 30 960 30 {lab=a2}
C {lab_pin.sym} 960 30 0 1 {name=l156 sig_type=std_logic lab=a2}
N 880 0 840 0 {lab=vco_trim}
C {lab_pin.sym} 840 0 0 0 {name=l157 sig_type=std_logic lab=vco_trim}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 0 0 0 {name=MIP2
l=0.5u
w=4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
N 1220 -30 1260 -30 {lab=a2}
C {lab_pin.sym} 1260 -30 0 1 {name=l158 sig_type=std_logic lab=a2}
N 1220 0 1260 0 {lab=vdd}
C {lab_pin.sym} 1260 0 0 1 {name=l159 sig_type=std_logic lab=vdd}
N 1220 30 1260 30 {lab=n3}
C {lab_pin.sym} 1260 30 0 1 {name=l160 sig_type=std_logic lab=n3}
N 1180 0 1140 0 {lab=n2}
C {lab_pin.sym} 1140 0 0 0 {name=l161 sig_type=std_logic lab=n2}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 0 0 0 {name=MIN2
l=0.5u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
N 1520 -30 1560 -30 {lab=n3}
C {lab_pin.sym} 1560 -30 0 1 {name=l162 sig_type=std_logic lab=n3}
N 1520 0 1560 0 {lab=vss}
C {lab_pin.sym} 1560 0 0 1 {name=l163 sig_type=std_logic lab=vss}
N 1520 30 1560 30 {lab=b2}
C {lab_pin.sym} 1560 30 0 1 {name=l164 sig_type=std_logic lab=b2}
N 1480 0 1440 0 {lab=n2}
C {lab_pin.sym} 1440 0 0 0 {name=l165 sig_type=std_logic lab=n2}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 0 0 0 {name=MSN2
l=1u
w=6u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
N 1820 -30 1860 -30 {lab=b2}
C {lab_pin.sym} 1860 -30 0 1 {name=l166 sig_type=std_logic lab=b2}
N 1820 0 1860 0 {lab=vss}
C {lab_pin.sym} 1860 0 0 1 {name=l167 sig_type=std_logic lab=vss}
N 1820 30 1860 30 {lab=vss}
C {lab_pin.sym} 1860 30 0 1 {name=l168 sig_type=std_logic lab=vss}
N 1780 0 1740 0 {lab=nbias}
C {lab_pin.sym} 1740 0 0 0 {name=l169 sig_type=std_logic lab=nbias}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 0 0 0 {name=MSP3
l=1u
w=18u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X}
N 2120 -30 2160 -30 {lab=vdd}
C {lab_pin.sym} 2160 -30 0 1 {name=l170 sig_type=std_logic lab=vdd}
N 2120 0 2160 0 {lab=vdd}
C {lab_pin.sym} 2160 0 0 1 {name=l171 sig_type=std_logic lab=vdd}
N 2120 30 2160 30 {lab=a3}
C {lab_pin.sym} 2160 30 0 1 {name=l172 sig_type=std_logic lab=a3}
N 2080 0 2040 0 {lab=vco_trim}
C {lab_pin.sym} 2040 0 0 0 {name=l173 sig_type=std_logic lab=vco_trim}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 150 0 0 {name=MIP3
l=0.5u
w=4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
N 20 120 60 120 {lab=a3}
C {lab_pin.sym} 60 120 0 1 {name=l174 sig_type=std_logic lab=a3}
N 20 150 60 150 {lab=vdd}
C {lab_pin.sym} 60 150 0 1 {name=l175 sig_type=std_logic lab=vdd}
N 20 180 60 180 {lab=n4}
C {lab_pin.sym} 60 180 0 1 {name=l176 sig_type=std_logic lab=n4}
N -20 150 -60 150 {lab=n3}
C {lab_pin.sym} -60 150 0 0 {name=l177 sig_type=std_logic lab=n3}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 150 0 0 {name=MIN3
l=0.5u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
N 320 120 360 120 {lab=n4}
C {lab_pin.sym} 360 120 0 1 {name=l178 sig_type=std_logic lab=n4}
N 320 150 360 150 {lab=vss}
C {lab_pin.sym} 360 150 0 1 {name=l179 sig_type=std_logic lab=vss}
N 320 180 360 180 {lab=b3}
C {lab_pin.sym} 360 180 0 1 {name=l180 sig_type=std_logic lab=b3}
N 280 150 240 150 {lab=n3}
C {lab_pin.sym} 240 150 0 0 {name=l181 sig_type=std_logic lab=n3}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 150 0 0 {name=MSN3
l=1u
w=6u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
N 620 120 660 120 {lab=b3}
C {lab_pin.sym} 660 120 0 1 {name=l182 sig_type=std_logic lab=b3}
N 620 150 660 150 {lab=vss}
C {lab_pin.sym} 660 150 0 1 {name=l183 sig_type=std_logic lab=vss}
N 620 180 660 180 {lab=vss}
C {lab_pin.sym} 660 180 0 1 {name=l184 sig_type=std_logic lab=vss}
N 580 150 540 150 {lab=nbias}
C {lab_pin.sym} 540 150 0 0 {name=l185 sig_type=std_logic lab=nbias}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 150 0 0 {name=MSP4
l=1u
w=18u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X}
N 920 120 960 120 {lab=vdd}
C {lab_pin.sym} 960 120 0 1 {name=l186 sig_type=std_logic lab=vdd}
N 920 150 960 150 {lab=vdd}
C {lab_pin.sym} 960 150 0 1 {name=l187 sig_type=std_logic lab=vdd}
N 920 180 960 180 {lab=a4}
C {lab_pin.sym} 960 180 0 1 {name=l188 sig_type=std_logic lab=a4}
N 880 150 840 150 {lab=vco_trim}
C {lab_pin.sym} 840 150 0 0 {name=l189 sig_type=std_logic lab=vco_trim}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 150 0 0 {name=MIP4
l=0.5u
w=4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
N 1220 120 1260 120 {lab=a4}
C {lab_pin.sym} 1260 120 0 1 {name=l190 sig_type=std_logic lab=a4}
N 1220 150 1260 150 {lab=vdd}
C {lab_pin.sym} 1260 150 0 1 {name=l191 sig_type=std_logic lab=vdd}
N 1220 180 1260 180 {lab=n5}
C {lab_pin.sym} 1260 180 0 1 {name=l192 sig_type=std_logic lab=n5}
N 1180 150 1140 150 {lab=n4}
C {lab_pin.sym} 1140 150 0 0 {name=l193 sig_type=std_logic lab=n4}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 150 0 0 {name=MIN4
l=0.5u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
N 1520 120 1560 120 {lab=n5}
C {lab_pin.sym} 1560 120 0 1 {name=l194 sig_type=std_logic lab=n5}
N 1520 150 1560 150 {lab=vss}
C {lab_pin.sym} 1560 150 0 1 {name=l195 sig_type=std_logic lab=vss}
N 1520 180 1560 180 {lab=b4}
C {lab_pin.sym} 1560 180 0 1 {name=l196 sig_type=std_logic lab=b4}
N 1480 150 1440 150 {lab=n4}
C {lab_pin.sym} 1440 150 0 0 {name=l197 sig_type=std_logic lab=n4}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 150 0 0 {name=MSN4
l=1u
w=6u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
N 1820 120 1860 120 {lab=b4}
C {lab_pin.sym} 1860 120 0 1 {name=l198 sig_type=std_logic lab=b4}
N 1820 150 1860 150 {lab=vss}
C {lab_pin.sym} 1860 150 0 1 {name=l199 sig_type=std_logic lab=vss}
N 1820 180 1860 180 {lab=vss}
C {lab_pin.sym} 1860 180 0 1 {name=l200 sig_type=std_logic lab=vss}
N 1780 150 1740 150 {lab=nbias}
C {lab_pin.sym} 1740 150 0 0 {name=l201 sig_type=std_logic lab=nbias}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 150 0 0 {name=MSP5
l=1u
w=18u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X}
N 2120 120 2160 120 {lab=vdd}
C {lab_pin.sym} 2160 120 0 1 {name=l202 sig_type=std_logic lab=vdd}
N 2120 150 2160 150 {lab=vdd}
C {lab_pin.sym} 2160 150 0 1 {name=l203 sig_type=std_logic lab=vdd}
N 2120 180 2160 180 {lab=a5}
C {lab_pin.sym} 2160 180 0 1 {name=l204 sig_type=std_logic lab=a5}
N 2080 150 2040 150 {lab=vco_trim}
C {lab_pin.sym} 2040 150 0 0 {name=l205 sig_type=std_logic lab=vco_trim}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 300 0 0 {name=MIP5
l=0.5u
w=4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
N 20 270 60 270 {lab=a5}
C {lab_pin.sym} 60 270 0 1 {name=l206 sig_type=std_logic lab=a5}
N 20 300 60 300 {lab=vdd}
C {lab_pin.sym} 60 300 0 1 {name=l207 sig_type=std_logic lab=vdd}
N 20 330 60 330 {lab=n1}
C {lab_pin.sym} 60 330 0 1 {name=l208 sig_type=std_logic lab=n1}
N -20 300 -60 300 {lab=n5}
C {lab_pin.sym} -60 300 0 0 {name=l209 sig_type=std_logic lab=n5}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 300 0 0 {name=MIN5
l=0.5u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
N 320 270 360 270 {lab=n1}
C {lab_pin.sym} 360 270 0 1 {name=l210 sig_type=std_logic lab=n1}
N 320 300 360 300 {lab=vss}
C {lab_pin.sym} 360 300 0 1 {name=l211 sig_type=std_logic lab=vss}
N 320 330 360 330 {lab=b5}
C {lab_pin.sym} 360 330 0 1 {name=l212 sig_type=std_logic lab=b5}
N 280 300 240 300 {lab=n5}
C {lab_pin.sym} 240 300 0 0 {name=l213 sig_type=std_logic lab=n5}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 300 0 0 {name=MSN5
l=1u
w=6u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
N 620 270 660 270 {lab=b5}
C {lab_pin.sym} 660 270 0 1 {name=l214 sig_type=std_logic lab=b5}
N 620 300 660 300 {lab=vss}
C {lab_pin.sym} 660 300 0 1 {name=l215 sig_type=std_logic lab=vss}
N 620 330 660 330 {lab=vss}
C {lab_pin.sym} 660 330 0 1 {name=l216 sig_type=std_logic lab=vss}
N 580 300 540 300 {lab=nbias}
C {lab_pin.sym} 540 300 0 0 {name=l217 sig_type=std_logic lab=nbias}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 300 0 0 {name=MQ1N
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
N 920 270 960 270 {lab=sq}
C {lab_pin.sym} 960 270 0 1 {name=l218 sig_type=std_logic lab=sq}
N 920 300 960 300 {lab=vss}
C {lab_pin.sym} 960 300 0 1 {name=l219 sig_type=std_logic lab=vss}
N 920 330 960 330 {lab=vss}
C {lab_pin.sym} 960 330 0 1 {name=l220 sig_type=std_logic lab=vss}
N 880 300 840 300 {lab=n1}
C {lab_pin.sym} 840 300 0 0 {name=l221 sig_type=std_logic lab=n1}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 300 0 0 {name=MQ1P
l=0.13u
w=4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
N 1220 270 1260 270 {lab=vdd}
C {lab_pin.sym} 1260 270 0 1 {name=l222 sig_type=std_logic lab=vdd}
N 1220 300 1260 300 {lab=vdd}
C {lab_pin.sym} 1260 300 0 1 {name=l223 sig_type=std_logic lab=vdd}
N 1220 330 1260 330 {lab=sq}
C {lab_pin.sym} 1260 330 0 1 {name=l224 sig_type=std_logic lab=sq}
N 1180 300 1140 300 {lab=n1}
C {lab_pin.sym} 1140 300 0 0 {name=l225 sig_type=std_logic lab=n1}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 300 0 0 {name=MQ2N
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
N 1520 270 1560 270 {lab=ring}
C {lab_pin.sym} 1560 270 0 1 {name=l226 sig_type=std_logic lab=ring}
N 1520 300 1560 300 {lab=vss}
C {lab_pin.sym} 1560 300 0 1 {name=l227 sig_type=std_logic lab=vss}
N 1520 330 1560 330 {lab=vss}
C {lab_pin.sym} 1560 330 0 1 {name=l228 sig_type=std_logic lab=vss}
N 1480 300 1440 300 {lab=sq}
C {lab_pin.sym} 1440 300 0 0 {name=l229 sig_type=std_logic lab=sq}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 300 0 0 {name=MQ2P
l=0.13u
w=4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
N 1820 270 1860 270 {lab=vdd}
C {lab_pin.sym} 1860 270 0 1 {name=l230 sig_type=std_logic lab=vdd}
N 1820 300 1860 300 {lab=vdd}
C {lab_pin.sym} 1860 300 0 1 {name=l231 sig_type=std_logic lab=vdd}
N 1820 330 1860 330 {lab=ring}
C {lab_pin.sym} 1860 330 0 1 {name=l232 sig_type=std_logic lab=ring}
N 1780 300 1740 300 {lab=sq}
C {lab_pin.sym} 1740 300 0 0 {name=l233 sig_type=std_logic lab=sq}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 300 0 0 {name=MAN1
l=0.13u
w=4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
N 2120 270 2160 270 {lab=pg}
C {lab_pin.sym} 2160 270 0 1 {name=l234 sig_type=std_logic lab=pg}
N 2120 300 2160 300 {lab=vss}
C {lab_pin.sym} 2160 300 0 1 {name=l235 sig_type=std_logic lab=vss}
N 2120 330 2160 330 {lab=na}
C {lab_pin.sym} 2160 330 0 1 {name=l236 sig_type=std_logic lab=na}
N 2080 300 2040 300 {lab=ring}
C {lab_pin.sym} 2040 300 0 0 {name=l237 sig_type=std_logic lab=ring}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 450 0 0 {name=MAN2
l=0.13u
w=4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
N 20 420 60 420 {lab=na}
C {lab_pin.sym} 60 420 0 1 {name=l238 sig_type=std_logic lab=na}
N 20 450 60 450 {lab=vss}
C {lab_pin.sym} 60 450 0 1 {name=l239 sig_type=std_logic lab=vss}
N 20 480 60 480 {lab=vss}
C {lab_pin.sym} 60 480 0 1 {name=l240 sig_type=std_logic lab=vss}
N -20 450 -60 450 {lab=en}
C {lab_pin.sym} -60 450 0 0 {name=l241 sig_type=std_logic lab=en}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 450 0 0 {name=MAP1
l=0.13u
w=6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
N 320 420 360 420 {lab=vdd}
C {lab_pin.sym} 360 420 0 1 {name=l242 sig_type=std_logic lab=vdd}
N 320 450 360 450 {lab=vdd}
C {lab_pin.sym} 360 450 0 1 {name=l243 sig_type=std_logic lab=vdd}
N 320 480 360 480 {lab=pg}
C {lab_pin.sym} 360 480 0 1 {name=l244 sig_type=std_logic lab=pg}
N 280 450 240 450 {lab=ring}
C {lab_pin.sym} 240 450 0 0 {name=l245 sig_type=std_logic lab=ring}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 450 0 0 {name=MAP2
l=0.13u
w=6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
N 620 420 660 420 {lab=vdd}
C {lab_pin.sym} 660 420 0 1 {name=l246 sig_type=std_logic lab=vdd}
N 620 450 660 450 {lab=vdd}
C {lab_pin.sym} 660 450 0 1 {name=l247 sig_type=std_logic lab=vdd}
N 620 480 660 480 {lab=pg}
C {lab_pin.sym} 660 480 0 1 {name=l248 sig_type=std_logic lab=pg}
N 580 450 540 450 {lab=en}
C {lab_pin.sym} 540 450 0 0 {name=l249 sig_type=std_logic lab=en}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 450 0 0 {name=MOP1
l=0.13u
w=4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
N 920 420 960 420 {lab=vdd}
C {lab_pin.sym} 960 420 0 1 {name=l250 sig_type=std_logic lab=vdd}
N 920 450 960 450 {lab=vdd}
C {lab_pin.sym} 960 450 0 1 {name=l251 sig_type=std_logic lab=vdd}
N 920 480 960 480 {lab=no}
C {lab_pin.sym} 960 480 0 1 {name=l252 sig_type=std_logic lab=no}
N 880 450 840 450 {lab=ring}
C {lab_pin.sym} 840 450 0 0 {name=l253 sig_type=std_logic lab=ring}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 450 0 0 {name=MOP2
l=0.13u
w=4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
N 1220 420 1260 420 {lab=no}
C {lab_pin.sym} 1260 420 0 1 {name=l254 sig_type=std_logic lab=no}
N 1220 450 1260 450 {lab=vdd}
C {lab_pin.sym} 1260 450 0 1 {name=l255 sig_type=std_logic lab=vdd}
N 1220 480 1260 480 {lab=ng}
C {lab_pin.sym} 1260 480 0 1 {name=l256 sig_type=std_logic lab=ng}
N 1180 450 1140 450 {lab=enb}
C {lab_pin.sym} 1140 450 0 0 {name=l257 sig_type=std_logic lab=enb}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 450 0 0 {name=MON1
l=0.13u
w=3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
N 1520 420 1560 420 {lab=ng}
C {lab_pin.sym} 1560 420 0 1 {name=l258 sig_type=std_logic lab=ng}
N 1520 450 1560 450 {lab=vss}
C {lab_pin.sym} 1560 450 0 1 {name=l259 sig_type=std_logic lab=vss}
N 1520 480 1560 480 {lab=vss}
C {lab_pin.sym} 1560 480 0 1 {name=l260 sig_type=std_logic lab=vss}
N 1480 450 1440 450 {lab=ring}
C {lab_pin.sym} 1440 450 0 0 {name=l261 sig_type=std_logic lab=ring}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 450 0 0 {name=MON2
l=0.13u
w=3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
N 1820 420 1860 420 {lab=ng}
C {lab_pin.sym} 1860 420 0 1 {name=l262 sig_type=std_logic lab=ng}
N 1820 450 1860 450 {lab=vss}
C {lab_pin.sym} 1860 450 0 1 {name=l263 sig_type=std_logic lab=vss}
N 1820 480 1860 480 {lab=vss}
C {lab_pin.sym} 1860 480 0 1 {name=l264 sig_type=std_logic lab=vss}
N 1780 450 1740 450 {lab=enb}
C {lab_pin.sym} 1740 450 0 0 {name=l265 sig_type=std_logic lab=enb}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 450 0 0 {name=MPO
l=0.13u
w=40u
ng=4
m=1
model=sg13_lv_pmos
spiceprefix=X}
N 2120 420 2160 420 {lab=vdd}
C {lab_pin.sym} 2160 420 0 1 {name=l266 sig_type=std_logic lab=vdd}
N 2120 450 2160 450 {lab=vdd}
C {lab_pin.sym} 2160 450 0 1 {name=l267 sig_type=std_logic lab=vdd}
N 2120 480 2160 480 {lab=xo}
C {lab_pin.sym} 2160 480 0 1 {name=l268 sig_type=std_logic lab=xo}
N 2080 450 2040 450 {lab=pg}
C {lab_pin.sym} 2040 450 0 0 {name=l269 sig_type=std_logic lab=pg}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 600 0 0 {name=MNO
l=0.13u
w=16u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X}
N 20 570 60 570 {lab=xo}
C {lab_pin.sym} 60 570 0 1 {name=l270 sig_type=std_logic lab=xo}
N 20 600 60 600 {lab=vss}
C {lab_pin.sym} 60 600 0 1 {name=l271 sig_type=std_logic lab=vss}
N 20 630 60 630 {lab=vss}
C {lab_pin.sym} 60 630 0 1 {name=l272 sig_type=std_logic lab=vss}
N -20 600 -60 600 {lab=ng}
C {lab_pin.sym} -60 600 0 0 {name=l273 sig_type=std_logic lab=ng}
C {sg13g2_pr/rppd.sym} 0 1000 0 0 {name=RVI
w=0.5e-6
l=5e-6
model=rppd
body=vss
spiceprefix=X
b=11
m=1}
N 0 970 40 970 {lab=src}
C {lab_pin.sym} 40 970 0 1 {name=l274 sig_type=std_logic lab=src}
N 0 1030 40 1030 {lab=tail}
C {lab_pin.sym} 40 1030 0 1 {name=l275 sig_type=std_logic lab=tail}
C {sg13g2_pr/rppd.sym} 150 1000 0 0 {name=RCO
w=0.5e-6
l=15e-6
model=rppd
body=vss
spiceprefix=X
b=73
m=1}
N 150 970 190 970 {lab=vctrl}
C {lab_pin.sym} 190 970 0 1 {name=l276 sig_type=std_logic lab=vctrl}
N 150 1030 190 1030 {lab=cs}
C {lab_pin.sym} 190 1030 0 1 {name=l277 sig_type=std_logic lab=cs}
C {sg13g2_pr/rppd.sym} 300 1000 0 0 {name=RFL
w=0.5e-6
l=14e-6
model=rppd
body=vss
spiceprefix=X
b=19
m=1}
N 300 970 340 970 {lab=vco_trim}
C {lab_pin.sym} 340 970 0 1 {name=l278 sig_type=std_logic lab=vco_trim}
N 300 1030 340 1030 {lab=fls}
C {lab_pin.sym} 340 1030 0 1 {name=l279 sig_type=std_logic lab=fls}
C {mim_array.sym} 450 1000 0 0 {name=CCTRL
w=26u
l=26u
count=16
spiceprefix=X}
N 450 970 490 970 {lab=vctrl}
C {lab_pin.sym} 490 970 0 1 {name=l280 sig_type=std_logic lab=vctrl}
N 450 1030 490 1030 {lab=vss}
C {lab_pin.sym} 490 1030 0 1 {name=l281 sig_type=std_logic lab=vss}
