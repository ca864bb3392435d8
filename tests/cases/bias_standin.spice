* Stand-in for xo_bias whose ib_amp remembers how its supply rose
*
* mem follows vdd through 500 kohm and 1 nF, 0.5 ms, so that at the end of
* bias_start it lies nearer vdd after a ramp of 10 us than after one of
* 1 ms. ib_amp sinks gain times (weight vdd - mem) over 1.2 V times 10 uA,
* so that a weight of 0 with a negative gain makes the fast copies end
* highest and a weight of 2.2 with a gain of 1 makes the slow copy end
* highest. The other outputs are left open.
.subckt xo_bias en ib_amp ib_ring ib_sweep ib_zpd ib_clk ib_timer vdd vss
.param gain=-1.5 weight=0
rmem vdd mem 500k
cmem mem vss 1n
bamp ib_amp vss i = 10e-6 * gain * (weight * v(vdd) - v(mem)) / 1.2
.ends
