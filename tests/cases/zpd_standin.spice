* Stand-in of xo_zpd whose sampling phase is set by an ideal delay
*
* xo reaches the flip-flop's clock through a lossless line of delay
* zpd_delay, and an ideal comparator squares xi about 0.3 V into its data.
* The flip-flop is the project's logic_dffr, appended by the test.
.subckt xo_zpd xo xi en ib_zpd q vdd vss
tline xo vss late vss z0=1k td={zpd_delay}
rend late vss 1k
bclk clk vss v = v(vdd) / 2 * (1 + tanh((v(late) - v(vdd) / 2) / 0.01))
bdata d vss v = v(vdd) / 2 * (1 + tanh((v(xi) - 0.3) / 0.002))
rbias vdd ib_zpd 100k
xff d clk en q vdd vss logic_dffr
.ends
