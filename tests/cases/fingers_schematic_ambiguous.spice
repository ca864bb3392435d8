** Schematic of a small cell whose two NMOS share gate, bulk and the pair out and vss
.subckt pair in out bias vdd vss
*.PININFO in:I out:O bias:I vdd:B vss:B
XMA out bias vdd vdd sg13_lv_pmos w=20u l=0.5u ng=2 m=1
XMB1 out in vss vss sg13_lv_nmos w=10u
+ l=0.13u ng=1 m=1
XMB2 vss in out vss sg13_lv_nmos w=10u l=0.13u ng=1 m=1
XC1 out vss cap_cmim w=10e-6 l=10e-6 m=1
XDP vdd dummies_pmos w=10u l=0.5u ng=1
.ends

.subckt dummies_pmos t  w=10u l=0.5u ng=2
*.PININFO t:B
XM1 t t t t sg13_lv_pmos w=w l=l ng=ng m=1
.ends
