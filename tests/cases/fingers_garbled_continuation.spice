* pair, extracted, opening on a continuation line
+ w=10u l=0.5u
.subckt pair in out bias vdd vss
X0 out bias vdd vdd sg13_lv_pmos ad=1.9p pd=10.38u as=3.4p ps=20.68u w=10u l=0.5u pre_layout=0
X1 vdd bias out vdd sg13_lv_pmos ad=1.9p pd=10.38u as=1.9p ps=10.38u w=10u l=0.5u pre_layout=0
X2 out in vss vss sg13_lv_nmos ad=1.9p pd=10.38u as=1.9p ps=10.38u
+ w=10u l=0.13u pre_layout=0
X3 vdd vdd vdd vdd sg13_lv_pmos ad=3.4p pd=20.68u as=0 ps=0 w=10u l=0.5u pre_layout=0
X4 out vss cap_cmim l=10u w=10u
Cw0 out vss 1.2e-15
.ends pair
