* Stand-in for xo_clk with known answers
*
* clk_out is vdd while xi lies above 0.28 V plus the offset and ready is
* high, through a tanh of 2 mV, so that a sine of amplitude A about 0.28 V
* gives a duty cycle of 0.5 - asin(offset / A) / pi. xi sees 20 fF to vss,
* the supply a 100 kohm load, 12 uA at 1.2 V, and ib_clk 10 kohm to vdd for
* the bench's sink. g1 follows half of xi without loading it. top sets the
* share of vdd that clk_out reaches.
.subckt xo_clk xi ready ib_clk clk_out vdd vss
.param offset=0.05 top=1
cin xi vss 20f
rload vdd vss 100k
rsink ib_clk vdd 10k
bg1 g1 vss v = 0.5 * v(xi)
bclk clk_out vss v = top * v(vdd) * 0.5 * (1 + tanh((v(xi) - 0.28 - offset) / 0.002)) * (v(ready) > 0.5 * v(vdd) ? 1 : 0)
.ends
