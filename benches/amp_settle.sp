* xo_amp bias loop settling after a reference step

* Supply, enable and a 10% reference step at 1 us
vdd vdd 0 {vsupply}
ven en 0 {vsupply}
iref ib 0 pwl(0 {iref} 1u {iref} 1.01u {1.1 * iref})

* Amplifier with the crystal's C_0
xamp xi xo en ib vdd 0 xo_amp
c_zero xi xo {c_zero}

.options method=trap
.control
tran 1n 6u 0 5n

* Supply current around the step
let idd = -i(vdd) * 1e6
meas tran idd_before_ua find idd at=0.99u
meas tran idd_final_ua avg idd from=5u to=6u
meas tran idd_peak_ua max idd from=1u to=6u
meas tran idd_high_ua max idd from=2u to=6u
meas tran idd_low_ua min idd from=2u to=6u

* Error and overshoot in percent of the step
let step = idd_final_ua - idd_before_ua
let settle_error_pct = 100 * max(abs(idd_high_ua - idd_final_ua), abs(idd_final_ua - idd_low_ua)) / step
let overshoot_pct = 100 * (idd_peak_ua - idd_final_ua) / step
print settle_error_pct overshoot_pct
.endc
.end
