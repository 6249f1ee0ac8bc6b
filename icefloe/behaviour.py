# ------------------------------------------------------------------
# behaviour.py  charge-conservation model of both integrators
# ------------------------------------------------------------------
# The circuits are those of "A Low-Power Delta-Sigma Modulator Using a
# Charge-Pump Integrator", Section II (Fig. 1) with the parasitics of
# Section IV.A and the OTA of Section IV.C. Every phase is solved at its end,
# fully settled, from the driven nodes, the charge of each floating island of
# plates and the OTA. The closed forms of integrator.py are deliberately not
# used here, so that the two can be checked against each other.
#
# Definitions, checked against Table II of the paper by hand:
#   V_in  = vin_p - vin_n and V_out = V_op - V_on, both differential
#   V_op - V_on = -A((V_Xp - V_Xn) - V_OS), so gamma_OS comes out positive
#   out[n] = k alpha_A (V_in[n] - d[n] Vref) + beta_A out[n-1] + gamma_OS V_OS
# Cycle n samples vin[n] in phase 2 and integrates it in phase 1, so vin[n]
# is the paper's V_in(nT - T) in equation 25. Table II holds for Cx = 0 and
# no CP parasitics. A parasitic Cx adds mu Cx/Ci to every denominator and to
# the numerator of beta_A.
import math
from dataclasses import dataclass, replace

import numpy as np

from icefloe.results import is_number

KINDS = ("cp", "conv")
SIDES = ("p", "n")
GROUND = "gnd"

# run length of common_mode
SETTLE_CYCLES = 400

# drive markers of a node group
FLOATING = "floating"
OTA = "ota"


class BehaviourError(ValueError):
    """A behavioural-model input outside its meaning."""


def _positive(name, value):
    if not is_number(value) or value <= 0.0:
        raise BehaviourError(f"{name} = {value!r} must be a positive number")
    return float(value)


def _not_negative(name, value):
    if not is_number(value) or value < 0.0:
        raise BehaviourError(f"{name} = {value!r} must be a number of at least 0")
    return float(value)


def _finite(name, value):
    if not is_number(value):
        raise BehaviourError(f"{name} = {value!r} must be a finite number")
    return float(value)


# ==================================================================
# Network
# ==================================================================
@dataclass(frozen=True)
class Network:
    """One integrator, fully differential. Capacitances are per side in F.

    cp2 sits on the plate that samples vcmi and cp3 on the plate that samples
    the input (b1 and a2 of the CP, b and a of the conventional). gain may be
    math.inf for an ideal OTA.
    """
    kind:    str
    cs:      float
    k:       float
    cp2:     float = 0.0
    cp3:     float = 0.0
    cx:      float = 0.0
    gain:    float = math.inf
    vos:     float = 0.0
    vcmi:    float = 0.15
    vcmo:    float = 0.9
    vref_cm: float = 0.25
    vref:    float = 0.2

    def __post_init__(self):
        if self.kind not in KINDS:
            raise BehaviourError(f"kind = {self.kind!r} is unknown, expected one of "
                                 f"{', '.join(KINDS)}")
        _positive("cs", self.cs)
        _positive("k", self.k)
        for name in ("cp2", "cp3", "cx"):
            _not_negative(name, getattr(self, name))
        if self.gain != math.inf:
            _positive("gain", self.gain)
        for name in ("vos", "vcmi", "vcmo", "vref_cm", "vref"):
            _finite(name, getattr(self, name))

    @property
    def ci(self):
        return self.cs / self.k if self.kind == "conv" else self.cs / (2.0 * self.k)

    @property
    def mu(self):
        return 1.0 / self.gain

    @property
    def reference_swing(self):
        """Pin offset from vref_cm per unit bit. The CP drives 2 Vref differentially."""
        return self.vref if self.kind == "cp" else self.vref / 2.0


def _capacitors(network):
    caps = []
    for side in SIDES:
        if network.kind == "cp":
            caps += [("a1" + side, "b1" + side, network.cs / 2.0),
                     ("a2" + side, "b2" + side, network.cs / 2.0),
                     ("b1" + side, GROUND, network.cp2),
                     ("a2" + side, GROUND, network.cp3)]
        else:
            caps += [("a" + side, "b" + side, network.cs),
                     ("b" + side, GROUND, network.cp2),
                     ("a" + side, GROUND, network.cp3)]
        caps += [("x" + side, "out" + side, network.ci),
                 ("x" + side, GROUND, network.cx)]
    return [cap for cap in caps if cap[2] > 0.0]


# ==================================================================
# Switch states
# ==================================================================
def _sample_phase(network, vin):
    """Phase 2: groups of joined plates and what drives each."""
    groups = []
    for side in SIDES:
        if network.kind == "cp":
            groups += [(("a1" + side,), vin[side]), (("b1" + side,), network.vcmi),
                       (("a2" + side,), vin[side]), (("b2" + side,), network.vcmi)]
        else:
            groups += [(("a" + side,), vin[side]), (("b" + side,), network.vcmi)]
        groups += [(("x" + side,), FLOATING), (("out" + side,), OTA)]
    return groups


def _integrate_phase(network, bit):
    """Phase 1: groups of joined plates and what drives each."""
    groups = []
    for side, sign in zip(SIDES, (1.0, -1.0)):
        pin = network.vref_cm + sign * bit * network.reference_swing
        if network.kind == "cp":
            groups += [(("a1" + side,), pin),
                       (("b1" + side, "a2" + side), FLOATING),
                       (("b2" + side, "x" + side), FLOATING)]
        else:
            groups += [(("a" + side,), pin), (("b" + side, "x" + side), FLOATING)]
        groups += [(("out" + side,), OTA)]
    return groups


# ==================================================================
# End-of-phase solution
# ==================================================================
def _settle(network, caps, groups, before):
    """Plate voltages at the end of a phase, from those at the end of the last."""
    row_of = {plate: row for row, (plates, _) in enumerate(groups) for plate in plates}
    matrix = np.zeros((len(groups), len(groups)))
    rhs = np.zeros(len(groups))

    # driven nodes
    for row, (_, drive) in enumerate(groups):
        if drive not in (FLOATING, OTA):
            matrix[row, row] = 1.0
            rhs[row] = drive

    # charge of floating islands
    for one, other, value in caps:
        for plate, far in ((one, other), (other, one)):
            if plate == GROUND or groups[row_of[plate]][1] != FLOATING:
                continue
            row = row_of[plate]
            matrix[row, row] += value
            if far != GROUND:
                matrix[row, row_of[far]] -= value
            rhs[row] += value * (before[plate] - before[far])

    # OTA, written with mu so that an infinite gain stays well conditioned
    out_p, out_n = row_of["outp"], row_of["outn"]
    matrix[out_p, out_p] += network.mu
    matrix[out_p, out_n] -= network.mu
    matrix[out_p, row_of["xp"]] += 1.0
    matrix[out_p, row_of["xn"]] -= 1.0
    rhs[out_p] = network.vos
    matrix[out_n, out_p] = matrix[out_n, out_n] = 0.5
    rhs[out_n] = network.vcmo

    try:
        voltages = np.linalg.solve(matrix, rhs)
    except np.linalg.LinAlgError as err:
        raise BehaviourError(f"{network.kind}: phase network is singular ({err})") from err
    after = {plate: float(voltages[row]) for plate, row in row_of.items()}
    after[GROUND] = 0.0
    return after


# ==================================================================
# Cycle-by-cycle run
# ==================================================================
@dataclass(frozen=True)
class Trace:
    """Values at the end of phase 1 of every cycle."""
    output:   np.ndarray    # V_op - V_on
    x_common: np.ndarray    # (V_Xp + V_Xn)/2
    series:   np.ndarray    # CP series node, columns p and n; None for conv


def _cycle_count(cycles):
    if isinstance(cycles, bool) or not isinstance(cycles, int) or cycles < 0:
        raise BehaviourError(f"cycles = {cycles!r} must be an integer of at least 0")
    return cycles


def _per_cycle(name, value, cycles):
    values = np.asarray(value)
    if values.dtype.kind not in "iuf" or values.ndim > 1 or values.size not in (1, cycles):
        raise BehaviourError(f"{name} = {value!r} is not a number or {cycles} numbers")
    values = np.broadcast_to(values.astype(float), (cycles,))
    if not np.all(np.isfinite(values)):
        raise BehaviourError(f"{name} = {value!r} holds a value that is not finite")
    return values


def run(network, vin_p, vin_n, bits, cycles, v_out0=0.0, v_x0=None):
    """Run the integrator from a settled phase 1 with output v_out0 and V_X,cm v_x0.

    vin_p, vin_n and bits are one value or one per cycle. v_x0 defaults to vcmi.
    """
    if not isinstance(network, Network):
        raise BehaviourError(f"network = {network!r} is not a Network")
    cycles = _cycle_count(cycles)
    vin_p = _per_cycle("vin_p", vin_p, cycles)
    vin_n = _per_cycle("vin_n", vin_n, cycles)
    bits = _per_cycle("bits", bits, cycles)
    if not np.all(np.isin(bits, (-1.0, 1.0))):
        raise BehaviourError(f"bits = {bits.tolist()!r} must each be -1 or +1")
    v_out0 = _finite("v_out0", v_out0)
    v_x0 = network.vcmi if v_x0 is None else _finite("v_x0", v_x0)

    # settled phase 1 before the run
    x_difference = network.vos - network.mu * v_out0
    state = {GROUND: 0.0}
    for plate in ("a1", "b1", "a2", "b2") if network.kind == "cp" else ("a", "b"):
        state[plate + "p"] = state[plate + "n"] = 0.0
    state.update(outp=network.vcmo + v_out0 / 2.0, outn=network.vcmo - v_out0 / 2.0,
                 xp=v_x0 + x_difference / 2.0, xn=v_x0 - x_difference / 2.0)

    caps = _capacitors(network)
    output = np.empty(cycles)
    x_common = np.empty(cycles)
    series = np.empty((cycles, 2)) if network.kind == "cp" else None
    for n in range(cycles):
        state = _settle(network, caps, _sample_phase(network, {"p": vin_p[n], "n": vin_n[n]}),
                        state)
        state = _settle(network, caps, _integrate_phase(network, bits[n]), state)
        output[n] = state["outp"] - state["outn"]
        x_common[n] = 0.5 * (state["xp"] + state["xn"])
        if series is not None:
            series[n] = state["b1p"], state["b1n"]
    return Trace(output=output, x_common=x_common, series=series)


# ==================================================================
# Coefficients measured from runs
# ==================================================================
# The model is linear, so one cycle with one input moved by a unit step gives
# each coefficient exactly. The unused inputs sit at vcmi.
def _first_output(network, vin=0.0, bit=1.0, v_out0=0.0):
    vin_cm = network.vcmi
    trace = run(network, vin_cm + vin / 2.0, vin_cm - vin / 2.0, bit, 1, v_out0=v_out0)
    return trace.output[0]


def pole(network):
    """beta_A: share of the last output kept after one cycle."""
    return _first_output(network, v_out0=1.0) - _first_output(network)


def input_gain(network):
    """Output step per volt of differential input, k alpha_A."""
    return _first_output(network, vin=1.0) - _first_output(network)


def reference_gain(network):
    """Output step per volt of d Vref, taken with the sign that makes it positive."""
    unit = replace(network, vref=1.0)
    return 0.5 * (_first_output(unit, bit=-1.0) - _first_output(unit, bit=1.0))


def offset_gain(network):
    """gamma_OS: output step per volt of OTA input offset."""
    return _first_output(replace(network, vos=1.0)) - _first_output(replace(network, vos=0.0))


def common_mode(network, vin_cm, cycles=SETTLE_CYCLES):
    """V_X,cm after cycles with both inputs at vin_cm."""
    if _cycle_count(cycles) == 0:
        raise BehaviourError("cycles = 0 leaves no cycle to read V_X,cm from")
    vin_cm = _finite("vin_cm", vin_cm)
    return float(run(network, vin_cm, vin_cm, 1.0, cycles).x_common[-1])
