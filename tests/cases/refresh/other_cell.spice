* a cell without refresh capacitors
.subckt pair inp inn out vss
Cw0 inp out 1e-15
Cw1 inn out 1e-15
.ends pair
