* tgate_ron  on-resistance of the transmission gate over the switched-node window
* ------------------------------------------------------------------
* tgate_ron.sp  transmission gate on-resistance against node voltage
* ------------------------------------------------------------------
* The gate is on (en high, enb low) and carries 1 mV from b to a while
* the node voltage at a sweeps the window of 0.1 to 0.5 V that the
* integrator keeps its switched nodes in, and on to 0.65 V, where a
* full-scale reference pin could sit.

Xdut a b en enb vdd 0 tgate

* supplies and gate drive
Vdd   vdd 0 {vdd}
Ven   en  0 {vdd}
Venb  enb 0 0

* node voltage and test step
Va    a 0 dc 0.1
Vstep b a dc 1m

.control
dc Va 0.1 0.65 0.01
let ron = 1m / abs(i(Vstep))
* points 0 to 40 are 0.1 to 0.5 V; meas max with to=0.5 leaves out 0.5 V
let ron_max_ohm = vecmax(ron[0,40])
echo ron_max_ohm = $&ron_max_ohm
meas dc ron_100mv_ohm find ron at=0.1
meas dc ron_500mv_ohm find ron at=0.5
meas dc ron_650mv_ohm find ron at=0.65
.endc
.end
