* next_stage  common-mode-insensitive next-stage load of the integrator
* ------------------------------------------------------------------
* next_stage.sp  sampling capacitors of the next stage and their switches
* ------------------------------------------------------------------
* The far plates stay at vcmi. In phase 2 the near plates of the two
* sides are shorted to each other, which resets the differential charge
* and keeps the common-mode charge, and in phase 1 each near plate is
* switched onto its output. The switches are two tgate units each, the
* size of the integrator's own signal switches.
.subckt next_stage outp outn vcmi phi1 phi1b phi2 phi2b vdd vss

* sampling capacitors, 0.4 pF a side
Cnearp nearp vcmi 0.4p
Cnearn nearn vcmi 0.4p

* phase 1, near plates onto the outputs
XSLOADP_1 outp nearp phi1 phi1b vdd vss tgate
XSLOADP_2 outp nearp phi1 phi1b vdd vss tgate
XSLOADN_1 outn nearn phi1 phi1b vdd vss tgate
XSLOADN_2 outn nearn phi1 phi1b vdd vss tgate

* phase 2, near plates shorted
XSRESET_1 nearp nearn phi2 phi2b vdd vss tgate
XSRESET_2 nearp nearn phi2 phi2b vdd vss tgate
.ends next_stage
