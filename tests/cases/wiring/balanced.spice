* matched outputs, inputs 1.9 % apart, one MIM capacitor device
.subckt pair inp inn outp outn vdd vss
X0 outp inp tail vss sky130_fd_pr__nfet_01v8 ad=0.28 pd=2.28
+ as=0.28 ps=2.28 w=2 l=0.5
X1 outn inn tail vss sky130_fd_pr__nfet_01v8
+ ad=0.28 pd=2.28 as=0.28 ps=2.28
+ w=2 l=0.5
C0 outp outn sky130_fd_pr__cap_mim_m3_1 w=10 l=10
Cw0 outp vdd 10e-15
Cw1 outn vdd 10e-15
Cw2 outp vss 5e-15
Cw3 outn vss 5e-15
Cw4 outp outn 1e-15
* input couplings
Cw5 inp vss 20e-15
Cw6 inn vss 19.6e-15
Cw7 inp outp 1.5e-15
Cw8 inn outn 1.5e-15
.ends pair
