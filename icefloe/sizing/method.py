# ------------------------------------------------------------------
# method.py  sizing method constants and the error
# ------------------------------------------------------------------
import math

from icefloe import grid

GENERATOR = "icefloe.sizing"
BOLTZMANN = 1.380649e-23
KELVIN    = 273.15

# ==================================================================
# Method
# ==================================================================
# input pair, sized at a fixed current density (not gm/ID, which 125 C caps)
PAIR_DENSITY = 100e-9          # A/um
PAIR_WF      = 4.0             # um
PFET_MIN_L   = 0.25            # um, where the tolerance box encloses pfet_01v8

# the pair grows in length until its 1/f and offset parts fit
PAIR_L_STEP   = 0.05           # um
PAIR_L_GROWTH = 1.1
PAIR_L_MAX    = 8.0            # um

# every bias branch carries the reference current
BIAS_CURRENT = 1e-6            # A

# folding branch: each top source carries this share of I_SS, so a fully
# steered pair still leaves (share - 1/2) I_SS in the starved branch
SOURCE_SHARE = 0.6

# role, gm/ID at tt and nominal temperature, length (None: from offset), finger width
ROLE_TARGETS = {
    "tail":   (16.0, 1.0,  4.0),
    "source": (14.0, None, 4.0),
    "sink":   (8.0,  None, 4.0),
    "ncas":   (14.0, 2.0,  4.0),
    "pcas":   (17.0, 0.5,  4.0),
    "mirror": (22.0, 1.0,  1.0),
}
LOAD_LENGTHS  = (0.5, 0.75, 1.0, 1.5, 2.0, 4.0, 8.0)
FINGER_WIDTHS = grid.WF_UM

# cascode gate diodes: one narrow finger, a whole multiple of the reference
DIODE_LENGTHS      = LOAD_LENGTHS
DIODE_MAX_MULTIPLE = 4

# designed VDS above the box's highest saturation voltage
SAT_MARGIN = 0.05              # V

# noise: 1/f share of the pair, and the part of the target the sizing spends
FLICKER_SHARE = 0.45           # of the target: 9 uV rms of 20 uV
NOISE_SHARE   = 0.8

# offset target, below the 2 mV row because a 40-sample sigma carries 11 %
OFFSET_TARGET = 1.7e-3         # V
OFFSET_SHARES = {"pair": 0.6, "source": 0.25, "sink": 0.15}

# settling: time constants beyond ln(Vov/(beta eps V_o,step)), and the switch pole
SETTLE_MARGIN = 0.5
SWITCH_SHARE  = 0.1            # switch tau over OTA tau, at the worst corner
NON_OVERLAP   = 2e-9           # s, at each phase edge

# switched-node window
WINDOW_TOP        = 0.5        # V, below the transmission-gate dead band
WINDOW_BOTTOM     = -0.2       # V
LEAK_SHARE        = 1e-4       # of the largest step's charge, per phase
WINDOW_TOLERANCE  = 1e-3       # V
# Pins driven from outside (reference, input, vcmi) stay at or above ground,
# because their buffers run from the same single supply.
DRIVEN_FLOOR      = 0.0        # V
SOLVE_STEP        = 0.005      # V

# coefficient: systematic error allowed from whole unit counts
COEFFICIENT_BUDGET = 0.02

# cap_mim_m3_1: area density of the kit's nominal, low and high corners
# (sw_cap_mim_ca) and the widening of W and L (sw_cap_mim_dw)
MIM_DENSITY = {"nominal": 2.00e-15, "low": 1.78e-15, "high": 2.23e-15}   # F/um2
MIM_WIDEN   = 0.15             # um
# plate parasitics as fractions of the unit, bottom (met3) and top (capm and
# met4). The plan's probe figures stand until the drawn array's are set.
PLATES = {"bottom": 0.07, "top": 0.07 / 4.0,
          "source": "probe extraction of the plan, top a quarter of the bottom"}


def set_plates(bottom, top, source):
    """Plate fractions measured on the drawn array, for the rest of the run."""
    for name, value in (("bottom", bottom), ("top", top)):
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not 0.0 < value < 0.5:
            raise ValueError(f"plate fraction {name}: {value!r} is not a fraction between 0 and 0.5")
    PLATES.update(bottom=float(bottom), top=float(top), source=str(source))

# wiring on the top plate of each refresh capacitor Cr, measured on the drawn
# SC-CMFB: to every net but its own bottom plate, between its two plates, and
# the clock charge onto it, C(phi1) + C(phi2b) - C(phi1b) - C(phi2), in farads,
# and the plate's share of its switches' diffusion. Until a record is given the
# plate carries half of each switch's junctions and no wiring.
REFRESH = {"top": 0.0, "between": 0.0, "clock": 0.0, "junction": 0.5,
           "source": "switch junctions alone, no drawn cell"}

# greatest output common-mode shift the clock charge onto Cr may make, V
CLOCK_SHIFT_LIMIT = 1e-3


def set_refresh(top, between, clock, junction, source):
    """Top-plate wiring of Cr and the plate's junction share measured on the drawn
    SC-CMFB, for the rest of the run."""
    for name, value in (("top", top), ("between", between), ("clock", clock),
                        ("junction", junction)):
        if isinstance(value, bool) or not isinstance(value, (int, float)) \
                or not math.isfinite(value):
            raise ValueError(f"refresh {name}: {value!r} is not a number")
    for name, value in (("top", top), ("between", between)):
        if not 0.0 <= value < 1e-12:
            raise ValueError(f"refresh {name}: {value!r} F is not between 0 and 1 pF")
    if not 0.0 < junction < 1.0:
        raise ValueError(f"refresh junction: {junction!r} is not a share between 0 and 1")
    REFRESH.update(top=float(top), between=float(between), clock=float(clock),
                   junction=float(junction), source=str(source))

# SC-CMFB sensing and refresh capacitors, units per side at the start of the search
CMFB_UNITS = 2
CMFB_MAX_UNITS = 8

# split sinks: the controlled part carries at most this share of the sink,
# and the sensing capacitors keep at least this share of the control node
CONTROL_MAX_FINGERS = 16
CONTROL_MAX_SHARE   = 0.75
SENSE_DIVIDER       = 0.5

# greatest predicted supply current over the corners, 85 % of the 60 uA row,
# because the simulated current ran 3 to 9 % above the design point and the
# extraction added 1.4 %
SUPPLY_LIMIT = 51e-6           # A

# least predicted DC gain the split sinks may leave, the 60 dB row with 6 dB
# for the gap between the table model and the simulated gain
DC_GAIN_TARGET = 66.0          # dB

# each SC-CMFB switch charges its capacitor within this share of the phase,
# so a pair in series stays within a tenth
CMFB_SWITCH_SHARE = 0.05

# the next stage's load and reset switches charge their plates within a tenth
# of the phase, from their peak on-resistance over the output range
NEXT_STAGE_SHARE = 0.10

# phase-2 switches settle the sampled charge ten times finer than the
# settling row; they are kept small because their off-state leakage moves
# the floating series node in phase 1
SAMPLING_FINENESS = 10.0

# settle-in of the refresh from the predicted initial error, and the vcmo grid
SETTLE_IN_TOLERANCE = 0.1e-3   # V
VCMO_STEP           = 0.005    # V

# transmission gates: nfet and pfet fingers of these widths, at L = 0.15 um
SWITCH_WF   = {"nfet": 2.0, "pfet": 4.0}
SWITCH_MAX_FINGERS = 64

# sign-off corners: process, supply and temperature ends, capacitor corner
SIGNOFF = {
    "tt": ("nominal", "nominal", "nominal"),
    "ss": ("min",     "max",     "high"),
    "ff": ("max",     "min",     "low"),
    "sf": ("min",     "min",     "high"),
    "fs": ("max",     "max",     "low"),
}
CORNER_NAMES = {"tt": "tt", "ss": "ss_1v62_125c", "ff": "ff_1v98_m40c",
                "sf": "sf_1v62_m40c", "fs": "fs_1v98_125c"}

ITERATIONS = 30

# table range of the drain and body bias in a lookup
VDS_FLOOR = 0.05               # V
BIAS_TOP  = grid.BIAS_TOP      # V
VSB_TOP   = grid.VSB[-1]       # V


class SizingError(ValueError):
    """A specification that cannot be sized, with the failing constraint named."""
