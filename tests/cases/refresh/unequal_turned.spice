* stand-in SC-CMFB: rtp carries more top wiring and less between-plate
* wiring than rtn, and the larger clock charge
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
.ends cmfb
