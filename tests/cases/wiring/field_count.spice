* a coupling line with a net missing
.subckt pair outp outn vss
Cw0 outp vss 10e-15
Cw1 outn 10e-15
.ends pair
