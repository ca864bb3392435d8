* Stand-in for xo_vco with known answers, for the tests of the ring's decks
*
* The ring runs at f = 20 MHz + 40 MHz/V * (vctrl + 0.05 V/uA * itrim), with
* itrim the current drawn out of vco_trim, from an XSPICE sine oscillator. C_CTRL
* is 16 pF, precharged to vdd while en is low. coarse discharges it through
* 375 kohm (6 us), down and up move it by 0.25 uA, and the clamp holds it at
* 0.12 V and raises clamp once it conducts 50 nA. xo follows ring through
* switches of 100 ohm. A 12 Mohm resistor loads vdd at all times.

.subckt xo_vco en coarse down up ib_ring ib_sweep xo ring clamp vctrl vco_trim vdd vss

* Bias inputs
rring ib_ring vss 10k
rsweep ib_sweep vss 10k

* Sweep capacitor and precharge
cctrl vctrl vss 16p
benb enb vss v = v(vdd, vss) - v(en, vss)
spre vdd vctrl enb vss standin_switch
.model standin_switch sw vt=0.6 vh=0.05 ron=1 roff=1e12

* Coarse discharge, fine currents and clamp
bco cs vss v = (v(coarse, vss) > 0.6 && v(en, vss) > 0.6) ? v(vdd, vss) : 0
sco rco_end vss cs vss standin_switch
rco vctrl rco_end 375k
bdown vctrl vss i = (v(down, vss) > 0.6 && v(en, vss) > 0.6) ? 0.25u : 0
bup vss vctrl i = (v(up, vss) > 0.6 && v(en, vss) > 0.6) ? 0.25u : 0
bclamp vdd vctrl i = (v(en, vss) > 0.6) ? 1m * max(0.12 - v(vctrl, vss), 0) : 0
bflag clamp vss v = (v(en, vss) > 0.6 && 1m * (0.12 - v(vctrl, vss)) > 50n) ? v(vdd, vss) : 0

* Trim node: the bench draws its current through the sense source
rtrim vdd trim_ref 10k
vsense trim_ref vco_trim 0

* Ring, a sine from 0 V to 1.2 V, whose crossings of vdd/2 the decks time
bcontrol control vss v = v(vctrl, vss) + 5e4 * i(vsense)
aring control ring standin_oscillator
.model standin_oscillator sine(cntl_array=[-0.45 10] freq_array=[2e6 420e6] out_low=0 out_high=1.2)

* Buffer, floating while en is low, and supply load
bpull pull vss v = (v(en, vss) > 0.6 && v(ring, vss) > 0.6) ? v(vdd, vss) : 0
bpush push vss v = (v(en, vss) > 0.6 && v(ring, vss) < 0.6) ? v(vdd, vss) : 0
sup vdd xo pull vss standin_buffer
sdown xo vss push vss standin_buffer
.model standin_buffer sw vt=0.6 vh=0.01 ron=100 roff=1e12
rleak vdd vss 12meg
.ends xo_vco
