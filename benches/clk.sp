* xo_clk: duty cycle, supply current, input capacitance, least swing and disabled current

* Supply and ready
vdd vdd 0 {vdd}
vready ready 0 {vdd}

* Bench reference of the corner, as in the amplifier's and the bias's decks
* A source gives VT ln 8 from the temperature and a kit rppd sized for 10 uA
* at tt carries it. A fifth of it, the budget's figure of ib_clk, feeds a
* kit nmos diode from a supply of the bench's own, and its copy sinks from
* ib_clk as the bias's output does.
bptat ptat 0 v = 8.617333e-5 * (temper + 273.15) * ln(8)
xrptat ptat sense 0 rppd w=1u l=20.66u b=0 m=1
vsense sense 0 0
vbench bench 0 {vdd}
fclk bench nd vsense 0.2
xnd nd nd 0 0 sg13_lv_nmos w=0.5u l=8u ng=1 m=2
xno ib_clk nd 0 0 sg13_lv_nmos w=0.5u l=8u ng=1 m=2

* Drive of xi at 38.4 MHz with the swing of the extracted xo_amp at the end
* of a 40 us amp_swing run, 0.700 V, 0.629 V and 0.772 V peak to peak on xi
* at tt, ss_cold and ff_hot around a mean of 0.28 V. At ff_hot the amplitude
* still grows at that time, so its swing is not a steady one. The corner is
* told by its supply, so the deck takes no supply of its own choosing.
.param swing={vdd < 1.14 ? 0.3145 : (vdd > 1.26 ? 0.386 : 0.350)}
.param frequency=38.4e6
vxi xi 0 dc 0.28 ac 1 sin(0.28 {swing} {frequency})

* Cell and its load
xclk xi ready ib_clk clk_out vdd 0 xo_clk
.param c_load=50f
cload clk_out 0 {c_load}

* Timing: measured periods after the bias has settled
.param t_run=1.2u
.param t_small=0.35u
.param first=30
.param count=8
.param t_window=0.15u
.param searches=6
.csparam t_run={t_run}
.csparam t_small={t_small}
.csparam first={first}
.csparam count={count}
.csparam half_vdd={vdd / 2}
.csparam frequency={frequency}
.csparam swing={swing}
.csparam t_window={t_window}
.csparam searches={searches}
.csparam vdd_value={vdd}

.options method=trap

.control
* Input capacitance and conductance at 38.4 MHz, small signal at the operating point
ac lin 1 $&frequency $&frequency
let omega = 2 * pi * $&frequency
let c_ac_ff = imag(-i(vxi)) / omega * 1e15
let g_ac_us = real(-i(vxi)) * 1e6
let atten = mag(v(xclk.g1))
print c_ac_ff g_ac_us atten

* Duty cycle and supply current at the drive swing over whole periods
tran 0.05n $&t_run 0 0.05n
meas tran t_a when v(clk_out)=$&half_vdd rise=$&first
let last = first + count
meas tran t_b when v(clk_out)=$&half_vdd rise=$&last
meas tran t_fall when v(clk_out)=$&half_vdd fall=1 td=$&t_a
let period_ns = (t_b - t_a) / count * 1e9
let duty_pct = (t_fall - t_a) / (t_b - t_a) * count * 100
meas tran charge integ i(vdd) from=$&t_a to=$&t_b
let idd_ua = -charge / (t_b - t_a) * 1e6
print period_ns duty_pct idd_ua

* Input capacitance and conductance at the drive swing, from the
* fundamentals of v(xi) and of the current that the cell draws from it over
* the same whole periods. The integrals against cos and sin give the phasor's
* real part and the negative of its imaginary part.
let phase = 2 * pi * $&frequency * time
let cell = -i(vxi)
let v_cos = v(xi) * cos(phase)
let v_sin = v(xi) * sin(phase)
let i_cos = cell * cos(phase)
let i_sin = cell * sin(phase)
meas tran v_re integ v_cos from=$&t_a to=$&t_b
meas tran v_im integ v_sin from=$&t_a to=$&t_b
meas tran i_re integ i_cos from=$&t_a to=$&t_b
meas tran i_im integ i_sin from=$&t_a to=$&t_b
let v_squared = v_re * v_re + v_im * v_im
let c_in_ff = (i_re * v_im - i_im * v_re) / v_squared / (2 * pi * $&frequency) * 1e15
let g_in_us = (i_re * v_re + i_im * v_im) / v_squared * 1e6
print c_in_ff g_in_us

* Least swing that still squares, by halving between no drive and the drive swing
* A swing squares when clk_out crosses half the supply on the way up once in
* each input period of the window and reaches below 10% and above 90% of it.
* Each run makes a plot of its own, so the bounds are kept as variables.
set low = 0
set high = "$&swing"
repeat $&searches
  let trial = ($low + $high) / 2
  set trial = "$&trial"
  alter @vxi[sin] = [ 0.28 $trial $&frequency ]
  tran 0.05n $&t_small 0 0.05n
  let points = length(time)
  let above = v(clk_out) gt half_vdd
  let inside = time[1, points - 1] ge t_window
  let rising = (above[1, points - 1] - above[0, points - 2]) gt 0.5
  let rises = mean(rising * inside) * (points - 1)
  let periods = (t_small - t_window) * frequency
  meas tran top max v(clk_out) from=$&t_window to=$&t_small
  meas tran bottom min v(clk_out) from=$&t_window to=$&t_small
  if abs(rises - periods) le 1 & top gt 0.9 * vdd_value & bottom lt 0.1 * vdd_value
    set high = "$trial"
  else
    set low = "$trial"
  end
end
let swing_min_mv = $high * 1000
let swing_mv = swing * 1000
let swing_margin = swing_mv / swing_min_mv
print swing_min_mv swing_mv swing_margin

* Disabled: ready low
alter vready dc = 0
op
let idd_off_na = -i(vdd) * 1e9
let clk_off = v(clk_out)
print idd_off_na clk_off
.endc
.end
