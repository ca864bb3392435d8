* xo_bias start-up: supply ramps of 10 us and 1 ms, and en after the supply

* Three copies of the cell, each with ib_amp into the diode MR of xo_amp
* fast: supply and en ramp together in 10 us
* slow: supply and en ramp together in 1 ms
* late: supply ramps in 10 us, en rises 10 us after it
vfast vdd_f 0 pwl 0 0 10u {vdd}
vslow vdd_s 0 pwl 0 0 1m {vdd}
vlate vdd_l 0 pwl 0 0 10u {vdd}
ven_late en_l 0 pwl 0 0 20u 0 20.1u {vdd}

xfast vdd_f amp_f ring_f sweep_f zpd_f clk_f timer_f vdd_f 0 xo_bias
vamp_f vdd_f la_f 0
xla_f amp_f amp_f la_f la_f sg13_lv_pmos w=30u l=0.5u ng=3 m=1

xslow vdd_s amp_s ring_s sweep_s zpd_s clk_s timer_s vdd_s 0 xo_bias
vamp_s vdd_s la_s 0
xla_s amp_s amp_s la_s la_s sg13_lv_pmos w=30u l=0.5u ng=3 m=1

xlate en_l amp_l ring_l sweep_l zpd_l clk_l timer_l vdd_l 0 xo_bias
vamp_l vdd_l la_l 0
xla_l amp_l amp_l la_l la_l sg13_lv_pmos w=30u l=0.5u ng=3 m=1

* Budget reference of the corner, 10 uA at tt, as in bias_op
bptat ptat 0 v = 8.617333e-5 * (temper + 273.15) * ln(8)
xrptat ptat sense 0 rppd w=1u l=20.66u b=0 m=1
vsense sense 0 0

* Working point: ib_amp above 0.8 of the reference
.param share=0.8
.param vdd_start={0.9 * vdd}
.param en_start={0.5 * vdd}
.csparam share={share}
.csparam vdd_start={vdd_start}
.csparam en_start={en_start}

* Use Gear integration with a tight reltol and abstol. Looser settings let
* the npn's model stop some ramps at low supply with a time step too small,
* on the schematic or the extracted cell at one corner or another. The deck
* holds no crystal, so Gear's damping costs nothing.
.options method=gear reltol=1e-4 abstol=1e-14

.control
* Reference current of the corner
op
let iref_ua = i(vsense) * 1e6
print iref_ua

* One transient to 1.05 ms holds all three copies
tran 10n 1.05m 0 0.5u uic
let iref = op1.iref_ua * 1e-6
let ia_f = i(vamp_f) / iref
let ia_s = i(vamp_s) / iref
let ia_l = i(vamp_l) / iref

* Time from the supply or en to the working point; a copy that stays at
* zero current fails its measure and voids the run
meas tran t_supply_f when v(vdd_f)=vdd_start rise=1
meas tran t_ib_f when ia_f=share rise=1
meas tran t_supply_s when v(vdd_s)=vdd_start rise=1
meas tran t_ib_s when ia_s=share rise=1
meas tran t_en_l when v(en_l)=en_start rise=1
meas tran t_ib_l when ia_l=share rise=1
let t_fast_us = (t_ib_f - t_supply_f) * 1e6
let t_slow_us = (t_ib_s - t_supply_s) * 1e6
let t_late_us = (t_ib_l - t_en_l) * 1e6
print t_fast_us t_slow_us t_late_us

* ib_amp at the end of the run over the reference
meas tran ratio_fast find ia_f at=1.04m
meas tran ratio_slow find ia_s at=1.04m
meas tran ratio_late find ia_l at=1.04m
let ratio_low = min(ratio_fast, min(ratio_slow, ratio_late))
let ratio_high = max(ratio_fast, max(ratio_slow, ratio_late))
print ratio_low ratio_high
.endc
.end
