* xo_amp in steady oscillation with the crystal

* Supply, enable and ideal reference sink
vdd vdd 0 {vsupply}
ven en 0 {vsupply}
iref ib 0 {iref}

* Amplifier
xamp xi xo en ib vdd 0 xo_amp

* Crystal and kick
* The sine source in series with the crystal drives it at f_0 for the first
* 3 us and then stays at 0 V, so that the oscillation starts near its steady amplitude.
xcrystal xi kick crystal
bkick kick xo v = time < 3u ? {vkick} * sin(2 * pi * {f_zero} * time) : 0

.options method=trap
.control
* Supply current at the operating point
op
let idd_bias_ua = -i(vdd) * 1e6
print idd_bias_ua

* Run 40 us
tran 0.5n 40u 0 1n

* Mean supply current and swings over the last 3 us
let idd = -i(vdd) * 1e6
meas tran idd_ua avg idd from=37u to=40u
meas tran xi_pp pp v(xi) from=37u to=40u
meas tran xo_pp pp v(xo) from=37u to=40u
meas tran pg_pp pp v(xamp.pg) from=37u to=40u
meas tran ib_pp pp v(ib) from=37u to=40u
meas tran xi_mean avg v(xi) from=37u to=40u
meas tran pg_mean avg v(xamp.pg) from=37u to=40u

* Motional current, and its drift from 30 us as a check of the steady state
let im = l.xcrystal.lm#branch * 1e3
meas tran im_pp_ma pp im from=37u to=40u
meas tran im_early_pp_ma pp im from=30u to=33u
let im_drift = im_pp_ma / im_early_pp_ma
print im_drift
.endc
.end
