* xo_zpd: sampling phase of the detector against a phase that turns slowly

* Supply, enable and the bench's ib_zpd, a fifth of the amplifier's reference
vdd vdd 0 {vsupply}
ven en 0 pwl(0 0 10n 0 20n {vsupply})
izpd ib_zpd 0 {iref / 5}

* Drive of xo at 38.4 MHz, rail to rail, and a sine on xi whose phase lags
* xo by one whole turn in t_turn. q changes where the lag passes the
* sampling phase and again half a turn later.
.param frequency=38.4e6
.param amplitude=0.03
.param t_turn=8u
bxo xo 0 v = {vsupply} / 2 * (1 + tanh(sin(2 * pi * {frequency} * time) / 0.05))
bxi xi 0 v = 0.3 + {amplitude} * sin(2 * pi * {frequency} * time - 2 * pi * time / {t_turn})
xzpd xo xi en ib_zpd q vdd 0 xo_zpd

* Timing: q is judged after the lines have settled
.param t_settle=1u
.param t_stop=9.5u
.csparam t_stop={t_stop}
.csparam t_turn={t_turn}
.csparam t_settle={t_settle}
.csparam half={vsupply / 2}

.options method=trap reltol=1e-4
.control
tran 0.1n $&t_stop 0 0.1n
meas tran t_first when v(q)=$&half td=$&t_settle cross=1
meas tran t_second when v(q)=$&half td=$&t_settle cross=2
let turn_first = 360 * t_first / $&t_turn
let turn_second = 360 * t_second / $&t_turn
let phase_first_deg = turn_first - 180 * floor(turn_first / 180)
let phase_second_deg = turn_second - 180 * floor(turn_second / 180)
* Take the two boundaries to the same half turn before averaging them
let first = phase_first_deg
let second = phase_second_deg
if first - second > 90
  let second = second + 180
end
if second - first > 90
  let first = first + 180
end
let middle = (first + second) / 2
let phase_deg = middle - 180 * floor(middle / 180)
let split_deg = abs(first - second) / 2
meas tran idd_ua avg i(vdd) from=$&t_settle to=$&t_stop
let idd_ua = -idd_ua * 1e6
print phase_first_deg phase_second_deg phase_deg split_deg idd_ua
.endc
.end
