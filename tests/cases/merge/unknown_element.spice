* an element letter the reader does not know
.subckt pair out in tail vss
X0 out in tail vss sky130_fd_pr__nfet_01v8 w=2 l=0.5
Y0 out vss 1
.ends pair
