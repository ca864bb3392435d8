* xo_vco disabled: supply current and vctrl with the bias currents present

* Supply, and en and the sweep controls low
vdd vdd 0 {vdd}
ven en 0 0
vcoarse coarse 0 0
vdown down 0 0
vup up 0 0

* Bench reference that follows the corner as the PTAT bias will
* A source gives VT ln 8, a kit rppd sized for 10 uA at tt carries it, and
* current-controlled sources copy that current into the ring's and the
* sweep's bias nodes, 5 uA and 1 uA at tt. Both stay on here.
bptat ptat 0 v = 8.617333e-5 * (temper + 273.15) * ln(8)
xrptat ptat sense 0 rppd w=1u l=20.66u b=0 m=1
vsense sense 0 0
fring 0 ib_ring vsense 0.5
fsweep 0 ib_sweep vsense 0.1

* Cell and its loads, vctrl and vco_trim left open
xvco en coarse down up ib_ring ib_sweep xo ring clamp vctrl vco_trim vdd 0 xo_vco
cl1 xo 0 8p
cring ring 0 10f
cclamp clamp 0 5f

* Timing: the mean is taken from t_from to t_off
.param t_off=0.3u
.param t_from=0.1u
.csparam t_off={t_off}
.csparam t_from={t_from}

.options method=trap noinit

.control
* Supply current and vctrl at the operating point
op
let idd_off_na = -i(vdd) * 1e9
let vctrl_off = v(vctrl)
print idd_off_na vctrl_off

* Mean supply current over a short transient, weighted by each step's length
tran 1n $&t_off 0 1n
let points = length(time)
let current = -(i(vdd)[0, points - 2] + i(vdd)[1, points - 1]) / 2
let step = time[1, points - 1] - time[0, points - 2]
let inside = time[0, points - 2] ge t_from
let idd_off_tran_na = mean(inside * current * step) * length(step) / mean(inside * step) / length(step) * 1e9
print idd_off_tran_na
.endc
.end
