* couplings with no .subckt around them
Cw0 outp vss 10e-15
Cw1 outn vss 10e-15
.ends pair
