* devices like X0 in all but one respect, X7 and X11 already multiplied, and X8,
* a finger of X0 the other way round
.subckt apart a b g h vdd vss
X0 a g b vss sky130_fd_pr__nfet_01v8 ad=0.28 pd=2.28 as=0.28 ps=2.28 w=2 l=0.5
X1 a g b vss sky130_fd_pr__nfet_01v8 ad=0.28 pd=2.28 as=0.28 ps=2.28 w=2 l=1
X2 a g b vss sky130_fd_pr__nfet_01v8_lvt ad=0.28 pd=2.28 as=0.28 ps=2.28 w=2 l=0.5
X3 a h b vss sky130_fd_pr__nfet_01v8 ad=0.28 pd=2.28 as=0.28 ps=2.28 w=2 l=0.5
X4 a g b vdd sky130_fd_pr__nfet_01v8 ad=0.28 pd=2.28 as=0.28 ps=2.28 w=2 l=0.5
X5 a g vss vss sky130_fd_pr__nfet_01v8 ad=0.28 pd=2.28 as=0.28 ps=2.28 w=2 l=0.5
X6 vdd g b vss sky130_fd_pr__nfet_01v8 ad=0.28 pd=2.28 as=0.28 ps=2.28 w=2 l=0.5
X7 a g b vss sky130_fd_pr__nfet_01v8 ad=0.28 pd=2.28 as=0.28 ps=2.28 w=2 l=0.5 mult=2
X9 a g b vss sky130_fd_pr__nfet_01v8 ad=0.14 pd=1.28 as=0.14 ps=1.28 w=1 l=0.5
X10 a g b vss sky130_fd_pr__nfet_01v8 ad=0.28 pd=2.28 as=0.28 ps=2.28 w=2 l=0.5 nf=2
X11 a g b vss sky130_fd_pr__nfet_01v8 ad=0.28 pd=2.28 as=0.28 ps=2.28 w=2 l=0.5 mult=2
X8 b g a vss sky130_fd_pr__nfet_01v8 ad=0.3 pd=2.4 as=0.26 ps=2.3 w=2 l=0.5
.ends apart
