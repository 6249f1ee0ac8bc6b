* a resistor, which the reader does not know
.subckt pair outp outn vss
Cw0 outp vss 10e-15
R0 outp outn 100
Cw1 outn vss 10e-15
.ends pair
