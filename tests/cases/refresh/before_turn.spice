* stand-in SC-CMFB with the top-plate wiring that Magic extracted from the
* cell of commit 003534a, whose control switch put rt on strap a
* with one nfet finger a switch: rt on strap a of the control switch and on
* strap b of the reference switch
.subckt cmfb outp outn ctrl cmref vcmo phi1 phi1b phi2 phi2b vdd vss
Cw0 cmref rtp 8.8702e-15
Cw1 ctrl rtp 1.053e-14
Cw2 outp rtp 6.8154e-16
Cw3 phi1 rtp 2.1211e-15
Cw4 phi1b rtp 1.75292e-15
Cw5 phi2 rtp 7.6759e-16
Cw6 phi2b rtp 1.40347e-15
Cw7 rbp rtp 6.3772e-15
Cw8 rtn rtp 3.172e-17
Cw9 rtp vcmo 2.8994e-16
Cw10 rtp vdd 1.43613e-15
Cw11 rtp vss 2.82863e-15
Cw12 cmref rtn 8.8702e-15
Cw13 ctrl rtn 1.053e-14
Cw14 outn rtn 6.8154e-16
Cw15 phi1 rtn 2.1211e-15
Cw16 phi1b rtn 1.75292e-15
Cw17 phi2 rtn 7.6759e-16
Cw18 phi2b rtn 1.40347e-15
Cw19 rbn rtn 6.3772e-15
Cw20 rtn vcmo 2.8994e-16
Cw21 rtn vdd 1.43613e-15
Cw22 rtn vss 2.82863e-15
X0 rtp phi1 ctrl vss sky130_fd_pr__nfet_01v8 ad=0.265 pd=2.53 as=0.14 ps=1.28 w=1 l=0.15
X1 cmref phi2 rtp vss sky130_fd_pr__nfet_01v8 ad=0.265 pd=2.53 as=0.14 ps=1.28 w=1 l=0.15
X2 rtn phi1 ctrl vss sky130_fd_pr__nfet_01v8 ad=0.265 pd=2.53 as=0.14 ps=1.28 w=1 l=0.15
X3 cmref phi2 rtn vss sky130_fd_pr__nfet_01v8 ad=0.265 pd=2.53 as=0.14 ps=1.28 w=1 l=0.15
.ends cmfb
