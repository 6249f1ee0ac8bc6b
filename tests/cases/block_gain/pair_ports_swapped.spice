* pair, stand-in extraction with inp and inn swapped
.subckt pair inn inp out vdd vss
R1 inp out 1k
R2 inn out 1k
.ends pair
