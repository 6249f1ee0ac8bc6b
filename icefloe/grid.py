# ------------------------------------------------------------------
# grid.py  bias and geometry grid of the device tables
# ------------------------------------------------------------------
import numpy as np

# ==================================================================
# Geometry
# ==================================================================
# Every device of the tables is one finger of width WF_UM and length L_UM.
# The kit's models are binned in width, so the finger width is an axis of
# its own and is never interpolated.
L_UM  = (0.15, 0.25, 0.35, 0.5, 0.75, 1.0, 1.5, 2.0, 4.0, 8.0)
WF_UM = (1.0, 2.0, 4.0)

# drain and source diffusion length beyond the gate, as a single finger
DIFFUSION_UM = 0.29

# switch halves of the transmission-gate sweep
SWITCH_L_UM = 0.15


def diffusion(width_um):
    """Area (um2) and perimeter (um) of one drain or source of a finger."""
    return width_um * DIFFUSION_UM, 2.0 * (width_um + DIFFUSION_UM)


# ==================================================================
# Bias
# ==================================================================
# VGS, VDS and VSB are magnitudes: for the pfet they are VSG, VSD and VBS.
VGS_STEP  = 0.025
VDS_STEP  = 0.05
BIAS_TOP  = 2.0
VSB       = (0.0, 0.2, 0.4, 0.6)

# noise: every second VGS point, at two drain voltages
NOISE_VGS_STEP = 0.05
NOISE_VDS      = (0.3, 0.9)
NOISE_FREQ     = (1.0, 1.0e6)

# switch node voltage, from below ground (junction forward current) to the top
NODE_BOTTOM = -0.3
NODE_STEP   = 0.01
SWITCH_STEP = 1.0e-3

# grid values are compared with this tolerance
TOLERANCE = 1.0e-6


def steps(bottom, top, step):
    count = int(round((top - bottom) / step)) + 1
    return np.round(bottom + step * np.arange(count), 9)


def vgs():
    return steps(0.0, BIAS_TOP, VGS_STEP)


def vds():
    return steps(0.0, BIAS_TOP, VDS_STEP)


def noise_vgs():
    return steps(0.0, BIAS_TOP, NOISE_VGS_STEP)


def node():
    return steps(NODE_BOTTOM, BIAS_TOP, NODE_STEP)


def expected(spec):
    """Every grid axis of a corner table built for this specification."""
    return {
        "temp":      np.array([spec.temp_min, spec.temp_nominal, spec.temp_max]),
        "l":         np.array(L_UM),
        "wf":        np.array(WF_UM),
        "vsb":       np.array(VSB),
        "vgs":       vgs(),
        "vds":       vds(),
        "noise_vgs": noise_vgs(),
        "noise_vds": np.array(NOISE_VDS),
        "freq":      np.array(NOISE_FREQ),
        "tg_vdd":    np.array([spec.supply_min, spec.supply_nominal, spec.supply_max]),
        "tg_node":   node(),
    }
