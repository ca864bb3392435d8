* xo_amp disabled
* Body of a deck: hadris.bench adds the corner (models, .temp, vsupply, iref)
* and the netlist include after this title line.
*
* With en low the footer MEN and the feedback pair are off and MOFF pulls pg
* to vdd. The PTAT bias is off too in use, so no reference current flows.
* Nothing holds xi and xo at DC then, so 1 Gohm from each to ground stands in
* for the leakage of the board and lets the operating point converge.

vdd vdd 0 {vsupply}
ven en 0 0
iref ib 0 0
xamp xi xo en ib vdd 0 xo_amp
c_zero xi xo {c_zero}
r_leak_xi xi 0 1g
r_leak_xo xo 0 1g

.control
op
let idd_off_na = -i(vdd) * 1e9
let v_pg_off = v(xamp.pg)
let v_xo_off = v(xo)
let v_xi_off = v(xi)
print idd_off_na v_pg_off v_xo_off v_xi_off
.endc
.end
