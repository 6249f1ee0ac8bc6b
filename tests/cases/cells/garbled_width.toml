# a width that is not a number
kit = "sky130"

[tgate]
wn      = "two"
ln      = 0.15
wp      = 4.0
lp      = 0.15
fingers = 2
dummies = 1

[mim_unit]
w = 6.9
l = 6.9
