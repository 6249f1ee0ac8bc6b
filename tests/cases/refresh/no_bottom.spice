* stand-in SC-CMFB whose rtn has no wiring to rbn
.subckt cmfb outp outn ctrl cmref vcmo phi1 phi1b phi2 phi2b vdd vss
Cw0 rtp ctrl 10e-15
Cw1 rtp rbp 6e-15
Cw2 rtn ctrl 10e-15
X0 rtp phi1 ctrl vss sky130_fd_pr__nfet_01v8 ad=0.14 pd=1.28 as=0.265 ps=2.53 w=1 l=0.15
X1 rtn phi1 ctrl vss sky130_fd_pr__nfet_01v8 ad=0.14 pd=1.28 as=0.265 ps=2.53 w=1 l=0.15
.ends cmfb
