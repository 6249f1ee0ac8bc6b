* stand-in SC-CMFB whose rtn has no wiring to rbn
.subckt cmfb outp outn ctrl cmref vcmo phi1 phi1b phi2 phi2b vdd vss
Cw0 rtp ctrl 10e-15
Cw1 rtp rbp 6e-15
Cw2 rtn ctrl 10e-15
.ends cmfb
