* xo_vco clamp: coarse sweep from en down to the clamp, the clamp level and the ring's frequency there

* Supply, and the enable and coarse sweep rising together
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

* Bench switch on vctrl, open until the frequency run
vforce force 0 0
vclose close 0 0
sforce force vctrl close 0 bench_switch
.model bench_switch sw vt=0.5 vh=0.1 ron=1 roff=1e12

* Cell and its loads, vco_trim left open
xvco en coarse down up ib_ring ib_sweep xo ring clamp vctrl vco_trim vdd 0 xo_vco
cl1 xo 0 8p
cring ring 0 10f
cclamp clamp 0 5f

* Timing
* The discharge run lasts at most t_discharge from en rising and stops once
* clamp has risen. The frequency run holds vctrl at the clamp level for
* t_level and is measured over whole periods from t_settle on. With
* discharge=0 the deck leaves out the discharge run and finds the clamp level
* from the operating point alone, as it always does.
.param discharge=1
.param t_discharge=40u
.param trtol_discharge=7
.param t_level=0.25u
.param t_settle=0.1u
.csparam vdd_level={vdd}
.csparam discharge={discharge}
.csparam t_discharge={t_discharge}
.csparam trtol_discharge={trtol_discharge}
.csparam t_level={t_level}
.csparam t_settle={t_settle}
.csparam t_enable=10n

* The discharge run steps at trtol_discharge, 7 by default, since its figures
* are the time and the level at which clamp rises, which RCO, C_CTRL and the
* clamp set, and not the ring's period. The frequency run keeps the trtol=1 of
* the ring's decks.
.options method=trap trtol=1 noinit

.control
let threshold = vdd_level / 2

* Make the scalars that outlive each run in the constant plot, since each
* analysis starts a plot of its own and destroy removes it
let t_clamp_us = 0
let vctrl_flag = 0
let flagged = 0
let discharge_points = 0
let vctrl_clamp = 0
let clamp_held = 0
let frequency = 0

* Run the coarse sweep until clamp rises
if discharge
  option trtol=$&trtol_discharge
  stop when v(clamp) > $&threshold
  tran 1n $&t_discharge 0 1n
  delete all
  let points = length(time)
  let discharge_points = points
  if v(clamp)[points - 1] gt threshold
    meas tran t_flag when v(clamp)=$&threshold rise=1 > vco_clamp_flag.txt
    meas tran v_flag find v(vctrl) at=$&t_flag > vco_clamp_flag.txt
    let t_clamp_us = (t_flag - t_enable) * 1e6
    let vctrl_flag = v_flag
    let flagged = 1
  end
  destroy all
  if flagged eq 0
    echo "clamp did not rise within $&t_discharge s of en"
  end
end

* Find the level where the clamp holds vctrl: en and coarse high at the operating point
alter @ven[pulse] = [ $&vdd_level $&vdd_level 0 1n 1n 1 2 ]
alter @vcoarse[pulse] = [ $&vdd_level $&vdd_level 0 1n 1n 1 2 ]
op
let vctrl_clamp = v(vctrl)
let clamp_held = v(clamp)
destroy all

* Run the ring with vctrl held at that level, en rising again
option trtol=1
alter @ven[pulse] = [ 0 $&vdd_level $&t_enable 1n 1n 1 2 ]
alter vforce dc = $&vctrl_clamp
alter vclose dc = 1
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
if crossings > 2
  let frequency = (crossings - 1) / (last - first) / 1e6
end
destroy all

* Print the figures of a clamp that flagged and a ring that ran
if flagged
  print t_clamp_us vctrl_flag discharge_points
end
if flagged + 1 - discharge
  if clamp_held gt threshold
    print vctrl_clamp
    if frequency > 0
      let f_clamp_mhz = frequency
      print f_clamp_mhz
    else
      echo "the ring made no two whole periods at the clamp level $&vctrl_clamp V"
    end
  else
    echo "clamp is low at the operating point with vctrl at $&vctrl_clamp V"
  end
end
.endc
.end
