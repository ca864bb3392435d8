* xo_bias over temperature: PTAT slope of ib_amp against the hand figure

* Supply and enable
vdd vdd 0 {vdd}
ven en 0 {vdd}

* Cell, with ib_amp into the diode MR of xo_amp and the other outputs on
* stand-in diodes, as in bias_op
xbias en ib_amp ib_ring ib_sweep ib_zpd ib_clk ib_timer vdd 0 xo_bias
vamp vdd la 0
xla ib_amp ib_amp la la sg13_lv_pmos w=30u l=0.5u ng=3 m=1
xlr ib_ring ib_ring 0 0 sg13_lv_nmos w=2u l=2u ng=1 m=1
xls ib_sweep ib_sweep 0 0 sg13_lv_nmos w=8u l=4u ng=4 m=1
xlz ib_zpd ib_zpd vdd vdd sg13_lv_pmos w=2u l=1u ng=1 m=1
xlc ib_clk ib_clk vdd vdd sg13_lv_pmos w=2u l=1u ng=1 m=1
xlt ib_timer ib_timer vdd vdd sg13_lv_pmos w=2u l=1u ng=1 m=1

* Replica of the PTAT resistor, ten rppd segments of 1 um by 10.7 um in series
* under 1 V, whose current gives its value at each temperature
vrep rep0 0 1
xrep1 rep0 rep1 0 rppd w=1u l=10.7u b=0 m=1
xrep2 rep1 rep2 0 rppd w=1u l=10.7u b=0 m=1
xrep3 rep2 rep3 0 rppd w=1u l=10.7u b=0 m=1
xrep4 rep3 rep4 0 rppd w=1u l=10.7u b=0 m=1
xrep5 rep4 rep5 0 rppd w=1u l=10.7u b=0 m=1
xrep6 rep5 rep6 0 rppd w=1u l=10.7u b=0 m=1
xrep7 rep6 rep7 0 rppd w=1u l=10.7u b=0 m=1
xrep8 rep7 rep8 0 rppd w=1u l=10.7u b=0 m=1
xrep9 rep8 rep9 0 rppd w=1u l=10.7u b=0 m=1
xrep10 rep9 0 0 rppd w=1u l=10.7u b=0 m=1

.control
* Sweep the temperature from -40 C to 85 C in steps of 1 K, 27 C at index 67
dc temp -40 85 1
let last = 125
let celsius = vector(126) - 40
let ib = i(vamp) * 1e6
let ib_cold_ua = ib[0]
let ib_hot_ua = ib[last]
let ib_room_ua = ib[67]
let t_room = celsius[67]
print ib_cold_ua ib_room_ua ib_hot_ua t_room

* Measured slope over the whole range
let ptat_slope_na_k = (ib_hot_ua - ib_cold_ua) / 125 * 1000
print ptat_slope_na_k

* Hand figure, ln 8 k/q over R at 27 C, times the five core branches of ib_amp
let r_rep = -1 / i(vrep)
let r_room_kohm = r_rep[67] / 1000
let hand_slope_na_k = 5 * ln(8) * 8.617333e-5 / r_rep[67] * 1e9
let slope_ratio = ptat_slope_na_k / hand_slope_na_k
print r_room_kohm hand_slope_na_k slope_ratio

* Hand current VT ln 8 over R with the resistor's own temperature change
let hand_ua = 5 * ln(8) * 8.617333e-5 * (celsius + 273.15) / r_rep * 1e6
let model_slope_na_k = (hand_ua[last] - hand_ua[0]) / 125 * 1000
let hand_room_ua = hand_ua[67]
print hand_room_ua model_slope_na_k
.endc
.end
