* xo_amp with the crystal under an ideal square chirp through the buffer's resistance

* Supply, enable and the amplifier's reference sink
vdd vdd 0 {vsupply}
ven en 0 {vsupply}
iref ib 0 {iref}

* Amplifier and crystal
xamp xi xo en ib vdd 0 xo_amp
xcrystal xo xi crystal

* Chirp drive: a square of the supply's swing through r_out into xo, whose
* frequency starts at f_start and moves at rate, up for a positive rate
.param r_out=150
.param f_start=40.7e6
.param rate=-1e12
.param t_stop=10u
.param edge=0.05
bdrive drive 0 v = {vsupply} / 2 * (1 + tanh(sin(2 * pi * ({f_start} * time + {rate} / 2 * time * time)) / {edge}))
rdrive drive xo {r_out}
.csparam t_stop={t_stop}

.options method=trap
.control
tran 0.5n $&t_stop 0 1n
let im = l.xcrystal.lm#branch
wrdata chirp.txt im v(xo) v(xi)
let points = length(time)
print points
.endc
