# a width off the 5 nm grid
kit = "sky130"

[tgate]
wn      = 2.0
ln      = 0.15
wp      = 4.002
lp      = 0.15
fingers = 2
dummies = 1

[mim_unit]
w = 6.9
l = 6.9
