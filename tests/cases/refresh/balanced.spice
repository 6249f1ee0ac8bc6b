* stand-in SC-CMFB: equal sides, clock pairs equal on each top plate
.subckt cmfb outp outn ctrl cmref vcmo phi1 phi1b phi2 phi2b vdd vss
X0 rtp phi2 cmref vss sky130_fd_pr__nfet_01v8 ad=0.14 pd=1.28 as=0.265 ps=2.53 w=1 l=0.15
X1 rtp rbp sky130_fd_pr__cap_mim_m3_1 l=6.9 w=6.9
X2 rtn rbn sky130_fd_pr__cap_mim_m3_1 l=6.9 w=6.9
Cw0 rtp ctrl 10e-15
Cw1 rtp cmref 9e-15
Cw2 rtp rbp 6e-15
Cw3 rtp phi1 1e-15
Cw4 rtp phi1b 1e-15
Cw5 phi2 rtp 0.5e-15
Cw6 phi2b rtp 0.5e-15
Cw7 rtp vss 2e-15
Cw8 rtn ctrl 10e-15
Cw9 rtn cmref 9e-15
Cw10 rtn rbn 6e-15
Cw11 rtn phi1 1e-15
Cw12 rtn phi1b 1e-15
Cw13 phi2 rtn 0.5e-15
Cw14 phi2b rtn 0.5e-15
Cw15 rtn vss 2e-15
X3 rtn phi2 cmref vss sky130_fd_pr__nfet_01v8 ad=0.14 pd=1.28 as=0.265 ps=2.53 w=1 l=0.15
.ends cmfb
