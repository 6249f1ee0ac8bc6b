* outputs 4.9 % apart, inputs 5.1 % apart
.subckt pair inp inn outp outn vss
X0 outp inp vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5
X1 outn inn vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5
Cw0 outp vss 100e-15
Cw1 outn vss 95.1e-15
Cw2 inp vss 94.9e-15
Cw3 inn vss 100e-15
.ends pair
