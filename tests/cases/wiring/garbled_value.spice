* a coupling value that is not a number
.subckt pair outp outn vss
Cw0 outp vss 10e-15
Cw1 outn vss 1O.2e-15
.ends pair
