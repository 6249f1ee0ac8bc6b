* two subcircuits where one drawn cell is expected
.subckt pair inp inn out vdd vss
R1 inp out 1k
.ends pair
.subckt leaf a b
R1 a b 2k
.ends leaf
