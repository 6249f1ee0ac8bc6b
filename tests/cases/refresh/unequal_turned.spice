* stand-in SC-CMFB: rtp carries more top wiring and less between-plate
* wiring than rtn, and the larger clock charge
* and the larger share of its switch's diffusion
.subckt cmfb outp outn ctrl cmref vcmo phi1 phi1b phi2 phi2b vdd vss
Cw0 rtn ctrl 10e-15
Cw1 rtn rbn 6e-15
Cw2 rtn phi1 1.2e-15
Cw3 rtn phi1b 1e-15
Cw4 rtp ctrl 12e-15
Cw5 rtp rbp 5e-15
Cw6 rtp phi1b 1.5e-15
Cw7 rtp phi1 1e-15
Cw8 rtp phi2b 0.25e-15
X0 rtn phi1 ctrl vss sky130_fd_pr__nfet_01v8 ad=0.14 pd=1.28 as=0.265 ps=2.53 w=1 l=0.15
X1 ctrl phi1 rtp vss sky130_fd_pr__nfet_01v8 ad=0.14 pd=1.28 as=0.265 ps=2.53 w=1 l=0.15
.ends cmfb
