* xo_vco tuning: ring frequency against a forced vctrl

* Supply, enable and sweep controls
vdd vdd 0 {vdd}
ven en 0 pulse(0 {vdd} 10n 1n 1n 1 2)
vcoarse coarse 0 0
vdown down 0 0
vup up 0 0

* Bench reference that follows the corner as the PTAT bias will
* A source gives VT ln 8, a kit rppd sized for 10 uA at tt carries it, and
* current-controlled sources copy that current into the ring's and the
* sweep's bias nodes, 5 uA and 1 uA at tt.
bptat ptat 0 v = 8.617333e-5 * (temper + 273.15) * ln(8)
xrptat ptat sense 0 rppd w=1u l=20.66u b=0 m=1
vsense sense 0 0
fring 0 ib_ring vsense 0.5
fsweep 0 ib_sweep vsense 0.1

* Bench switch holding vctrl
vforce force 0 {vdd}
rforce force vctrl 1

* Cell and its loads, vco_trim left open
xvco en coarse down up ib_ring ib_sweep xo ring clamp vctrl vco_trim vdd 0 xo_vco
cl1 xo 0 8p
cring ring 0 10f
cclamp clamp 0 5f

* Levels and timing: vctrl at k vdd / (levels - 1) for k = 0 to levels - 1,
* each level one run of t_level from en rising, measured from t_settle on.
* The rows read only the ends, so the deck runs two levels unless a curve is
* asked for with more.
.param levels=2
.param t_level=0.25u
.param t_settle=0.1u
.csparam vdd_level={vdd}
.csparam level_count={levels}
.csparam t_level={t_level}
.csparam t_settle={t_settle}

* The ring's edges are sharp, and at the default trtol of 7 the solver steps
* across them in up to 1 ns, which leaves each crossing 0.3 ns uncertain and
* the ring 0.4% slow. trtol=1 holds a period to 0.01 ns for 2.2 times the steps.
.options method=trap trtol=1 noinit

.control
let vctrl_levels = vector(level_count) / (level_count - 1) * vdd_level
let frequencies = vector(level_count) * 0
let periods = vector(level_count) * 0
let threshold = vdd_level / 2
echo "* vctrl_v f_mhz" > vco_tune.txt

* Run each level
let k = 0
while k < level_count
  let level = vctrl_levels[k]
  alter vforce dc = $&level
  tran 1n $&t_level 0 1n

  * Find the rising crossings of ring at vdd/2 after the settling time
  let points = length(time)
  let before = v(ring)[0, points - 2]
  let after = v(ring)[1, points - 1]
  let t_before = time[0, points - 2]
  let t_after = time[1, points - 1]
  let rising = (before lt threshold) * (after ge threshold) * (t_before ge t_settle)
  let crossings = floor(mean(rising) * length(rising) + 0.5)
  let t_cross = t_before + (threshold - before) / (after - before + 1e-30) * (t_after - t_before)
  let first = vecmin(rising * t_cross + (1 - rising) * t_level)
  let last = vecmax(rising * t_cross)

  * Keep the frequency over whole periods
  let periods[k] = crossings - 1
  if crossings > 2
    let frequencies[k] = (crossings - 1) / (last - first) / 1e6
  end
  destroy all
  let k = k + 1
end

* Print and write the curve
* A level whose ring made fewer than two whole periods in its window prints no figure.
let k = 0
while k < level_count
  let level = vctrl_levels[k]
  let frequency = frequencies[k]
  if periods[k] > 1
    echo "f_step{$&k}_mhz = $&frequency"
    echo "$&level $&frequency" >> vco_tune.txt
  else
    echo "level $&k at $&level V: the ring made no two whole periods"
  end
  let k = k + 1
end
if periods[0] > 1
  let f_floor_mhz = frequencies[0]
  print f_floor_mhz
end
if periods[level_count - 1] > 1
  let f_pre_mhz = frequencies[level_count - 1]
  print f_pre_mhz
end
.endc
.end
