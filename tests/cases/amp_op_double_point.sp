* amp_op body that prints a figure with two decimal points
vdd vdd 0 {vsupply}
ven en 0 {vsupply}
iref ib 0 {iref}
xamp xi xo en ib vdd 0 xo_amp
.control
op
echo "mp_vdsat = 0.1.2"
.endc
.end
