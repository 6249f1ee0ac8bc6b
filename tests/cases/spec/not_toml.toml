# a file that is not TOML
kit = "sky130
[timing
osr = 
