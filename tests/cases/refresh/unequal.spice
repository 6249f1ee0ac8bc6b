* stand-in SC-CMFB: rtn carries more top wiring and less between-plate
* wiring than rtp, and the larger clock charge
.subckt cmfb outp outn ctrl cmref vcmo phi1 phi1b phi2 phi2b vdd vss
Cw0 rtp ctrl 10e-15
Cw1 rtp rbp 6e-15
Cw2 rtp phi1 1.2e-15
Cw3 rtp phi1b 1e-15
Cw4 rtn ctrl 12e-15
Cw5 rtn rbn 5e-15
Cw6 rtn phi1b 1.5e-15
Cw7 rtn phi1 1e-15
Cw8 rtn phi2b 0.25e-15
.ends cmfb
