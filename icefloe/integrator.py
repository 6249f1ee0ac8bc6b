# ------------------------------------------------------------------
# integrator.py  CP and conventional integrator equations
# ------------------------------------------------------------------
# Equation numbers are those of "A Low-Power Delta-Sigma Modulator Using a
# Charge-Pump Integrator". Capacitances are per side, voltages and the step
# are differential, and the current is the tail current I_SS, which slews
# each output at I_SS/2 over its own load.
import math
from dataclasses import dataclass

KINDS = ("cp", "conv")

# bisection of the slewing fraction
SPLIT_STEPS = 200


class IntegratorError(ValueError):
    """An integrator quantity asked for outside its meaning."""


def _kind(kind):
    if kind not in KINDS:
        raise IntegratorError(f"unknown integrator {kind!r}, expected one of {', '.join(KINDS)}")
    return kind


def _positive(name, value):
    if not isinstance(value, (int, float)) or isinstance(value, bool) \
            or not math.isfinite(value) or value <= 0.0:
        raise IntegratorError(f"{name} = {value!r} must be a positive number")
    return float(value)


def _not_negative(name, value):
    if not isinstance(value, (int, float)) or isinstance(value, bool) \
            or not math.isfinite(value) or value < 0.0:
        raise IntegratorError(f"{name} = {value!r} must be a number of at least 0")
    return float(value)


def boundary(low, high, short, steps=SPLIT_STEPS):
    """Bisect for the edge between low, where short(value) holds, and high, where it
    does not; the end on the side of high is returned."""
    for _ in range(steps):
        middle = 0.5 * (low + high)
        if short(middle):
            low = middle
        else:
            high = middle
    return high


def series(first, second):
    """Two capacitances in series."""
    if first + second == 0.0:
        return 0.0
    return first * second / (first + second)


# ==================================================================
# Capacitor network of the integration phase
# ==================================================================
def integrating_capacitance(kind, cs, k):
    """Ci for coefficient k, equations 1 and 2."""
    _kind(kind)
    cs, k = _positive("Cs", cs), _positive("k", k)
    return cs / k if kind == "conv" else cs / (2.0 * k)


def input_capacitance(kind, cs, cp_series=0.0):
    """Capacitance the input network puts on the virtual ground in phase 1.

    For the CP integrator it is Cs1 in series with Cs2 and the parasitics of
    the series node, which Cs1 shunts to the reference drive.
    """
    _kind(kind)
    cs, cp_series = _positive("Cs", cs), _not_negative("Cp", cp_series)
    if kind == "conv":
        return cs
    return series(cs / 2.0, cs / 2.0 + cp_series)


def feedback_factor(kind, ci, cs, cx=0.0, cp_series=0.0):
    """beta: Ci over everything on the virtual ground, equations 7 and 9."""
    ci, cx = _positive("Ci", ci), _not_negative("Cx", cx)
    shunt = input_capacitance(kind, cs, cp_series) + cx
    return ci / (ci + shunt)


def load_capacitance(kind, ci, cs, cl, cx=0.0, cp_series=0.0):
    """C_L on each output in phase 1, equations 6 and 8."""
    ci, cl, cx = _positive("Ci", ci), _not_negative("C_l", cl), _not_negative("Cx", cx)
    shunt = input_capacitance(kind, cs, cp_series) + cx
    return cl + series(ci, shunt)


def paper_load(kind, cs, k, cl):
    """C_L and beta of the ideal network in the paper's closed forms, (6) to (9)."""
    _kind(kind)
    cs, k, cl = _positive("Cs", cs), _positive("k", k), _not_negative("C_l", cl)
    if kind == "conv":
        return cs / (k + 1.0) + cl, 1.0 / (k + 1.0)
    return (cs / 2.0) / (k + 2.0) + cl, 2.0 / (k + 2.0)


def paper_effective_load(kind, cs, k, cl):
    """C_L/beta of the ideal network, equations 10 and 11."""
    _kind(kind)
    cs, k, cl = _positive("Cs", cs), _positive("k", k), _not_negative("C_l", cl)
    if kind == "conv":
        return cs + cl * (k + 1.0)
    return cs / 4.0 + cl * (k / 2.0 + 1.0)


def zero_factor(ci, beta, cload):
    """K_z = 1 + w_3dB/w_z (equation 17), with w_3dB = gm beta/C_L and w_z = gm/Ci."""
    ci, beta, cload = _positive("Ci", ci), _positive("beta", beta), _positive("C_L", cload)
    return 1.0 + beta * ci / cload


# ==================================================================
# Parasitic coefficient errors
# ==================================================================
def coefficient_errors(cs, cp_top, cp_bottom):
    """epsilon1 and epsilon2 of equations 23 and 24.

    cp_top is the parasitic of the series node on the Cs1 side, which samples
    vcmi, and cp_bottom the one on the Cs2 side, which samples the input.
    """
    cs = _positive("Cs", cs)
    cp_top, cp_bottom = _not_negative("Cp2", cp_top), _not_negative("Cp3", cp_bottom)
    total = cs + cp_top + cp_bottom
    return cp_bottom / total, (cp_top + cp_bottom) / total


# ==================================================================
# Finite OTA gain, Table II
# ==================================================================
@dataclass(frozen=True)
class FiniteGain:
    alpha: float
    pole:  float
    offset_gain: float


def finite_gain(kind, k, gain):
    """alpha_A, beta_A and gamma_OS of Table II for a DC gain in V/V."""
    _kind(kind)
    k, gain = _positive("k", k), _positive("A", gain)
    mu = 1.0 / gain
    weight = k if kind == "conv" else k / 2.0
    denominator = 1.0 + (1.0 + weight) * mu
    return FiniteGain(alpha=1.0 / denominator, pole=(1.0 + mu) / denominator,
                      offset_gain=weight / denominator)


# ==================================================================
# Settling
# ==================================================================
def settling_count(vov, beta, error, v_step, margin=0.0):
    """N' = ln(Vov/(beta error V_o,step)) plus a margin, in time constants."""
    vov, beta = _positive("Vov", vov), _positive("beta", beta)
    error, v_step = _positive("settling error", error), _positive("V_o,step", v_step)
    return math.log(vov / (beta * error * v_step)) + _not_negative("margin", margin)


def linear_current(count, vov, cload, beta, t_lin):
    """I_SS for N' time constants of linear settling in t_lin, equation 21."""
    count, vov = _positive("N'", count), _positive("Vov", vov)
    cload, beta, t_lin = _positive("C_L", cload), _positive("beta", beta), _positive("T_LIN", t_lin)
    return count * vov * cload / (beta * t_lin)


def slewing_current(kz, v_step, vov, cload, beta, t_sr, extra_charge=0.0):
    """I_SS that ends slewing within t_sr, equation 22 with tau = C_L Vov/(beta I_SS).

    I (tau + T_SR) = K_z V C_L gives I T_SR = C_L (K_z V - Vov/beta). A step
    that stays inside the linear range needs no slewing current. extra_charge
    is charge that the tail current must move besides, such as the next-stage
    load's, as I_SS times time.
    """
    kz, v_step, vov = _positive("K_z", kz), _positive("V_o,step", v_step), _positive("Vov", vov)
    cload, beta, t_sr = _positive("C_L", cload), _positive("beta", beta), _positive("T_SR", t_sr)
    extra_charge = _not_negative("charge", extra_charge)
    charge = max(0.0, cload * (kz * v_step - vov / beta)) + extra_charge
    return charge / t_sr


def two_pole_error(t, tau_1, tau_2):
    """Remaining fraction of a step after t, through two real poles."""
    tau_1, tau_2 = _positive("tau", tau_1), _not_negative("tau", tau_2)
    if tau_2 == 0.0:
        return math.exp(-t / tau_1)
    if abs(tau_1 - tau_2) <= 1e-9 * tau_1:
        return (1.0 + t / tau_1) * math.exp(-t / tau_1)
    return (tau_1 * math.exp(-t / tau_1) - tau_2 * math.exp(-t / tau_2)) / (tau_1 - tau_2)


def linear_current_with_pole(count, vov, cload, beta, t_lin, tau_switch):
    """I_SS for linear settling to exp(-N') of the start in t_lin, with a switch pole.

    The OTA's closed-loop pole is tau = C_L Vov/(beta I_SS) and the switches
    add a fixed pole tau_switch. With tau_switch = 0 this is equation 21. When
    the switch pole alone cannot settle in t_lin, no current can, and the
    result is infinite.
    """
    bare = linear_current(count, vov, cload, beta, t_lin)
    tau_switch = _not_negative("tau_switch", tau_switch)
    if tau_switch == 0.0:
        return bare
    target = math.exp(-count)
    if two_pole_error(t_lin, tau_switch * 1e-9, tau_switch) > target:
        return math.inf

    def error(current):
        return two_pole_error(t_lin, cload * vov / (beta * current), tau_switch)

    high = bare
    while error(high) > target:
        high *= 2.0
    return boundary(bare, high, lambda current: error(current) > target)


@dataclass(frozen=True)
class Split:
    fraction: float
    current:  float
    linear:   float
    slewing:  float


def optimum_split(linear, slewing, t_int):
    """Slewing fraction of t_int that minimises the larger of the two currents.

    linear(t_lin) and slewing(t_sr) return currents. The linear current rises
    and the slewing current falls with the slewing time, so the optimum is
    where they cross, found by bisection.
    """
    t_int = _positive("T_INT", t_int)

    def gap(fraction):
        return linear(t_int * (1.0 - fraction)) - slewing(t_int * fraction)

    low, high = 1e-6, 1.0 - 1e-6
    if gap(low) >= 0.0:
        fraction = low
    elif gap(high) <= 0.0:
        raise IntegratorError("slewing needs more than the whole integration phase")
    else:
        fraction = boundary(low, high, lambda fraction: gap(fraction) < 0.0)
    lin, slew = linear(t_int * (1.0 - fraction)), slewing(t_int * fraction)
    return Split(fraction=fraction, current=max(lin, slew), linear=lin, slewing=slew)


# ==================================================================
# Table I of the paper
# ==================================================================
TABLE_ONE = {
    "count":  12.0,
    "cs":     10e-12,
    "vov":    0.080,
    "k":      0.5,
    "t_int":  0.2e-6,
    "steps":  (0.350, 0.250, 0.150),
    # the paper's printed values, for comparison only
    "paper_conv_fraction": (0.22, 0.15, 0.07),
    "paper_cp_fraction":   (0.392, 0.305, 0.187),
    "paper_ratio":         (0.321, 0.305, 0.286),
}


def ideal_current(kind, cs, k, cl, count, vov, t_int, input_step, extra_charge=0.0):
    """Optimum split of the ideal network of either integrator (Section III.B)."""
    cload, beta = paper_load(kind, cs, k, cl)
    ci = integrating_capacitance(kind, cs, k)
    kz = zero_factor(ci, beta, cload)
    v_step = k * input_step
    return optimum_split(
        lambda t_lin: linear_current(count, vov, cload, beta, t_lin),
        lambda t_sr: slewing_current(kz, v_step, vov, cload, beta, t_sr, extra_charge),
        t_int)


def table_one():
    """Rows of Table I recomputed: step, both splits and the current ratio."""
    p = TABLE_ONE
    rows = []
    for index, step in enumerate(p["steps"]):
        conv = ideal_current("conv", p["cs"], p["k"], 0.0, p["count"], p["vov"], p["t_int"], step)
        cp   = ideal_current("cp",   p["cs"], p["k"], 0.0, p["count"], p["vov"], p["t_int"], step)
        rows.append({
            "step": step,
            "conv_fraction": conv.fraction,
            "cp_fraction": cp.fraction,
            "conv_current": conv.current,
            "cp_current": cp.current,
            "ratio": cp.current / conv.current,
            "paper_conv_fraction": p["paper_conv_fraction"][index],
            "paper_cp_fraction": p["paper_cp_fraction"][index],
            "paper_ratio": p["paper_ratio"][index],
        })
    return rows
