# three fingers, so the right end dummy sits on b
kit = "sky130"

[tgate]
wn      = 2.1
ln      = 0.15
wp      = 4.2
lp      = 0.15
fingers = 3
dummies = 1

[mim_unit]
w = 6.9
l = 6.9
