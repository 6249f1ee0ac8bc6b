* a width with a decimal comma
.subckt pair out in tail vss
X0 out in tail vss sky130_fd_pr__nfet_01v8 w=2 l=0.5
X1 out in tail vss sky130_fd_pr__nfet_01v8 w=2,5 l=0.5
.ends pair
