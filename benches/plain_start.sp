* xo_amp plain start from a motional current of 1 nA

* Supply, enable and ideal reference sink
vdd vdd 0 {vsupply}
ven en 0 {vsupply}
iref ib 0 {iref}

* Amplifier and the crystal, kicked to 1 nA after the operating point
xamp xi xo en ib vdd 0 xo_amp
xcrystal xi xo crystal_kicked

* Hand the stop time to the control section
.csparam tstop={tstop}

.options method=trap
.control
* Run to the stop time and write the motional current at every step
tran 0.5n $&tstop 0 1n
wrdata motional.txt l.xcrystal.lm#branch
let points = length(time)
print points
.endc
.end
