* a finger before the .subckt line
X0 out in tail vss sky130_fd_pr__nfet_01v8 w=2 l=0.5
.subckt pair out in tail vss
.ends pair
