# ------------------------------------------------------------------
# test_integrator.py  integrator equations against hand calculations
# ------------------------------------------------------------------
# Equations and tables are those of "A Low-Power Delta-Sigma Modulator Using
# a Charge-Pump Integrator".
import math
import re

import pytest

from icefloe import integrator
from icefloe.integrator import IntegratorError

CS = 1e-12


def near(expected, rel):
    # Drop the default absolute tolerance of 1e-12, which would pass any two
    # capacitances or charges in farads and coulombs.
    return pytest.approx(expected, rel=rel, abs=0.0)


def ideal_network(kind, cs, k, cl=0.0):
    ci = integrator.integrating_capacitance(kind, cs, k)
    beta = integrator.feedback_factor(kind, ci, cs)
    cload = integrator.load_capacitance(kind, ci, cs, cl)
    return ci, beta, cload


# ==================================================================
# Effective load, Section III.A
# ==================================================================
@pytest.mark.parametrize("cs", [0.5e-12, 2e-12, 10e-12])
@pytest.mark.parametrize("k", [0.25, 0.5, 1.0])
def test_load_ratio(k, cs):
    # network functions
    network = {}
    for kind in integrator.KINDS:
        _, beta, cload = ideal_network(kind, cs, k)
        network[kind] = cload / beta

    # closed forms, equations 6 to 11
    closed = {}
    for kind in integrator.KINDS:
        cload, beta = integrator.paper_load(kind, cs, k, 0.0)
        closed[kind] = cload / beta
        assert closed[kind] == near(
            integrator.paper_effective_load(kind, cs, k, 0.0), rel=1e-12), \
            f"load ratio: {kind} C_L/beta of (6) to (9) differs from (10), (11)"

    for kind in integrator.KINDS:
        assert network[kind] == near(closed[kind], rel=1e-12), \
            f"load ratio: {kind} network and closed form disagree"
    for way, loads in (("network", network), ("closed form", closed)):
        ratio = loads["cp"] / loads["conv"]
        assert ratio == near(0.25, rel=1e-12), \
            f"load ratio CP/conv by {way} is {ratio:.6f}, expected 1/4"


@pytest.mark.parametrize("k", [0.25, 0.5, 1.0])
@pytest.mark.parametrize("cl", [1e-18, 0.05 * CS, 0.2 * CS, 1.0 * CS])
def test_load_ratio_with_next_stage(k, cl):
    expected = {"conv": CS + cl * (k + 1.0), "cp": CS / 4.0 + cl * (k / 2.0 + 1.0)}
    for kind in integrator.KINDS:
        _, beta, cload = ideal_network(kind, CS, k, cl)
        assert cload / beta == near(expected[kind], rel=1e-12)
        assert integrator.paper_effective_load(kind, CS, k, cl) \
            == near(expected[kind], rel=1e-12)
    ratio = integrator.paper_effective_load("cp", CS, k, cl) \
        / integrator.paper_effective_load("conv", CS, k, cl)
    assert ratio > 0.25


def test_load_ratio_below_forty_percent():
    # k = 0.5 and C_l/C_s = 0.2 gives (0.25 + 0.25)/(1 + 0.3) = 0.385
    ratio = integrator.paper_effective_load("cp", CS, 0.5, 0.2 * CS) \
        / integrator.paper_effective_load("conv", CS, 0.5, 0.2 * CS)
    assert ratio == near(0.5 / 1.3, rel=1e-12)


# ==================================================================
# Zero factor, Section III.B
# ==================================================================
@pytest.mark.parametrize("k", [0.25, 0.5, 1.0, 2.0])
def test_zero_factor(k):
    kz = {}
    for kind in integrator.KINDS:
        ci, beta, cload = ideal_network(kind, CS, k)
        kz[kind] = integrator.zero_factor(ci, beta, cload)
    assert kz["conv"] == near(1.0 + 1.0 / k, rel=1e-12)
    assert kz["cp"] == near(1.0 + 2.0 / k, rel=1e-12)
    assert kz["cp"] / kz["conv"] == near((k + 2.0) / (k + 1.0), rel=1e-12)


# ==================================================================
# Optimum split at the 150 mV step of Table I
# ==================================================================
# N' = 12, Cs = 10 pF, Vov = 80 mV, k = 0.5, T_INT = 0.2 us, C_l = 0, and the
# output step is k * 150 mV = 75 mV. The slewing charge is
# I T_SR = C_L (K_z V - Vov/beta) and the linear one I T_LIN = N' Vov C_L/beta.
# They cross at T_SR/T_INT = Q_SR/(Q_SR + Q_LIN), where I = (Q_SR + Q_LIN)/T_INT.
#   conv  C_L = 10/1.5 = 6.667 pF, beta = 2/3, K_z = 3
#         Q_SR  = 6.667 pF * (0.225 - 0.120) V = 0.70 pC
#         Q_LIN = 12 * 0.080 V * 10 pF         = 9.60 pC
#         T_SR/T_INT = 0.70/10.30 = 6.80 %, I = 10.30 pC/0.2 us = 51.50 uA
#   cp    C_L = 5/2.5 = 2 pF, beta = 0.8, K_z = 5
#         Q_SR  = 2 pF * (0.375 - 0.100) V     = 0.55 pC
#         Q_LIN = 12 * 0.080 V * 2.5 pF        = 2.40 pC
#         T_SR/T_INT = 0.55/2.95 = 18.64 %, I = 2.95 pC/0.2 us = 14.75 uA
#   ratio 14.75/51.50 = 28.64 %
HAND = {
    "conv": {"fraction": 0.70 / 10.30, "current": 10.30e-12 / 0.2e-6},
    "cp":   {"fraction": 0.55 / 2.95,  "current": 2.95e-12 / 0.2e-6},
}
HAND_RATIO = 2.95 / 10.30


@pytest.mark.parametrize("kind", integrator.KINDS)
def test_ideal_current_by_hand(kind):
    split = integrator.ideal_current(kind, 10e-12, 0.5, 0.0, 12.0, 0.080, 0.2e-6, 0.150)
    assert split.fraction == near(HAND[kind]["fraction"], rel=1e-3)
    assert split.current == near(HAND[kind]["current"], rel=1e-3)
    assert split.linear == near(HAND[kind]["current"], rel=1e-3)
    assert split.slewing == near(HAND[kind]["current"], rel=1e-3)


def test_table_one():
    rows = integrator.table_one()
    assert [row["step"] for row in rows] == [0.350, 0.250, 0.150]

    # larger steps are shown beside the paper's values, not judged
    for row in rows[:2]:
        print(f"{row['step'] * 1e3:4.0f} mV"
              f"  conv {row['conv_fraction']:6.1%} (paper {row['paper_conv_fraction']:5.1%})"
              f"  cp {row['cp_fraction']:6.1%} (paper {row['paper_cp_fraction']:5.1%})"
              f"  ratio {row['ratio']:6.1%} (paper {row['paper_ratio']:5.1%})")

    hand = rows[2]
    assert hand["conv_fraction"] == near(HAND["conv"]["fraction"], rel=1e-3)
    assert hand["cp_fraction"] == near(HAND["cp"]["fraction"], rel=1e-3)
    assert hand["conv_current"] == near(HAND["conv"]["current"], rel=1e-3)
    assert hand["cp_current"] == near(HAND["cp"]["current"], rel=1e-3)
    assert hand["ratio"] == near(HAND_RATIO, rel=1e-3)


# ==================================================================
# Split search
# ==================================================================
T_INT = 0.2e-6


@pytest.mark.parametrize("linear_charge, slewing_charge", [(9.6e-12, 0.7e-12),
                                                           (0.7e-12, 9.6e-12)])
def test_split_crossing(linear_charge, slewing_charge):
    split = integrator.optimum_split(lambda t: linear_charge / t,
                                     lambda t: slewing_charge / t, T_INT)
    total = linear_charge + slewing_charge
    assert split.fraction == near(slewing_charge / total, rel=1e-9)
    assert split.current == near(total / T_INT, rel=1e-9)
    assert split.current == max(split.linear, split.slewing)


def test_split_without_slewing():
    split = integrator.optimum_split(lambda t: 9.6e-12 / t, lambda t: 0.0, T_INT)
    assert split.fraction <= 1e-6
    assert split.slewing == 0.0
    assert split.current == split.linear == near(9.6e-12 / T_INT, rel=1e-5)


def test_split_slewing_too_long():
    def slewing(need):
        return lambda t: math.inf if t < need * T_INT else 1e-12 / t

    split = integrator.optimum_split(lambda t: 1e-12 / t, slewing(0.99), T_INT)
    assert split.fraction == near(0.99, rel=1e-6)
    assert math.isfinite(split.current)
    with pytest.raises(IntegratorError, match="whole integration phase"):
        integrator.optimum_split(lambda t: 1e-12 / t, slewing(1.01), T_INT)


# ==================================================================
# Slewing and linear currents, equations 19 to 22
# ==================================================================
def test_slewing_inside_linear_range():
    # Vov/beta = 0.125/0.5 = 0.25 V, chosen exact in binary so the edge is exact
    assert integrator.slewing_current(1.0, 0.2, 0.125, 2e-12, 0.5, 1e-8) == 0.0
    assert integrator.slewing_current(1.0, 0.25, 0.125, 2e-12, 0.5, 1e-8) == 0.0
    assert integrator.slewing_current(1.0, 0.251, 0.125, 2e-12, 0.5, 1e-8) \
        == near(2e-12 * 0.001 / 1e-8, rel=1e-9)
    assert integrator.slewing_current(1.0, 0.2, 0.125, 2e-12, 0.5, 1e-8, 3e-13) \
        == near(3e-13 / 1e-8, rel=1e-12)


@pytest.mark.parametrize("v_step", [0.01, 0.075])
def test_slewing_extra_charge(v_step):
    base = integrator.slewing_current(5.0, v_step, 0.08, 2e-12, 0.8, 4e-8)
    one = integrator.slewing_current(5.0, v_step, 0.08, 2e-12, 0.8, 4e-8, 1e-13)
    two = integrator.slewing_current(5.0, v_step, 0.08, 2e-12, 0.8, 4e-8, 2e-13)
    assert one - base == near(1e-13 / 4e-8, rel=1e-9)
    assert two - base == near(2.0 * (one - base), rel=1e-9)


# equation 21 numbers of the 150 mV CP case
COUNT, VOV, CLOAD, BETA, T_LIN = 12.0, 0.080, 2e-12, 0.8, 150e-9


def test_linear_current_without_switch_pole():
    bare = integrator.linear_current(COUNT, VOV, CLOAD, BETA, T_LIN)
    assert bare == near(12.0 * 0.080 * 2.5e-12 / 150e-9, rel=1e-12)
    assert integrator.linear_current_with_pole(COUNT, VOV, CLOAD, BETA, T_LIN, 0.0) == bare


@pytest.mark.parametrize("tau_switch", [1e-9, 5e-9, 0.99 * T_LIN / COUNT])
def test_linear_current_with_switch_pole(tau_switch):
    bare = integrator.linear_current(COUNT, VOV, CLOAD, BETA, T_LIN)
    current = integrator.linear_current_with_pole(COUNT, VOV, CLOAD, BETA, T_LIN, tau_switch)
    assert math.isfinite(current)
    assert current > bare
    tau = CLOAD * VOV / (BETA * current)
    assert integrator.two_pole_error(T_LIN, tau, tau_switch) \
        == near(math.exp(-COUNT), rel=1e-9)


def test_switch_pole_too_slow():
    # the switch pole alone settles to exp(-N') at T_LIN/N' = 12.5 ns
    assert integrator.linear_current_with_pole(
        COUNT, VOV, CLOAD, BETA, T_LIN, 1.01 * T_LIN / COUNT) == math.inf


def test_two_pole_error_limits():
    t = 10e-9
    assert integrator.two_pole_error(t, 2e-9, 0.0) == near(math.exp(-5.0), rel=1e-15)
    assert integrator.two_pole_error(t, 2e-9, 1e-15) == near(math.exp(-5.0), rel=1e-5)
    assert integrator.two_pole_error(t, 2e-9, 2e-9) == near(6.0 * math.exp(-5.0),
                                                                     rel=1e-12)
    assert integrator.two_pole_error(t, 2e-9, 2e-9 * (1 + 1e-6)) \
        == near(6.0 * math.exp(-5.0), rel=1e-5)
    assert integrator.two_pole_error(t, 2e-9, 3e-9) \
        == near(integrator.two_pole_error(t, 3e-9, 2e-9), rel=1e-12)
    assert integrator.two_pole_error(t, 2e-9, 3e-9) \
        == near((3.0 * math.exp(-10 / 3) - 2.0 * math.exp(-5.0)), rel=1e-12)


def test_settling_count():
    # 0.67 * 5e-4 * 0.075 = 2.5125e-5, ln(0.115/2.5125e-5) = ln(4577.11) = 8.4288
    count = integrator.settling_count(0.115, 0.67, 5e-4, 0.075)
    assert count == pytest.approx(8.4288, abs=1e-4)
    assert integrator.settling_count(0.115, 0.67, 5e-4, 0.075, margin=1.5) \
        == near(count + 1.5, rel=1e-12)


# ==================================================================
# Finite OTA gain, Section IV.C and Table II
# ==================================================================
@pytest.mark.parametrize("k", [0.25, 0.5, 1.0])
def test_finite_gain_ideal_limit(k):
    conv = integrator.finite_gain("conv", k, 1e15)
    cp = integrator.finite_gain("cp", k, 1e15)
    assert (conv.alpha, conv.pole, conv.offset_gain) == near((1.0, 1.0, k), rel=1e-12)
    assert (cp.alpha, cp.pole, cp.offset_gain) == near((1.0, 1.0, k / 2), rel=1e-12)


@pytest.mark.parametrize("gain", [30.0, 300.0, 3000.0])
@pytest.mark.parametrize("k", [0.25, 0.5, 1.0])
def test_finite_gain_cp_pole_nearer_one(k, gain):
    conv = integrator.finite_gain("conv", k, gain)
    cp = integrator.finite_gain("cp", k, gain)
    assert conv.pole < cp.pole < 1.0
    assert conv.alpha < cp.alpha < 1.0


@pytest.mark.parametrize("k", [0.25, 0.5, 1.0])
def test_finite_gain_first_order(k):
    mu = 1e-4
    conv = integrator.finite_gain("conv", k, 1.0 / mu)
    cp = integrator.finite_gain("cp", k, 1.0 / mu)
    assert (1.0 - conv.pole) / (k * mu) == near(1.0, rel=1e-3)
    assert (1.0 - cp.pole) / (k * mu / 2.0) == near(1.0, rel=1e-3)


# ==================================================================
# Parasitic coefficient errors, Section IV.A
# ==================================================================
@pytest.mark.parametrize("cp_top, cp_bottom, first", [(20e-15, 70e-15, 70.0 / 1090.0),
                                                      (70e-15, 20e-15, 20.0 / 1090.0)])
def test_coefficient_errors(cp_top, cp_bottom, first):
    epsilon_1, epsilon_2 = integrator.coefficient_errors(1e-12, cp_top, cp_bottom)
    assert epsilon_1 == near(first, rel=1e-12)
    assert epsilon_2 == near(90.0 / 1090.0, rel=1e-12)


def test_coefficient_errors_zero_parasitics():
    assert integrator.coefficient_errors(1e-12, 0.0, 0.0) == (0.0, 0.0)


# ==================================================================
# Refused inputs
# ==================================================================
CALLS = {
    "kind":  lambda value: integrator.paper_load(value, CS, 0.5, 0.0),
    "Ci":    lambda value: integrator.feedback_factor("conv", value, CS),
    "Cs":    lambda value: integrator.paper_effective_load("conv", value, 0.5, 0.0),
    "k":     lambda value: integrator.finite_gain("cp", value, 300.0),
    "C_l":   lambda value: integrator.paper_load("cp", CS, 0.5, value),
    "Cp":    lambda value: integrator.input_capacitance("cp", CS, value),
    "Cx":    lambda value: integrator.feedback_factor("cp", CS, CS, cx=value),
    "Cp2":   lambda value: integrator.coefficient_errors(CS, value, 0.0),
    "Cp3":   lambda value: integrator.coefficient_errors(CS, 0.0, value),
    "A":     lambda value: integrator.finite_gain("conv", 0.5, value),
    "margin": lambda value: integrator.settling_count(0.1, 0.8, 1e-4, 0.05, value),
    "tau":   lambda value: integrator.linear_current_with_pole(12.0, 0.08, CS, 0.8, 1e-7, value),
}


@pytest.mark.parametrize("call, value", [
    ("kind", "ladder"), ("kind", "CP"), ("kind", None),
    ("Cs", 0.0), ("Cs", -1e-12), ("Cs", math.nan), ("Cs", math.inf),
    ("Cs", True), ("Cs", "10p"), ("Ci", 0), ("Ci", False),
    ("k", 0.0), ("k", -0.5), ("k", math.nan), ("k", "0.5"),
    ("C_l", -1e-18), ("C_l", math.nan), ("Cp", -1e-18), ("Cx", -1e-18),
    ("Cp2", -1e-18), ("Cp3", -1e-18), ("Cp3", True),
    ("A", 0.0), ("A", math.inf), ("margin", -1e-18), ("tau", -1e-18),
])
def test_refused(call, value):
    with pytest.raises(IntegratorError, match=re.escape(repr(value))):
        CALLS[call](value)


@pytest.mark.parametrize("call, value", [
    ("k", 1e-9), ("Cs", 1e-18), ("C_l", 0.0), ("Cp", 0.0), ("Cx", 0.0),
    ("Cp2", 0.0), ("Cp3", 0.0), ("A", 1e-3), ("margin", 0.0), ("tau", 0.0),
])
def test_edge_accepted(call, value):
    CALLS[call](value)
