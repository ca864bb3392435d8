* xo_vco injection buffer: swing, output resistance and supply current into CL1 at 38.4 MHz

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
vclose close 0 1
sforce force vctrl close 0 bench_switch
.model bench_switch sw vt=0.5 vh=0.1 ron=1 roff=1e12

* Cell and its loads, vco_trim left open
xvco en coarse down up ib_ring ib_sweep xo ring clamp vctrl vco_trim vdd 0 xo_vco
cl1 xo 0 {c_load}
cring ring 0 10f
cclamp clamp 0 5f

* Load, frequency and timing
* Two short runs at level_a and level_b times vdd find the level for f_buffer
* by a secant, and a run of t_buffer there is measured over whole ring
* periods from t_settle on, taking the edges from `edges` periods. The
* probes are measured from a third of their length on.
.param c_load=8p
.param f_buffer=38.4meg
.param level_a=0.375
.param level_b=0.5
.param t_probe=0.3u
.param t_buffer=0.65u
.param t_settle=0.3u
.param edges=8
.csparam vdd_level={vdd}
.csparam c_load={c_load}
.csparam f_buffer={f_buffer}
.csparam level_a={level_a}
.csparam level_b={level_b}
.csparam t_probe={t_probe}
.csparam t_buffer={t_buffer}
.csparam t_settle={t_settle}
.csparam edges={edges}

* The ring's edges are sharp, and at the default trtol of 7 the solver steps
* across them in up to 1 ns, which leaves each crossing 0.3 ns uncertain and
* the ring 0.4% slow. trtol=1 holds a period to 0.01 ns for 2.2 times the steps.
.options method=trap trtol=1 noinit

.control
let threshold = vdd_level / 2
let levels = vector(3) * 0
let frequencies = vector(3) * 0
let valid = vector(3) * 0
let levels[0] = level_a * vdd_level
let levels[1] = level_b * vdd_level
let window_start = 0
let window_end = 0

* Runs: the two probes, then the measured run at the secant's level
let run = 0
while run < 3
  if run eq 2
    let levels[2] = levels[0] + (f_buffer - frequencies[0]) / (frequencies[1] - frequencies[0]) * (levels[1] - levels[0])
    let t_stop = t_buffer
    let t_from = t_settle
  else
    let t_stop = t_probe
    let t_from = t_probe / 3
  end
  let level = levels[run]
  alter vforce dc = $&level
  tran 1n $&t_stop 0 1n

  * Find the rising crossings of ring at vdd/2 after the settling time
  let points = length(time)
  let before = v(ring)[0, points - 2]
  let after = v(ring)[1, points - 1]
  let t_before = time[0, points - 2]
  let t_after = time[1, points - 1]
  let rising = (before lt threshold) * (after ge threshold) * (t_before ge t_from)
  let crossings = floor(mean(rising) * length(rising) + 0.5)
  let t_cross = t_before + (threshold - before) / (after - before + 1e-30) * (t_after - t_before)
  let first = vecmin(rising * t_cross + (1 - rising) * t_stop)
  let last = vecmax(rising * t_cross)
  if crossings > 2
    let frequencies[run] = (crossings - 1) / (last - first)
    let valid[run] = 1
  end

  * Measure the swing and the edges of xo over whole periods of the last run
  if run eq 2
    if crossings > edges + 2
      let inside = (time ge first) * (time le last)
      let xo_high = vecmax(inside * v(xo))
      let xo_low = vecmin(inside * v(xo) + (1 - inside) * vdd_level)
      let xo_pp = xo_high - xo_low
      let low_mark = xo_low + 0.1 * xo_pp
      let high_mark = xo_low + 0.9 * xo_pp

      * Time each edge from 10% to 90% of the swing, one rise and one fall a period
      * The measures go to a file of the run, so that only the figures are printed.
      let rise_sum = 0
      let fall_sum = 0
      let start = first
      let edge = 0
      while edge < edges
        meas tran rise_start when v(xo)=$&low_mark rise=1 td=$&start >> vco_buffer_edges.txt
        meas tran rise_end when v(xo)=$&high_mark rise=1 td=$&rise_start >> vco_buffer_edges.txt
        meas tran fall_start when v(xo)=$&high_mark fall=1 td=$&rise_end >> vco_buffer_edges.txt
        meas tran fall_end when v(xo)=$&low_mark fall=1 td=$&fall_start >> vco_buffer_edges.txt
        let rise_sum = rise_sum + rise_end - rise_start
        let fall_sum = fall_sum + fall_end - fall_start
        let start = fall_end
        let edge = edge + 1
      end

      * Estimate the output resistance from the mean edge times
      * A 10% to 90% edge of R into C takes 2.2 R C. The buffer's devices are
      * not linear, so R is the resistance of the equivalent RC edge, with C
      * the bench's load alone and the buffer's own drain capacitance left out.
      let rise_ns = rise_sum / edges * 1e9
      let fall_ns = fall_sum / edges * 1e9
      let r_out_rise_ohm = rise_ns * 1e-9 / (2.2 * c_load)
      let r_out_fall_ohm = fall_ns * 1e-9 / (2.2 * c_load)
      let r_out_ohm = r_out_fall_ohm
      if r_out_rise_ohm > r_out_fall_ohm
        let r_out_ohm = r_out_rise_ohm
      end

      * Take the mean supply current over the same whole periods, weighted by each step's length
      let current = -(i(vdd)[0, points - 2] + i(vdd)[1, points - 1]) / 2
      let step = t_after - t_before
      let counted = (t_before ge first) * (t_after le last)
      let idd_buffer_ua = mean(counted * current * step) / mean(counted * step) * 1e6

      let f_buffer_mhz = frequencies[2] / 1e6
      let vctrl_buffer = levels[2]
      print f_buffer_mhz vctrl_buffer xo_pp xo_low xo_high rise_ns fall_ns r_out_rise_ohm r_out_fall_ohm r_out_ohm
      print idd_buffer_ua
    else
      echo "the ring made too few periods at $&level V for the buffer's figures"
    end
  end
  destroy all

  * Stop when a probe found no ring
  if run < 2
    if valid[run] eq 0
      echo "probe $&run at $&level V: the ring made no two whole periods"
      let run = 3
    end
  end
  let run = run + 1
end
.endc
.end
