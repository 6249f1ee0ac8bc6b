# a key the integrator table does not have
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
coefficient    = 0.5
gain           = 2
largest_step   = "150 mV"
input_cm_min   = "0.20 V"
input_cm_max   = "0.30 V"
reference      = "0.2 V"
output_swing   = "0.3 V"
settling_error = "0.05 %"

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
nominal = "1.80 V"
max     = "1.98 V"

[temperature]
min     = "-40 C"
nominal = "27 C"
max     = "125 C"

[tolerance]
threshold = 0.30
overdrive = 0.20

[corners]
process = ["tt", "ss", "ff", "sf", "fs"]
