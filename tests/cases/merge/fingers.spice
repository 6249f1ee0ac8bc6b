* three fingers of one device, one of them the other way round
.subckt pair out in tail vss
X0 out in tail vss sky130_fd_pr__nfet_01v8 ad=0.3 pd=2.6 as=0.2 ps=2.2 w=2 l=0.5
Cw0 out vss 1.5e-15
X1 out in tail vss sky130_fd_pr__nfet_01v8 ad=0.6 pd=5.2 as=0.4 ps=4.4 w=2 l=0.5
X2 tail in out vss sky130_fd_pr__nfet_01v8 ad=0.5 pd=3.4
+ as=0.1 ps=1.8 w=2 l=0.5
* shorted dummy at the end of the row
X3 tail tail tail vss sky130_fd_pr__nfet_01v8 ad=0.25 pd=2.5
+ as=4.5 ps=31.25 w=1 l=0.5
R0 tail vss 12.5
Cw1 tail vss 2.25e-15
.ends pair
