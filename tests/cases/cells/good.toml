# the sizes of specs/cells.toml
kit = "sky130"

[tgate]
wn      = 2.0
ln      = 0.15
wp      = 4.0
lp      = 0.15
fingers = 2
dummies = 0

[mim_unit]
w = 6.9
l = 6.9
