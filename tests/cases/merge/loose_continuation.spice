* a continuation line after a comment
.subckt pair out in tail vss
X0 out in tail vss sky130_fd_pr__nfet_01v8 w=2
* length on the next line
+ l=0.5
.ends pair
