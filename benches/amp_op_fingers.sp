* xo_amp operating point, read finger by finger
* hadris.fingers adds a let and a print line for each finger before .endc.

* Supply, enable and ideal reference sink
vdd vdd 0 {vsupply}
ven en 0 {vsupply}
iref ib 0 {iref}

* Amplifier
xamp xi xo en ib vdd 0 xo_amp

.control
op

* Node voltages and supply current
let v_xi = v(xi)
let v_xo = v(xo)
let v_pg = v(xamp.pg)
let v_ib = v(ib)
let idd_ua = -i(vdd) * 1e6
print v_xi v_xo v_pg v_ib idd_ua
.endc
.end
