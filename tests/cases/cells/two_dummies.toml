# two end dummies a side, one more than the finger row takes
kit = "sky130"

[tgate]
wn      = 2.0
ln      = 0.15
wp      = 4.0
lp      = 0.15
fingers = 2
dummies = 2

[mim_unit]
w = 6.9
l = 6.9
