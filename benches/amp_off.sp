* xo_amp disabled

* Supply, en low and no reference
vdd vdd 0 {vsupply}
ven en 0 0
iref ib 0 0

* Amplifier with the crystal's C_0
xamp xi xo en ib vdd 0 xo_amp
c_zero xi xo {c_zero}

* Board leakage
* Nothing holds xi and xo at DC with the amplifier off. Keep 1 Gohm from each
* to ground in place of the board's leakage so that the operating point converges.
r_leak_xi xi 0 1g
r_leak_xo xo 0 1g

.control
op

* Supply current and node voltages
let idd_off_na = -i(vdd) * 1e9
let v_pg_off = v(xamp.pg)
let v_xo_off = v(xo)
let v_xi_off = v(xi)
print idd_off_na v_pg_off v_xo_off v_xi_off
.endc
.end
