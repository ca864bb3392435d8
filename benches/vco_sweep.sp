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
* The coarse run lasts at most t_coarse_run from en rising, long enough to
* pass 0.9 f_01 at every corner. It pauses every t_check from t_first on and
* ends at the first pause after its last whole period fell below 0.9 f_01,
* since the fit needs nothing later. The fine run holds vctrl at the level
* where the coarse sweep passed f_01 until t_hold, then releases it with down
* high for t_fine and then with up high for t_fine. Each slope is fitted from
* t_skip after its switch on.
* With coarse_run=0 the coarse run is left out and the fine run holds vctrl
* at hold_level instead, for short checks.
.param coarse_run=1
.param hold_level=0.5
.param t_coarse_run=9.5u
.param t_first=5u
.param t_check=0.25u
.param t_hold=0.2u
.param t_fine=0.8u
.param t_skip=0.2u
.param period_limit=2000
.csparam vdd_level={vdd}
.csparam f_target={f01}
.csparam coarse_run={coarse_run}
.csparam hold_level={hold_level}
.csparam t_coarse_run={t_coarse_run}
.csparam t_first={t_first}
.csparam t_check={t_check}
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

* Runs: 0 coarse, 1 fine down then up
* The results live in the constant plot, since each tran starts a plot of its
* own and destroy removes it.
let rates = vector(3) * 0
let vrates = vector(3) * 0
let fitted = vector(3) * 0
let vctrl_sweep_f01 = hold_level
let t_coarse_us = 0
let coarse_found = 0
let t_stop = 0
let t_down = 0
let t_up = 0
let run = 0
if coarse_run eq 0
  let run = 1
  let coarse_found = 1
end
while run < 2

  * Set the pause of the coarse run, or the controls of the fine run: hold, then down, then up
  if run eq 0
    let t_stop = t_coarse_run
    let t_pause = t_first
    stop when time > $&t_pause
  else
    let t_down = t_hold + t_fine
    let t_up = t_down + t_fine
    let t_stop = t_up
    alter vcoarse dc = 0
    alter @vcoarse[pulse] = [ 0 0 10n 1n 1n 1 2 ]
    alter vforce dc = $&vctrl_sweep_f01
    alter @vclose[pulse] = [ 1 0 $&t_hold 1n 1n 1 2 ]
    alter @vdown[pulse] = [ 0 $&vdd_level $&t_hold 1n 1n $&t_fine 2 ]
    alter @vup[pulse] = [ 0 $&vdd_level $&t_down 1n 1n 1 2 ]
  end
  tran 1n $&t_stop 0 1n

  * Pause the coarse run until its last whole period lies below 0.9 f_01
  if run eq 0
    let passed = 0
    while passed eq 0
      delete all
      let points = length(time)
      let rising = (v(ring)[0, points - 2] lt threshold) * (v(ring)[1, points - 1] ge threshold)
      let edges = rising * time[1, points - 1]
      let last = vecmax(edges)
      let before_last = vecmax(edges * (edges lt last))
      if before_last > 0
        if 1 / (last - before_last) / 1e6 lt band_low
          let passed = 1
        end
      end
      if time[points - 1] ge t_stop - 1n
        let passed = 1
      end
      if passed eq 0
        let t_pause = t_pause + t_check
        stop when time > $&t_pause
        resume
      end
    end
  end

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
    end

    * Fit a line to frequency against time over the selected periods of each sweep
    let sweep = run
    while sweep < 2 * run + 1
      if sweep eq 1
        let mask = (t_period ge (t_hold + t_skip) * 1e6) * (t_period le t_down * 1e6)
      end
      if sweep eq 2
        let mask = (t_period ge (t_down + t_skip) * 1e6) * (t_period le t_up * 1e6)
      end
      let n = mean(mask) * length(mask)
      if n > 3
        let mean_t = mean(mask * t_period) * length(mask) / n
        let mean_f = mean(mask * f_period) * length(mask) / n
        let cross = mean(mask * (t_period - mean_t) * (f_period - mean_f))
        let spread = mean(mask * (t_period - mean_t) * (t_period - mean_t))
        let rates[sweep] = cross / spread
        let fitted[sweep] = 1
      end
      let sweep = sweep + 1
    end
  end

  * Take the slope of vctrl itself over each fine fit window, in V/us
  if run eq 1
    let window_start = t_hold + t_skip
    meas tran v_down_start find v(vctrl) at=$&window_start > vco_sweep_level.txt
    meas tran v_down_end find v(vctrl) at=$&t_down > vco_sweep_level.txt
    let window_start = t_down + t_skip
    meas tran v_up_start find v(vctrl) at=$&window_start > vco_sweep_level.txt
    meas tran v_up_end find v(vctrl) at=$&t_up > vco_sweep_level.txt
    let vrates[1] = (v_down_start - v_down_end) / (t_fine - t_skip) * 1e-6
    let vrates[2] = (v_up_end - v_up_start) / (t_fine - t_skip) * 1e-6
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

  * Stop without the fine run when the coarse sweep never passed f_01
  if coarse_found eq 0
    echo "the coarse sweep did not pass f_01 within $&t_coarse_run s"
    let run = 2
  end
  let run = run + 1
end

* Print the figures: rates as positive numbers in the direction of each sweep,
* and the fine slopes of vctrl in V/us beside them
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
  let vrate_down_v_us = vrates[1]
  print rate_down_mhz_us vrate_down_v_us
end
if fitted[2]
  let rate_up_mhz_us = rates[2]
  let vrate_up_v_us = vrates[2]
  print rate_up_mhz_us vrate_up_v_us
end
.endc
.end
