* xo_amp operating point

* Supply, enable and ideal reference sink
vdd vdd 0 {vsupply}
ven en 0 {vsupply}
iref ib 0 {iref}

* Amplifier
xamp xi xo en ib vdd 0 xo_amp

.control
op

* Node voltages
let v_xi = v(xi)
let v_xo = v(xo)
let v_pg = v(xamp.pg)
let v_ib = v(ib)
let v_nf = v(xamp.nf)
let v_rf = v(xamp.rf)
print v_xi v_xo v_pg v_ib v_nf v_rf

* Supply current
let idd_ua = -i(vdd) * 1e6
print idd_ua

* Drain current of every transistor
let i_mn_ua = @n.xamp.xmn.nsg13_lv_nmos[ids] * 1e6
let i_men_ua = @n.xamp.xmen.nsg13_lv_nmos[ids] * 1e6
let i_mp_ua = @n.xamp.xmp.nsg13_lv_pmos[ids] * 1e6
let i_mr_ua = @n.xamp.xmr.nsg13_lv_pmos[ids] * 1e6
let i_moff_ua = @n.xamp.xmoff.nsg13_lv_pmos[ids] * 1e6
let i_mrb_ua = @n.xamp.xmrb.nsg13_lv_pmos[ids] * 1e6
let i_mrf1_ua = @n.xamp.xmrf1.nsg13_lv_nmos[ids] * 1e6
let i_mrf2_ua = @n.xamp.xmrf2.nsg13_lv_nmos[ids] * 1e6
let i_dn_ua = @n.xamp.xdn.xm1.nsg13_lv_nmos[ids] * 1e6
let i_dp_ua = @n.xamp.xdp.xm1.nsg13_lv_pmos[ids] * 1e6
print i_mn_ua i_men_ua i_mp_ua i_mr_ua i_moff_ua i_mrb_ua i_mrf1_ua i_mrf2_ua i_dn_ua i_dp_ua

* Vsd of MP and MR from nodes and model, and Vdsat
let mp_vsd = v(vdd) - v(xo)
let mp_vds_model = @n.xamp.xmp.nsg13_lv_pmos[vds]
let mp_vdsat = @n.xamp.xmp.nsg13_lv_pmos[vdss]
let mr_vsd = v(vdd) - v(ib)
let mr_vds_model = @n.xamp.xmr.nsg13_lv_pmos[vds]
let mr_vdsat = @n.xamp.xmr.nsg13_lv_pmos[vdss]
print mp_vsd mp_vds_model mp_vdsat mr_vsd mr_vds_model mr_vdsat

* Small-signal figures
let mn_gm_ms = @n.xamp.xmn.nsg13_lv_nmos[gm] * 1e3
let mp_gm_ms = @n.xamp.xmp.nsg13_lv_pmos[gm] * 1e3
let mr_gm_ms = @n.xamp.xmr.nsg13_lv_pmos[gm] * 1e3
let mn_gds_us = @n.xamp.xmn.nsg13_lv_nmos[gds] * 1e6
let mp_gds_us = @n.xamp.xmp.nsg13_lv_pmos[gds] * 1e6
print mn_gm_ms mp_gm_ms mr_gm_ms mn_gds_us mp_gds_us

* Pseudo-resistors from their gds
let r_mrb_kohm = 1e-3 / @n.xamp.xmrb.nsg13_lv_pmos[gds]
let r_mrf_kohm = 1e-3 / @n.xamp.xmrf1.nsg13_lv_nmos[gds] + 1e-3 / @n.xamp.xmrf2.nsg13_lv_nmos[gds]
print r_mrb_kohm r_mrf_kohm
.endc
.end
