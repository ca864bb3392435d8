* The cells of bench vco_tune
.subckt xo_amp xi xo en ib vdd vss
C1 xi vss 1.2f
.ends xo_amp
