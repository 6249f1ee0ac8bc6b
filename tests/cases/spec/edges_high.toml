# every value at its upper inclusive limit
kit = "sky130"

[devices]
nfet = "sky130_fd_pr__nfet_01v8"
pfet = "sky130_fd_pr__pfet_01v8"
mim  = "sky130_fd_pr__cap_mim_m3_1"

[timing]
sampling_rate    = "2.56 MHz"
signal_bandwidth = "10 kHz"
osr              = 128

[integrator]
coefficient    = 1
largest_step   = "1.62 V"
input_cm_min   = "1.62 V"
input_cm_max   = "1.62 V"
reference      = "810 mV"
output_swing   = "1.619 V"
settling_error = "1 %"

[load]
capacitance = "0.4 pF"
connected   = "integration"
reset       = "differential"

[noise]
target    = "20 uV"
band_low  = "1 Hz"
band_high = "10 kHz"

[supply]
min     = "1.62 V"
nominal = "1.979 V"
max     = "1.98 V"

[temperature]
min     = "-40 C"
nominal = "124 C"
max     = "125 C"

[tolerance]
threshold = 0.999
overdrive = 0.999

[corners]
process = ["tt", "ss", "ff", "sf", "fs"]
