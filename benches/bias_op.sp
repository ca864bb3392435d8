* xo_bias operating point: output currents, supply change and disabled current

* Supply and enable
vdd vdd 0 {vdd}
ven en 0 {vdd}

* Budget reference of the corner
* The consumers' benches sink or source a PTAT current taken from VT ln 8
* over a kit rppd sized for 10 uA at tt. The same reference here gives each
* output's budget figure at this corner, 10 uA for ib_amp at tt.
bptat ptat 0 v = 8.617333e-5 * (temper + 273.15) * ln(8)
xrptat ptat sense 0 rppd w=1u l=20.66u b=0 m=1
vsense sense 0 0

* Cell
xbias en ib_amp ib_ring ib_sweep ib_zpd ib_clk ib_timer vdd 0 xo_bias

* Loads as the consumers draw them, each through a sense source
* ib_amp feeds the diode MR of xo_amp, ib_ring and ib_sweep the diodes MRB
* and MSB of xo_vco. The zero-phase unit, the squarer and the timer are
* not built yet, so a pmos diode of 2 um by 1 um stands in for each.
vamp vdd la 0
xla ib_amp ib_amp la la sg13_lv_pmos w=30u l=0.5u ng=3 m=1
vring lr 0 0
xlr ib_ring ib_ring lr 0 sg13_lv_nmos w=2u l=2u ng=1 m=1
vsweep ls 0 0
xls ib_sweep ib_sweep ls 0 sg13_lv_nmos w=8u l=4u ng=4 m=1
vzpd vdd lz 0
xlz ib_zpd ib_zpd lz lz sg13_lv_pmos w=2u l=1u ng=1 m=1
vclk vdd lc 0
xlc ib_clk ib_clk lc lc sg13_lv_pmos w=2u l=1u ng=1 m=1
vtimer vdd lt 0
xlt ib_timer ib_timer lt lt sg13_lv_pmos w=2u l=1u ng=1 m=1

* Supply ends of the specification
.param vdd_low=1.08
.param vdd_high=1.32
.csparam vdd_low={vdd_low}
.csparam vdd_high={vdd_high}
.csparam vdd_nominal={vdd}

.control
* Output currents at the corner
op
let iref_ua = i(vsense) * 1e6
let ib_amp_ua = i(vamp) * 1e6
let ib_ring_ua = i(vring) * 1e6
let ib_sweep_ua = i(vsweep) * 1e6
let ib_zpd_ua = i(vzpd) * 1e6
let ib_clk_ua = i(vclk) * 1e6
let ib_timer_ua = i(vtimer) * 1e6
let idd_ua = -i(vdd) * 1e6 - ib_amp_ua - ib_zpd_ua - ib_clk_ua - ib_timer_ua
print iref_ua ib_amp_ua ib_ring_ua ib_sweep_ua ib_zpd_ua ib_clk_ua ib_timer_ua idd_ua

* Each output over its budget figure, the reference times its share
let ib_amp_ratio = ib_amp_ua / iref_ua
let ib_ring_ratio = ib_ring_ua / (0.5 * iref_ua)
let ib_sweep_ratio = ib_sweep_ua / (0.1 * iref_ua)
let ib_zpd_ratio = ib_zpd_ua / (0.2 * iref_ua)
let ib_clk_ratio = ib_clk_ua / (0.2 * iref_ua)
let ib_timer_ratio = ib_timer_ua / (0.1 * iref_ua)
print ib_amp_ratio ib_ring_ratio ib_sweep_ratio ib_zpd_ratio ib_clk_ratio ib_timer_ratio

* ib_amp at both ends of the supply, with en on the supply, as a share of its value at the corner
* Each op makes a plot of its own, op1 to op4, so later lines name the plot.
alter vdd dc = $&vdd_low
alter ven dc = $&vdd_low
op
let ib_amp_low = i(vamp) * 1e6
alter vdd dc = $&vdd_high
alter ven dc = $&vdd_high
op
let ib_amp_high = i(vamp) * 1e6
let ib_amp_low = op2.ib_amp_low
let ib_supply_pct = (ib_amp_high - ib_amp_low) / op1.ib_amp_ua * 100
print ib_amp_low ib_amp_high ib_supply_pct

* Disabled, at the corner's supply
alter vdd dc = $&vdd_nominal
alter ven dc = 0
op
let idd_off_na = -i(vdd) * 1e9
let ib_amp_off_na = i(vamp) * 1e9
let ib_ring_off_na = i(vring) * 1e9
print idd_off_na ib_amp_off_na ib_ring_off_na
.endc
.end
