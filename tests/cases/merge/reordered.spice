* the fingers of fingers.spice, the reversed one first
.subckt pair out in tail vss
X2 tail in out vss sky130_fd_pr__nfet_01v8 ad=0.5 pd=3.4 as=0.1 ps=1.8 w=2 l=0.5
X1 out in tail vss sky130_fd_pr__nfet_01v8 ad=0.6 pd=5.2 as=0.4 ps=4.4 w=2 l=0.5
X0 out in tail vss sky130_fd_pr__nfet_01v8 ad=0.3 pd=2.6 as=0.2 ps=2.2 w=2 l=0.5
.ends pair
