* xo_vco trim search: vctrl at f_01, and the vco_trim currents for a ring 1.2 and 0.8 times as fast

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

* Bench switch holding vctrl, closed through the whole search
vforce force 0 {vdd}
vclose close 0 1
sforce force vctrl close 0 bench_switch
.model bench_switch sw vt=0.5 vh=0.1 ron=1 roff=1e12

* Trim current, drawn out of vco_trim when positive and pushed in when negative
itrim vco_trim 0 dc 0

* Cell and its loads
xvco en coarse down up ib_ring ib_sweep xo ring clamp vctrl vco_trim vdd 0 xo_vco
cl1 xo 0 8p
cring ring 0 10f
cclamp clamp 0 5f

* Target f_01 of equation (5) with CL2, the whole capacitance of xi
.param cl2=8p
.param f01={crystal_f0 * sqrt(1 + crystal_cm / (crystal_c0 + cl2))}

* Speed ratios, search ranges and timing
* Each evaluation is one run of t_run from en rising, measured over whole
* periods from t_settle on. The search runs at the ends of its range and then
* at most `steps` times at the point interpolated between the bracket's ends,
* and stops at the first point within `tolerance` of its target.
.param speed_fast=1.2
.param speed_slow=0.8
.param draw_max=10u
.param push_max=6u
.param steps=6
.param tolerance=0.003
.param t_run=0.25u
.param t_settle=0.1u
.csparam vdd_level={vdd}
.csparam f_target={f01}
.csparam speed_fast={speed_fast}
.csparam speed_slow={speed_slow}
.csparam draw_max={draw_max}
.csparam push_max={push_max}
.csparam steps={steps}
.csparam tolerance={tolerance}
.csparam t_run={t_run}
.csparam t_settle={t_settle}

* The ring's edges are sharp, and at the default trtol of 7 the solver steps
* across them in up to 1 ns, which leaves each crossing 0.3 ns uncertain and
* the ring 0.4% slow. trtol=1 holds a period to 0.01 ns for 2.2 times the steps.
.options method=trap trtol=1 noinit

.control
let threshold = vdd_level / 2
let f01_mhz = f_target / 1e6
print f01_mhz

* Searches: 0 vctrl for f_01, 1 current drawn for speed_fast, 2 current pushed for speed_slow
let found = vector(3) * 0
let searched = vector(3) * 0
let reached = vector(3) * 0
let found_f01 = 0

* Make the scalars that outlive each run in the constant plot, since each tran
* starts a plot of its own and destroy removes it
let low = 0
let high = 0
let target = 0
let f_low = 0
let f_high = 0
let f_point = 0
let point = 0
let frequency = 0
let point_valid = 0
let bracket_valid = 0
let converged = 0
let kept = 0
let f_mhz = 0
let vctrl_hold = 0
let search = 0
while search < 3

  * Set the knob's range and the target
  if search eq 0
    let low = 0
    let high = vdd_level
    let target = f_target
  end
  if search eq 1
    let low = 0
    let high = draw_max
    let target = speed_fast * found_f01
  end
  if search eq 2
    let low = 0
    let high = push_max
    let target = speed_slow * found_f01
  end

  * The trim searches start from zero trim, whose frequency the vctrl search reached last
  let f_low = found_f01
  let f_high = 0
  let f_point = 0
  let point_valid = 0
  let bracket_valid = 1
  let converged = 0
  let kept = 0
  let run = 0
  if search > 0
    let run = 1
  end
  while run < steps + 2

    * Choose the point: the two ends, then the point interpolated between the bracket's ends
    if run eq 0
      let point = low
    else
      if run eq 1
        let point = high
      else
        let point = low + (target - f_low) / (f_high - f_low) * (high - low)
      end
    end

    * Apply the point, vctrl or the signed trim current
    if search eq 0
      alter vforce dc = $&point
      alter itrim dc = 0
    end
    if search eq 1
      alter vforce dc = $&vctrl_hold
      alter itrim dc = $&point
    end
    if search eq 2
      let pushed = -point
      alter vforce dc = $&vctrl_hold
      alter itrim dc = $&pushed
    end
    tran 1n $&t_run 0 1n

    * Find the rising crossings of ring at vdd/2 after the settling time
    let points = length(time)
    let before = v(ring)[0, points - 2]
    let after = v(ring)[1, points - 1]
    let t_before = time[0, points - 2]
    let t_after = time[1, points - 1]
    let rising = (before lt threshold) * (after ge threshold) * (t_before ge t_settle)
    let crossings = floor(mean(rising) * length(rising) + 0.5)
    let t_cross = t_before + (threshold - before) / (after - before + 1e-30) * (t_after - t_before)
    let first = vecmin(rising * t_cross + (1 - rising) * t_run)
    let last = vecmax(rising * t_cross)

    * Take the frequency over whole periods, or none from a ring that made fewer than two
    * A stopped ring counts as 0 Hz for the bracket, and never as a result.
    let frequency = 0
    let point_valid = 0
    if crossings > 2
      let frequency = (crossings - 1) / (last - first)
      let point_valid = 1
    end
    destroy all
    let f_mhz = frequency / 1e6
    echo "search $&search run $&run: $&point gives $&f_mhz MHz"

    * Keep the bracket: test the ends, then stop at a point within the tolerance
    if run eq 0
      let f_low = frequency
    end
    if run eq 1
      let f_high = frequency
      if (f_low - target) * (f_high - target) ge 0
        let bracket_valid = 0
        let run = steps + 2
      end
    end
    if run > 1
      if bracket_valid
        let f_point = frequency
        if point_valid
          if abs(frequency / target - 1) le tolerance
            let converged = 1
            let run = steps + 2
          end
        end
      end
    end

    * Replace the end on the side of the point, and halve the distance to the
    * target of an end kept twice in a row (the Illinois rule), so that a
    * curved tuning law cannot pin the interpolation to one side
    if run > 1
      if run < steps + 2
        if (frequency - target) * (f_low - target) > 0
          let low = point
          let f_low = frequency
          if kept eq 1
            let f_high = target + (f_high - target) / 2
          end
          let kept = 1
        else
          let high = point
          let f_high = frequency
          if kept eq 2
            let f_low = target + (f_low - target) / 2
          end
          let kept = 2
        end
      end
    end
    let run = run + 1
  end

  * Accept the point only within the tolerance and inside a valid bracket
  let f_low_mhz = f_low / 1e6
  let f_high_mhz = f_high / 1e6
  let target_mhz = target / 1e6
  if converged
    let found[search] = point
    let reached[search] = f_point
  else
    if bracket_valid
      let f_point_mhz = f_point / 1e6
      echo "trim search $&search did not converge: $&f_point_mhz MHz against a target of $&target_mhz MHz"
    else
      echo "trim search $&search has no bracket: $&f_low_mhz MHz and $&f_high_mhz MHz at its ends, target $&target_mhz MHz"
    end
  end
  let searched[search] = converged

  * Hold vctrl at f_01 for the trim searches, or stop without it
  if search eq 0
    if converged
      let vctrl_hold = point
      let found_f01 = f_point
    else
      let search = 3
    end
  end
  let search = search + 1
end

* Print the figures of the searches that converged
if searched[0]
  let vctrl_f01 = found[0]
  let f_f01_mhz = reached[0] / 1e6
  print vctrl_f01 f_f01_mhz
end
if searched[1]
  let itrim_fast_ua = found[1] * 1e6
  let f_fast_mhz = reached[1] / 1e6
  print itrim_fast_ua f_fast_mhz
end
if searched[2]
  let itrim_slow_ua = found[2] * 1e6
  let f_slow_mhz = reached[2] / 1e6
  print itrim_slow_ua f_slow_mhz
end
.endc
.end
