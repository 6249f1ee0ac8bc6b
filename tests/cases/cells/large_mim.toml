# a MIM side one grid step over the kit maximum
kit = "sky130"

[tgate]
wn      = 2.0
ln      = 0.15
wp      = 4.0
lp      = 0.15
fingers = 2
dummies = 1

[mim_unit]
w = 30.005
l = 6.9
