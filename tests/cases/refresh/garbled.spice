* stand-in SC-CMFB with a garbled wiring value
.subckt cmfb outp outn ctrl cmref vcmo phi1 phi1b phi2 phi2b vdd vss
Cw0 rtp ctrl 1O.3e-15
Cw1 rtp rbp 6e-15
Cw2 rtn ctrl 10e-15
Cw3 rtn rbn 6e-15
.ends cmfb
