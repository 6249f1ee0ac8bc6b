* pair without its .ends
.subckt pair inp inn out vdd vss
R1 inp out 1k
