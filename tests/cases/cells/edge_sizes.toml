# every size exactly at its kit limit
kit = "sky130"

[tgate]
wn      = 0.84
ln      = 0.15
wp      = 4.0
lp      = 0.15
fingers = 2
dummies = 1

[mim_unit]
w = 30.0
l = 1.0
