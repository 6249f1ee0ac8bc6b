* a netlist cut short before .ends
.subckt pair outp outn vss
Cw0 outp vss 10e-15
Cw1 outn vss 10e-15
