* block.spice  stand-in block netlist with two schematic cells
.subckt leaf a b
R1 a b 1k
.ends leaf
.subckt pair inp inn out
+ vdd vss
X1 inp out leaf
X2 inn out leaf
C1 vdd vss 1p
.ends pair
.subckt top in out vdd vss
X1 in in out vdd vss pair
.ends top
