# every value at its lower inclusive limit
kit = "sky130"

[devices]
nfet = "sky130_fd_pr__nfet_01v8"
pfet = "sky130_fd_pr__pfet_01v8"
mim  = "sky130_fd_pr__cap_mim_m3_1"

[timing]
sampling_rate    = "40 kHz"
signal_bandwidth = "10 kHz"
osr              = 2

[integrator]
coefficient    = 0.5
largest_step   = "150 mV"
input_cm_min   = "0 V"
input_cm_max   = "0 V"
reference      = "0.2 V"
output_swing   = "0.3 V"
settling_error = "0.05 %"

[load]
capacitance = "0 pF"
connected   = "integration"
reset       = "differential"

[noise]
target    = "20 uV"
band_low  = "1 Hz"
band_high = "10 kHz"

[supply]
min     = "1.2 V"
nominal = "1.201 V"
max     = "1.98 V"

[temperature]
min     = "-40 C"
nominal = "-39 C"
max     = "125 C"

[tolerance]
threshold = 0
overdrive = 0.0

[corners]
process = ["tt"]
