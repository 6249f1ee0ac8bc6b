# ------------------------------------------------------------------
# test_behaviour.py  behavioural model against the closed forms
# ------------------------------------------------------------------
import math

import numpy as np
import pytest

from icefloe import behaviour, integrator
from icefloe.behaviour import BehaviourError, Network

CS = 1e-12

VREF_CM = 0.25
VCMI    = 0.15


# ==================================================================
# Ideal network
# ==================================================================
@pytest.mark.parametrize("k", [0.25, 0.5, 1.0])
def test_ideal_coefficient(k):
    cp = Network("cp", CS, k)
    assert cp.ci == pytest.approx(CS / (2.0 * k), rel=1e-15, abs=0.0)
    assert behaviour.input_gain(cp) == pytest.approx(k, rel=1e-12)
    assert behaviour.reference_gain(cp) == pytest.approx(k, rel=1e-12)
    assert behaviour.pole(cp) == pytest.approx(1.0, rel=1e-12)


def test_integrates_input_less_reference():
    # pins at 0.05 V and 0.45 V, so each cycle adds k (V_in - d Vref)
    cp = Network("cp", CS, 0.5)
    vin = np.array([0.10, -0.05, 0.02])
    bits = np.array([1, -1, 1])
    trace = behaviour.run(cp, 0.25 + vin / 2, 0.25 - vin / 2, bits, 3, v_out0=0.1)
    assert trace.output == pytest.approx(0.1 + np.cumsum(0.5 * (vin - bits * 0.2)), abs=1e-12)

    # series node midway between the pin and the virtual ground
    pins = np.column_stack([VREF_CM + 0.2 * bits, VREF_CM - 0.2 * bits])
    assert trace.series == pytest.approx((pins + trace.x_common[:, None]) / 2, abs=1e-12)


# ==================================================================
# Finite OTA gain, Table II
# ==================================================================
@pytest.mark.parametrize("gain", [30.0, 300.0, 3000.0])
@pytest.mark.parametrize("k", [0.25, 0.5, 1.0])
def test_finite_gain(k, gain):
    measured = {}
    for kind in integrator.KINDS:
        network = Network(kind, CS, k, gain=gain)
        table = integrator.finite_gain(kind, k, gain)
        measured[kind] = behaviour.pole(network)
        assert measured[kind] == pytest.approx(table.pole, rel=1e-9)
        assert behaviour.input_gain(network) / k == pytest.approx(table.alpha, rel=1e-9)
        assert behaviour.offset_gain(network) == pytest.approx(table.offset_gain, rel=1e-9)
    assert measured["conv"] < measured["cp"] < 1.0


def test_run_follows_equation_25():
    # out[n] = k alpha (V_in[n] - d[n] Vref) + beta out[n-1] + gamma V_OS
    network = Network("cp", CS, 0.5, gain=100.0, vos=2e-3)
    table = integrator.finite_gain("cp", 0.5, 100.0)
    vin = np.array([0.05, 0.12, -0.07, 0.0])
    bits = np.array([-1, 1, -1, 1])
    trace = behaviour.run(network, 0.2 + vin / 2, 0.2 - vin / 2, bits, 4, v_out0=-0.05)
    expected, last = [], -0.05
    for value, bit in zip(vin, bits):
        last = 0.5 * table.alpha * (value - bit * 0.2) + table.pole * last \
            + table.offset_gain * 2e-3
        expected.append(last)
    assert trace.output == pytest.approx(expected, rel=1e-9)


# ==================================================================
# Common mode of the virtual ground
# ==================================================================
@pytest.mark.parametrize("vin_cm, cp_x, conv_x", [(0.20, 0.15, 0.20), (0.30, -0.05, 0.10)])
def test_common_mode_equilibrium(vin_cm, cp_x, conv_x):
    cp = Network("cp", CS, 0.5, gain=300.0, vcmi=VCMI, vref_cm=VREF_CM)
    conv = Network("conv", CS, 0.5, gain=300.0, vcmi=VCMI, vref_cm=VREF_CM)
    assert cp_x == pytest.approx(VREF_CM + 2 * (VCMI - vin_cm), abs=1e-12)
    assert behaviour.common_mode(cp, vin_cm) == pytest.approx(cp_x, abs=1e-6)
    assert behaviour.common_mode(conv, vin_cm) == pytest.approx(conv_x, abs=1e-6)


@pytest.mark.parametrize("k, cx", [(0.5, 0.0), (0.25, 0.1 * CS)])
def test_common_mode_error_decay(k, cx):
    network = Network("cp", CS, k, cx=cx, gain=300.0, vcmi=VCMI, vref_cm=VREF_CM)
    target = VREF_CM + 2 * (VCMI - 0.2)
    trace = behaviour.run(network, 0.2, 0.2, [1, -1, 1, -1, 1], 5, v_x0=target + 0.02)
    error = np.concatenate([[0.02], trace.x_common - target])
    ratio = (network.ci + cx) / (network.ci + cx + CS / 4)
    assert error[1:] / error[:-1] == pytest.approx(np.full(5, ratio), rel=1e-9)


# ==================================================================
# Parasitic coefficient errors
# ==================================================================
@pytest.mark.parametrize("cp2, cp3", [(0.03 * CS, 0.01 * CS), (0.01 * CS, 0.03 * CS)])
def test_coefficient_errors(cp2, cp3):
    network = Network("cp", CS, 0.5, cp2=cp2, cp3=cp3, gain=1e9)
    first, second = integrator.coefficient_errors(CS, cp2, cp3)
    assert behaviour.input_gain(network) == pytest.approx(0.5 * (1 - first), rel=1e-6)
    assert behaviour.reference_gain(network) == pytest.approx(0.5 * (1 - second), rel=1e-6)


def test_coefficient_errors_follow_the_node():
    # only Cp3, on the plate that samples the input, lowers the input path
    one = Network("cp", CS, 0.5, cp2=0.03 * CS, cp3=0.01 * CS, gain=1e9)
    other = Network("cp", CS, 0.5, cp2=0.01 * CS, cp3=0.03 * CS, gain=1e9)
    shift = 0.5 * 0.02 / 1.04
    assert behaviour.input_gain(one) - behaviour.input_gain(other) \
        == pytest.approx(shift, rel=1e-6)
    assert behaviour.reference_gain(one) == pytest.approx(behaviour.reference_gain(other),
                                                          rel=1e-12)


def test_conventional_is_parasitic_insensitive():
    conv = Network("conv", CS, 0.5, cp2=0.05 * CS, cp3=0.05 * CS)
    assert behaviour.input_gain(conv) == pytest.approx(0.5, rel=1e-12)
    assert behaviour.reference_gain(conv) == pytest.approx(0.5, rel=1e-12)


# ==================================================================
# Refused inputs
# ==================================================================
@pytest.mark.parametrize("field, value", [
    ("kind", "cpx"), ("kind", None),
    ("cs", 0.0), ("cs", -1e-12), ("cs", None), ("cs", "1p"), ("cs", math.nan),
    ("k", 0.0), ("k", math.inf),
    ("gain", 0.0), ("gain", -300.0), ("gain", math.nan), ("gain", "300"),
    ("cp2", -1e-18), ("cp3", -1e-18), ("cx", -1e-18), ("cp2", math.nan),
    ("vos", math.nan), ("vcmi", None), ("vref", math.inf),
])
def test_network_refused(field, value):
    values = {"kind": "cp", "cs": CS, "k": 0.5, field: value}
    with pytest.raises(BehaviourError, match=field):
        Network(**values)


@pytest.mark.parametrize("field, value", [
    ("cs", 1e-18), ("k", 1e-3), ("gain", 1e-3), ("gain", math.inf),
    ("cp2", 0.0), ("cp3", 0.0), ("cx", 0.0), ("vos", -0.01),
])
def test_network_edge_accepted(field, value):
    Network(**{"kind": "conv", "cs": CS, "k": 0.5, field: value})


@pytest.mark.parametrize("field, value", [
    ("cycles", -1), ("cycles", 2.5), ("cycles", True), ("cycles", None),
    ("vin_p", math.nan), ("vin_n", "0.2"), ("vin_p", [0.2, 0.2, 0.2]),
    ("bits", 0), ("bits", [1, 2]), ("v_out0", math.nan), ("v_x0", "0.1"),
])
def test_run_refused(field, value):
    arguments = {"vin_p": 0.2, "vin_n": 0.2, "bits": 1, "cycles": 2, field: value}
    with pytest.raises(BehaviourError, match=field):
        behaviour.run(Network("cp", CS, 0.5), **arguments)


def test_run_edges():
    network = Network("cp", CS, 0.5)
    assert behaviour.run(network, 0.2, 0.2, 1, 0).output.size == 0
    assert behaviour.run(network, 0.2, 0.2, -1, 1).output.size == 1
    with pytest.raises(BehaviourError, match="cycles"):
        behaviour.common_mode(network, 0.2, cycles=0)
    with pytest.raises(BehaviourError, match="network"):
        behaviour.run({"kind": "cp"}, 0.2, 0.2, 1, 1)
