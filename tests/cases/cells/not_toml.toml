# a file that is not TOML
kit = "sky130
[tgate
wn = 
