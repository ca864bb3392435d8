* amp_op body that prints its figures as text that is not a number
vdd vdd 0 {vsupply}
ven en 0 {vsupply}
iref ib 0 {iref}
xamp xi xo en ib vdd 0 xo_amp
.control
op
echo "v_xi = nan"
echo "mp_vdsat = "
echo "mp_vsd = volts"
.endc
.end
