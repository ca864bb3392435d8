* xo_amp sign-off: safety factor and supply current

* Supply and enable
vdd vdd 0 {vdd}
vdd_z vdd_z 0 {vdd}
ven en 0 {vdd}

* Bench reference that follows the corner as the PTAT bias will
* The PTAT core will force VT ln 8 across an rppd resistor. Here a source
* gives VT ln 8 from the temperature, a kit rppd sized for 10 uA at tt carries
* it, and current-controlled sources sink that current from each copy's ib.
* The current thus moves with temperature, the rppd corner and its
* temperature coefficient, as the PTAT current will.
bptat ptat 0 v = 8.617333e-5 * (temper + 273.15) * ln(8)
xrptat ptat sense 0 rppd w=1u l=20.66u b=0 m=1
vsense sense 0 0

* Copy z, supplied alone, 1 A from xo into xi
fref_z ib_z 0 vsense 1
xz xi_z xo_z en ib_z vdd_z 0 xo_amp
c_zero xi_z xo_z {crystal_c0}
itest xo_z xi_z dc 0 ac 1

* Copy a, xi driven, xo held
* Copies a and b drive and hold their nodes through 1 F, a short at f_0 and
* open at DC, so that each node keeps the amplifier's own operating point.
fref_a ib_a 0 vsense 1
xa xi_a xo_a en ib_a vdd 0 xo_amp
va_drive drive_a 0 dc 0 ac 1
ca_drive drive_a xi_a 1
va_hold hold_a 0 dc 0 ac 0
ca_hold hold_a xo_a 1

* Copy b, xo driven, xi held
fref_b ib_b 0 vsense 1
xb xi_b xo_b en ib_b vdd 0 xo_amp
vb_hold hold_b 0 dc 0 ac 0
cb_hold hold_b xi_b 1
vb_drive drive_b 0 dc 0 ac 1
cb_drive drive_b xo_b 1

* Hand the crystal's values to the control section
.csparam f_zero={crystal_f0}
.csparam r_m={crystal_rm}

.control
* Reference and supply current of one amplifier
op
let iref_ua = i(vsense) * 1e6
let idd_ua = -i(vdd_z) * 1e6
print iref_ua idd_ua

* Small signal at f_0
ac lin 1 $&f_zero $&f_zero
let omega = 2 * pi * real(frequency)

* Impedance seen by the motional branch
let rn_ohm = -real(v(xi_z) - v(xo_z))
let safety = rn_ohm / r_m
print rn_ohm safety

* Whole node capacitances, the mutual part included
let c_xi_all_pf = imag(-i(va_drive)) / omega * 1e12
let c_xo_all_pf = imag(-i(vb_drive)) / omega * 1e12
print c_xi_all_pf c_xo_all_pf
.endc
.end
