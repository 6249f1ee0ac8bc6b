* a drawn cell the block does not hold
.subckt mirror a b vss
R1 a b 1k
.ends mirror
