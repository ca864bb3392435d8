* The cells of bench vco_tune
.subckt xo_vco en coarse down up ib_ring ib_sweep xo ring clamp vctrl vco_trim vdd vss
XMPD vco_trim vco_trim vdd vdd sg13_lv_pmos w=12u l=1u ng=1 m=1
XCCTRL vctrl vss cap_cmim w=26u l=26u m=4
C1 vco_trim vss 1.2f
.ends xo_vco
