# ------------------------------------------------------------------
# standin.py  small specification stand-in for table tests
# ------------------------------------------------------------------
from dataclasses import dataclass


@dataclass
class Spec:
    temp_min:       float = -40.0
    temp_nominal:   float = 27.0
    temp_max:       float = 125.0
    supply_min:     float = 1.62
    supply_nominal: float = 1.8
    supply_max:     float = 1.98
    nfet:           str   = "sky130_fd_pr__nfet_01v8"
    pfet:           str   = "sky130_fd_pr__pfet_01v8"
    corners:        tuple = ("tt", "ss")
    path:           str   = "stand-in spec"
