* xo_zpd: detection frequencies of a fine down chirp and a fine up chirp through f_01

* Supply and enable
vdd vdd 0 {vdd}
ven en 0 pwl(0 0 10n 0 20n {vdd})

* Bench references of the corner, told by its supply as the squarer's deck
* tells it: the amplifier's 10 uA, 7.13 uA and 13.1 uA of its own rows,
* and a fifth of each, the budget's figure of ib_zpd. Plain sources serve,
* since the current-controlled copies of the other decks stalled the solver
* on the sharp edges of the ideal drive.
.param iref={vdd < 1.14 ? 7.13u : (vdd > 1.26 ? 13.1u : 10u)}
iamp ib 0 {iref}
izpd ib_zpd 0 {iref / 5}

* Give the two bias nodes the capacitance that the bias cell's wiring would,
* since a current source into a bare gate node stalled the solver
cib ib 0 1p
cib_zpd ib_zpd 0 1p

* Amplifier, crystal and the detector
xamp xi xo en ib vdd 0 xo_amp
xcrystal xo xi crystal
xzpd xo xi en ib_zpd q vdd 0 xo_zpd

* Chirp drive of xo, rail to rail, and its inverse into xi through C_c
* C_c is 5% over the feed-through of C_0 and the amplifier's 0.14 pF from xo
* to xi, the over-cancellation of the loop model's first look. The chirp
* starts 60 000 ppm from f_01 on the side that `direction` names and moves
* toward it at the fine rate. Both sources have 10 ohm, far under the
* buffer's 150 ohm, so that xo swings rail to rail.
.param coupling=0.14p
.param c_c={1.05 * (crystal_c0 + coupling)}
.param cl2={vdd < 1.14 ? 8.937p : (vdd > 1.26 ? 7.521p : 8.227p)}
.param f01={crystal_f0 * sqrt(1 + crystal_cm / (crystal_c0 + coupling + cl2 + c_c))}
.param rate=1e12
.param away=0.06
.param direction=1
.param f_start={f01 * (1 + direction * away)}
.param edge=0.05
.param r_source=10
bdrive drive 0 v = {vdd} / 2 * (1 + v(soft) * tanh(sin(2 * pi * ({f_start} * time - {direction} * {rate} / 2 * time * time)) / {edge}))
btwin twin_drive 0 v = {vdd} / 2 * (1 - v(soft) * tanh(sin(2 * pi * ({f_start} * time - {direction} * {rate} / 2 * time * time)) / {edge}))
rdrive drive xo {r_source}

* Raise the swing over the first microsecond, while the detector's output is
* not yet judged. An abrupt start rings the crystal at its own resonance,
* which keeps ringing for the crystal's 95 us and beats with the drive, so
* that q turns over at the beat before the chirp reaches f_01.
.param t_soft=1u
bsoft soft 0 v = time < {t_soft} ? (1 - cos(pi * time / {t_soft})) / 2 : 1
rtwin twin_drive twin {r_source}
cc twin xi {c_c}

* Passive copy of the crystal and the whole capacitance of xi, C_c in it
* (finding T12), rung once at the start, for f_01 at the run's own steps
xcopy xi_copy kick crystal
vkick kick 0 pwl(0 0 0.1n 1 13n 1 13.1n 0)
ccopy xi_copy 0 {cl2 + c_c}
rcopy xi_copy 0 1g

* Timing: 60 000 ppm at 1 MHz/us is 2.3 us, and the run goes 1.5 us past f_01
.param t_stop=3.8u
.csparam t_stop={t_stop}
.csparam f_start={f_start}
.csparam rate={rate}

* Run both chirps again with the transistors' mismatch off, as the row's
* samples carry it. Set to 0 for a deck on the corner models alone, which
* hold no mismatch parameters to turn off.
.param mismatch_off=1
.csparam mismatch_off={mismatch_off}

.options method=trap reltol=1e-4 trtol=1
.control
* Chirp down from above f_01, then up from below it
alterparam direction=1
reset
tran 0.5n $&t_stop 0 1n
wrdata detect_down.txt v(q) l.xcopy.lm#branch v(xo)
wrdata detect_down_xi.txt v(xi)
alterparam direction=-1
reset
tran 0.5n $&t_stop 0 1n
wrdata detect_up.txt v(q) l.xcopy.lm#branch v(xo)
wrdata detect_up_xi.txt v(xi)
if $&mismatch_off
  alterparam sg13g2_lv_nmos_delvto_mm=0
  alterparam sg13g2_lv_nmos_factuo_mm=0
  alterparam sg13g2_lv_nmos_dw_mm=0
  alterparam sg13g2_lv_nmos_dl_mm=0
  alterparam sg13g2_lv_pmos_delvto_mm=0
  alterparam sg13g2_lv_pmos_factuo_mm=0
  alterparam sg13g2_lv_pmos_dw_mm=0
  alterparam sg13g2_lv_pmos_dl_mm=0
  alterparam direction=1
  reset
  tran 0.5n $&t_stop 0 1n
  wrdata detect_nominal_down.txt v(q) l.xcopy.lm#branch v(xo)
  alterparam direction=-1
  reset
  tran 0.5n $&t_stop 0 1n
  wrdata detect_nominal_up.txt v(q) l.xcopy.lm#branch v(xo)
end
let points = length(time)
print points
.endc
.end
