* xo_amp negative resistance at f_0

* Supply and enable
vdd vdd 0 {vsupply}
ven en 0 {vsupply}

* Copy z, 1 A from xo into xi
* Only copy z carries the wiring allowance c_wire. The node capacitances come
* from copies a and b, so they leave the wiring out.
iref_z ib_z 0 {iref}
xz xi_z xo_z en ib_z vdd 0 xo_amp
c_zero xi_z xo_z {c_zero}
itest xo_z xi_z dc 0 ac 1
c_wire_xi xi_z 0 {c_wire}
c_wire_xo xo_z 0 {c_wire}

* Copy a, xi driven, xo held
* Copies a and b drive and hold their nodes through 1 F, a short at f_0 and
* open at DC, so that each node keeps the amplifier's own operating point.
iref_a ib_a 0 {iref}
xa xi_a xo_a en ib_a vdd 0 xo_amp
va_drive drive_a 0 dc 0 ac 1
ca_drive drive_a xi_a 1
va_hold hold_a 0 dc 0 ac 0
ca_hold hold_a xo_a 1

* Copy b, xo driven, xi held
iref_b ib_b 0 {iref}
xb xi_b xo_b en ib_b vdd 0 xo_amp
vb_hold hold_b 0 dc 0 ac 0
cb_hold hold_b xi_b 1
vb_drive drive_b 0 dc 0 ac 1
cb_drive drive_b xo_b 1

* Hand the crystal's values to the control section
.csparam f_zero={f_zero}
.csparam c_zero={c_zero}
.csparam r_m={r_m}

.control
* Operating point and crystal values
op
let f_zero_mhz = f_zero / 1e6
let c_zero_pf = c_zero * 1e12
print f_zero_mhz c_zero_pf

* Small signal at f_0
ac lin 1 $&f_zero $&f_zero
let omega = 2 * pi * real(frequency)

* Impedance seen by the motional branch
let z = v(xi_z) - v(xo_z)
let rn_ohm = -real(z)
let safety = rn_ohm / r_m
print rn_ohm safety

* Admittances from the 1 F sources
let y11 = -i(va_drive)
let y21 = -i(va_hold)
let y12 = -i(vb_hold)
let y22 = -i(vb_drive)

* Node capacitances
* The mutual part -Im(Y12)/omega lies between xi and xo and counts with C_0,
* so take it off each node's whole capacitance to leave the part to ground.
let c_mutual_pf = -imag(y12) / omega * 1e12
let c_xi_all_pf = imag(y11) / omega * 1e12
let c_xo_all_pf = imag(y22) / omega * 1e12
let c_xi_pf = c_xi_all_pf - c_mutual_pf
let c_xo_pf = c_xo_all_pf - c_mutual_pf
print c_xi_pf c_xo_pf c_xi_all_pf c_xo_all_pf c_mutual_pf

* Transconductance and node conductances
let gm_ms = real(y21) * 1e3
let g_xi_us = real(y11) * 1e6
let g_xo_us = real(y22) * 1e6
print gm_ms g_xi_us g_xo_us
.endc
.end
