* The cells of bench vco_tune
.subckt mim_array top bottom w=20u l=20u count=1
XC1 top bottom cap_cmim w=w l=l m=count
.ends mim_array

.subckt xo_vco en coarse down up ib_ring ib_sweep xo ring clamp vctrl vco_trim vdd vss
XMPD vco_trim vco_trim vdd vdd sg13_lv_pmos w=12u l=1u ng=1 m=1
XCCTRL vctrl vss mim_array w=26u l=26u count=4
.ends xo_vco
