* amp_op body that prints only some of its figures
vdd vdd 0 {vsupply}
ven en 0 {vsupply}
iref ib 0 {iref}
xamp xi xo en ib vdd 0 xo_amp
.control
op
let v_xi = v(xi)
let mp_vsd = v(vdd) - v(xo)
print v_xi mp_vsd
.endc
.end
