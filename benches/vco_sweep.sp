* xo_vco sweep: coarse sweep from en to f_01, and the fine down and up rates near f_01

* Supply, enable and sweep controls, all altered for each run
vdd vdd 0 {vdd}
ven en 0 pulse(0 {vdd} 10n 1n 1n 1 2)
vcoarse coarse 0 pulse(0 {vdd} 10n 1n 1n 1 2)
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

* Bench switch on vctrl, open in the coarse run
vforce force 0 {vdd}
vclose close 0 0
sforce force vctrl close 0 bench_switch
.model bench_switch sw vt=0.5 vh=0.1 ron=1 roff=1e12

* Cell and its loads, vco_trim left open
xvco en coarse down up ib_ring ib_sweep xo ring clamp vctrl vco_trim vdd 0 xo_vco
cl1 xo 0 8p
cring ring 0 10f
cclamp clamp 0 5f

* Target f_01 of equation (5) with CL2, the whole capacitance of xi
.param cl2=8p
.param f01={crystal_f0 * sqrt(1 + crystal_cm / (crystal_c0 + cl2))}

* Timing
* The coarse run lasts t_coarse_run from en rising, long enough to pass
* 0.9 f_01 at ss_cold. Each fine run holds vctrl at the level where the
* coarse sweep passed f_01 until t_hold, then releases it with down or up
* high for t_fine, and its slope is fitted from t_hold + t_skip on.
* With coarse_run=0 the coarse run is left out and the fine runs hold vctrl
* at hold_level instead, for short checks.
.param coarse_run=1
.param hold_level=0.5
.param t_coarse_run=12.5u
.param t_hold=0.2u
.param t_fine=2u
.param t_skip=0.2u
.param period_limit=2000
.csparam vdd_level={vdd}
.csparam f_target={f01}
.csparam coarse_run={coarse_run}
.csparam hold_level={hold_level}
.csparam t_coarse_run={t_coarse_run}
.csparam t_hold={t_hold}
.csparam t_fine={t_fine}
.csparam t_skip={t_skip}
.csparam period_limit={period_limit}

* The ring's edges are sharp, and at the default trtol of 7 the solver steps
* across them in up to 1 ns, which leaves each crossing 0.3 ns uncertain and
* the ring 0.4% slow. trtol=1 holds a period to 0.01 ns for 2.2 times the steps.
.options method=trap trtol=1 noinit

.control
let threshold = vdd_level / 2
let f01_mhz = f_target / 1e6
let band_high = 1.1 * f01_mhz
let band_low = 0.9 * f01_mhz
print f01_mhz

* Runs: 0 coarse, 1 fine down, 2 fine up
* The results live in the constant plot, since each tran starts a plot of its
* own and destroy removes it.
let rates = vector(3) * 0
let fitted = vector(3) * 0
let vctrl_sweep_f01 = hold_level
let t_coarse_us = 0
let coarse_found = 0
let t_stop = 0
let fit_from = 0
let run = 0
if coarse_run eq 0
  let run = 1
  let coarse_found = 1
end
while run < 3

  * Set the controls of the run
  if run eq 0
    let t_stop = t_coarse_run
    let fit_from = 0
  else
    let t_stop = t_hold + t_fine
    let fit_from = (t_hold + t_skip) * 1e6
    alter vcoarse dc = 0
    alter @vcoarse[pulse] = [ 0 0 10n 1n 1n 1 2 ]
    alter vforce dc = $&vctrl_sweep_f01
    alter @vclose[pulse] = [ 1 0 $&t_hold 1n 1n 1 2 ]
    if run eq 1
      alter @vdown[pulse] = [ 0 $&vdd_level $&t_hold 1n 1n 1 2 ]
      alter @vup[pulse] = [ 0 0 $&t_hold 1n 1n 1 2 ]
    else
      alter @vdown[pulse] = [ 0 0 $&t_hold 1n 1n 1 2 ]
      alter @vup[pulse] = [ 0 $&vdd_level $&t_hold 1n 1n 1 2 ]
    end
  end
  tran 1n $&t_stop 0 1n

  * Find the interpolated rising crossings of ring at vdd/2
  let points = length(time)
  let before = v(ring)[0, points - 2]
  let after = v(ring)[1, points - 1]
  let t_before = time[0, points - 2]
  let t_after = time[1, points - 1]
  let rising = (before lt threshold) * (after ge threshold)
  let t_cross = t_before + (threshold - before) / (after - before + 1e-30) * (t_after - t_before)

  * Gather the crossings into a list, in us
  let crossing_times = vector(period_limit) * 0
  let count = 0
  let index = 0
  while index < points - 1
    if rising[index]
      if count < period_limit
        let crossing_times[count] = t_cross[index] * 1e6
      end
      let count = count + 1
    end
    let index = index + 1
  end

  * Make one frequency a period, in MHz, at the middle of the period
  * A ring that made more crossings than the list holds leaves the run unfitted.
  let periods = count - 1
  if count > period_limit
    echo "run $&run made $&count crossings, more than the $&period_limit that the list holds"
    let periods = 0
  end
  if periods > 3
    let starts = crossing_times[0, periods - 1]
    let ends = crossing_times[1, periods]
    let f_period = 1 / (ends - starts)
    let t_period = (starts + ends) / 2

    * Coarse time: the first period below f_01 after the frequency was above it, interpolated
    if run eq 0
      let above = f_period ge f01_mhz
      let k = 1
      while k < periods
        if coarse_found eq 0
          if above[k - 1]
            if above[k] eq 0
              let fraction = (f_period[k - 1] - f01_mhz) / (f_period[k - 1] - f_period[k])
              let t_coarse_us = t_period[k - 1] + fraction * (t_period[k] - t_period[k - 1])
              let coarse_found = 1
            end
          end
        end
        let k = k + 1
      end
      let mask = (f_period le band_high) * (f_period ge band_low)

      * Fit only a run that crossed the whole band, from above 1.1 f_01 to below 0.9 f_01
      let f_start = vecmax(f_period)
      let f_end = f_period[periods - 1]
      if f_start le band_high
        echo "the coarse sweep began at $&f_start MHz, inside the band of the fit"
        let mask = mask * 0
      end
      if f_end ge band_low
        echo "the coarse sweep ended at $&f_end MHz, inside the band of the fit"
        let mask = mask * 0
      end
    else
      let mask = t_period ge fit_from
    end

    * Fit a line to frequency against time over the selected periods
    let n = mean(mask) * length(mask)
    if n > 3
      let mean_t = mean(mask * t_period) * length(mask) / n
      let mean_f = mean(mask * f_period) * length(mask) / n
      let cross = mean(mask * (t_period - mean_t) * (f_period - mean_f))
      let spread = mean(mask * (t_period - mean_t) * (t_period - mean_t))
      let rates[run] = cross / spread
      let fitted[run] = 1
    end
  end

  * Keep the level of vctrl where the coarse sweep passed f_01
  if run eq 0
    if coarse_found
      let t_at = t_coarse_us * 1e-6
      meas tran vctrl_at_f01 find v(vctrl) at=$&t_at > vco_sweep_level.txt
      let vctrl_sweep_f01 = vctrl_at_f01
    end
  end
  destroy all

  * Stop without fine runs when the coarse sweep never passed f_01
  if coarse_found eq 0
    echo "the coarse sweep did not pass f_01 within $&t_coarse_run s"
    let run = 3
  end
  let run = run + 1
end

* Print the figures: rates as positive numbers in the direction of each sweep
if coarse_run
  if coarse_found
    print t_coarse_us vctrl_sweep_f01
  end
  if fitted[0]
    let rate_coarse_mhz_us = -rates[0]
    print rate_coarse_mhz_us
  end
end
if fitted[1]
  let rate_down_mhz_us = -rates[1]
  print rate_down_mhz_us
end
if fitted[2]
  let rate_up_mhz_us = rates[2]
  print rate_up_mhz_us
end
.endc
.end
