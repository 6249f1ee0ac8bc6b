* pair, stand-in extraction
.subckt pair inp inn out vdd vss
R1 inp out 1k
R2 inn out 1k
Cw0 out vss 2f
.ends pair
